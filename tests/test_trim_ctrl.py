# Trim decoder at transistor level

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GATES = ROOT / "build" / "logic" / "trim_ctrl.v"
SPICE = ROOT / "build" / "logic" / "trim_ctrl.spice"
SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "synth" / "trim_ctrl.ys", ROOT / "crest" / "logic_netlist.py"]

INPUTS = ["en"] + [f"trim{bit}" for bit in range(5, -1, -1)]
OUTPUTS = ["ena", "enb"] + [f"sel{bit}" for bit in range(5, -1, -1)] + [f"selb{bit}" for bit in range(5, -1, -1)]
HIGH = 1.6
LOW = 0.2


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def convert(source, target, env=None):
    return subprocess.run(
        [sys.executable, "-m", "crest.logic_netlist", str(source), str(target)],
        cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)


@pytest.fixture(scope="module")
def netlist():
    need("yosys")
    pdk_root()

    # Rebuild unless the netlist is newer than its sources
    newest = max(path.stat().st_mtime for path in SOURCES)
    if any(not path.exists() or path.stat().st_mtime < newest for path in (GATES, SPICE)):
        print("test: running yosys on synth/trim_ctrl.ys")
        synthesis = subprocess.run(
            ["yosys", "-q", "synth/trim_ctrl.ys"], cwd=ROOT, capture_output=True, text=True,
            env={**os.environ, "TMPDIR": "/tmp"}, timeout=300)
        assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
        print("test: converting the gate netlist")
        result = convert(GATES, SPICE)
        assert result.returncode == 0, result.stdout + result.stderr
    return SPICE.read_text()


def code_bits(code):
    value = code + 32
    return [(value >> bit) & 1 for bit in range(5, -1, -1)]


def expected(enable, code):
    if not enable:
        return dict(ena=0, enb=1, **{name: 0 for name in OUTPUTS[2:]})
    bits = code_bits(code)
    levels = dict(ena=1, enb=0)
    for bit, value in zip(range(5, -1, -1), bits):
        levels[f"sel{bit}"] = value
        levels[f"selb{bit}"] = 1 - value
    return levels


def simulate(netlist_path, cases, folder):
    need("ngspice")

    # Build one driven and one floating instance on a shared rail
    deck = [
        "* trim_ctrl operating points",
        f".lib {pdk_root() / 'sky130A/libs.tech/combined/sky130.lib.spice'} tt",
        f".include {netlist_path}",
        ".temp 27",
        "Vlogic vlogic 0 1.8",
    ]
    for pin in INPUTS:
        deck.append(f"V{pin} {pin}_source 0 0")
        deck.append(f"R{pin} {pin}_source {pin} 1k")
    deck.append(f"Xdriven vlogic 0 {' '.join(INPUTS + OUTPUTS)} crest_trim_ctrl")
    deck.append(f"Xfloating vlogic 0 {' '.join('floating_' + pin for pin in INPUTS + OUTPUTS)} crest_trim_ctrl")

    # Step the cases with alter, so the models load once
    deck += [".control", "set num_threads=1"]
    for case, (rail, enable, code) in cases.items():
        levels = [enable] + [((code & 63) >> bit) & 1 for bit in range(5, -1, -1)]
        deck.append(f"alter Vlogic dc={rail}")
        deck += [f"alter V{pin} dc={1.8 * level}" for pin, level in zip(INPUTS, levels)]
        deck += ["op", f"echo trim_ctrl case {case}", "print all"]
    deck += [".endc", ".end"]
    path = folder / "trim_ctrl_op.spice"
    path.write_text("\n".join(deck) + "\n")

    print(f"test: ngspice on {len(cases)} operating points")
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    # Split the printout by case
    results = {}
    values = None
    for line in run.stdout.splitlines():
        header = re.match(r"trim_ctrl case (\S+)$", line.strip())
        if header:
            values = results.setdefault(header.group(1), {})
            continue
        match = re.match(r"^\s*(\S+) = (\S+)\s*$", line)
        if match and values is not None:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                values[match.group(1).lower()] = math.nan
    missing = set(cases) - set(results)
    assert not missing, f"ngspice printed no operating point for {sorted(missing)}\n" + run.stdout[-2000:]
    return results


def voltage(values, node):
    assert node in values, f"node {node} missing from the operating point"
    value = values[node]
    assert math.isfinite(value), f"node {node} is {value}"
    return value


ENABLED = [-32, -1, 0, 1, 31, -11, 10]
DISABLED = [-32, 31]


@pytest.fixture(scope="module")
def operating_point(netlist, tmp_path_factory):
    cases = {}
    for code in ENABLED:
        cases[f"on{code + 32}"] = (1.8, 1, code)
    for code in DISABLED:
        cases[f"off{code + 32}"] = (1.8, 0, code)
    cases["railoff_low"] = (0.0, 0, 0)
    cases["railoff_neg"] = (0.0, 1, -32)
    cases["railoff_pos"] = (0.0, 1, 31)
    return simulate(SPICE, cases, tmp_path_factory.mktemp("trim_ctrl"))


def check_levels(values, prefix, levels):
    for name, level in levels.items():
        value = voltage(values, prefix + name)
        if level:
            assert value > HIGH, f"{prefix + name} at {value:.3f} V, expected high"
        else:
            assert value < LOW, f"{prefix + name} at {value:.3f} V, expected low"


