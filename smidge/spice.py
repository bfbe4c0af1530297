import ctypes
import ctypes.util

import numpy as np


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

# ngspice reports most failures as printed text while the call itself returns 0
ERROR_STARTS = ("Error", "error", "Fatal error")
ERROR_MARKS = (
    "simulation(s) aborted",
    "no such command",
    "is not available or has zero length",
    "cannot recover",
    "there aren't any circuits loaded",
)


# The macro's loop also holds still with no current. Newton's method and gmin stepping can settle
# there, and where they and source stepping fail, ngspice's own fallback, a 10 us transient,
# leaves the loop half started. The fallback is lengthened to 10 ms, and an analysis whose result
# is not the running state runs again from a 10 ms transient at full supply from 0 V on every
# node that skips all three (optran 0 0 0), which the start-up leaves running and settled (20 ms
# moves it by under 10 ppm).
FALLBACK_OP = "optran 1 1 1 10u 10m 0"
TRANSIENT_OP = "optran 0 0 0 10u 10m 0"


def is_error(line):
    return line.startswith(ERROR_STARTS) or any(mark in line for mark in ERROR_MARKS)


class _Library:
    """The shared library and its callbacks, loaded once a process."""

    def __init__(self):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.handle = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load the ngspice shared library {name}: {error}") from None
        self.listener = None
        self.exited = False
        self.loaded = False

        handle = self.handle
        handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        handle.ngSpice_Command.restype = ctypes.c_int
        handle.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        handle.ngSpice_Circ.restype = ctypes.c_int
        handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        handle.ngSpice_CurPlot.restype = ctypes.c_char_p

        # ctypes must hold the callbacks for as long as ngspice may call them
        self.callbacks = (
            _SendChar(self._send_char),
            _SendStat(self._send_stat),
            _ControlledExit(self._controlled_exit),
        )
        status = handle.ngSpice_Init(*self.callbacks, None, None, None, None)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        if self.listener is not None:
            self.listener(line)
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _controlled_exit(self, status, unload, on_quit, ident, user):
        self.exited = True
        if self.listener is not None:
            self.listener(f"ngspice exited with status {status}")
        return 0


_library = None


def _shared_library():
    global _library
    if _library is None:
        _library = _Library()
    return _library


class Spice:
    """One ngspice circuit in this process, driven through the shared library.

    Every printed line goes to `lines` and, when given, to `log` (a text file).
    Loading a circuit removes the one loaded before it.
    """

    def __init__(self, log=None):
        self.library = _shared_library()
        self.log = log
        self.lines = []
        self.transient_op = False
        self.library.listener = self._receive
        self.command("set num_threads=1")
        # the kit's devices carry their models inside a subcircuit; without hs mode every
        # instance copies them and loading grows with the square of the device count
        self.command("set ngbehavior=hsa")

    def _receive(self, line):
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")

    def _check(self, what, start, status):
        if self.library.exited:
            raise SpiceError(f"{what}: ngspice cannot recover, a new process is needed")
        if status != 0:
            raise SpiceError(f"{what}: ngspice returned {status}")
        for line in self.lines[start:]:
            if is_error(line):
                raise SpiceError(f"{what}: {line.strip()}")

    def command(self, text):
        if self.library.exited:
            raise SpiceError(f"{text}: ngspice cannot recover, a new process is needed")
        self.library.listener = self._receive
        start = len(self.lines)
        status = self.library.handle.ngSpice_Command(text.encode())
        self._check(text, start, status)
        return self.lines[start:]

    def load(self, deck):
        deck = [str(line) for line in deck]
        if not deck:
            raise SpiceError("empty circuit")
        if deck[-1].strip().lower() != ".end":
            deck.append(".end")
        if self.library.loaded:
            self.command("remcirc")
            self.command("destroy all")
            self.library.loaded = False

        self.library.listener = self._receive
        start = len(self.lines)
        lines = (ctypes.c_char_p * (len(deck) + 1))(*[line.encode() for line in deck], None)
        status = self.library.handle.ngSpice_Circ(lines)
        self._check(f"loading {deck[0]!r}", start, status)
        self.library.loaded = True

    def checked(self, analysis, check):
        """Run analysis ("op" or a "dc" command) and check(), which raises SpiceError for a wrong state.

        A result that fails its check is run again from TRANSIENT_OP and checked again.
        """
        run = self.op if analysis == "op" else lambda: self.command(analysis)
        self.command(FALLBACK_OP)
        run()
        try:
            check()
            return
        except SpiceError as error:
            self._receive(f"# {analysis}: {error}; again from a transient operating point")
        self.command(TRANSIENT_OP)
        try:
            run()
        finally:
            self.command(FALLBACK_OP)
        check()

    def op(self):
        """Run an operating point; `transient_op` tells whether ngspice fell back to a transient."""
        if not self.library.loaded:
            raise SpiceError("op: no circuit loaded")
        output = self.command("op")
        plot = self.library.handle.ngSpice_CurPlot()
        if plot is None or not plot.decode().startswith("op"):
            raise SpiceError(f"op: current plot is {plot!r}, not an operating point")
        self.transient_op = any("Transient op" in line for line in output)

    def alter(self, source, value):
        self.command(f"alter {source} dc={value!r}")

    def temperature(self, celsius):
        self.command(f"option temp={celsius!r}")

    def vector(self, name):
        pointer = self.library.handle.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"vector {name} is missing from the current plot")
        info = pointer.contents
        if not info.v_realdata or info.v_length <= 0:
            raise SpiceError(f"vector {name} has no real data")
        values = np.array(info.v_realdata[: info.v_length], dtype=float)
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"vector {name} holds a value that is not finite")
        return values

    def value(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise SpiceError(f"vector {name} has {len(values)} points, one was expected")
        return float(values[0])
