# =============================================================================
# bench_trim.py: production trim, then trimmed error sweep
# =============================================================================
import argparse
import os
import sys

from .kit import SetupError
from .ngspice import SpiceError
from .simtester import VBG_V, open_die
from .trim import TAP_TARGET_V, TARGET_V, TrimError, trim, trim_tap

VDDS_V = (1.62, 1.80, 1.98)
TEMPS_C = tuple(range(-40, 126, 15)) + (27,)   # 15 C steps from -40 to 125 C, and 27 C
LOADS_A = (0.0, 100e-6)


def grid():
    """The trimmed-error conditions: (supply, temperature, load), in print order."""
    return [(vdd, temp, iload) for vdd in VDDS_V for temp in TEMPS_C for iload in LOADS_A]


def run(tester, sweep=True, out=sys.stdout):
    result = trim(tester)
    print(f"code = {result.code}", file=out)
    print(f"mid_vout_v = {result.mid_vout:.7f}", file=out)
    print(f"trim_vout_v = {result.vout:.7f}", file=out)
    print(f"vout_v = {result.vout:.7f}", file=out)

    # the tap, with VOUT's code applied
    tap = trim_tap(tester, result.vout)
    print(f"tap_code = {tap.code}", file=out)
    print(f"mid_vtap_v = {tap.mid_vtap:.7f}", file=out)
    print(f"trim_vtap_v = {tap.vtap:.7f}", file=out)
    print(f"tap_mid_error_mv = {tap.mid_error_mv:.4f}", file=out)
    if sweep:
        readings = tester.sweep(VDDS_V, TEMPS_C, LOADS_A)
        errors, tap_errors = [], []
        for vdd, temp, iload in grid():
            vout, vtap = readings[vdd, temp, iload]
            errors.append((vout - TARGET_V) * 1e3)
            tap_errors.append((vtap - TAP_TARGET_V) * 1e3)
            print(f"* vdd={vdd} temp={temp} iload={iload}", file=out)
            print(f"error_mv = {errors[-1]:.4f}", file=out)
            print(f"tap_error_mv = {tap_errors[-1]:.4f}", file=out)
        print(f"* worst |error| {max(errors, key=abs):.3f} mV, tap {max(tap_errors, key=abs):.3f} mV, "
              f"over {len(grid())} conditions", file=out)
    return result, tap


def main(argv=None):
    p = argparse.ArgumentParser(description="basref trim bench")
    p.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v80_27"))
    p.add_argument("--die", type=int, default=None,
                   help="mismatch sample number (1, 2, ...); none: the nominal die")
    p.add_argument("--vbg", type=float, default=VBG_V,
                   help="the bandgap voltage given to the die (default 0.600 V)")
    p.add_argument("--no-sweep", action="store_true", help="trim only")
    p.add_argument("--core", default=None,
                   help="netlist of basref_core to use in place of cells/ (e.g. its extraction)")
    a = p.parse_args(argv)
    try:
        tester = open_die(a.corner, seed=a.die, vbg=a.vbg, core_file=a.core)
        print(f"* corner {a.corner}" + (f", die {a.die}" if a.die else "") + f", VBG {a.vbg} V"
              + (f", core {a.core}" if a.core else ""))
        run(tester, sweep=not a.no_sweep)
    except (SetupError, SpiceError, TrimError) as e:
        print(f"trim bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
