# Gate-oxide breakdown record

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "crest_stage2.spice"
SUBCKT = "crest_stage2"
BENCH = ROOT / "benches" / "breakdown" / "buffer.sp"
LIMITS = ROOT / "signoff" / "crest.limits.toml"
DOC = ROOT / "doc" / "breakdown.md"
CORNER = "tt"
RESISTORS = (1e3, 1e4, 1e5, 1e6)
LEVELS = ("1.0", "1.65", "2.3")
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_01v8$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MARKER = re.compile(r"^breakdown: level (\S+)$")
DONE = "breakdown bench done"
DC_FIGURES = ("vs_dc", "in_dc", "out_dc", "supply_dc")
AC_FIGURES = ("out_re", "out_im", "inn_re", "inn_im")

# As the gain bench: the point must follow the input within 50 mV, and the loop must lie
# within 5 deg of the real axis at 0.1 mHz.
FOLLOW_V = 0.05
PHASE_SLOPE = 0.0875

ROLES = {
    "xmcs": "common source",
    "xmcn": "NMOS cascode",
    "xmps": "PMOS load",
    "xmpc": "PMOS cascode",
    "xmip": "dis2 pull-up from ena",
    "xmin": "dis2 pull-down",
    "xmiq": "dis2 pull-up from vlogic",
    "xmcl": "o1 clamp",
}


class BreakdownError(Exception):
    pass


def say(text):
    print(f"breakdown: {text}", flush=True)


# Devices of the output stage

@dataclass(frozen=True)
class Device:
    names: tuple
    gate: str
    drain: str
    fingers: int

    @property
    def label(self):
        return "/".join(self.names)

    @property
    def key(self):
        return "_".join(self.names)


def netlist_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"{path} not found")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise BreakdownError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def devices(path=CELL, subckt=SUBCKT):
    """One device a distinct (gate, drain) pair of the kit MOSFETs in subckt, in order of first appearance."""
    groups = {}
    inside = found = False
    for line in netlist_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if not nets or not MOSFET.match(nets[-1]):
            continue
        if len(nets) != 5:
            raise BreakdownError(f"{path}: {words[0]} has {len(nets) - 1} terminals, not 4")
        drain, gate = nets[0], nets[1]

        # Fingers are named like xmcn_0, xmcn_1 and share their gate and drain
        name = re.sub(r"_\d+$", "", words[0])
        group = groups.setdefault((gate, drain), {"names": set(), "fingers": 0})
        group["names"].add(name)
        group["fingers"] += 1
    if not found:
        raise BreakdownError(f"{path}: no subcircuit {subckt}")
    if not groups:
        raise BreakdownError(f"{path}: {subckt} holds no kit MOSFET")
    return [Device(tuple(sorted(group["names"])), gate, drain, group["fingers"])
            for (gate, drain), group in groups.items()]


def faulted_copy(source, target, device, ohms, subckt=SUBCKT):
    """Copy the cell with one resistor from the device's gate to its drain, added just above .ends."""
    lines = Path(source).read_text().splitlines(keepends=True)
    inside = False
    end = None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside = len(words) > 1 and words[1] == subckt
        elif words[:1] == [".ends"] and inside:
            end = number
            break
    if end is None:
        raise BreakdownError(f"{source}: no end of subcircuit {subckt}")
    if any(line.lower().split()[:1] == ["rbreakdown"] for line in lines):
        raise BreakdownError(f"{source} already has an instance rbreakdown")
    added = f"rbreakdown {device.gate} {device.drain} {ohms:.0f}\n"
    Path(target).write_text("".join(lines[:end] + [added] + lines[end:]))


def ohms_text(ohms):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if ohms >= scale:
            return f"{ohms / scale:g} {unit}"
    return f"{ohms:g} Ohm"


# Reading a run's log

@dataclass
class Level:
    vs: float = None
    vin: float = None
    out: float = None
    supply: float = None
    loop: complex = None
    problem: str = ""

    @property
    def offset_mv(self):
        return 1000 * (self.out - self.vin)

    @property
    def supply_ua(self):
        # i(vsup) flows into the source's positive terminal, so the supply current is its negative
        return -1e6 * self.supply

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.loop))


