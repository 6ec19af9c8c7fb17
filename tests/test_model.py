# Error and noise model tests

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from crest import model

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = [-40.0, 27.0, 125.0]


def part(**changes):
    """A made-up part: 1/gm1 = 1 kOhm, unit bits of 1 uA, 0.5 mV of own error at 27 C"""
    table = dict(
        temperatures=list(TEMPERATURES),
        reference_error={-40.0: 0.4e-3, 27.0: 0.5e-3, 125.0: 0.7e-3},
        left_gain={t: -1000.0 for t in TEMPERATURES},
        right_gain={t: 1000.0 for t in TEMPERATURES},
        bit_current={t: [1e-6 * 2 ** bit for bit in range(6)] for t in TEMPERATURES},
        supply_slope=1e-4,
        input_error={1.0: 20e-6, 1.65: 0.0, 2.3: -30e-6},
        fold_current={"left": 20.3e-6, "right": 20.0e-6},
        mirror_current={"left": 10.0e-6, "right": 10.1e-6},
        gm={"pair": 1e-3, "fold": 2e-4, "mirror": 1e-4},
        flicker=1e-12,
        bandwidth=1e6,
    )
    table.update(changes)
    return model.Parameters(**table).check()


# Steering

def test_steering_is_offset_binary():
    assert model.steering(0) == [0, 0, 0, 0, 0, 1]
    assert model.steering(-32) == [0] * 6
    assert model.steering(31) == [1] * 6
    assert model.steering(5) == [1, 0, 1, 0, 0, 1]
    assert model.steering(-3) == [1, 0, 1, 1, 1, 0]


@pytest.mark.parametrize("code", [32, -33, 1.0, True, "3"])
def test_steering_rejects_bad_codes(code):
    with pytest.raises(model.ModelError):
        model.steering(code)


# Error terms

def test_dac_term_known_answer():
    # code 31 steers all 63 uA to fr: +63 mV; code -32 steers it to fl: -63 mV
    assert model.dac_term(part(), 31, 27.0) == pytest.approx(63e-3)
    assert model.dac_term(part(), -32, 27.0) == pytest.approx(-63e-3)
    # code 0 steers bit 5 (32 uA) right and 31 uA left
    assert model.dac_term(part(), 0, 27.0) == pytest.approx(1e-3)


def test_dac_term_uses_each_bit_current():
    currents = [1e-6 * 2 ** bit for bit in range(6)]
    currents[3] = 9e-6
    params = part(bit_current={t: currents for t in TEMPERATURES})
    # the carry into bit 3 is 2 (I_3 - I_0 - I_1 - I_2) over 1 kOhm: 4 mV, against 2 mV with 8 uA
    step = model.dac_term(params, 8 - 32, 27.0) - model.dac_term(params, 7 - 32, 27.0)
    assert step == pytest.approx(2 * (9 - 7) * 1e-3)


def test_error_known_answer():
    params = part()
    # own 0.5 mV - DAC(0) 1 mV, input 1.0 V +20 uV, supply 3.6 V +30 uV, DAC(-1) = -1 mV
    expected = 0.5e-3 - 1e-3 + 20e-6 + 1e-4 * 0.3 - 1e-3
    assert model.error(params, -1, 1.0, 3.6, 27.0) == pytest.approx(expected, abs=1e-12)


def test_error_at_code_0_trim_point_is_the_reference():
    assert model.error(part(), 0, 1.65, 3.3, 125.0) == pytest.approx(0.7e-3, abs=1e-12)


def test_gm1_from_fold_gains():
    assert model.gm1(part()) == pytest.approx(1e-3)
    doubled = part(left_gain={t: -2000.0 for t in TEMPERATURES}, right_gain={t: 2000.0 for t in TEMPERATURES})
    assert model.gm1(doubled) == pytest.approx(0.5e-3)


def test_temperature_interpolation_is_exact_at_the_points_and_quadratic_between():
    table = {-40.0: 1.0, 27.0: 2.0, 125.0: 5.0}
    for temperature, value in table.items():
        assert model.at_temperature(table, temperature) == pytest.approx(value)
    assert model.at_temperature({0.0: 0.0, 1.0: 1.0, 2.0: 4.0}, 3.0) == pytest.approx(9.0)


