# Trim search and trim bench tests

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crest import stress, trim, trim_bench
from crest.ngspice import Ngspice, SimulationError
from crest.trim_bench import BenchError, code_bits

ROOT = Path(__file__).resolve().parents[1]

# Binary fractions keep out - in exact, so ties stay ties
LSB = 2.0 ** -11
VIN = 1.5


def device(offset_lsb, carries=None):
    """Return read(code) for err(code) = offset + LSB * (code + 0.5).

    carries maps a code to the extra step, in LSB, on entering it from below.
    """
    carries = carries or {}
    calls = []

    def read(code):
        assert trim.CODE_MIN <= code <= trim.CODE_MAX, f"code {code} read out of range"
        calls.append(code)
        extra = sum(step for boundary, step in carries.items() if code >= boundary)
        return VIN + LSB * (offset_lsb + code + 0.5 + extra)

    read.calls = calls
    return read


def best_code(read):
    errors = {code: read(code) - VIN for code in range(trim.CODE_MIN, trim.CODE_MAX + 1)}
    return min(errors, key=lambda code: (abs(errors[code]), abs(code)))


# Offset in LSB, carry steps, expected code
CASES = [
    (-0.5, None, 0),
    (0.0, None, 0),
    (-10.3, None, 10),
    (-10.7, None, 10),
    (-9.9, None, 9),
    (7.2, None, -8),
    (6.8, None, -7),
    (-5.0, None, 4),
    (5.0, None, -5),
    (-30.9, None, 30),
    (-30.4, None, 30),
    (-31.5, None, 31),
    (-40.0, None, 31),
    (31.4, None, -32),
    (30.6, None, -31),
    (40.0, None, -32),
    (-0.9, {0: 0.5}, 0),
    (-1.2, {0: 0.5}, 0),
    (-1.6, {0: 0.5}, 1),
    (0.2, {0: -0.5}, 0),
    (0.4, {0: -0.5}, -1),
    (-15.3, {16: 0.5, -16: -0.3}, 15),
    (14.9, {16: 0.5, -16: -0.3}, -15),
    (16.2, {16: 0.5, -16: -0.3}, -17),
]


@pytest.mark.parametrize("offset, carries, expected", CASES)
def test_search_lands_on_expected_code(offset, carries, expected):
    read = device(offset, carries)
    result = trim.search(read, VIN)
    print(f"offset {offset:+.1f} LSB: code {result.code:+d}, {len(result.readings)} readings")
    assert len(read.calls) == len(set(read.calls)) <= 8
    assert [reading.code for reading in result.readings] == read.calls
    assert result.code == expected
    assert result.code == best_code(device(offset, carries))
    assert result.error == device(offset, carries)(result.code) - VIN


def test_search_reads_code_zero_first_and_bits_msb_first():
    read = device(-10.3)
    trim.search(read, VIN)
    assert read.calls[:6] == [0, 16, 8, 12, 10, 9]


def test_reading_equal_to_input_drops_the_bit():
    read = device(-10.5)
    result = trim.search(read, VIN)
    assert read.calls == [0, 16, 8, 12, 10, 9]
    assert (result.code, result.error) == (10, 0.0)


def test_search_keeps_better_neighbour_on_either_side():
    below = trim.search(device(-10.7), VIN)
    above = trim.search(device(-10.3), VIN)
    assert (below.code, above.code) == (10, 10)
    assert below.error == pytest.approx(-0.2 * LSB, rel=1e-9)
    assert above.error == pytest.approx(0.2 * LSB, rel=1e-9)

    lower = trim.search(device(-9.6), VIN)
    upper = trim.search(device(-9.4), VIN)
    assert (lower.code, upper.code) == (9, 9)
    assert lower.error < 0 < upper.error


def test_tie_goes_to_smaller_magnitude_code():
    assert trim.search(device(0.0), VIN).code == 0
    assert trim.search(device(-5.0), VIN).code == 4
    assert trim.search(device(5.0), VIN).code == -5


def test_search_with_real_offset_and_lsb():
    offset = -4.2e-3
    lsb = 0.47e-3

    def read(code):
        return 1.65 + offset + lsb * (code + 0.5)

    result = trim.search(read, 1.65)
    assert result.code == 8
    assert result.error == pytest.approx(offset + lsb * 8.5, abs=1e-12)


