# =============================================================================
# test_bias_drawn.py: the bias block's schematic against its drawing
# =============================================================================
import sys
from pathlib import Path

import pytest

from basref import kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import basref_bias  # noqa: E402


def schematic_devices():
    """MOS devices of cells/basref_bias.spice: name -> {w, nf, ad, as, pd, ps}."""
    found = {}
    for line in kit.read_cell(kit.CELLS / "basref_bias.spice"):
        words = line.split("$")[0].split()
        if words and words[0].startswith("X") and "fet" in words[5]:
            sizes = {k.lower(): float(v) for k, v in (w.split("=") for w in words if "=" in w)}
            found[words[0]] = sizes
    return found


@pytest.fixture(scope="module")
def drawn():
    _, _, islands = basref_bias.build()
    return basref_bias.device_junctions(islands, basref_bias.DRAINS)


def test_every_mos_device_is_drawn(drawn):
    assert set(drawn) == set(schematic_devices())


# Written as drawn (design review, R26): total width, finger count and the
# junctions of the drawn strips.
def test_schematic_is_written_as_drawn(drawn):
    for name, sizes in schematic_devices().items():
        row = drawn[name]
        assert sizes["w"] == pytest.approx(row["w"], abs=1e-6), name
        assert sizes.get("nf", 1) == row["fingers"], name
        for key, value in (("ad", row["ad"]), ("as", row["as_"]), ("pd", row["pd"]), ("ps", row["ps"])):
            assert sizes[key] == pytest.approx(value, abs=1e-3), (name, key)
