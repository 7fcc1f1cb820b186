# =============================================================================
# bench_model.py: model fitted from one die's blocks apart
# =============================================================================
import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import kit, model
from .ngspice import NgSpice, SpiceError
from .simtester import CTAP_F, VDDS_V, enable_driver, grid, pin_sources
from .trim import CODES, MID_CODE, TAP_TARGET_V, TrimError, exact_code, tap_step

FIT_TEMPS_C  = (-40.0, -10.0, 27.0, 60.0, 95.0, 125.0)
FIXTURE_BETA = 0.5          # the ideal feedback that stands in for the divider
TOP_V        = 1.2
LOAD_A       = 100e-6
A0_FREQ_HZ   = 1e-3
NOISE_CLOAD  = "500p"
NOISE_SWEEP  = "dec 20 10 100k"
UNTRIMMED_TEMPS_C = (-40.0, 125.0)
PINS = " ".join(f"trim{i}" for i in range(6))
TAP_PINS = " ".join(f"taptrim{i}" for i in range(6))

# The ratios are read at the string's own nodes, because the trees carry no current
# (they add under 4 ppm at vtap and 0.5 ppm at fb, at 125 C) and a reading through a
# tree costs a whole operating point of the divider for each code. Each temperature
# selects another code on both trees, so that the six readings through them catch
# a tree level swapped or inverted.
TREE_CODES = (42, 12, 48, 21, 51, 15)


class BenchError(RuntimeError):
    """A block simulation gave no usable reading."""


# -----------------------------------------------------------------------------
# Block deck
# -----------------------------------------------------------------------------
def blocks_deck(header, macro, divider):
    """The leaves apart, instantiated in the macro's order (bias, core, divider)
    so that each device draws the same mismatch as in the die. The core deck stops
    before the divider; the divider deck keeps the bias and core unpowered, with
    enb held at 0 V: left to an unpowered inverter, it floated, and each of the
    divider's operating points took five times the iterations."""
    lines = ["* basref model bench: " + ("the divider" if divider else "the core and bias")]
    lines += header + macro + [
        "Vddc vddc 0 dc 1.8",
        "Vbg vbg 0 dc 0.6 ac 0",
        "xbias vddc 0 vbg en enb rdy nbias pbias ncas pcas basref_bias" if not divider else
        "xbias vddc 0 vbg en 0 rdy nbias pbias ncas pcas basref_bias",
        "xcore vddc 0 vbg inn vout nbias pbias ncas pcas rdy enb basref_core" if not divider else
        "xcore vddc 0 0 0 0 nbias pbias ncas pcas rdy 0 basref_core",
    ] + enable_driver("vddc")
    if divider:
        lines += ["Vddf vddf 0 dc 1.8",
                  f"xfb vddf 0 top fb {PINS} vtap {TAP_PINS} 0 basref_fb",
                  f"Vtop top 0 dc {TOP_V} ac 0",
                  f"Ctap vtap 0 {CTAP_F}",
                  "Vcode code 0 dc 32",
                  "Vtapcode tapcode 0 dc 32"]
        lines += pin_sources("t", "trim", "code", "vddf") + pin_sources("tt", "taptrim", "tapcode", "vddf")
    else:
        lines += [f"Efix inn fixn vout 0 {FIXTURE_BETA}",
                  "Vx fixn 0 dc 0 ac 0",
                  f"Cl vout 0 {NOISE_CLOAD}",
                  "Il vout 0 dc 0"]
    return lines + [".end"]


