# Error and noise model tests

import copy
import json
import math

import pytest

from crest import model, model_records

TEMPERATURES = [-40.0, 27.0, 125.0]
INPUTS = [1.0, 1.65, 2.3]
SUPPLIES = [3.0, 3.3, 3.6]
INJECTION = 2e-8

# Fold gains of the made-up part: 1e4 V/A apart, split evenly, so 5 kOhm each way
SPREAD = 1e4
GAIN = SPREAD / 2

# Each group's devices: gm, gds and id of every device
DEVICES = {
    "pair_in": dict(gm=[100e-6, 100e-6], gds=[25e-6, 25e-6], id=[10e-6, 10e-6]),
    "pair_out": dict(gm=[100e-6, 100e-6], gds=[25e-6, 25e-6], id=[10e-6, 10e-6]),
    "cascode_in": dict(gm=[150e-6, 150e-6], gds=[5e-6, 5e-6], id=[10e-6, 10e-6]),
    "cascode_out": dict(gm=[150e-6, 150e-6], gds=[5e-6, 5e-6], id=[10e-6, 10e-6]),
    "fold_left": dict(gm=[150e-6, 150e-6], gds=[0.5e-6, 0.5e-6], id=[25e-6, 25e-6]),
    "fold_right": dict(gm=[150e-6, 150e-6], gds=[0.5e-6, 0.5e-6], id=[25e-6, 25e-6]),
    "mirror_left": dict(gm=[50e-6, 50e-6], gds=[1e-6, 1e-6], id=[14e-6, 14e-6]),
    "mirror_right": dict(gm=[50e-6, 50e-6], gds=[1e-6, 1e-6], id=[14e-6, 14e-6]),
    "mirror_cascode_left": dict(gm=[300e-6], gds=[5e-6], id=[28e-6]),
    "mirror_cascode_right": dict(gm=[300e-6], gds=[5e-6], id=[28e-6]),
    "pullup_left": dict(gm=[10e-6], gds=[0.01e-6], id=[0.5e-6]),
    "pullup_right": dict(gm=[10e-6], gds=[0.01e-6], id=[0.5e-6]),
    "tail": dict(gm=[200e-6, 200e-6], gds=[2e-6, 2e-6], id=[10e-6, 10e-6]),
}

# Units of 50 nA, so bit k carries 2^k of them
UNIT = 50e-9

# Fold nodes 0.4 V over vmid with 2 uA in each bleed: 5 uS, plus 1.01 uS of the sources
NODES = dict(fl=2.0, fr=2.0, yl=1.6, yr=1.6, mt=0.9, ml=0.7, sl=0.35, sr=0.35, o1=0.8, da=1.1, db=1.1,
             s=1.0, vmid=1.6)
BLEED = 2e-6
CONDUCTANCE = 1e-6 + 0.01e-6 + BLEED / 0.4
CASCODE_GM = 400e-6

# The tracking cascode (300 uS, 10 uS a side) holds the pair's drain by 300/310, and the pair's
# stack adds gds1 gds3 / (gm3 + gds1 + gds3) to the fold node
HOLD = 300 / 310
STACK = 50e-6 * 10e-6 / 360e-6
NODE = CONDUCTANCE + STACK
THROUGH = (CASCODE_GM + NODE) / CASCODE_GM


def fold_cascodes(side, code):
    """The first cascode (VDS fl - yl) carries what the fold node leaves after the bleed"""
    drawn = sum(UNIT * 2 ** bit for bit, sel in enumerate(model.steering(code)) if (sel == 1) == (side == "right"))
    current = 50e-6 + 0.5e-6 - 20e-6 - drawn - BLEED
    return dict(gm=[CASCODE_GM], gds=[10e-6], id=[current], vds=[-0.4])


def upper_cascodes(side):
    """The second cascode (VDS yl - mt), which the record keeps in a group of its own"""
    upper = NODES["yl"] - NODES["mt"] if side == "left" else NODES["yr"] - NODES["o1"]
    return dict(gm=[300e-6], gds=[10e-6], id=[28e-6], vds=[-upper])


