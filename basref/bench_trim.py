# =============================================================================
# bench_trim.py: each die trimmed once, its model fitted beside it
# =============================================================================
import argparse
import os
import sys

from . import kit, model
from .bench_model import (UNTRIMMED_TEMPS_C, BenchError, NOISE_CLOAD, PINS, TAP_PINS,
                          corner_conditions, die_label, exact_tap_code, noise_run, predict,
                          straddles, tap_straddles, why_codes_differ)
from .ngspice import NgSpice, SpiceError
from .simtester import (CTAP_F, LOADS_A, TEMPS_C, VBG_V, VDDS_V, SimulatedTester, enable_driver,
                        grid, open_die, pin_sources)
from .trim import MID_CODE, TAP_TARGET_V, TARGET_V, TrimError, exact_code, trim, trim_tap


def trim_die(tester, say):
    """The production trim of VOUT, then of the tap with VOUT's code applied."""
    result = trim(tester)
    say(f"code = {result.code}")
    say(f"mid_vout_v = {result.mid_vout:.7f}")
    say(f"trim_vout_v = {result.vout:.7f}")
    say(f"vout_v = {result.vout:.7f}")
    tap = trim_tap(tester, result.vout)
    say(f"tap_code = {tap.code}")
    say(f"mid_vtap_v = {tap.mid_vtap:.7f}")
    say(f"trim_vtap_v = {tap.vtap:.7f}")
    say(f"tap_mid_error_mv = {tap.mid_error_mv:.4f}")
    return result, tap


def compare_codes(prediction, result, tap, say):
    """The model's own codes against the transistors'; the tap codes are compared at
    the transistors' main code, since a main step moves vtap by about 2.25 tap steps."""
    own, own_tap = prediction.trim, prediction.tap_trim
    say(f"* transistors' mid-code reading {result.mid_vout:.7f} V (exact code "
        f"{exact_code(result.mid_vout):.3f})")
    diff = own.code - result.code
    say(f"code_diff = {diff}")
    if diff != 0:
        say(f"* codes differ by {diff}: "
            f"{why_codes_differ(own, result, straddles(own.mid_vout, result.mid_vout))}")
    say(f"* transistors' tap mid-code reading {tap.mid_vtap:.7f} V (exact tap code "
        f"{exact_tap_code(tap):.3f})")
    compared = own_tap if diff == 0 else model.model_trim_tap(prediction.parameters, result.code)
    if diff != 0:
        say(f"* model's tap code at the transistors' main code {result.code}: {compared.code}")
    tap_diff = compared.code - tap.code
    say(f"tap_code_diff = {tap_diff}")
    if tap_diff != 0:
        say(f"* tap codes differ by {tap_diff}: "
            f"{why_codes_differ(compared, tap, tap_straddles(compared, tap))}")


