# ----------------------------------------------------------------------------
# ngspice.py : ctypes binding to the shared ngspice library
# ----------------------------------------------------------------------------
import ctypes
import ctypes.util
import os

from lucap.errors import BenchError, SetupError

# ---- callback types --------------------------------------------------------
_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


def library_path():
    """The shared library named by LUCAP_NGSPICE, or the one the loader finds."""
    path = os.environ.get("LUCAP_NGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise SetupError("libngspice not found (set LUCAP_NGSPICE to its path)")
    if os.sep in path and not os.path.exists(path):
        raise SetupError(f"libngspice not found at {path}")
    return path


class NgSpice:
    """One libngspice instance. The library is not re-entrant, so a process holds at most one."""

    _taken = False

    def __init__(self, path=None):
        if NgSpice._taken:
            raise SetupError("a process can hold one ngspice instance only")
        path = path or library_path()
        try:
            self.lib = ctypes.CDLL(path)
        except OSError as error:
            raise SetupError(f"libngspice could not be loaded from {path}: {error}") from None
        NgSpice._taken = True
        self.lines, self.errors, self.notes, self.exits, self.running = [], [], [], [], False
        self._callbacks = (_PRINT(self._print), _STATUS(self._status), _EXIT(self._exit), _THREAD(self._thread))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                              self._callbacks[3], None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.command("set num_threads=1")
        self.version = self._version()

    # ---- callbacks ---------------------------------------------------------
    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if line.startswith("stderr"):
            text = line[7:].strip()
            # ngspice reports gmin and source stepping on its error stream as "Note:" lines; they
            # say how an operating point was found, not that it failed
            (self.notes if text.startswith("Note:") else self.errors).append(text)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exits.append(status)
        return 0

    def _thread(self, running, ident, user):
        self.running = not running
        return 0

    # ---- commands ----------------------------------------------------------
    def _version(self):
        self.lines.clear()
        self.command("version -s")
        words = " ".join(self.lines).split()
        found = [word for word in words if word.startswith("ngspice-")]
        return found[0] if found else " ".join(words)

    def command(self, text):
        if self.exits:
            raise BenchError(f"ngspice has exited (status {self.exits[0]}) and can take no command")
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise BenchError(f"ngspice refused the command '{text}'")

    def forget(self):
        """Free what the last commands left behind: their printed lines, and ngspice's own record of every
        command it ran (about 0.3 kB each, measured), which only a NULL command frees."""
        self.lines.clear()
        self.lib.ngSpice_Command(None)

    def circuit(self, lines):
        """Load a circuit from its lines; the first line must be its title."""
        self.errors.clear()
        self.notes.clear()
        self.lines.clear()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.lib.ngSpice_Circ(array)
        failed = [line for line in self.errors if is_error(line)]
        if status != 0 or self.exits or failed:
            raise BenchError("the circuit did not load: " + "; ".join(failed[:5] or [f"status {status}"]))

    def vector(self, name):
        """The real values of a vector in the current plot, or None when it does not exist."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        length = info.contents.length
        if not info.contents.real or length <= 0:
            return []
        return [info.contents.real[k] for k in range(length)]

    def plot(self):
        return self.lib.ngSpice_CurPlot().decode()


def is_error(line):
    """An error-stream line that makes a load or a run worthless."""
    lowered = line.lower()
    return any(word in lowered for word in ("error", "fatal", "abort", "too small", "singular", "failed",
                                            "no such", "unknown", "undefined", "can't", "cannot"))
