# =============================================================================
# test_model.py: the model's equations, fits and checks
# =============================================================================
import math

import numpy as np
import pytest

from basref import bench_model, model
from basref.trim import TapTrimResult, TrimResult, exact_code


IDEAL_TAPS = 0.6 / (1.2 + (np.arange(64) - 32) * 1.5e-3)
IDEAL_FINE = 0.75 + (np.arange(64) - 32) * 0.5e-3 / 1.2


def die(vos=0.0, s_vdd=0.0, a0=1e5, rout=0.0, drift=(0.0, 0.0, 0.0), vbg=0.6,
        tap=IDEAL_FINE, tap_drift=(0.0, 0.0, 0.0)):
    """A die whose taps are exactly the divider's design (beta_32 = 0.5, r_32 = 0.75)."""
    return model.Parameters(beta=IDEAL_TAPS, beta_drift=np.tile(drift, (64, 1)),
                            tap=tap, tap_drift=np.tile(tap_drift, (64, 1)),
                            vos=[vos], s_vdd=[s_vdd], log_a0=[math.log10(a0)], rout=[rout],
                            vbg=vbg)


def good_parameters():
    return dict(beta=np.full(64, 0.5), beta_drift=np.zeros((64, 3)), tap=np.full(64, 0.75),
                tap_drift=np.zeros((64, 3)), vos=[0.0], s_vdd=[0.0], log_a0=[5.0], rout=[0.0],
                vbg=0.6)


# -----------------------------------------------------------------------------
# Output voltage
# -----------------------------------------------------------------------------
def test_known_die_gives_known_vout():
    p = die(vos=1e-3, a0=1e5)
    assert model.vout(p, 32, 1.8, 27, 0.0) == pytest.approx(0.601 / 0.5 / (1 + 1 / 5e4), abs=1e-12)


def test_gain_term_uses_loop_gain():
    # A0 beta = 50: 1.2 V / 1.02; a slip to A0 alone (1.01) or 2 A0 beta (1.01) is 5.8 mV away
    assert model.vout(die(a0=100), 32, 1.8, 27, 0.0) == pytest.approx(1.2 / 1.02, abs=1e-9)


def test_offset_raises_the_output():
    assert model.error_mv(die(vos=+2e-3, a0=1e12), 32, 1.8, 27, 0.0) == pytest.approx(+4.0, abs=1e-6)
    assert model.error_mv(die(vos=-2e-3, a0=1e12), 32, 1.8, 27, 0.0) == pytest.approx(-4.0, abs=1e-6)


def test_supply_term_is_signed():
    p = die(s_vdd=+1e-3, a0=1e12)
    assert model.error_mv(p, 32, 1.98, 27, 0.0) == pytest.approx(+0.36, abs=1e-6)
    assert model.error_mv(p, 32, 1.62, 27, 0.0) == pytest.approx(-0.36, abs=1e-6)


def test_load_lowers_the_output():
    assert model.error_mv(die(rout=2.0, a0=1e12), 32, 1.8, 27, 100e-6) == pytest.approx(-0.2, abs=1e-6)


def test_divider_drift_follows_temperature():
    p = die(drift=(0.0, 1e-4, 0.0), a0=1e12)      # +100 ppm per 100 C of beta
    assert model.vout(p, 32, 1.8, 127, 0.0) == pytest.approx(1.2 / 1.0001, abs=1e-9)
    assert model.vout(p, 32, 1.8, -73, 0.0) == pytest.approx(1.2 / 0.9999, abs=1e-9)


def test_polynomials_run_in_x_from_27C():
    p = die(a0=1e12)
    p.vos = np.array([1e-3, 0.0])                 # 1 mV per 100 C
    assert p.vos_at(127) == pytest.approx(1e-3)
    assert p.vos_at(27) == pytest.approx(0.0)


# -----------------------------------------------------------------------------
# 0.9 V tap
# -----------------------------------------------------------------------------
def test_known_die_gives_known_vtap():
    # VOUT 1.202 V; tap code 40 is 8 steps above 0.75: r = 0.75 + 8 x 0.5 mV / 1.2 V
    p = die(vos=1e-3, a0=1e12)
    assert model.vtap(p, 32, 40, 1.8, 27, 0.0) == pytest.approx(1.202 * (0.75 + 4e-3 / 1.2), abs=1e-9)
    assert model.tap_error_mv(p, 32, 32, 1.8, 27, 0.0) == pytest.approx(+1.5, abs=1e-6)


