# =============================================================================
# test_simulated_trim.py: production trim on the macro's transistors
# =============================================================================
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# One bench run per bandgap voltage (about 10 s), shared by the cases below.
@functools.cache
def bench(vbg):
    r = subprocess.run([sys.executable, "-m", "basref.bench_trim", "--corner", "tt_1v80_27",
                        "--vbg", str(vbg), "--no-sweep"], cwd=ROOT, capture_output=True,
                       text=True, timeout=600, env={k: v for k, v in os.environ.items()
                                                     if not k.startswith("SIGNOFF_")})
    assert r.returncode == 0, r.stdout + r.stderr
    return dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))


def trim_at(vbg):
    got = bench(vbg)
    return int(got["code"]), float(got["mid_vout_v"]), float(got["trim_vout_v"])


def tap_trim_at(vbg):
    got = bench(vbg)
    return (int(got["tap_code"]), float(got["mid_vtap_v"]), float(got["trim_vtap_v"]),
            float(got["tap_mid_error_mv"]))


@pytest.mark.parametrize("vbg, err_mv", [(0.62215, 44.3), (0.600, 0.0), (0.57715, -45.7)])
def test_trim_on_transistors(vbg, err_mv):
    code, mid, vout = trim_at(vbg)
    assert mid == pytest.approx(1.2 + err_mv * 1e-3, abs=3e-3)   # the tt die's own offset
    ideal = min(32 + round(800 * (1.2 / mid - 1)), 63)
    assert abs(code - ideal) <= 1          # the verify may move one step
    assert abs(vout - 1.2) <= 1.5e-3
    if err_mv > 40:
        assert code >= 3                   # a fixed 1.5 mV step would have chosen code 2


# The tap is trimmed after VOUT, so a bandgap far off still leaves it near 0.900 V
# at tap code 32. Its code follows from the mid-code reading and the trimmed VOUT.
@pytest.mark.parametrize("vbg", [0.62215, 0.600, 0.57715])
def test_tap_trim_on_transistors(vbg):
    vout = trim_at(vbg)[2]
    tap_code, mid_vtap, vtap, mid_error_mv = tap_trim_at(vbg)
    assert abs(vout - 1.2) <= 1.5e-3
    assert abs(vtap - 0.9) <= 0.5e-3
    assert mid_error_mv == pytest.approx((mid_vtap - 0.9) * 1e3, abs=1e-3)
    assert abs(mid_vtap - 0.75 * vout) <= 3e-3           # the string's ratio, untrimmed
    ideal = 32 + round((0.9 - mid_vtap) / (0.5e-3 * vout / 1.2))
    assert 0 <= tap_code <= 63 and abs(tap_code - ideal) <= 1
    predicted = mid_vtap + (tap_code - 32) * 0.5e-3 * vout / 1.2
    assert abs(vtap - predicted) <= 0.15 * 0.5e-3 * max(abs(tap_code - 32), 1)
