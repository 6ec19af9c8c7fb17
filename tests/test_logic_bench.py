# Trim decoder RTL benches

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crest import logic_bench

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def bench(folder, cwd=ROOT, path=None):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    if path is not None:
        environment["PATH"] = path
    result = subprocess.run([sys.executable, "-m", "crest.logic_bench"], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout, result.stderr)
    figures = dict(match.groups() for line in result.stdout.splitlines()
                   for match in [FIGURE.match(line)] if match)
    return result, figures


def test_summary_known_answer():
    text = "trim_ctrl bench: 10 checks, 3 failed\nfailures = 3\ntrim_ctrl bench done\n"
    assert logic_bench.read_figure(text, "failures", "trim_ctrl bench done") == 3


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "failures = 0.5\ntrim_ctrl bench done\n",
    "failures = -1\ntrim_ctrl bench done\n",
    "failures = 0\nfailures = 2\ntrim_ctrl bench done\n",
    "trim_ctrl bench done\n",
])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure(text, "failures", "trim_ctrl bench done")


def test_rtl_passes(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    print("test: running the logic benches on rtl/trim_ctrl.sv")
    result, figures = bench(tmp_path)
    assert result.returncode == 0
    assert figures == {"failures": "0", "unknown_outputs": "0"}


def test_compile_error_prints_no_figure(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches/logic", "crest"):
        shutil.copytree(ROOT / part, copy / part)
    with open(copy / "rtl" / "trim_ctrl.sv", "a") as source:
        source.write("assign broken =\n")
    print("test: running the logic benches on a broken copy of the RTL")
    result, figures = bench(tmp_path / "run", cwd=copy)
    assert result.returncode != 0
    assert figures == {}


def test_missing_simulator_fails(tmp_path):
    print("test: running the logic benches with no simulator on PATH")
    result, figures = bench(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert figures == {}
