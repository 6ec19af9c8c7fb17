# Gate netlist to SPICE

import os
import re
import sys
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "vlogic", "VPB": "vlogic", "VGND": "vss", "VNB": "vss"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"

PULLDOWN_W = 0.42
PULLDOWN_L = 15
PULLDOWN_UA = 3.8
DIFFUSION = 0.29

RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
FILTER_R_L = 98
FILTER_R_W = 0.35
FILTER_KOHM = 100
FILTER_C_SIDE = 6
LOAD_C_SIDE = 4
FILTERED = "_rc"

FET = re.compile(r"sky130_fd_pr__\w*[np]fet\w*", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
MODULE = re.compile(r"module\s+(\w+)\s*\(([^;]*)\)\s*;")
DECLARATION = re.compile(r"(input|output|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([^;]+);")
INSTANCE = re.compile(rf"([A-Za-z_]\w*)\s+({NAME})\s*\((.*?)\)\s*;", re.S)
PIN = re.compile(r"\s*\.(\w+)\s*\(\s*([^()]*?)\s*\)\s*(,|$)")
REFERENCE = re.compile(rf"({NAME})\s*(?:\[\s*(\d+)\s*\])?")


class NetlistError(Exception):
    pass


def spice_name(name):
    return re.sub(r"[^\w]", "_", name.lstrip("\\").strip())


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"cannot read number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def bit_range(msb, lsb):
    if msb is None:
        return [None]
    msb, lsb = int(msb), int(lsb)
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def line_of(text, position):
    number = text.count("\n", 0, position) + 1
    return number, text.splitlines()[number - 1].strip()


def read_gates(path):
    text = Path(path).read_text()

    # Blank out comments, keeping line numbers
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    module = None
    ports = []
    widths = {}
    directions = {}
    instances = []
    ended = False
    position = 0

    # Walk the statements in order
    while True:
        space = re.compile(r"\s*").match(text, position)
        position = space.end()
        if position >= len(text):
            break
        number, line = line_of(text, position)
        if ended:
            raise NetlistError(f"line {number}: text after endmodule: {line}")

        if text.startswith("endmodule", position):
            if module is None:
                raise NetlistError(f"line {number}: endmodule without module")
            ended = True
            position += len("endmodule")
            continue

        if text.startswith("assign", position):
            raise NetlistError(f"line {number}: assign left in the netlist (map it with insbuf or hilomap): {line}")

        match = MODULE.match(text, position)
        if match:
            if module is not None:
                raise NetlistError(f"line {number}: second module {match.group(1)}")
            module = match.group(1)
            ports = [name.strip() for name in match.group(2).split(",") if name.strip()]
            position = match.end()
            continue

        match = DECLARATION.match(text, position)
        if match and module is not None:
            kind, msb, lsb, names = match.groups()
            for name in names.split(","):
                name = name.strip()
                if not re.fullmatch(NAME, name):
                    raise NetlistError(f"line {number}: bad name {name!r}")
                widths[name] = bit_range(msb, lsb)
                if kind != "wire":
                    directions[name] = kind
            position = match.end()
            continue

        match = INSTANCE.match(text, position)
        if match and module is not None:
            cell, name, body = match.groups()
            body = body.strip()
            pins = {}
            cursor = 0
            while True:
                pin = PIN.match(body, cursor)
                if not pin:
                    raise NetlistError(f"line {number}: cannot read the pins of {name}: {body[cursor:cursor + 40]!r}")
                if pin.group(1) in pins:
                    raise NetlistError(f"line {number}: pin {pin.group(1)} of {name} given twice")
                pins[pin.group(1)] = pin.group(2)
                cursor = pin.end()
                if pin.group(3) == "":
                    break
            instances.append((number, cell, name, pins))
            position = match.end()
            continue

        raise NetlistError(f"line {number}: cannot parse: {line}")

    if module is None or not ended:
        raise NetlistError(f"{path}: no complete module")

    # Resolve one net reference
    names = {}

    def net(reference, where):
        match = REFERENCE.fullmatch(reference)
        if not match:
            raise NetlistError(f"{where}: cannot connect {reference!r} (constants must be mapped with hilomap)")
        base, index = match.group(1), match.group(2)
        if base not in widths:
            raise NetlistError(f"{where}: undeclared net {base}")
        bits = widths[base]
        if index is None:
            if bits != [None]:
                raise NetlistError(f"{where}: bus {base} connected without a bit index")
            node = spice_name(base)
        elif int(index) not in bits:
            raise NetlistError(f"{where}: bit {base}[{index}] out of range")
        else:
            node = spice_name(base) + index
        if names.setdefault(node, (base, index)) != (base, index):
            raise NetlistError(f"{where}: {reference} and another net both map to node {node}")
        return node

    # List the ports bit by bit
    inputs = []
    pins_out = []
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no input or output declaration")
        bits = [net(port if bit is None else f"{port}[{bit}]", f"port {port}") for bit in widths[port]]
        pins_out.extend(bits)
        if directions[port] == "input":
            inputs.extend(bits)

    resolved = []
    for number, cell, name, pins in instances:
        where = f"line {number}, {name}"
        resolved.append((cell, spice_name(name), {
            pin: (net(reference, where) if reference else None) for pin, reference in pins.items()}))

    return module, pins_out, inputs, resolved


def read_kit(path):
    cells = {}
    order = []
    current = None
    logical = []

    # Join continuation lines
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and logical:
            logical[-1] += " " + raw[1:].strip()
        else:
            logical.append(raw.rstrip())

    # Collect the subcircuits
    for line in logical:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "body": []}
            order.append(current)
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            cells[current]["body"].append(line)
    return cells, order