def reading(group, values):
    count = len(values["gm"])
    table = {name: list(values[name]) for name in ("gm", "gds", "id")}
    table["vth"] = [0.5] * count
    table["vds"] = list(values.get("vds", [0.5] * count))
    table["vdsat"] = [0.1] * count
    return table


def synthetic_record(code=0, devices=None, gain=GAIN, extra=None):
    """A made-up part whose every grid point has the same operating point.

    extra(temperature, vin, vdd) adds current to bit 5 at a point, which fr's bleed gives back.
    """
    devices = devices or DEVICES
    names = dict(devices)
    names["fold_cascode_left"] = fold_cascodes("left", 0)
    names["fold_cascode_right"] = fold_cascodes("right", 0)
    names["fold_cascode2_left"] = upper_cascodes("left")
    names["fold_cascode2_right"] = upper_cascodes("right")
    for bit in range(model.BITS):
        names[f"switch_{bit}"] = dict(gm=[1e-7, 0.0], gds=[1e-4, 1e-4], id=[UNIT * 2 ** bit, 0.0])
    record = {"corner": "tt", "seed": "7", "code": code, "injection": INJECTION,
              "temperatures": list(TEMPERATURES), "inputs": list(INPUTS), "supplies": list(SUPPLIES),
              "devices": {group: [{"name": f"x{group}_{k}", "delvto": 0.0} for k in range(len(values["gm"]))]
                          for group, values in names.items()},
              "points": []}
    for level in sorted({0, code}):
        op = {group: reading(group, values) for group, values in names.items()}
        op["fold_cascode_left"] = reading("fold_cascode_left", fold_cascodes("left", level))
        op["fold_cascode_right"] = reading("fold_cascode_right", fold_cascodes("right", level))
        for temperature in TEMPERATURES:
            for vdd in SUPPLIES:
                for vin in INPUTS:
                    out = vin + 1e-4
                    bits = [UNIT * 2 ** bit for bit in range(model.BITS)]
                    here = copy.deepcopy(op)
                    if extra:
                        added = extra(temperature, vin, vdd)
                        bits[5] += added
                        side = "right" if model.steering(level)[5] else "left"
                        here[f"fold_cascode_{side}"]["id"] = [i - added for i in here[f"fold_cascode_{side}"]["id"]]
                    record["points"].append({
                        "temperature": temperature, "code": level, "vin": vin, "vdd": vdd,
                        "out": out, "out_left": out - gain * INJECTION, "out_right": out + gain * INJECTION,
                        "nodes": dict(NODES, out=out, **{"in": vin}),
                        "op": here, "bits": bits, "bleed": {"left": BLEED, "right": BLEED}})
    return record


def part():
    """Parameters of a made-up part: 2 mV a code and +0.5 mV at code 0 at the trim point.

    Away from it, 125 C adds 0.2 mV and -40 C takes 0.1 mV off, the supply 0.1 mV/V from 3.3 V,
    in 1.0 V 20 uV and 2.3 V -30 uV, all through bit 5's current at code 0.
    """
    gain = 1e-3 / UNIT

    def pair_gain(temperature):
        return model.threshold_gain("nfet", 8.0, 4.0, temperature, 100e-6, 10e-6, 0.5, 0.1)

    # the pair term follows the kit's threshold gain with temperature, which bit 5 takes back
    def extra(temperature, vin, vdd):
        volts = {-40.0: -0.1e-3, 27.0: 0.0, 125.0: 0.2e-3}[temperature] + 1e-4 * (vdd - 3.3)
        volts += {1.0: 20e-6, 1.65: 0.0, 2.3: -30e-6}[vin]
        volts += 0.5e-3 * (pair_gain(temperature) / pair_gain(27.0) - 1)
        return volts / gain

    record = synthetic_record(gain=gain, extra=extra)
    # one of four pair fingers shifted so that its side's quarter, less the other side's, gives -0.5 mV
    record["devices"]["pair_in"][0]["delvto"] = 1e-3 * (200 + HOLD * 50) / 200 / pair_gain(27.0)
    return model.Parameters.from_record(record)


