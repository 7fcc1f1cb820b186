# =============================================================================
# test_curves.py: the curve generator's figures and vector reader
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import curves  # noqa: E402


def loop(poles_hz, t0=1e5):
    frequency = np.logspace(-2, 8, 4001)
    response = t0 * np.ones_like(frequency, dtype=complex)
    for pole in poles_hz:
        response /= 1 + 1j * frequency / pole
    return frequency, 20 * np.log10(abs(response)), np.degrees(np.unwrap(np.angle(response)))


def test_one_pole_loop():
    figures = curves.loop_figures(*loop([1.0]), beta=0.5)
    assert figures["fc_hz"] == pytest.approx(1e5, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["a0_db"] == pytest.approx(100 + 20 * math.log10(2), abs=1e-3)
    assert figures["gm_db"] == 400.0


def test_two_pole_loop_margin():
    # second pole at the crossover of the first alone: |T| = 1 at 0.786 fc, PM 51.8 deg
    figures = curves.loop_figures(*loop([1.0, 1e5]), beta=1.0)
    assert figures["fc_hz"] == pytest.approx(0.786e5, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(51.8, abs=0.2)


def test_three_pole_loop_gain_margin():
    figures = curves.loop_figures(*loop([1.0, 1e6, 1e6], t0=1e4), beta=1.0)
    # phase reaches -180 deg at 1 MHz x sqrt(1 + ...) where |T| is well below 1
    assert 10 < figures["gm_db"] < 400


def test_step_settling_and_dip():
    t = np.linspace(0, 100e-6, 100001)
    vout = 1.2 - 10e-3 * np.exp(-(t - 20e-6) / 1e-6) * (t >= 20e-6)
    figures = curves.step_figures(t, vout)
    assert figures["settle_us"] == pytest.approx(math.log(5), abs=2e-3)
    assert figures["dip_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["vout_v"] == pytest.approx(1.2)


def test_vectors_read_by_name(tmp_path):
    path = tmp_path / "v.dat"
    path.write_text("frequency psrr\n10 60\n100 50\n")
    frequency, psrr = curves.read_vectors(path, ["frequency", "psrr"])
    assert list(psrr) == [60, 50]
    assert curves.at_frequency(frequency, psrr, 31.6227766) == pytest.approx(55.0)


@pytest.mark.parametrize("text", ["frequency psrr\n10 nan\n100 50\n", "frequency psrr\n10 60 1\n",
                                  "frequency psrr\n10 sixty\n", "frequency\n"])
def test_bad_vector_file_fails(tmp_path, text):
    path = tmp_path / "v.dat"
    path.write_text(text)
    with pytest.raises(curves.CurveError):
        curves.read_vectors(path, ["frequency", "psrr"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "v.dat"
    path.write_text("frequency psrr\n10 60\n100 50\n")
    with pytest.raises(curves.CurveError):
        curves.read_vectors(path, ["frequency", "vout"])
    with pytest.raises(curves.CurveError):
        curves.read_vectors(tmp_path / "none.dat", ["frequency"])
