# Trim decoder RTL benches

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = "rtl/trim_ctrl.sv"
WORK = "build/logic_bench"
TIMEOUT = 300
SHOWN_FAILURES = 20

# name, testbench, top module, figure
BENCHES = [
    ("bench", "benches/logic/trim_ctrl_bench.sv", "crest_trim_ctrl_bench", "failures"),
    ("reset", "benches/logic/trim_ctrl_reset.sv", "crest_trim_ctrl_reset", "unknown_outputs"),
]


class BenchError(RuntimeError):
    pass


def read_figure(text, figure, done):
    """Return the count that a testbench printed as 'figure = N' before its closing line."""
    if not re.search(rf"^{re.escape(done)}$", text, re.M):
        raise BenchError(f"no line '{done}', so the testbench stopped early")
    values = re.findall(rf"^{re.escape(figure)}\s*=\s*(\S*)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one line '{figure} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{figure} = {values[0]}' is not a count")
    return int(values[0])


def run(command, log, label):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label} took longer than {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        detail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise BenchError(f"{label} exited with {result.returncode}: " + " / ".join(detail))
    return result.stdout


def run_bench(name, source, top, figure, work):
    # Compile the RTL with its testbench
    # Only the testbench carries a timescale, so Icarus's timescale warning is left out.
    image = work / f"{name}.vvp"
    for path in (RTL, source):
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")
    print(f"logic: compiling {RTL} with {source}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), RTL, source],
        work / f"{name}_compile.log", f"iverilog on {source}")

    # Simulate and read the summary
    print(f"logic: running {top}", flush=True)
    output = run(["vvp", "-n", str(image)], work / f"{name}.log", f"vvp on {top}")
    for line in output.splitlines():
        if line.startswith(f"trim_ctrl {name}:"):
            print(f"logic: {line}")
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(f"logic: {line}")
    if len(failed) > SHOWN_FAILURES:
        print(f"logic: {len(failed) - SHOWN_FAILURES} more failures in {work / f'{name}.log'}")
    count = read_figure(output, figure, f"trim_ctrl {name} done")
    if count == 0 and failed:
        raise BenchError(f"{top} printed {len(failed)} failures but counted none")
    return count


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not on PATH", file=sys.stderr)
            return 1

    work = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    work.mkdir(parents=True, exist_ok=True)

    # Print each figure only when its testbench ran to the end
    status = 0
    for name, source, top, figure in BENCHES:
        try:
            count = run_bench(name, source, top, figure, work)
        except BenchError as error:
            print(f"logic: {name} failed: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{figure} = {count}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
