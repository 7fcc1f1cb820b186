# =============================================================================
# test_simulated_trim.py: production trim on the macro's transistors
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def trim_at(vbg):
    r = subprocess.run([sys.executable, "-m", "basref.bench_trim", "--corner", "tt_1v80_27",
                        "--vbg", str(vbg), "--no-sweep"], cwd=ROOT, capture_output=True,
                       text=True, timeout=600, env={k: v for k, v in os.environ.items()
                                                     if not k.startswith("SIGNOFF_")})
    assert r.returncode == 0, r.stdout + r.stderr
    got = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return int(got["code"]), float(got["mid_vout_v"]), float(got["trim_vout_v"])


@pytest.mark.parametrize("vbg, err_mv", [(0.62215, 44.3), (0.600, 0.0), (0.57715, -45.7)])
def test_trim_on_transistors(vbg, err_mv):
    code, mid, vout = trim_at(vbg)
    assert mid == pytest.approx(1.2 + err_mv * 1e-3, abs=3e-3)   # the tt die's own offset
    ideal = min(32 + round(800 * (1.2 / mid - 1)), 63)
    assert abs(code - ideal) <= 1          # the verify may move one step
    assert abs(vout - 1.2) <= 1.5e-3
    if err_mv > 40:
        assert code >= 3                   # a fixed 1.5 mV step would have chosen code 2
