# Model bench

import json
import math
import os
import sys
import time
from pathlib import Path

from crest import model, stress, trim, trim_bench
from crest.trim_bench import (INPUTS, SUPPLIES, TEMP_LINE, TEMPERATURES, TRIM_TEMP, TRIM_VDD, TRIM_VIN,
                              Bench, BenchError, SimulationError, settings)

# Half the test current drawn out of a fold node, about a third of an LSB
INJECTION = 20e-9

# Untrimmed code 0 read again at the end must match its first reading
RESTORE_TOLERANCE = 50e-6

NOISE_FREQUENCIES = (100.0, 1e4)
CORE = "xdut.xloop.xcore"
LOOP = "xdut.xloop"


def write_deck(path, values, noise):
    extra = ["* test currents drawn out of the fold nodes",
             f"iinjl {CORE}.fl 0 dc 0",
             f"iinjr {CORE}.fr 0 dc 0",
             ""]
    if noise:
        extra += ["* noise runs need the sparse solver", ".options sparse", ""]
    trim_bench.write_deck(path, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["TOP"],
                          values["HARNESS"], title="crest model bench", extra=extra)


# Devices of the core, found by their nets

def core_devices(folder, values):
    # The netlist reader leaves absolute includes alone, so give it the cells inline
    listing = folder / "devices.sp"
    parts = [Path(values[name]).read_text() for name in ("SIGNOFF_NETLIST", "TOP")]
    listing.write_text("* crest model bench devices\n" + "\n".join(parts)
                       + "\nxdut vdd 0 vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest\n.end\n")
    devices, _ = stress.flatten(stress.parse_netlist(listing))
    found = {"switch": {bit: [] for bit in range(model.BITS)}, "fold": {"left": [], "right": []},
             "mirror": {"left": [], "right": []}, "pair": {"left": [], "right": []}}
    sides = {f"{CORE}.fl": "left", f"{CORE}.fr": "right"}
    for device in devices:
        drain, gate, source, _ = device.nodes
        ends = {drain, source}
        for bit in range(model.BITS):
            if gate in (f"{LOOP}.sel{bit}", f"{LOOP}.selb{bit}"):
                found["switch"][bit].append(device)
        if gate == f"{LOOP}.vbp" and ends & set(sides):
            found["fold"][sides[(ends & set(sides)).pop()]].append(device)
        if gate == f"{CORE}.ml" and f"{CORE}.sl" in ends:
            found["mirror"]["left"].append(device)
        if gate == f"{CORE}.ml" and f"{CORE}.sr" in ends:
            found["mirror"]["right"].append(device)
        if ends & {f"{CORE}.da", f"{CORE}.db"} and gate in (f"{LOOP}.in", "in", f"{LOOP}.inn", "out"):
            found["pair"]["left" if f"{CORE}.db" in ends else "right"].append(device)
    for group, table in found.items():
        for key, members in table.items():
            if not members:
                raise BenchError(f"no {group} device found for {key}")
    for bit, members in found["switch"].items():
        if len(members) != 2:
            raise BenchError(f"bit {bit} has {len(members)} switch devices, not 2")
    return found


def parameter(device, name):
    inner = "msky130_fd_pr__pfet_01v8" if "pfet" in device.cell else "msky130_fd_pr__nfet_01v8"
    return f"@m.{device.name}.{inner}[{name}]"


class Session(Bench):
    def value(self, expression):
        self.spice.command(f"let modelvalue = {expression}")
        values = self.spice.vector("modelvalue")
        if len(values) != 1:
            raise SimulationError(f"{expression} holds {len(values)} values, not 1")
        return values[0]

    def total(self, devices, name):
        return sum(abs(self.value(parameter(device, name))) for device in devices)

    def error_at(self, vin, vdd):
        return self.read(vin, vdd) - vin

    def fold_gains(self):
        # Sweep the two test currents nested, so that only the first point starts from scratch:
        # none, left, right, both
        spice = self.spice
        spice.alter("vin", TRIM_VIN)
        spice.alter("vsup", TRIM_VDD)
        spice.command("destroy all")
        start = time.perf_counter()
        output = spice.command(f"dc iinjl 0 {INJECTION:g} {INJECTION:g} iinjr 0 {INJECTION:g} {INJECTION:g}")
        self.times.append(time.perf_counter() - start)
        reported = [float(match.group(1)) for line in output for match in [TEMP_LINE.search(line)] if match]
        if not reported or abs(reported[-1] - spice.temperature) > 1e-6:
            raise SimulationError(f"test-current sweep did not run at {spice.temperature:g} C")
        outs = spice.vector("v(out)")
        if len(outs) != 4:
            raise SimulationError(f"test-current sweep gave {len(outs)} points, not 4")
        spice.alter("iinjl", 0.0)
        spice.alter("iinjr", 0.0)
        return (outs[1] - outs[0]) / INJECTION, (outs[2] - outs[0]) / INJECTION

    def sweep(self):
        start = time.perf_counter()
        outputs = self.spice.sweep(INPUTS, SUPPLIES)
        self.times.append(time.perf_counter() - start)
        return {key: out - key[0] for key, out in outputs.items()}


