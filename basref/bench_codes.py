# =============================================================================
# bench_codes.py: trim step and end-code drift benches
# =============================================================================
import argparse
import os
import sys

import numpy as np

from . import kit
from .bench_model import TOP_V, blocks_deck
from .kit import SetupError
from .ngspice import NgSpice, SpiceError
from .simtester import SimulatedTester
from .trim import MID_CODE, STEP_V, TAP_STEP_V, TARGET_V

SPAN_MIN = 8
DRIFT_TEMPS_C = (27, -40, 125)
END_CODES = (0, MID_CODE, 63)


def step_errors(values, step):
    """Each step's error and the worst span of SPAN_MIN or more steps, in % of `step`."""
    values = np.asarray(values, dtype=float)
    steps = 100 * (np.diff(values) / step - 1)
    worst = max(((values[j] - values[i]) / ((j - i) * step) - 1
                 for i in range(len(values)) for j in range(i + SPAN_MIN, len(values))), key=abs)
    return steps, 100 * worst


def end_drift(v):
    """End codes' change from 27 C, less that of code 32: {(code, temp): volts}."""
    return {(code, temp): (v[code, temp] - v[code, 27]) - (v[MID_CODE, temp] - v[MID_CODE, 27])
            for code in (0, 63) for temp in DRIFT_TEMPS_C[1:]}


# -----------------------------------------------------------------------------
# VOUT, on the whole die
# -----------------------------------------------------------------------------
def steps(tester, out=sys.stdout):
    vout = []
    for code in range(64):
        tester.set_code(code)
        vout.append(tester.read_vout())
    for code, v in enumerate(vout):
        print(f"* code {code}: vout {v:.7f} V", file=out)
    errors, span = step_errors(vout, STEP_V)
    for error in errors:
        print(f"step_err_pct = {error:.4f}", file=out)
    print(f"span_err_pct = {span:.4f}", file=out)
    print(f"vout_v = {vout[MID_CODE]:.7f}", file=out)


def drift(tester, out=sys.stdout):
    v = {}
    for temp in DRIFT_TEMPS_C:
        tester.conditions(1.8, temp, 0.0)
        for code in END_CODES:
            tester.set_code(code)
            v[code, temp] = tester.read_vout()
    for (code, temp), d in end_drift(v).items():
        print(f"* code {code} at {temp} C", file=out)
        print(f"drift_mv = {d * 1e3:.4f}", file=out)
    print(f"vout_v = {v[MID_CODE, 27]:.7f}", file=out)


# -----------------------------------------------------------------------------
# The tap, on the divider alone
# -----------------------------------------------------------------------------
# The divider deck drives the string's top at 1.200 V, where an operating point
# costs a fifth of the whole die's, and keeps the bias and core unpowered in their
# places so that the die's mismatch is drawn as in the macro.
class Divider:
    def __init__(self, spice, header, macro):
        self.spice = spice
        spice.load(blocks_deck(header, macro, divider=True))
        spice.command("alter vddc dc=0")
        spice.command("alter vbg dc=0")

    def vtap(self, temp, codes):
        self.spice.command(f"option temp={temp}")
        values = []
        for code in codes:
            self.spice.command(f"alter vtapcode dc={code}")
            self.spice.op()
            values.append(self.spice.value("v(vtap)"))
        return values


def tap_steps(divider, out=sys.stdout):
    vtap = divider.vtap(27, range(64))
    for code, v in enumerate(vtap):
        print(f"* tap code {code}: vtap {v:.7f} V", file=out)
    errors, span = step_errors(vtap, TAP_STEP_V * TOP_V / TARGET_V)
    for error in errors:
        print(f"tap_step_err_pct = {error:.4f}", file=out)
    print(f"tap_span_err_pct = {span:.4f}", file=out)


def tap_drift(divider, out=sys.stdout):
    v = {}
    for temp in DRIFT_TEMPS_C:
        for code, value in zip(END_CODES, divider.vtap(temp, END_CODES)):
            v[code, temp] = value
    for (code, temp), d in end_drift(v).items():
        print(f"* tap code {code} at {temp} C", file=out)
        print(f"tap_drift_mv = {d * 1e3:.4f}", file=out)


def main(argv=None):
    p = argparse.ArgumentParser(description="basref trim step and drift benches")
    p.add_argument("mode", choices=("steps", "drift"))
    p.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v80_27"))
    p.add_argument("--die", type=int, default=None)
    a = p.parse_args(argv)
    try:
        header, macro = kit.die_netlists(a.corner, a.die)
        spice = NgSpice()
        tester = SimulatedTester(header, macro, spice=spice)
        (steps if a.mode == "steps" else drift)(tester)
        spice.command("remcirc")
        divider = Divider(spice, header, macro)
        (tap_steps if a.mode == "steps" else tap_drift)(divider)
    except (SetupError, SpiceError) as e:
        print(f"{a.mode} bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
