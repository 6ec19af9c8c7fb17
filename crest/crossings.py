# Crossing runs outside CI

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from crest import corners as limits

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crest.toml"
BENCHES = ("function", "gain", "loop", "step", "startup", "stress_on", "stress_off", "ramp")
BLOCKS = ("dac", "stage1", "midrail")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b[^:]*: (.*)$")
BLOCK_MISSES = {
    "dac": (re.compile(r"^monotonic (yes|no)"), "monotonic"),
    "stage1": (re.compile(r"^stage1 window misses (\d+)"), "window misses"),
    "midrail": (re.compile(r"^midrail misses (\d+)"), "misses"),
}
BLOCK_FIGURES = {
    "dac": re.compile(r"^(mean LSB .*|worst carry DNL .*)$"),
    "stage1": re.compile(r"^(stage1 window misses .*)$"),
    "midrail": re.compile(r"^(largest move from idle .*|supply current idle .*|vmid idle .*)$"),
}


@dataclass
class Crossing:
    name: str
    base: str
    conditions: dict
    corner_name: str = ""
    results: list = field(default_factory=list)

    @property
    def described(self):
        text = ", ".join(f"{key} {value}" for key, value in self.conditions.items())
        return f"{self.base}, {text}" if text else self.base


def crossings():
    """The crossings that the specification's ranges allow, as corners with conditions on top."""
    table = []
    for base, process in (("slow", "ss"), ("fast", "ff")):
        for temp in (-40, 125):
            for vdd in (3.0, 3.6):
                for vlogic in (1.71, 1.89):
                    name = f"{process}_t{temp}_v{vdd}_l{vlogic}".replace("-", "m").replace(".", "p")
                    table.append(Crossing(name, base, {"temp": temp, "vdd": vdd, "vlogic": vlogic}))
    for base, process, level in (("slow", "ss", "low"), ("fast", "ff", "high")):
        for vdd in (3.0, 3.6):
            name = f"{process}_{level}_rc_v{vdd}".replace(".", "p")
            table.append(Crossing(name, base, {"res": level, "cap": level, "vdd": vdd}))
    table.append(Crossing("tt_t125_v3p0", "tt", {"temp": 125, "vdd": 3.0}))
    return table


def say(text):
    print(f"crossings: {text}", flush=True)


def write_config(folder, table, corners):
    """A configuration with one more corner for each R and C crossing, which --at cannot set."""
    lines = [f'include = "{CONFIG}"', ""]
    for crossing in table:
        levels = {key: crossing.conditions[key] for key in ("res", "cap") if key in crossing.conditions}
        if not levels:
            crossing.corner_name = crossing.base
            continue
        corner = corners[crossing.base].at(crossing.name, **levels)
        crossing.corner_name = corner.name
        lines += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}",
                  f'res = "{corner.res}"', f'cap = "{corner.cap}"',
                  f"params = {{vlogic = {corner.vlogic:g}}}", ""]
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def run_logged(command, log, folder, environment=None):
    """Run a command, append its output and exit status to log, and return its time in seconds."""
    start = time.monotonic()
    with open(log, "a") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - start
    with open(log, "a") as handle:
        handle.write(f"crossings: exit {done.returncode} after {seconds:.0f} s\n")
    return seconds


def run_bench(config, crossing, bench, folder, netlist=()):
    """One bench through signoff sim at one crossing; returns the rows that it printed."""
    at = []
    for key in ("vdd", "temp", "vlogic"):
        if key in crossing.conditions:
            at += ["--at", f"{key}={crossing.conditions[key]}"]
    log = folder / f"{crossing.name}_{bench}.log"
    command = ["signoff", "sim", "-j", "1", str(config), bench, "--corner", crossing.corner_name,
               *at, *netlist, "--out", str(folder / "runs" / f"{crossing.name}_{bench}")]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
    seconds = run_logged(command, log, ROOT)

    # Drop the waveforms, which reach a GB a stress run; the logs stay
    for raw in (folder / "runs" / f"{crossing.name}_{bench}").rglob("*.raw"):
        raw.unlink()
    result = read_bench_log(bench, log)
    say(f"{crossing.name} {bench}: {len(result[1])} rows in {seconds:.0f} s")
    return result


