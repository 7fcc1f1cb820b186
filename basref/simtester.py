# =============================================================================
# simtester.py: one die on a simulated production tester
# =============================================================================
from . import kit
from .ngspice import NgSpice
from .trim import Tester

VBG_V = 0.600        # the chip's bandgap
RBG_OHM = 50e3       # its source resistance (architecture, section 4)
TRIM_TEMP_C = 27.0   # production trim conditions (the specification, section 1)
TRIM_VDD_V = 1.8


class SimulatedTester(Tester):
    def __init__(self, header_lines, macro_lines, vbg=VBG_V, spice=None):
        self.spice = spice or NgSpice()
        self.code = 32
        self.vdd = TRIM_VDD_V
        deck = ["* basref die on a simulated tester"] + header_lines + macro_lines + [
            f"Vdd vdd 0 dc {self.vdd}",
            f"Vbg vbg_src 0 dc {vbg}",
            f"Rbg vbg_src vbg {RBG_OHM}",
            "Iload vout 0 dc 0",
        ] + [f"Vt{i} trim{i} 0 dc 0" for i in range(6)] + [
            "Xdut vdd 0 vbg vout " + " ".join(f"trim{i}" for i in range(6)) + " basref",
            ".end",
        ]
        self.spice.load(deck)
        self.conditions(TRIM_VDD_V, TRIM_TEMP_C, 0.0)

    def _pins(self):
        for i in range(6):
            level = self.vdd if (self.code >> i) & 1 else 0.0
            self.spice.command(f"alter vt{i} dc={level}")

    def set_code(self, code):
        if code not in range(64):
            raise ValueError(f"code {code} is outside 0..63")
        self.code = code
        self._pins()

    def conditions(self, vdd, temp, iload):
        """Supply in V, temperature in C, DC load in A (the trim pins follow the supply)."""
        self.vdd = vdd
        self.spice.command(f"alter vdd dc={vdd}")
        self.spice.command(f"option temp={temp}")
        self.spice.command(f"alter iload dc={iload}")
        self._pins()

    def read_vout(self):
        self.spice.op()
        return self.spice.value("v(vout)")


def open_die(corner, seed=None, vbg=VBG_V, core_file=None):
    """A simulated tester on one die (kit.die_netlists); `vbg` is the bandgap
    voltage the die is given (the chip's own may be off)."""
    return SimulatedTester(*kit.die_netlists(corner, seed, core_file), vbg=vbg)
