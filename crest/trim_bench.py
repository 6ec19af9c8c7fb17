# Trim bench

import json
import math
import os
import re
import sys
import time
from pathlib import Path

from crest import model, stress, trim
from crest.ngspice import Ngspice, SimulationError

TOP_CELL = "cells/crest.spice"
PINS = "benches/pins.inc"

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VIN = 1.65
INPUTS = (1.0, 1.65, 2.3)
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40.0, 27.0, 125.0)

# Half the test current drawn out of a fold node, about a third of an LSB
INJECTION = 20e-9

# A sweep point must read as its operating point does
SWEEP_TOLERANCE = 10e-6

NOISE_FREQUENCIES = (1e3, 1e4, 1e5)

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VLOGIC")

LOOP = "xdut.xloop"
CORE = "xdut.xloop.xcore"
STAGE2 = "xdut.xloop.xs2"
NODES = {"fl": f"{CORE}.fl", "fr": f"{CORE}.fr", "yl": f"{CORE}.yl", "yr": f"{CORE}.yr",
         "mt": f"{CORE}.mt", "ml": f"{CORE}.ml", "sl": f"{CORE}.sl", "sr": f"{CORE}.sr",
         "o1": f"{LOOP}.o1", "da": f"{CORE}.da", "db": f"{CORE}.db", "s": f"{CORE}.s",
         "vmid": f"{LOOP}.vmid", "out": "out", "in": "in"}
QUANTITIES = ("gm", "gds", "gmbs", "id", "vth", "vds", "vdsat")
SIDES = (("none", 0.0, 0.0), ("left", INJECTION, 0.0), ("right", 0.0, INJECTION))
RECORD_FIELDS = ("corner", "seed", "code", "injection", "temperatures", "inputs", "supplies",
                 "devices", "points")
POINT_FIELDS = ("temperature", "code", "vin", "vdd", "out", "out_left", "out_right", "nodes", "op",
                "bits", "bleed")
DEVICE_FIELDS = ("name", "delvto", "w", "l")


class BenchError(RuntimeError):
    pass


def code_bits(code):
    if not trim.CODE_MIN <= code <= trim.CODE_MAX:
        raise BenchError(f"code {code} is outside {trim.CODE_MIN} to {trim.CODE_MAX}")
    pattern = code & 0x3F
    return [(pattern >> bit) & 1 for bit in range(trim.BITS)]


# Sweep order

def sweep_points():
    """Points of one sweep, in the order the index visits them.

    Input and supply are snake-ordered and the test currents stepped at each grid point, so
    that every step is small and only the first point starts from scratch.
    """
    points = []
    for row, vdd in enumerate(SUPPLIES):
        for column, vin in enumerate(INPUTS if row % 2 == 0 else INPUTS[::-1]):
            # Solve the first point after a supply step twice and read the second, because the
            # first lands up to 2 uV off its operating point at 125 C
            if row > 0 and column == 0:
                points.append({"vin": vin, "vdd": vdd, "side": "settle", "left": 0.0, "right": 0.0})
            for side, left, right in SIDES:
                points.append({"vin": vin, "vdd": vdd, "side": side, "left": left, "right": right})
    return points


def trim_index(points):
    for index, point in enumerate(points):
        if (point["vin"], point["vdd"], point["side"]) == (TRIM_VIN, TRIM_VDD, "none"):
            return index
    raise BenchError("the sweep holds no trim point")


def pwl(values):
    return ", ".join(f"{index}, {value:.12g}" for index, value in enumerate(values))