def read_log(path):
    """The levels of one bench log. A missing, cut or garbled log raises BreakdownError."""
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"{path} not found")
    text = path.read_text(errors="replace")
    if DONE not in text.splitlines():
        raise BreakdownError(f"{path} stops before '{DONE}'")

    # Split the log at the level markers
    sections = {}
    current = None
    for line in text.splitlines():
        if line == DONE:
            break
        marker = MARKER.match(line)
        if marker:
            current = marker.group(1)
            if current in sections:
                raise BreakdownError(f"{path}: level {current} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    if list(sections) != list(LEVELS):
        raise BreakdownError(f"{path}: levels {', '.join(sections) or 'none'}, expected {', '.join(LEVELS)}")
    return {level: read_level(path, level, lines) for level, lines in sections.items()}


def read_level(path, level, lines):
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in DC_FIGURES + AC_FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise BreakdownError(f"{path}: {name} twice at level {level}")
        try:
            number = float(value)
        except ValueError:
            raise BreakdownError(f"{path}: {name} = {value} at level {level} is not a number") from None
        if not math.isfinite(number):
            raise BreakdownError(f"{path}: {name} = {value} at level {level}")
        figures[name] = number

    # A level without figures is a circuit that ngspice could not solve, which is a result
    result = Level()
    if any("Transient op started" in line for line in lines):
        result.problem = "no DC solution, only a transient op"
        return result
    if not all(name in figures for name in DC_FIGURES):
        if any(name in figures for name in DC_FIGURES):
            raise BreakdownError(f"{path}: part of the operating point is missing at level {level}")
        result.problem = "no operating point"
        return result
    result.vs, result.vin, result.out, result.supply = (figures[name] for name in DC_FIGURES)
    if not all(name in figures for name in AC_FIGURES):
        if any(name in figures for name in AC_FIGURES):
            raise BreakdownError(f"{path}: part of the loop is missing at level {level}")
        result.problem = "no AC solution"
        return result
    if figures["inn_re"] == 0 and figures["inn_im"] == 0:
        raise BreakdownError(f"{path}: v(inn) is zero at level {level}")

    # The probe drives inn against out, so the loop gain is -v(out)/v(inn)
    result.loop = -complex(figures["out_re"], figures["out_im"]) / complex(figures["inn_re"], figures["inn_im"])
    return result


# Runs

@dataclass
class Run:
    name: str
    device: Device = None
    ohms: float = None
    levels: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0

    @property
    def described(self):
        if self.device is None:
            return "reference, no resistor"
        return f"{self.device.label}, {ohms_text(self.ohms)} from {self.device.gate} to {self.device.drain}"


def plan(cell=CELL):
    runs = [Run("reference")]
    for device in devices(cell):
        for ohms in RESISTORS:
            runs.append(Run(f"{device.key}_{ohms:.0f}", device, ohms))
    return runs


def simulate(run, folder):
    """Write the run's cell copy and top deck, run ngspice and read its log into run."""
    place = folder / run.name
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir(parents=True)
    stage2 = place / "crest_stage2.spice"
    if run.device is None:
        shutil.copy(CELL, stage2)
    else:
        faulted_copy(CELL, stage2, run.device, run.ohms)

    # The top deck takes its models and conditions from the locked corner
    deck = place / f"{run.name}.sp"
    made = subprocess.run([sys.executable, "-m", "crest.corners", "deck", CORNER,
                           "--title", f"crest-stack breakdown bench, {run.name}",
                           "--include", str(BENCH), "--out", str(deck)],
                          cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        raise BreakdownError(f"crest.corners could not write {deck}: {made.stderr.strip()}")

    # Line-buffer stdout, so that ngspice's notes on stderr land in the level they belong to
    log = place / f"{run.name}.log"
    environment = {**os.environ, "ROOT": str(ROOT), "BREAKDOWN_STAGE2": str(stage2)}
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "-D", f"run={run.name}", deck.name],
                              cwd=place, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    run.seconds = time.monotonic() - start
    try:
        if done.returncode != 0:
            raise BreakdownError(f"ngspice exited {done.returncode}, see {log.relative_to(ROOT)}")
        run.levels = read_log(log)
    except BreakdownError as error:
        run.failure = str(error)
    return run


# Judging and writing the record

FIGURES = (("gain", "gain"), ("offset", "offset"), ("range", "output range"), ("follow", "following"))

# What the resistor joins in each device, for the user guide
PATHS = {
    "xmcs": "joins o1, the high-impedance output of the first stage, to the CS drain, so it shunts "
            "the first stage's gain",
    "xmcn": "joins the cascode gate vcn3, which is fed through 1.1 MOhm, to out, so out moves the CS drain",
    "xmps": "pulls vbp towards X, and vbp also biases the fold sources of the first stage",
    "xmpc": "joins the cascode gate vcp3 to out, which lowers the output resistance of the load",
    "xmip": "pulls dis2 up from ena against the pull-down xmin, and once dis2 passes the threshold of "
            "xmcl the clamp pulls o1 to vss",
    "xmiq": "pulls dis2 up from vlogic against the pull-down xmin, and once dis2 passes the threshold "
            "of xmcl the clamp pulls o1 to vss",
    "xmcl": "leaks o1 to dis2, which sits at vss while the buffer runs, so the first stage must supply "
            "the leak",
}


@dataclass(frozen=True)
class Limits:
    gain_db: float
    offset_mv: float
    follow_mv: float


def load_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise BreakdownError(f"{path} not found")
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    try:
        return Limits(float(rows["open_loop_gain"]["min"]), float(rows["offset_trimmed_supply"]["max"]),
                      float(rows["function_typical"]["max"]))
    except KeyError as error:
        raise BreakdownError(f"{path}: no {error} among the rows used here") from None


@dataclass
class Cells:
    gain: str
    offset: str
    low: str
    high: str
    supply: str
    broken: set


def listed(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def gain_cell(run, limits):
    """The lowest gain over the levels, or why the gain bench would fail, grouped by cause."""
    causes = {}
    for level in LEVELS:
        state = run.levels[level]
        if state.problem:
            causes.setdefault(state.problem, []).append(level)
        elif abs(state.out - state.vs) > FOLLOW_V:
            causes.setdefault("out leaves the input", []).append(level)
        elif state.loop.real < 0:
            causes.setdefault("negative loop gain", []).append(level)
        elif abs(state.loop.imag / state.loop.real) > PHASE_SLOPE:
            causes.setdefault("loop phase off the real axis", []).append(level)
    if causes:
        return "failed: " + "; ".join(f"{cause} at {listed(levels)} V" for cause, levels in causes.items()), True
    lowest = min(run.levels[level].gain_db for level in LEVELS)
    if lowest < limits.gain_db:
        return f"{lowest:.1f} dB *", True
    return f"{lowest:.1f} dB", False


def judge(run, reference, limits):
    """The table cells of one run; broken names the figures that pass their limit."""
    if run.failure:
        text = f"not measured: {run.failure}"
        return Cells(text, text, text, text, text, {name for name, _ in FIGURES})
    broken = set()
    gain, failed = gain_cell(run, limits)
    if failed:
        broken.add("gain")
    for state in run.levels.values():
        if state.problem or abs(state.out - state.vs) > FOLLOW_V:
            broken.add("follow")

    middle = run.levels["1.65"]
    if middle.problem:
        offset = supply = middle.problem
        broken.add("offset")
    else:
        offset = f"{middle.offset_mv:+.3f} mV" if abs(middle.offset_mv) < 10 else f"{middle.offset_mv:+.1f} mV"
        if abs(middle.offset_mv - reference.levels["1.65"].offset_mv) > limits.offset_mv:
            offset += " *"
            broken.add("offset")
        supply = f"{middle.supply_ua:.1f} uA"

    ends = []
    for level in ("1.0", "2.3"):
        state = run.levels[level]
        if state.problem:
            ends.append(state.problem)
            broken.add("range")
            continue
        text = f"{state.out:.4f} V"
        if 1000 * abs(state.out - state.vin) > limits.follow_mv:
            text += " *"
            broken.add("range")
        ends.append(text)
    return Cells(gain, offset, ends[0], ends[1], supply, broken)


def first_breaks(runs, judged, what):
    """The runs with the largest resistor that still breaks the figure, which a growing fault reaches first."""
    hits = [run for run in runs if run.device is not None and what in judged[run.name].broken]
    if not hits:
        return []
    largest = max(run.ohms for run in hits)
    return [run for run in hits if run.ohms == largest]


def describe(hits, what, limits):
    """One sentence on the softest breakdown that breaks a figure."""
    events = {
        "gain": f"the open-loop gain falls under {limits.gain_db:g} dB",
        "offset": f"the offset moves by more than {limits.offset_mv:g} mV",
        "range": f"the output misses 1.0 or 2.3 V by more than {limits.follow_mv:g} mV",
        "follow": f"the output leaves the input by more than {1000 * FOLLOW_V:g} mV",
    }
    if not hits:
        return f"No resistor from 1 kOhm to 1 MOhm on any device breaks the {dict(FIGURES)[what]}."
    event = events[what][0].upper() + events[what][1:]
    return f"{event} first at {ohms_text(hits[0].ohms)}, on {listed(run.device.label for run in hits)}."


def hard_summary(run):
    """What the buffer does with the hardest breakdown on a device."""
    if run.failure:
        return f"not measured: {run.failure}"
    states = [run.levels[level] for level in LEVELS]
    problems = [f"{state.problem} at in {level} V" for level, state in zip(LEVELS, states) if state.problem]
    if problems:
        return "; ".join(problems)
    supply = f"{run.levels['1.65'].supply_ua:.0f} uA"
    outs = [state.out for state in states]
    if all(abs(state.out - state.vs) <= FOLLOW_V for state in states):
        return f"follows, {min(state.gain_db for state in states):.1f} dB, {supply}"
    if max(outs) - min(outs) < 0.01:
        return f"out held at {outs[1]:.2f} V, {supply}"
    return f"out {listed(f'{out:.2f}' for out in outs)} V, {supply}"


def seen(runs, judged):
    """What a user sees at the hardest and the softest breakdown."""
    hardest = [run for run in runs if run.device is not None and run.ohms == min(RESISTORS)]
    softest = [run for run in runs if run.device is not None and run.ohms == max(RESISTORS)]
    reference = runs[0].levels["1.65"].supply_ua
    lost = [run for run in hardest if not run.failure and "follow" in judged[run.name].broken]
    text = (f"With {ohms_text(min(RESISTORS))}, the output leaves the input on {len(lost)} of "
            f"{len(hardest)} devices")
    held = [run for run in lost if all(not state.problem for state in run.levels.values())
            and max(state.out for state in run.levels.values()) - min(state.out for state in run.levels.values()) < 0.01]
    if held:
        outs = [state.out for run in held for state in run.levels.values()]
        text += (f", and on {listed(run.device.label for run in held)} it stays at {min(outs):.2f} to "
                 f"{max(outs):.2f} V whatever the input")
    text += "."
    supplies = [run.levels["1.65"].supply_ua for run in lost if not run.levels["1.65"].problem]
    if supplies:
        text += (f" The supply current then reads {min(supplies):.0f} to {max(supplies):.0f} uA against "
                 f"{reference:.0f} uA without a breakdown.")
    broken = [run for run in softest if judged[run.name].broken]
    if broken:
        names = [name for what, name in FIGURES if any(what in judged[run.name].broken for run in broken)]
        text += (f" With {ohms_text(max(RESISTORS))}, only {listed(run.device.label for run in broken)} "
                 f"{'breaks' if len(broken) == 1 else 'break'} a figure ({listed(names)}), and a part trimmed "
                 f"in production cannot take that back.")
    else:
        text += f" With {ohms_text(max(RESISTORS))}, every figure stays within its limit."
    shifts = [(abs(run.levels["1.65"].supply_ua - reference), run) for run in softest
              if not run.failure and not run.levels["1.65"].problem]
    if shifts:
        shift, run = max(shifts, key=lambda item: item[0])
        text += (f" The supply current moves by at most {shift:.1f} uA ({100 * shift / reference:.0f} %) "
                 f"there, on {run.device.label}.")
    return text


def render(runs, judged, limits, meta):
    reference = runs[0]
    base = reference.levels
    device_list = []
    for run in runs[1:]:
        if run.device not in device_list:
            device_list.append(run.device)

    # Rank the devices by the softest breakdown that breaks any figure, then by the count of broken figures
    rank = []
    for device in device_list:
        own = [run for run in runs if run.device == device]
        breaking = [run.ohms for run in own if judged[run.name].broken]
        count = sum(len(judged[run.name].broken) for run in own)
        rank.append((max(breaking, default=0), count, device))
    worst = max(rank, key=lambda item: (item[0], item[1]))

    lines = ["# Gate-oxide breakdown record", ""]
    lines += [f"This file is generated by `crest/breakdown.py` (`make breakdown`), so do not edit it. "
              f"It comes from the run of {meta['date']} at the typical corner (tt, 3.3 V, 27 C) with every "
              f"block simulated from its schematic (crest_core from `cells/crest_core.spice`, not extracted) "
              f"in {meta['ngspice']}. The {len(runs)} runs took {meta['minutes']:.1f} min, "
              f"{'two' if meta['jobs'] == 2 else 'one'} at a time. The slow and fast corners and the extracted "
              f"core are not part of this record.", ""]
    lines += ["A broken-down gate oxide is modelled as a resistor from the device's gate to its drain, as in "
              "Ker and Chen, \"Impact of MOSFET Gate-Oxide Reliability on CMOS Operational Amplifier in a "
              "130-nm Low-Voltage Process\", Section V, where a hard breakdown is about 1 to 10 kOhm and a "
              "soft one 100 kOhm to 1 MOhm. The resistor is added to a copy of crest_stage2 for one device at "
              "a time, and the whole buffer then runs as a follower at code 0. The loop is opened for AC only, "
              "as in `benches/gain.sp`, and the gain is the lowest over inputs of 1.0, 1.65 and 2.3 V.", ""]
    lines += ["The fingers of a device share its gate and drain, so one resistor covers all of them. Devices "
              "that share both nets are one entry, because the same resistor stands for either.", ""]
    lines += ["| Device | Role | Fingers | Gate | Drain |", "|---|---|---|---|---|"]
    for device in device_list:
        role = " and ".join(ROLES[name] for name in device.names if name in ROLES)
        lines.append(f"| {device.label} | {role} | {device.fingers} | {device.gate} | {device.drain} |")
    lines.append("")

    lines += ["## What a breakdown does", ""]
    lines += [f"Without a breakdown the buffer reads {base['1.65'].offset_mv:+.3f} mV at 1.65 V with "
              f"{min(base[level].gain_db for level in LEVELS):.1f} dB of loop gain and draws "
              f"{base['1.65'].supply_ua:.1f} uA. "
              + " ".join(describe(first_breaks(runs, judged, what), what, limits) for what, _ in FIGURES)]
    if worst[0]:
        lines[-1] += (f" {worst[2].label} fails worst, because it breaks a figure at the softest breakdown "
                      f"({ohms_text(worst[0])}).")
    lines.append("")
    lines += [seen(runs, judged), ""]
    lines += ["| Device | Breaks first at | Figures broken there | With 1 kOhm |", "|---|---|---|---|"]
    for softest, _, device in rank:
        own = {run.ohms: run for run in runs if run.device == device}
        if softest:
            names = [name for what, name in FIGURES if what in judged[own[softest].name].broken]
            first, which = ohms_text(softest), listed(names)
        else:
            first, which = "none", ""
        lines.append(f"| {device.label} | {first} | {which} | {hard_summary(own[min(own)])} |")
    lines.append("")
    for device in device_list:
        paths = [PATHS[name] for name in device.names if name in PATHS]
        if paths:
            lines.append(f"On {device.label} the resistor {paths[0]}.")
    lines.append("")

    lines += ["## Results", ""]
    lines += [f"A `*` marks a figure outside its limit: a gain under {limits.gain_db:g} dB (the "
              f"specification's open-loop gain), an offset that has moved more than {limits.offset_mv:g} mV "
              f"from the reference row (the trimmed offset limit, since a part keeps the code that production "
              f"set), or an output more than {limits.follow_mv:g} mV from its input (the typical function "
              f"limit). The gain fails, as in the gain bench, where out leaves the input by more than "
              f"{1000 * FOLLOW_V:g} mV or the loop gain is negative. A run that ngspice could not solve at an "
              f"input level says so in place of its figures.", ""]
    lines += ["| Device | Resistor | Gain | Offset at 1.65 V | Out at 1.0 V | Out at 2.3 V | Supply at 1.65 V |",
              "|---|---|---|---|---|---|---|"]
    for run in runs:
        cells = judged[run.name]
        device = "none (reference)" if run.device is None else run.device.label
        resistor = "" if run.ohms is None else ohms_text(run.ohms)
        lines.append(f"| {device} | {resistor} | {cells.gain} | {cells.offset} | {cells.low} | {cells.high} "
                     f"| {cells.supply} |")
    return "\n".join(lines) + "\n"


def ngspice_version():
    try:
        shown = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise BreakdownError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\d+)", shown)
    if not match:
        raise BreakdownError("ngspice -v gave no version")
    return f"ngspice {match.group(1)}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crest.breakdown",
                                     description="Sweep a gate-to-drain resistor on each output-stage device.")
    parser.add_argument("--out", default="build/breakdown")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--doc", default=str(DOC))
    options = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT"):
            raise BreakdownError("PDK_ROOT is not set")
        if shutil.which("stdbuf") is None:
            raise BreakdownError("stdbuf is not on PATH")
        if not (ROOT / "build" / "logic" / "trim_ctrl.spice").is_file():
            raise BreakdownError("build/logic/trim_ctrl.spice is missing; run make logic")
        version = ngspice_version()
        limits = load_limits()
        runs = plan()
    except BreakdownError as error:
        print(f"breakdown: error: {error}", file=sys.stderr)
        return 1

    # Run in a fixed order, two at a time
    folder = ROOT / options.out
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{len(runs)} runs at {CORNER}, {options.jobs} at a time, in {folder.relative_to(ROOT)}")
    start = time.monotonic()

    def one(run):
        simulate(run, folder)
        state = f"failed, {run.failure}" if run.failure else "done"
        say(f"{run.described}: {state} in {run.seconds:.0f} s")
        return run

    try:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            runs = list(pool.map(one, runs))
    except BreakdownError as error:
        print(f"breakdown: error: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - start) / 60

    # The reference row must be whole, or no row can be judged
    reference = runs[0]
    if reference.failure or any(level.problem for level in reference.levels.values()):
        problems = reference.failure or "; ".join(f"{state.problem} at in {level} V"
                                                  for level, state in reference.levels.items() if state.problem)
        print(f"breakdown: error: the reference run failed: {problems}", file=sys.stderr)
        return 1
    judged = {run.name: judge(run, reference, limits) for run in runs}
    if judged[reference.name].broken:
        print(f"breakdown: error: the reference run breaks {', '.join(sorted(judged[reference.name].broken))}",
              file=sys.stderr)
        return 1

    meta = {"date": date.today().isoformat(), "ngspice": version, "minutes": minutes, "jobs": options.jobs}
    Path(options.doc).write_text(render(runs, judged, limits, meta))
    say(f"wrote {options.doc} in {minutes:.1f} min")
    for what, _ in FIGURES:
        say(describe(first_breaks(runs, judged, what), what, limits))

    missing = [run.name for run in runs if run.failure]
    if missing:
        print(f"breakdown: error: {len(missing)} runs stopped before their report: {', '.join(missing)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
