# =============================================================================
# trim.py: production trim of one die
# =============================================================================
import math
from dataclasses import dataclass, field

TARGET_V = 1.200        # the specification's output
STEP_V   = 1.5e-3       # output step per code at 1.200 V (the specification, section 1)
MID_CODE = 32           # the nominal tap
CODES    = range(0, 64) # six trim pins
WINDOW_V = (1.0, 1.4)   # a plausible VOUT reading; anything else is a fault
DONE_V   = 0.75e-3      # half a step: no better code exists
VERIFY_V = 2.25e-3      # a step and a half: more means the die did not follow the step
FINAL_V  = 1.5e-3       # after the one allowed move

# 0.9 V tap, trimmed after VOUT with VOUT's code applied
TAP_TARGET_V = 0.900
TAP_STEP_V   = 0.5e-3       # vtap step per tap code at VOUT = 1.200 V
TAP_WINDOW_V = (0.8, 1.0)
TAP_DONE_V   = 0.25e-3      # half a tap step
TAP_VERIFY_V = 0.75e-3      # a tap step and a half
TAP_FINAL_V  = 0.5e-3       # after the one allowed move


class TrimError(RuntimeError):
    """The die can't be trimmed; the message says why."""


class ReadingError(TrimError):
    """A reading is missing, not a number, or outside the window."""


class RangeError(TrimError):
    """The die's error is outside what the six trim bits can correct."""


class StepError(TrimError):
    """The die does not follow the known step (a bad reading or a broken die)."""


class Tester:
    """What the trim needs of a tester: set the six trim pins and the six tap trim
    pins, read VOUT and vtap in volts.

    The die is held at 27 C and 1.8 V with no load while it is trimmed.
    """

    def set_code(self, code):
        raise NotImplementedError

    def read_vout(self):
        raise NotImplementedError

    def set_tap_code(self, code):
        raise NotImplementedError

    def read_vtap(self):
        raise NotImplementedError


@dataclass
class TrimResult:
    code: int
    vout: float                 # the reading taken at the returned code, after any move
    mid_vout: float             # the reading at mid-code
    readings: list = field(default_factory=list)   # (code, volts) in the order taken

    @property
    def error_mv(self):
        return (self.vout - TARGET_V) * 1e3


@dataclass
class TapTrimResult:
    code: int
    vtap: float                 # the reading taken at the returned tap code, after any move
    mid_vtap: float             # the reading at tap mid-code
    vout: float                 # the VOUT reading that scaled the tap step
    readings: list = field(default_factory=list)   # (tap code, volts) in the order taken

    @property
    def error_mv(self):
        return (self.vtap - TAP_TARGET_V) * 1e3

    @property
    def mid_error_mv(self):
        return (self.mid_vtap - TAP_TARGET_V) * 1e3


def check_reading(value, window=WINDOW_V):
    """A reading as volts, or ReadingError."""
    if value is None:
        raise ReadingError("no reading")
    if isinstance(value, bool):
        raise ReadingError(f"reading is not a number: {value!r}")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise ReadingError(f"reading is not a number: {value!r}") from None
    if not math.isfinite(volts):
        raise ReadingError(f"reading is not finite: {value!r}")
    if not window[0] <= volts <= window[1]:
        raise ReadingError(f"reading {volts:.6f} V is outside {window[0]}-{window[1]} V")
    return volts


def predicted(mid_vout, code):
    """VOUT at `code` of a die that reads `mid_vout` at mid-code, by the known ratio."""
    return mid_vout * (TARGET_V + (code - MID_CODE) * STEP_V) / TARGET_V


# A code selects a divider ratio, so it scales the die's own output:
# V(k) = V32 (1.200 + (k - 32) x 1.5 mV) / 1.200, and 1.200 V needs
# k = 32 + 800 (1.200 / V32 - 1).
def exact_code(mid_vout):
    """The unrounded code that brings a die reading `mid_vout` at mid-code to 1.200 V."""
    return MID_CODE + TARGET_V * TARGET_V / (mid_vout * STEP_V) - TARGET_V / STEP_V