@pytest.mark.parametrize("bad", [None, "1.65", float("nan"), float("inf"), True])
def test_garbled_reading_raises(bad):
    def read(code):
        return bad if code == 16 else VIN + LSB * (code - 9.8)

    with pytest.raises(trim.ReadingError):
        trim.search(read, VIN)


@pytest.mark.parametrize("bad", [None, "1.65", float("nan")])
def test_garbled_input_raises(bad):
    with pytest.raises(trim.ReadingError):
        trim.search(device(0.0), bad)


def test_worst_picks_largest_magnitude_in_any_order():
    readings = [("a", 1.6510, 1.65), ("b", 1.6480, 1.65), ("c", 1.6505, 1.65)]
    for order in (readings, readings[::-1]):
        label, error = trim.worst(order)
        assert label == "b"
        assert error == pytest.approx(-2e-3, abs=1e-12)

    readings = [("a", 0.9990, 1.0), ("b", 2.3030, 2.3), ("c", 1.6520, 1.65)]
    for order in (readings, readings[::-1]):
        label, error = trim.worst(order)
        assert label == "b"
        assert error == pytest.approx(3e-3, abs=1e-12)


@pytest.mark.parametrize("bad", [None, "x", float("nan")])
def test_worst_rejects_garbled_readings(bad):
    with pytest.raises(trim.ReadingError):
        trim.worst([("a", 1.651, 1.65), ("b", bad, 1.65)])
    with pytest.raises(trim.ReadingError):
        trim.worst([("a", 1.651, bad)])


def test_worst_of_nothing_raises():
    with pytest.raises(trim.ReadingError):
        trim.worst([])


def test_code_bits_are_twos_complement():
    assert code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert code_bits(-32) == [0, 0, 0, 0, 0, 1]
    assert code_bits(31) == [1, 1, 1, 1, 1, 0]
    assert code_bits(5) == [1, 0, 1, 0, 0, 0]
    for code in (-33, 32):
        with pytest.raises(Exception):
            code_bits(code)


# ngspice driver on a small kit circuit

def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library} not found"
    return library


def small_circuit(temperature):
    return f"""* driver test circuit
.lib {kit_library()} tt
.temp {temperature}
vref ref 0 1.0
rtop ref half 1k
rbottom half 0 3k
vpoly poly 0 1.8
xpoly poly mid 0 sky130_fd_pr__res_high_po w=0.35 l=10
rlow mid 0 10k
vbias bias 0 1.8
ibias bias diode 10u
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
vcontrol control 0 1.0
broot root 0 v=sqrt(v(control))
rroot root 0 1k
"""


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    deck = folder / "small.sp"
    deck.write_text(small_circuit(27) + ".end\n")
    start = os.getcwd()
    os.chdir(folder)
    session = Ngspice(folder / "ngspice.log")
    session.load(deck)
    session.set_temperature(27)
    yield session
    session.close()
    os.chdir(start)


def test_alter_changes_source(spice):
    assert spice.op("v(half)") == pytest.approx(0.75, abs=1e-9)
    spice.alter("vref", 2.0)
    assert spice.op("v(half)") == pytest.approx(1.5, abs=1e-9)
    spice.alter("vref", 1.0)
    assert spice.op("v(half)") == pytest.approx(0.75, abs=1e-9)


def test_temperature_change_takes_effect(spice, tmp_path):
    cold = (spice.op("v(mid)"), spice.op("v(diode)"))
    spice.set_temperature(125)
    hot = (spice.op("v(mid)"), spice.op("v(diode)"))
    spice.set_temperature(27)
    back = (spice.op("v(mid)"), spice.op("v(diode)"))
    print(f"poly divider {cold[0]:.6f} V at 27 C, {hot[0]:.6f} V at 125 C")
    print(f"diode {cold[1]:.6f} V at 27 C, {hot[1]:.6f} V at 125 C")

    assert abs(hot[0] - cold[0]) > 5e-3
    assert hot[1] < cold[1] - 5e-3
    assert back == pytest.approx(cold, abs=1e-12)

    # Compare with a separate ngspice that parses the deck at 125 C
    deck = tmp_path / "hot.sp"
    deck.write_text(small_circuit(125)
                    + ".control\nset num_threads=1\nop\nset numdgt=12\nprint v(mid) v(diode)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    fresh = {name: float(value) for name, value in
             re.findall(r"^v\((\w+)\) = (\S+)", run.stdout, re.MULTILINE)}
    assert fresh["mid"] == pytest.approx(hot[0], abs=1e-9)
    assert fresh["diode"] == pytest.approx(hot[1], abs=1e-9)


