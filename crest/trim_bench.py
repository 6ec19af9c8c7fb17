# Trim bench

import ctypes
import math
import os
import re
import sys
import time
from pathlib import Path

from crest import trim

LIBRARY = "/usr/local/lib/libngspice.so"
TOP_CELL = "cells/crest.spice"
HARNESS = "benches/harness.inc"

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VIN = 1.65
INPUTS = (1.0, 1.65, 2.3)
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40.0, 27.0, 125.0)

# Untrimmed code 0 read again at the end must match its first reading
RESTORE_TOLERANCE = 50e-6

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VLOGIC")

ERROR_LINE = re.compile(r"error|abort|interrupt|cannot recover", re.IGNORECASE)
TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class SimulationError(RuntimeError):
    pass


class BenchError(RuntimeError):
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

    def op(self, vector):
        """Run one operating point and return the real value of vector."""
        if not self.loaded:
            raise SimulationError("no circuit loaded")

        # Drop old plots so that a failed op can't leave a stale vector behind
        self.command("destroy all")
        output = self.command("op")

        # Confirm the temperature that ngspice reports for this op
        reported = [float(match.group(1)) for line in output
                    for match in [TEMP_LINE.search(line)] if match]
        if not reported:
            raise SimulationError("op reported no temperature")
        if self.temperature is not None and abs(reported[-1] - self.temperature) > 1e-6:
            raise SimulationError(f"op ran at {reported[-1]:g} C, not {self.temperature:g} C")

        info = Ngspice.library.ngGet_Vec_Info(vector.encode())
        if not info:
            raise SimulationError(f"op gave no vector {vector}")
        data = info.contents
        if data.v_length != 1 or not data.v_realdata:
            raise SimulationError(f"vector {vector} holds {data.v_length} real values, not 1")
        value = data.v_realdata[0]
        if not math.isfinite(value):
            raise SimulationError(f"vector {vector} is {value}")
        return value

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

    def sweep(self, inputs, supplies):
        """Output at every input and supply, from one DC sweep of vin inside vsup.

        Each point starts from the one before, so only the first needs gmin stepping.
        """
        if not self.loaded:
            raise SimulationError("no circuit loaded")
        self.command("destroy all")
        output = self.command(f"dc vin {inputs[0]:g} {inputs[-1]:g} {inputs[1] - inputs[0]:g} "
                              f"vsup {supplies[0]:g} {supplies[-1]:g} {supplies[1] - supplies[0]:g}")
        reported = [float(match.group(1)) for line in output
                    for match in [TEMP_LINE.search(line)] if match]
        if self.temperature is not None and (not reported or abs(reported[-1] - self.temperature) > 1e-6):
            raise SimulationError(f"dc sweep did not run at {self.temperature:g} C")
        outs, levels, rails = self.vector("v(out)"), self.vector("v(vs)"), self.vector("v(vdd)")
        readings = {}
        for out, level, rail in zip(outs, levels, rails):
            key = (min(inputs, key=lambda v: abs(v - level)), min(supplies, key=lambda v: abs(v - rail)))
            if abs(key[0] - level) > 1e-6 or abs(key[1] - rail) > 1e-6:
                raise SimulationError(f"dc sweep point at in {level:g} V, vdd {rail:g} V is off the grid")
            readings[key] = out
        if len(outs) != len(inputs) * len(supplies) or len(readings) != len(outs):
            raise SimulationError(f"dc sweep gave {len(outs)} points, not {len(inputs) * len(supplies)}")
        return readings

    def close(self):
        if Ngspice.active is self:
            Ngspice.active = None
        self.log.close()


def code_bits(code):
    if not trim.CODE_MIN <= code <= trim.CODE_MAX:
        raise BenchError(f"code {code} is outside {trim.CODE_MIN} to {trim.CODE_MAX}")
    pattern = code & 0x3F
    return [(pattern >> bit) & 1 for bit in range(trim.BITS)]


def write_deck(path, header, netlist, top, harness, title="crest trim bench", extra=()):
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {harness}",
        "",
        "xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest",
        "",
        *extra,
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


class Bench:
    def __init__(self, spice, vlogic):
        self.spice = spice
        self.vlogic = vlogic
        self.code = None
        self.times = []

    def set_code(self, code):
        for bit, level in enumerate(code_bits(code)):
            self.spice.alter(f"vt{bit}", self.vlogic if level else 0.0)
        self.code = code

    def read(self, vin, vdd):
        self.spice.alter("vin", vin)
        self.spice.alter("vsup", vdd)
        start = time.perf_counter()
        out = self.spice.op("v(out)")
        self.times.append(time.perf_counter() - start)
        return out

    def read_code(self, code, stage="trim"):
        self.set_code(code)
        out = self.read(TRIM_VIN, TRIM_VDD)
        print(f"{stage} code {code:+d}: error {1e3 * (out - TRIM_VIN):+.4f} mV", flush=True)
        return out

    def grid(self, temperature, supplies=SUPPLIES, inputs=INPUTS):
        self.spice.set_temperature(temperature)
        start = time.perf_counter()
        outputs = self.spice.sweep(inputs, supplies)
        self.times.append(time.perf_counter() - start)
        readings = []
        for vdd in supplies:
            for vin in inputs:
                out = outputs[(vin, vdd)]
                label = f"{temperature:g} C, vdd {vdd:.2f} V, in {vin:.2f} V"
                print(f"{label}: error {1e3 * (out - vin):+.4f} mV", flush=True)
                readings.append((label, out, vin))
        return readings


