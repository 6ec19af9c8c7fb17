"""Device stress from ngspice transients"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

PAIRS = (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"))
PAIR_NAMES = tuple("v" + a + b for a, b in PAIRS)
TERMINALS = "dgsb"
MOSFET_CELL = re.compile(r"^sky130_fd_pr__(?:\w+_)?[np]fet_")
KIT_PRIMITIVE = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
SKIPPED_DOTS = {
    ".param", ".option", ".options", ".opt", ".model", ".func", ".csparam",
    ".temp", ".tran", ".op", ".dc", ".ac", ".noise", ".tf", ".sens", ".pz",
    ".disto", ".four", ".meas", ".measure", ".save", ".print", ".plot",
    ".probe", ".ic", ".nodeset", ".title", ".width",
}
CHUNK_ELEMENTS = 1 << 22


class StressError(Exception):
    pass


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def say(text):
    print(f"stress: {text}", flush=True)


# Read netlists

class Line:
    def __init__(self, text, origin):
        self.text = text
        self.origin = origin


def strip_comment(text):
    text = text.split(";", 1)[0]
    match = re.search(r"(^|\s)\$", text)
    if match:
        text = text[:match.start()]
    return text.rstrip()


def logical_lines(path, skip_title):
    try:
        raw = path.read_text(encoding="latin-1")
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error}") from error

    lines = []
    physical = raw.splitlines()
    start = 1 if skip_title else 0
    for number, text in enumerate(physical[start:], start + 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # Keep $ in include paths, where ngspice expands it as a variable
        if re.match(r"\.(inc|lib)", stripped, re.IGNORECASE):
            stripped = stripped.split(";", 1)[0].rstrip()
        else:
            stripped = strip_comment(stripped)
        if not stripped:
            continue
        origin = f"{path}:{number}"
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"{origin}: continuation line with nothing to continue")
            lines[-1].text += " " + stripped[1:].strip()
        else:
            lines.append(Line(stripped, origin))
    return lines


def library_section(lines, section, path):
    inside = False
    picked = []
    for line in lines:
        words = line.text.lower().split()
        if words[0] == ".lib" and len(words) == 2:
            if inside:
                raise StressError(f"{line.origin}: section inside section {section}")
            inside = words[1] == section
            continue
        if words[0] == ".endl":
            if inside:
                return picked
            continue
        if inside:
            picked.append(line)
    raise StressError(f"{path}: no complete .lib section {section}")


def kit_file(name, origin):
    """True for a file of the process kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StressError(f"{origin}: PDK_ROOT is not set, so the kit's model files cannot be told from {name}")
    return Path(name).resolve().is_relative_to(Path(root).resolve())


def expand_includes(lines, folder, model_files, depth=0):
    if depth > 20:
        raise StressError("includes nested more than 20 deep")

    expanded = []
    for line in lines:
        words = line.text.split()
        keyword = words[0].lower()
        if keyword not in (".include", ".inc", ".lib"):
            expanded.append(line)
            continue

        # A lone .lib NAME opens a section and belongs to the file that holds it
        arguments = [word.strip("'\"") for word in words[1:]]
        if keyword == ".lib" and len(arguments) == 1:
            raise StressError(f"{line.origin}: .lib section outside a library file")
        if not arguments or (keyword != ".lib" and len(arguments) != 1) or len(arguments) > 2:
            raise StressError(f"{line.origin}: cannot read '{line.text}'")

        # Leave the kit's model files alone; signoff includes the project's own files by absolute path too
        name = os.path.expanduser(os.path.expandvars(arguments[0]))
        if os.path.isabs(name) and kit_file(name, line.origin):
            model_files.append(name)
            continue

        target = (folder / name).resolve()
        if not target.is_file():
            raise StressError(f"{line.origin}: included file {target} not found")
        included = logical_lines(target, skip_title=False)
        if keyword == ".lib":
            included = library_section(included, arguments[1].lower(), target)
        expanded.extend(expand_includes(included, target.parent, model_files, depth + 1))
    return expanded


def split_words(text, origin):
    text = re.sub(r"\s*=\s*", "=", text)
    words = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise StressError(f"{origin}: unbalanced brackets")
        elif char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
            continue
        current += char
    if quote or depth:
        raise StressError(f"{origin}: unbalanced brackets or quotes")
    if current:
        words.append(current)
    return words