def run(spice, header, macro, corner_vdd, corner_temp, vbg, noise=False, out=sys.stdout):
    """One die: its transistors on the simulated tester, trimmed once and read over
    grid(); then its model, fitted from its blocks apart; then their differences."""
    def say(text):
        print(text, file=out)

    # the transistors, as the production tester sees them
    tester = SimulatedTester(header, macro, vbg=vbg, spice=spice)
    result, tap = trim_die(tester, say)
    swept = tester.sweep(VDDS_V, TEMPS_C, LOADS_A)
    errors, tap_errors = {}, {}
    for condition in grid():
        vout, vtap = swept[condition]
        errors[condition] = (vout - TARGET_V) * 1e3
        tap_errors[condition] = (vtap - TAP_TARGET_V) * 1e3
        say("* vdd={} temp={} iload={}".format(*condition))
        say(f"error_mv = {errors[condition]:.4f}")
        say(f"tap_error_mv = {tap_errors[condition]:.4f}")
    say(f"* worst |error| {max(errors.values(), key=abs):.3f} mV, "
        f"tap {max(tap_errors.values(), key=abs):.3f} mV, over {len(errors)} conditions")
    tester.set_code(MID_CODE)
    untrimmed = {}
    for temp in UNTRIMMED_TEMPS_C:
        tester.conditions(corner_vdd, temp, 0.0)
        untrimmed[temp] = (tester.read_vout() - TARGET_V) * 1e3
    spice.command("remcirc")

    # the model, from block simulations alone
    try:
        prediction = predict(spice, header, macro, corner_vdd, corner_temp, vbg, say)
    except TrimError as e:
        raise BenchError(f"the model's own trim: {type(e).__name__}: {e}") from None
    p = prediction.parameters

    # the model against the transistors
    compare_codes(prediction, result, tap, say)
    summary = [("code", f"{prediction.trim.code}", f"{result.code}"),
               ("tap code", f"{prediction.tap_trim.code}", f"{tap.code}")]
    for temp, measured in untrimmed.items():
        predicted = model.error_mv(p, MID_CODE, corner_vdd, temp, 0.0)
        say(f"* untrimmed at {temp:g} C: model {predicted:+.4f} mV, transistors {measured:+.4f} mV")
        say(f"untrimmed_delta_mv = {predicted - measured:.4f}")
        summary.append((f"untrimmed, {temp:g} C (mV)", f"{predicted:+.3f}", f"{measured:+.3f}"))
    deltas, tap_deltas = [], []
    for condition in grid():
        deltas.append(model.error_mv(p, result.code, *condition) - errors[condition])
        tap_deltas.append(model.tap_error_mv(p, result.code, tap.code, *condition)
                          - tap_errors[condition])
        say("* vdd={} temp={} iload={}".format(*condition))
        say(f"trim_delta_mv = {deltas[-1]:.4f}")
        say(f"tap_delta_mv = {tap_deltas[-1]:.4f}")
    say(f"* worst model - transistors {max(deltas, key=abs):+.4f} mV, "
        f"tap {max(tap_deltas, key=abs):+.4f} mV, over {len(deltas)} conditions")

    summary.append(("trimmed error (mV)",
                    f"{min(prediction.errors):+.3f}..{max(prediction.errors):+.3f}",
                    f"{min(errors.values()):+.3f}..{max(errors.values()):+.3f}"))
    summary.append(("trimmed tap error (mV)",
                    f"{min(prediction.tap_errors):+.3f}..{max(prediction.tap_errors):+.3f}",
                    f"{min(tap_errors.values()):+.3f}..{max(tap_errors.values()):+.3f}"))
    if noise:
        spice.command("remcirc")
        measured = transistor_noise(spice, header, macro, vbg, corner_vdd, corner_temp)
        summary.append(("noise, 500 pF (uVrms)",
                        f"{model.output_noise(prediction.spectra) * 1e6:.2f}",
                        f"{measured * 1e6:.2f}"))
    say("* summary                      model              transistors")
    for name, predicted, measured in summary:
        say(f"* {name:26s} {predicted:18s} {measured}")
    return prediction, result, tap


def transistor_noise(spice, header, macro, vbg, vdd, temp):
    """Output noise of the whole die over the noise band, as the noise bench runs it."""
    spice.load(["* basref trim bench: the die's output noise"] + header + macro + [
        f"Vdd vdd 0 dc {vdd}",
        f"Vbg vbg_src 0 dc {vbg} ac 1",
        f"Rbg vbg_src vbg {model.RBG_OHM}",
        f"Xdut vdd 0 vbg vout {PINS} vtap {TAP_PINS} en basref",
        f"Ctap vtap 0 {CTAP_F}",
        f"Cl vout 0 {NOISE_CLOAD}",
        f"Vcode code 0 dc {MID_CODE}",
    ] + pin_sources("t", "trim", "code", "vdd") + pin_sources("tt", "taptrim", "code", "vdd")
        + enable_driver("vdd") + [".end"])
    spice.command(f"option temp={temp}")
    spice.op()
    freq, density, _ = noise_run(spice, "vout", "vbg")
    return model.integrate_rms(freq, density)


def main(argv=None):
    p = argparse.ArgumentParser(description="basref trim bench: the production trim of one die, "
                                "its trimmed error, and its model fitted from its blocks beside it")
    p.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v80_27"))
    p.add_argument("--die", type=int, default=None,
                   help="mismatch sample number (1, 2, ...); none: the nominal die")
    p.add_argument("--vbg", type=float, default=VBG_V,
                   help="the bandgap voltage given to the die (default 0.600 V)")
    p.add_argument("--no-sweep", action="store_true",
                   help="the production trim alone: no model, no trimmed-error sweep")
    p.add_argument("--noise", action="store_true",
                   help="also run the whole die's .noise beside the model's")
    p.add_argument("--extracted", default=None,
                   help="folder of the leaves' extracted netlists to use in place of cells/ "
                        "(e.g. build/extracted)")
    a = p.parse_args(argv)
    try:
        print(f"* corner {a.corner}{die_label(a.die)}, VBG {a.vbg} V"
              + (f", leaves from {a.extracted}" if a.extracted else ""))
        if a.no_sweep:
            trim_die(open_die(a.corner, seed=a.die, vbg=a.vbg, extracted=a.extracted), print)
        else:
            vdd, temp = corner_conditions(a.corner)
            header, macro = kit.die_netlists(a.corner, a.die, a.extracted)
            run(NgSpice(), header, macro, vdd, temp, a.vbg, noise=a.noise)
    except (kit.SetupError, SpiceError, TrimError) as e:
        print(f"trim bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    except (ValueError, model.ModelError, BenchError) as e:
        print(f"trim bench failed, its model: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