def settings():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    values = {name: os.environ[name] for name in ENVIRONMENT}

    # A run without mismatch has no seed
    values["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED") or "none"
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VLOGIC"):
        try:
            number = float(values[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {values[name]!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: {values[name]!r}")
        values[name] = number
    if values["SIGNOFF_VLOGIC"] <= 0:
        raise BenchError(f"SIGNOFF_VLOGIC must be positive, not {values['SIGNOFF_VLOGIC']:g}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(values[name]).resolve()
        if not path.is_file():
            raise BenchError(f"{name} file {path} not found")
        if re.search(r"\s", str(path)):
            raise BenchError(f"{name} path {path} contains white space, which ngspice can't include")
        values[name] = path
    values["SIGNOFF_DIR"] = Path(values["SIGNOFF_DIR"]).resolve()

    # The top cell only wires the listed blocks, so it is not in the sign-off netlist, and the
    # pins are driven by the same harness as the decks
    for name, path in (("TOP", TOP_CELL), ("HARNESS", HARNESS)):
        values[name] = Path(path).resolve()
        if not values[name].is_file():
            raise BenchError(f"{path} not found")
    return values


def start_session(folder, deck):
    """Load the sample once for every reading, from inside its run folder.

    ngspice drops its model check reports in the working folder, so the run folder is made current.
    """
    os.chdir(folder)
    spice = Ngspice(folder / "ngspice.log")
    try:
        start = time.perf_counter()
        spice.load(deck)
    except SimulationError:
        spice.close()
        raise
    print(f"loaded in {time.perf_counter() - start:.1f} s", flush=True)
    return spice


def run(values):
    folder = values["SIGNOFF_DIR"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "trim.sp"
    write_deck(deck, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["TOP"],
               values["HARNESS"])
    print(f"trim bench: corner {values['SIGNOFF_CORNER']} ({values['SIGNOFF_VDD']:g} V, "
          f"{values['SIGNOFF_TEMP']:g} C), seed {values['SIGNOFF_SEED']}, deck {deck}", flush=True)

    spice = start_session(folder, deck)
    try:
        bench = Bench(spice, values["SIGNOFF_VLOGIC"])

        # Trim at 27 C, 3.3 V, 1.65 V
        spice.set_temperature(TRIM_TEMP)
        print(f"trim search at {TRIM_TEMP:g} C, vdd {TRIM_VDD} V, in {TRIM_VIN} V", flush=True)
        result = trim.search(bench.read_code, TRIM_VIN)
        first = {reading.code: reading for reading in result.readings}
        print(f"trimmed to code {result.code:+d}, error {1e3 * result.error:+.4f} mV "
              f"after {len(result.readings)} readings", flush=True)

        # Sweep supply and input at 27 C, then temperature
        bench.set_code(result.code)
        supply_grid = bench.grid(TRIM_TEMP)
        temp_grid = list(supply_grid)
        for temperature in TEMPERATURES:
            if temperature != TRIM_TEMP:
                temp_grid += bench.grid(temperature)
        supply_label, supply_error = trim.worst(supply_grid)
        temp_label, temp_error = trim.worst(temp_grid)
        print(f"worst over supply: {1e3 * supply_error:+.4f} mV at {supply_label}", flush=True)
        print(f"worst over temperature: {1e3 * temp_error:+.4f} mV at {temp_label}", flush=True)

        # Restore 27 C and read code 0
        spice.set_temperature(TRIM_TEMP)
        untrimmed = bench.read_code(0, "untrimmed") - TRIM_VIN
        if abs(untrimmed - first[0].error) > RESTORE_TOLERANCE:
            raise SimulationError(
                f"code 0 reads {1e3 * untrimmed:+.4f} mV after the sweeps but "
                f"{1e3 * first[0].error:+.4f} mV before, so the conditions were not restored")
        print(f"{len(bench.times)} analyses, {1e3 * sum(bench.times) / len(bench.times):.1f} ms each",
              flush=True)
    finally:
        spice.close()

    return {
        "offset_supply_mv": 1e3 * abs(supply_error),
        "offset_temp_mv": 1e3 * abs(temp_error),
        "trim_code": result.code,
        "untrimmed_mv": 1e3 * untrimmed,
    }


def main():
    try:
        figures = run(settings())
    except (BenchError, SimulationError, trim.ReadingError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr, flush=True)
        return 1

    print(f"offset_supply_mv = {figures['offset_supply_mv']:.4f}")
    print(f"offset_temp_mv = {figures['offset_temp_mv']:.4f}")
    print(f"trim_code = {figures['trim_code']}")
    print(f"untrimmed_mv = {figures['untrimmed_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