def read_bench_log(bench, log):
    if not log.is_file():
        return bench, [(bench, "not measured", f"{log.name} is missing")], 0.0
    text = log.read_text(errors="replace")
    rows = [(m.group(1), m.group(2), m.group(3)) for line in text.splitlines() if (m := ROW.match(line))]
    ended = re.search(r"^crossings: exit (-?\d+) after (\d+) s$", text, re.M)
    seconds = float(ended.group(2)) if ended else 0.0
    if ended and ended.group(1) != "0" and not rows:
        rows.append((bench, "not measured", f"signoff sim exited {ended.group(1)}, see {log.name}"))
    if not rows:
        rows.append((bench, "not measured", f"no row printed, see {log.name}"))
    return bench, rows, seconds


def run_block(corners, crossing, block, folder):
    """A block bench through its own top deck, judged by the windows that the bench holds."""
    deck = folder / "blocks" / f"{block}_{crossing.name}.sp"
    log = folder / f"{crossing.name}_{block}.log"
    corner = corners[crossing.base].at(crossing.name, **crossing.conditions)
    try:
        lines = limits.header(corner, f"crest-stack {block} bench, {crossing.name}")
    except limits.CornerError as error:
        return block, [(block, "not measured", str(error))], 0.0
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines + [f".include {ROOT / 'benches' / 'blocks' / f'{block}.sp'}", ".end"]) + "\n")
    log.write_text("")
    seconds = run_logged(["ngspice", "-b", "-D", f"corner={crossing.name}", deck.name], log, deck.parent,
                         {**os.environ, "ROOT": str(ROOT)})
    result = read_block_log(block, log)
    say(f"{crossing.name} {block}: {result[1][0][1]} in {seconds:.0f} s")
    return result


def read_block_log(block, log):
    if not log.is_file():
        return block, [(f"block {block}", "not measured", f"{log.name} is missing")], 0.0
    text = log.read_text(errors="replace")
    ended = re.search(r"^crossings: exit (-?\d+) after (\d+) s$", text, re.M)
    seconds = float(ended.group(2)) if ended else 0.0
    pattern, what = BLOCK_MISSES[block]
    found = [line for line in text.splitlines() if pattern.match(line)]
    figures = "; ".join(m.group(1) for line in text.splitlines() if (m := BLOCK_FIGURES[block].match(line)))
    body = text.split("crossings: exit")[0]
    if (ended and ended.group(1) != "0") or f"{block} bench done" not in text or not found:
        rows = [(f"block {block}", "not measured", f"bench stopped, see {log.name}")]
    elif re.search(r"\b(nan|error)\b", body, re.I):
        rows = [(f"block {block}", "not measured", f"bench printed an error or NaN, see {log.name}")]
    else:
        value = pattern.match(found[-1]).group(1)
        good = value == "yes" if block == "dac" else int(value) == 0
        rows = [(f"block {block}", "met" if good else "missed", f"{what} {value}; {figures}")]
    return block, rows, seconds


def row_corners():
    """Rows that the limits hold at named corners only, with those corners."""
    data = tomllib.loads((ROOT / "signoff" / "crest.limits.toml").read_text())
    return {row["name"]: row["corners"] for row in data.get("spec", []) if "corners" in row}