def measure(session, devices):
    """Block parameters at code 0, from the sample's own netlist"""
    session.set_code(0)
    table = dict(temperatures=list(TEMPERATURES), reference_error={}, left_gain={}, right_gain={},
                 bit_current={})
    for temperature in (TRIM_TEMP,) + tuple(t for t in TEMPERATURES if t != TRIM_TEMP):
        session.spice.set_temperature(temperature)
        table["reference_error"][temperature] = session.error_at(TRIM_VIN, TRIM_VDD)
        table["bit_current"][temperature] = [session.total(devices["switch"][bit], "id")
                                             for bit in range(model.BITS)]
        if temperature == TRIM_TEMP:
            table["fold_current"] = {side: session.total(devices["fold"][side], "id")
                                     for side in ("left", "right")}
            table["mirror_current"] = {side: session.total(devices["mirror"][side], "id")
                                       for side in ("left", "right")}
            table["gm"] = {"pair": session.total(devices["pair"]["left"], "gm"),
                           "fold": session.total(devices["fold"]["left"], "gm"),
                           "mirror": session.total(devices["mirror"]["left"], "gm")}
        grid = session.sweep()
        table.setdefault("code0_grid", {})[temperature] = [[vin, vdd, e] for (vin, vdd), e in grid.items()]
        table["left_gain"][temperature], table["right_gain"][temperature] = session.fold_gains()
        bits = ", ".join(f"{1e9 * current:.2f}" for current in table["bit_current"][temperature])
        print(f"{temperature:g} C: error {1e3 * table['reference_error'][temperature]:+.4f} mV, "
              f"fold gains {table['left_gain'][temperature]:.4g} and {table['right_gain'][temperature]:.4g} V/A, "
              f"bits {bits} nA", flush=True)

    # Slopes at 27 C, from the grid at code 0
    errors = {(vin, vdd): e for vin, vdd, e in table["code0_grid"][TRIM_TEMP]}
    low, high = SUPPLIES[0], SUPPLIES[-1]
    table["supply_slope"] = (errors[(TRIM_VIN, high)] - errors[(TRIM_VIN, low)]) / (high - low)
    table["input_error"] = {vin: errors[(vin, TRIM_VDD)] - errors[(TRIM_VIN, TRIM_VDD)] for vin in INPUTS}
    print(f"supply slope {1e6 * table['supply_slope']:+.2f} uV/V, input error "
          + ", ".join(f"{1e6 * e:+.2f} uV at {v} V" for v, e in table["input_error"].items()), flush=True)
    return model.Parameters(**table).check()


def measure_noise(session, params):
    """Flicker coefficient from the 100 Hz reading, and the closed-loop bandwidth"""
    spice = session.spice
    spice.set_temperature(TRIM_TEMP)
    session.set_code(0)
    spice.alter("vin", TRIM_VIN)
    spice.alter("vsup", TRIM_VDD)
    spice.command("alter @vin[acmag] = 1")
    spice.command("alter @rin[noisy] = 0")

    densities = {}
    for frequency in NOISE_FREQUENCIES:
        spice.command("destroy all")
        spice.command(f"noise v(out) vin lin 1 {frequency:g} {frequency:g}")
        spice.command("setplot noise1")
        densities[frequency] = session.value("inoise_spectrum")
    spice.command("destroy all")
    spice.command("ac dec 10 10k 100meg")
    points = int(session.value("length(frequency)"))
    frequencies = [session.value(f"real(frequency[{k}])") for k in range(points)]
    gains = [session.value(f"mag(v(out)[{k}])") for k in range(points)]
    below = [f for f, g in zip(frequencies, gains) if g < 1 / math.sqrt(2)]
    if not below:
        raise SimulationError("closed-loop gain stays above -3 dB up to 100 MHz")
    params.bandwidth = below[0]
    thermal = model.thermal_density(params)
    low = NOISE_FREQUENCIES[0]
    params.flicker = max(densities[low] ** 2 - thermal, 0.0) * low
    return densities


