"""Mismatch record"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/crest.toml"
CORNER = "tt"
RUNS = Path("build/signoff")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class RecordError(Exception):
    pass


def say(text):
    print(f"mismatch: {text}", flush=True)


# Read signoff's figures

def read_values(path, row, count):
    """Return {sample: value} of one row from a values.csv, which must hold samples 1 to count."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} not found")
    values, netlists = {}, set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise RecordError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            if line["row"] != row:
                continue
            match = SAMPLE.match(line["where"].strip())
            if not match:
                raise RecordError(f"{path}: cannot read the place '{line['where']}' of row {row}")
            try:
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: row {row}, {line['where']}: '{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: row {row}, {line['where']}: {value}")
            sample = int(match.group(2))
            if sample in values:
                raise RecordError(f"{path}: row {row} has sample {sample} twice")
            values[sample] = value
            netlists.add(line["netlist"])
    absent = sorted(set(range(1, count + 1)) - set(values))
    if absent:
        raise RecordError(f"{path}: row {row} lacks {len(absent)} of {count} samples, first {absent[0]}")
    return {sample: values[sample] for sample in range(1, count + 1)}, sorted(netlists)


def read_figures(path):
    """Return the "name = number" figures that a command bench printed."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} not found")
    figures = {}
    for text in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(text)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: '{text.strip()}' is not a number") from None
    return figures


def extracted_cells(folder):
    """Cells that a run simulated from their extracted layout, read from its netlist."""
    path = Path(folder) / f"{CORNER}_sample_1" / "cells.spice"
    if not path.is_file():
        raise RecordError(f"{path} not found")
    return sorted(set(re.findall(r"^\* (\w+), extracted by Magic", path.read_text(errors="replace"), re.M)))


def trim_codes(folder, count):
    codes = {}
    for sample in range(1, count + 1):
        figures = read_figures(Path(folder) / f"{CORNER}_sample_{sample}" / "command.log")
        if "trim_code" not in figures:
            raise RecordError(f"sample {sample} printed no trim_code")
        codes[sample] = int(figures["trim_code"])
    return codes


# Summarise

def summary(values):
    """Mean, sigma and the value of largest magnitude, with its sample."""
    if len(values) < 2:
        raise RecordError("a summary needs at least two samples")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1))
    worst = max(values, key=lambda sample: (abs(values[sample]), -sample))
    return {"count": len(numbers), "mean": mean, "sigma": sigma, "worst": values[worst],
            "worst_sample": worst, "low": min(numbers), "high": max(numbers)}


def correlation(first, second):
    samples = sorted(first)
    if samples != sorted(second) or len(samples) < 3:
        raise RecordError("correlation needs the same samples, at least three")
    x = [first[s] for s in samples]
    y = [second[s] for s in samples]
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    sxx = sum((a - mean_x) ** 2 for a in x)
    syy = sum((b - mean_y) ** 2 for b in y)
    if sxx == 0 or syy == 0:
        raise RecordError("correlation of a constant")
    return sxy / math.sqrt(sxx * syy)


# Run and record

def simulate(bench, count):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(count)]
    say("running " + " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:])
        sys.stderr.write(result.stderr[-3000:])
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}")
    for text in result.stdout.splitlines():
        if text.startswith("row "):
            say(text)
    return " ".join(command)


def histogram(path, values, title, label, limit=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.hist(list(values.values()), bins=20, color="#4a78a8", edgecolor="white")
    for bound in limit or []:
        axes.axvline(bound, color="#b03030", linestyle="--", linewidth=1)
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


def scatter(path, codes, drift):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.plot([codes[s] for s in codes], [drift[s] for s in codes], "o", markersize=3, color="#4a78a8")
    axes.axhline(2.0, color="#b03030", linestyle="--", linewidth=1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trimmed offset over temperature (mV)")
    axes.set_title("Trimmed drift against the trim code", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


def table_row(name, unit, stats):
    return (f"| {name} | {stats['count']} | {stats['mean']:+.3f} {unit} | {stats['sigma']:.3f} {unit} | "
            f"{stats['worst']:+.3f} {unit} (sample {stats['worst_sample']}) |")


def record(untrimmed_count, trim_count, images, document, simulate_first=True):
    if simulate_first:
        commands = [simulate("untrimmed", untrimmed_count), simulate("trim", trim_count)]
    else:
        commands = [" ".join(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(count)])
                    + " (run before, figures read again with --reuse)"
                    for bench, count in (("untrimmed", untrimmed_count), ("trim", trim_count))]
    untrimmed, untrimmed_netlists = read_values(RUNS / "crest.sim.untrimmed/spec/values.csv",
                                                "offset_untrimmed", untrimmed_count)
    supply, trim_netlists = read_values(RUNS / "crest.sim.trim/spec/values.csv",
                                        "offset_trimmed_supply", trim_count)
    temp, _ = read_values(RUNS / "crest.sim.trim/spec/values.csv", "offset_trimmed_temp", trim_count)
    codes = trim_codes(RUNS / "crest.sim.trim/spec/trim", trim_count)

    stats = {"untrimmed": summary(untrimmed), "supply": summary(supply), "temp": summary(temp),
             "code": summary({s: float(c) for s, c in codes.items()})}
    linked = correlation({s: abs(float(c)) for s, c in codes.items()}, temp)
    for name, figures in stats.items():
        say(f"{name}: mean {figures['mean']:+.4f}, sigma {figures['sigma']:.4f}, "
            f"worst {figures['worst']:+.4f} at sample {figures['worst_sample']}")
    say(f"correlation of the trimmed drift over temperature with |code|: {linked:+.3f}")

    images = Path(images)
    images.mkdir(parents=True, exist_ok=True)
    histogram(images / "offset_untrimmed.png", untrimmed,
              f"Offset before trim, {untrimmed_count} samples, tt", "out - in at code 0 (mV)", [-12, 12])
    histogram(images / "offset_trimmed.png", supply,
              f"Trimmed offset over supply, {trim_count} samples, tt", "largest |out - in| (mV)", [1.0])
    scatter(images / "drift_vs_code.png", codes, temp)

    drawn = sorted(set(extracted_cells(RUNS / "crest.sim.untrimmed/spec/untrimmed"))
                   | set(extracted_cells(RUNS / "crest.sim.trim/spec/trim")))
    netlist = (", ".join(drawn) + " extracted from its layout, the other blocks from their schematics") if drawn \
        else "every block from its schematic"
    day = datetime.date.today().isoformat()
    text = [
        "# Mismatch record",
        "",
        "This file and its three plots are generated by `crest/mismatch.py` (`make mismatch`). Do not edit them.",
        "",
        f"The untrimmed bench ran on {untrimmed_count} mismatch samples and the trim bench on {trim_count}, "
        f"at the typical corner (tt, 3.3 V, 27 C), with seeds 1 to N as signoff draws them. "
        f"The netlist had {netlist}, and the run was made on {day} by",
        "",
        *[f"    {command}" for command in commands],
        "",
        "| Figure | Samples | Mean | Sigma | Worst |",
        "|---|---|---|---|---|",
        table_row("Offset before trim, code 0, in 1.65 V", "mV", stats["untrimmed"]),
        table_row("Trimmed offset over supply", "mV", stats["supply"]),
        table_row("Trimmed offset over temperature", "mV", stats["temp"]),
        table_row("Trim code", "", stats["code"]),
        "",
        f"The trimmed offset over temperature correlates with the magnitude of the trim code by {linked:+.2f} "
        "over these samples, because the DAC current is zero-TC while gm1 follows the bias resistor.",
        "",
        "| Offset before trim | Trimmed offset over supply | Trimmed drift against the code |",
        "|---|---|---|",
        "| ![untrimmed](img/offset_untrimmed.png) | ![trimmed](img/offset_trimmed.png) | ![drift](img/drift_vs_code.png) |",
        "",
    ]
    Path(document).write_text("\n".join(text))
    say(f"wrote {document}")
    return stats


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crest.mismatch",
                                     description="Run and record the untrimmed and trimmed offsets over mismatch samples.")
    parser.add_argument("--untrimmed", type=int, default=200, help="samples of the untrimmed bench")
    parser.add_argument("--trim", type=int, default=60, help="samples of the trim bench")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--document", default="doc/mismatch.md")
    parser.add_argument("--reuse", action="store_true", help="read the last runs instead of simulating")
    options = parser.parse_args(argv)
    try:
        record(options.untrimmed, options.trim, options.images, options.document, not options.reuse)
    except RecordError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
