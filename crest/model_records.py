"""Records from the error and noise model"""

import argparse
import copy
import json
import sys
from datetime import date
from pathlib import Path

import numpy as np

from crest import model, trim

PARTS = 1000
SEED = 20261225
INPUT_SWEEP = np.linspace(1.0, 2.3, 27)
NOISE_FREQUENCIES = (1e3, 1e4, 1e5)


class RecordError(ValueError):
    pass


def load(folder):
    """Record and parameters of every sample that the trim bench left under folder"""
    paths = sorted(Path(folder).glob("**/model.json"))
    if not paths:
        raise RecordError(f"no model.json under {folder}")
    samples = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            params = model.Parameters.from_record(record)
        except (ValueError, model.ModelError) as problem:
            raise RecordError(f"{path}: {problem}") from None
        samples.append((path, record, params))
    print(f"records: {len(samples)} samples read from {folder}", flush=True)
    return samples


# Model against transistors

def comparison(record, params):
    """label -> (transistors, model) over every recorded point"""
    pairs = {}
    for point in record["points"]:
        label = (f"code {point['code']:+d}, {point['temperature']:g} C, vdd {point['vdd']:.2f} V, "
                 f"in {point['vin']:.2f} V")
        predicted = model.error(params, point["code"], point["vin"], point["vdd"], point["temperature"])
        pairs[label] = (point["out"] - point["vin"], predicted)
    return pairs


# Parts drawn from the kit's mismatch

def draw(samples, parts=PARTS, seed=SEED):
    """Parts with fresh threshold shifts, each on the operating points of one measured sample.

    Every device's shift is drawn from the kit's sigma for its size, then referred like a
    recorded one. The DAC keeps the measured sample's bit currents.
    """
    if not samples:
        raise RecordError("no samples to draw parts from")
    generator = np.random.default_rng(seed)
    drawn = []
    for index in range(parts):
        _, _, measured = samples[index % len(samples)]
        params = copy.copy(measured)
        delvto = {}
        for group, sizes in measured.sizes.items():
            kind = model.GEOMETRY[model.side_of(group)[0]][0]
            delvto[group] = [generator.normal(0.0, model.mismatch_sigma(kind, width, length)) for width, length in sizes]
        shifts = {}
        for name in model.PAIRED:
            mean = np.mean([v for group in model.sides(name) for v in delvto[group]])
            for group in model.sides(name):
                shifts[group] = [v - mean for v in delvto[group]]
        params.shifts = shifts
        drawn.append(params)
    return drawn


def trimmed(params):
    """Trim one part of the model with the product search, then its worst errors"""
    result = trim.search(lambda code: model.TRIM_VIN + model.error(params, code, model.TRIM_VIN,
                                                                    model.TRIM_VDD, model.TRIM_TEMP),
                         model.TRIM_VIN)
    supply = [model.error(params, result.code, vin, vdd, model.TRIM_TEMP)
              for vdd in params.supplies for vin in params.inputs]
    every = [model.error(params, result.code, vin, vdd, t)
             for t in params.temperatures for vdd in params.supplies for vin in params.inputs]
    return result.code, max(map(abs, supply)), max(map(abs, every))


# Plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plot, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    return plt, plot, axes


def save(plt, plot, path):
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)
    print(f"records: wrote {path}", flush=True)


def plot_error_against_input(samples, path):
    plt, plot, axes = figure()
    for _, record, params in samples:
        code = record["code"]
        axes.plot(INPUT_SWEEP, [1e3 * model.error(params, code, vin, model.TRIM_VDD, model.TRIM_TEMP)
                                for vin in INPUT_SWEEP], color="tab:blue", alpha=0.5, linewidth=1)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("out - in after trim (mV)")
    axes.set_title("Model: error against input, 27 C, 3.3 V", fontsize=9)
    axes.grid(True, alpha=0.3)
    save(plt, plot, path)


