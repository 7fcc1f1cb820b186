# =============================================================================
# bench_headroom.py: Vds - Vdsat of the core's devices
# =============================================================================
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .ngspice import NgSpice, SpiceError

CORE = "basref_core"
KIT_PREFIX = "sky130_fd_pr__"
MOS_MODEL = re.compile(KIT_PREFIX + r"[np]fet_\w+")
STIMULUS = kit.ROOT / "benches" / "stimulus.inc"

# Core devices by role: label, kit model, gate, drain and source (either way round)
ROLES = (
    ("tail",                      "pfet_01v8",     "pbias",   ("xota_ts", "vdd")),
    ("pair, inp side",            "pfet_01v8_lvt", "inp",     ("fo", "xota_ts")),
    ("pair, inn side",            "pfet_01v8_lvt", "inn",     ("xota_fd", "xota_ts")),
    ("sink, diode side",          "nfet_01v8",     "nbias",   ("xota_fd", "vss")),
    ("sink, output side",         "nfet_01v8",     "nbias",   ("fo", "vss")),
    ("NMOS cascode, diode side",  "nfet_01v8",     "xota_ncf", ("xota_md", "xota_fd")),
    ("NMOS cascode, output side", "nfet_01v8",     "xota_ncf", ("vg", "fo")),
    ("PMOS cascode, diode side",  "pfet_01v8_lvt", "pcas",    ("xota_md", "xota_pd")),
    ("PMOS cascode, output side", "pfet_01v8_lvt", "pcas",    ("vg", "xota_po")),
    ("mirror, diode side",        "pfet_01v8_lvt", "xota_md", ("xota_pd", "vdd")),
    ("mirror, output side",       "pfet_01v8_lvt", "xota_md", ("xota_po", "vdd")),
    ("output device M6",          "pfet_01v8",     "vg",      ("vout", "vdd")),
    ("output sink",               "nfet_01v8",     "nbias",   ("vout", "vss")),
)


class NetlistError(ValueError):
    """A netlist without a readable core, or a core device that can't be found."""


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def dummy(self):
        return self.drain == self.gate == self.source


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
def _statements(text):
    statements = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"continuation line with nothing to continue: {raw.strip()!r}")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return [s.split() for s in statements]


def _nodes(words):
    return [w for w in words if "=" not in w and w != "params:"]


def subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, element lines as word lists)."""
    found = {}
    current = None
    for words in _statements(text):
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f".subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = (words[1], _nodes(words[2:]), [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            found.setdefault(current[0], current[1:])
            current = None
        elif current and not words[0].startswith("."):
            current[2].append(words)
    if current:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found


def core_devices(text):
    """The core's MOS devices, flattened, with nets named as in the extraction."""
    cells = subcircuits(text)
    if CORE not in cells:
        raise NetlistError(f"the netlist holds no .subckt {CORE}")
    ports, body = cells[CORE]
    devices = []
    _flatten(cells, body, {port: port for port in ports}, "", "", (CORE,), devices)
    return devices


def _flatten(cells, body, port_nets, net_prefix, path_prefix, stack, devices):
    def net(name):
        return port_nets.get(name) or (name if name == "0" else net_prefix + name)

    for words in body:
        name = words[0]
        if not name.startswith("x"):
            continue
        nodes = _nodes(words[1:])
        if len(nodes) < 2:
            raise NetlistError(f"{path_prefix}{name}: no nodes or no subcircuit name")
        cell, nodes = nodes[-1], nodes[:-1]
        path = path_prefix + name

        # Inner nets take the extraction's names: net fo of xota becomes xota_fo
        if cell in cells:
            cell_ports, cell_body = cells[cell]
            if len(nodes) != len(cell_ports):
                raise NetlistError(f"{path}: {len(nodes)} nodes for the {len(cell_ports)} "
                                   f"ports of {cell}")
            if cell in stack:
                raise NetlistError(f"{path}: {cell} instantiates itself")
            inner = {port: net(node) for port, node in zip(cell_ports, nodes)}
            _flatten(cells, cell_body, inner, f"{net_prefix}{name}_", f"{path}.", stack + (cell,),
                     devices)
        elif MOS_MODEL.fullmatch(cell):
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a {cell} has 4 nodes (drain gate source body), "
                                   f"this line has {len(nodes)}")
            devices.append(Device(path, cell, *(net(node) for node in nodes)))
        elif not cell.startswith(KIT_PREFIX):
            raise NetlistError(f"{path}: subcircuit {cell} is not in the netlist")


