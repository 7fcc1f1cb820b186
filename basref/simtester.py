# =============================================================================
# simtester.py: one die on a simulated production tester
# =============================================================================
import re

from . import kit
from .ngspice import NgSpice, SpiceError
from .trim import Tester

VBG_V           = 0.600    # the chip's bandgap
RBG_OHM         = 50e3     # its source resistance (architecture, section 4)
CTAP_F          = 2e-12    # the tap's gate load
TRIM_TEMP_C     = 27.0     # production trim conditions (the specification, section 1)
TRIM_VDD_V      = 1.8
ANCHOR_VDD_V    = 1.62     # the nodesets' state: plain iterations reach every condition
ANCHOR_TEMP_C   = -40.0    # from the cold, low-supply state, but not from 27 C or 125 C
ANCHOR_BETA     = 0.5      # fb / vout at code 32
ANCHOR_LOAD_OHM = 300e3    # the string's DC load on vout
DRIVER_OHM      = 1e3      # the chip's logic output (benches/stimulus.inc)

VDDS_V   = (1.62, 1.80, 1.98)
TEMPS_C  = tuple(range(-40, 126, 15)) + (27,)   # 15 C steps from -40 to 125 C, and 27 C
LOADS_A  = (0.0, 100e-6)


def grid():
    """The trimmed-error conditions: (supply, temperature, load), in print order."""
    return [(vdd, temp, iload) for vdd in VDDS_V for temp in TEMPS_C for iload in LOADS_A]


def pin_sources(name, pins, code_node, supply):
    """Six pins, `pins`0..5, driven with the bits of the voltage on `code_node` as
    logic on `supply` drives them: a CMOS level through the driver's resistance."""
    lines = []
    for i in range(6):
        lines += [f"B{name}{i} {pins}{i}_driver 0 v = v({supply}) * (floor(v({code_node}) / {2 ** i}"
                  f" + 0.01) - 2 * floor(v({code_node}) / {2 ** (i + 1)} + 0.01))",
                  f"R{name}{i} {pins}{i}_driver {pins}{i} {DRIVER_OHM:g}"]
    return lines


def enable_driver(supply):
    """The en pin held high by logic on `supply`, through the driver's resistance."""
    return [f"Ren {supply} en {DRIVER_OHM:g}"]


class SimulatedTester(Tester):
    def __init__(self, header_lines, macro_lines, vbg=VBG_V, spice=None):
        self.spice = spice or NgSpice()
        self.code = 32
        self.tap_code = 32
        self.vdd = TRIM_VDD_V
        self.solved = False
        deck = ["* basref die on a simulated tester"] + header_lines + macro_lines + [
            f"Vdd vdd 0 dc {self.vdd}",
            f"Vbg vbg_src 0 dc {vbg}",
            f"Rbg vbg_src vbg {RBG_OHM}",
            "Iload vout 0 dc 0",
            f"Ctap vtap 0 {CTAP_F}",
            "Vcode code 0 dc 32",
            "Vtapcode tapcode 0 dc 32",
        ] + pin_sources("t", "trim", "code", "vdd") + pin_sources("tt", "taptrim", "tapcode", "vdd")
        deck += enable_driver("vdd") + [
            "Xdut vdd 0 vbg vout " + " ".join(f"trim{i}" for i in range(6)) + " vtap "
            + " ".join(f"taptrim{i}" for i in range(6)) + " en basref",
        ]

        # The bias and core's running state at 1.62 V and -40 C, by gmin stepping from
        # zero in a small anchor deck where a fixture stands in for the divider, then
        # the die loaded with that state as nodesets, which takes each of its operating
        # points from about 550 iterations to about 25. The anchor's bias and core come
        # first, as in the die, so they draw the die's mismatch.
        self.spice.load(anchor_deck(header_lines, macro_lines, vbg))
        self.spice.command(f"option temp={ANCHOR_TEMP_C}")
        self.spice.op()
        state = self.spice.solution()
        self.spice.command("remcirc")
        self.spice.load(deck + nodesets(state) + [".end"], nodesets=True)
        self.spice.command("save v(vout) v(vtap)")
        self.conditions(TRIM_VDD_V, TRIM_TEMP_C, 0.0)

    def set_code(self, code):
        if code not in range(64):
            raise ValueError(f"code {code} is outside 0..63")
        self.code = code
        self.spice.command(f"alter vcode dc={code}")
        self.solved = False

    def set_tap_code(self, code):
        if code not in range(64):
            raise ValueError(f"tap code {code} is outside 0..63")
        self.tap_code = code
        self.spice.command(f"alter vtapcode dc={code}")
        self.solved = False

    def conditions(self, vdd, temp, iload):
        """Supply in V, temperature in C, DC load in A (the trim pins follow the supply)."""
        self.vdd = vdd
        self.spice.command(f"alter vdd dc={vdd}")
        self.spice.command(f"option temp={temp}")
        self.spice.command(f"alter iload dc={iload}")
        self.solved = False

    def _solve(self):
        # Old plots slow every later operating point, so each reading keeps only its own.
        if not self.solved:
            self.spice.command("destroy all")
            self.spice.op()
            self.solved = True

    # A DC sweep point costs about 60% of a separate operating point (78 conditions
    # at ss, die 5: 10-13 s against 16-21 s) and lands within 0.2 uV of it.
    def sweep(self, vdds, temps, loads):
        """VOUT and vtap at every supply, temperature and DC load, as {(vdd, temp,
        iload): (vout, vtap)}: one DC sweep of supply within load a temperature.
        The supplies and the loads must each be evenly spaced."""
        vdd_sweep, load_sweep = _sweep_range("supply", vdds), _sweep_range("load", loads)
        readings = {}
        for temp in temps:
            self.spice.command(f"option temp={temp}")
            self.spice.command("destroy all")
            self.spice.analysis(f"dc vdd {vdd_sweep} iload {load_sweep}")
            vout, vtap = self.spice.vector("v(vout)"), self.spice.vector("v(vtap)")
            if not len(vout) == len(vtap) == len(vdds) * len(loads):
                raise SpiceError(f"the sweep at {temp} C gave {len(vout)} points, not "
                                 f"{len(vdds) * len(loads)}")
            points = [(vdd, iload) for iload in loads for vdd in vdds]
            for k, (vdd, iload) in enumerate(points):
                readings[vdd, temp, iload] = (vout[k], vtap[k])
        self.solved = False
        return readings

    def read_vout(self):
        self._solve()
        return self.spice.value("v(vout)")

    def read_vtap(self):
        self._solve()
        return self.spice.value("v(vtap)")