def positional_words(words, origin):
    positional = []
    for index, word in enumerate(words):
        if word == "params:":
            continue
        if "=" in word:
            rest = [w for w in words[index:] if w != "params:"]
            if any("=" not in w for w in rest):
                raise StressError(f"{origin}: node after a parameter")
            break
        positional.append(word)
    return positional


class Subckt:
    def __init__(self, name, ports, origin):
        self.name = name
        self.ports = ports
        self.origin = origin
        self.elements = []


class Netlist:
    def __init__(self):
        self.top = Subckt("", [], "top level")
        self.subckts = {}
        self.globals = set()
        self.model_files = []


def parse_netlist(path):
    path = Path(path)
    netlist = Netlist()
    lines = expand_includes(logical_lines(path, skip_title=True), path.resolve().parent,
                            netlist.model_files)
    current = netlist.top
    in_control = False

    for line in lines:
        text = line.text.lower()
        origin = line.origin
        keyword = text.split()[0]

        # Skip control blocks
        if in_control:
            if keyword == ".endc":
                in_control = False
            continue
        if keyword == ".control":
            in_control = True
            continue

        # Collect subcircuit definitions
        if keyword == ".end":
            break
        if keyword == ".subckt":
            if current is not netlist.top:
                raise StressError(f"{origin}: nested .subckt definitions are not supported")
            words = split_words(text, origin)
            if len(words) < 2:
                raise StressError(f"{origin}: .subckt without a name")
            name = words[1]
            if name in netlist.subckts:
                raise StressError(f"{origin}: subcircuit {name} defined twice")
            current = Subckt(name, positional_words(words[2:], origin), origin)
            netlist.subckts[name] = current
            continue
        if keyword == ".ends":
            if current is netlist.top:
                raise StressError(f"{origin}: .ends without .subckt")
            current = netlist.top
            continue
        # Skip everything but instances and MOSFETs
        if keyword == ".global":
            netlist.globals.update(text.split()[1:])
            continue
        if keyword in SKIPPED_DOTS or keyword == ".endl":
            continue
        if keyword.startswith("."):
            raise StressError(f"{origin}: unsupported line '{line.text}'")
        if not keyword[0].isalpha():
            raise StressError(f"{origin}: cannot read '{line.text}'")

        if keyword[0] in "xm":
            words = split_words(text, origin)
            current.elements.append((words, origin))

    if in_control:
        raise StressError(".control block without .endc")
    if current is not netlist.top:
        raise StressError(f"{current.origin}: .subckt {current.name} without .ends")
    return netlist


# Flatten the hierarchy

class Device:
    def __init__(self, name, cell, nodes):
        self.name = name
        self.cell = cell
        self.nodes = nodes


def flatten(netlist):
    devices = []
    others = []

    def walk(subckt, path, ports, stack):
        def node(name):
            if name in GROUND:
                return "0"
            if name in netlist.globals:
                return name
            if name in ports:
                return ports[name]
            return f"{path}.{name}" if path else name

        for words, origin in subckt.elements:
            instance = f"{path}.{words[0]}" if path else words[0]
            positional = positional_words(words[1:], origin)

            if words[0][0] == "m":
                if len(positional) < 5:
                    raise StressError(f"{origin}: MOSFET with fewer than four nodes")
                devices.append(Device(instance, positional[4], [node(n) for n in positional[:4]]))
                continue

            if not positional:
                raise StressError(f"{origin}: instance without a subcircuit name")
            cell, nodes = positional[-1], positional[:-1]
            if cell in netlist.subckts:
                child = netlist.subckts[cell]
                if len(nodes) != len(child.ports):
                    raise StressError(
                        f"{origin}: {len(nodes)} nodes for {cell}, which has {len(child.ports)} ports")
                if cell in stack:
                    raise StressError(f"{origin}: subcircuit {cell} instantiates itself")
                walk(child, instance, dict(zip(child.ports, map(node, nodes))), stack + [cell])
            elif MOSFET_CELL.match(cell):
                if len(nodes) != 4:
                    raise StressError(f"{origin}: MOSFET {cell} with {len(nodes)} nodes, not four")
                devices.append(Device(instance, cell, [node(n) for n in nodes]))
            elif cell.startswith(KIT_PRIMITIVE):
                others.append(instance)
            else:
                raise StressError(f"{origin}: subcircuit {cell} is not defined in the netlist")

    walk(netlist.top, "", {}, [])
    return devices, others