def test_failed_op_raises(spice):
    assert spice.op("v(root)") == pytest.approx(1.0, abs=1e-9)
    spice.alter("vcontrol", -1.0)
    with pytest.raises(SimulationError):
        spice.op("v(root)")
    spice.alter("vcontrol", 4.0)
    assert spice.op("v(root)") == pytest.approx(2.0, abs=1e-9)


def test_missing_vector_raises(spice):
    with pytest.raises(SimulationError):
        spice.op("v(nowhere)")


def test_unknown_source_raises(spice):
    with pytest.raises(SimulationError):
        spice.alter("vnowhere", 1.0)


# Sweep order and reading

def test_sweep_visits_every_point_once_in_small_steps():
    points = trim_bench.sweep_points()
    keys = [(point["vin"], point["vdd"], point["side"]) for point in points if point["side"] != "settle"]
    assert len(keys) == 27 and len(set(keys)) == 27
    assert [k for k, point in enumerate(points) if point["side"] == "settle"] == [9, 19]
    for k in (9, 19):
        assert (points[k]["vin"], points[k]["vdd"]) == (points[k + 1]["vin"], points[k + 1]["vdd"])
    assert points[trim_bench.trim_index(points)]["vin"] == 1.65
    for before, after in zip(points, points[1:]):
        steps = (abs(after["vin"] - before["vin"]) > 1e-9) + (abs(after["vdd"] - before["vdd"]) > 1e-9)
        assert steps <= 1
        assert abs(after["vin"] - before["vin"]) < 0.66 and abs(after["vdd"] - before["vdd"]) < 0.31


def known_out(point):
    return point["vin"] + 1e-3 * point["vdd"] + {"none": 0.0, "left": -2e-5, "right": 3e-5, "settle": 1.0}[point["side"]]


def sweep_vectors(points, order):
    return {"index": [float(k) for k in order],
            "vs": [points[k]["vin"] for k in order],
            "vdd": [points[k]["vdd"] for k in order],
            "out": [known_out(points[k]) for k in order]}


@pytest.mark.parametrize("order", ["forward", "reverse", "shuffled"])
def test_sweep_reading_in_any_order(order):
    points = trim_bench.sweep_points()
    count = len(points)
    rows = {"forward": list(range(count)), "reverse": list(range(count - 1, -1, -1)),
            "shuffled": [(7 * k + 3) % count for k in range(count)]}[order]
    readings = trim_bench.read_sweep(sweep_vectors(points, rows), points, 125.0, 5)
    assert len(readings) == 9
    corner = readings[(2.3, 3.0)]
    assert (corner["temperature"], corner["code"]) == (125.0, 5)
    assert corner["out"] == pytest.approx(2.303, abs=1e-12)
    assert corner["out_left"] - corner["out"] == pytest.approx(-2e-5, abs=1e-12)
    assert corner["out_right"] - corner["out"] == pytest.approx(3e-5, abs=1e-12)
    assert readings[(1.0, 3.6)]["out"] == pytest.approx(1.0036, abs=1e-12)


def test_sweep_with_a_missing_point_fails():
    points = trim_bench.sweep_points()
    with pytest.raises(SimulationError, match="missing"):
        trim_bench.read_sweep(sweep_vectors(points, [k for k in range(len(points)) if k != 13]), points, 27.0, 0)


def test_sweep_point_twice_or_off_its_level_fails():
    points = trim_bench.sweep_points()
    with pytest.raises(SimulationError):
        trim_bench.read_sweep(sweep_vectors(points, list(range(len(points) - 1)) + [5]), points, 27.0, 0)
    vectors = sweep_vectors(points, list(range(len(points))))
    vectors["vs"][4] += 0.01
    with pytest.raises(SimulationError):
        trim_bench.read_sweep(vectors, points, 27.0, 0)
    vectors = sweep_vectors(points, list(range(len(points))))
    vectors["out"].pop()
    with pytest.raises(SimulationError):
        trim_bench.read_sweep(vectors, points, 27.0, 0)


