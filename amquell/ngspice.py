import ctypes
import math
import shutil
import threading
from pathlib import Path

from amquell import AmquellError, spice

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


def library_path():
    """libngspice.so of the ngspice on PATH: <prefix>/bin/ngspice beside <prefix>/lib/libngspice.so."""
    program = shutil.which("ngspice")
    if not program:
        raise AmquellError("ngspice is not on PATH, so its shared library cannot be found")
    path = Path(program).resolve().parent.parent / "lib" / "libngspice.so"
    if not path.is_file():
        raise AmquellError(f"ngspice's shared library {path} does not exist (ngspice must be built with --with-ngshared)")
    return path


class Simulator:
    """ngspice's shared library, driven synchronously from the thread that started it."""

    def __init__(self, library):
        try:
            self._library = ctypes.CDLL(str(library))
        except OSError as error:
            raise AmquellError(f"cannot load ngspice's shared library {library}: {error}") from None
        self.path = Path(library)
        self._thread = threading.get_ident()
        self._lines = []
        self._exit = None
        self._osdi = set()
        self._loaded = False

        # ctypes must keep the callbacks alive for as long as the library may call them
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda text, ident, user: 0), _EXIT(self._exited),
                           _SEND_DATA(lambda values, count, ident, user: 0), _SEND_INIT(lambda info, ident, user: 0),
                           _BG_RUNNING(lambda running, ident, user: 0))
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # the library reads a .spiceinit of the working folder at start, and ngSpice_nospiceinit crashes ngspice 45
        if Path(".spiceinit").exists():
            raise AmquellError(f"{Path('.spiceinit').resolve()} would be read by ngspice's shared library: "
                               "run amquell from another folder")
        status = self._library.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise AmquellError(f"ngSpice_Init failed with {status} in {library}")
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._lines.append(line)
        return 0

    def _exited(self, status, immediate, quitting, ident, user):
        self._exit = status
        return 0

    def _check(self):
        if threading.get_ident() != self._thread:
            raise AmquellError("ngspice's shared library is driven from one thread only")
        if self._exit is not None:
            raise AmquellError(f"ngspice stopped itself with status {self._exit}:\n" + "\n".join(self._lines[-5:]))

    def command(self, text):
        """The output lines of one command; an error line or a stop of ngspice is an AmquellError."""
        output = self.output(text)
        bad = spice.errors("\n".join(output))
        if bad:
            raise AmquellError(f"ngspice failed on '{text}':\n" + "\n".join(bad[:5]))
        return output

    def output(self, text):
        """The output lines of one command, errors included."""
        output, status = self.run(text)
        if status != 0:
            raise AmquellError(f"ngspice refused '{text}' (status {status}):\n" + "\n".join(output[-5:]))
        return output

    def run(self, text):
        """The output lines and status of one command; a stop of ngspice itself is an AmquellError."""
        self._check()
        start = len(self._lines)
        status = self._library.ngSpice_Command(text.encode())
        output = self._lines[start:]
        del self._lines[start:]
        if self._exit is not None:
            raise AmquellError(f"ngspice stopped itself with status {self._exit} on '{text}':\n" + "\n".join(output[-5:]))
        return output, status

    def osdi(self, path):
        path = Path(path).resolve()
        if not path.is_file():
            raise AmquellError(f"device models {path} do not exist")
        if path not in self._osdi:
            self.command(f"osdi {path}")
            self._osdi.add(path)

    def load(self, deck):
        """Load a deck file; its .include lines resolve from the deck's own folder."""
        deck = Path(deck).resolve()
        if not deck.is_file():
            raise AmquellError(f"deck {deck} does not exist")
        self.command("destroy all")
        if self._loaded:
            self.command("remcirc")
        self.command(f"source {deck}")
        self._loaded = True
        listed = self.output("listing")
        if not any(line.strip() for line in listed):
            raise AmquellError(f"ngspice loaded no circuit from {deck}")

    def vector(self, name):
        """A real vector of the current plot, every value finite."""
        self._check()
        found = self._library.ngGet_Vec_Info(name.encode())
        if not found:
            raise AmquellError(f"ngspice has no vector '{name}'")
        info = found.contents
        if not info.real or info.length <= 0:
            raise AmquellError(f"ngspice vector '{name}' holds no real values")
        values = info.real[:info.length]
        if not all(math.isfinite(v) for v in values):
            raise AmquellError(f"ngspice vector '{name}' holds a value that is not finite")
        return values


_simulator = None


def simulator(library=None):
    """The process's one simulator, started on first use."""
    global _simulator
    if _simulator is None:
        _simulator = Simulator(library or library_path())
    elif library is not None and Path(library) != _simulator.path:
        raise AmquellError(f"this process already runs ngspice from {_simulator.path}")
    return _simulator