# Read raw files

class Plot:
    def __init__(self, path, columns, data):
        self.path = path
        self.columns = columns
        self.data = data


def read_header(handle, path):
    header = {}
    while True:
        text = handle.readline()
        if not text:
            raise StressError(f"{path}: raw file ends inside its header")
        text = text.decode("latin-1").rstrip("\r\n")
        key, colon, value = text.partition(":")
        if not colon:
            raise StressError(f"{path}: cannot read raw header line '{text[:60]}'")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()

    for key in ("flags", "no. variables", "no. points"):
        if key not in header:
            raise StressError(f"{path}: raw header has no '{key}' line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError as error:
        raise StressError(f"{path}: bad count in raw header") from error
    if count < 2 or points < 1:
        raise StressError(f"{path}: raw plot holds no data")
    if "complex" in header["flags"].lower():
        raise StressError(f"{path}: complex plot, not a transient")

    names = []
    for index in range(count):
        text = handle.readline().decode("latin-1").split()
        if len(text) < 3 or text[0] != str(index):
            raise StressError(f"{path}: cannot read variable {index} of the raw header")
        names.append((text[1].lower(), text[2].lower()))
    if names[0] != ("time", "time"):
        raise StressError(f"{path}: first vector is {names[0][0]}, not time")

    text = handle.readline().decode("latin-1").strip().lower()
    if text not in ("binary:", "values:"):
        raise StressError(f"{path}: expected Binary: or Values: after the variables")
    return names, points, text == "binary:"


def node_columns(names):
    columns = {}
    for index, (name, kind) in enumerate(names):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = index
    return columns


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"raw file {path} not found")
    size = path.stat().st_size
    plots = []

    with path.open("rb") as handle:
        while handle.tell() < size:
            names, points, binary = read_header(handle, path)
            width = len(names)
            start = handle.tell()

            if binary:
                end = start + points * width * 8
                if end > size:
                    raise StressError(f"{path}: raw file cut short ({size - start} of {end - start} data bytes)")
                data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, width))
                handle.seek(end)
            else:
                # Ascii values run to the next plot header or to the end
                body = handle.read()
                stop = body.find(b"\nTitle:")
                if stop >= 0:
                    handle.seek(start + stop + 1)
                    body = body[:stop]
                values = body.split()
                if len(values) != points * (width + 1):
                    raise StressError(
                        f"{path}: raw file cut short or garbled ({len(values)} of {points * (width + 1)} values)")
                try:
                    table = np.array(values).astype(np.float64).reshape(points, width + 1)
                except ValueError as error:
                    raise StressError(f"{path}: garbled ascii values") from error
                if not np.array_equal(table[:, 0], np.arange(points)):
                    raise StressError(f"{path}: ascii point numbers out of sequence")
                data = table[:, 1:]

            time = np.asarray(data[:, 0])
            if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
                raise StressError(f"{path}: time vector is not finite and rising")
            plots.append(Plot(path, node_columns(names), data))

    if not plots:
        raise StressError(f"{path}: raw file is empty")
    return plots


# Measure

def pair_indices(devices):
    nodes = sorted({n for d in devices for n in d.nodes} - {"0"})
    index = {name: i for i, name in enumerate(nodes)}
    index["0"] = len(nodes)
    first = np.array([[index[d.nodes[TERMINALS.index(a)]] for a, _ in PAIRS] for d in devices])
    second = np.array([[index[d.nodes[TERMINALS.index(b)]] for _, b in PAIRS] for d in devices])
    return nodes, first.ravel(), second.ravel()