def shifted(group, shift=1e-3, device=0, **changes):
    record = synthetic_record(**changes)
    record["devices"][group][device]["delvto"] = shift
    return model.Parameters.from_record(record)


def without_dac(params):
    terms = model.offset_terms(params)
    return sum(value for name, value in terms.items() if name != "dac")


def test_made_up_part():
    params = part()
    assert model.error(params, 0, 1.65, 3.3, 27.0) == pytest.approx(0.5e-3)
    assert model.error(params, 3, 1.65, 3.3, 27.0) == pytest.approx(6.5e-3)
    assert model.error(params, 0, 1.0, 3.6, 125.0) == pytest.approx(0.75e-3)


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


# A known threshold shift on one device of each group

def test_fold_gains_split_the_measured_spread():
    point = model.Parameters.from_record(synthetic_record()).point(0)
    left, right = model.fold_gains(point)
    assert left == pytest.approx(-GAIN)
    assert right == pytest.approx(GAIN)


# Each expected value is written out from the circuit: a shift of 1 mV on device 0
EXPECTED = {
    # side gm 200 uS, gds 50 uS: half the side, divided by 1 + HOLD gds/gm
    "pair_in": -0.5e-3 * 200 / (200 + HOLD * 50),
    "pair_out": 0.5e-3 * 200 / (200 + HOLD * 50),
    # the drain moves by HOLD times half the shift, and gds turns that into current
    "cascode_in": -0.5e-3 * HOLD * 50 / (200 + HOLD * 50),
    "cascode_out": 0.5e-3 * HOLD * 50 / (200 + HOLD * 50),
    # 150 uS times 1 mV into fl (PMOS: a positive shift adds current), out of fl at -5 kOhm
    "fold_left": GAIN * 150e-6 * 1e-3,
    "fold_right": -GAIN * 150e-6 * 1e-3,
    # ml rises by half the shift, so the output takes 100 uS times 0.5 mV more, at o1
    "mirror_left": GAIN * THROUGH * 100e-6 * 0.5e-3,
    "mirror_right": -GAIN * THROUGH * 50e-6 * 1e-3,
    # sl falls by 1 mV and ml follows by gds/gm; sr falls by 1 mV into the output's gds
    "mirror_cascode_left": GAIN * THROUGH * 100e-6 * (2e-6 / 100e-6) * 1e-3,
    "mirror_cascode_right": -GAIN * THROUGH * 2e-6 * 1e-3,
    "pullup_left": GAIN * 10e-6 * 1e-3,
    "pullup_right": -GAIN * 10e-6 * 1e-3,
}


def gain_of(group):
    """The kit's threshold gain of device 0 of a group in the made-up part (VTH 0.5 V, VDSAT 0.1 V)"""
    name = model.side_of(group)[0]
    kind, width, length = model.GEOMETRY[name]
    values = fold_cascodes("left", 0) if name == "fold_cascode" else DEVICES[group]
    return model.threshold_gain(kind, width, length, 27.0, values["gm"][0], values["id"][0], 0.5, 0.1)


@pytest.mark.parametrize("group", sorted(EXPECTED))
def test_threshold_shift_of_each_group(group):
    params = shifted(group)
    expected = EXPECTED[group] * gain_of(group)
    print(f"{group}: {1e3 * without_dac(params):+.5f} mV against {1e3 * expected:+.5f} mV")
    assert without_dac(params) == pytest.approx(expected, rel=1e-6, abs=1e-12)


