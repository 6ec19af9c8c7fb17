# Trim code search

import math
import numbers
from typing import Callable, NamedTuple

CODE_MIN = -32
CODE_MAX = 31
BITS = 6


class ReadingError(ValueError):
    pass


class Reading(NamedTuple):
    code: int
    out: float
    error: float


class TrimResult(NamedTuple):
    code: int
    error: float
    readings: list


def voltage(value, what):
    if value is None:
        raise ReadingError(f"{what}: no reading")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReadingError(f"{what}: reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ReadingError(f"{what}: reading {value} is not finite")
    return value


def search(read: Callable[[int], float], vin) -> TrimResult:
    """Find the code whose output lands closest to vin.

    read(code) sets the code and returns the output pin voltage. The error of
    a code is out - in, and it rises with the code. Between two neighbours
    with equal |error| the code nearer to 0 is kept.
    """
    vin = voltage(vin, "input")
    found = {}
    readings = []

    def error_at(code):
        if code not in found:
            out = voltage(read(code), f"code {code}")
            found[code] = Reading(code, out, out - vin)
            readings.append(found[code])
        return found[code].error

    # Decide the bits of code + 32, MSB first
    level = 0
    for bit in reversed(range(BITS)):
        trial = level | (1 << bit)
        if error_at(trial + CODE_MIN) < 0:
            level = trial
    code = level + CODE_MIN

    # Compare with the neighbour across zero
    neighbour = code + 1 if error_at(code) < 0 else code - 1
    if CODE_MIN <= neighbour <= CODE_MAX:
        error_at(neighbour)
        code = min(code, neighbour, key=lambda c: (abs(found[c].error), abs(c)))

    return TrimResult(code, found[code].error, readings)


def worst(readings):
    """Return (label, out - in) of the reading with the largest |out - in|.

    readings holds (label, out, vin) triples. The first of equal ones wins.
    """
    label = None
    error = None
    for name, out, vin in readings:
        difference = voltage(out, f"{name} output") - voltage(vin, f"{name} input")
        if error is None or abs(difference) > abs(error):
            label, error = name, difference
    if error is None:
        raise ReadingError("no readings to compare")
    return label, error