def measure(devices, plots):
    nodes, first, second = pair_indices(devices)
    best = np.full(first.size, -1.0)
    best_time = np.zeros(first.size)
    best_plot = np.zeros(first.size, dtype=int)

    for number, plot in enumerate(plots):
        missing = [n for n in nodes if n not in plot.columns]
        if missing:
            users = [d.name for d in devices if missing[0] in d.nodes]
            raise StressError(
                f"{plot.path}: {len(missing)} MOSFET nodes missing, first {missing[0]} (used by {users[0]})")
        columns = [plot.columns[n] for n in nodes]
        time = np.asarray(plot.data[:, 0])

        # Walk the points in chunks to bound memory on long transients
        rows = max(1, CHUNK_ELEMENTS // max(first.size, len(columns) + 1))
        for begin in range(0, time.size, rows):
            block = np.asarray(plot.data[begin:begin + rows])[:, columns]
            if not np.all(np.isfinite(block)):
                raise StressError(f"{plot.path}: NaN or inf in a MOSFET node voltage")
            block = np.hstack([block, np.zeros((block.shape[0], 1))])
            stress = np.abs(block[:, first] - block[:, second])
            peak_row = stress.argmax(axis=0)
            peak = stress[peak_row, np.arange(first.size)]
            better = peak > best
            best[better] = peak[better]
            best_time[better] = time[begin + peak_row[better]]
            best_plot[better] = number

    return (best.reshape(len(devices), len(PAIRS)),
            best_time.reshape(len(devices), len(PAIRS)),
            best_plot.reshape(len(devices), len(PAIRS)))


def format_time(seconds):
    for scale, unit in ((1e-9, "ns"), (1e-6, "us"), (1e-3, "ms")):
        if abs(seconds) < scale * 999.9995:
            return f"{seconds / scale:.3f} {unit}"
    return f"{seconds:.6f} s"


def report(devices, plots, best, best_time, best_plot):
    worst_pair = best.argmax(axis=1)
    worst = best[np.arange(len(devices)), worst_pair]
    order = np.argsort(-worst, kind="stable")

    def describe(k):
        p = worst_pair[k]
        plot = plots[best_plot[k, p]]
        return (f"{worst[k]:.4f} V {PAIR_NAMES[p]} {devices[k].name} ({devices[k].cell})"
                f" at {format_time(best_time[k, p])} in {plot.path.name}")

    say(f"worst {describe(order[0])}")
    say(f"worst {min(5, len(devices))} of {len(devices)} devices")
    for k in order[:5]:
        say(f"  {describe(k)}")
    return worst[order[0]]


def run(netlist_path, raw_paths):
    say(f"reading netlist {netlist_path}")
    netlist = parse_netlist(netlist_path)
    devices, others = flatten(netlist)
    if not devices:
        raise StressError(f"{netlist_path}: no MOSFET found")
    devices.sort(key=lambda d: d.name)
    say(f"{len(devices)} MOSFETs in {len(netlist.subckts)} subcircuit definitions,"
        f" {counted(len(others), 'other PDK device')} and {counted(len(netlist.model_files), 'model file')} skipped")

    plots = []
    for path in raw_paths:
        read = read_raw(path)
        points = sum(p.data.shape[0] for p in read)
        say(f"read {Path(path).name}, {counted(len(read), 'plot')}, {counted(points, 'point')}")
        plots.extend(read)
    say(f"{counted(len(raw_paths), 'raw file')} read, {counted(len(plots), 'plot')} in all")

    best, best_time, best_plot = measure(devices, plots)
    return report(devices, plots, best, best_time, best_plot)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m crest.stress",
        description="Largest |VGS|, |VGD|, |VDS|, |VGB| of any MOSFET over stress transients.")
    parser.add_argument("--netlist", help="deck that ngspice ran (default $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--raw", action="append", default=[],
                        help="raw file of the transients, repeatable (default $SIGNOFF_DIR/stress_*.raw)")
    options = parser.parse_args(argv)

    # Take the files from the options or from the run folder
    try:
        if options.netlist:
            if not options.raw:
                raise StressError("--netlist needs at least one --raw")
            netlist_path, raw_paths = Path(options.netlist), [Path(p) for p in options.raw]
        else:
            if options.raw:
                raise StressError("--raw needs --netlist")
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise StressError("SIGNOFF_DIR is not set and no --netlist given")
            netlist_path = Path(folder) / "run.sp"
            raw_paths = sorted(Path(folder).glob("stress_*.raw"))
            if not raw_paths:
                raise StressError(f"no stress_*.raw in {folder}")
        vmax = run(netlist_path, raw_paths)
    except StressError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1

    print(f"vmax_v = {vmax:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