def test_threshold_gain_from_the_kit_mobility():
    # bin L 2 to 4 um of pfet_01v8 at 27 C, with its L terms: UA -8.986e-10, UB 1.1318e-18, TOXE 4.23 nm
    ua, ub, toxe = model.mobility("pfet", 10.0, 2.0, 27.0)
    assert (ua, ub, toxe) == (pytest.approx(-8.9861e-10, rel=1e-4), pytest.approx(1.13184e-18, rel=1e-4), 4.23e-9)
    level = (0.146 + 2 * 1.05) / 4.23e-9
    slope = -(-8.9861e-10 / 4.23e-9 + 2 * 1.13184e-18 * level / 4.23e-9) / (1 + -8.9861e-10 * level + 1.13184e-18 * level ** 2)
    gain = model.threshold_gain("pfet", 10.0, 2.0, 27.0, 11.3e-6, 1e-6, 1.05, 0.146)
    assert gain == pytest.approx(1 - 2 * slope / 11.3, rel=1e-4)
    # about 1.5 % over gm for the fold sources, as the altered-delvto runs read once the step's own curvature is taken off
    assert 1.01 < gain < 1.02
    with pytest.raises(model.ModelError):
        model.mobility("nfet", 8.0, 0.1, 27.0)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.kit_bins("nfet", pdk_root=tmp_path)


def cascode_gain(side):
    values = fold_cascodes(side, 0)
    return model.threshold_gain("pfet", 10.0, 0.5, 27.0, values["gm"][0], values["id"][0], 0.5, 0.1)


def test_threshold_shift_of_the_first_fold_cascode():
    # fl falls by the shift less the mean of the two first cascodes (0.5 mV), fr by -0.5 mV, each
    # times its cascode's threshold gain; the node's conductance turns that into current
    left, right = cascode_gain("left"), cascode_gain("right")
    expected = GAIN * NODE * (0.5e-3 * left + 0.5e-3 * right)
    assert without_dac(shifted("fold_cascode_left")) == pytest.approx(expected, rel=1e-6)
    expected = -GAIN * NODE * (0.5e-3 * right + 0.5e-3 * left)
    assert without_dac(shifted("fold_cascode_right")) == pytest.approx(expected, rel=1e-6)


def test_threshold_shift_of_the_second_fold_cascode_is_left_out():
    assert without_dac(shifted("fold_cascode2_left")) == 0.0
    assert without_dac(shifted("fold_cascode2_right")) == 0.0


def test_tail_shift_adds_no_term_of_its_own():
    # the tail acts through the gm and fold gains measured at the point, even with the pair's
    # sides 20 uS apart; a term of its own would count it twice
    devices = dict(DEVICES, pair_out=dict(DEVICES["pair_out"], gm=[90e-6, 90e-6]))
    params = shifted("tail", devices=devices)
    assert "tail" not in model.offset_terms(params)
    assert without_dac(params) == pytest.approx(0.0, abs=1e-15)


def test_dac_at_the_extreme_codes_and_at_code_0():
    params = model.Parameters.from_record(synthetic_record())
    # code 0 steers bit 5 (32 units) to fr and 31 units to fl: one unit through 5 kOhm
    assert model.offset_terms(params)["dac"] == pytest.approx(GAIN * UNIT)
    assert model.error(params, 31, 1.65, 3.3, 27.0) == pytest.approx(GAIN * 63 * UNIT)
    assert model.error(params, -32, 1.65, 3.3, 27.0) == pytest.approx(-GAIN * 63 * UNIT)


def test_offset_terms_add_up_to_the_error():
    record = synthetic_record()
    for group, shift in (("pair_in", 1e-3), ("fold_right", -2e-3), ("mirror_left", 0.5e-3), ("tail", 1e-3)):
        record["devices"][group][0]["delvto"] = shift
    params = model.Parameters.from_record(record)
    terms = model.offset_terms(params)
    assert set(terms) == set(model.TERMS)
    assert sum(terms.values()) == pytest.approx(model.error(params, 0, 1.65, 3.3, 27.0), abs=1e-12)