def write_deck(path, values, points, noise=False):
    supply = pwl(point["vdd"] for point in points)
    lines = [
        "* crest trim bench",
        f".include {values['SIGNOFF_HEADER']}",
        f".include {values['SIGNOFF_NETLIST']}",
        f".include {values['TOP']}",
        f".include {values['PINS']}",
        "",
        "* supply, input and fold test currents, all set by the sweep index, and vnoise as the",
        "* input of the noise runs",
        "vindex index 0 0",
        f"bsup vdd 0 v=pwl(v(index), {supply})",
        f"brefsup refsup 0 v=pwl(v(index), {supply})",
        f"bin drive 0 v=pwl(v(index), {pwl(point['vin'] for point in points)})",
        "vnoise vs drive 0",
        f"binjl {NODES['fl']} 0 i=pwl(v(index), {pwl(point['left'] for point in points)})",
        f"binjr {NODES['fr']} 0 i=pwl(v(index), {pwl(point['right'] for point in points)})",
        "",
        "xdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest",
        "",
    ]
    if noise:
        lines += ["* noise runs need the sparse solver", ".options sparse", ""]
    lines += [".control", "set num_threads=1", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_sweep(vectors, points, temperature, code):
    """Readings of one sweep, keyed by (vin, vdd), from its vectors.

    vectors maps each saved name to its values along the sweep; "index", "vs" and "vdd" say
    which point a row belongs to. Rows may come in any order, but every point must be there
    exactly once and at its own input and supply.
    """
    rows = len(vectors["index"])
    for name, column in vectors.items():
        if len(column) != rows:
            raise SimulationError(f"vector {name} holds {len(column)} points, not {rows}")
    found = {}
    for row in range(rows):
        index = vectors["index"][row]
        number = round(index)
        if abs(index - number) > 1e-6 or not 0 <= number < len(points):
            raise SimulationError(f"sweep point at index {index:g} is off the sweep")
        point = points[number]
        if abs(vectors["vs"][row] - point["vin"]) > 1e-6 or abs(vectors["vdd"][row] - point["vdd"]) > 1e-6:
            raise SimulationError(f"sweep point {number} ran at in {vectors['vs'][row]:g} V, "
                                  f"vdd {vectors['vdd'][row]:g} V, not {point['vin']:g} and {point['vdd']:g} V")
        if number in found:
            raise SimulationError(f"sweep point {number} was read twice")
        found[number] = row
    missing = [number for number in range(len(points)) if number not in found]
    if missing:
        raise SimulationError(f"{len(missing)} of {len(points)} sweep points missing, first at "
                              f"in {points[missing[0]]['vin']:g} V, vdd {points[missing[0]]['vdd']:g} V")

    readings = {}
    for number, point in enumerate(points):
        if point["side"] == "settle":
            continue
        key = (point["vin"], point["vdd"])
        reading = readings.setdefault(key, {"temperature": temperature, "code": code,
                                            "vin": point["vin"], "vdd": point["vdd"]})
        values = {name: column[found[number]] for name, column in vectors.items()}
        if point["side"] == "none":
            reading["values"] = values
            reading["out"] = values["out"]
        else:
            reading[f"out_{point['side']}"] = values["out"]
    return readings


# Devices of the core and the second stage, found by their nets

def find_devices(devices):
    core = {name: f"{CORE}.{name}" for name in ("da", "db", "s", "t", "fl", "fr", "yl", "yr", "mt",
                                                "ml", "sl", "sr")}
    rules = {
        "pair_in": lambda g, ends: g == "in" and ends == {core["da"], core["s"]},
        "pair_out": lambda g, ends: g == "out" and ends == {core["db"], core["s"]},
        "cascode_in": lambda g, ends: core["da"] in ends and core["s"] not in ends,
        "cascode_out": lambda g, ends: core["db"] in ends and core["s"] not in ends,
        "fold_left": lambda g, ends: g == f"{LOOP}.vbp" and ends == {core["fl"], "vdd"},
        "fold_right": lambda g, ends: g == f"{LOOP}.vbp" and ends == {core["fr"], "vdd"},
        "fold_cascode_left": lambda g, ends: ends == {core["fl"], core["yl"]},
        "fold_cascode_right": lambda g, ends: ends == {core["fr"], core["yr"]},
        "fold_cascode2_left": lambda g, ends: ends == {core["yl"], core["mt"]},
        "fold_cascode2_right": lambda g, ends: ends == {core["yr"], f"{LOOP}.o1"},
        "mirror_left": lambda g, ends: g == core["ml"] and ends == {core["sl"], "0"},
        "mirror_right": lambda g, ends: g == core["ml"] and ends == {core["sr"], "0"},
        "mirror_cascode_left": lambda g, ends: g == core["mt"] and core["sl"] in ends,
        "mirror_cascode_right": lambda g, ends: g == core["mt"] and core["sr"] in ends,
        "pullup_left": lambda g, ends: g == f"{LOOP}.vmid" and ends == {core["fl"], "vdd"},
        "pullup_right": lambda g, ends: g == f"{LOOP}.vmid" and ends == {core["fr"], "vdd"},
        "tail": lambda g, ends: ends == {core["t"], "0"},
        "dac_cascode_left": lambda g, ends: g == f"{LOOP}.vcn2" and core["fl"] in ends,
        "dac_cascode_right": lambda g, ends: g == f"{LOOP}.vcn2" and core["fr"] in ends,
    }
    for bit in range(trim.BITS):
        rules[f"switch_{bit}"] = (lambda b: lambda g, ends: g in (f"{LOOP}.sel{b}", f"{LOOP}.selb{b}"))(bit)

    # the second stage's signal path, by its nets, so that extracted fingers fall in too
    s2 = {name: f"{STAGE2}.{name}" for name in ("cs", "x")}
    stage2 = {
        "stage2_mcs": lambda g, ends: g == f"{LOOP}.o1" and ends == {s2["cs"], "0"},
        "stage2_mcn": lambda g, ends: g == f"{LOOP}.vcn3" and ends == {s2["cs"], "out"},
        "stage2_mps": lambda g, ends: g == f"{LOOP}.vbp" and ends == {s2["x"], "vdd"},
        "stage2_mpc": lambda g, ends: g == f"{LOOP}.vcp3" and ends == {s2["x"], "out"},
    }

    groups = {name: [] for name in (*rules, *stage2)}
    for device in devices:
        drain, gate, source, _ = device.nodes
        ends = {drain, source}
        if device.name.startswith(f"{STAGE2}."):
            block = stage2
        elif device.name.startswith(f"{CORE}.") and drain != source:
            block = rules
        else:
            continue
        matched = [name for name, rule in block.items() if rule(gate, ends)]
        if len(matched) > 1:
            raise BenchError(f"device {device.name} fits the groups {', '.join(matched)}")
        if matched:
            groups[matched[0]].append(device)

    for name, members in groups.items():
        if not members:
            raise BenchError(f"no {name} device found")
        members.sort(key=lambda device: device.name)
    for bit in range(trim.BITS):
        if len(groups[f"switch_{bit}"]) != 2:
            raise BenchError(f"bit {bit} has {len(groups[f'switch_{bit}'])} switch devices, not 2")
    return groups


def find_bleeds(core):
    """Current probes of the poly resistors on fl and fr, with the sign that makes a current out
    of the fold node positive.

    core is the crest_core subcircuit. The extracted core splits a resistor into segments of
    sky130_fd_pr__res_high_po_0p35, which wraps the kit's resistor once more.
    """
    bleeds = {"left": [], "right": []}
    for words, origin in core.elements:
        if words[0][0] != "x":
            continue
        positional = stress.positional_words(words[1:], origin)
        cell = positional[-1]
        if not cell.startswith("sky130_fd_pr__res_high_po"):
            continue
        inner = ".rbody" if cell == "sky130_fd_pr__res_high_po" else ".x0.rbody"
        probe = f"@r.{CORE}.{words[0]}{inner}[i]"
        for side, net in (("left", "fl"), ("right", "fr")):
            if net in positional[:2]:
                bleeds[side].append((probe, 1.0 if positional[0] == net else -1.0))
    for side, probes in bleeds.items():
        if not probes:
            raise BenchError(f"no bleed resistor found on the {side} fold node")
    return bleeds


def core_devices(folder, values):
    # Give the netlist reader the cells and the top cell inline, with the bench's own instance
    listing = folder / "devices.sp"
    parts = [Path(values[name]).read_text() for name in ("SIGNOFF_NETLIST", "TOP")]
    listing.write_text("* crest trim bench devices\n" + "\n".join(parts)
                       + "\nxdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest\n.end\n")
    netlist = stress.parse_netlist(listing)
    if "crest_core" not in netlist.subckts:
        raise BenchError("the netlist holds no crest_core")
    devices, _ = stress.flatten(netlist)
    return find_devices(devices), find_bleeds(netlist.subckts["crest_core"])


def parameter(device, name):
    inner = "msky130_fd_pr__pfet_01v8" if "pfet" in device.cell else "msky130_fd_pr__nfet_01v8"
    return f"@m.{device.name}.{inner}[{name}]"


def node_vector(net):
    return f"v({net})"


# Record

def point_record(reading, groups, bleeds):
    values = reading["values"]
    op = {name: {quantity: [values[parameter(device, quantity)] for device in members]
                 for quantity in QUANTITIES}
          for name, members in groups.items()}
    bits = [sum(abs(current) for current in op[f"switch_{bit}"]["id"]) for bit in range(trim.BITS)]
    return {"temperature": reading["temperature"], "code": reading["code"],
            "vin": reading["vin"], "vdd": reading["vdd"], "out": reading["out"],
            "out_left": reading["out_left"], "out_right": reading["out_right"],
            "nodes": {name: values[node_vector(net)] for name, net in NODES.items()},
            "op": op, "bits": bits,
            "bleed": {side: sum(sign * values[probe] for probe, sign in probes)
                      for side, probes in bleeds.items()}}


def check_record(record):
    """Fail on a record that lacks a field that the model reads, or holds a bad number."""
    def number(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"record {what} is not a finite number: {value!r}")

    missing = [name for name in RECORD_FIELDS if name not in record]
    if missing:
        raise BenchError(f"record has no {', '.join(missing)}")
    groups = record["devices"]
    if not groups:
        raise BenchError("record has no devices")
    for name, members in groups.items():
        for device in members:
            missing = [field for field in DEVICE_FIELDS if field not in device]
            if missing:
                raise BenchError(f"record device of {name} lacks {', '.join(missing)}")
            for field in DEVICE_FIELDS[1:]:
                number(device[field], f"{field} of {device['name']}")
    wanted = {(t, c, v, d) for t in record["temperatures"] for c in {0, record["code"]}
              for v in record["inputs"] for d in record["supplies"]}
    seen = set()
    for point in record["points"]:
        missing = [name for name in POINT_FIELDS if name not in point]
        if missing:
            raise BenchError(f"record point lacks {', '.join(missing)}")
        key = (point["temperature"], point["code"], point["vin"], point["vdd"])
        if key in seen:
            raise BenchError(f"record holds the point {key} twice")
        for name in ("out", "out_left", "out_right"):
            number(point[name], f"{name} at {key}")
        for net in NODES:
            if net not in point["nodes"]:
                raise BenchError(f"record point {key} has no node {net}")
            number(point["nodes"][net], f"node {net} at {key}")
        for name, members in groups.items():
            table = point["op"].get(name)
            if table is None:
                raise BenchError(f"record point {key} has no op of {name}")
            for quantity in QUANTITIES:
                column = table.get(quantity)
                if column is None or len(column) != len(members):
                    raise BenchError(f"record point {key}: {name} {quantity} does not match its devices")
                for value in column:
                    number(value, f"{name} {quantity} at {key}")
        if len(point["bits"]) != trim.BITS:
            raise BenchError(f"record point {key} holds {len(point['bits'])} bit currents")
        for value in point["bits"]:
            number(value, f"bit current at {key}")
        for side in ("left", "right"):
            number(point["bleed"].get(side), f"{side} bleed at {key}")
        seen.add(key)
    if seen != wanted:
        raise BenchError(f"record holds {len(seen)} of its {len(wanted)} points")
    return record


# Session

class Bench:
    def __init__(self, spice, vlogic, points, groups, bleeds):
        self.spice = spice
        self.vlogic = vlogic
        self.points = points
        self.groups = groups
        self.bleeds = bleeds
        self.code = None
        self.times = []

    def set_code(self, code):
        for bit, level in enumerate(code_bits(code)):
            self.spice.alter(f"vt{bit}", self.vlogic if level else 0.0)
        self.code = code

    def read_code(self, code, stage="trim"):
        self.set_code(code)
        self.spice.alter("vindex", trim_index(self.points))
        start = time.perf_counter()
        out = self.spice.op("v(out)")
        self.times.append(time.perf_counter() - start)
        print(f"{stage} code {code:+d}: error {1e3 * (out - TRIM_VIN):+.4f} mV", flush=True)
        return out

    def vectors(self):
        names = {"index": "v(index)", "vs": "v(vs)", "vdd": "v(vdd)", "out": "v(out)"}
        names.update({node_vector(net): node_vector(net) for net in NODES.values()})
        for members in self.groups.values():
            for device in members:
                for quantity in QUANTITIES + ("delvto", "w", "l"):
                    names[parameter(device, quantity)] = parameter(device, quantity)
        for probes in self.bleeds.values():
            for probe, _ in probes:
                names[probe] = probe
        return names

    def sweep(self, temperature, code):
        self.spice.set_temperature(temperature)
        self.set_code(code)
        start = time.perf_counter()
        self.spice.dc("vindex", 0, len(self.points) - 1, 1)
        self.times.append(time.perf_counter() - start)
        vectors = {key: self.spice.vector(name) for key, name in self.vectors().items()}
        readings = read_sweep(vectors, self.points, temperature, code)
        for (vin, vdd), reading in readings.items():
            print(f"{temperature:g} C, code {code:+d}, vdd {vdd:.2f} V, in {vin:.2f} V: "
                  f"error {1e3 * (reading['out'] - vin):+.4f} mV", flush=True)
        return readings

    def devices(self, readings):
        # W and L come back in metres
        values = next(iter(readings.values()))["values"]
        return {name: [{"name": device.name, "delvto": values[parameter(device, "delvto")],
                        "w": 1e6 * values[parameter(device, "w")], "l": 1e6 * values[parameter(device, "l")]}
                       for device in members]
                for name, members in self.groups.items()}

    def noise(self, code):
        spice = self.spice
        spice.set_temperature(TRIM_TEMP)
        self.set_code(code)
        spice.alter("vindex", trim_index(self.points))

        # Drop the sweep's save list, which would leave the noise plot without its spectra
        spice.command("delete all")
        spice.command("alter @vnoise[acmag] = 1")
        spice.command("alter @rin[noisy] = 0")
        densities = {}
        for frequency in NOISE_FREQUENCIES:
            spice.run(f"noise v(out) vnoise lin 1 {frequency:g} {frequency:g}")
            spice.command("setplot noise1")
            values = spice.vector("inoise_spectrum")
            if len(values) != 1:
                raise SimulationError(f"noise at {frequency:g} Hz gave {len(values)} values")
            densities[f"{frequency:g}"] = values[0]
            print(f"input noise at {frequency:g} Hz: {1e9 * values[0]:.2f} nV/rtHz", flush=True)
        return densities


# Model against transistors

def compare(record):
    params = model.Parameters.from_record(record)
    measured, predicted = {}, {}
    for code in sorted({0, record["code"]}):
        measured[code], predicted[code] = {}, {}
        for point in record["points"]:
            if point["code"] != code:
                continue
            label = f"code {code:+d}, {point['temperature']:g} C, vdd {point['vdd']:.2f} V, in {point['vin']:.2f} V"
            measured[code][label] = point["out"] - point["vin"]
            predicted[code][label] = model.error(params, code, point["vin"], point["vdd"], point["temperature"])
            print(f"{label}: transistors {1e3 * measured[code][label]:+.4f} mV, "
                  f"model {1e3 * predicted[code][label]:+.4f} mV", flush=True)
    worst = {}
    for code in measured:
        label, difference = model.largest_difference(predicted[code], measured[code])
        print(f"largest model - transistors at code {code:+d}: {1e3 * difference:+.4f} mV at {label}", flush=True)
        worst[code] = abs(difference)
    terms = model.offset_terms(params)
    print("offset at code 0 by group: " + ", ".join(f"{name} {1e3 * value:+.4f} mV"
                                                    for name, value in terms.items()), flush=True)
    return worst[0], worst[record["code"]]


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
    # pins are driven and loaded as in the decks
    for name, path in (("TOP", TOP_CELL), ("PINS", PINS)):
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
    noise = os.environ.get("CREST_MODEL_NOISE") == "1"
    points = sweep_points()
    write_deck(deck, values, points, noise)
    print(f"trim bench: corner {values['SIGNOFF_CORNER']} ({values['SIGNOFF_VDD']:g} V, "
          f"{values['SIGNOFF_TEMP']:g} C), seed {values['SIGNOFF_SEED']}, deck {deck}", flush=True)
    groups, bleeds = core_devices(folder, values)
    print("devices: " + ", ".join(f"{len(members)} {name}" for name, members in groups.items()), flush=True)
    print("bleeds: " + ", ".join(f"{side} {len(probes)} segment" for side, probes in bleeds.items()), flush=True)

    spice = start_session(folder, deck)
    try:
        bench = Bench(spice, values["SIGNOFF_VLOGIC"], points, groups, bleeds)
        spice.save(dict.fromkeys(bench.vectors().values()))

        # Trim at 27 C, 3.3 V, 1.65 V
        spice.set_temperature(TRIM_TEMP)
        print(f"trim search at {TRIM_TEMP:g} C, vdd {TRIM_VDD} V, in {TRIM_VIN} V", flush=True)
        result = trim.search(bench.read_code, TRIM_VIN)
        first = {reading.code: reading for reading in result.readings}
        print(f"trimmed to code {result.code:+d}, error {1e3 * result.error:+.4f} mV "
              f"after {len(result.readings)} readings", flush=True)

        # Sweep the grid at the chosen code, then at code 0 with 27 C last, so that its trim
        # point also shows that the conditions of the search came back
        order = [(TRIM_TEMP, result.code), (TEMPERATURES[0], result.code), (TEMPERATURES[-1], result.code)]
        order = [step for step in order if result.code != 0]
        order += [(TEMPERATURES[0], 0), (TEMPERATURES[-1], 0), (TRIM_TEMP, 0)]
        readings = {}
        for temperature, code in order:
            readings[(temperature, code)] = bench.sweep(temperature, code)
        for code in {0, result.code}:
            again = readings[(TRIM_TEMP, code)][(TRIM_VIN, TRIM_VDD)]["out"]
            if abs(again - first[code].out) > SWEEP_TOLERANCE:
                raise SimulationError(f"code {code:+d} reads {1e3 * (again - TRIM_VIN):+.4f} mV in the sweep "
                                      f"but {1e3 * first[code].error:+.4f} mV in the search")

        supply_grid, temp_grid = [], []
        for temperature in TEMPERATURES:
            for (vin, vdd), reading in readings[(temperature, result.code)].items():
                label = f"{temperature:g} C, vdd {vdd:.2f} V, in {vin:.2f} V"
                temp_grid.append((label, reading["out"], vin))
                if temperature == TRIM_TEMP:
                    supply_grid.append((label, reading["out"], vin))
        supply_label, supply_error = trim.worst(supply_grid)
        temp_label, temp_error = trim.worst(temp_grid)
        print(f"worst over supply: {1e3 * supply_error:+.4f} mV at {supply_label}", flush=True)
        print(f"worst over temperature: {1e3 * temp_error:+.4f} mV at {temp_label}", flush=True)

        record = {"corner": values["SIGNOFF_CORNER"], "seed": values["SIGNOFF_SEED"], "code": result.code,
                  "injection": INJECTION, "temperatures": list(TEMPERATURES), "inputs": list(INPUTS),
                  "supplies": list(SUPPLIES),
                  "devices": bench.devices(readings[(TRIM_TEMP, 0)]),
                  "points": [point_record(reading, groups, bleeds)
                             for (temperature, code) in sorted(readings)
                             for reading in readings[(temperature, code)].values()]}

        # Noise runs only for the records, since they need the slower sparse solver
        if noise:
            record["noise"] = bench.noise(result.code)
        print(f"{spice.analyses} analyses, {spice.cold_starts} started from scratch, "
              f"{sum(bench.times):.1f} s in all", flush=True)
    finally:
        spice.close()

    check_record(record)
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    code0, chosen = compare(record)

    return {
        "offset_supply_mv": 1e3 * abs(supply_error),
        "offset_temp_mv": 1e3 * abs(temp_error),
        "trim_code": result.code,
        "untrimmed_mv": 1e3 * first[0].error,
        "model_error_mv": 1e3 * max(code0, chosen),
        "code0_mv": 1e3 * code0,
        "chosen_code_mv": 1e3 * chosen,
    }


def main():
    try:
        figures = run(settings())
    except (BenchError, SimulationError, trim.ReadingError, model.ModelError, stress.StressError) as problem:
        print(f"trim bench failed: {problem}", file=sys.stderr, flush=True)
        return 1

    print(f"offset_supply_mv = {figures['offset_supply_mv']:.4f}")
    print(f"offset_temp_mv = {figures['offset_temp_mv']:.4f}")
    print(f"trim_code = {figures['trim_code']}")
    print(f"untrimmed_mv = {figures['untrimmed_mv']:.4f}")
    print(f"model_error_mv = {figures['model_error_mv']:.4f}")
    print(f"code0_mv = {figures['code0_mv']:.4f}")
    print(f"chosen_code_mv = {figures['chosen_code_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
