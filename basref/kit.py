# =============================================================================
# kit.py: kit model header and macro netlist of one die
# =============================================================================
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "basref.limits.toml"
CELLS = ROOT / "cells"
LEAVES = ("basref_bias", "basref_core", "basref_fb")   # signoff's cell list
TOP = CELLS / "basref.spice"
_RESCAP = {"nom": "typical", "high": "high", "low": "low"}


class SetupError(ValueError):
    """A corner, die or file that does not exist."""


def corners():
    """The specification's corners by name."""
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SetupError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


# The includes and their order match the sign-off runs' headers, so that mismatch
# sample N here draws the same die as sample N there.
def model_header(name, seed=None):
    """The kit's models at corner `name`; seed = N (>= 1) switches on mismatch sample N."""
    c = corner(name)
    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise SetupError(f"a die is a mismatch sample number 1, 2, ...; got {seed!r}")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    lib = pdk / "libs.tech" / "combined"
    proc, res, cap = c["process"], c.get("res", "nom"), c.get("cap", "nom")
    rc = f"res_{_RESCAP[res]}__cap_{_RESCAP[cap]}"
    lines = [f"* {name}" + (f" sample {seed}" if seed else ""),
             f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{proc}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{proc}.spice", f"corners/{proc}/specialized_cells.spice",
              f"rescap/{rc}.spice", f"rescap/{rc}__lin.spice"]
    for f in files:
        if not (lib / f).is_file():
            raise SetupError(f"kit file missing: {lib / f}")
        lines.append(f".include {lib / f}")
    lines.append(f".option seed={seed or 1}")
    return lines


_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)


def read_cell(path, inline=True):
    """A cell file's lines with its relative `.include`s inlined (or dropped)."""
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"cell file missing: {path}")
    out = []
    for line in path.read_text().splitlines():
        m = _INCLUDE.match(line)
        if m:
            if inline:
                out += read_cell(path.parent / m.group(1))
            continue
        out.append(line)
    return out


def macro_netlist(leaves_file=None, extracted=None):
    """The macro's subcircuits: signoff's leaf netlist (or the leaves from the
    folder `extracted`, e.g. build/extracted, or else from cells/) and the top."""
    if leaves_file:
        if not Path(leaves_file).is_file():
            raise SetupError(f"leaf netlist missing: {leaves_file}")
        lines = Path(leaves_file).read_text().splitlines()
    elif extracted:
        lines = []
        for leaf in LEAVES:
            path = Path(extracted) / f"{leaf}.spice"
            if not path.is_file():
                raise SetupError(f"extracted netlist missing: {path} (make pex writes it)")
            lines += path.read_text().splitlines()
    else:
        lines = []
        for leaf in LEAVES:
            lines += read_cell(CELLS / f"{leaf}.spice")
    return lines + read_cell(TOP, inline=False)


def die_netlists(corner, seed=None, extracted=None):
    """Model header and macro netlist of one die. Under signoff (a command bench)
    they come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; else from the kit and
    cells/ at `corner`, mismatch sample `seed` (None: no mismatch)."""
    header_file = os.environ.get("SIGNOFF_HEADER")
    leaves_file = os.environ.get("SIGNOFF_NETLIST")
    if header_file or leaves_file:
        if not (header_file and leaves_file):
            raise SetupError("signoff gave only one of SIGNOFF_HEADER and SIGNOFF_NETLIST")
        if not Path(header_file).is_file():
            raise SetupError(f"model header missing: {header_file}")
        header = Path(header_file).read_text().splitlines()
    else:
        header = model_header(corner, seed)
    return header, macro_netlist(leaves_file, extracted)
