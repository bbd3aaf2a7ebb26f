"""Shared-library ngspice session, so that a search can step a circuit without reloading the kit."""

import ctypes
import ctypes.util
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice prints these when a solution was not found, even where the command returns 0
FAILURE_MARKS = (
    "no convergence",
    "singular matrix",
    "timestep too small",
    "transient op started",
    "analysis not run",
    "error:",
    "could not find a valid modelname",
    "unknown subckt",
)


def netlist_lines(text):
    """The lines of a SPICE netlist with each continuation line (+) joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _library_path():
    for candidate in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                      "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if candidate and (os.path.exists(candidate) or "/" not in candidate):
            return candidate
    raise SimulationError("libngspice not found; set NGSPICE_LIBRARY")


class Session:
    """One circuit in one libngspice instance. Every command checks the log for a failed solution."""

    _library = None

    def __init__(self, lines, log_path=None):
        if Session._library is None:
            Session._library = ctypes.CDLL(_library_path())
        self._lib = Session._library
        self.log = []
        self._log_path = log_path
        self._exited = False
        self._callbacks = (_PRINT(self._on_print), _STATUS(lambda *a: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.command("remcirc")
        text = [line.encode() for line in lines] + [b".end"]
        array = (ctypes.c_char_p * (len(text) + 1))(*text, None)
        mark = len(self.log)
        if self._lib.ngSpice_Circ(array) != 0:
            self._fail("circuit not loaded", mark)
        self._check(mark, "loading the circuit")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        return 0

    def _fail(self, what, mark):
        self.save_log()
        tail = "\n".join(self.log[mark:][-15:])
        raise SimulationError(f"{what}\n{tail}")

    def _check(self, mark, what):
        for line in self.log[mark:]:
            low = line.lower()
            if any(flag in low for flag in FAILURE_MARKS) and "warning" not in low:
                self._fail(f"ngspice failed while {what}: {line.strip()}", mark)
        if self._exited:
            self._fail(f"ngspice exited while {what}", mark)

    def command(self, text):
        mark = len(self.log)
        if self._lib.ngSpice_Command(text.encode()) != 0:
            self._fail(f"command refused: {text}", mark)
        self._check(mark, text)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            self._fail(f"no vector {name}", len(self.log))
        item = info.contents
        if item.length <= 0:
            self._fail(f"empty vector {name}", len(self.log))
        if item.real:
            values = np.ctypeslib.as_array(item.real, shape=(item.length,)).copy()
        else:
            raw = ctypes.cast(item.complex, ctypes.POINTER(ctypes.c_double))
            pairs = np.ctypeslib.as_array(raw, shape=(2 * item.length,)).copy()
            values = pairs[0::2] + 1j * pairs[1::2]
        if not np.all(np.isfinite(values)):
            self._fail(f"vector {name} is not finite", len(self.log))
        return values

    def save_log(self):
        if self._log_path:
            with open(self._log_path, "w") as handle:
                handle.write("\n".join(self.log) + "\n")