@pytest.mark.parametrize("name", model.PAIRED)
def test_common_shift_of_a_matched_group_gives_no_offset(name):
    # the same shift on both sides, and another one on every other group, as a corner gives
    record = synthetic_record()
    for group, devices in record["devices"].items():
        for device in devices:
            device["delvto"] = 5e-3 if group in model.sides(name) else -3e-3
    assert without_dac(model.Parameters.from_record(record)) == pytest.approx(0.0, abs=1e-15)


def test_error_between_grid_points_interpolates_the_terms():
    # the made-up part is the same at every input and supply, so only temperature is interpolated
    params = shifted("pair_in")
    between = model.error(params, 0, 1.2, 3.45, 60.0)
    grid = [(t, model.error(params, 0, 1.65, 3.3, t)) for t in TEMPERATURES]
    assert between == pytest.approx(model.lagrange(grid, 60.0), rel=1e-9)
    assert grid[0][1] != grid[2][1]
    with pytest.raises(model.ModelError):
        model.error(params, 0, 2.5, 3.3, 27.0)


# The transistors' out is never read

def test_garbled_out_changes_no_prediction():
    record = synthetic_record(code=5)
    record["devices"]["fold_left"][1]["delvto"] = 1.5e-3
    params = model.Parameters.from_record(record)
    garbled = copy.deepcopy(record)
    for point in garbled["points"]:
        point["out"] = "garbled"
        point["nodes"]["out"] = float("nan")
    again = model.Parameters.from_record(garbled)
    for code in (0, 5, -7):
        for temperature in TEMPERATURES:
            assert model.error(again, code, 2.3, 3.6, temperature) == model.error(params, code, 2.3, 3.6, temperature)
    assert model.offset_terms(again) == model.offset_terms(params)


# Missing or garbled parameters

def text_width(record):
    record["devices"]["fold_left"][1]["w"] = "10u"
    record["devices"]["fold_left"][1]["l"] = 2.0


def drop_delvto(record):
    del record["devices"]["pair_in"][0]["delvto"]


def nan_gm(record):
    record["points"][3]["op"]["mirror_right"]["gm"][1] = float("nan")


def short_list(record):
    record["points"][0]["op"]["fold_left"]["gds"].pop()


def missing_point(record):
    record["points"].pop(10)


def missing_group(record):
    del record["devices"]["tail"]


def missing_node(record):
    del record["points"][5]["nodes"]["vmid"]


def text_bits(record):
    record["points"][2]["bits"][4] = "0.8u"


def five_bits(record):
    record["points"][2]["bits"].pop()


def infinite_injection_reading(record):
    record["points"][7]["out_right"] = float("inf")


def no_injection(record):
    del record["injection"]


def reversed_gains(record):
    point = record["points"][0]
    point["out_left"], point["out_right"] = point["out_right"], point["out_left"]


def missing_bleed(record):
    del record["points"][4]["bleed"]["right"]


def backward_bleed(record):
    for point in record["points"]:
        point["bleed"]["left"] = -BLEED


def fold_node_on_vmid(record):
    for point in record["points"]:
        if point["temperature"] == TEMPERATURES[1]:
            point["nodes"]["fl"] = point["nodes"]["vmid"] + 2e-3
            point["bleed"]["left"] = 2e-3 / 0.4 * BLEED


@pytest.mark.parametrize("garble", [text_width, drop_delvto, nan_gm, short_list, missing_point, missing_group, missing_node,
                                    text_bits, five_bits, infinite_injection_reading, no_injection, reversed_gains,
                                    missing_bleed, backward_bleed, fold_node_on_vmid])
def test_missing_or_garbled_record_fails(garble):
    record = synthetic_record()
    garble(record)
    with pytest.raises(model.ModelError) as failure:
        model.Parameters.from_record(record)
    print(f"{garble.__name__}: {failure.value}")


# Bleed conductance

