# =============================================================================
# test_simtester.py: the simulated tester's sweep of conditions
# =============================================================================
import functools

import pytest

from basref.ngspice import SpiceError
from basref.simtester import SimulatedTester, _sweep_range, open_die

VDDS = (1.62, 1.80, 1.98)
LOADS = (0.0, 100e-6)


class FakeSpice:
    """Answers a DC sweep with the point's index (vout) and 10 + index (vtap)."""

    def __init__(self, points=6):
        self.points = points
        self.log = []

    def command(self, text):
        self.log.append(text)
        return []

    def analysis(self, text):
        self.log.append(text)

    def vector(self, name):
        offset = {"v(vout)": 0.0, "v(vtap)": 10.0}[name]
        return [offset + k for k in range(self.points)]


def fake_tester(points=6):
    tester = SimulatedTester.__new__(SimulatedTester)
    tester.spice = FakeSpice(points)
    tester.solved = True
    return tester


# helpers
def test_sweep_range_of_even_values():
    assert _sweep_range("supply", VDDS) == "1.62 1.98 0.18"
    assert _sweep_range("load", LOADS) == "0 0.0001 0.0001"
    assert _sweep_range("load", (5e-5,)) == "5e-05 5e-05 1"


@pytest.mark.parametrize("values", [(), (1.62, 1.8, 2.0), (1.8, 1.8), (1.98, 1.62, 1.8)])
def test_sweep_range_refuses_uneven_values(values):
    with pytest.raises(ValueError):
        _sweep_range("supply", values)


# The supply is the inner sweep, so it changes fastest along the vectors.
def test_sweep_maps_points_supply_inside_load():
    tester = fake_tester()
    got = tester.sweep(VDDS, (-40, 125), LOADS)
    assert got[1.62, -40, 0.0] == (0.0, 10.0)
    assert got[1.98, -40, 0.0] == (2.0, 12.0)
    assert got[1.62, 125, 100e-6] == (3.0, 13.0)
    assert got[1.80, 125, 100e-6] == (4.0, 14.0)
    assert len(got) == 12
    assert "option temp=-40" in tester.spice.log and "option temp=125" in tester.spice.log
    assert tester.spice.log.count("dc vdd 1.62 1.98 0.18 iload 0 0.0001 0.0001") == 2
    assert not tester.solved


def test_sweep_with_a_short_vector_fails():
    with pytest.raises(SpiceError):
        fake_tester(points=5).sweep(VDDS, (27,), LOADS)


# On the transistors the sweep reads what separate operating points read.
@functools.cache
def die():
    return open_die("tt_1v80_27")


def test_sweep_equals_separate_readings():
    tester = die()
    swept = tester.sweep(VDDS, (-40, 125), LOADS)
    for vdd, temp, iload in [(1.62, -40, 100e-6), (1.98, 125, 0.0), (1.80, 125, 100e-6)]:
        tester.conditions(vdd, temp, iload)
        assert swept[vdd, temp, iload][0] == pytest.approx(tester.read_vout(), abs=1e-6)
        assert swept[vdd, temp, iload][1] == pytest.approx(tester.read_vtap(), abs=1e-6)
    assert swept[1.62, -40, 100e-6][0] != pytest.approx(swept[1.98, 125, 0.0][0], abs=1e-6)
