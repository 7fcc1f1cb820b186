# =============================================================================
# test_headroom.py: the headroom bench's netlist reader and device finder
# =============================================================================
from pathlib import Path

import pytest

from basref import kit
from basref.bench_headroom import (ROLES, NetlistError, core_devices, find_roles, margin_mv)

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "core_schematic.spice").read_text()
EXTRACTED = (CASES / "core_extracted.spice").read_text()

# Known answers: label -> (first device, number of devices)
SCHEMATIC_ROLES = {
    "tail": ("xota.xmt", 1),
    "pair, inp side": ("xota.xm1", 1),
    "pair, inn side": ("xota.xm2", 1),
    "sink, diode side": ("xota.xm3", 1),
    "sink, output side": ("xota.xm4", 1),
    "NMOS cascode, diode side": ("xota.xm5", 1),
    "NMOS cascode, output side": ("xota.xm6", 1),
    "PMOS cascode, diode side": ("xota.xm7", 1),
    "PMOS cascode, output side": ("xota.xm8", 1),
    "mirror, diode side": ("xota.xm9", 1),
    "mirror, output side": ("xota.xm10", 1),
    "output device M6": ("xout.xm6", 1),
    "output sink": ("xout.xm7", 1),
}
EXTRACTED_ROLES = {
    "tail": ("x5", 1),
    "pair, inp side": ("x1", 2),
    "pair, inn side": ("x2", 2),
    "sink, diode side": ("x6", 1),
    "sink, output side": ("x7", 1),
    "NMOS cascode, diode side": ("x8", 1),
    "NMOS cascode, output side": ("x9", 1),
    "PMOS cascode, diode side": ("x10", 1),
    "PMOS cascode, output side": ("x11", 1),
    "mirror, diode side": ("x12", 1),
    "mirror, output side": ("x13", 1),
    "output device M6": ("x14", 3),
    "output sink": ("x17", 1),
}


def summary(text):
    roles = find_roles(core_devices(text))
    return {label: (hits[0].path, len(hits)) for label, hits in roles.items()}


def without(text, names):
    return "\n".join(line for line in text.splitlines() if (line.split() or [""])[0] not in names)


# Known answers
def test_schematic_roles():
    assert summary(SCHEMATIC) == SCHEMATIC_ROLES


def test_schematic_nets_flattened():
    devices = {d.path: d for d in core_devices(SCHEMATIC)}
    assert len(devices) == 13
    m8 = devices["xota.xm8"]
    assert (m8.drain, m8.gate, m8.source, m8.body) == ("vg", "pcas", "xota_po", "vdd")
    assert devices["xout.xm6"].model == "sky130_fd_pr__pfet_01v8"


def test_extracted_roles():
    assert summary(EXTRACTED) == EXTRACTED_ROLES


def test_extracted_dummies_fill_no_role():
    devices = core_devices(EXTRACTED)
    dummies = [d.path for d in devices if d.dummy]
    assert dummies == ["x0", "x18"]
    used = {d.path for hits in find_roles(devices).values() for d in hits}
    assert not used & set(dummies)


def test_project_cells():
    text = "\n".join(kit.read_cell(kit.CELLS / "basref_core.spice"))
    assert summary(text) == SCHEMATIC_ROLES


def test_probe_names_and_margin():
    class Spice:
        def value(self, name):
            self.names.append(name)
            return {"[vds]": -0.45, "[vdsat]": -0.12}[name[name.index("["):]]

    spice = Spice()
    spice.names = []
    device = find_roles(core_devices(EXTRACTED))["mirror, diode side"][0]
    assert margin_mv(spice, device) == pytest.approx(330.0)
    assert spice.names == ["@m.xdut.xcore.x12.msky130_fd_pr__pfet_01v8_lvt[vds]",
                           "@m.xdut.xcore.x12.msky130_fd_pr__pfet_01v8_lvt[vdsat]"]


# Missing devices
@pytest.mark.parametrize("label", [role[0] for role in ROLES])
def test_missing_device_names_its_role(label):
    hits = find_roles(core_devices(EXTRACTED))[label]
    text = without(EXTRACTED, [d.path.upper() for d in hits])
    with pytest.raises(NetlistError, match=f"no device for the {label}:"):
        find_roles(core_devices(text))


def test_missing_schematic_device():
    text = SCHEMATIC.replace("XM4  FO NBIAS", "XM4  FD NBIAS")
    with pytest.raises(NetlistError, match="sink, output side"):
        find_roles(core_devices(text))


# Garbled netlists
@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("basref_core", "basref_top"), "no .subckt basref_core"),
    (EXTRACTED.replace("X6 xota_fd nbias vss vss", "X6 xota_fd nbias vss"),
     "x6: a sky130_fd_pr__nfet_01v8 has 4 nodes"),
    (SCHEMATIC.replace(".ends basref_out", ""), ".subckt inside .subckt basref_out"),
    (SCHEMATIC.replace(".ends basref_core", ""), ".subckt basref_core has no .ends"),
    (SCHEMATIC.replace("XOUT vdd vss vg", "XOUT vdd vg"), "xout: 5 nodes for the 6 ports"),
    (SCHEMATIC.replace("pcas basref_ota", "pcas basref_opamp"),
     "subcircuit basref_opamp is not in the netlist"),
    ("+ w=1 l=1\n" + EXTRACTED, "continuation line"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(NetlistError, match=message):
        core_devices(text)
