# =============================================================================
# bench_codes.py: trim step and end-code drift benches
# =============================================================================
import argparse
import os
import sys

from .kit import SetupError
from .ngspice import SpiceError
from .simtester import open_die
from .trim import MID_CODE, STEP_V

SPAN_MIN = 8


def steps(tester, out=sys.stdout):
    vout = []
    for code in range(64):
        tester.set_code(code)
        vout.append(tester.read_vout())
    for code, v in enumerate(vout):
        print(f"* code {code}: vout {v:.7f} V", file=out)
    # each step against 1.5 mV, then the worst span of 8 or more steps
    for k in range(63):
        print(f"step_err_pct = {100 * ((vout[k + 1] - vout[k]) / STEP_V - 1):.4f}", file=out)
    worst = max(((vout[j] - vout[i]) / ((j - i) * STEP_V) - 1
                 for i in range(64) for j in range(i + SPAN_MIN, 64)), key=abs)
    print(f"span_err_pct = {100 * worst:.4f}", file=out)
    print(f"vout_v = {vout[MID_CODE]:.7f}", file=out)


def drift(tester, out=sys.stdout):
    v = {}
    for temp in (27, -40, 125):
        tester.conditions(1.8, temp, 0.0)
        for code in (0, MID_CODE, 63):
            tester.set_code(code)
            v[code, temp] = tester.read_vout()
    # end codes' change from 27 C, less that of code 32
    for code in (0, 63):
        for temp in (-40, 125):
            d = (v[code, temp] - v[code, 27]) - (v[MID_CODE, temp] - v[MID_CODE, 27])
            print(f"* code {code} at {temp} C", file=out)
            print(f"drift_mv = {d * 1e3:.4f}", file=out)
    print(f"vout_v = {v[MID_CODE, 27]:.7f}", file=out)


def main(argv=None):
    p = argparse.ArgumentParser(description="basref trim step and drift benches")
    p.add_argument("mode", choices=("steps", "drift"))
    p.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v80_27"))
    p.add_argument("--die", type=int, default=None)
    a = p.parse_args(argv)
    try:
        tester = open_die(a.corner, seed=a.die)
        (steps if a.mode == "steps" else drift)(tester)
    except (SetupError, SpiceError) as e:
        print(f"{a.mode} bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