def run(values):
    folder = values["SIGNOFF_DIR"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model.sp"
    noise = os.environ.get("CREST_MODEL_NOISE") == "1"
    write_deck(deck, values, noise)
    print(f"model bench: corner {values['SIGNOFF_CORNER']} ({values['SIGNOFF_VDD']:g} V, "
          f"{values['SIGNOFF_TEMP']:g} C), seed {values['SIGNOFF_SEED']}, deck {deck}", flush=True)
    devices = core_devices(folder, values)
    print("core devices: " + ", ".join(f"{len(m)} {g} {k}" for g, t in devices.items() if g != "switch"
                                       for k, m in t.items()), flush=True)

    spice = trim_bench.start_session(folder, deck)
    try:
        session = Session(spice, values["SIGNOFF_VLOGIC"])

        # Measure the blocks, then trim the transistors
        params = measure(session, devices)
        spice.set_temperature(TRIM_TEMP)
        result = trim.search(session.read_code, TRIM_VIN)
        print(f"transistors trimmed to code {result.code:+d}, error {1e3 * result.error:+.4f} mV", flush=True)

        # Compare over the trim grid at that code
        session.set_code(result.code)
        measured, predicted = {}, {}
        for temperature in TEMPERATURES:
            spice.set_temperature(temperature)
            errors = session.sweep()
            for vdd in SUPPLIES:
                for vin in INPUTS:
                    label = f"{temperature:g} C, vdd {vdd:.2f} V, in {vin:.2f} V"
                    measured[label] = errors[(vin, vdd)]
                    predicted[label] = model.error(params, result.code, vin, vdd, temperature)
                    print(f"{label}: transistors {1e3 * measured[label]:+.4f} mV, "
                          f"model {1e3 * predicted[label]:+.4f} mV", flush=True)
        label, difference = model.largest_difference(predicted, measured)
        print(f"largest model - transistors: {1e3 * difference:+.4f} mV at {label}", flush=True)

        # Check that the conditions come back
        spice.set_temperature(TRIM_TEMP)
        session.set_code(0)
        again = session.error_at(TRIM_VIN, TRIM_VDD)
        if abs(again - params.reference_error[TRIM_TEMP]) > RESTORE_TOLERANCE:
            raise SimulationError(f"code 0 reads {1e3 * again:+.4f} mV at the end but "
                                  f"{1e3 * params.reference_error[TRIM_TEMP]:+.4f} mV at the start")

        # Noise runs only for the records, since they need the slower sparse solver
        densities = {}
        if noise:
            densities = measure_noise(session, params)
            predicted_noise = model.noise_density(params, NOISE_FREQUENCIES[-1])
            print(f"noise at 10 kHz: transistors {1e9 * densities[1e4]:.2f}, model {1e9 * predicted_noise:.2f} "
                  f"nV/rtHz; bandwidth {params.bandwidth / 1e6:.3g} MHz", flush=True)
        print(f"{len(session.times)} analyses, {sum(session.times) / len(session.times):.2f} s each", flush=True)
        terms = model.offset_terms(params)
        print("offset at code 0: " + ", ".join(f"{name} {1e3 * value:+.4f} mV" for name, value in terms.items()),
              flush=True)
    finally:
        spice.close()

    record = {"corner": values["SIGNOFF_CORNER"], "seed": values["SIGNOFF_SEED"], "code": result.code,
              "parameters": params.__dict__, "noise_10k": densities.get(1e4),
              "comparison": {label: [measured[label], predicted[label]] for label in measured}}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=str))
    return {"error_mv": 1e3 * abs(difference), "code": result.code}


def main():
    try:
        figures = run(settings())
    except (BenchError, SimulationError, trim.ReadingError, model.ModelError, stress.StressError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr, flush=True)
        return 1
    print(f"error_mv = {figures['error_mv']:.4f}")
    print(f"trim_code = {figures['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