# Device groups

def test_devices_sorted_into_groups_by_their_nets():
    core, loop = "xdut.xloop.xcore", "xdut.xloop"
    nets = {name: f"{core}.{name}" for name in ("da", "db", "s", "t", "fl", "fr", "yl", "yr", "mt", "ml", "sl", "sr")}
    wanted = {
        "pair_in": (nets["s"], "in", nets["da"]),
        "pair_out": (nets["db"], "out", nets["s"]),
        "cascode_in": (nets["fr"], "in", nets["da"]),
        "cascode_out": (nets["db"], "out", nets["fl"]),
        "fold_left": (nets["fl"], f"{loop}.vbp", "vdd"),
        "fold_right": ("vdd", f"{loop}.vbp", nets["fr"]),
        "fold_cascode_left": (nets["yl"], f"{loop}.vcp1", nets["fl"]),
        "fold_cascode_right": (nets["fr"], f"{loop}.vcp1", nets["yr"]),
        "fold_cascode2_left": (nets["yl"], f"{loop}.vcp2", nets["mt"]),
        "fold_cascode2_right": (f"{loop}.o1", f"{loop}.vcp2", nets["yr"]),
        "mirror_left": (nets["sl"], nets["ml"], "0"),
        "mirror_right": ("0", nets["ml"], nets["sr"]),
        "mirror_cascode_left": (nets["sl"], nets["mt"], nets["ml"]),
        "mirror_cascode_right": (f"{loop}.o1", nets["mt"], nets["sr"]),
        "pullup_left": (nets["fl"], f"{loop}.vmid", "vdd"),
        "pullup_right": (nets["fr"], f"{loop}.vmid", "vdd"),
        "tail": (nets["t"], f"{core}.vbnt", "0"),
        "dac_cascode_left": (nets["fl"], f"{loop}.vcn2", f"{core}.cl"),
        "dac_cascode_right": (f"{core}.cr", f"{loop}.vcn2", nets["fr"]),
    }
    devices = [stress.Device(f"{core}.x{k}", "sky130_fd_pr__nfet_01v8", [d, g, s, "0"])
               for k, (d, g, s) in enumerate(wanted.values())]
    for bit in range(6):
        devices.append(stress.Device(f"{core}.xa{bit}", "sky130_fd_pr__nfet_01v8",
                                     [nets["fl"], f"{loop}.sel{bit}", f"{core}.c{bit}", "0"]))
        devices.append(stress.Device(f"{core}.xb{bit}", "sky130_fd_pr__nfet_01v8",
                                     [f"{core}.c{bit}", f"{loop}.selb{bit}", nets["fr"], "0"]))
    # a dummy, a device of no group and two fingers of the second stage
    devices.append(stress.Device(f"{core}.xd", "sky130_fd_pr__nfet_01v8", ["0", "0", "0", "0"]))
    devices.append(stress.Device(f"{core}.xo", "sky130_fd_pr__nfet_01v8", ["vdd", "in", f"{core}.q", "0"]))
    # the second stage's signal path, two load fingers in the reverse order, and a clamp of no group
    stage2 = "xdut.xloop.xs2"
    for name, kind, nodes in (("xmps_1", "pfet", [f"{stage2}.x", f"{loop}.vbp", "vdd", "vdd"]),
                              ("xmps_0", "pfet", ["vdd", f"{loop}.vbp", f"{stage2}.x", "vdd"]),
                              ("X7", "pfet", ["out", f"{loop}.vcp3", f"{stage2}.x", f"{stage2}.x"]),
                              ("xmcs", "nfet", [f"{stage2}.cs", f"{loop}.o1", "0", "0"]),
                              ("X3", "nfet", ["out", f"{loop}.vcn3", f"{stage2}.cs", f"{stage2}.cs"]),
                              ("xmcl", "nfet", [f"{loop}.o1", f"{stage2}.dis2", "0", "0"])):
        devices.append(stress.Device(f"{stage2}.{name}", f"sky130_fd_pr__{kind}_01v8", nodes))

    groups = trim_bench.find_devices(devices)
    for k, name in enumerate(wanted):
        assert [device.name for device in groups[name]] == [f"{core}.x{k}"], name
    for bit in range(6):
        assert [device.name for device in groups[f"switch_{bit}"]] == [f"{core}.xa{bit}", f"{core}.xb{bit}"]
    assert [device.name for device in groups["stage2_mps"]] == [f"{stage2}.xmps_0", f"{stage2}.xmps_1"]
    assert [device.name for device in groups["stage2_mpc"]] == [f"{stage2}.X7"]
    assert [device.name for device in groups["stage2_mcs"]] == [f"{stage2}.xmcs"]
    assert [device.name for device in groups["stage2_mcn"]] == [f"{stage2}.X3"]
    assert len(groups) == len(wanted) + 6 + 4

    with pytest.raises(BenchError, match="stage2_mcn"):
        trim_bench.find_devices([device for device in devices if device.name != f"{stage2}.X3"])

    with pytest.raises(BenchError, match="tail"):
        trim_bench.find_devices([device for device in devices if device.nodes[0] != nets["t"]])


