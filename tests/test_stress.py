"""Stress measurement tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")


def measure(*arguments, folder=None, drop=()):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    for name in drop:
        environment.pop(name, None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "crest.stress", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def figure(result):
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert len(figures) == 1, figures
    name, value = figures[0].split("=")
    assert name.strip() == "vmax_v"
    return float(value)


def assert_failed(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "vmax_v" not in result.stdout


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    # Run both device orders side by side, one thread each
    runs = {}
    for order in ("forward", "reverse", "extracted", "extracted_blocks"):
        folder = tmp_path_factory.mktemp(order)
        shutil.copy(CASES / "stress_bench.sp", folder / "run.sp")
        shutil.copy(CASES / f"stress_cells_{order}.spice", folder / "cells.spice")
        log = (folder / "ngspice.log").open("w")
        runs[order] = (folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                     stdout=log, stderr=subprocess.STDOUT))
    for order, (folder, log, process) in runs.items():
        assert process.wait(timeout=300) == 0, (folder / "ngspice.log").read_text()
        log.close()
        assert (folder / "stress_tran.raw").is_file()
    return {order: folder for order, (folder, _, _) in runs.items()}


def test_known_peak(benches):
    result = measure(folder=benches["forward"])
    assert abs(figure(result) - 1.7) < 1e-3
    worst = next(line for line in result.stdout.splitlines() if line.startswith("stress: worst "))
    assert " vgs xdut.xs1.xm1 " in worst
    assert "at 2.000 us" in worst
    assert "2 MOSFETs" in result.stdout


def test_device_order(benches):
    lists = []
    for order in ("forward", "reverse"):
        result = measure(folder=benches[order])
        assert abs(figure(result) - 1.7) < 1e-3
        lines = result.stdout.splitlines()
        start = lines.index("stress: worst 2 of 2 devices")
        lists.append([line.split()[1:4] for line in lines[start + 1:start + 3]])
    assert lists[0] == lists[1] == [["1.7000", "V", "vgs"], ["1.2000", "V", "vgs"]]


def test_extracted_form(benches):
    result = measure(folder=benches["extracted"])
    assert abs(figure(result) - 1.7) < 1e-3
    lines = result.stdout.splitlines()
    assert "stress: 2 MOSFETs in 1 subcircuit definitions, 0 other PDK devices and 1 model file skipped" in lines
    start = lines.index("stress: worst 2 of 2 devices")
    worst = [line.split()[1:5] for line in lines[start + 1:start + 3]]
    assert worst == [["1.7000", "V", "vgs", "xdut.x0"], ["1.2000", "V", "vgs", "xdut.x1"]]


def test_extracted_blocks(benches):
    result = measure(folder=benches["extracted_blocks"])
    assert abs(figure(result) - 1.7) < 1e-3
    lines = result.stdout.splitlines()
    assert "stress: 2 MOSFETs in 3 subcircuit definitions, 0 other PDK devices and 1 model file skipped" in lines
    start = lines.index("stress: worst 2 of 2 devices")
    worst = [line.split()[1:5] for line in lines[start + 1:start + 3]]
    assert worst == [["1.7000", "V", "vgs", "xdut.xa.x0"], ["1.2000", "V", "vgs", "xdut.xb.x0"]]


def test_absolute_include_outside_the_kit(benches, tmp_path):
    # signoff includes a configuration's other cells by absolute path
    folder = benches["forward"]
    deck = (folder / "run.sp").read_text().replace(".include cells.spice", f".include {folder / 'cells.spice'}")
    (tmp_path / "run.sp").write_text(deck)
    result = measure("--netlist", str(tmp_path / "run.sp"), "--raw", str(folder / "stress_tran.raw"))
    assert abs(figure(result) - 1.7) < 1e-3
    assert "stress: 2 MOSFETs in 2 subcircuit definitions, 0 other PDK devices and 1 model file skipped" in result.stdout

    # without PDK_ROOT the kit's files cannot be told apart, which must fail
    assert_failed(measure("--netlist", str(tmp_path / "run.sp"), "--raw", str(folder / "stress_tran.raw"),
                          drop=("PDK_ROOT",)))


def test_ascii_matches_binary(benches):
    folder = benches["forward"]
    values = []
    for name in ("stress_tran.raw", "stress_tran_ascii.raw"):
        result = measure("--netlist", str(folder / "run.sp"), "--raw", str(folder / name))
        values.append(figure(result))
        assert " vgs xdut.xs1.xm1 " in result.stdout
    assert abs(values[0] - 1.7) < 1e-3
    assert values[0] == values[1]


def test_missing_raw(benches, tmp_path):
    shutil.copy(benches["forward"] / "run.sp", tmp_path / "run.sp")
    shutil.copy(benches["forward"] / "cells.spice", tmp_path / "cells.spice")
    assert_failed(measure(folder=tmp_path))
    assert_failed(measure("--netlist", str(tmp_path / "run.sp"), "--raw", str(tmp_path / "stress_none.raw")))


def test_garbled_raw(benches, tmp_path):
    netlist = str(benches["forward"] / "run.sp")
    whole = (benches["forward"] / "stress_tran.raw").read_bytes()
    cases = {
        "text": b"this is not a raw file\n",
        "short": whole[:len(whole) - 100],
        "ascii_short": (benches["forward"] / "stress_tran_ascii.raw").read_bytes()[:-300],
    }
    for name, content in cases.items():
        (tmp_path / f"{name}.raw").write_bytes(content)
        assert_failed(measure("--netlist", netlist, "--raw", str(tmp_path / f"{name}.raw")))


def test_nan_in_raw(benches, tmp_path):
    source = benches["forward"] / "stress_tran.raw"
    content = bytearray(source.read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    header = content[:start].decode()
    width = int(re.search(r"No. Variables: (\d+)", header).group(1))
    column = next(int(line.split()[0]) for line in header.splitlines() if "\tv(vmid)\t" in line)
    data = np.frombuffer(bytes(content[start:]), dtype="<f8").reshape(-1, width).copy()
    data[5, column] = np.nan
    (tmp_path / "nan.raw").write_bytes(bytes(content[:start]) + data.tobytes())
    assert_failed(measure("--netlist", str(benches["forward"] / "run.sp"), "--raw", str(tmp_path / "nan.raw")))


def test_missing_node(benches):
    folder = benches["forward"]
    result = measure("--netlist", str(folder / "run.sp"), "--raw", str(folder / "partial_tran.raw"))
    assert_failed(result)
    assert "vmid" in result.stderr


def test_bad_netlist(benches, tmp_path):
    raw = str(benches["forward"] / "stress_tran.raw")
    deck = (CASES / "stress_bench.sp").read_text()
    shutil.copy(CASES / "stress_cells_forward.spice", tmp_path / "cells.spice")
    cases = {
        "unknown_cell": deck.replace("xdut vsrc", "xother vsrc vmid mystery\nxdut vsrc"),
        "no_mosfet": deck.replace("xdut vsrc vneg vmid vhi cell", "r1 vsrc 0 1k"),
        "node_count": deck.replace("xdut vsrc vneg vmid vhi cell", "xdut vsrc vneg vmid cell"),
    }
    for name, text in cases.items():
        (tmp_path / f"{name}.sp").write_text(text)
        assert_failed(measure("--netlist", str(tmp_path / f"{name}.sp"), "--raw", raw))
