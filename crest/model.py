"""crest-stack error and noise model"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

BITS = 6
CODE_OFFSET = 32
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VIN = 1.65
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

QUANTITIES = ("gm", "gds", "id", "vth", "vds", "vdsat")
OPTIONAL = ("gmbs",)
PAIRED = ("pair", "cascode", "fold", "fold_cascode", "mirror", "mirror_cascode", "pullup")
GROUPS = tuple(f"{name}_{side}" for name in ("pair", "cascode") for side in ("in", "out")) \
    + tuple(f"{name}_{side}" for name in PAIRED[2:] for side in ("left", "right")) \
    + ("tail",) + tuple(f"switch_{bit}" for bit in range(BITS))
NODES = ("fl", "fr", "yl", "yr", "mt", "ml", "o1", "vmid")
TERMS = ("pair", "cascode", "fold", "fold_cascode", "mirror", "mirror_cascode", "pullup", "dac")

# Devices of each group as drawn (kind, W, L in um), for the kit's mismatch and flicker
GEOMETRY = {
    "pair": ("nfet", 8.0, 4.0), "cascode": ("nfet", 10.0, 0.5), "fold": ("pfet", 10.0, 2.0),
    "fold_cascode": ("pfet", 10.0, 0.5), "mirror": ("nfet", 8.0, 12.0), "mirror_cascode": ("nfet", 10.0, 0.5),
    "pullup": ("pfet", 0.5, 20.0),
}

# Kit mismatch constants (models_global.spice), V um
MISMATCH = {"nfet": 3.356e-3, "pfet": 5.856e-3}

# Slope of the flicker density, EF of every bin of the kit's nfet_01v8 and pfet_01v8
FLICKER_EXPONENT = {"nfet": 0.84, "pfet": 1.0}

# Miller capacitor of the second stage, four 32 um MIM plates
MILLER_CAPACITANCE = 8.3e-12

# Channel noise partition of the kit's thermal noise model (RNOIA, RNOIB)
CHANNEL_NOISE = {"nfet": (0.94, 0.26), "pfet": (0.69, 0.34)}

# Oxide trap density of the kit's flicker model (NOIA), which sets each kind's flicker level
FLICKER_LEVEL = {"nfet": 2.5e42, "pfet": 1.5e42}


class ModelError(ValueError):
    pass


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def side_of(group):
    return group.rsplit("_", 1)


def sides(name):
    """The two groups of a matched pair of groups"""
    return [f"{name}_{side}" for side in (("in", "out") if name in ("pair", "cascode") else ("left", "right"))]


# Kit threshold shifts

def geometry_factor(kind, width, length):
    """Scale of the corner shift of the threshold with W and L, from the kit's delvto expression"""
    if kind == "nfet":
        return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return (0.0230 * 8 / length + 0.9770) * (0.028 * 7 / width + 0.972) * (0.0005 * 56 / (width * length) + 0.9995)


def mismatch_sigma(kind, width, length):
    """Sigma of one device's threshold shift from the kit's matching constant"""
    sigma = MISMATCH[kind] / math.sqrt(width * length)
    if kind == "nfet":
        sigma *= geometry_factor(kind, width, length)
    return sigma


# Kit mobility and the current a threshold shift moves

MOBILITY = ("ua", "ub", "ua1", "ub1", "toxe", "tnom")
BINNING = ("lmin", "lmax", "wmin", "wmax")
_bins = {}


