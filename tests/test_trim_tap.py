# =============================================================================
# test_trim_tap.py: the 0.9 V tap's production trim on known dies
# =============================================================================
import math

import pytest

from basref.trim import (ReadingError, RangeError, StepError, Tester, tap_code_for,
                         tap_step, trim, trim_tap)


class Die(Tester):
    """A die whose VOUT reads `vout` at code 32, where its tap reads `v32` at tap
    code 32. The tap is a fixed ratio of VOUT plus `gain` x 0.5 mV x VOUT / 1.2 V
    a tap step; `step_err[j]` adds volts at tap code j, and `readings` replaces
    the vtap reading at a tap code (a tester fault)."""

    def __init__(self, v32, vout=1.2, gain=1.0, step_err=None, readings=None):
        self.vout32, self.ratio, self.gain = vout, v32 / vout, gain
        self.code, self.tap_code = 32, None
        self.step_err = step_err or {}
        self.readings = readings or {}
        self.log = []

    def set_code(self, code):
        assert code in range(64), f"the trim set code {code}"
        self.code = code

    def read_vout(self):
        return self.vout32 * (1.2 + (self.code - 32) * 1.5e-3) / 1.2

    def set_tap_code(self, code):
        assert code in range(64), f"the tap trim set tap code {code}"
        self.tap_code = code

    def read_vtap(self):
        self.log.append(self.tap_code)
        if self.tap_code in self.readings:
            return self.readings[self.tap_code]
        vout = self.read_vout()
        steps = self.gain * (self.tap_code - 32)
        return (vout * self.ratio + steps * 0.5e-3 * vout / 1.2
                + self.step_err.get(self.tap_code, 0.0))


def best_code(v32, vout):
    """The tap code nearest 0.900 V, by search over every code."""
    return min(range(64), key=lambda j: abs(v32 + (j - 32) * 0.5e-3 * vout / 1.2 - 0.9))


# -----------------------------------------------------------------------------
# Code choice
# -----------------------------------------------------------------------------
def test_known_answer_nominal_die():
    die = Die(0.900)
    r = trim_tap(die, 1.2)
    assert (r.code, r.vtap, r.mid_vtap, r.vout) == (32, pytest.approx(0.9), pytest.approx(0.9), 1.2)
    assert r.readings == [(32, pytest.approx(0.9)), (32, pytest.approx(0.9))]
    assert die.log == [32, 32]


@pytest.mark.parametrize("err_mv, code", [(+5.0, 22), (-5.0, 42), (+1.1, 30), (-1.1, 34),
                                          (+12.3, 7), (-12.3, 57)])
def test_error_of_either_sign(err_mv, code):
    die = Die(0.900 + err_mv * 1e-3)
    r = trim_tap(die, 1.2)
    assert r.code == code and die.log == [32, code]
    assert r.mid_error_mv == pytest.approx(err_mv)
    assert abs(r.error_mv) <= 0.25


@pytest.mark.parametrize("v32, vout, code", [(0.915, 1.2465, 3), (0.885, 1.2465, 61),
                                             (0.915, 1.1535, 1), (0.885, 1.1535, 63)])
def test_step_scales_with_the_die_vout(v32, vout, code):
    """A fixed 0.5 mV step picks the code one away (2, 62, 2 and 62), which
    reads 0.58 mV off and needs a move. The step scaled by VOUT needs none."""
    die = Die(v32, vout=vout)
    r = trim_tap(die, vout)
    assert r.code == code and die.log == [32, code]
    assert abs(r.error_mv) <= 0.25


def test_tap_step_is_half_a_millivolt_scaled_by_vout():
    assert tap_step(1.2) == pytest.approx(0.5e-3, rel=1e-12)
    assert tap_step(1.2465) == pytest.approx(0.519375e-3, rel=1e-12)


def test_code_formula_is_the_scaling_law():
    for vout in (1.1535, 1.1985, 1.2, 1.2015, 1.2465):
        for v32 in (0.8855, 0.8917, 0.8993, 0.9, 0.9007, 0.9071, 0.9148):
            assert tap_code_for(v32, vout) == best_code(v32, vout), (v32, vout)


def test_tap_is_trimmed_on_the_trimmed_vout():
    # VOUT 1.210 V at code 32 trims to code 25 (1.19941 V); the tap, 0.75 of it
    # (0.89956 V), then needs tap code 33. At the untrimmed VOUT it would need 17.
    die = Die(0.9075, vout=1.21)
    main = trim(die)
    r = trim_tap(die, main.vout)
    assert (main.code, die.code) == (25, 25)
    assert r.mid_vtap == pytest.approx(0.75 * main.vout)
    assert r.code == 33 and die.log == [32, 33]
    assert r.vout == main.vout and abs(r.error_mv) <= 0.25


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("reading", [None, "", "0.9x", "n/a", "nan", float("nan"),
                                     float("inf"), float("-inf"), True, [0.9]])
def test_missing_or_garbled_reading_raises(reading):
    die = Die(0.9, readings={32: reading})
    with pytest.raises(ReadingError):
        trim_tap(die, 1.2)
    assert die.log == [32]


def test_garbled_verification_reading_raises():
    die = Die(0.905, readings={22: "ERR"})
    with pytest.raises(ReadingError):
        trim_tap(die, 1.2)
    assert die.log == [32, 22]