def plot_noise(samples, path):
    with_noise = [params for _, _, params in samples if all(f in params.noise for f in NOISE_FREQUENCIES)]
    if not with_noise:
        raise RecordError("no sample has .noise at 1, 10 and 100 kHz; run the trim bench with CREST_MODEL_NOISE=1")
    frequencies = np.logspace(2, 6, 81)
    plt, plot, axes = figure()
    for params in with_noise:
        axes.loglog(frequencies, [1e9 * model.noise_density(params, f) for f in frequencies],
                    color="tab:blue", alpha=0.4, linewidth=1)
        axes.loglog(NOISE_FREQUENCIES, [1e9 * params.noise[f] for f in NOISE_FREQUENCIES], "o",
                    color="tab:orange", markersize=3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input noise, tt, 27 C: model (lines), .noise (dots)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    save(plt, plot, path)
    return with_noise


def plot_comparison(pairs, path):
    plt, plot, axes = figure()
    measured = [1e3 * m for m, _ in pairs]
    predicted = [1e3 * p for _, p in pairs]
    axes.plot(measured, predicted, ".", markersize=3)
    low, high = min(measured + predicted), max(measured + predicted)
    axes.plot([low, high], [low, high], color="grey", linewidth=0.8)
    axes.set_xlabel("transistors, out - in (mV)")
    axes.set_ylabel("model (mV)")
    axes.set_title("Model against transistors over the trim grid", fontsize=9)
    axes.grid(True, alpha=0.3)
    save(plt, plot, path)


def plot_histogram(values, path, title, limit):
    plt, plot, axes = figure()
    axes.hist(values, bins=40)
    axes.axvline(limit, color="tab:red", linewidth=1)
    axes.set_xlabel("largest |out - in| after trim (mV)")
    axes.set_ylabel("parts")
    axes.set_title(title, fontsize=9)
    save(plt, plot, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's records from the trim bench's samples.")
    parser.add_argument("folder", help="run folder of the trim bench")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--report", default="doc/model.md")
    parser.add_argument("--run", required=True, help="the command that made the samples")
    arguments = parser.parse_args(argv)
    try:
        samples = load(arguments.folder)
        images = Path(arguments.images)
        images.mkdir(parents=True, exist_ok=True)

        # Compare with the transistors
        pairs, worst = [], {}
        for path, record, params in samples:
            table = comparison(record, params)
            pairs += table.values()
            for code in sorted({0, record["code"]}):
                labelled = {label: value for label, value in table.items() if label.startswith(f"code {code:+d},")}
                label, difference = model.largest_difference({k: v[1] for k, v in labelled.items()},
                                                             {k: v[0] for k, v in labelled.items()})
                keys = ["code 0"] * (code == 0) + ["chosen code"] * (code == record["code"])
                for key in keys:
                    if key not in worst or abs(difference) > abs(worst[key][0]):
                        worst[key] = (difference, f"seed {record['seed']}, {label}")
            print(f"records: {path}: code {record['code']:+d}", flush=True)
        plot_comparison(pairs, images / "model_vs_transistors.png")
        plot_error_against_input(samples, images / "model_error_vs_input.png")
        noisy = plot_noise(samples, images / "model_noise.png")

        print(f"records: trimming {PARTS} parts drawn from the kit's mismatch", flush=True)
        results = [trimmed(params) for params in draw(samples)]
        supply = [1e3 * r[1] for r in results]
        every = [1e3 * r[2] for r in results]
        plot_histogram(supply, images / "model_trimmed_supply.png",
                       f"Model: trimmed offset over supply, {PARTS} parts", 1.0)
        plot_histogram(every, images / "model_trimmed_temp.png",
                       f"Model: trimmed offset over temperature, {PARTS} parts", 2.0)
    except (RecordError, model.ModelError, trim.ReadingError) as problem:
        print(f"records failed: {problem}", file=sys.stderr)
        return 1

    noise_rows = []
    for frequency in NOISE_FREQUENCIES:
        predicted = [1e9 * model.noise_density(p, frequency) for p in noisy]
        measured = [1e9 * p.noise[frequency] for p in noisy]
        ratio = [a / b for a, b in zip(predicted, measured)]
        noise_rows.append(f"| {frequency / 1e3:g} kHz | {min(measured):.1f} to {max(measured):.1f} | "
                          f"{min(predicted):.1f} to {max(predicted):.1f} | {min(ratio):.3f} to {max(ratio):.3f} |")
    lines = [
        "# Model records",
        "",
        f"These records come from the error and noise model (crest/model.py), which predicts out - in of a part "
        f"from its threshold shifts and the operating points of its own netlist. They are generated by "
        f"crest/model_records.py (`make model-records`) from {len(samples)} samples of the trim bench, made on "
        f"{date.today().isoformat()} by `{arguments.run}` with the core extracted (ngspice 45). Do not edit this "
        f"file by hand.",
        "",
        "## Model against transistors",
        "",
        "Over the trim grid (27 points a sample) the model is this far from the transistors:",
        "",
        "| Code | Largest model - transistors | Where |",
        "|---|---|---|",
        *[f"| {key} | {1e3 * value[0]:+.4f} mV | {value[1]} |" for key, value in sorted(worst.items())],
        "",
        "![Model against transistors](img/model_vs_transistors.png)",
        "",
        "## Error against input",
        "",
        "Each line is one sample at its trim code, at 27 C and 3.3 V, with the input swept from 1.0 to 2.3 V.",
        "",
        "![Error against input](img/model_error_vs_input.png)",
        "",
        "## Noise",
        "",
        f"The white term of each device is the kit's own channel noise (BSIM4 thermal noise model 1) from its "
        f"gm, gmbs, gds, ID and VDSAT, over gm1 squared. The flicker term falls with the kit's slopes "
        f"(f^-{model.FLICKER_EXPONENT['nfet']} for nfet_01v8, f^-{model.FLICKER_EXPONENT['pfet']:g} for "
        f"pfet_01v8) and is shared between the kinds by the kit's NOIA. Its level is set at 1 kHz from .noise, so "
        f"the 1 kHz row agrees by construction.",
        "",
        "| Frequency | .noise (nV/rtHz) | Model (nV/rtHz) | Model / .noise |",
        "|---|---|---|---|",
        *noise_rows,
        "",
        "![Input noise](img/model_noise.png)",
        "",
        "## Trimmed offset of 1,000 parts",
        "",
        f"{PARTS} parts get fresh threshold shifts from the kit's mismatch sigma for each device's size (seed "
        f"{SEED}), each on the operating points and fold gains of one measured sample in turn, and are trimmed by "
        f"the product search (crest/trim.py) on the model. The DAC keeps the measured samples' bit currents.",
        "",
        "| Figure | Limit | Mean | Largest | Parts over the limit |",
        "|---|---|---|---|---|",
        f"| Trimmed offset over supply, 27 C | 1.0 mV | {np.mean(supply):.3f} mV | {max(supply):.3f} mV | "
        f"{sum(v > 1.0 for v in supply)} |",
        f"| Trimmed offset over temperature and supply | 2.0 mV | {np.mean(every):.3f} mV | {max(every):.3f} mV | "
        f"{sum(v > 2.0 for v in every)} |",
        "",
        "![Trimmed offset over supply](img/model_trimmed_supply.png)",
        "![Trimmed offset over temperature](img/model_trimmed_temp.png)",
        "",
    ]
    Path(arguments.report).write_text("\n".join(lines))
    print(f"records: wrote {arguments.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
