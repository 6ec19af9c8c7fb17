# Corners of the locked limits

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "crest.limits.toml"
COMBINED = Path("sky130A/libs.tech/combined")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("high", "low")
CONDITIONS = ("temp", "vdd", "vlogic", "res", "cap")

# The combined library has no section with ss or ff FETs and high or low R and C, so a top deck
# lists the files of the FET section with those of the R and C section.
MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/{rescap}.spice",
    "rescap/{rescap}__lin.spice",
)


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vlogic: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def rescap(self):
        res = "typical" if self.res == "nom" else self.res
        cap = "typical" if self.cap == "nom" else self.cap
        return f"res_{res}__cap_{cap}"

    @property
    def label(self):
        parts = [self.process]
        if self.res != "nom" or self.cap != "nom":
            parts.append(f"{self.res} R and {self.cap} C" if self.res != self.cap else f"{self.res} R and C")
        parts += [f"{self.vdd:.1f} V", f"{self.temp:g} C"]
        return f"{self.name} ({', '.join(parts)})"

    def at(self, name=None, **conditions):
        """The same corner with some conditions changed, as a crossing."""
        unknown = set(conditions) - set(CONDITIONS)
        if unknown:
            raise CornerError(f"unknown condition {', '.join(sorted(unknown))}")
        for key in ("res", "cap"):
            if key in conditions and conditions[key] not in LEVELS + ("nom",):
                raise CornerError(f"{key} must be high, low or nom, not {conditions[key]!r}")
        numbers = {key: float(value) for key, value in conditions.items() if key in ("temp", "vdd", "vlogic")}
        levels = {key: value for key, value in conditions.items() if key in ("res", "cap")}
        return replace(self, name=name or self.name, **numbers, **levels)


def load(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    # Read each corner, with vlogic from its parameters
    corners = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {name or '?'} has no {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{path}: corner {name} has process {entry['process']!r}")
        vlogic = entry.get("params", {}).get("vlogic")
        if vlogic is None:
            raise CornerError(f"{path}: corner {name} sets no vlogic")
        res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
        for key, value in (("res", res), ("cap", cap)):
            if value not in LEVELS + ("nom",):
                raise CornerError(f"{path}: corner {name} has {key} {value!r}")
        if name in corners:
            raise CornerError(f"{path}: corner {name} given twice")
        corners[name] = Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]),
                               float(vlogic), res, cap)
    if not corners:
        raise CornerError(f"{path}: no corners")
    return corners


def model_lines(corner, root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    library = Path(root) / COMBINED
    lines = []
    for pattern in MODEL_FILES:
        path = library / pattern.format(process=corner.process, res=corner.res, cap=corner.cap,
                                        rescap=corner.rescap)
        if not path.is_file():
            raise CornerError(f"model file {path} is missing")
        lines.append(f".include {path}")
    return lines


def header(corner, title, seed=None, root=None):
    """Title, models, temperature and supplies of a top deck."""
    lines = [title]
    if seed is None:
        lines.append(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0")
    else:
        lines.append(".param MC_MM_SWITCH=1 MC_PR_SWITCH=0")
    lines.append(".param corner_factor=1 process_mc_factor=1 mismatch_factor=1")
    lines += model_lines(corner, root)
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [".option reltol=1e-4",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g} vlogic={corner.vlogic:g}"]
    return lines


def parse_conditions(texts):
    conditions = {}
    for text in texts:
        key, equals, value = text.partition("=")
        if not equals or not value:
            raise CornerError(f"condition {text!r} is not NAME=VALUE")
        conditions[key.strip()] = value.strip()
    return conditions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crest.corners",
                                     description="Corners of signoff/crest.limits.toml for the project's own runs.")
    parser.add_argument("--limits", default=str(LIMITS))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("list", help="print the corner names")
    show = commands.add_parser("show", help="print one corner, with conditions on top")
    show.add_argument("corner")
    show.add_argument("--at", action="append", default=[], metavar="NAME=VALUE")
    deck = commands.add_parser("deck", help="write a top deck that includes a bench")
    deck.add_argument("corner")
    deck.add_argument("--at", action="append", default=[], metavar="NAME=VALUE")
    deck.add_argument("--seed", type=int)
    deck.add_argument("--title", required=True)
    deck.add_argument("--include", required=True)
    deck.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    try:
        corners = load(options.limits)
        if options.command == "list":
            print(" ".join(corners))
            return 0
        if options.corner not in corners:
            raise CornerError(f"no corner {options.corner} in {options.limits}")
        corner = corners[options.corner].at(**parse_conditions(options.at))
        if options.command == "show":
            print(f"{corner.name} {corner.process} {corner.temp:g} {corner.vdd:g} {corner.vlogic:g} {corner.res} {corner.cap}")
            return 0

        # Write the top deck through a temporary file
        lines = header(corner, options.title, options.seed)
        lines += [f".include {options.include}", ".end"]
        target = Path(options.out)
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_suffix(target.suffix + ".partial")
        partial.write_text("\n".join(lines) + "\n")
        partial.replace(target)
    except CornerError as error:
        print(f"corners: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
