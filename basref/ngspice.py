# =============================================================================
# ngspice.py: one libngspice instance a process
# =============================================================================
import ctypes
import ctypes.util
import math
import os


class SpiceError(RuntimeError):
    """ngspice refused a command or an analysis failed."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# pivrel: with the drawn divider's extraction, the default 1e-3 let one operating
# point in about 6 000 land 1.7 mV off VOUT, violating KCL along the string (ss,
# die 4, -25 C only); 0.1 pivots on larger entries.
SOLVER_OPTIONS = "noopiter gminfactor=3 pivrel=0.1"
NODESET_OPTIONS = "gminfactor=3 itl1=40 klu pivrel=0.1"

# Lines of ngspice's output that mean the last analysis can't be trusted.
_BAD_OUTPUT = ("error", "singular matrix", "timestep too small", "no convergence",
               "transient op", "could not find")


def _load_library():
    name = os.environ.get("BASREF_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not name:
        raise SpiceError("libngspice not found (install ngspice's shared library)")
    return ctypes.CDLL(name)


def _strings(array):
    names = []
    i = 0
    while array and array[i]:
        names.append(array[i].decode())
        i += 1
    return names


# A die keeps its mismatch draw only within one loaded circuit, so a trim search
# loads the circuit once and changes codes and conditions with alter and option.
class NgSpice:
    """The process's one ngspice instance; `start` may be called once per process."""

    _instance = None

    def __init__(self):
        if NgSpice._instance is not None:
            raise SpiceError("one ngspice instance per process")
        NgSpice._instance = self
        self.lib = _load_library()
        self.lines = []
        self.exited = False
        self._cb = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0),
                    _EXIT(self._on_exit), _BG_RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                     "set ngbehavior=hsa"):
            self.command(line)

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        # ngspice prefixes stdout/stderr lines with their stream's name.
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.lines.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one control command; raise if ngspice reports an error."""
        start = len(self.lines)
        rc = self.lib.ngSpice_Command(text.encode())
        out = self.lines[start:]
        if rc != 0 or self.exited or any("error" in line.lower() for line in out):
            raise SpiceError(f"ngspice: {text!r} failed: " + " | ".join(out[-8:]))
        return out

    def load(self, netlist_lines, nodesets=False):
        """Load a circuit (a list of lines, title first, '.end' last); `nodesets`:
        the circuit holds .nodeset lines at its running state."""
        start = len(self.lines)
        arr = (ctypes.c_char_p * (len(netlist_lines) + 1))()
        for i, line in enumerate(netlist_lines):
            arr[i] = line.encode()
        arr[len(netlist_lines)] = None
        rc = self.lib.ngSpice_Circ(arr)
        out = self.lines[start:]
        bad = [line for line in out if "error" in line.lower()]
        if rc != 0 or self.exited or bad:
            raise SpiceError("ngspice could not load the circuit: " + " | ".join((bad or out)[-8:]))

        # From zero the macro's closed loop never converges by plain Newton iterations,
        # so every operating point ends in dynamic gmin stepping: skip the failing first
        # attempt and step gmin by 3 instead of 10, a third fewer iterations for the
        # same point. From nodesets at the running state plain iterations converge in
        # 15-35, so they get their try, cut short where they fail. Such a circuit runs
        # operating points only, where KLU solves in two thirds of Sparse's time (it
        # must not serve .noise).
        self.command(f"option {NODESET_OPTIONS if nodesets else SOLVER_OPTIONS}")

    def op(self):
        """Run an operating point; raise unless it converged cleanly."""
        self.analysis("op")

    def analysis(self, text):
        """Run one analysis (an op or a DC sweep); raise unless it converged cleanly."""
        start = len(self.lines)
        self.command(text)
        out = [line.lower() for line in self.lines[start:]]
        for line in out:
            if any(word in line for word in _BAD_OUTPUT):
                what = "operating point" if text == "op" else f"{text.split()[0]} sweep"
                raise SpiceError(f"{what} failed: " + line.strip())

    def solution(self):
        """Every node voltage of the last operating point, by node name."""
        plot = self.plots()[0]
        names = [n for n in self.vectors(plot) if "#" not in n and "(" not in n
                 and not n.startswith("@")]
        return {name: self.value(name) for name in names}

    def plots(self):
        """Names of every plot, newest first."""
        return _strings(self.lib.ngSpice_AllPlots())

    def vectors(self, plot):
        """Names of the vectors of one plot."""
        return _strings(self.lib.ngSpice_AllVecs(plot.encode()))

    def vector(self, name):
        """A real vector of the current plot, checked finite."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SpiceError(f"ngspice has no real vector {name!r}")
        values = [info.contents.v_realdata[i] for i in range(info.contents.v_length)]
        if not all(math.isfinite(x) for x in values):
            raise SpiceError(f"ngspice vector {name!r} is not finite")
        return values

    def value(self, name):
        """A real scalar of the current plot (a vector's last value), checked finite."""
        return self.vector(name)[-1]
