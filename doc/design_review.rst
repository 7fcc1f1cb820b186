Second review of the plan
=========================

Cases from a second review of the plan (architecture, section 5 "Trim"; with section 3,
"Trim range"), entered here where they held for the plan. Each names the row or test
that now guards it. The first review's findings (R1-R11) and their guards are in the
project's review table, docs/review.md.

Case 1: the trim treated a gain change as a fixed step
------------------------------------------------------

Held. VOUT = (VBG + Vos) / beta_k, so a code scales the die's own output by
(1.200 V + (k - 32) x 1.5 mV) / 1.200 V; it does not add 1.5 mV. The plan's
``code = 32 - round(error / 1.5 mV)`` lands two codes short for a die at +44.3 mV
(code 2, 2.36 mV low, then rejected as broken though code 4 gives 1.2007 V), and
rejection starts near 28 mV once the divider's 3% span error is added. The benches'
bandgap is exactly 0.600 V, so their errors stay near 20 mV and no row showed it.

Fixed in the trim procedure (``basref/trim.py``, ``code_for``): code = 32 +
round(800 x (1.200 V / V32 - 1)), a computed 64 taken as 63; the verify limits are
unchanged. Guarded by ``tests/test_trim.py``: ``test_large_errors_follow_the_scaling_law``
(dies following the scaling law at +44.3 mV and -45.7 mV: codes 4 and 63) and
``test_code_formula_is_the_scaling_law`` (the formula picks the best code over the
range).