def summary(table, started, jobs, seconds):
    lines = [f"# Crossing runs of {started}", "",
             f"Command: `make crossings` ({jobs} jobs at once), {seconds / 60:.0f} min in all.", "",
             "| Crossing | Conditions | Bench | Row | Verdict | Figure |", "|---|---|---|---|---|---|"]
    counts = {"met": 0, "missed": 0, "not measured": 0}
    named = row_corners()
    for crossing in table:
        for bench, rows, _ in crossing.results:
            for row, verdict, text in rows:
                # Skip a row that the limits hold at other corners only, such as function_typical at tt
                if crossing.base not in named.get(row, [crossing.base]):
                    continue
                counts[verdict] += 1
                lines.append(f"| {crossing.name} | {crossing.described} | {bench} | {row} | {verdict} | {text} |")
    lines += ["", f"{counts['met']} met, {counts['missed']} missed, {counts['not measured']} not measured."]

    # Add one line a crossing with the worst row of each bench
    names = [bench for bench, _, _ in table[0].results] if table and table[0].results else []
    lines += ["", "| Crossing | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    rank = {"missed": 0, "not measured": 1, "met": 2}
    for crossing in table:
        cells = []
        for bench, rows, _ in crossing.results:
            kept = [row for row in rows if crossing.base in named.get(row[0], [crossing.base])]
            if not kept:
                cells.append("")
                continue
            row, verdict, text = min(kept, key=lambda item: rank[item[1]])
            figure = re.match(r"^([-\d.e+]+ \S+)", text) or re.match(r"^([^;]+);", text)
            cells.append(f"{verdict}, {figure.group(1) if figure else text}" if verdict != "not measured" else verdict)
        lines.append(f"| {crossing.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crest.crossings",
                                     description="Run the benches at the crossings and write a summary.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", action="append", default=[], help="crossing names to run")
    parser.add_argument("--bench", action="append", default=[], help="benches or blocks to run")
    parser.add_argument("--summarize", action="store_true", help="read the logs of an earlier run, run nothing")
    parser.add_argument("--schematic", action="store_true", help="simulate the core from its schematic, not its layout")
    options = parser.parse_args(argv)

    folder = ROOT / options.out
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corners = limits.load()
    except limits.CornerError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    table = crossings()
    if options.only:
        unknown = set(options.only) - {c.name for c in table}
        if unknown:
            print(f"crossings: error: no crossing {', '.join(sorted(unknown))}", file=sys.stderr)
            return 1
        table = [c for c in table if c.name in options.only]
    benches = [b for b in BENCHES if not options.bench or b in options.bench]
    blocks = [b for b in BLOCKS if not options.bench or b in options.bench]
    config = write_config(folder, table, corners)
    if options.summarize:
        for crossing in table:
            for bench in benches:
                crossing.results.append(read_bench_log(bench, folder / f"{crossing.name}_{bench}.log"))
            for block in blocks:
                crossing.results.append(read_block_log(block, folder / f"{crossing.name}_{block}.log"))
        logs = list(folder.glob("*.log"))
        if not logs:
            print(f"crossings: error: no logs in {folder}", file=sys.stderr)
            return 1
        newest = date.fromtimestamp(max(log.stat().st_mtime for log in logs)).isoformat()
        seconds = sum(result[2] for crossing in table for result in crossing.results) / options.jobs
        text, counts = summary(table, newest, options.jobs, seconds)
        (folder / "summary.md").write_text(text)
        say(f"wrote {folder / 'summary.md'} from the logs: {counts['met']} met, {counts['missed']} missed,"
            f" {counts['not measured']} not measured")
        return 1 if counts["not measured"] else 0

    # Run every bench at every crossing, the longest first
    order = {"stress_off": 0, "stress_on": 1, "ramp": 2, "startup": 3}
    work = [(crossing, bench) for crossing in table for bench in benches]
    work.sort(key=lambda item: order.get(item[1], 9))
    work += [(crossing, block) for crossing in table for block in blocks]
    started = date.today().isoformat()
    say(f"{len(table)} crossings, {len(work)} runs, {options.jobs} at once")
    begin = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = []
        for crossing, bench in work:
            if bench in BLOCKS:
                futures.append((crossing, pool.submit(run_block, corners, crossing, bench, folder)))
            else:
                futures.append((crossing, pool.submit(run_bench, config, crossing, bench, folder,
                                                         ("--schematic",) if options.schematic else ())))
        for crossing, future in futures:
            crossing.results.append(future.result())

    # Keep the bench order in the table
    rank = {name: k for k, name in enumerate(BENCHES + BLOCKS)}
    for crossing in table:
        crossing.results.sort(key=lambda item: rank[item[0]])
    text, counts = summary(table, started, options.jobs, time.monotonic() - begin)
    (folder / "summary.md").write_text(text)
    say(f"wrote {folder / 'summary.md'}: {counts['met']} met, {counts['missed']} missed,"
        f" {counts['not measured']} not measured")
    return 1 if counts["not measured"] else 0


if __name__ == "__main__":
    sys.exit(main())
