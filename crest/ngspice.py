# libngspice session

import ctypes
import math
import re
from pathlib import Path

LIBRARY = "/usr/local/lib/libngspice.so"
ERROR_LINE = re.compile(r"error|abort|interrupt|cannot recover", re.IGNORECASE)
TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
COLD_START = re.compile(r"Starting dynamic gmin stepping|Starting source stepping|Starting true gmin stepping", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One shared ngspice in this process, driven command by command.

    The library keeps global state, so it is initialised once per process and
    every Ngspice object talks to the same simulator. Its output goes to a log
    file and never to stdout, where lines such as "TEMP = 27" would be taken
    for figures.
    """

    library = None
    callbacks = None
    active = None
    stopped = False

    def __init__(self, log_path, library=LIBRARY):
        self.log = open(log_path, "w")
        self.lines = []
        self.temperature = None
        self.loaded = False
        self.analyses = 0
        self.cold_starts = 0
        Ngspice.active = self
        if Ngspice.library is None:
            Ngspice.library = self.open_library(library)

    @staticmethod
    def open_library(path):
        if not Path(path).exists():
            raise SimulationError(f"ngspice library {path} not found")
        spice = ctypes.CDLL(path)
        spice.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p,
                                       ctypes.c_void_p, BACKGROUND, ctypes.c_void_p]
        spice.ngSpice_Command.argtypes = [ctypes.c_char_p]
        spice.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        spice.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # Keep the callbacks referenced for the life of the process
        Ngspice.callbacks = (SEND_CHAR(Ngspice.on_text), SEND_STAT(Ngspice.on_status),
                             CONTROLLED_EXIT(Ngspice.on_exit), BACKGROUND(Ngspice.on_background))
        spice.ngSpice_Init(Ngspice.callbacks[0], Ngspice.callbacks[1], Ngspice.callbacks[2],
                           None, None, Ngspice.callbacks[3], None)
        return spice

    @staticmethod
    def on_text(text, ident, user):
        session = Ngspice.active
        if session is not None:
            line = text.decode(errors="replace")
            session.lines.append(line)
            session.log.write(line + "\n")
        return 0

    @staticmethod
    def on_status(text, ident, user):
        return 0

    @staticmethod
    def on_exit(status, unload, quit, ident, user):
        Ngspice.stopped = True
        session = Ngspice.active
        if session is not None:
            session.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    @staticmethod
    def on_background(running, ident, user):
        return 0

    def command(self, text):
        if Ngspice.stopped:
            raise SimulationError(f"ngspice has stopped, cannot run '{text}'")
        self.log.write(f"> {text}\n")
        first = len(self.lines)
        Ngspice.library.ngSpice_Command(text.encode())
        self.log.flush()
        output = self.lines[first:]
        errors = [line for line in output
                  if line.startswith("stderr") and ERROR_LINE.search(line)]
        if errors or Ngspice.stopped:
            detail = "; ".join(line.removeprefix("stderr ").strip() for line in errors[:4])
            raise SimulationError(f"'{text}' failed: {detail or 'ngspice stopped'}")
        return output

    def load(self, deck):
        if not Path(deck).is_file():
            raise SimulationError(f"deck {deck} not found")
        self.command("set num_threads=1")
        output = self.command(f"source {deck}")
        if not any(line.startswith("stdout Circuit:") for line in output):
            raise SimulationError(f"ngspice loaded no circuit from {deck}")
        self.loaded = True

    def alter(self, device, value):
        self.command(f"alter {device} {value:.6g}")

    def set_temperature(self, celsius):
        # option temp is applied to every device at the next analysis, and the
        # netlist is not parsed again, so the mismatch draw stays as it is
        self.command(f"option temp={celsius:g}")
        self.temperature = celsius

    def check_temperature(self, output, analysis):
        reported = [float(match.group(1)) for line in output
                    for match in [TEMP_LINE.search(line)] if match]
        if not reported:
            raise SimulationError(f"{analysis} reported no temperature")
        if self.temperature is not None and abs(reported[-1] - self.temperature) > 1e-6:
            raise SimulationError(f"{analysis} ran at {reported[-1]:g} C, not {self.temperature:g} C")

    def run(self, analysis):
        if not self.loaded:
            raise SimulationError("no circuit loaded")

        # Drop old plots so that a failed analysis can't leave a stale vector behind
        self.command("destroy all")
        output = self.command(analysis)
        self.check_temperature(output, analysis.split()[0])
        self.analyses += 1
        self.cold_starts += sum(1 for line in output if COLD_START.search(line))
        return output

    def op(self, vector):
        """Run one operating point and return the real value of vector."""
        self.run("op")
        values = self.vector(vector)
        if len(values) != 1:
            raise SimulationError(f"vector {vector} holds {len(values)} real values, not 1")
        return values[0]

    def dc(self, source, start, stop, step):
        """Run one DC sweep of a source; read its points with vector()."""
        return self.run(f"dc {source} {start:g} {stop:g} {step:g}")

    def save(self, vectors, width=800):
        # ngspice drops what lies past about 2,000 characters of a command, so the save list
        # goes in short lines, each of which adds to it
        line = []
        for vector in vectors:
            if line and len(" ".join(line + [vector])) > width:
                self.command("save " + " ".join(line))
                line = []
            line.append(vector)
        if line:
            self.command("save " + " ".join(line))

    def vector(self, name):
        info = Ngspice.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        data = info.contents
        if data.v_length < 1 or not data.v_realdata:
            raise SimulationError(f"vector {name} holds no real values")
        values = [data.v_realdata[k] for k in range(data.v_length)]
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"vector {name} is not finite")
        return values

    def close(self):
        if Ngspice.active is self:
            Ngspice.active = None
        self.log.close()
