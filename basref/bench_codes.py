"""Own benches on the trim codes, on the simulated tester (one die, one instance).

  steps: all 64 codes at 27 C, 1.8 V, no load (design review, R10). Prints
         step_err_pct once for each of the 63 steps (100 x (step / 1.5 mV - 1)),
         span_err_pct, the worst error of any span of 8 or more steps against its
         ideal (n x 1.5 mV), and vout_v at code 32.
  drift: codes 0 and 63 against 32, from 27 C to -40 C and to 125 C, 1.8 V, no load
         (design review, R9). Prints drift_mv = [V_k(T) - V_k(27)] - [V_32(T) - V_32(27)]
         for each k and T, and vout_v at code 32, 27 C.
A command bench under signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); exit 1 when a
simulation fails.
"""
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
    for code in (0, 63):
        for temp in (-40, 125):
            d = (v[code, temp] - v[code, 27]) - (v[MID_CODE, temp] - v[MID_CODE, 27])
            print(f"* code {code} at {temp} C", file=out)
            print(f"drift_mv = {d * 1e3:.4f}", file=out)
    print(f"vout_v = {v[MID_CODE, 27]:.7f}", file=out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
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
