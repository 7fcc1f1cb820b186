# =============================================================================
# bench_codes.py: trim step and end-code drift benches
# =============================================================================
import argparse
import os
import sys

import numpy as np

from . import kit
from .bench_model import TOP_V, Blocks
from .kit import SetupError
from .ngspice import NgSpice, SpiceError
from .simtester import VBG_V, SimulatedTester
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
# The model bench's divider deck drives the string's top at 1.200 V and keeps the
# bias and core unpowered in their places, so the die's mismatch is drawn as in the
# macro.
def tap_values(divider, temp, codes):
    """vtap of basref_fb alone, its top at 1.200 V, at each tap code."""
    values = []
    for code in codes:
        divider.set(temp=temp, tap_code=code)
        values.append(divider.op().value("v(vtap)"))
    return values


def tap_steps(divider, out=sys.stdout):
    vtap = tap_values(divider, 27, range(64))
    for code, v in enumerate(vtap):
        print(f"* tap code {code}: vtap {v:.7f} V", file=out)
    errors, span = step_errors(vtap, TAP_STEP_V * TOP_V / TARGET_V)
    for error in errors:
        print(f"tap_step_err_pct = {error:.4f}", file=out)
    print(f"tap_span_err_pct = {span:.4f}", file=out)


def tap_drift(divider, out=sys.stdout):
    v = {}
    for temp in DRIFT_TEMPS_C:
        for code, value in zip(END_CODES, tap_values(divider, temp, END_CODES)):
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
        divider = Blocks(spice, header, macro, VBG_V, divider=True)
        (tap_steps if a.mode == "steps" else tap_drift)(divider)
    except (SetupError, SpiceError) as e:
        print(f"{a.mode} bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