def test_file_layout(netlist):
    lines = netlist.splitlines()
    assert lines[0].startswith("*") and "generated by crest/logic_netlist.py" in " ".join(lines[:3]).lower()
    header = ".subckt crest_trim_ctrl vlogic vss en trim5 trim4 trim3 trim2 trim1 trim0 ena enb " \
             "sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0"
    assert header in lines

    # Check cells against the gate netlist
    gates = GATES.read_text()
    used = set(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", gates, re.M))
    count = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", gates, re.M))
    body = netlist.split(".ends crest_trim_ctrl")[0]
    instances = re.findall(r"^X\S+ .* (sky130_fd_sc_hd__\w+)$", body, re.M)
    assert len(instances) == count and set(instances) == used
    assert set(re.findall(r"^\.subckt (sky130_fd_sc_hd__\w+)", netlist, re.M)) == used

    # Check every transistor line
    fets = [line for line in lines if re.search(r"sky130_fd_pr__\w*fet", line) and line[:1] in "XM"]
    assert len(fets) > count
    for line in fets:
        for key in ("ad", "as", "pd", "ps"):
            assert re.search(rf"\b{key}=", line), line
    assert len(re.findall(r"^Xpd_\w+ ", netlist, re.M)) == len(INPUTS)


def test_input_filters(netlist):
    body = netlist.split(".ends crest_trim_ctrl")[0]
    cells = re.findall(r"^X_\S+ (.*) sky130_fd_sc_hd__\w+$", body, re.M)
    for pin in INPUTS:
        print(f"test: checking the filter of {pin}")
        resistor = re.findall(rf"^Xrin_{pin} {pin} {pin}_rc vss sky130_fd_pr__res_high_po w=\S+ l=\S+$", body, re.M)
        capacitor = re.findall(rf"^Xcin_{pin} {pin}_rc vss sky130_fd_pr__cap_mim_m3_1 w=\S+ l=\S+$", body, re.M)
        assert len(resistor) == 1 and len(capacitor) == 1, f"{pin} has no single RC filter"

        # Check no cell sees the pin ahead of its filter
        for nodes in cells:
            assert pin not in nodes.split(), f"a cell connects to {pin} ahead of its filter: {nodes}"
        assert any(f"{pin}_rc" in nodes.split() for nodes in cells), f"no cell reads {pin}_rc"


def test_output_loads(netlist):
    body = netlist.split(".ends crest_trim_ctrl")[0]
    for pin in OUTPUTS:
        loads = re.findall(rf"^Xcout_{pin} {pin} vss sky130_fd_pr__cap_mim_m3_1 w=\S+ l=\S+$", body, re.M)
        assert len(loads) == 1, f"{pin} has no single load capacitor"
    devices = re.findall(r"^X(?:rin|cin|cout)_\S+ .* (\S+) w=", body, re.M)
    assert set(devices) == {"sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}


@pytest.mark.parametrize("code", ENABLED)
def test_enabled(operating_point, code):
    check_levels(operating_point[f"on{code + 32}"], "", expected(1, code))


@pytest.mark.parametrize("code", DISABLED)
def test_disabled(operating_point, code):
    check_levels(operating_point[f"off{code + 32}"], "", expected(0, code))


@pytest.mark.parametrize("case", ["on0", "on63"])
def test_floating_reads_disabled(operating_point, case):
    values = operating_point[case]
    for pin in INPUTS:
        assert voltage(values, f"floating_{pin}") < LOW
    check_levels(values, "floating_", expected(0, 0))


@pytest.mark.parametrize("case", ["railoff_low", "railoff_neg", "railoff_pos"])
def test_rail_lost(operating_point, case):
    values = operating_point[case]
    for prefix in ("", "floating_"):
        for name in OUTPUTS:
            value = voltage(values, prefix + name)
            assert value < LOW, f"{case}: {prefix + name} at {value:.3f} V with vlogic at 0 V"


def test_pulldown_current(netlist, operating_point):
    stated = re.search(r"about ([\d.]+) uA", netlist)
    assert stated, "pull-down current not stated in the netlist"
    stated = float(stated.group(1))
    assert 2.0 <= stated <= 5.0

    # Read each pin current from its 1 kOhm drop, all pins high at code -1
    values = operating_point["on31"]
    for pin in INPUTS:
        current = (1.8 - voltage(values, pin)) / 1e3 * 1e6
        print(f"test: pull-down on {pin} draws {current:.2f} uA")
        assert abs(current - stated) < 0.15 * stated, f"{pin}: {current:.2f} uA against {stated} uA stated"

    # Check a low pin draws nothing, code 0
    for pin in INPUTS[1:]:
        assert abs(voltage(operating_point["on32"], pin)) < 1e-3


def run_case(name, tmp_path, env=None):
    target = tmp_path / "out.spice"
    result = convert(CASES / name, target, env)
    return result, target


@pytest.mark.parametrize("case, message", [
    ("trim_ctrl_garbled.v", "cannot read the pins"),
    ("trim_ctrl_unknown_cell.v", "sky130_fd_sc_hd__nokit_1"),
    ("trim_ctrl_open_pin.v", "pin B"),
    ("trim_ctrl_filter_clash.v", "en_rc already exists"),
])
def test_bad_netlist_fails(case, message, tmp_path):
    result, target = run_case(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_assign_fails(tmp_path):
    result, target = run_case("trim_ctrl_assign.v", tmp_path)
    assert result.returncode != 0
    assert "assign" in result.stderr


def test_missing_kit_fails(netlist, tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    target = tmp_path / "out.spice"
    result = convert(GATES, target, env)
    assert result.returncode != 0
    assert not target.exists()


def test_missing_netlist_fails(tmp_path):
    result, target = run_case("trim_ctrl_absent.v", tmp_path)
    assert result.returncode != 0
    assert not target.exists()
