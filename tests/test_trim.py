# Trim search and trim bench tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crest import trim
from crest.trim_bench import Ngspice, SimulationError, code_bits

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


# Whole bench on a behavioural stand-in for crest

OFFSET_MV = -3.05
STEP_MV = 0.5
SUPPLY_MV_PER_V = 0.2
INPUT_MV_PER_V = 0.4
TC1 = -0.005

STAND_IN = f"""* behavioural stand-in for crest
.subckt crest vdd vss vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en
rsense iref vss 100 tc1={TC1}
bcode code vss v=-32*u(v(trim5)-v(vlogic)/2)+16*u(v(trim4)-v(vlogic)/2)+8*u(v(trim3)-v(vlogic)/2)
+ +4*u(v(trim2)-v(vlogic)/2)+2*u(v(trim1)-v(vlogic)/2)+u(v(trim0)-v(vlogic)/2)
bout out vss v=u(v(en)-v(vlogic)/2)*(v(in)+{OFFSET_MV}m+{STEP_MV}m*(v(code)+0.5)
+ +{SUPPLY_MV_PER_V}m*(v(vdd)-3.3)+{INPUT_MV_PER_V}m*(v(in)-1.65)+3*(v(iref)-1m){{extra}})
.ends crest
"""


def stand_in_error_mv(code, vin, vdd, temperature):
    return (OFFSET_MV + STEP_MV * (code + 0.5) + SUPPLY_MV_PER_V * (vdd - 3.3)
            + INPUT_MV_PER_V * (vin - 1.65) + 3 * 1e3 * 10e-6 * 100 * TC1 * (temperature - 27))


def run_bench(folder, extra="", environment=None):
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
    run = subprocess.run([sys.executable, "-m", "crest.trim_bench"], cwd=ROOT, env=settings,
                         capture_output=True, text=True, timeout=600)
    print(run.stdout[-2000:], run.stderr[-2000:])
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return run, figures


def test_bench_figures_on_stand_in(tmp_path):
    run, figures = run_bench(tmp_path)
    assert run.returncode == 0, run.stderr
    assert sorted(figures) == ["offset_supply_mv", "offset_temp_mv", "trim_code", "untrimmed_mv"]
    assert len(re.findall(r"=", run.stdout)) == 4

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


def test_bench_fails_without_figures_when_op_fails(tmp_path):
    run, figures = run_bench(tmp_path, extra="+0*sqrt(2.0-v(in))")
    assert run.returncode != 0
    assert figures == {}
    assert "trim bench failed" in run.stderr


def test_bench_fails_without_settings(tmp_path):
    run, figures = run_bench(tmp_path, environment={"SIGNOFF_VLOGIC": None})
    assert run.returncode != 0
    assert figures == {}
    assert "SIGNOFF_VLOGIC" in run.stderr