# Record

def small_record(code=3):
    devices = {"pair_in": [{"name": "xa", "delvto": 1e-3, "w": 8.0, "l": 4.0},
                           {"name": "xb", "delvto": -2e-3, "w": 8.0, "l": 4.0}],
               "switch_0": [{"name": "xc", "delvto": 0.0, "w": 1.0, "l": 0.5},
                            {"name": "xd", "delvto": 5e-4, "w": 1.0, "l": 0.5}]}
    points = []
    for temperature in (-40.0, 27.0, 125.0):
        for point_code in sorted({0, code}):
            for vin in (1.0, 1.65, 2.3):
                for vdd in (3.0, 3.3, 3.6):
                    op = {name: {quantity: [1e-6, 2e-6] for quantity in trim_bench.QUANTITIES}
                          for name in devices}
                    points.append({"temperature": temperature, "code": point_code, "vin": vin, "vdd": vdd,
                                   "out": vin + 1e-4, "out_left": vin, "out_right": vin + 2e-4,
                                   "nodes": {net: 1.0 for net in trim_bench.NODES}, "op": op,
                                   "bits": [1e-7 * 2 ** bit for bit in range(6)],
                                   "bleed": {"left": 1.3e-6, "right": 1.2e-6}})
    return {"corner": "tt", "seed": "1", "code": code, "injection": 2e-8,
            "temperatures": [-40.0, 27.0, 125.0], "inputs": [1.0, 1.65, 2.3], "supplies": [3.0, 3.3, 3.6],
            "devices": devices, "points": points}


def test_complete_record_passes():
    record = small_record()
    assert len(record["points"]) == 54
    assert trim_bench.check_record(record) is record
    assert len(trim_bench.check_record(small_record(code=0))["points"]) == 27


@pytest.mark.parametrize("field", trim_bench.RECORD_FIELDS)
def test_record_without_a_field_fails(field):
    record = small_record()
    del record[field]
    with pytest.raises(BenchError):
        trim_bench.check_record(record)


@pytest.mark.parametrize("field", trim_bench.POINT_FIELDS)
def test_record_point_without_a_field_fails(field):
    record = small_record()
    del record["points"][40][field]
    with pytest.raises(BenchError):
        trim_bench.check_record(record)


@pytest.mark.parametrize("garble", ["point", "twice", "node", "op", "bits", "delvto", "width", "bleed", "out"])
def test_record_with_a_missing_or_garbled_value_fails(garble):
    record = small_record()
    point = record["points"][7]
    if garble == "point":
        record["points"].pop(7)
    elif garble == "twice":
        record["points"].append(dict(point))
    elif garble == "node":
        del point["nodes"]["fl"]
    elif garble == "op":
        point["op"]["pair_in"]["gm"].pop()
    elif garble == "bits":
        point["bits"][2] = float("nan")
    elif garble == "delvto":
        record["devices"]["switch_0"][1]["delvto"] = None
    elif garble == "width":
        del record["devices"]["pair_in"][0]["w"]
    elif garble == "bleed":
        del point["bleed"]["right"]
    else:
        point["out"] = "1.65"
    with pytest.raises(BenchError):
        trim_bench.check_record(record)