def test_bleed_conductance_is_the_slope_over_its_temperature():
    record = synthetic_record(code=5)
    record["devices"]["fold_left"][1]["delvto"] = 1.5e-3
    params = model.Parameters.from_record(record)
    point = params.point(5, TEMPERATURES[0], INPUTS[0], SUPPLIES[0])
    assert point.conductance["left"] == pytest.approx(BLEED / 0.4, rel=1e-12)
    assert point.conductance["right"] == pytest.approx(BLEED / 0.4, rel=1e-12)

    # A fold node on vmid at one point carries no weight, and the prediction stays as it was
    near = copy.deepcopy(record)
    for reading in near["points"]:
        if reading["vin"] == INPUTS[0] and reading["vdd"] == SUPPLIES[0]:
            reading["nodes"]["fl"] = reading["nodes"]["vmid"]
            reading["bleed"]["left"] = 0.0
    again = model.Parameters.from_record(near)
    assert again.point(5, TEMPERATURES[0], INPUTS[0], SUPPLIES[0]).conductance["left"] == pytest.approx(BLEED / 0.4, rel=1e-12)
    for temperature in TEMPERATURES:
        assert model.error(again, 5, INPUTS[1], SUPPLIES[1], temperature) == pytest.approx(
            model.error(params, 5, INPUTS[1], SUPPLIES[1], temperature), abs=1e-12)

    # Twice the bleed current doubles the conductance, and moves the first cascode's term
    doubled = copy.deepcopy(record)
    for reading in doubled["points"]:
        reading["bleed"]["left"] = 2 * BLEED
    twice = model.Parameters.from_record(doubled)
    assert twice.point(5).conductance["left"] == pytest.approx(2 * BLEED / 0.4, rel=1e-12)


# Kit constants

def test_mismatch_sigma_of_the_pair_finger():
    # 3.356 mV um over sqrt(32 um2), with the kit's size factor for an nfet
    size = (0.008 * 8 / 4 + 0.992) * (0.035 * 7 / 8 + 0.965) * (0.001 * 56 / 32 + 0.999)
    assert model.mismatch_sigma("nfet", 8.0, 4.0) == pytest.approx(3.356e-3 / math.sqrt(32) * size)
    assert model.mismatch_sigma("pfet", 10.0, 2.0) == pytest.approx(5.856e-3 / math.sqrt(20))


# Noise

def test_channel_noise_in_the_kit_form():
    # saturated: Vdseff is 0.2 V less the smoothing, 0.5 (sqrt(0.81^2 + 0.008) - 0.81) = 2.46 mV
    assert model.effective_vds(1.0, 0.2) == pytest.approx(0.2 - 0.5 * (math.sqrt(0.81 ** 2 + 0.008) - 0.81))
    # in triode it stays a little under VDS
    assert model.effective_vds(0.05, 0.2) == pytest.approx(0.2 - 0.5 * (0.14 + math.sqrt(0.14 ** 2 + 0.008)))
    kt = model.BOLTZMANN * (27.0 + model.KELVIN)
    vdseff = model.effective_vds(1.0, 0.2)
    nfet = model.channel_noise("nfet", 100e-6, 0.0, 10e-6, 1.0, 0.2, 27.0)
    assert nfet == pytest.approx(4 * kt * (0.94 ** 2 - 0.26 ** 2) * 1e-8 * vdseff / 10e-6)
    # the PMOS partition is lower, and gds adds to the first term only
    pfet = model.channel_noise("pfet", 100e-6, 10e-6, 10e-6, 1.0, 0.2, 27.0)
    assert pfet == pytest.approx(4 * kt * ((0.69e-4 + 1e-5) ** 2 - 0.34 ** 2 * 1.1e-4 ** 2) * vdseff / 10e-6)


