"""ngspice as a shared library, so that one loaded circuit serves a whole search."""

import ctypes
import ctypes.util
import os
import re


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    for name in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so", ctypes.util.find_library("ngspice")):
        if name and (os.path.exists(name) or "/" not in name):
            try:
                return ctypes.CDLL(name)
            except OSError:
                continue
    raise SimulationError("libngspice is not installed (set NGSPICE_LIBRARY to its path)")


class Ngspice:
    """One circuit in one ngspice, driven by commands. Every line that ngspice prints is kept in log."""

    _loaded = None

    def __init__(self, echo=None):
        if Ngspice._loaded is not None:
            raise SimulationError("libngspice holds one circuit a process")
        self.lines, self.echo, self.exited = [], echo, False
        self._library = _library()
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _DATA(lambda *_: 0),
                           _INIT(lambda *_: 0), _THREAD(lambda *_: 0))
        self._library.ngSpice_Init(*self._callbacks, None)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        Ngspice._loaded = self
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"):
            self.command(line)

    def _print(self, text, _ident, _user):
        line = re.sub(r"^std(out|err) ", "", text.decode(errors="replace"))
        self.lines.append(line)
        if self.echo:
            self.echo(line)
        return 0

    def _exit(self, status, *_):
        self.exited = True
        return 0

    @property
    def log(self):
        return "\n".join(self.lines)

    def command(self, text):
        """Run one command. A status, an exit or an Error line that ngspice prints while doing it raises SimulationError."""
        start = len(self.lines)
        status = self._library.ngSpice_Command(text.encode())
        found = [line for line in self.lines[start:] if re.match(r"\s*Error\b", line, re.I)]
        if status or found or self.exited:
            raise SimulationError(f"ngspice failed on '{text}': {found[0] if found else f'status {status}'}")
        # ngspice falls back to a transient operating point silently, which can leave nodes unsettled.
        if any("Transient op started" in line for line in self.lines[start:]):
            raise SimulationError(f"'{text}' found no operating point of its own")

    def source(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        """The values of a vector of the current plot."""
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice has no real vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]
