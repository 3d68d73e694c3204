"""One ngspice session through libngspice, so that a deck is parsed once and then run many
times with its sources altered between transients."""

import ctypes
import os
import re
from pathlib import Path

import numpy as np

from . import sim

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

# lines of the session's output that void a run, as sim.run judges a batch log
FAILED = re.compile(r"\s*(stderr\s+)?(Error|ERROR|Fatal)|failed!|simulation\(s\) aborted|Timestep too small")


class SessionError(sim.SimError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_loaded = None


class Session:
    """The library holds one circuit state per process, so a process has one session."""

    def __init__(self, folder, log_name="session.log"):
        global _loaded
        if _loaded is not None:
            raise SessionError("a process can hold one ngspice session only")
        if not Path(LIBRARY).exists():
            raise SessionError(f"{LIBRARY} not found")
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.lines = []
        self.exited = None
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        # keep the callbacks referenced for the life of the library
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit),
                           _BACKGROUND(lambda *args: 0))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                  self._callbacks[3], None)
        _loaded = self
        # the settings of sim.write_spiceinit, which a library session does not read
        for line in (self.folder / ".spiceinit").read_text().splitlines():
            if line.strip():
                self.command(line.strip())

    def _print(self, text, ident, data):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, data):
        self.exited = status
        return 0

    def command(self, text):
        """Run one control command and return its output; an error line in it fails."""
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        self.log.flush()
        output = self.lines[start:]
        bad = [line for line in output if FAILED.match(line) or "failed!" in line or "Timestep too small" in line]
        if bad or self.exited is not None:
            raise SessionError(f"ngspice '{text[:60]}': " + "; ".join(bad[:5]))
        return output

    def load(self, deck):
        """Parse a deck (its title line first, .end last)."""
        (self.folder / "session.sp").write_text(deck)
        lines = [line for line in deck.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        self.library.ngSpice_Circ(array)
        bad = [line for line in self.lines[start:] if FAILED.match(line)]
        if bad:
            raise SessionError("the deck did not load: " + "; ".join(bad[:5]))

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SessionError(f"no vector {name}")
        vector = pointer.contents
        if not vector.real or vector.length < 1:
            raise SessionError(f"vector {name} holds no real values")
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def waves(self, names):
        """Time and the named vectors of the last analysis."""
        data = {"time": self.vector("time")}
        for name in names:
            data[name] = self.vector(name)
        return data

    def iterations(self):
        """Newton iterations of the loaded circuit so far, every analysis included."""
        for line in self.command("rusage totiter"):
            match = re.search(r"Total iterations\s*=\s*(\d+)", line)
            if match:
                return int(match.group(1))
        raise SessionError("rusage gave no count of iterations")

    def tran(self, step, stop, max_step, stop_when=None):
        """One transient from the operating point; stop_when is a list of 'stop when' conditions
        that end it early."""
        self.command("destroy all")
        if stop_when:
            self.command("stop " + " ".join(f"when {condition}" for condition in stop_when))
        self.command(f"tran {step} {stop:.6e} 0 {max_step}")
        if stop_when:
            self.command("delete all")
        if "tran" not in (self.library.ngSpice_CurPlot() or b"").decode():
            raise SessionError("the transient left no plot")
