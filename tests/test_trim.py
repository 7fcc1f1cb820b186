# =============================================================================
# test_trim.py: production trim on dies with known answers
# =============================================================================
import math

import pytest

from basref.trim import (ReadingError, RangeError, StepError, Tester, check_reading,
                         code_for, predicted, trim)


class Die(Tester):
    """A die reading `v32` at mid-code; `step_err[k]` adds volts at code k;
    `readings` replaces the reading at a code (a tester fault)."""

    def __init__(self, v32, step_err=None, readings=None, gain=1.0):
        self.v32, self.code, self.gain = v32, None, gain
        self.step_err = step_err or {}
        self.readings = readings or {}
        self.log = []

    def set_code(self, code):
        assert code in range(64), f"the trim set code {code}"
        self.code = code

    def read_vout(self):
        self.log.append(self.code)
        if self.code in self.readings:
            return self.readings[self.code]
        steps = self.gain * (self.code - 32)      # a divider whose steps are `gain` x nominal
        return (self.v32 * (1.2 + steps * 1.5e-3) / 1.2
                + self.step_err.get(self.code, 0.0))


def test_known_answer_nominal_die():
    r = trim(Die(1.200))
    assert (r.code, r.vout) == (32, pytest.approx(1.200))
    assert r.readings == [(32, pytest.approx(1.2)), (32, pytest.approx(1.2))]


@pytest.mark.parametrize("err_mv, code", [(+10.0, 25), (-10.0, 39), (+3.1, 30), (-3.1, 34)])
def test_error_of_either_sign(err_mv, code):
    r = trim(Die(1.200 + err_mv * 1e-3))
    assert r.code == code
    assert abs(r.error_mv) <= 0.75


@pytest.mark.parametrize("err_mv, code", [(+44.3, 4), (-45.7, 63)])
def test_large_errors_follow_the_scaling_law(err_mv, code):
    """Design review, S1: a fixed-step formula gives code 2 at +44.3 mV
    (2.36 mV low, rejected); the scaling law gives code 4 (1.2007 V)."""
    r = trim(Die(1.200 + err_mv * 1e-3))
    assert r.code == code
    assert abs(r.error_mv) <= 1.5


def test_code_formula_is_the_scaling_law():
    for v32 in (1.1536, 1.17, 1.19, 1.2, 1.21, 1.23, 1.2480):
        k = code_for(v32)
        best = min(range(64), key=lambda c: abs(predicted(v32, c) - 1.2))
        assert k == best, v32


@pytest.mark.parametrize("reading", [None, "", "1.2x", "n/a", "nan", float("nan"),
                                     float("inf"), True, [1.2]])
def test_missing_or_garbled_reading_raises(reading):
    with pytest.raises(ReadingError):
        trim(Die(1.2, readings={32: reading}))


def test_garbled_verification_reading_raises():
    with pytest.raises(ReadingError):
        trim(Die(1.21, readings={25: "ERR"}))


@pytest.mark.parametrize("reading", [0.0, 0.999, 1.401, 1.8])
def test_reading_outside_window_raises(reading):
    with pytest.raises(ReadingError):
        trim(Die(1.2, readings={32: reading}))


def test_reading_as_text_number_is_accepted():
    assert trim(Die(1.2, readings={32: "1.2000"})).code == 32


def test_verification_inconsistent_with_known_step_raises():
    # A die stuck at its mid-code output: code 25 still reads 1.210 V.
    stuck = {k: 1.21 - predicted(1.21, k) for k in range(64)}
    with pytest.raises(StepError):
        trim(Die(1.21, step_err=stuck))


def test_step_in_the_wrong_direction_raises():
    # Steps 15% large: code 25 reads -2.2 mV; the move to 26 goes down, not up.
    die = Die(1.21, gain=1.15, step_err={26: -3.0e-3})
    with pytest.raises(StepError):
        trim(die)


def test_step_too_small_raises():
    die = Die(1.21, gain=1.15, step_err={26: -1.5e-3})
    with pytest.raises(StepError):
        trim(die)


def test_one_step_move_returns_the_new_code_and_its_fresh_reading():
    # Steps 15% large (the limit of the divider's step error): code 25 reads
    # 1.19780 V (-2.2 mV); one step up reads 1.19956 V.
    die = Die(1.21, gain=1.15)
    r = trim(die)
    assert die.log == [32, 25, 26]
    assert r.code == 26
    assert r.vout == pytest.approx(1.21 * (1.2 - 1.15 * 6 * 1.5e-3) / 1.2)
    assert r.readings[-1] == (26, r.vout)
    assert abs(r.error_mv) < 0.75


def test_still_off_at_the_end_code_raises():
    # -46.5 mV needs code 64: code 63 reads -1.8 mV and can't move further.
    die = Die(1.2 - 46.5e-3)
    with pytest.raises(StepError):
        trim(die)
    assert die.log == [32, 63, 63]


def test_end_code_0():
    v32 = 1.2 / (1 - 32 / 800)          # 1.25 V: code 0 brings it to 1.200 V
    r = trim(Die(v32))
    assert r.code == 0 and abs(r.error_mv) < 0.1


def test_end_code_63():
    v32 = 1.2 / (1 + 31 / 800)
    r = trim(Die(v32))
    assert r.code == 63 and abs(r.error_mv) < 0.1


def test_end_code_move_never_leaves_the_range():
    # Needs code 64: 63 is set, reads -0.97 mV; the move is clamped, 63 read again.
    die = Die(1.2 - 45.7e-3)
    r = trim(die)
    assert r.code == 63 and all(c in range(64) for c in die.log)
    assert die.log == [32, 63, 63]
    # At code 0, a die reading +1.0 mV can't move down: it is read again and kept.
    v32 = 1.2 / (1 - 32 / 800)
    die = Die(v32, step_err={0: 1.0e-3})
    r = trim(die)
    assert r.code == 0 and die.log == [32, 0, 0]


@pytest.mark.parametrize("v32", [1.26, 1.14])
def test_error_outside_trim_range_raises(v32):
    with pytest.raises(RangeError):
        trim(Die(v32))


def test_check_reading_returns_volts():
    assert check_reading("1.25") == 1.25
    assert math.isclose(check_reading(1.0), 1.0)