def test_gmbs_from_the_record_raises_the_white_noise():
    record = synthetic_record()
    plain = model.white_density(model.Parameters.from_record(record))
    for point in record["points"]:
        for group in ("pair_in", "pair_out", "fold_left", "fold_right", "mirror_left", "mirror_right",
                      "pullup_left", "pullup_right"):
            point["op"][group]["gmbs"] = [0.25 * gm for gm in point["op"][group]["gm"]]
    body = model.white_density(model.Parameters.from_record(record))
    # with gds small against gm, the density grows nearly as (1.25)^2
    assert 1.45 < body / plain < 1.5625
    record["points"][0]["op"]["pair_in"]["gmbs"][0] = float("nan")
    with pytest.raises(model.ModelError):
        model.Parameters.from_record(record)


def test_noise_density_meets_the_reference_and_falls_with_the_kit_slopes():
    record = synthetic_record()
    params = model.Parameters.from_record(record)
    white = model.white_density(params)
    params.noise = {1e3: math.sqrt(white + 1e-16)}
    assert model.noise_density(params, 1e3) == pytest.approx(math.sqrt(white + 1e-16))
    shares = model.flicker_shares(params)
    total = sum(shares.values())
    shape = sum(share / total * 0.1 ** model.FLICKER_EXPONENT[kind] for kind, share in shares.items())
    assert model.noise_density(params, 1e4) == pytest.approx(math.sqrt(white + 1e-16 * shape))
    with pytest.raises(model.ModelError):
        model.noise_density(model.Parameters.from_record(record), 1e4)


# Parts drawn for the records

def test_drawn_shifts_follow_the_kit_sigma_of_each_size():
    record = synthetic_record()
    for device in record["devices"]["fold_left"] + record["devices"]["fold_right"]:
        device.update(w=5.0, l=2.0)
    params = model.Parameters.from_record(record)
    parts = model_records.draw([(None, record, params)], parts=2000, seed=3)
    for part_params in parts[:5]:
        shifts = part_params.shifts["fold_left"] + part_params.shifts["fold_right"]
        assert sum(shifts) == pytest.approx(0.0, abs=1e-15)
    # four devices referred to their mean keep 3/4 of the variance
    spread = math.sqrt(sum(p.shifts["fold_left"][0] ** 2 for p in parts) / len(parts))
    assert spread == pytest.approx(5.856e-3 / math.sqrt(10) * math.sqrt(3 / 4), rel=0.05)
    mirror = math.sqrt(sum(p.shifts["mirror_cascode_left"][0] ** 2 for p in parts) / len(parts))
    assert mirror == pytest.approx(model.mismatch_sigma("nfet", 10.0, 0.5) * math.sqrt(1 / 2), rel=0.05)
    assert parts[0].points is params.points


def test_records_fail_on_a_garbled_record(tmp_path):
    record = synthetic_record()
    record["points"][0]["op"]["pair_in"]["gm"][0] = None
    (tmp_path / "model.json").write_text(json.dumps(record))
    with pytest.raises(model_records.RecordError):
        model_records.load(tmp_path)


# Comparison

def test_largest_difference_in_both_orders():
    model_values = {"a": 0.10e-3, "b": 0.50e-3}
    transistors = {"a": 0.30e-3, "b": 0.45e-3}
    assert model.largest_difference(model_values, transistors) == ("a", pytest.approx(-0.2e-3))
    model_values = {"b": 0.50e-3, "a": 0.10e-3}
    transistors = {"b": 0.45e-3, "a": 0.30e-3}
    assert model.largest_difference(model_values, transistors) == ("a", pytest.approx(-0.2e-3))
    assert model.largest_difference({"a": 0.0, "b": 1e-3}, {"a": 0.0, "b": 0.0}) == ("b", pytest.approx(1e-3))
    assert model.largest_difference({"a": 1e-3, "b": 0.0}, {"a": 0.0, "b": 0.0}) == ("a", pytest.approx(1e-3))


def test_largest_difference_fails_without_readings():
    with pytest.raises(model.ModelError):
        model.largest_difference({}, {})
    with pytest.raises(model.ModelError):
        model.largest_difference({"a": 0.0}, {"b": 0.0})
    with pytest.raises(model.ModelError):
        model.largest_difference({"a": float("nan")}, {"a": 0.0})