# Whole bench on behavioural stand-ins for the blocks

OFFSET_MV = -3.05
STEP_MV = 0.5
SUPPLY_MV_PER_V = 0.2
INPUT_MV_PER_V = 0.4
TC1 = -0.005
FOLD_GAIN = 5.0
FOLD_RESISTANCE = 1e3
BLEED_LENGTH = 300


def nfet(name, drain, gate, source, body="vss", kind="nfet"):
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w=1 l=1 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58")


def pfet(name, drain, gate, source):
    return nfet(name, drain, gate, source, "vdd", "pfet")


BITS = range(6)
STAND_IN = "\n".join([
    "* behavioural stand-ins for the blocks of crest",
    ".subckt crest_midrail vdd vss vmid",
    "evmid vmid vss vdd vss 1",
    ".ends crest_midrail",
    "",
    ".subckt crest_trim_ctrl vlogic vss en trim5 trim4 trim3 trim2 trim1 trim0 ena enb "
    "sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0",
    *[f"esel{bit} sel{bit} vss trim{bit} vss 1" for bit in BITS],
    *[f"bselb{bit} selb{bit} vss v=v(vlogic)-v(trim{bit})" for bit in BITS],
    "eena ena vss en vss 1",
    "benb enb vss v=v(vlogic)-v(en)",
    ".ends crest_trim_ctrl",
    "",
    ".subckt crest_bias vdd vss vlogic vmid ena dis vbn vbp vct vcn2 vcn3 vcd vcp1 vcp2 vcp3",
    *[f"e{net} {net} vss vdd vss 1" for net in ("vbp", "vcp1", "vcp2", "vcp3")],
    *[f"r{net} {net} vss 1k" for net in ("vbn", "dis", "vct", "vcn2", "vcn3", "vcd")],
    ".ends crest_bias",
    "",
    ".subckt crest_core vdd vss in inn o1 vbn vbp vct vcp1 vcp2 vmid dis iref vcd vcn2 "
    "sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0",
    "* every device sits where it stays off",
    "vhigh high vss 3.0",
    *[f"r{net} {net} high {FOLD_RESISTANCE:g}" for net in ("fl", "fr", "da", "db", "s", "yl", "yr")],
    *[f"rc{bit} c{bit} high 1k" for bit in BITS],
    "* bleeds to 2.9 V, the left one turned round and the right one in the extractor's wrapper",
    "vbleed bleed vss 2.9",
    f"xrbl bleed fl vss sky130_fd_pr__res_high_po w=0.35 l={BLEED_LENGTH}",
    f"xrbr fr bleed vss sky130_fd_pr__res_high_po_0p35 l={BLEED_LENGTH}",
    *[f"r{net} {net} vss 1k" for net in ("mt", "ml", "sl", "sr", "t")],
    nfet("xpi", "da", "in", "s"), nfet("xpo", "db", "inn", "s"),
    nfet("xci", "fr", "in", "da"), nfet("xco", "fl", "inn", "db"),
    pfet("xfl", "fl", "vbp", "vdd"), pfet("xfr", "fr", "vbp", "vdd"),
    pfet("xcl1", "yl", "vcp1", "fl"), pfet("xcl2", "mt", "vcp2", "yl"),
    pfet("xcr1", "yr", "vcp1", "fr"), pfet("xcr2", "o1", "vcp2", "yr"),
    nfet("xml", "sl", "ml", "vss"), nfet("xmr", "sr", "ml", "vss"),
    nfet("xmcl", "ml", "mt", "sl"), nfet("xmcr", "o1", "mt", "sr"),
    pfet("xpul", "fl", "vmid", "vdd"), pfet("xpur", "fr", "vmid", "vdd"),
    nfet("xt", "t", "vbn", "vss"),
    nfet("xcal", "fl", "vcn2", "cl"), nfet("xcar", "fr", "vcn2", "cr"), "rcl cl high 1k", "rcr cr high 1k",
    *[nfet(f"xsl{bit}", "fl", f"sel{bit}", f"c{bit}") for bit in BITS],
    *[nfet(f"xsr{bit}", "fr", f"selb{bit}", f"c{bit}") for bit in BITS],
    f"rsense iref vss 100 tc1={TC1}",
    "bcode code vss v=-32*u(v(sel5)-0.9)+16*u(v(sel4)-0.9)+8*u(v(sel3)-0.9)+4*u(v(sel2)-0.9)"
    "+2*u(v(sel1)-0.9)+u(v(sel0)-0.9)",
    f"bo1 o1 vss v=v(in)+{OFFSET_MV}m+{STEP_MV}m*(v(code)+0.5)+{SUPPLY_MV_PER_V}m*(v(vdd)-3.3)"
    f"+{INPUT_MV_PER_V}m*(v(in)-1.65)+3*(v(iref)-1m)+{FOLD_GAIN:g}*(v(fl)-v(fr)){{extra}}",
    ".ends crest_core",
    "",
    ".subckt crest_stage2 vdd vss vlogic o1 out vmid ena vbp vcn3 vcp3",
    "eout out vss o1 vss 1",
    nfet("xmcs", "cs", "o1", "vss"),
    "* the other three signal-path devices as an extractor names them",
    nfet("X0", "out", "vcn3", "cs", "cs"),
    pfet("X1", "x", "vbp", "vdd"),
    pfet("X2", "out", "vcp3", "x"),
    "rcs cs vss 1k",
    "rx x vss 1k",
    ".ends crest_stage2",
    "",
])


