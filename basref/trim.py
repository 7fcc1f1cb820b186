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


class TrimError(RuntimeError):
    """The die can't be trimmed; the message says why."""


class ReadingError(TrimError):
    """A reading is missing, not a number, or outside the window."""


class RangeError(TrimError):
    """The die's error is outside what the six trim bits can correct."""


class StepError(TrimError):
    """The die does not follow the known step (a bad reading or a broken die)."""


class Tester:
    """What the trim needs of a tester: set the six trim pins, read VOUT in volts.

    The die is held at 27 C and 1.8 V with no load while it is trimmed.
    """

    def set_code(self, code):
        raise NotImplementedError

    def read_vout(self):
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


def check_reading(value):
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
    if not WINDOW_V[0] <= volts <= WINDOW_V[1]:
        raise ReadingError(f"reading {volts:.6f} V is outside {WINDOW_V[0]}-{WINDOW_V[1]} V")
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
    vout = read_at(code)
    miss = vout - TARGET_V
    if abs(miss) <= DONE_V:
        return TrimResult(code, vout, mid, readings)
    if abs(miss) > VERIFY_V:
        raise StepError(f"code {code} reads {vout:.6f} V, {miss * 1e3:+.2f} mV from "
                        f"{TARGET_V} V (predicted {predicted(mid, code):.6f} V)")
    # One step against the miss, never outside the range.
    move = -1 if miss > 0 else 1
    nxt = min(max(code + move, CODES.start), CODES.stop - 1)
    before = vout
    vout = read_at(nxt)
    if nxt != code:
        moved = (vout - before) * move
        step = predicted(mid, nxt) - predicted(mid, code)
        if not 0.5 * abs(step) <= moved <= 1.5 * abs(step):
            raise StepError(f"code {code} -> {nxt} moved VOUT by {(vout - before) * 1e3:+.3f} mV, "
                            f"the known step is {step * 1e3:+.3f} mV")
    if abs(vout - TARGET_V) > FINAL_V:
        raise StepError(f"code {nxt} reads {vout:.6f} V, still "
                        f"{(vout - TARGET_V) * 1e3:+.2f} mV from {TARGET_V} V")
    return TrimResult(nxt, vout, mid, readings)