def find_roles(devices):
    """label -> the devices that fill it (a device drawn as fingers fills it several times)."""
    found = {}
    for label, model, gate, pair in ROLES:
        hits = [d for d in devices if not d.dummy and d.model == KIT_PREFIX + model
                and d.gate == gate and {d.drain, d.source} == set(pair)]
        if not hits:
            raise NetlistError(f"no device for the {label}: {model} with gate {gate} "
                               f"between {pair[0]} and {pair[1]}")
        found[label] = hits
    return found


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------
def deck(header, macro, vdd, temp, iload):
    return (["basref headroom: one operating point of the macro"] + header + macro + [
        f".include {STIMULUS}",
        f".param vdd={vdd} iload={iload}",
        f".options temp={temp}",
        "Xdut vdd 0 vbg vout trim0 trim1 trim2 trim3 trim4 trim5",
        "+ vtap taptrim0 taptrim1 taptrim2 taptrim3 taptrim4 taptrim5 en basref",
        "Il vout 0 dc {iload}",
        "Ctap vtap 0 2p",
        ".end",
    ])


def margin_mv(spice, device):
    probe = f"@m.xdut.xcore.{device.path}.m{device.model}"
    vds = spice.value(f"{probe}[vds]")
    vdsat = spice.value(f"{probe}[vdsat]")
    return (abs(vds) - abs(vdsat)) * 1e3


def run(lines, core_text, out=sys.stdout, record=None):
    roles = find_roles(core_devices(core_text))
    spice = NgSpice()
    try:
        spice.load(lines)
        spice.op()
        print(f"* vdd {spice.value('v(vdd)'):.4f} V", file=out)
        print(f"vout_v = {spice.value('v(vout)'):.7f}", file=out)
        # Fingers of one device share its Vds, and each has the Vdsat of its own
        # width, so the first finger stands for the device.
        for label, hits in roles.items():
            where = hits[0].path
            if len(hits) > 1:
                where += f", the first of {len(hits)} fingers"
            print(f"* {label} ({where})", file=out)
            print(f"margin_mv = {margin_mv(spice, hits[0]):.4f}", file=out)
    finally:
        if record:
            Path(record, "headroom.log").write_text("\n".join(spice.lines) + "\n")


def main(argv=None):
    env = os.environ.get
    p = argparse.ArgumentParser(description="Vds - Vdsat of the core's devices at one "
                                            "operating point")
    p.add_argument("--corner", default=env("SIGNOFF_CORNER", "tt_1v80_27"))
    p.add_argument("--die", type=int, default=None,
                   help="mismatch sample number (1, 2, ...); none: the nominal die")
    p.add_argument("--vdd", default=env("SIGNOFF_VDD"), help="default: the corner's")
    p.add_argument("--temp", default=env("SIGNOFF_TEMP"), help="default: the corner's")
    p.add_argument("--iload", default=env("SIGNOFF_ILOAD", "0"), help="DC load in A")
    a = p.parse_args(argv)

    work = env("SIGNOFF_DIR")
    try:
        header, macro = kit.die_netlists(a.corner, a.die)
        corner = kit.corner(a.corner) if a.vdd is None or a.temp is None else {}
        vdd = a.vdd if a.vdd is not None else corner["vdd"]
        temp = a.temp if a.temp is not None else corner["temp"]

        lines = deck(header, macro, vdd, temp, a.iload)
        if work:
            Path(work, "headroom.sp").write_text("\n".join(lines) + "\n")
        print(f"* corner {a.corner}" + (f", die {a.die}" if a.die else "")
              + f", {temp} C, iload {a.iload} A")
        run(lines, "\n".join(macro), record=work)
    except (kit.SetupError, SpiceError, NetlistError, OSError) as e:
        print(f"headroom bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