class Blocks:
    """One block deck loaded in ngspice, with its conditions."""

    def __init__(self, spice, header, macro, vbg, divider):
        self.spice = spice
        self.divider = divider
        spice.load(blocks_deck(header, macro, divider))
        if divider:
            spice.command("alter vddc dc=0")
            spice.command("alter vbg dc=0")

            # From zero, plain iterations on the divider (unpowered bias and core
            # beside it) failed at every tap code below 32 and fell back to gmin
            # stepping: 191 iterations against 44 above. gmin stepping at once, by
            # decades, takes 55 at every code (design notes, power-down). Its
            # operating points solve with KLU in four fifths of Sparse's time.
            spice.command("option noopiter gminfactor=10")
            spice.command("option klu")
            # From zero, plain iterations can stop inside the default reltol (1e-3)
            # but short of the string's solution: 0.65% on every tap of one die at
            # -40 C (design notes, model). Its operating points converge to 1e-5.
            spice.command("option reltol=1e-5")
        else:
            spice.command(f"alter vbg dc={vbg}")
        self.vdd = 1.8

    def set(self, vdd=None, temp=None, iload=None, code=None, tap_code=None):
        if vdd is not None:
            self.vdd = vdd
            self.spice.command(f"alter {'vddf' if self.divider else 'vddc'} dc={vdd}")
        if temp is not None:
            self.spice.command(f"option temp={temp}")
        if iload is not None:
            self.spice.command(f"alter il dc={iload}")
        if code is not None:
            self.spice.command(f"alter vcode dc={code}")
        if tap_code is not None:
            self.spice.command(f"alter vtapcode dc={tap_code}")

    def op(self):
        self.spice.op()
        return self.spice

    def core_error(self):
        """e = v(inn) - v(inp): the input error that holds the output."""
        s = self.op()
        return s.value("v(inn)") - s.value("v(vbg)"), s.value("v(vout)")

    def ratios(self):
        """The main taps, the fine nodes, fb and vtap, each over top."""
        s = self.spice
        top = s.value("v(top)")
        return {"taps": np.array([s.value(f"v(xfb.t{k})") / top for k in CODES]),
                "fine": np.array([s.value(f"v(xfb.f{j})") / top for j in CODES]),
                "fb": s.value("v(fb)") / top,
                "vtap": s.value("v(vtap)") / top}

    def open_loop_gain(self):
        s = self.spice
        s.command("alter vx ac=1")
        s.command(f"ac lin 1 {A0_FREQ_HZ} {A0_FREQ_HZ}")
        s.command("let a0_mag = mag(v(vout) / v(inn))")
        gain = s.value("a0_mag")
        s.command("alter vx ac=0")
        return gain

    def noise(self, output, source):
        """Frequency, output and input-referred density of one .noise run."""
        self.spice.command("option sparse")     # KLU breaks .noise
        self.spice.command(f"alter {source} ac=1")
        spectra = noise_run(self.spice, output, source)
        self.spice.command(f"alter {source} ac=0")
        return spectra


def noise_run(spice, output, source):
    """One .noise run over the noise band: frequency, output and input densities."""
    before = set(spice.plots())
    spice.command(f"noise v({output}) {source} {NOISE_SWEEP}")
    spectra = [p for p in set(spice.plots()) - before if "onoise_spectrum" in spice.vectors(p)]
    if len(spectra) != 1:
        raise BenchError(f"noise on v({output}) left {len(spectra)} spectrum plots, not one")
    spice.command(f"setplot {spectra[0]}")
    return (np.array(spice.vector("frequency")), np.array(spice.vector("onoise_spectrum")),
            np.array(spice.vector("inoise_spectrum")))


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
def measure(spice, header, macro, vbg, noise_vdd, noise_temp):
    """Every reading the model needs, as a dict of arrays (volts, ohms, ratios)."""
    readings = {"temps": np.array(FIT_TEMPS_C)}

    # core and bias over temperature
    core = Blocks(spice, header, macro, vbg, divider=False)
    rows = {name: [] for name in ("e0", "vout0", "e_low", "e_high", "vout_load", "a0")}
    for temp in FIT_TEMPS_C:
        core.set(vdd=1.8, temp=temp, iload=0.0)
        e0, vout0 = core.core_error()
        rows["e0"].append(e0)
        rows["vout0"].append(vout0)
        rows["a0"].append(core.open_loop_gain())
        core.set(iload=LOAD_A)
        rows["vout_load"].append(core.core_error()[1])
        core.set(iload=0.0)
        for vdd, key in ((min(VDDS_V), "e_low"), (max(VDDS_V), "e_high")):
            core.set(vdd=vdd)
            rows[key].append(core.core_error()[0])
    readings.update({k: np.array(v) for k, v in rows.items()})
    core.set(vdd=noise_vdd, temp=noise_temp, iload=0.0)
    core.op()
    freq, out, inp = core.noise("vout", "vbg")
    readings.update(noise_freq=freq, noise_core=inp, noise_gain=out / inp, noise_temp=noise_temp)
    spice.command("remcirc")

    # divider: its nodes over temperature, through both trees at one code each
    divider = Blocks(spice, header, macro, vbg, divider=True)
    divider.set(vdd=1.8)
    rows = {name: [] for name in ("taps", "fine", "fb", "vtap")}
    for temp, code in zip(FIT_TEMPS_C, TREE_CODES):
        divider.set(temp=temp, code=code, tap_code=code)
        divider.op()
        for name, value in divider.ratios().items():
            rows[name].append(value)
    readings.update({k: np.array(v) for k, v in rows.items()})
    readings["tree_codes"] = np.array(TREE_CODES)
    divider.set(vdd=noise_vdd, temp=noise_temp, code=MID_CODE, tap_code=MID_CODE)
    divider.op()
    freq_fb, out_fb, _ = divider.noise("fb", "vtop")
    if freq_fb.shape != freq.shape or not np.allclose(freq, freq_fb):
        raise BenchError("the two noise runs have different frequency grids")
    readings["noise_divider"] = out_fb
    spice.command("remcirc")
    return readings