def test_offset_terms_add_up_to_the_reference():
    terms = model.offset_terms(part())
    # fold: 0.3 uA more into fl, half gap -1000 V/A: +0.3 mV; mirror: -0.1 uA: +0.1 mV; DAC: -1 uA: +1 mV
    assert terms["fold"] == pytest.approx(0.3e-3)
    assert terms["mirror"] == pytest.approx(0.1e-3)
    assert terms["dac"] == pytest.approx(1e-3)
    assert sum(terms.values()) == pytest.approx(0.5e-3)


# Noise

def test_thermal_density_known_answer():
    kt = model.BOLTZMANN * (27.0 + model.KELVIN)
    expected = 2 * 8 * kt / 3 * (1 + 0.2 + 0.1) / 1e-3
    assert model.thermal_density(part()) == pytest.approx(expected)


def test_noise_density_flicker_and_rolloff():
    params = part()
    thermal = model.thermal_density(params)
    assert model.noise_density(params, 100.0) == pytest.approx(math.sqrt(thermal + 1e-14), rel=1e-6)
    assert model.noise_density(params, 1e6) == pytest.approx(math.sqrt(thermal + 1e-18) / math.sqrt(2), rel=1e-6)


def test_noise_needs_gm_and_bandwidth():
    with pytest.raises(model.ModelError):
        model.thermal_density(part(gm={"pair": 1e-3, "fold": 2e-4}))
    with pytest.raises(model.ModelError):
        model.noise_density(part(bandwidth=0.0), 1e3)


# Comparison

def test_largest_difference_in_both_orders():
    model_values = {"a": 0.10e-3, "b": 0.50e-3}
    transistors = {"a": 0.30e-3, "b": 0.45e-3}
    assert model.largest_difference(model_values, transistors) == ("a", pytest.approx(-0.2e-3))
    model_values = {"b": 0.50e-3, "a": 0.10e-3}
    transistors = {"b": 0.45e-3, "a": 0.30e-3}
    assert model.largest_difference(model_values, transistors) == ("a", pytest.approx(-0.2e-3))
    assert model.largest_difference({"a": 0.0, "b": 1e-3}, {"a": 0.0, "b": 0.0}) == ("b", pytest.approx(1e-3))


def test_largest_difference_fails_without_readings():
    with pytest.raises(model.ModelError):
        model.largest_difference({}, {})
    with pytest.raises(model.ModelError):
        model.largest_difference({"a": 0.0}, {"b": 0.0})
    with pytest.raises(model.ModelError):
        model.largest_difference({"a": float("nan")}, {"a": 0.0})


# Missing or garbled parameters

@pytest.mark.parametrize("changes", [
    dict(reference_error={27.0: 0.5e-3, 125.0: 0.7e-3}),
    dict(bit_current={t: [1e-6] * 5 for t in TEMPERATURES}),
    dict(left_gain={-40.0: -1000.0, 27.0: float("nan"), 125.0: -1000.0}),
    dict(supply_slope="0.1"),
    dict(input_error={1.0: 0.0, 2.3: 0.0}),
    dict(right_gain={t: -1000.0 for t in TEMPERATURES}),
])
def test_missing_or_garbled_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        part(**changes)


def test_bench_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    ended = subprocess.run([sys.executable, "-m", "crest.model_bench"], cwd=ROOT, env=environment,
                           capture_output=True, text=True, timeout=60)
    assert ended.returncode != 0
    assert "missing environment" in ended.stderr
    assert "error_mv" not in ended.stdout


def test_code0_grid_replaces_the_separate_terms():
    grid = {t: [[vin, vdd, 1e-3 * (vin + 10 * vdd) + (0.5e-3 if (vin, vdd) == (2.3, 3.0) else 0.0)]
                for vin in (1.0, 1.65, 2.3) for vdd in (3.0, 3.3, 3.6)] for t in TEMPERATURES}
    params = part(code0_grid=grid)
    # at code 0 the grid itself, corner point included; a code adds only the DAC change
    assert model.error(params, 0, 2.3, 3.0, 125.0) == pytest.approx(1e-3 * 32.3 + 0.5e-3)
    assert model.error(params, -1, 1.65, 3.3, 27.0) == pytest.approx(1e-3 * 34.65 - 2e-3)


def test_code0_grid_must_be_complete():
    grid = {t: [[1.0, 3.0, 0.0], [1.65, 3.0, 0.0]] for t in TEMPERATURES}
    with pytest.raises(model.ModelError):
        model.error(part(code0_grid=grid), 0, 1.65, 3.3, 27.0)