def test_garbled_reading_after_the_move_raises():
    die = Die(0.904, gain=1.15, readings={25: None})
    with pytest.raises(ReadingError):
        trim_tap(die, 1.2)
    assert die.log == [32, 24, 25]


@pytest.mark.parametrize("vout", [None, "", "1.2x", float("nan"), float("inf"), True, [1.2],
                                  0.0, 0.9, 1.8])
def test_garbled_vout_reading_raises_before_the_die_is_touched(vout):
    die = Die(0.9)
    with pytest.raises(ReadingError):
        trim_tap(die, vout)
    assert die.log == [] and die.tap_code is None


@pytest.mark.parametrize("reading", [0.79, 1.01, 0.0, -0.9])
def test_reading_outside_window_raises(reading):
    with pytest.raises(ReadingError):
        trim_tap(Die(0.9, readings={32: reading}), 1.2)


def test_verification_reading_outside_window_raises():
    with pytest.raises(ReadingError):
        trim_tap(Die(0.905, readings={22: 1.01}), 1.2)


def test_readings_as_text_numbers_are_accepted():
    r = trim_tap(Die(0.9, readings={32: "0.9000"}), "1.2000")
    assert r.code == 32 and r.vout == 1.2


# -----------------------------------------------------------------------------
# End codes and range
# -----------------------------------------------------------------------------
def test_end_code_0():
    die = Die(0.916)                    # 16.0 mV high: code 0 brings it to 0.900 V
    r = trim_tap(die, 1.2)
    assert r.code == 0 and die.log == [32, 0] and abs(r.error_mv) < 0.01


def test_end_code_63():
    die = Die(0.8845)                   # 15.5 mV low: code 63
    r = trim_tap(die, 1.2)
    assert r.code == 63 and die.log == [32, 63] and abs(r.error_mv) < 0.01


def test_end_code_move_never_leaves_the_range():
    # 15.8 mV low needs tap code 64: 63 is set and reads -0.3 mV; the move is
    # clamped, 63 is read again and kept.
    die = Die(0.8842)
    r = trim_tap(die, 1.2)
    assert r.code == 63 and die.log == [32, 63, 63]
    assert r.error_mv == pytest.approx(-0.3)

    # At code 0, a die reading +0.4 mV can't move down.
    die = Die(0.916, step_err={0: 0.4e-3})
    r = trim_tap(die, 1.2)
    assert r.code == 0 and die.log == [32, 0, 0]
    assert r.error_mv == pytest.approx(+0.4)


def test_still_off_at_the_end_code_raises():
    # 16.2 mV low needs tap code 64.4: code 63 reads -0.7 mV and can't move up.
    die = Die(0.8838)
    with pytest.raises(StepError):
        trim_tap(die, 1.2)
    assert die.log == [32, 63, 63]


@pytest.mark.parametrize("v32", [0.9163, 0.8837, 0.95, 0.85])
def test_error_outside_tap_range_raises(v32):
    die = Die(v32)
    with pytest.raises(RangeError):
        trim_tap(die, 1.2)
    assert die.log == [32]


# -----------------------------------------------------------------------------
# Verify and one-step move
# -----------------------------------------------------------------------------
def test_stuck_tap_raises():
    stuck = {j: -(j - 32) * 0.5e-3 for j in range(64)}
    die = Die(0.905, step_err=stuck)
    with pytest.raises(StepError):
        trim_tap(die, 1.2)
    assert die.log == [32, 22]


# Steps 15 % large (the limit of the tap_steps row): 4.0 mV high picks tap
# code 24, which reads 0.8994 V (-0.6 mV); one step up is expected at 0.899975 V.
@pytest.mark.parametrize("err_mv", [-0.4,    # moves 0.175 mV, too small a step
                                    -0.9,    # moves -0.325 mV, the wrong way
                                    +0.5])   # moves 1.075 mV, too large a step
def test_step_not_following_the_known_step_raises(err_mv):
    die = Die(0.904, gain=1.15, step_err={25: err_mv * 1e-3})
    with pytest.raises(StepError):
        trim_tap(die, 1.2)
    assert die.log == [32, 24, 25]


def test_one_step_move_returns_the_new_code_and_its_fresh_reading():
    die = Die(0.904, gain=1.15)
    r = trim_tap(die, 1.2)
    assert die.log == [32, 24, 25]
    assert r.code == 25
    assert r.vtap == pytest.approx(0.904 - 7 * 1.15 * 0.5e-3)
    assert r.readings == [(32, pytest.approx(0.904)), (24, pytest.approx(0.8994)), (25, r.vtap)]
    assert r.mid_vtap == pytest.approx(0.904) and r.vout == 1.2
    assert abs(r.error_mv) < 0.05


def test_one_step_move_down():
    # Steps 15 % large, 4.0 mV low: tap code 40 reads +0.6 mV; one step down.
    die = Die(0.896, gain=1.15)
    r = trim_tap(die, 1.2)
    assert die.log == [32, 40, 39] and r.code == 39
    assert r.vtap == pytest.approx(0.896 + 7 * 1.15 * 0.5e-3)
    assert math.isclose(r.readings[-1][1], r.vtap)
