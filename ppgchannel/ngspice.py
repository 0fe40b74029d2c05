"""A transient that can be stopped, changed and resumed, through ngspice's shared library."""

import ctypes
import ctypes.util
import os

import numpy as np

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")


class SimulationError(RuntimeError):
    """ngspice reported an error, or the library could not be loaded."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

ERROR_WORDS = ("error", "fatal", "timestep too small", "simulation(s) aborted", "no such vector", "could not find")


def _load():
    for name in LIBRARY_NAMES + tuple(filter(None, [ctypes.util.find_library("ngspice")])):
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SimulationError("ngspice's shared library (libngspice) was not found")


class Session:
    """One ngspice instance. Output is kept in self.log and mirrored to the file given."""

    def __init__(self, log_path=None):
        self.log = []
        self._log_file = open(log_path, "w") if log_path else None
        self._library = _load()
        self._callbacks = (_PRINT(self._printed), _STATUS(lambda *_: 0), _EXIT(self._exited),
                           _DATA(lambda *_: 0), _INIT_DATA(lambda *_: 0), _RUNNING(lambda *_: 0))
        self._exit_code = None
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        if self._library.ngSpice_Init(*self._callbacks, None) != 0:
            raise SimulationError("ngspice did not start")

    def _printed(self, text, _identifier, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        if self._log_file:
            self._log_file.write(line + "\n")
            self._log_file.flush()
        return 0

    def _exited(self, code, _unload, _quit, _identifier, _user):
        self._exit_code = code
        return 0

    def command(self, text):
        """Run one command and raise on any error that ngspice prints while doing it."""
        start = len(self.log)
        status = self._library.ngSpice_Command(text.encode())
        errors = [line for line in self.log[start:] if any(word in line.lower() for word in ERROR_WORDS)]
        if status != 0 or errors or self._exit_code not in (None, 0):
            raise SimulationError(f"'{text}': " + ("; ".join(errors[:3]) or f"status {status}"))

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name} in the current plot")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        if self._log_file:
            self._log_file.close()
            self._log_file = None


def spiceinit_folder():
    """Where signoff put its .spiceinit, so that the library reads the same start-up lines."""
    return os.environ.get("SPICE_USERINIT_DIR", "")
