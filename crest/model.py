"""crest-stack error and noise model"""

import math
from dataclasses import dataclass, field

BITS = 6
CODE_OFFSET = 32
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TRIM_VIN = 1.65
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Block parameters of one part, measured at one corner and sample.

    Errors are out - in in volts. The fold gains are the output's move per ampere drawn out of
    fl or fr with the loop closed, so one is about +1/gm1 and the other -1/gm1.
    """

    temperatures: list
    reference_error: dict          # temperature -> error at code 0, 3.3 V, 1.65 V
    left_gain: dict                # temperature -> V/A out of fl
    right_gain: dict               # temperature -> V/A out of fr
    bit_current: dict              # temperature -> six bit currents, bit 0 first
    supply_slope: float            # V/V of vdd at 27 C
    input_error: dict              # input -> error at code 0, 3.3 V, 27 C, less the one at 1.65 V
    fold_current: dict = field(default_factory=dict)     # side -> A into fl, fr (27 C)
    mirror_current: dict = field(default_factory=dict)   # side -> A of the fold mirror (27 C)
    gm: dict = field(default_factory=dict)               # pair, fold, mirror -> S of one side (27 C)
    code0_grid: dict = field(default_factory=dict)       # temperature -> [vin, vdd, error] at code 0
    flicker: float = 0.0           # V^2 at 1 Hz, input-referred, from the 100 Hz reading
    bandwidth: float = 0.0         # closed-loop -3 dB frequency in Hz

    def check(self):
        numbers = {"supply_slope": self.supply_slope}
        if len(self.temperatures) < 1:
            raise ModelError("no temperatures")
        for name in ("reference_error", "left_gain", "right_gain", "bit_current"):
            table = getattr(self, name)
            for temperature in self.temperatures:
                if temperature not in table:
                    raise ModelError(f"{name} has no value at {temperature:g} C")
                value = table[temperature]
                if name == "bit_current":
                    if len(value) != BITS:
                        raise ModelError(f"bit_current at {temperature:g} C holds {len(value)} bits, not {BITS}")
                    for bit, current in enumerate(value):
                        numbers[f"bit {bit} current at {temperature:g} C"] = current
                else:
                    numbers[f"{name} at {temperature:g} C"] = value
        if TRIM_VIN not in self.input_error:
            raise ModelError(f"input_error has no value at {TRIM_VIN} V")
        for level, value in self.input_error.items():
            numbers[f"input_error at {level} V"] = value
        for name, value in numbers.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} is not a finite number: {value!r}")
        for temperature in self.temperatures:
            if self.left_gain[temperature] * self.right_gain[temperature] >= 0:
                raise ModelError(f"fold gains at {temperature:g} C do not have opposite signs")
        return self


# Trim code to steering

def steering(code):
    """sel bits of a two's complement code, bit 0 first; a set bit steers that bit to fr."""
    if isinstance(code, bool) or not isinstance(code, int) or not -CODE_OFFSET <= code < CODE_OFFSET:
        raise ModelError(f"code {code!r} is outside -32 to 31")
    level = code + CODE_OFFSET
    return [(level >> bit) & 1 for bit in range(BITS)]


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


def at_temperature(table, temperature):
    points = sorted(table.items())
    if len(points) == 1:
        return points[0][1]
    return lagrange(points, temperature)


# Error terms

def dac_term(params, code, temperature):
    """sum over bits of I_k times the fold gain of the side that bit k is steered to"""
    left = at_temperature(params.left_gain, temperature)
    right = at_temperature(params.right_gain, temperature)
    currents = [at_temperature({t: c[bit] for t, c in params.bit_current.items()}, temperature)
                for bit in range(BITS)]
    return sum(current * (right if sel else left) for current, sel in zip(currents, steering(code)))


def gm1(params, temperature=TRIM_TEMP):
    """Transconductance seen from the fold nodes: 2 / (k_l - k_r)"""
    left = at_temperature(params.left_gain, temperature)
    right = at_temperature(params.right_gain, temperature)
    return 2.0 / abs(left - right)


def surface(points, vin, vdd):
    """Error at code 0 between the points of one temperature's grid, quadratic in each axis"""
    inputs = sorted({p[0] for p in points})
    supplies = sorted({p[1] for p in points})
    table = {(p[0], p[1]): p[2] for p in points}
    if len(inputs) < 3 or len(supplies) < 3 or len(table) != len(inputs) * len(supplies):
        raise ModelError("the code-0 grid is not complete")
    rows = [(rail, lagrange([(level, table[(level, rail)]) for level in inputs], vin)) for rail in supplies]
    return lagrange(rows, vdd)


def error(params, code, vin, vdd, temperature):
    """Output error out - in of the part at a code, input, supply and temperature.

    With a code-0 grid at each temperature, the stage's own error is read from it, and only the
    trim term is predicted. Without one, the supply and input terms of 27 C are added apart.
    """
    if params.code0_grid:
        own = at_temperature({t: surface(points, vin, vdd) for t, points in params.code0_grid.items()},
                             temperature)
        return own - dac_term(params, 0, temperature) + dac_term(params, code, temperature)
    own = at_temperature(params.reference_error, temperature) - dac_term(params, 0, temperature)
    level = lagrange(sorted(params.input_error.items()), vin)
    supply = params.supply_slope * (vdd - TRIM_VDD)
    return own + level + supply + dac_term(params, code, temperature)


def offset_terms(params):
    """The error at code 0, 27 C, split as fold currents, mirror currents, DAC and pair.

    Each current term is a difference between the sides times half the gap between the fold
    gains, so about delta I / gm1. A fold source feeds its node, where the mirror and the DAC
    draw from it. The pair's offset is what is left of the measured error.
    """
    half = (params.left_gain[TRIM_TEMP] - params.right_gain[TRIM_TEMP]) / 2
    fold = -(params.fold_current["left"] - params.fold_current["right"]) * half
    mirror = (params.mirror_current["left"] - params.mirror_current["right"]) * half
    currents = params.bit_current[TRIM_TEMP]
    sides = steering(0)
    drawn_left = sum(current for current, sel in zip(currents, sides) if not sel)
    drawn_right = sum(current for current, sel in zip(currents, sides) if sel)
    dac = (drawn_left - drawn_right) * half
    pair = params.reference_error[TRIM_TEMP] - fold - mirror - dac
    return {"pair": pair, "fold": fold, "mirror": mirror, "dac": dac}


# Noise

def thermal_density(params, temperature=TRIM_TEMP):
    """e_n^2 = 2 (8kT/3) (1 + gm_fold/gm1 + gm_mirror/gm1) / gm1, in V^2/Hz"""
    gm = params.gm
    for name in ("pair", "fold", "mirror"):
        if gm.get(name, 0) <= 0:
            raise ModelError(f"gm of the {name} is missing")
    kt = BOLTZMANN * (temperature + KELVIN)
    pair = gm["pair"]
    return 2 * (8 * kt / 3) * (1 + gm["fold"] / pair + gm["mirror"] / pair) / pair


def noise_density(params, frequency):
    """Input noise in V/rtHz, the output's closed-loop roll-off included"""
    if frequency <= 0:
        raise ModelError("frequency must be positive")
    if params.bandwidth <= 0:
        raise ModelError("closed-loop bandwidth is missing")
    density = thermal_density(params) + params.flicker / frequency
    rolloff = 1.0 / math.sqrt(1 + (frequency / params.bandwidth) ** 2)
    return math.sqrt(density) * rolloff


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
