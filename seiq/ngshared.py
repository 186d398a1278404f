"""One circuit kept loaded in ngspice's shared library, so that every run sees one mismatch draw."""
import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

from seiq.spice import SimulationError

LIBRARY = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so.0"

FATAL = re.compile(r"^\s*(stderr\s+)?(Error|ERROR)\b|fatal|simulation\(s\) aborted|Timestep too small"
                   r"|doAnalyses: .*failed|run simulation\(s\) aborted", re.I)


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice in this process. Commands run in the foreground; every line ngspice prints is kept
    in the log, and a command after which ngspice reports an error raises SimulationError."""

    def __init__(self, log_path):
        self.log_path = Path(log_path)
        self.log = open(self.log_path, "w")
        self.lines = []
        self.exited = None
        try:
            self.lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SimulationError(f"ngspice shared library not found ({LIBRARY}): {error}") from error
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # the callbacks must outlive the library's use of them
        self._callbacks = (SEND_CHAR(self._print), SEND_STAT(self._status), EXIT(self._exit),
                           BG_RUNNING(self._running))
        send_char, send_stat, controlled_exit, running = self._callbacks
        status = self.lib.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, running, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        self.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    def _running(self, running, ident, user):
        return 0

    def command(self, text):
        """Run one command; return the lines it printed."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        printed = self.lines[start:]
        bad = [line for line in printed if FATAL.search(line)]
        if status != 0 or bad or self.exited is not None:
            raise SimulationError(f"ngspice: '{text}' failed: {'; '.join(bad[:4]) or f'status {status}'}"
                                  f" (log {self.log_path})")
        return printed

    def vector(self, name):
        """A real vector of the current plot as a numpy copy."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"ngspice has no real vector {name!r} (log {self.log_path})")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def close(self):
        self.log.close()