def drift_fits(name, temps, ratios):
    """The nodes' ratios at 27 C, and each node's drift from its own, quadratic."""
    ratios = model.finite_array(name, ratios, shape=(len(temps), len(CODES)))
    at_ref = ratios[list(temps).index(model.T_REF_C)]
    drift = [model.fit_polynomial(f"{name}[{k}]", temps, ratios[:, k] / at_ref[k] - 1, 2)
             for k in CODES]
    return at_ref, np.array(drift)


def tree_misreads(readings):
    """(tree, code, node) wherever a tree's output is nearer another node than its code's."""
    misreads = []
    for row, code in enumerate(readings["tree_codes"]):
        for tree, nodes, out in (("main", "taps", "fb"), ("tap", "fine", "vtap")):
            node = int(np.argmin(np.abs(readings[nodes][row] - readings[out][row])))
            if node != code:
                misreads.append((tree, int(code), node))
    return misreads


def tree_offsets_ppm(readings):
    """The worst offset of fb and of vtap from their selected nodes, in ppm."""
    rows = range(len(readings["tree_codes"]))
    return [max(((readings[out][r] / readings[nodes][r][readings["tree_codes"][r]] - 1) * 1e6
                 for r in rows), key=abs) for nodes, out in (("taps", "fb"), ("fine", "vtap"))]


def fit(readings, vbg):
    """Model parameters from the block readings."""
    temps = readings["temps"]
    a0 = readings["a0"]
    vos = readings["e0"] + readings["vout0"] / a0
    s_vdd = (readings["e_high"] - readings["e_low"]) / (max(VDDS_V) - min(VDDS_V))
    rout = (readings["vout0"] - readings["vout_load"]) / LOAD_A
    beta, beta_drift = drift_fits("beta_drift", temps, readings["taps"])
    tap, tap_drift = drift_fits("tap_drift", temps, readings["fine"])
    parameters = model.Parameters(
        beta=beta, beta_drift=beta_drift, tap=tap, tap_drift=tap_drift,
        vos=model.fit_polynomial("vos", temps, vos, 3),
        s_vdd=model.fit_polynomial("s_vdd", temps, s_vdd, 3),
        log_a0=model.fit_polynomial("log_a0", temps, np.log10(a0), 3),
        rout=model.fit_polynomial("rout", temps, rout, 3),
        vbg=vbg)
    spectra = model.NoiseSpectra(freq=readings["noise_freq"], core=readings["noise_core"],
                                 divider=readings["noise_divider"], gain=readings["noise_gain"],
                                 temp_c=readings["noise_temp"])
    return parameters, spectra, tree_misreads(readings)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def straddles(mid_a, mid_b):
    """True when the two mid-code readings round to codes on either side of a boundary."""
    a, b = sorted((exact_code(mid_a), exact_code(mid_b)))
    return np.floor(a + 0.5) != np.floor(b + 0.5)


def exact_tap_code(tap):
    """The unrounded tap code that brings a tap trim's mid-code reading to 0.900 V."""
    return MID_CODE + (TAP_TARGET_V - tap.mid_vtap) / tap_step(tap.vout)


def tap_straddles(tap_a, tap_b):
    """True when two tap trims' mid-code readings round to tap codes on either side
    of a boundary."""
    a, b = sorted((exact_tap_code(tap_a), exact_tap_code(tap_b)))
    return np.floor(a + 0.5) != np.floor(b + 0.5)


def why_codes_differ(own, result, straddle):
    """Why the model's trim and the transistors' chose codes one apart."""
    if straddle:
        return "the two mid-code readings straddle a code boundary"
    moved = [r for r in (own, result) if len(r.readings) > 2]
    if moved:
        return ("the " + " and the ".join("model's" if r is own else "transistors'" for r in moved)
                + " trim moved a step at its verify")
    return "not a boundary straddle"


@dataclass
class Prediction:
    """The model of one die: its parameters, noise and its own trims' errors."""
    parameters: model.Parameters
    spectra: model.NoiseSpectra
    trim: object                 # the production trim on the model's readings
    tap_trim: object
    errors: list                 # trimmed error at its own codes over grid(), mV
    tap_errors: list