def test_higher_tap_code_raises_vtap_by_one_step():
    p = die(a0=1e12)
    step = model.vtap(p, 32, 33, 1.8, 27, 0.0) - model.vtap(p, 32, 32, 1.8, 27, 0.0)
    assert step == pytest.approx(+0.5e-3, abs=1e-9)


def test_vtap_follows_the_main_code():
    p = die(a0=1e12)
    vout_36 = model.vout(p, 36, 1.8, 27, 0.0)
    assert model.vtap(p, 36, 32, 1.8, 27, 0.0) == pytest.approx(0.75 * vout_36, abs=1e-12)
    assert model.vtap(p, 36, 32, 1.8, 27, 0.0) - 0.9 == pytest.approx(0.75 * 6e-3, abs=1e-9)


def test_load_lowers_vtap_by_its_share():
    p = die(rout=2.0, a0=1e12)
    assert model.tap_error_mv(p, 32, 32, 1.8, 27, 100e-6) == pytest.approx(-0.15, abs=1e-6)


def test_tap_drift_follows_temperature():
    p = die(tap_drift=(0.0, 1e-4, 0.0), a0=1e12)     # +100 ppm per 100 C of r_j only
    assert model.vtap(p, 32, 32, 1.8, 127, 0.0) == pytest.approx(0.9 * 1.0001, abs=1e-9)
    assert model.vtap(p, 32, 32, 1.8, -73, 0.0) == pytest.approx(0.9 * 0.9999, abs=1e-9)
    assert model.vout(p, 32, 1.8, 127, 0.0) == pytest.approx(1.2, abs=1e-9)


def test_tap_code_outside_range_fails():
    with pytest.raises(model.ModelError):
        model.vtap(die(), 32, 64, 1.8, 27, 0.0)
    with pytest.raises(model.ModelError):
        model.tap_error_mv(die(), 32, -1, 1.8, 27, 0.0)


def test_model_tester_reads_vtap_at_its_codes():
    tester = model.ModelTester(die(a0=1e12))
    tester.set_code(36)
    tester.set_tap_code(30)
    assert tester.read_vtap() == pytest.approx(1.206 * (0.75 - 1e-3 / 1.2), abs=1e-9)
    with pytest.raises(ValueError):
        tester.set_tap_code(64)


def test_model_trims_its_tap_with_the_production_procedure():
    # every tap 1.6 mV low: 3.2 steps, so code 35 and then within a quarter step
    p = die(a0=1e12, tap=IDEAL_FINE - 1.6e-3 / 1.2)
    main = model.model_trim(p)
    tap = model.model_trim_tap(p, main.code)
    assert (main.code, tap.code) == (32, 35)
    assert tap.mid_vtap == pytest.approx(0.8984, abs=1e-9)
    assert abs(model.tap_error_mv(p, main.code, tap.code, 1.8, 27, 0.0)) < 0.25


def test_tap_trim_applies_the_model_main_code():
    # 1.2045 V at mid-code trims to code 29 (1.19998 V), so the tap needs no move;
    # read at code 32 instead, vtap would be 3.4 mV high and trim to code 25
    p = die(vos=+2.25e-3, a0=1e12)
    main = model.model_trim(p)
    tap = model.model_trim_tap(p, main.code)
    assert main.code == 29
    assert tap.vout == pytest.approx(main.vout, abs=1e-12)
    assert tap.code == 32


def test_tap_code_straddle():
    def tap(mid_vtap, vout=1.2):
        return TapTrimResult(code=32, vtap=mid_vtap, mid_vtap=mid_vtap, vout=vout)
    assert bench_model.exact_tap_code(tap(0.9)) == pytest.approx(32.0)
    assert bench_model.exact_tap_code(tap(0.899)) == pytest.approx(34.0)
    assert bench_model.exact_tap_code(tap(0.899, vout=1.2 * 2)) == pytest.approx(33.0)
    below, above = tap(0.9 - 0.49 * 0.5e-3), tap(0.9 - 0.51 * 0.5e-3)
    assert bench_model.tap_straddles(below, above) and bench_model.tap_straddles(above, below)
    assert not bench_model.tap_straddles(tap(0.9), tap(0.9001))


# -----------------------------------------------------------------------------
# The model's own trim
# -----------------------------------------------------------------------------
def test_model_trims_with_the_production_procedure():
    p = die(vos=+2.25e-3, a0=1e12)                # reads 1.2045 V at mid-code
    result = model.model_trim(p)
    assert result.code == 29
    assert abs(model.error_mv(p, result.code, 1.8, 27, 0.0)) < 0.75


