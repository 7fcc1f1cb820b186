basref design review
====================

The plan was reviewed against the specification's limits by working concrete
failing cases through it at the worst corner, and the first cut was reviewed
again at schematic level over three corners and 30 dies. Every finding was
fixed in the plan or in the project, and each names the row or test that
guards it.

1. Findings
-----------

R1 to R11 are the findings on the plan, S1 is a second review's case on the
trim, R12 to R14 are the findings on the first cut, R15 to R19 are the
findings on the plan for the 0.9 V tap and the drawn macro, R20 to R22 are
the findings on the plan for supply rejection at 100 kHz, and R23 is the finding
on the plan for power-down. R24 to R31 are the findings of a review of the
supply-rejection and power-down work and of the plan for the drawn macro. R25,
R26, R27, R28, R29 and R31 are built and listed below. R24 and R30 come with the
part they guard (the drawn top), and signoff/pending lists it until then. A finding is high
when a binding row is void or broken or a wrong part can ship, medium when a
budget or a check would misjudge the design, and low when only the project's
files are affected. "Latest" is the sign-off run on the extracted core with
the output stage compensated through the cascode and the power-down switches
(``signoff run signoff/basref.toml`` of 2026-12-26 on the sources of the commit
that brought R23, four corners, 30 fixed-seed dies) unless a cell names another
run. R25, R27 and R29 give the sign-off run on b107a1a (the merged trim bench and
the pins' drivers, SIGNOFF PASS), whose worst figures on the other rows equal
that run's to the printed digits except where R25 states a shift. R28 and R31
give the sign-off run on a611830 (the release by rdy, SIGNOFF PASS). R12, R15
and R26 give the sign-off run on 7468a4b, every row on the extracted bias, core
and divider (SIGNOFF PASS).
The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 8 26 24 18

   * - Finding
     - Severity
     - Fix
     - Guarded by
     - Latest result
   * - R1: the shared stimulus used load parameters that three rows never set
     - high
     - benches/stimulus.inc holds only vdd, VBG behind 50 kOhm and the trim
       pins. Each deck writes its own load (no DC sink in untrimmed and power,
       its own 0-10 uA source in step).
     - signoff/basref.limits.toml, every locked row gives values
     - every locked row measured, none gave no value
   * - R2: the stability rule mixed rad/s and Hz, and the budget invited a
       10 uA tail
     - high
     - fp2 = gm6/(2 pi CL) >= 2.5 fc at the lowest gm6. Tail 1.94 uA, Cc 19.3 pF.
     - phase_margin and pm_mismatch at 500 pF, no load, every corner. Own row
       gain_margin (signoff/basref.toml). benches/loop.sp prints fc_hz.
     - PM >= 79.0 deg (phase_margin), >= 81.1 deg (pm_mismatch), gain margin
       >= 14.55 dB
   * - R3: the loop bench read loop gain as open-loop gain, and its closed
       copy was another die
     - medium
     - Tian probe in benches/loop.sp with a0_db = 20 log(T0/beta) and
       beta = v(fb)/v(vout) from the same operating point. No second instance.
     - open_loop_gain. benches/loop.sp prints beta and a0_db.
     - beta 0.50002 at tt, code 32. open_loop_gain >= 98.6 dB.
   * - R4: the crossover's spread over corners broke PSRR at 100 Hz (49.7 dB
       at ss, -40 C)
     - high
     - weak-inversion beta multiplier (cells/basref_bias.spice), so gm1
       follows 1/R
     - psrr_100hz at ss, -40 C. Loop's fc_hz at every corner.
     - psrr_100hz >= 61.5 dB (ss_1v62_m40_rclow, -40 C), 11.5 dB margin
   * - R5: the model's supply term and its own code choice broke agreement
       (1.5 mV against 1 mV)
     - high
     - The model bench (basref/bench_model.py) runs the product trim on the
       same die and evaluates the model at that code. S_vdd is the die's
       signed DC input-referred supply term from its own core run at 1.62 and
       1.98 V. The model's own code is reported beside the transistors'.
     - model_agreement (30 dies, three corners, 78 conditions each), own row
       model_code (-1..+1 codes, a difference stated as a straddle or not)
     - model_agreement -0.041..+0.039 mV (ss, dies 5 and 30). model_code 0 on
       89 dies and -1 on one (tt, die 10, where the two mid-code readings straddle
       a code boundary, as the model bench states).
   * - R6: the output device was sized at the wrong current and temperature,
       and squeezed the OTA
     - high
     - M6 W/L = 300 (W = 150, L = 0.5), set between vg's bottom (ss, -40 C) and
       its top (ff, 125 C). R1 lengthened for resistors at their low corner
       (design notes, crossings).
     - own row headroom (signoff/basref.toml), 13 devices, every corner and
       the project corner ss_1v62_m40_rclow x -40/27/125 C x 0/100 uA, >= 50 mV
     - worst 83.4 mV (ss_1v62_m40_rclow, -40 C, 100 uA)
   * - R7: a dead bias could pass PSRR, noise and power, and the start-up was
       tested on an easy ramp
     - high
     - Every bench prints vout_v. The startup bench runs the dead-state
       operating point and 10 us and 1 ms ramps, and the brownout bench a
       brown-out from the running state, at every corner.
     - own rows loop_vout, step_vout, psrr_vout, power_vout, noise_vout,
       startup_vout, brownout_vout, startup and brownout. Fault
       startup_removed.
     - every vout_v 1.1997-1.2000 V, startup worst 28.6 us, brownout worst
       24.1 us, dead_start 1 at every corner (own row startup_dead), fault
       caught
   * - R8: the trim procedure could ship a mis-trimmed die and report a stale
       reading
     - high
     - basref/trim.py verifies only within 2.25 mV, reads the final code again
       and returns that reading, and never leaves codes 0..63.
     - tests/test_trim.py (known answer, both signs, missing, garbled, out of
       window, inconsistent step, end codes). Fault trim_sign_slip.
     - 34 procedure cases pass (pytest), and 56 of the tap's trim
       (tests/test_trim_tap.py), fault caught
   * - R9: the divider's ratio drifted at the end codes (1.2 mV against
       +-0.5 mV)
     - medium
     - head shares of segments and end strings within 0.02 (tools/gen_fb.py)
     - own rows end_code_drift and tap_end_code_drift at every corner
     - worst -0.019 mV, and -0.002 mV at vtap
   * - R10: "any span within 3%" could not hold for single steps (about 40%
       of dies outside)
     - medium
     - every step 1.5 mV +-15% and monotonic, spans of 8 or more within 3%
     - own rows trim_steps and trim_spans (nominal), trim_steps_mismatch and
       trim_spans_mismatch (30 dies, tt)
     - nominal step -0.06%, span +0.02%. 30 dies step +2.16%, span -1.38%.
   * - R11: the folding sinks and the mirror dominated offset and its drift
       (3.1 mV against +-2.0 mV)
     - medium
     - sinks 90 um2, mirror 192 um2, pair 120 um2 (design notes, sizing notes)
     - trimmed_error and untrimmed_in_range over 30 dies. Untrimmed sigma
       from ``make mc SAMPLES=100`` for the datasheet.
     - trimmed_error -1.80..+1.59 mV, untrimmed_in_range -11.15..+10.41 mV
       (30 dies). 100 dies (``make mc SAMPLES=100``, extracted, same day):
       sigma 4.39 mV, worst -11.15 mV (ss, -40 C, die 23),
       doc/mismatch-set.md.
   * - S1: the trim treated a gain change as a fixed step
     - high
     - basref/trim.py code_for: code = 32 + round(800 x (1.200 V / V32 - 1)),
       a computed 64 taken as 63
     - tests/test_trim.py test_large_errors_follow_the_scaling_law and
       test_code_formula_is_the_scaling_law
     - pass (3 of R8's 34 procedure cases)
   * - R12: the core had no junction areas, so its poles and 125 C leakage
       looked better than silicon
     - medium
     - Every MOS device of the three leaves carries ad/as/pd/ps of the
       fingers it is drawn with (tools/gen_fb.py writes the divider's from
       its drawn strips), and all three leaves are now simulated from their
       extractions.
     - the loop, psrr and headroom rows
     - extracted bias, core and divider, every corner: PM >= 74.8 deg,
       PSRR(100 Hz) >= 61.6 dB, headroom >= 84.4 mV
   * - R13: benches that probe device names break on the extracted core
     - medium
     - The headroom bench finds each device by its terminal nets in the
       netlist it is given and fails when one is missing. The startup bench
       reads the core's vg net by name, so a missing net voids the run.
     - the headroom and startup rows at extracted level. tests/test_headroom.py
       (schematic and extracted netlists, a missing device, a garbled netlist).
     - headroom finds all 13 devices in the extraction (fingers as several
       devices) at every corner, startup met (28.6 us)
   * - R14: project files spoke of the work's process, in two review folders
     - low
     - one doc/ folder with one review table. README, signoff/pending and this
       table name each missing part and its reason.
     - reading the tracked files
     - done (this table)
   * - R15: drawing a block voids its planted faults (a size slip inside
       LVS's tolerance, a removed device failing LVS instead of a row)
     - high
     - A fault in a drawn block patches the schematic and the layout source
       together, with ``build = "make layout"``: startup_removed and
       startup_pullup_uncut patch cells/basref_bias.spice and
       layout/basref_bias.py; tree_levels_swapped, divider_unit_long and
       tap_nodes_reversed patch tools/gen_fb.py, which writes the divider's
       netlist and which its layout reads. A new layout fault,
       tap_wired_to_wrong_input, exchanges two tap pass gates' gates in the
       divider's drawing alone.
     - the faults check of signoff/basref.toml and of signoff/basref_fb.toml
     - 8 of 8 faults caught on the extracted leaves: startup 150 us,
       pd_current 550.6 nA, trim_steps -200.0%, divider_ratio +3847 ppm,
       tap_steps -200.0%, gain_margin 3.10 dB, en_pulse_peak 1.611 V, the
       trim's sign slip by its tests; tap_wired_to_wrong_input and
       pair_finger_crossed by LVS
   * - R16: the macro's own wiring is in no binding row (9 Ohm of shared vout
       route drops 1.0 mV at 100 uA)
     - medium
     - force and sense routes for vout and vss in the top, and a whole-macro
       row at 0 and 100 uA on its rc extraction
     - that row, in the macro's own configuration
     - not yet: the top is not drawn (signoff/pending row macro_drawn)
   * - R17: the tap budget understated VOUT's drift (margin 0.29 mV, not
       0.95 mV)
     - medium
     - The budget carries the measured drift and states the thin margin.
       The tap's verify window is half a step (0.25 mV).
     - own row tap_trimmed_error (30 dies, three corners), and the 4.5 sigma
       figures of ``make mc SAMPLES=100`` (doc/mismatch-set.md)
     - tap_trimmed_error -1.24..+0.84 mV (ss, die 30). 100 dies (``make mc
       SAMPLES=100``, extracted, same day, doc/mismatch-set.md): VOUT's
       drift at ss, 1.62 V, -40 C, 100 uA -2.99 mV at 4.5 sigma, -2.24 mV at
       vtap against the budget's 2.56 mV, and the tap's trimmed error
       -2.35 mV at 4.5 sigma against 3.75 mV
   * - R18: the divider pole left out the tap's 2 pF
     - medium
     - Every bench that drives the macro loads vtap with 2 pF. The phase
       margin at the corners of highest crossover is stated before and after
       the tap (design notes, 0.9 V tap).
     - phase_margin and pm_mismatch with vtap loaded
     - at 500 pF and no load, 125 C: 79.58 deg at ff and 79.03 deg at
       ss_1v62_m40_rclow (61.32 and 61.36 deg with the core compensated vg to
       vout, 66.96 and 67.08 deg before the tap); phase_margin >= 79.0 deg,
       pm_mismatch >= 81.1 deg. With the divider drawn (its wiring and the
       trim lines' shield, run on 7468a4b): phase_margin >= 74.8 deg
       (ss_1v62_m40_rclow), pm_mismatch >= 77.6 deg
   * - R19: the CI time claim did not hold with the tap
     - medium
     - The tap's figures come from the trim bench's readings, its steps and
       drift from basref_fb alone. The simulated tester starts each die from
       nodesets at its own anchor state and reads each temperature's
       conditions in one DC sweep, the loop and PSRR decks take the ac
       analysis's operating point, and the brown-out has its own bench, so
       that the fault startup_removed reruns only the ramps (design notes,
       benches and trim).
     - the CI time of a fresh clone
     - a fresh clone's CI took 25.9 min on commit 7946138, with power-down
       (1552 s: rows 1369 s, faults 105 s, 2026-12-26), under the aim. Its
       simulation: loop 2813 s, model 2764 s, trim 2149 s, steps 1266 s, step
       554 s, powerdown 244 s. Earlier, commit 74d0b29 took 32.4 min (rows
       1611 s, faults 256 s), over the aim
   * - R20: a series Rz into fo lowers the inner loop's damping (Rz = 30 kOhm:
       gain margin about 0 dB near 1.5 MHz)
     - high
     - Rz = 3.1 kOhm, a quarter of 1/gm_cas, as the nulling resistor that sets
       the left-half-plane zero (cells/basref_out.spice). At 50 pF the pair
       still rang (each swing 0.74-0.83 of the one before, schematic): a 3 pF
       MIM from vg to vdd (XCX) raises vg's capacitance about six times and
       divides Q by about 2.4 (design notes, core).
     - gain_margin (500 pF, no load and 100 uA, 125 C) and gain_margin_all_loads,
       every corner
     - gain margin >= 14.55 dB (ff, 125 C, 500 pF, no load) over every load;
       step_ringing <= 0.46 at 50 pF (ss, -40 C). Scratch loop runs at ff,
       125 C, 500 pF (schematic): Rz 3.1 / 15 / 31 kOhm give 15.6 / 9.9 /
       3.8 dB
   * - R21: a loop probe in the compensation branch can't show stability
     - high
     - no inner-loop probe. The macro-level probe (fb to inn) sees the inner
       resonance, and the step bench reads the ring after the load step at 50
       and 500 pF with steps of at most 5 ns (benches/step.sp).
     - gain_margin, own rows step_settling_50p (<= 20 us) and step_ringing
       (each swing <= 0.6 of the one before), every corner
     - step_settling_50p <= 1.91 us, step_ringing <= 0.46 (ss, -40 C, 50 pF)
       and 0.06-0.18 at 500 pF, every corner; gain margin >= 14.55 dB
   * - R22: the planted compensation fault could not fail ("Rz drawn short"
       improves every stability figure)
     - medium
     - fault rz_drawn_long: Rz drawn at 123 um for 12.3 um, patched in
       cells/basref_out.spice and layout/basref_core.py together, with
       ``build = "make layout"`` (R15)
     - the faults check, fails = spec:gain_margin
     - caught by gain_margin: 1.86 dB (ss, 125 C, 500 pF, 100 uA), 8 of 8
       values under 10 dB (gain_margin now runs at 125 C alone)
   * - R23: vtap's power-down pull-down had no cell (vtap would float near
       0.4-0.5 V with VOUT at 0 V)
     - low
     - basref_fb gains enb and holds XSVT, a minimum nfet from vtap to vss
       (tools/gen_fb.py). Every other node that would float is pinned by one
       switch whose opposite path is off, and the start-up's pull-up is cut
       from vdd (design notes, power-down).
     - own rows pd_outputs, pd_current, pd_current_corners, en_settle,
       en_glitch and their tap rows (benches/powerdown.sp, every corner); the
       fault startup_pullup_uncut, caught by pd_current
     - pd_outputs <= 0.052 mV (VOUT, ff, 125 C) and 0.0005 mV (vtap);
       pd_current 1.00 nA (tt, 27 C), pd_current_corners <= 12.8 nA (ff,
       125 C); en_settle <= 30.9 us and tap_en_settle <= 45.5 us (ss, -40 C),
       en_glitch <= 26.3 us and tap_en_glitch <= 38.1 us (ss, -40 C); the
       fault caught by pd_current at 545.8 nA
   * - R25: the digital pins were driven by ideal sources, so no bench saw a
       driver's resistance or its coupling into the divider and the switches
     - low
     - each trim, tap trim and en pin is a CMOS level on vdd through 1 kOhm
       (the kit's 2x logic buffer: 0.73 kOhm down, 2.1 kOhm up at tt) in
       benches/stimulus.inc, the simulated tester and the model's block
       decks; the power-down bench's en keeps 10 ns edges through it
     - every row; en_settle and en_glitch for the edges
     - every row's worst as before to the printed digits but en_glitch 26.08
       us (was 26.31) and tap_en_glitch 38.08 us (38.11), ss, -40 C, and
       trim_steps -0.048% (-0.061%); trimmed errors within 20.4 uV of the
       ideal drive (ss, die 23)
   * - R26: the schematic could not predict its drawing's noise (101.8
       against 90.7 uVrms, ss, 500 pF)
     - medium
     - Per-device noise on both netlists put the gap in the folding sinks:
       the kit's threshold follows each finger's width, so the unfingered
       schematic ran the sinks 9% and the tail 10% away from their drawn
       currents. Every fingered device of the three leaves now carries nf
       (design notes, core).
     - the shift of each main figure from schematic to extraction, stated on
       each drawn leaf (README)
     - core at ss, 500 pF: 89.52 uVrms on the schematic against 88.93 on the
       extraction (100.03 before); a0, PM, gain margin and PSRR at 100 Hz
       within 0.03 dB, 0.23 deg, 0.25 dB and 0.22 dB. The bias block's Iref
       agrees within 0.02% at tt and ss and 0.5% at ff. The divider's ratios
       agree within 0.003 ppm.
   * - R27: each die was trimmed on its transistors twice (trim and model
       benches on the same 90 dies: 1893 of 3969 s of simulation)
     - medium
     - one command bench, trim (basref/bench_trim.py): the production trim
       and the 78 conditions once, then the model fitted from the same die's
       blocks in the same ngspice session; model_agreement reads
       trim.trim_delta_mv, and model_code, tap_model_agreement and
       model_tap_code read trim.*
     - model_agreement, model_code, tap_model_agreement, model_tap_code; the
       CI time on each landing
     - 23 dies at ss print every figure equal to the two benches apart; the
       trim and model runs took 1157 CPU-s merged against 2135 apart (design
       notes, benches and trim); model_agreement -0.041..+0.039 mV
   * - R28: a short interruption of the bias sent VOUT toward the supply
       (after a 0.2 or 1 us low pulse on en at 50 pF, or a supply dip; no row
       read a peak)
     - high
     - M6's gate is released from vdd only by rdy, made in the bias block: en
       high, the start-up's flag su down (the bias runs) and a supply monitor
       (vdd x 5/12 against vbg, 1.35-1.40 V, one stage, failing safe while
       unbiased) good; the hold switch XSVG takes rdy and grew to W 2 um
       (design notes, power-down)
     - own rows wake_peak, tap_wake_peak, en_pulse_peak, startup_peak,
       brownout_peak, dip_peak and their tap rows, dip_settle, tap_dip_settle,
       en_glitch at 50 and 500 pF over pulses of 0.2, 1 and 10 us; the fault
       hold_released_by_en (the core's hold wired to en at the top), caught by
       en_pulse_peak
     - before (the new benches on accde71's cells): wake 1.925 V (ff, 50 pF,
       0.2 us pulse), 1.621 V (ss, 50 pF, 1 us), dips 1.979 V (ff, 500 pF, 0 V
       for 1 us), 1.329 V (ff, 500 pF, 1.2 V for 5 us); now wake_peak 1.2222 V,
       dip_peak 1.2202 V, startup_peak 1.2209 V, brownout_peak 1.2086 V (all
       ff, 500 pF), vtap at most 0.9166 V; dip_settle 38.1 us, en_glitch 39.1
       us (ss, 50 pF); the fault caught at 1.613 V
   * - R31: one peak row can't span three benches, the start-up and brown-out
       decks fixed 500 pF, and a fault aimed at every corner and load of the
       power-down transient runs for minutes
     - medium
     - each transient bench prints VOUT's and vtap's peak as figures of its
       own, each read by its own row; startup and brownout take {cload}
       (their settling rows set 500 pF, so the start-up fault's reruns don't
       double); the fault's row en_pulse_peak is one run (ss_1v62_m40, 50 pF)
     - the rows of R28; the faults check
     - 64 of 64 rows met; the faults check took 36 s for 8 faults (29 s for 7
       before)
   * - R29: the lock's renamed row needs its bench in the same change
     - high
     - the copy of the locked limits and the merged trim bench land together
       in one commit (61091fb), alone, before any circuit change
     - signoff's lock check; model_agreement
     - lock check passed; model_agreement met on 90 dies

S1 was found on the trim's arithmetic. A code scales the die's own output by
(1.200 V + (k - 32) x 1.5 mV) / 1.200 V, so the fixed-step formula set a die
at +44.3 mV to code 2 (2.36 mV low) and rejected it as broken, though code 4
gives 1.2007 V. Rejection started near 28 mV once the divider's 3% span error
was added. The benches' bandgap is exactly 0.600 V, so no row showed it.