def _sweep_range(name, values):
    """'start stop step' of a DC sweep through `values`, evenly spaced."""
    values = [float(v) for v in values]
    if not values:
        raise ValueError(f"no {name} values to sweep")
    step = values[1] - values[0] if len(values) > 1 else 1.0
    if step == 0 or any(abs((b - a) - step) > 1e-9 * abs(step) for a, b in zip(values, values[1:])):
        raise ValueError(f"the {name} values {values} are not evenly spaced")
    return f"{values[0]:.12g} {values[-1]:.12g} {step:.12g}"


def anchor_deck(header_lines, macro_lines, vbg):
    """The die's bias and core with a fixed feedback fixture, at the anchor state."""
    return ["* basref anchor: bias and core with a feedback fixture"] + header_lines + macro_lines + [
        ".subckt basref_anchor vdd vss vbg vout en",
        "xbias vdd vss vbg en enb rdy nbias pbias ncas pcas basref_bias",
        "xcore vdd vss vbg fb vout nbias pbias ncas pcas rdy enb basref_core",
        f"Efix fb vss vout vss {ANCHOR_BETA}",
        f"Rstring vout vss {ANCHOR_LOAD_OHM}",
        ".ends basref_anchor",
        f"Vdd vdd 0 dc {ANCHOR_VDD_V}",
        f"Vbg vbg_src 0 dc {vbg}",
        f"Rbg vbg_src vbg {RBG_OHM}",
    ] + enable_driver("vdd") + [
        "Xdut vdd 0 vbg vout en basref_anchor",
        ".end",
    ]


# Nodes that the bench drives, and the divider's string and trees, which converge
# from anywhere, take no nodeset.
_DRIVEN = re.compile(r"vdd|vbg_src|vbg|code|tapcode|en|((tap)?trim\d)(_driver)?|xdut\.xfb\..*")


def nodesets(state):
    """.nodeset lines that start an operating point at `state` (node -> volts)."""
    names = sorted(n for n in state if not _DRIVEN.fullmatch(n))
    return [f".nodeset v({n})={state[n]:.9g}" for n in names]


def open_die(corner, seed=None, vbg=VBG_V, extracted=None):
    """A simulated tester on one die (kit.die_netlists); `vbg` is the bandgap
    voltage the die is given (the chip's own may be off)."""
    return SimulatedTester(*kit.die_netlists(corner, seed, extracted), vbg=vbg)