def test_exact_code_and_straddle():
    assert exact_code(1.2) == pytest.approx(32.0)
    assert exact_code(1.2045) == pytest.approx(32 - 800 * 0.0045 / 1.2045)
    below, above = 1.2 / (1 + 0.49 / 800), 1.2 / (1 + 0.51 / 800)
    assert bench_model.straddles(below, above) and bench_model.straddles(above, below)
    assert not bench_model.straddles(1.2, 1.2001)


# -----------------------------------------------------------------------------
# Missing or garbled parameters
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("field, value", [
    ("vos", None), ("vos", [float("nan")]), ("vos", "garbled"), ("rout", []),
    ("beta", np.full(63, 0.5)), ("beta", np.full(64, 0.9)), ("beta_drift", np.zeros((64, 2))),
    ("log_a0", [0.5]), ("vbg", float("inf")), ("vos", [0.5]),
    ("tap", None), ("tap", "garbled"), ("tap", np.full(63, 0.75)), ("tap", [float("nan")] * 64),
    ("tap", np.full(64, 0.5)), ("tap", np.full(64, 0.85)), ("tap", np.full(64, 0.375)),
    ("tap_drift", None), ("tap_drift", np.zeros((64, 2))), ("tap_drift", np.full((64, 3), np.inf)),
])
def test_bad_parameter_fails(field, value):
    good = good_parameters()
    good[field] = value
    with pytest.raises(model.ModelError):
        model.Parameters(**good)


def test_good_parameters_pass():
    assert model.Parameters(**good_parameters()).tap_at(32, 27) == pytest.approx(0.75)


@pytest.mark.parametrize("field", ["rout", "tap", "tap_drift"])
def test_missing_parameter_fails(field):
    good = good_parameters()
    del good[field]
    with pytest.raises(TypeError):
        model.Parameters(**good)


def test_code_outside_range_fails():
    with pytest.raises(model.ModelError):
        model.vout(die(), 64, 1.8, 27, 0.0)


# -----------------------------------------------------------------------------
# Fits from block readings
# -----------------------------------------------------------------------------
def test_fit_polynomial_recovers_a_cubic():
    temps = np.array(bench_model.FIT_TEMPS_C)
    x = model.x_of(temps)
    values = 1e-4 * x ** 3 - 2e-4 * x ** 2 + 3e-4 * x + 5e-4
    assert np.allclose(model.fit_polynomial("vos", temps, values, 3), [1e-4, -2e-4, 3e-4, 5e-4])


def test_fit_needs_enough_temperatures():
    with pytest.raises(model.ModelError):
        model.fit_polynomial("vos", [27, 27, 60, 60], [0, 0, 1, 1], 3)
    with pytest.raises(model.ModelError):
        model.fit_polynomial("vos", [-40, 27, 60, 125], [0, 0, None, 1], 3)


def readings(e0=0.4e-3, vout0=1.2008, a0=2e5, e_low=0.39e-3, e_high=0.43e-3, vout_load=1.19995,
             tap_slope=0.0):
    """Block readings of a die; the fine nodes drift by tap_slope per 100 C."""
    temps = np.array(bench_model.FIT_TEMPS_C)
    n = len(temps)
    rows = np.arange(n)
    codes = np.array(bench_model.TREE_CODES)
    taps = np.tile(np.linspace(0.5208, 0.4813, 64), (n, 1))
    fine = np.outer(1 + tap_slope * model.x_of(temps), np.linspace(0.7367, 0.7629, 64))
    freq = np.logspace(1, 5, 81)
    return dict(temps=temps, e0=np.full(n, e0), vout0=np.full(n, vout0), a0=np.full(n, a0),
                e_low=np.full(n, e_low), e_high=np.full(n, e_high), vout_load=np.full(n, vout_load),
                taps=taps, fine=fine, tree_codes=codes, fb=taps[rows, codes],
                vtap=fine[rows, codes] * (1 + 2e-6), noise_freq=freq,
                noise_core=np.full(81, 50e-9), noise_gain=np.full(81, 2.0),
                noise_divider=np.full(81, 20e-9), noise_temp=27.0)