def with_junctions(line):
    words = line.split()
    if words[0][0].upper() not in "XM":
        return line
    positional = [word for word in words if "=" not in word]
    if not FET.fullmatch(positional[-1]):
        return line
    params = {word.split("=", 1)[0].lower() for word in words if "=" in word}
    missing = [key for key in ("ad", "as", "pd", "ps") if key not in params]
    if not missing:
        return line
    width = next((word.split("=", 1)[1] for word in words if word.lower().startswith("w=")), None)
    if width is None:
        raise NetlistError(f"kit transistor without a width: {line}")
    width = spice_number(width)
    area = f"{width * DIFFUSION:.6g}"
    perimeter = f"{2 * (width + DIFFUSION):.6g}"
    values = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    return line + "".join(f" {key}={values[key]}" for key in missing)


def used_cells(names, kit):
    needed = set()
    pending = list(names)
    while pending:
        name = pending.pop()
        if name in needed:
            continue
        if name not in kit:
            raise NetlistError(f"cell {name} is not in the kit cell netlist")
        needed.add(name)
        for line in kit[name]["body"]:
            positional = [word for word in line.split() if "=" not in word]
            if line[:1].upper() == "X" and positional[-1] in kit:
                pending.append(positional[-1])
    return needed


def convert(source, target, kit_path):
    module, ports, inputs, instances = read_gates(source)
    print(f"logic_netlist: read {source}: module {module}, {len(instances)} cells")
    kit, order = read_kit(kit_path)
    print(f"logic_netlist: read {len(kit)} kit cells from {kit_path}")

    # Rename the nets behind the input filters
    nets = {node for _, _, pins in instances for node in pins.values() if node}
    for pin in inputs:
        if pin + FILTERED in nets or pin + FILTERED in ports:
            raise NetlistError(f"net {pin + FILTERED} already exists, so input {pin} cannot be filtered")
    filtered = {pin: pin + FILTERED for pin in inputs}

    # Connect the cell instances
    lines = []
    for cell, name, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{name}: cell {cell} is not in the kit cell netlist")
        nodes = []
        for port in kit[cell]["ports"]:
            if port in SUPPLY_PINS:
                if port in pins:
                    raise NetlistError(f"{name}: supply pin {port} connected in the netlist")
                nodes.append(SUPPLY_PINS[port])
            elif pins.get(port):
                nodes.append(filtered.get(pins[port], pins[port]))
            elif cell == TIE_CELL:
                # The unused half of a tie cell is left on its own node.
                nodes.append(f"{name}_{port.lower()}_open")
            else:
                raise NetlistError(f"{name}: pin {port} of {cell} is not connected")
        extra = set(pins) - set(kit[cell]["ports"])
        if extra:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(extra))}")
        lines.append(f"X{name} {' '.join(nodes)} {cell}")

    # Size the input pull-downs
    area = f"{PULLDOWN_W * DIFFUSION:.6g}"
    perimeter = f"{2 * (PULLDOWN_W + DIFFUSION):.6g}"
    pulldowns = [
        f"Xpd_{pin} {pin} vlogic vss vss sky130_fd_pr__nfet_01v8 w={PULLDOWN_W} l={PULLDOWN_L}"
        f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        for pin in inputs]

    # Filter every input and load every output
    filters = []
    for pin in inputs:
        filters.append(f"Xrin_{pin} {pin} {filtered[pin]} vss {RESISTOR} w={FILTER_R_W} l={FILTER_R_L}")
        filters.append(f"Xcin_{pin} {filtered[pin]} vss {CAPACITOR} w={FILTER_C_SIDE} l={FILTER_C_SIDE}")
    outputs = [pin for pin in ports if pin not in inputs]
    loads = [f"Xcout_{pin} {pin} vss {CAPACITOR} w={LOAD_C_SIDE} l={LOAD_C_SIDE}" for pin in outputs]

    needed = used_cells({cell for cell, _, _ in instances}, kit)
    text = [
        f"* {module} transistor netlist",
        f"* Generated by crest/logic_netlist.py from {source}. Do not edit.",
        f"* Kit cells copied from {kit_path}",
        "",
        f".subckt {module} vlogic vss {' '.join(ports)}",
        "",
        "* input pull-downs",
        f"* Each draws about {PULLDOWN_UA} uA with its pin at 1.8 V (tt, 27 C), so a floating pin reads as 0.",
        *pulldowns,
        "",
        "* input filters and output loads",
        f"* Each input reaches the cells through {FILTER_KOHM} kOhm and a {FILTER_C_SIDE} um MIM plate, and each output",
        f"* carries a {LOAD_C_SIDE} um plate. The cells' own edges overshoot the rail by tens of mV through",
        "* their gate-drain capacitance, which takes the output devices past 1.95 V at -40 C.",
        *filters,
        *loads,
        "",
        "* cells",
        *lines,
        f".ends {module}",
        "",
        "* kit cells",
        f"* Junction areas and perimeters are added from a {DIFFUSION} um diffusion length, because the kit netlist has none.",
    ]
    for cell in order:
        if cell in needed:
            text.append(f".subckt {cell} {' '.join(kit[cell]['ports'])}")
            text.extend(with_junctions(line) for line in kit[cell]["body"])
            text.append(".ends")
            text.append("")

    # Write through a temporary file
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(target.suffix + ".partial")
    partial.write_text("\n".join(text) + "\n")
    partial.replace(target)
    print(f"logic_netlist: wrote {target}: {len(instances)} cells of {len(needed)} kinds, {len(pulldowns)} pull-downs,"
          f" {len(inputs)} input filters, {len(loads)} output loads")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m crest.logic_netlist <gates.v> <out.spice>", file=sys.stderr)
        return 2
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("logic_netlist: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit_path = Path(root) / KIT_CELLS
    try:
        if not kit_path.is_file():
            raise NetlistError(f"kit cell netlist {kit_path} not found")
        if not Path(argv[1]).is_file():
            raise NetlistError(f"gate netlist {argv[1]} not found")
        convert(argv[1], argv[2], kit_path)
    except NetlistError as error:
        print(f"logic_netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
