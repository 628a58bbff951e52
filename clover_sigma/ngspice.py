import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

from .errors import CharacterisationError


class SimulationError(CharacterisationError):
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
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines of ngspice's own output that make a result worthless
_FATAL = re.compile(r"^\s*(stderr\s+)?((error|fatal)\b(?!\s*=)|.*simulation\(s\) aborted|.*timestep too small"
                    r"|.*could not find a valid modelname|.*unknown subckt|.*undefined parameter|.*unable to open"
                    r"|.*too (few|many) parameters for subcircuit|.*singular matrix|.*doAnalyses: )", re.I)


def library_path():
    named = os.environ.get("NGSPICE_LIBRARY")
    if named:
        return named
    for candidate in ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if Path(candidate).exists():
            return candidate
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError("libngspice is not installed (set NGSPICE_LIBRARY to its path)")
    return found


class NgSpice:
    """One libngspice per process; it keeps global state, so a worker holds exactly one."""

    _loaded = None

    def __init__(self, folder):
        if NgSpice._loaded is not None:
            raise SimulationError("libngspice is already loaded in this process")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = []
        self.exited = False
        # ngspice reads .spiceinit from the current folder and the user's, so neither is left to chance
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        os.chdir(self.folder)
        self.library = ctypes.CDLL(library_path())
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _DATA(lambda *_: 0), _INIT_DATA(lambda *_: 0), _RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        NgSpice._loaded = self
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self.command(line)

    def _print(self, text, _ident, _user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.log.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.library.ngSpice_Command(text.encode())
        if self.exited:
            raise SimulationError(f"ngspice stopped on '{text}'")

    def take_log(self):
        text, self.log = "\n".join(self.log), []
        return text

    @staticmethod
    def fatal_lines(text):
        return [line.strip() for line in text.split("\n") if _FATAL.match(line.replace("stdout ", "", 1))]

    def load(self, deck_text, where):
        self.take_log()
        lines = [line.encode() for line in deck_text.split("\n")] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        status = self.library.ngSpice_Circ(array)
        log = self.take_log()
        bad = self.fatal_lines(log)
        if status or bad or self.exited:
            raise SimulationError(f"{where}: the deck did not load: {'; '.join(bad[:3]) or log[-300:]}")

    def run(self, command, where):
        self.take_log()
        self.command(command)
        log = self.take_log()
        bad = self.fatal_lines(log)
        if bad:
            raise SimulationError(f"{where}: '{command}' failed: {'; '.join(bad[:3])}")
        return log

    def vector(self, name, where):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"{where}: ngspice has no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def free(self):
        """Remove the circuit and every plot, so the next deck starts from nothing."""
        self.command("destroy all")
        self.command("remcirc")
        self.take_log()


def resident_megabytes():
    with open("/proc/self/status") as status:
        for line in status:
            if line.startswith("VmRSS:"):
                return int(line.split()[1]) / 1024
    return float("nan")