def stand_in_error_mv(code, vin, vdd, temperature):
    return (OFFSET_MV + STEP_MV * (code + 0.5) + SUPPLY_MV_PER_V * (vdd - 3.3)
            + INPUT_MV_PER_V * (vin - 1.65) + 3 * 1e3 * 10e-6 * 100 * TC1 * (temperature - 27))


# The model is replaced by the stand-in's own error, off by a known amount at one point of each code
STUB_MODEL = f"""
import json, sys
from crest import model, trim_bench

misses = {{int(code): (tuple(point), value) for code, (point, value) in json.loads(sys.argv[1]).items()}}


class Parameters:
    @staticmethod
    def from_record(record):
        return record


def error(params, code, vin, vdd, temperature):
    value = ({OFFSET_MV} + {STEP_MV} * (code + 0.5) + {SUPPLY_MV_PER_V} * (vdd - 3.3)
             + {INPUT_MV_PER_V} * (vin - 1.65) + 3 * 1e3 * 10e-6 * 100 * {TC1} * (temperature - 27))
    point, miss = misses[code]
    return 1e-3 * (value + (miss if (vin, vdd, temperature) == point else 0.0))


model.Parameters = Parameters
model.error = error
model.offset_terms = lambda params: {{"pair": -3e-3, "fold": 1e-4}}
sys.exit(trim_bench.main())
"""


def run_bench(folder, extra="", environment=None, misses=None):
    header = folder / "header.sp"
    header.write_text(f"* sample header\n.lib {kit_library()} tt\n.temp -40\n"
                      ".param vdd=3.0\n.param vlogic=1.71\n")
    netlist = folder / "crest.sp"
    netlist.write_text(STAND_IN.replace("{extra}", extra))
    settings = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                    SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="slow", SIGNOFF_VDD="3.0",
                    SIGNOFF_TEMP="-40", SIGNOFF_VLOGIC="1.71", SIGNOFF_SEED="1")
    settings.update(environment or {})
    settings = {name: value for name, value in settings.items() if value is not None}
    misses = misses or {0: [[2.3, 3.0, 125.0], 0.05], 6: [[1.0, 3.6, -40.0], -0.03]}
    run = subprocess.run([sys.executable, "-c", STUB_MODEL, json.dumps(misses)], cwd=ROOT, env=settings,
                         capture_output=True, text=True, timeout=600)
    print(run.stdout[-3000:], run.stderr[-2000:])
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return run, figures


FIGURES = ["chosen_code_mv", "code0_mv", "model_error_mv", "offset_supply_mv", "offset_temp_mv",
           "trim_code", "untrimmed_mv"]


