"""crest-stack datasheet"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from crest import corners

CONFIGURATIONS = (
    ("crest", "four analog blocks extracted"),
    ("crest_schematic", "schematic"),
    ("crest_core", "core extracted, other blocks schematic"),
    ("crest_stage2", "second stage extracted, other blocks schematic"),
    ("crest_bias", "bias extracted, other blocks schematic"),
    ("crest_midrail", "mid-rail extracted, other blocks schematic"),
)
ROW_SOURCES = {
    "model_agreement": "model against the extracted macro",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow_setup_slack": "routed logic, slow and fast Liberty",
    "flow_hold_slack": "routed logic, slow and fast Liberty",
    "flow_violations": "routed logic",
}
NO_CORNER = {"logic_bench", "logic_reset", "flow_setup_slack", "flow_hold_slack", "flow_violations"}

PINS = """| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | I/O rail |
| vss | ground | 0 V | substrate and ground |
| vlogic | supply | 1.71 to 1.89 V | logic rail of the trim decoder and the pin inputs |
| in | input | 1.0 to 2.3 V | reference input |
| out | output | 1.0 to 2.3 V | copy of in, for a 10 pF on-die load |
| iref | input | 10 uA into the pin | zero-TC current for the trim DAC |
| trim[5:0] | input | vlogic | two's complement trim code, -32 to +31 |
| en | input | vlogic | high enables the buffer |"""

DIAGRAM = """```
 vdd ──┬──────────────┬──────────────────────────────────────────────
       │ midrail      │ bias (beta multiplier, start-up, cascode taps)
       │ vmid         ▼
 in ──1k──► stage1 (pair, tracking cascodes, fold) ── o1 ──► stage2 ──┬──► out
            ▲ fl   fr ▲                                                │  10 pF
            └ trimdac ┘ ◄── iref 10 uA                                 │
              ▲ sel, selb ◄── trim_ctrl ◄── trim[5:0], en (vlogic)     │
            inn ◄──────────────────────────────────────────────────────┘
```"""

IMAGES = [
    ("Error against input after trim (model)", "img/model_error_vs_input.png"),
    ("Error against input at code 0, three corners (schematic)", "img/error_vs_input.png"),
    ("Loop gain and phase (schematic)", "img/loop_gain.png"),
    ("Step response (schematic)", "img/step.png"),
    ("Input noise (model)", "img/model_noise.png"),
    ("Untrimmed offset, 200 samples (core extracted)", "img/offset_untrimmed.png"),
    ("Trimmed offset, 60 samples (core extracted)", "img/offset_trimmed.png"),
    ("Trimmed drift over temperature against the code (core extracted)", "img/drift_vs_code.png"),
    ("Model against transistors over the trim grid", "img/model_vs_transistors.png"),
    ("Trimmed offset of 1,000 parts (model)", "img/model_trimmed_temp.png"),
    ("crest_core layout", "img/crest_core_layout.png"),
]


class DatasheetError(ValueError):
    pass


def read_rows(limits_path):
    with open(limits_path, "rb") as handle:
        table = tomllib.load(handle)
    rows = {}
    for row in table.get("spec", []):
        bar = []
        if "min" in row:
            bar.append(f"at least {row['min']:g}")
        if "max" in row:
            bar.append(f"at most {row['max']:g}")
        rows[row["name"]] = dict(about=row.get("about", ""), limit=" and ".join(bar), unit=row.get("unit", ""),
                                 stretch=row.get("stretch", False))
    return rows


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: garbled line {record}") from None
            values.setdefault(record["row"], []).append((record["where"], number))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_verdict(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise DatasheetError(f"{path} is not JSON") from None
    if not isinstance(report.get("verdict"), str) or not isinstance(report.get("release"), bool):
        raise DatasheetError(f"{path} has no verdict or release flag")
    return f"SIGNOFF {report['verdict']}" + (" with --release" if report["release"] else "")


def worst(entries, limit_text):
    """The entry nearest its bar.

    Between two bars, that is the entry with the least room to the nearer bar. Against a lone
    minimum it is the least entry, and against a lone maximum the largest magnitude.
    """
    low = re.search(r"at least (\S+)", limit_text)
    high = re.search(r"at most (\S+)", limit_text)
    if not low and not high:
        raise DatasheetError(f"no bar in the limit '{limit_text}'")
    try:
        low, high = (float(match.group(1)) if match else None for match in (low, high))
    except ValueError:
        raise DatasheetError(f"unreadable bar in the limit '{limit_text}'") from None
    if low is not None and high is not None:
        return min(entries, key=lambda entry: min(entry[1] - low, high - entry[1]))
    if low is not None:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: abs(entry[1]))


def typical(entries):
    at_tt = [value for where, value in entries if where == "tt" or where.startswith("tt ")]
    return at_tt[0] if at_tt else None


def section(path, heading):
    """The text under a heading, up to the next heading of the same level"""
    text = Path(path).read_text()
    level = heading.split()[0]
    match = re.search(rf"^{re.escape(heading)}\n(.*?)(?=^{level} |\Z)", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{path} has no section '{heading}'")
    return match.group(1).strip()


def tables(text):
    return "\n".join(line for line in text.splitlines() if line.startswith("|"))


def build(runs, run_name, verdicts):
    lines = ["# crest-stack datasheet", "",
             "This datasheet is generated by crest/datasheet.py (`make datasheet`) from the sign-off tables of "
             f"{run_name}, and from the records under doc/. Do not edit it by hand.", "",
             "crest-stack is a trimmed unity-gain reference buffer, a SKY130 hard macro for a processor's "
             "power-management block. It copies a 1.0 to 2.3 V reference onto a 10 pF on-die load, and a 6-bit "
             "code set in production trims its offset to within 1.0 mV. It runs from the 3.0 to 3.6 V I/O rail "
             "with thin-oxide nfet_01v8 and pfet_01v8 devices only, every one stacked so that no terminal pair "
             "sees more than 1.95 V, running, disabled or in a 10 us supply ramp with vlogic rising with vdd.", "",
             DIAGRAM, "", "## Pins", "", PINS, "", "## Operating conditions", "",
             "| Corner | Process | R and C | vdd | Temperature | vlogic |", "|---|---|---|---|---|---|"]
    for name, corner in corners.load().items():
        levels = "typical" if corner.res == corner.cap == "nom" else f"{corner.res} R, {corner.cap} C"
        lines.append(f"| {name} | {corner.process} | {levels} | {corner.vdd:g} V | {corner.temp:g} C | "
                     f"{corner.vlogic:g} V |")
    lines += ["", "Stress rows run at 3.6 V on every corner, and again at -40 C with vlogic 1.89 V on the slow "
              "and fast processes. Offset, trim and model rows run 20 mismatch samples a corner.", "",
              "While vdd ramps, vlogic must rise with it, never below the lower of vdd and its own level, and en must "
              "be set low before vlogic is removed. A 10 us vdd ramp with vlogic absent or lagging, a 1 us ramp, and "
              "removing vlogic while the buffer is enabled each put more than 1.95 V across devices of the bias, the "
              "core or the output stage.", "",
              "## Characteristics", "",
              "Typical is the tt figure (the first sample where mismatch is drawn). Worst is the figure nearest its "
              "limit over every corner, sample and condition that the sign-off ran.", "",
              "| Row | Limit | Typical | Worst | Where | Source | Configuration |",
              "|---|---|---|---|---|---|---|"]
    for name, source in CONFIGURATIONS:
        if name not in runs:
            continue
        rows, values = runs[name]
        for row, info in rows.items():
            unit = f" {info['unit']}" if info["unit"] else ""
            entries = values.get(row)
            label = f"{row}{' (stretch)' if info['stretch'] else ''}"
            if not entries:
                lines.append(f"| {label} | {info['limit']}{unit} | not measured | | | | {name} |")
                continue
            where, figure = worst(entries, info["limit"])
            centre = typical(entries)
            centre_text = f"{centre:.4g}{unit}" if centre is not None else ""
            where = "no corner" if row in NO_CORNER else where
            lines.append(f"| {label} | {info['limit']}{unit} | {centre_text} | {figure:.4g}{unit} | {where} | "
                         f"{ROW_SOURCES.get(row, source)} | {name} |")
    lines += ["", "Verdicts of the same run: " + ", ".join(f"{k} {v}" for k, v in verdicts.items()) + ".", ""]

    lines += ["## Curves", ""]
    for title, image in IMAGES:
        lines += [f"**{title}**", "", f"![{title}]({image})", ""]

    lines += ["## Oxide breakdown in the output stage", "",
              "From `make breakdown` (doc/breakdown.md), tt, schematic.", "",
              tables(Path("doc/breakdown.md").read_text()), "",
              "## Crossings", "", "From `make crossings` (doc/corners.md).", "",
              tables(section("doc/corners.md", "## Results")), "",
              "## Mismatch record", "", "From `make mismatch` (doc/mismatch.md).", "",
              tables(Path("doc/mismatch.md").read_text()), "",
              "## Trimmed offset of 1,000 parts (model)", "", "From `make model-records` (doc/model.md).", "",
              tables(section("doc/model.md", "## Trimmed offset of 1,000 parts")), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run.")
    parser.add_argument("signoff", help="folder that holds build/signoff/NAME of the run")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        runs = {}
        for name, _ in CONFIGURATIONS:
            limits = Path("signoff") / f"{name}.limits.toml"
            runs[name] = (read_rows(limits), read_values(Path(arguments.signoff) / name))
        verdicts = {name: read_verdict(Path(arguments.signoff) / name / "report.json")
                    for name, _ in CONFIGURATIONS}
        text = build(runs, arguments.run, verdicts)
    except (DatasheetError, corners.CornerError, OSError, ValueError) as problem:
        print(f"datasheet failed: {problem}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
