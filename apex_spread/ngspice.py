import ctypes
import ctypes.util
import os

import numpy as np


class NgspiceError(Exception):
    pass


class ControlledExit(NgspiceError):
    pass


# LIBRARY TYPES
class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path() -> str:
    path = os.environ.get("APEX_NGSPICE_LIB") or ctypes.util.find_library("ngspice")
    if not path:
        raise NgspiceError("libngspice not found (set APEX_NGSPICE_LIB or install libngspice)")
    return path


class Ngspice:
    """One libngspice instance. Only one can live in a process, so each deck gets its own worker."""

    def __init__(self):
        self.output: list[str] = []
        self.errors: list[str] = []
        self.exit_status: int | None = None
        self.lib = ctypes.CDLL(library_path())
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_Circ.restype = ctypes.c_int

        # keep the callbacks referenced for the life of the library
        self._callbacks = (SEND_CHAR(self._send_char), SEND_STAT(self._send_stat),
                           CONTROLLED_EXIT(self._controlled_exit), BG_RUNNING(self._background))
        status = self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                       None, None, self._callbacks[3], None)
        if status != 0:
            raise NgspiceError(f"ngSpice_Init returned {status}")

    # CALLBACKS
    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        if line.startswith("stderr") and "error" in line.lower():
            self.errors.append(line[len("stderr"):].strip())
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _controlled_exit(self, status, unload, quit_request, ident, user):
        self.exit_status = status
        return 0

    def _background(self, running, ident, user):
        return 0

    # COMMANDS
    def _check(self, what: str):
        if self.exit_status is not None:
            raise ControlledExit(f"ngspice exited with status {self.exit_status} at: {what}")
        if self.errors:
            raise NgspiceError(f"ngspice error at: {what}: {self.errors[0]}")

    def command(self, line: str):
        status = self.lib.ngSpice_Command(line.encode())
        self._check(line)
        if status != 0:
            raise NgspiceError(f"ngspice command failed ({status}): {line}")

    def circuit(self, lines: list[str]):
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        status = self.lib.ngSpice_Circ(array)
        self._check("circuit load")
        if status != 0:
            raise NgspiceError(f"ngSpice_Circ returned {status}")

    def array(self, name: str) -> np.ndarray:
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise NgspiceError(f"ngspice has no real vector {name}")
        vector = info.contents
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def version(self) -> str:
        self.output.clear()
        self.command("version -s")
        for line in self.output:
            if "ngspice-" in line:
                start = line.index("ngspice-")
                return line[start:].split()[0]
        raise NgspiceError("ngspice did not report its version")