def predict(spice, header, macro, corner_vdd, corner_temp, vbg, say):
    """Fit the model from the die's blocks apart, print its figures, and trim it."""
    readings = measure(spice, header, macro, vbg, corner_vdd, corner_temp)
    p, spectra, misreads = fit(readings, vbg)
    for tree, code, node in misreads:
        say(f"* the {tree} tree reads node {node} at code {code}")
    fb_ppm, vtap_ppm = tree_offsets_ppm(readings)
    say(f"* trees against their nodes, worst: fb {fb_ppm:+.2f} ppm, vtap {vtap_ppm:+.2f} ppm")

    # parameters
    say("* model parameters, from basref_fb and basref_core with basref_bias apart")
    say("*   T (C)   Vos (mV)  S_vdd (uV/V)  A0 (dB)  Rout (mOhm)  beta_32 drift (ppm)"
        "  r_32 drift (ppm)")
    for temp in FIT_TEMPS_C:
        say(f"* {temp:7.1f} {p.vos_at(temp) * 1e3:10.4f} {p.s_vdd_at(temp) * 1e6:13.2f} "
            f"{20 * np.log10(p.a0_at(temp)):8.2f} {p.rout_at(temp) * 1e3:12.2f} "
            f"{np.polyval(p.beta_drift[MID_CODE], model.x_of(temp)) * 1e6:18.2f} "
            f"{np.polyval(p.tap_drift[MID_CODE], model.x_of(temp)) * 1e6:17.2f}")
    say(f"beta_mid = {p.beta[MID_CODE]:.7f}")
    say(f"ratio_err_ppm = {(p.beta[MID_CODE] / (model.VBG_V / model.TARGET_V) - 1) * 1e6:.2f}")
    say(f"tap_mid = {p.tap[MID_CODE]:.7f}")
    say(f"tap_ratio_err_ppm = {(p.tap[MID_CODE] / (TAP_TARGET_V / model.TARGET_V) - 1) * 1e6:.2f}")
    say(f"vos_mv = {p.vos_at(model.T_REF_C) * 1e3:.4f}")
    say(f"a0_db = {20 * np.log10(p.a0_at(model.T_REF_C)):.2f}")
    say(f"vn_uvrms = {model.output_noise(spectra) * 1e6:.2f}")
    for temp in UNTRIMMED_TEMPS_C:
        say(f"* untrimmed at {corner_vdd} V, {temp:g} C, code 32")
        say(f"untrimmed_mv = {model.error_mv(p, MID_CODE, corner_vdd, temp, 0.0):.4f}")

    # the model's own trim
    own = model.model_trim(p)
    say(f"model_code = {own.code}")
    say(f"* model's mid-code reading {own.mid_vout:.7f} V (exact code "
        f"{exact_code(own.mid_vout):.3f})")
    own_tap = model.model_trim_tap(p, own.code)
    say(f"model_tap_code = {own_tap.code}")
    say(f"* model's tap mid-code reading {own_tap.mid_vtap:.7f} V (exact tap code "
        f"{exact_tap_code(own_tap):.3f})")
    errors, tap_errors = [], []
    for vdd, temp, iload in grid():
        errors.append(model.error_mv(p, own.code, vdd, temp, iload))
        tap_errors.append(model.tap_error_mv(p, own.code, own_tap.code, vdd, temp, iload))
        say(f"* vdd={vdd} temp={temp} iload={iload}")
        say(f"model_error_mv = {errors[-1]:.4f}")
        say(f"model_tap_error_mv = {tap_errors[-1]:.4f}")
    say(f"* model's trimmed error at its own code: {min(errors):+.3f}..{max(errors):+.3f} mV")
    say(f"* model's trimmed tap error at its own codes: "
        f"{min(tap_errors):+.3f}..{max(tap_errors):+.3f} mV")
    return Prediction(p, spectra, own, own_tap, errors, tap_errors)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="basref model: fitted from one die's blocks, with its own trims "
                    "(the trim bench sets the transistors beside it)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_1v80_27"))
    parser.add_argument("--die", type=int, default=None, help="mismatch sample (none: nominal)")
    parser.add_argument("--vbg", type=float, default=model.VBG_V)
    parser.add_argument("--extracted", default=None,
                        help="folder of the leaves' extracted netlists in place of cells/")
    args = parser.parse_args(argv)
    try:
        vdd, temp = corner_conditions(args.corner)
        header, macro = kit.die_netlists(args.corner, args.die, args.extracted)
        print(f"* corner {args.corner}{die_label(args.die)}"
              + f", VBG {args.vbg} V" + (f", leaves from {args.extracted}" if args.extracted else ""))
        predict(NgSpice(), header, macro, vdd, temp, args.vbg, print)
    except (ValueError, kit.SetupError, SpiceError, TrimError, model.ModelError, BenchError) as e:
        print(f"model bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


def corner_conditions(name):
    """The corner's supply and temperature: under signoff (maybe the project's own
    corner) as signoff passes them, else from the locked limits."""
    if "SIGNOFF_VDD" in os.environ and "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    c = kit.corner(name)
    return float(c["vdd"]), float(c["temp"])


def die_label(die):
    """', die N' for a die given on the command line, or signoff's sample."""
    if die:
        return f", die {die}"
    if os.environ.get("SIGNOFF_SEED"):
        return f", SIGNOFF_SEED {os.environ['SIGNOFF_SEED']}"
    return ""


if __name__ == "__main__":
    sys.exit(main())