def test_bench_figures_and_record_on_stand_in(tmp_path):
    run, figures = run_bench(tmp_path)
    assert run.returncode == 0, run.stderr
    assert sorted(figures) == FIGURES
    assert len(re.findall(r"=", run.stdout)) == len(FIGURES)

    code = 6
    supply = max(abs(stand_in_error_mv(code, vin, vdd, 27))
                 for vin in (1.0, 1.65, 2.3) for vdd in (3.0, 3.3, 3.6))
    temp = max(abs(stand_in_error_mv(code, vin, vdd, temperature))
               for vin in (1.0, 1.65, 2.3) for vdd in (3.0, 3.3, 3.6)
               for temperature in (-40, 27, 125))
    assert int(figures["trim_code"]) == code
    assert float(figures["untrimmed_mv"]) == pytest.approx(stand_in_error_mv(0, 1.65, 3.3, 27), abs=1e-3)
    assert float(figures["offset_supply_mv"]) == pytest.approx(supply, abs=1e-3)
    assert float(figures["offset_temp_mv"]) == pytest.approx(temp, abs=1e-3)
    assert supply == pytest.approx(0.52, abs=1e-9)
    assert temp == pytest.approx(1.59, abs=1e-9)
    assert float(figures["code0_mv"]) == pytest.approx(0.05, abs=1e-3)
    assert float(figures["chosen_code_mv"]) == pytest.approx(0.03, abs=1e-3)
    assert float(figures["model_error_mv"]) == pytest.approx(0.05, abs=1e-3)
    assert "pair -3.0000 mV, fold +0.1000 mV" in run.stdout

    # Fold gains of -+ FOLD_GAIN * FOLD_RESISTANCE, from the test currents
    record = json.loads((tmp_path / "run" / "model.json").read_text())
    assert len(record["points"]) == 54
    assert {point["code"] for point in record["points"]} == {0, code}
    for point in record["points"]:
        assert (point["out_left"] - point["out"]) / record["injection"] == pytest.approx(
            -FOLD_GAIN * FOLD_RESISTANCE, rel=0.01)
        assert (point["out_right"] - point["out"]) / record["injection"] == pytest.approx(
            FOLD_GAIN * FOLD_RESISTANCE, rel=0.01)
        error = 1e3 * (point["out"] - point["vin"])
        assert error == pytest.approx(stand_in_error_mv(point["code"], point["vin"], point["vdd"],
                                                        point["temperature"]), abs=1e-3)
        assert point["nodes"]["in"] == pytest.approx(point["vin"], abs=1e-6)
        # Every bleed current comes through the fold node's own resistor, less the off devices' leakage
        for side, net in (("left", "fl"), ("right", "fr")):
            assert point["bleed"][side] == pytest.approx((3.0 - point["nodes"][net]) / FOLD_RESISTANCE, abs=1e-9)
            assert 0.1e-6 < point["bleed"][side] < 1e-6
    assert [device["name"] for device in record["devices"]["pair_in"]] == ["xdut.xloop.xcore.xpi"]
    assert (record["devices"]["pair_in"][0]["w"], record["devices"]["pair_in"][0]["l"]) == pytest.approx((1.0, 1.0))
    assert [device["name"] for device in record["devices"]["stage2_mcs"]] == ["xdut.xloop.xs2.xmcs"]


def test_bench_picks_the_larger_miss_of_either_code(tmp_path):
    run, figures = run_bench(tmp_path, misses={0: [[1.65, 3.3, 27.0], -0.02], 6: [[2.3, 3.6, 125.0], 0.07]})
    assert run.returncode == 0, run.stderr
    assert float(figures["code0_mv"]) == pytest.approx(0.02, abs=1e-3)
    assert float(figures["chosen_code_mv"]) == pytest.approx(0.07, abs=1e-3)
    assert float(figures["model_error_mv"]) == pytest.approx(0.07, abs=1e-3)


def test_bench_fails_without_figures_when_a_sweep_fails(tmp_path):
    run, figures = run_bench(tmp_path, extra="+0*sqrt(2.0-v(in))")
    assert run.returncode != 0
    assert figures == {}
    assert "trim bench failed" in run.stderr


def test_bench_fails_without_settings(tmp_path):
    run, figures = run_bench(tmp_path, environment={"SIGNOFF_VLOGIC": None})
    assert run.returncode != 0
    assert figures == {}
    assert "SIGNOFF_VLOGIC" in run.stderr