def test_fit_reads_each_term_with_its_sign():
    p, spectra, misreads = bench_model.fit(readings(), 0.6)
    assert p.vos_at(27) == pytest.approx(0.4e-3 + 1.2008 / 2e5, abs=1e-12)
    assert p.s_vdd_at(27) == pytest.approx((0.43e-3 - 0.39e-3) / 0.36, abs=1e-12)
    assert p.rout_at(27) == pytest.approx((1.2008 - 1.19995) / 100e-6, abs=1e-9)
    assert p.a0_at(27) == pytest.approx(2e5, rel=1e-9)
    assert misreads == []
    assert np.allclose(p.beta_drift, 0.0)
    assert np.allclose(p.tap, np.linspace(0.7367, 0.7629, 64), rtol=0, atol=1e-12)


def test_fit_reads_the_tap_drift_with_its_sign():
    p, _, _ = bench_model.fit(readings(tap_slope=+2e-4), 0.6)
    assert np.allclose(p.tap_drift, [0.0, 2e-4, 0.0], rtol=0, atol=1e-12)
    assert p.tap_at(32, 127) / p.tap_at(32, 27) == pytest.approx(1.0002, abs=1e-12)
    assert np.allclose(p.beta_drift, 0.0)


def test_fit_finds_a_tree_reading_another_node():
    r = readings()
    r["vtap"] = r["vtap"].copy()
    r["vtap"][0] = r["fine"][0][bench_model.TREE_CODES[0] + 1]
    r["fb"] = r["fb"].copy()
    r["fb"][3] = r["taps"][3][bench_model.TREE_CODES[3] ^ 4]
    _, _, misreads = bench_model.fit(r, 0.6)
    assert misreads == [("tap", 42, 43), ("main", 21, 17)]


def test_tree_offsets_from_their_nodes():
    fb_ppm, vtap_ppm = bench_model.tree_offsets_ppm(readings())
    assert fb_ppm == pytest.approx(0.0, abs=1e-6)
    assert vtap_ppm == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("key", ["e0", "fine", "taps"])
def test_fit_fails_on_a_garbled_reading(key):
    r = readings()
    r[key] = r[key].copy()
    r[key][2] = float("nan")
    with pytest.raises(model.ModelError):
        bench_model.fit(r, 0.6)


@pytest.mark.parametrize("key", ["fine", "taps"])
def test_fit_fails_on_a_short_reading(key):
    r = readings()
    r[key] = r[key][:, :63]
    with pytest.raises(model.ModelError):
        bench_model.fit(r, 0.6)


# -----------------------------------------------------------------------------
# Output noise
# -----------------------------------------------------------------------------
def test_flat_density_integrates_to_its_known_value():
    freq = np.logspace(1, 5, 81)
    assert model.integrate_rms(freq, np.full(81, 100e-9)) == pytest.approx(
        100e-9 * math.sqrt(100e3 - 10), rel=1e-9)


def test_output_noise_adds_terms_in_power_through_the_gain():
    freq = np.logspace(1, 5, 81)
    spectra = model.NoiseSpectra(freq=freq, core=np.full(81, 30e-9), divider=np.full(81, 40e-9),
                                 gain=np.full(81, 2.0), temp_c=27.0, rbg=0.0)
    assert model.output_noise(spectra) == pytest.approx(2 * 50e-9 * math.sqrt(100e3 - 10), rel=1e-9)


def test_source_resistance_noise():
    spectra = model.NoiseSpectra(freq=[10, 100], core=[0, 0], divider=[0, 0], gain=[1, 1],
                                 temp_c=27.0)
    assert spectra.source() == pytest.approx(28.78e-9, rel=1e-3)


@pytest.mark.parametrize("field, value", [("core", [1e-9, float("nan")]), ("gain", [1.0]),
                                          ("divider", [-1e-9, 1e-9]), ("freq", [100, 10])])
def test_bad_noise_reading_fails(field, value):
    good = dict(freq=[10, 100], core=[1e-9, 1e-9], divider=[1e-9, 1e-9], gain=[1, 1], temp_c=27.0)
    good[field] = value
    with pytest.raises(model.ModelError):
        model.NoiseSpectra(**good)


def test_code_difference_is_explained():
    done = TrimResult(code=28, vout=1.2, mid_vout=1.2053, readings=[(32, 1.2053), (28, 1.2007)])
    moved = TrimResult(code=29, vout=1.2, mid_vout=1.2053,
                       readings=[(32, 1.2053), (28, 1.2008), (29, 1.1993)])
    assert "straddle a code boundary" in bench_model.why_codes_differ(done, moved, True)
    assert bench_model.why_codes_differ(done, moved, False) == \
        "the transistors' trim moved a step at its verify"
    assert bench_model.why_codes_differ(moved, done, False) == "the model's trim moved a step at its verify"
    assert bench_model.why_codes_differ(done, done, False) == "not a boundary straddle"