def code_for(mid_vout):
    """The code that brings a die reading `mid_vout` at mid-code to 1.200 V."""
    code = round(exact_code(mid_vout))
    if code == CODES.stop:
        code = CODES.stop - 1      # just past the top: code 63 and the verify decide
    if code not in CODES:
        raise RangeError(f"mid-code reading {mid_vout:.6f} V needs code {code}, outside 0..63")
    return code


def trim(tester):
    """Trim one die; return TrimResult, or raise TrimError."""
    readings = []

    def read_at(code):
        tester.set_code(code)
        volts = check_reading(tester.read_vout())
        readings.append((code, volts))
        return volts

    mid = read_at(MID_CODE)
    code = code_for(mid)
    code, vout = verify(MAIN, read_at, code, read_at(code), lambda k: predicted(mid, k))
    return TrimResult(code, vout, mid, readings)


# -----------------------------------------------------------------------------
# 0.9 V tap
# -----------------------------------------------------------------------------
# The tap is a node of the string that VOUT drives, so a tap step scales with the
# die's own VOUT: vtap(j) = V32 + (j - 32) x 0.5 mV x VOUT / 1.200 V.
def tap_step(vout):
    """The tap step in volts of a die whose VOUT reads `vout`."""
    return TAP_STEP_V * vout / TARGET_V


def tap_code_for(mid_vtap, vout):
    """The tap code that brings a die reading `mid_vtap` at tap mid-code to 0.900 V."""
    code = MID_CODE + round((TAP_TARGET_V - mid_vtap) / tap_step(vout))
    if code == CODES.stop:
        code = CODES.stop - 1      # just past the top: code 63 and the verify decide
    if code not in CODES:
        raise RangeError(f"tap mid-code reading {mid_vtap:.6f} V needs tap code {code}, "
                         f"outside 0..63")
    return code


def trim_tap(tester, vout):
    """Trim the tap of a die whose VOUT code is set and reads `vout`; return
    TapTrimResult, or raise TrimError."""
    vout = check_reading(vout)
    readings = []

    def read_at(code):
        tester.set_tap_code(code)
        volts = check_reading(tester.read_vtap(), TAP_WINDOW_V)
        readings.append((code, volts))
        return volts

    mid = read_at(MID_CODE)
    code = tap_code_for(mid, vout)
    code, vtap = verify(TAP, read_at, code, read_at(code),
                        lambda j: mid + (j - MID_CODE) * tap_step(vout))
    return TapTrimResult(code, vtap, mid, vout, readings)


# -----------------------------------------------------------------------------
# Verification
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Output:
    """A trimmed output: its name, its code's name, target and windows in volts."""
    name: str
    code_name: str
    target: float
    done: float
    verify: float
    final: float


MAIN = Output("VOUT", "code", TARGET_V, DONE_V, VERIFY_V, FINAL_V)
TAP = Output("vtap", "tap code", TAP_TARGET_V, TAP_DONE_V, TAP_VERIFY_V, TAP_FINAL_V)


def verify(out, read_at, code, value, predict):
    """Verify `code`, which read `value`, and move at most one step against its
    miss; `predict(k)` is what code k should read. Return the final code and its
    fresh reading, or raise StepError."""
    miss = value - out.target
    if abs(miss) <= out.done:
        return code, value
    if abs(miss) > out.verify:
        raise StepError(f"{out.code_name} {code} reads {value:.6f} V, {miss * 1e3:+.2f} mV from "
                        f"{out.target} V (predicted {predict(code):.6f} V)")
    # One step against the miss, never outside the range.
    move = -1 if miss > 0 else 1
    nxt = min(max(code + move, CODES.start), CODES.stop - 1)
    before, value = value, read_at(nxt)
    if nxt != code:
        moved = (value - before) * move
        step = predict(nxt) - predict(code)
        if not 0.5 * abs(step) <= moved <= 1.5 * abs(step):
            raise StepError(f"{out.code_name} {code} -> {nxt} moved {out.name} by "
                            f"{(value - before) * 1e3:+.3f} mV, the known step is {step * 1e3:+.3f} mV")
    if abs(value - out.target) > out.final:
        raise StepError(f"{out.code_name} {nxt} reads {value:.6f} V, still "
                        f"{(value - out.target) * 1e3:+.2f} mV from {out.target} V")
    return nxt, value
