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


# -----------------------------------------------------------------------------
# Wakes and supply dips
# -----------------------------------------------------------------------------
def event(t, edge, tau=2e-6):
    """VOUT and vtap at 0 until `edge`, then rising to 1.2 V and 0.9 V, overshooting by exp(-pi)."""
    x = np.clip(t - edge, 0, None) / tau
    shape = 1 - np.exp(-x) * (np.cos(x) + np.sin(x))
    return 1.2 * shape * (t >= edge), 0.9 * shape * (t >= edge)


def test_event_peaks_and_times_back():
    t = np.linspace(0, 200e-6, 200001)
    vout, vtap = event(t, 20e-6)
    vout[t < 5e-6] = 1.5                       # before the event: not its peak
    figures = curves.event_figures(t, vout, vtap, start=10e-6, edge=20e-6)
    assert figures["peak_v"] == pytest.approx(1.2 * (1 + math.exp(-math.pi)), abs=1e-6)
    assert figures["tap_peak_v"] == pytest.approx(0.9 * (1 + math.exp(-math.pi)), abs=1e-6)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["vtap_v"] == pytest.approx(0.9, abs=1e-9)

    # the last time outside 5 mV (1 mV at vtap), read from the same vectors
    late = lambda v, final, tol: t[(t >= 20e-6) & (np.abs(v - final) > tol)].max() - 20e-6
    assert figures["settle_us"] == pytest.approx(late(vout, 1.2, 5e-3) * 1e6, abs=1e-6)
    assert figures["tap_settle_us"] == pytest.approx(late(vtap, 0.9, 1e-3) * 1e6, abs=1e-6)
    assert 0 < figures["settle_us"] < figures["tap_settle_us"] < 30


def test_event_settled_from_the_start_takes_no_time():
    t = np.linspace(0, 200e-6, 2001)
    figures = curves.event_figures(t, np.full_like(t, 1.2), np.full_like(t, 0.9), 0.0, 20e-6)
    assert figures["settle_us"] == 0.0 and figures["tap_settle_us"] == 0.0
    assert figures["peak_v"] == 1.2 and figures["tap_peak_v"] == 0.9


def test_event_settled_off_its_value_takes_the_window():
    t = np.linspace(0, 200e-6, 2001)
    figures = curves.event_figures(t, np.full_like(t, 1.3), np.full_like(t, 0.9), 0.0, 20e-6)
    assert figures["settle_us"] == pytest.approx(150.0)
    assert figures["tap_settle_us"] == 0.0
    figures = curves.event_figures(t, np.full_like(t, 1.2), np.full_like(t, 0.85), 0.0, 20e-6)
    assert figures["settle_us"] == 0.0
    assert figures["tap_settle_us"] == pytest.approx(150.0)


def test_event_outside_the_transient_fails():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(curves.CurveError):
        curves.event_figures(t, np.full_like(t, 1.2), np.full_like(t, 0.9), 0.0, 20e-6)
    t = np.linspace(15e-6, 200e-6, 1001)
    with pytest.raises(curves.CurveError):
        curves.event_figures(t, np.full_like(t, 1.2), np.full_like(t, 0.9), 10e-6, 20e-6)


def test_plan_runs_the_wake_and_the_dips_at_every_corner():
    runs = curves.plan()
    for deck in ("wake", "dip"):
        mine = [run for run in runs if run.deck == deck]
        assert sorted(run.corner for run in mine) == sorted(curves.CORNERS)
        assert {run.cload for run in mine} == {50e-12}
        assert (curves.DECKS / f"{deck}.sp").is_file()


def test_event_windows_fit_the_decks_transients():
    for deck, events in (("wake", curves.WAKE_EVENTS), ("dip", curves.DIP_EVENTS)):
        text = (curves.DECKS / f"{deck}.sp").read_text()
        stop = float(text.split("\ntran 50n ")[1].split("u")[0]) * 1e-6
        assert all(edge + curves.WINDOW - 1e-6 <= stop for _, _, edge in events)


@pytest.mark.parametrize("deck, plot, stimulus, events, name",
                         [("wake", curves.plot_wake, "en", curves.WAKE_EVENTS, "wake.png"),
                          ("dip", curves.plot_dip, "vdd", curves.DIP_EVENTS, "supply-dip.png")])
def test_event_curves_are_small_pngs(tmp_path, monkeypatch, deck, plot, stimulus, events, name):
    t = np.linspace(0, 340e-6, 6801)
    vout, vtap = np.zeros_like(t), np.zeros_like(t)
    for _, _, edge in events:
        rise, tap = event(t, edge)
        vout, vtap = np.where(t >= edge, rise, vout), np.where(t >= edge, tap, vtap)
    folders = {}
    for run in [run for run in curves.plan() if run.deck == deck]:
        folder = tmp_path / run.name
        folder.mkdir()
        rows = "\n".join(f"{a:.9e} {b:.6f} {c:.6f} 1.8" for a, b, c in zip(t, vout, vtap))
        (folder / f"{deck}.dat").write_text(f"time vout_v vtap_v {stimulus}_v\n{rows}\n")
        folders[run] = folder
    results, (figure, title, analysis, path) = plot(list(folders), folders)
    assert path.name == name
    assert len(results) == 2 * len(curves.CORNERS)
    assert {r["event"] for r in results} == {e[0] for e in events}
    assert all(r["peak_v"] == pytest.approx(1.2519, abs=1e-4) for r in results)
    assert all(10 < r["settle_us"] < r["tap_settle_us"] < 15 for r in results)

    monkeypatch.setattr(curves, "ROOT", tmp_path)
    curves.save(figure, title, analysis, tmp_path / name)
    png = tmp_path / name
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < png.stat().st_size <= curves.PNG_LIMIT