def kit_bins(kind, pdk_root=None):
    """Mobility parameters of every bin of the kit's nfet_01v8 or pfet_01v8 (continuous models)"""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    if (kind, root) in _bins:
        return _bins[(kind, root)]
    path = root / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise ModelError(f"kit model file {path}: {problem}") from None
    start = f".subckt sky130_fd_pr__{kind}_01v8 "
    inside, bins = False, []
    for line in lines:
        text = " ".join(line.split()).lower()
        if text.startswith(start):
            inside = True
        elif inside and text.startswith(".ends"):
            break
        elif inside and text.startswith(".model"):
            bins.append({})
        elif inside and bins and text.startswith("+"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(?=\s|$)", text):
                bins[-1][name] = float(value)
    needed = BINNING + MOBILITY
    bins = [b for b in bins if all(name in b for name in needed)]
    if not bins:
        raise ModelError(f"no {kind}_01v8 bins with {', '.join(needed)} in {path}")
    _bins[(kind, root)] = bins
    return bins


def mobility(kind, width, length, temperature):
    """UA, UB and TOXE of the bin of a device, at the temperature (BSIM4 tempmod 0, binunit 2)"""
    w, l = width * 1e-6, length * 1e-6
    for b in kit_bins(kind):
        if b["lmin"] <= l < b["lmax"] and b["wmin"] <= w < b["wmax"]:
            def binned(name):
                return b[name] + b.get("l" + name, 0.0) / l + b.get("w" + name, 0.0) / w + b.get("p" + name, 0.0) / (w * l)
            ratio = (temperature + KELVIN) / (b["tnom"] + KELVIN) - 1
            return binned("ua") + binned("ua1") * ratio, binned("ub") + binned("ub1") * ratio, b["toxe"]
    raise ModelError(f"no {kind}_01v8 bin holds W {width:g} um, L {length:g} um")


def threshold_gain(kind, width, length, temperature, gm, current, vth, vdsat):
    """Current moved by a threshold shift, over gm times the shift.

    The kit's mobility (mobmod 0) falls with X = Vgsteff + 2 Vth, and a shift of vth0 moves X the
    other way from a move of the gate, so dI/dVth = -(gm - 2 ID dln(mu)/dX). Vgsteff is taken
    as VDSAT.
    """
    ua, ub, toxe = mobility(kind, width, length, temperature)
    level = (vdsat + 2 * vth) / toxe
    slope = -(ua / toxe + 2 * ub * level / toxe) / (1 + ua * level + ub * level * level)
    return 1 - 2 * slope * current / gm


# Trim code to steering

def steering(code):
    """sel bits of a two's complement code, bit 0 first; a set bit steers that bit to fr."""
    if isinstance(code, bool) or not isinstance(code, int) or not -CODE_OFFSET <= code < CODE_OFFSET:
        raise ModelError(f"code {code!r} is outside -32 to 31")
    level = code + CODE_OFFSET
    return [(level >> bit) & 1 for bit in range(BITS)]


# Block parameters

@dataclass
class Point:
    """Operating point of one grid point at one code: group -> quantity -> one value a device"""

    temperature: float
    vin: float
    vdd: float
    code: int
    spread: float                     # right minus left fold gain, V/A
    bits: list
    nodes: dict
    op: dict
    bleed: dict                       # side -> A out of the fold node into its poly bleed
    conductance: dict = field(default_factory=dict)   # side -> S of the bleed at this code and temperature
    cache: dict = field(default_factory=dict, repr=False, compare=False)

    def total(self, group, quantity):
        return sum(abs(value) for value in self.op[group][quantity])

    def gm(self, group):
        return [abs(value) for value in self.op[group]["gm"]]


@dataclass
class Parameters:
    """Block parameters of one part, read from its record"""

    corner: str
    seed: str
    code: int
    shifts: dict                      # group -> threshold shift of each device from its reference, V
    points: dict                      # (code, temperature, vin, vdd) -> Point
    sizes: dict = field(default_factory=dict)     # group -> (W, L) of each device, um
    temperatures: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    supplies: list = field(default_factory=list)
    noise: dict = field(default_factory=dict)     # frequency -> input noise of the transistors, V/rtHz

    @classmethod
    def from_record(cls, record):
        if not isinstance(record, dict):
            raise ModelError("the record is not a table")
        try:
            corner, seed, chosen = record["corner"], str(record["seed"]), record["code"]
            injection = finite(record["injection"], "injection")
            axes = [[finite(v, name) for v in record[name]] for name in ("temperatures", "inputs", "supplies")]
            devices, readings = record["devices"], record["points"]
        except KeyError as missing:
            raise ModelError(f"the record has no {missing}") from None
        except TypeError:
            raise ModelError("the record's axes are not lists of numbers") from None
        if injection == 0:
            raise ModelError("injection is zero")
        steering(chosen)
        temperatures, inputs, supplies = axes
        for name, axis in zip(("temperatures", "inputs", "supplies"), axes):
            if len(axis) < 3:
                raise ModelError(f"the record holds {len(axis)} {name}, not 3")

        # Threshold shifts, each against its reference
        for group in GROUPS:
            if group not in devices or not devices[group]:
                raise ModelError(f"the record has no devices of {group}")
        delvto = {}
        for group in GROUPS:
            delvto[group] = []
            for k, device in enumerate(devices[group]):
                if not isinstance(device, dict) or "delvto" not in device:
                    raise ModelError(f"{group} device {k} has no delvto")
                delvto[group].append(finite(device["delvto"], f"delvto of {group} device {k}"))
        shifts = reference_shifts(delvto)

        # Sizes where the record gives them, else as drawn
        sizes = {}
        for group in shifts:
            kind, width, length = GEOMETRY[side_of(group)[0]]
            sizes[group] = []
            for k, device in enumerate(devices[group]):
                if "w" in device or "l" in device:
                    sizes[group].append((finite(device.get("w"), f"w of {group} device {k}"),
                                         finite(device.get("l"), f"l of {group} device {k}")))
                else:
                    sizes[group].append((width, length))

        # Operating points
        points = {}
        for k, reading in enumerate(readings):
            point = read_point(reading, k, injection, devices)
            key = (point.code, point.temperature, point.vin, point.vdd)
            if key in points:
                raise ModelError(f"point {k} repeats code {key[0]} at {key[1]:g} C, in {key[2]:g} V, vdd {key[3]:g} V")
            points[key] = point
        for code in sorted({0, chosen}):
            for temperature in temperatures:
                for vin in inputs:
                    for vdd in supplies:
                        if (code, temperature, vin, vdd) not in points:
                            raise ModelError(f"no point at code {code}, {temperature:g} C, in {vin:g} V, vdd {vdd:g} V")

        bleed_conductances(points)

        noise = {}
        for frequency, density in (record.get("noise") or {}).items():
            noise[finite(float(frequency), "noise frequency")] = finite(density, f"noise at {frequency} Hz")
        return cls(corner=corner, seed=seed, code=chosen, shifts=shifts, points=points, sizes=sizes,
                   temperatures=temperatures, inputs=inputs, supplies=supplies, noise=noise)

    def codes(self):
        return sorted({key[0] for key in self.points})

    def point(self, code, temperature=TRIM_TEMP, vin=TRIM_VIN, vdd=TRIM_VDD):
        return self.points[(code, temperature, vin, vdd)]


def read_point(reading, k, injection, devices):
    try:
        temperature = finite(reading["temperature"], f"temperature of point {k}")
        vin = finite(reading["vin"], f"vin of point {k}")
        vdd = finite(reading["vdd"], f"vdd of point {k}")
        code = reading["code"]
        steering(code)
        where = f"point {k} (code {code}, {temperature:g} C, in {vin:g} V, vdd {vdd:g} V)"

        # Only the difference of the two test readings is used, so out itself is never read
        spread = (finite(reading["out_right"], f"out_right of {where}")
                  - finite(reading["out_left"], f"out_left of {where}")) / injection
        bits = [finite(current, f"bit {bit} of {where}") for bit, current in enumerate(reading["bits"])]
        nodes = {net: finite(reading["nodes"][net], f"node {net} of {where}") for net in NODES}
        bleed = {side: finite(reading["bleed"][side], f"{side} bleed of {where}") for side in ("left", "right")}
        op = {}
        for group in GROUPS:
            op[group] = {}
            for quantity in QUANTITIES + tuple(q for q in OPTIONAL if q in reading["op"][group]):
                values = reading["op"][group][quantity]
                if len(values) != len(devices[group]):
                    raise ModelError(f"{where}: {group} {quantity} holds {len(values)} values for "
                                     f"{len(devices[group])} devices")
                op[group][quantity] = [finite(v, f"{group} {quantity} of {where}") for v in values]
    except KeyError as missing:
        raise ModelError(f"point {k} has no {missing}") from None
    except TypeError:
        raise ModelError(f"point {k} is garbled") from None
    if len(bits) != BITS:
        raise ModelError(f"{where} holds {len(bits)} bit currents, not {BITS}")
    if spread <= 0:
        raise ModelError(f"{where}: out moves down for current drawn out of fr, or not at all")
    return Point(temperature, vin, vdd, code, spread, bits, nodes, op, bleed)


def bleed_conductances(points):
    """Each bleed's conductance, the slope of its current against fold node less vmid.

    The slope is fitted through the origin over the nine points of one code and temperature, so
    a point where the fold node sits on vmid carries no weight instead of dividing by nothing.
    """
    groups = {}
    for point in points.values():
        groups.setdefault((point.code, point.temperature), []).append(point)
    for (code, temperature), members in groups.items():
        for side, fold in (("left", "fl"), ("right", "fr")):
            spans = [point.nodes[fold] - point.nodes["vmid"] for point in members]
            if max(abs(span) for span in spans) < 10e-3:
                raise ModelError(f"{fold} sits within 10 mV of vmid at every point of code {code} at "
                                 f"{temperature:g} C, so its bleed conductance is unknown")
            slope = (sum(point.bleed[side] * span for point, span in zip(members, spans))
                     / sum(span * span for span in spans))
            if slope <= 0:
                raise ModelError(f"the {side} bleed draws against its voltage at code {code}, {temperature:g} C")
            for point in members:
                point.conductance[side] = slope


def reference_shifts(delvto):
    """Threshold shifts of each matched pair of groups against the mean of both sides.

    The corner's common shift drops out exactly. The tail needs none: its shift acts only
    through the operating point, which is measured.
    """
    shifts = {}
    for name in PAIRED:
        values = [v for group in sides(name) for v in delvto[group]]
        mean = sum(values) / len(values)
        for group in sides(name):
            shifts[group] = [v - mean for v in delvto[group]]
    return shifts


# Error terms

def sensitivity(params, point, group):
    """Current moved by a unit threshold shift of each device: gm times the kit's threshold gain"""
    cache = point.cache.setdefault("sensitivity", {})
    if group not in cache:
        kind = GEOMETRY[side_of(group)[0]][0]
        table = point.op[group]
        cache[group] = [abs(table["gm"][k]) * threshold_gain(kind, width, length, point.temperature, abs(table["gm"][k]),
                                                              abs(table["id"][k]), abs(table["vth"][k]), abs(table["vdsat"][k]))
                        if abs(table["id"][k]) > 0 and abs(table["gm"][k]) > 0 else 0.0
                        for k, (width, length) in enumerate(params.sizes[group])]
    return cache[group]


def weighted(params, point, group):
    """Threshold shift of a side as its own gm sees it: the current its fingers move, over its gm"""
    return current(params, point, group) / point.total(group, "gm")


def current(params, point, group):
    """Change of a group's current for its threshold shifts"""
    return sum(g * s for g, s in zip(sensitivity(params, point, group), params.shifts[group]))


def fold_node(point, side, params=None):
    """gm of the first fold cascode, the node's conductance, the cascode's shift, and the part of
    that conductance to the rails"""
    group = f"fold_cascode_{side}"
    gm = point.total(group, "gm")

    rails = point.total(f"fold_{side}", "gds") + point.total(f"pullup_{side}", "gds") + point.conductance[side]

    # The pair's stack adds gds1 gds3 / (gm3 + gds1 + gds3), which grows fivefold once the
    # tracking cascode leaves saturation
    stack = "out" if side == "left" else "in"
    gds_pair = point.total(f"pair_{stack}", "gds")
    gm_cascode, gds_cascode = point.total(f"cascode_{stack}", "gm"), point.total(f"cascode_{stack}", "gds")
    conductance = rails + gds_pair * gds_cascode / (gm_cascode + gds_pair + gds_cascode)
    shift = current(params, point, group) / gm if params is not None else 0.0
    return gm, conductance, shift, rails


def hold(point, group):
    """Share gm3 / (gm3 + gds3) of its gate's move that a tracking cascode passes to the pair's drain"""
    gm, gds = point.total(group, "gm"), point.total(group, "gds")
    return gm / (gm + gds)


def fold_gains(point):
    """out's move per ampere drawn out of fl and out of fr.

    Their difference is measured. It is split by the share of each fold node's current that
    reaches o1: fr's past its conductance to the rails, and fl's through the mirror too. The
    pair's own stack is left out of the split, because what it takes stays in the loop.
    """
    gm_left, _, _, rails_left = fold_node(point, "left")
    gm_right, _, _, rails_right = fold_node(point, "right")
    left = gm_left / (gm_left + rails_left) * point.total("mirror_right", "gm") / point.total("mirror_left", "gm")
    right = gm_right / (gm_right + rails_right)
    return -point.spread * left / (left + right), point.spread * right / (left + right)


def terms_at(params, point, code):
    """Each group's part of out - in at one point, volts"""
    left, right = fold_gains(point)
    terms = {}

    # Pair and tracking cascodes. The cascode holds the pair's drain against its own gate, by
    # the share c = gm3 / (gm3 + gds3), which falls once the cascode leaves saturation (in 2.3 V
    # on a 3.0 V supply). The shared source follows out, so a shift reaches out divided by
    # 1 + c gds1/gm1 of the side whose gate is out.
    gm_in, gm_out = point.total("pair_in", "gm"), point.total("pair_out", "gm")
    gds_in, gds_out = point.total("pair_in", "gds"), point.total("pair_out", "gds")
    hold_in, hold_out = hold(point, "cascode_in"), hold(point, "cascode_out")
    source = (gm_out + gds_out) / (gm_out + hold_out * gds_out)
    terms["pair"] = (-gm_in / (gm_in + gds_in) * source * weighted(params, point, "pair_in")
                     + gm_out / (gm_out + hold_out * gds_out) * weighted(params, point, "pair_out"))
    terms["cascode"] = (-hold_in * gds_in / (gm_in + gds_in) * source * weighted(params, point, "cascode_in")
                        + hold_out * gds_out / (gm_out + hold_out * gds_out) * weighted(params, point, "cascode_out"))

    # Fold sources and pull-ups: a PMOS threshold shift adds gm times the shift into its node
    terms["fold"] = -left * current(params, point, "fold_left") - right * current(params, point, "fold_right")
    terms["pullup"] = -left * current(params, point, "pullup_left") - right * current(params, point, "pullup_right")

    # Fold cascodes set the fold node's level, and the node's conductance turns it into current
    cascode_left, conductance_left, shift_left, _ = fold_node(point, "left", params)
    cascode_right, conductance_right, shift_right, _ = fold_node(point, "right", params)
    terms["fold_cascode"] = -left * conductance_left * shift_left - right * conductance_right * shift_right

    # Mirror: its output current acts on o1, past the share of fr's conductance
    through = (cascode_right + conductance_right) / cascode_right
    gm_left, gm_right = point.total("mirror_left", "gm"), point.total("mirror_right", "gm")
    output = gm_right * weighted(params, point, "mirror_left") - current(params, point, "mirror_right")
    terms["mirror"] = right * through * output
    gds_left, gds_right = point.total("mirror_left", "gds"), point.total("mirror_right", "gds")
    output = (gm_right * gds_left / gm_left * weighted(params, point, "mirror_cascode_left")
              - gds_right * weighted(params, point, "mirror_cascode_right"))
    terms["mirror_cascode"] = right * through * output

    # The tail's own shift needs no term: it moves the pair's gm, and every term above is
    # taken with the gm and fold gains of this very point, so a term here would count it twice

    # Trim DAC: each bit into the fold node it is steered to
    terms["dac"] = sum(bit * (right if sel else left) for bit, sel in zip(point.bits, steering(code)))
    return terms


def measured_code(params, code):
    """The recorded code whose operating points stand for code; the nearest one, 0 on a tie"""
    return min(params.codes(), key=lambda c: (abs(c - code), abs(c)))


# Interpolation

def lagrange(points, x):
    """Polynomial through the (x, y) points, at x."""
    total = 0.0
    for i, (xi, yi) in enumerate(points):
        weight = 1.0
        for j, (xj, _) in enumerate(points):
            if i != j:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def error(params, code, vin, vdd, temperature):
    """out - in of the part, volts, from the terms at the grid points around the condition.

    Supply, input and temperature act through each point's own gm, gds, fold gains and bit
    currents. Between grid points the terms are interpolated, quadratic in each axis.
    """
    base = measured_code(params, code)
    keys = [(t, v, d) for t in params.temperatures for v in params.inputs for d in params.supplies]
    if (temperature, vin, vdd) in keys:
        return sum(terms_at(params, params.point(base, temperature, vin, vdd), code).values())
    for name, value, axis in (("temperature", temperature, params.temperatures), ("input", vin, params.inputs),
                              ("supply", vdd, params.supplies)):
        if not min(axis) - 1e-9 <= value <= max(axis) + 1e-9:
            raise ModelError(f"{name} {value:g} is outside the grid, {min(axis):g} to {max(axis):g}")

    def at(t, v, d):
        return sum(terms_at(params, params.point(base, t, v, d), code).values())

    by_temperature = []
    for t in params.temperatures:
        by_supply = [(d, lagrange([(v, at(t, v, d)) for v in params.inputs], vin)) for d in params.supplies]
        by_temperature.append((t, lagrange(by_supply, vdd)))
    return lagrange(by_temperature, temperature)


def offset_terms(params):
    """Each group's part of the error at code 0, 27 C, 3.3 V, 1.65 V; they add up to error() there"""
    point = params.point(measured_code(params, 0))
    terms = terms_at(params, point, 0)
    return {name: terms[name] for name in TERMS}


def gm1(point):
    """gm of one side of the pair"""
    return (point.total("pair_in", "gm") + point.total("pair_out", "gm")) / 2


# Noise

def effective_vds(vds, vdsat):
    """BSIM4's smooth minimum of VDS and VDSAT (delta 0.01 V)"""
    delta = 0.01
    step = vdsat - vds - delta
    return vdsat - 0.5 * (step + math.sqrt(step * step + 4 * delta * vdsat))


def channel_noise(kind, gm, gds, current, vds, vdsat, temperature, gmbs=0.0):
    """Channel noise current density, A^2/Hz, in the kit's own thermal noise form (BSIM4 tnoimod 1):
    4kT ((beta gm + gds)^2 - theta^2 (gm + gds)^2) Vdseff / ID.

    It follows gm/ID: with gds small it is 4kT gm (beta^2 - theta^2) gm Vdseff / ID, so a weakly
    inverted device (small Vdseff) sits near 2qI and a strongly inverted one well above 8kT/3 gm.
    """
    beta, theta = CHANNEL_NOISE[kind]
    kt = BOLTZMANN * (temperature + KELVIN)
    transconductance = gm + gmbs
    density = (beta * transconductance + gds) ** 2 - theta ** 2 * (transconductance + gds) ** 2
    return 4 * kt * density * effective_vds(vds, vdsat) / current


def white_density(params, temperature=TRIM_TEMP):
    """Input-referred white noise, V^2/Hz: each device's own channel noise over gm1 squared"""
    point = params.point(measured_code(params, 0), temperature)
    total = 0.0
    for name in ("pair", "fold", "mirror", "pullup"):
        kind = GEOMETRY[name][0]
        for group in sides(name):
            table = point.op[group]
            for k in range(len(table["gm"])):
                gm, gds, current, vds, vdsat = (abs(table[q][k]) for q in ("gm", "gds", "id", "vds", "vdsat"))
                gmbs = abs(table["gmbs"][k]) if "gmbs" in table else 0.0
                if current > 0:
                    total += channel_noise(kind, gm, gds, current, vds, vdsat, temperature, gmbs)
    return total / gm1(point) ** 2


def flicker_shares(params):
    """Share of the flicker power of each kind, nfet or pfet, weighed by NOIA (gm/gm1)^2 / (W L)"""
    point = params.point(measured_code(params, 0))
    one = gm1(point)
    shares = {"nfet": 0.0, "pfet": 0.0}
    for name, groups in (("pair", ("pair_in", "pair_out")), ("fold", ("fold_left", "fold_right")),
                         ("mirror", ("mirror_left", "mirror_right"))):
        kind = GEOMETRY[name][0]
        for group in groups:
            for gm, (width, length) in zip(point.gm(group), params.sizes[group]):
                shares[kind] += FLICKER_LEVEL[kind] * (gm / one) ** 2 / (width * length)
    return shares


def bandwidth(params):
    """Closed-loop -3 dB frequency of the follower, gm1 over the Miller capacitor"""
    return gm1(params.point(measured_code(params, 0))) / (2 * math.pi * MILLER_CAPACITANCE)


def noise_density(params, frequency, reference=1e3):
    """Input noise in V/rtHz: white from gm/ID, flicker with the kit's slopes, fixed at one frequency

    The flicker level is set so that the model meets the transistors' .noise at the reference
    frequency; the other frequencies are then predictions.
    """
    if frequency <= 0:
        raise ModelError("frequency must be positive")
    if reference not in params.noise:
        raise ModelError(f"the record has no .noise reading at {reference:g} Hz")
    white = white_density(params)
    shares = flicker_shares(params)
    total = sum(shares.values())
    shape = lambda f: sum(share / total * (reference / f) ** FLICKER_EXPONENT[kind] for kind, share in shares.items())
    flicker = max(params.noise[reference] ** 2 - white, 0.0)
    return math.sqrt(white + flicker * shape(frequency))


# Comparison

def largest_difference(model, transistors):
    """Label and model - transistors of the pair of readings furthest apart.

    Both are dicts from a label to an error. The first of equal differences wins.
    """
    if not transistors:
        raise ModelError("no transistor readings to compare")
    missing = [label for label in transistors if label not in model]
    if missing:
        raise ModelError(f"no model value for {missing[0]}")
    worst_label, worst = None, None
    for label, measured in transistors.items():
        difference = model[label] - measured
        if not math.isfinite(difference):
            raise ModelError(f"{label}: difference is not finite")
        if worst is None or abs(difference) > abs(worst):
            worst_label, worst = label, difference
    return worst_label, worst
