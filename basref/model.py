# =============================================================================
# model.py: basref's output from its blocks' parameters
# =============================================================================
import math
from dataclasses import dataclass

import numpy as np

from .trim import CODES, MID_CODE, TAP_TARGET_V, TARGET_V, Tester, trim, trim_tap

# -----------------------------------------------------------------------------
# Reference conditions
# -----------------------------------------------------------------------------
VBG_V      = 0.600      # the chip's bandgap
RBG_OHM    = 50e3       # its source resistance
T_REF_C    = 27.0       # trim temperature; the fits' origin
VDD_REF_V  = 1.8        # trim supply
T_SCALE_C  = 100.0      # fits run in x = (T - 27 C) / 100 C
BOLTZMANN  = 1.380649e-23
NOISE_BAND = (10.0, 100e3)

BETA_RANGE = (0.4, 0.6)     # a tap ratio outside this is a broken reading
TAP_RANGE  = (0.70, 0.80)   # likewise for the 0.9 V tap
VOS_MAX_V  = 0.1
A0_MIN     = 10.0


class ModelError(ValueError):
    """A parameter that is missing, not finite, or outside its plausible range."""


# -----------------------------------------------------------------------------
# Checks and fits
# -----------------------------------------------------------------------------
def finite_array(name, value, shape=None):
    if value is None:
        raise ModelError(f"parameter {name} is missing")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not numeric: {value!r}") from None
    if shape is not None and array.shape != shape:
        raise ModelError(f"parameter {name} has shape {array.shape}, not {shape}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"parameter {name} is empty or not finite: {value!r}")
    return array


def x_of(temp_c):
    return (np.asarray(temp_c, dtype=float) - T_REF_C) / T_SCALE_C


def fit_polynomial(name, temps_c, values, degree):
    """Least-squares polynomial in x = (T - 27 C) / 100 C, highest power first."""
    temps = finite_array(f"{name} temperatures", temps_c)
    values = finite_array(name, values, shape=temps.shape)
    if temps.ndim != 1 or len(set(temps.tolist())) <= degree:
        raise ModelError(f"{name}: {degree + 1} distinct temperatures needed, got {temps.tolist()}")
    return np.polyfit(x_of(temps), values, degree)


def ratios(name, value, limits):
    """One divider ratio for each code, each inside its plausible range."""
    array = finite_array(name, value, shape=(len(CODES),))
    if not np.all((array > limits[0]) & (array < limits[1])):
        raise ModelError(f"{name} outside {limits}: {array.min():.6f}..{array.max():.6f}")
    return array


# -----------------------------------------------------------------------------
# Parameters of one die
# -----------------------------------------------------------------------------
@dataclass
class Parameters:
    """One die at one corner. Polynomials are in x = (T - 27 C) / 100 C."""

    beta: np.ndarray         # (64,) t_k / top for each code at 27 C           basref_fb, its taps
    beta_drift: np.ndarray   # (64, 3) beta_k(T) / beta_k(27 C) - 1, quadratic basref_fb, its taps
    tap: np.ndarray          # (64,) f_j / top for each tap code at 27 C       basref_fb, fine nodes
    tap_drift: np.ndarray    # (64, 3) r_j(T) / r_j(27 C) - 1, quadratic       basref_fb, fine nodes
    vos: np.ndarray          # V, input offset Vos(T)                         core + bias, fixture loop
    s_vdd: np.ndarray        # V/V, signed input-referred dVOS/dVDD (T)       core + bias, 1.62/1.98 V
    log_a0: np.ndarray       # log10 of the open-loop DC gain A0(T)           core + bias, .ac
    rout: np.ndarray         # Ohm, closed-loop output resistance Rout(T)     core + bias, 0/100 uA
    vbg: float = VBG_V

    def __post_init__(self):
        self.beta = ratios("beta", self.beta, BETA_RANGE)
        self.beta_drift = finite_array("beta_drift", self.beta_drift, shape=(len(CODES), 3))
        self.tap = ratios("tap", self.tap, TAP_RANGE)
        self.tap_drift = finite_array("tap_drift", self.tap_drift, shape=(len(CODES), 3))
        for name in ("vos", "s_vdd", "log_a0", "rout"):
            array = finite_array(name, getattr(self, name))
            if array.ndim != 1:
                raise ModelError(f"parameter {name} is not a polynomial: shape {array.shape}")
            setattr(self, name, array)
        self.vbg = float(finite_array("vbg", self.vbg))
        if abs(self.vos_at(T_REF_C)) > VOS_MAX_V:
            raise ModelError(f"offset {self.vos_at(T_REF_C) * 1e3:.1f} mV at 27 C is not plausible")
        if self.a0_at(T_REF_C) < A0_MIN:
            raise ModelError(f"open-loop gain {self.a0_at(T_REF_C):.3g} at 27 C is not plausible")

    def beta_at(self, code, temp_c):
        if code not in CODES:
            raise ModelError(f"code {code} is outside 0..63")
        return self.beta[code] * (1.0 + np.polyval(self.beta_drift[code], x_of(temp_c)))

    def tap_at(self, tap_code, temp_c):
        if tap_code not in CODES:
            raise ModelError(f"tap code {tap_code} is outside 0..63")
        return self.tap[tap_code] * (1.0 + np.polyval(self.tap_drift[tap_code], x_of(temp_c)))

    def vos_at(self, temp_c):
        return np.polyval(self.vos, x_of(temp_c))

    def s_vdd_at(self, temp_c):
        return np.polyval(self.s_vdd, x_of(temp_c))

    def a0_at(self, temp_c):
        return 10.0 ** np.polyval(self.log_a0, x_of(temp_c))

    def rout_at(self, temp_c):
        return np.polyval(self.rout, x_of(temp_c))


# -----------------------------------------------------------------------------
# Output voltage
# -----------------------------------------------------------------------------
def vout(p, code, vdd, temp_c, iload):
    """VOUT = (VBG + Vos(T) + S_vdd (VDD - 1.8 V)) / beta / (1 + 1/(A0 beta)) - Rout Iload."""
    beta = p.beta_at(code, temp_c)
    vin = p.vbg + p.vos_at(temp_c) + p.s_vdd_at(temp_c) * (vdd - VDD_REF_V)
    return float(vin / beta / (1.0 + 1.0 / (p.a0_at(temp_c) * beta)) - p.rout_at(temp_c) * iload)


def error_mv(p, code, vdd, temp_c, iload):
    return (vout(p, code, vdd, temp_c, iload) - TARGET_V) * 1e3


def vtap(p, code, tap_code, vdd, temp_c, iload):
    """vtap = VOUT r_j(T): a node of the string that VOUT drives, with no load of its own."""
    return vout(p, code, vdd, temp_c, iload) * float(p.tap_at(tap_code, temp_c))


def tap_error_mv(p, code, tap_code, vdd, temp_c, iload):
    return (vtap(p, code, tap_code, vdd, temp_c, iload) - TAP_TARGET_V) * 1e3


class ModelTester(Tester):
    """The production tester's view of the model: 27 C, 1.8 V, no load."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.code = MID_CODE
        self.tap_code = MID_CODE

    def set_code(self, code):
        if code not in CODES:
            raise ValueError(f"code {code} is outside 0..63")
        self.code = code

    def set_tap_code(self, code):
        if code not in CODES:
            raise ValueError(f"tap code {code} is outside 0..63")
        self.tap_code = code

    def read_vout(self):
        return vout(self.parameters, self.code, VDD_REF_V, T_REF_C, 0.0)

    def read_vtap(self):
        return vtap(self.parameters, self.code, self.tap_code, VDD_REF_V, T_REF_C, 0.0)


def model_trim(p):
    """The production trim (basref.trim) run on the model's own readings."""
    return trim(ModelTester(p))


def model_trim_tap(p, code):
    """The tap's production trim on the model's own readings, with main code
    `code` applied."""
    tester = ModelTester(p)
    tester.set_code(code)
    return trim_tap(tester, tester.read_vout())


# -----------------------------------------------------------------------------
# Output noise
# -----------------------------------------------------------------------------
@dataclass
class NoiseSpectra:
    """Densities on one frequency grid at one corner's supply and temperature."""

    freq: np.ndarray        # Hz
    core: np.ndarray        # V/sqrt(Hz), the core's input-referred density   core + bias, .noise
    divider: np.ndarray     # V/sqrt(Hz), the divider's density at fb         basref_fb, .noise
    gain: np.ndarray        # |VOUT / VBG|, the closed-loop gain              core + bias, .noise
    temp_c: float
    rbg: float = RBG_OHM

    def __post_init__(self):
        self.freq = finite_array("noise frequencies", self.freq)
        if self.freq.ndim != 1 or self.freq.size < 2 or np.any(np.diff(self.freq) <= 0):
            raise ModelError("noise frequencies must rise, at least two of them")
        for name in ("core", "divider", "gain"):
            array = finite_array(f"noise {name}", getattr(self, name), shape=self.freq.shape)
            if np.any(array < 0):
                raise ModelError(f"noise {name} is negative somewhere")
            setattr(self, name, array)
        self.temp_c = float(finite_array("noise temperature", self.temp_c))
        self.rbg = float(finite_array("bandgap source resistance", self.rbg))

    def source(self):
        """Thermal density of the bandgap's source resistance."""
        return math.sqrt(4.0 * BOLTZMANN * (self.temp_c + 273.15) * self.rbg)

    def output_density(self):
        """VOUT density: every input term through the closed-loop gain."""
        return self.gain * np.sqrt(self.core ** 2 + self.divider ** 2 + self.source() ** 2)


def integrate_rms(freq, density, band=NOISE_BAND):
    """RMS of a density over `band`, trapezoids in linear frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ModelError(f"no noise points inside {band[0]:g}-{band[1]:g} Hz")
    f, d2 = freq[inside], density[inside] ** 2
    return math.sqrt(float(np.sum(0.5 * (d2[1:] + d2[:-1]) * np.diff(f))))


def output_noise(spectra, band=NOISE_BAND):
    """Output noise in V rms over the band."""
    return integrate_rms(spectra.freq, spectra.output_density(), band)
