"""Records from the error and noise model"""

import argparse
import json
import math
import sys
from datetime import date
from pathlib import Path

import numpy as np

from crest import model, trim

PARTS = 1000
SEED = 20261225
INPUT_SWEEP = np.linspace(1.0, 2.3, 27)
SUPPLIES = (3.0, 3.3, 3.6)
INPUTS = (1.0, 1.65, 2.3)
TEMPERATURES = (-40.0, 27.0, 125.0)


class RecordError(ValueError):
    pass


def load(folder):
    """Parameters of every sample that the model bench left under folder"""
    paths = sorted(Path(folder).glob("**/model.json"))
    if not paths:
        raise RecordError(f"no model.json under {folder}")
    samples = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            table = record["parameters"]
        except (ValueError, KeyError) as problem:
            raise RecordError(f"{path}: {problem}") from None
        for name in ("reference_error", "left_gain", "right_gain", "bit_current"):
            table[name] = {float(key): value for key, value in table[name].items()}
        table["input_error"] = {float(key): value for key, value in table["input_error"].items()}
        params = model.Parameters(**table).check()
        samples.append((path, record, params))
    print(f"records: {len(samples)} samples read from {folder}", flush=True)
    return samples


# Parts drawn from the measured samples

def draw(samples, parts=PARTS, seed=SEED):
    """Parts whose parameters follow the mean and spread of the measured samples.

    The error at the three temperatures is drawn with its covariance, so its drift keeps its
    spread. The other parameters are drawn one by one, each bit current with one draw for all
    temperatures.
    """
    if len(samples) < 3:
        raise RecordError("at least three samples are needed to draw parts")
    generator = np.random.default_rng(seed)
    params = [p for _, _, p in samples]
    temperatures = params[0].temperatures
    errors = np.array([[p.reference_error[t] for t in temperatures] for p in params])
    mean, covariance = errors.mean(axis=0), np.cov(errors, rowvar=False)

    def spread(values):
        values = np.array(values)
        return values.mean(axis=0), values.std(axis=0, ddof=1)

    drawn = []
    for _ in range(parts):
        reference = generator.multivariate_normal(mean, covariance)
        table = dict(temperatures=list(temperatures),
                     reference_error=dict(zip(temperatures, reference)),
                     left_gain={}, right_gain={}, bit_current={})
        gain_draw = generator.standard_normal()
        bit_draw = generator.standard_normal(model.BITS)
        for t in temperatures:
            for side in ("left_gain", "right_gain"):
                centre, sigma = spread([getattr(p, side)[t] for p in params])
                table[side][t] = float(centre + sigma * gain_draw)
            centre, sigma = spread([p.bit_current[t] for p in params])
            table["bit_current"][t] = list(centre + sigma * bit_draw)
        centre, sigma = spread([p.supply_slope for p in params])
        table["supply_slope"] = float(centre + sigma * generator.standard_normal())
        table["input_error"] = {}
        input_draw = generator.standard_normal()
        for level in params[0].input_error:
            centre, sigma = spread([p.input_error[level] for p in params])
            table["input_error"][level] = float(centre + sigma * input_draw)
        drawn.append(model.Parameters(**table).check())
    return drawn


def trimmed(params):
    """Trim one part of the model with the product search, then its worst errors"""
    result = trim.search(lambda code: model.TRIM_VIN + model.error(params, code, model.TRIM_VIN,
                                                                    model.TRIM_VDD, model.TRIM_TEMP),
                         model.TRIM_VIN)
    supply = [model.error(params, result.code, vin, vdd, model.TRIM_TEMP) for vdd in SUPPLIES for vin in INPUTS]
    every = [model.error(params, result.code, vin, vdd, t)
             for t in TEMPERATURES for vdd in SUPPLIES for vin in INPUTS]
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
    with_noise = [p for _, r, p in samples if r.get("noise_10k") and p.bandwidth > 0]
    if not with_noise:
        raise RecordError("no sample has noise figures; run the bench with CREST_MODEL_NOISE=1")
    frequencies = np.logspace(0, 7, 141)
    plt, plot, axes = figure()
    for params in with_noise:
        axes.loglog(frequencies, [1e9 * model.noise_density(params, f) for f in frequencies],
                    color="tab:blue", alpha=0.5, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Model: input noise, tt, 27 C", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    save(plt, plot, path)
    return with_noise


def plot_comparison(samples, path):
    plt, plot, axes = figure()
    pairs = [pair for _, record, _ in samples for pair in record["comparison"].values()]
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
    return max(abs(p - m) for m, p in zip(measured, predicted))


def plot_histogram(values, path, title, limit):
    plt, plot, axes = figure()
    axes.hist(values, bins=40)
    axes.axvline(limit, color="tab:red", linewidth=1)
    axes.set_xlabel("largest |out - in| after trim (mV)")
    axes.set_ylabel("parts")
    axes.set_title(title, fontsize=9)
    save(plt, plot, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's records from the model bench's samples.")
    parser.add_argument("folder", help="run folder of the model bench")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--report", default="doc/model.md")
    parser.add_argument("--run", required=True, help="the command that made the samples")
    arguments = parser.parse_args(argv)
    try:
        samples = load(arguments.folder)
        images = Path(arguments.images)
        images.mkdir(parents=True, exist_ok=True)
        plot_error_against_input(samples, images / "model_error_vs_input.png")
        noisy = plot_noise(samples, images / "model_noise.png")
        worst_difference = plot_comparison(samples, images / "model_vs_transistors.png")

        print(f"records: trimming {PARTS} parts drawn from the samples", flush=True)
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

    noise_10k = [1e9 * model.noise_density(p, 1e4) for p in noisy]
    measured_10k = [1e9 * r["noise_10k"] for _, r, _ in samples if r.get("noise_10k")]
    lines = [
        "# Model records",
        "",
        f"These records come from the error and noise model (crest/model.py), not from transistor runs. "
        f"They are generated by crest/model_records.py (`make model-records`) from {len(samples)} samples of the "
        f"model bench, made on {date.today().isoformat()} by `{arguments.run}` with the core extracted "
        f"(ngspice 45). Do not edit this file by hand.",
        "",
        "## Model against transistors",
        "",
        f"Over the trim grid (27 points a sample, at the code that the transistors chose) the model is at most "
        f"{worst_difference:.4f} mV from the transistors in these samples.",
        "",
        "![Model against transistors](img/model_vs_transistors.png)",
        "",
        "## Error against input",
        "",
        "Each line is one sample after trim, at 27 C and 3.3 V, with the input swept from 1.0 to 2.3 V.",
        "",
        "![Error against input](img/model_error_vs_input.png)",
        "",
        "## Noise",
        "",
        f"At 10 kHz the model gives {min(noise_10k):.1f} to {max(noise_10k):.1f} nV/rtHz and the transistors "
        f"({'.noise' if measured_10k else 'not run'}) {min(measured_10k, default=float('nan')):.1f} to "
        f"{max(measured_10k, default=float('nan')):.1f} nV/rtHz. The model's flicker term is fitted at 100 Hz and "
        f"falls as 1/f, and its white term counts channel noise only, so it reads low between the two.",
        "",
        "![Input noise](img/model_noise.png)",
        "",
        "## Trimmed offset of 1,000 parts",
        "",
        f"{PARTS} parts are drawn from the mean and spread of the samples' parameters (seed {SEED}) and trimmed "
        f"by the product search (crest/trim.py) on the model.",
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
