# Datasheet plots

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from crest import corners as limits

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "plots"
IMAGE_DIR = ROOT / "doc" / "img"

WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100

ERROR_LINE = re.compile(r"\berror\b|\bnan\b|abort|timestep too small|singular matrix|cannot recover",
                        re.IGNORECASE)
VERSION = re.compile(r"ngspice-(\d+)")


def locked_corners():
    """tt, slow and fast from the locked limits, where the sign-off takes them too."""
    try:
        table = limits.load()
    except limits.CornerError as error:
        raise PlotError(str(error)) from None
    if "tt" not in table:
        raise PlotError("the locked limits have no corner tt")
    return table


def bench_corners(bench):
    return BENCHES[bench] or tuple(locked_corners())


def color(corner):
    palette = ("tab:red", "tab:purple", "tab:brown", "tab:gray")
    return COLORS.get(corner) or palette[sum(map(ord, corner)) % len(palette)]


COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

BENCHES = {
    "transfer": None,
    "loop": None,
    "step": None,
    "noise": ("tt",),
}

# plot name in the raw file and the vectors each run must hold
VECTORS = {
    "transfer": {"DC transfer characteristic": ("v(in)", "v(out)")},
    "loop": {"Operating Point": ("v(out)", "v(vs)"),
             "AC Analysis": ("frequency", "v(out)", "v(inn)")},
    "step": {"Transient Analysis": ("time", "v(in)", "v(out)")},
    "noise": {"Operating Point": ("v(out)", "v(vs)"),
              "AC Analysis": ("frequency", "v(out)"),
              "Noise Spectral Density Curves": ("frequency", "onoise_spectrum")},
}


class PlotError(RuntimeError):
    pass


def say(text):
    print(f"plots: {text}", flush=True)


# Raw files

def read_raw(path):
    """Read every plot of an ngspice binary raw file into {plot name: {vector: array}}."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = path.read_bytes()
    if not data:
        raise PlotError(f"{path} is empty")
    plots = {}
    position = 0

    def next_line():
        nonlocal position
        end = data.find(b"\n", position)
        if end < 0:
            raise PlotError(f"{path} ends inside a header")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        return line

    while position < len(data):
        header = {}
        names = []
        while True:
            line = next_line()
            if line == "Binary:":
                break
            if line == "Values:":
                raise PlotError(f"{path} is an ASCII raw file, set filetype=binary in the deck")
            key, colon, value = line.partition(":")
            if not colon:
                raise PlotError(f"{path} has an unparsed header line: {line!r}")
            if key == "Variables":
                for _ in range(int(header["No. Variables"])):
                    fields = next_line().split()
                    if len(fields) < 3:
                        raise PlotError(f"{path} has an unparsed variable line")
                    names.append(fields[1])
                continue
            header[key.strip()] = value.strip()

        for key in ("Plotname", "Flags", "No. Variables", "No. Points", "Command"):
            if key not in header:
                raise PlotError(f"{path} has a plot without a {key} line")
        points = int(header["No. Points"])
        width = 2 if "complex" in header["Flags"] else 1
        count = points * len(names) * width
        if position + 8 * count > len(data):
            raise PlotError(f"{path} is cut short in plot {header['Plotname']}")
        values = np.frombuffer(data, "<f8", count=count, offset=position)
        position += 8 * count
        values = values.reshape(points, len(names), width)
        if width == 2:
            values = values[:, :, 0] + 1j * values[:, :, 1]
        else:
            values = values[:, :, 0]

        plot = {name: values[:, index].copy() for index, name in enumerate(names)}
        plot["command"] = header["Command"]
        plots[header["Plotname"]] = plot
    return plots


def load(bench, corner):
    """Read one run's raw file and check that it holds finite values of every vector it needs."""
    path = RUN_DIR / f"{bench}_{corner}.raw"
    plots = read_raw(path)
    for plot_name, vectors in VECTORS[bench].items():
        if plot_name not in plots:
            raise PlotError(f"{path} has no {plot_name} plot")
        plot = plots[plot_name]
        for vector in vectors:
            if vector not in plot:
                raise PlotError(f"{path} has no vector {vector} in its {plot_name} plot")
            if len(plot[vector]) == 0:
                raise PlotError(f"{path} has an empty vector {vector} in its {plot_name} plot")
        for vector, values in plot.items():
            if vector != "command" and not np.all(np.isfinite(values)):
                raise PlotError(f"{path} has a NaN or infinite value in {vector} of its {plot_name} plot")
    return plots


def simulator(plots):
    match = VERSION.search(next(iter(plots.values()))["command"])
    if not match:
        raise PlotError("the raw file does not name the ngspice version")
    return f"ngspice {match.group(1)}"


# Simulation runs

def run(bench, corner_name):
    if bench not in BENCHES:
        raise PlotError(f"unknown bench {bench}, expected one of {', '.join(BENCHES)}")
    if corner_name not in bench_corners(bench):
        raise PlotError(f"bench {bench} has no run at corner {corner_name}")
    corner = locked_corners()[corner_name]
    deck = ROOT / "benches" / "plots" / f"{bench}.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")

    # Start from an empty folder, because the decks append to their raw files.
    folder = RUN_DIR / f"{bench}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    result = RUN_DIR / f"{bench}_{corner_name}.raw"
    result.unlink(missing_ok=True)
    raw = folder / f"{bench}.raw"
    raw.unlink(missing_ok=True)

    # write the top deck
    try:
        lines = limits.header(corner, f"crest-stack {bench} plot run, {corner_name}")
    except limits.CornerError as error:
        raise PlotError(str(error)) from None
    lines += [f".include {deck}", ".end"]
    (folder / "top.sp").write_text("\n".join(lines) + "\n")

    # run ngspice
    say(f"{bench} at {corner_name}, running ngspice")
    start = time.monotonic()
    log_path = folder / "ngspice.log"
    try:
        with open(log_path, "w") as log:
            completed = subprocess.run(["ngspice", "-b", "top.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
    except FileNotFoundError:
        raise PlotError("ngspice is not on PATH") from None
    log = log_path.read_text(errors="replace")

    # check the log and the raw file
    if completed.returncode != 0:
        raise PlotError(f"ngspice failed on {bench} at {corner_name} (exit {completed.returncode}), see {log_path}")
    if f"{bench} bench done" not in log:
        raise PlotError(f"{bench} at {corner_name} stopped before its end, see {log_path}")
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise PlotError(f"{bench} at {corner_name} printed: {line.strip()}")
    os.replace(raw, result)
    try:
        load(bench, corner_name)
    except PlotError:
        result.unlink(missing_ok=True)
        raise
    say(f"{bench} at {corner_name} done in {time.monotonic() - start:.0f} s")


# Figures

def figure(pyplot, rows=1, heights=None):
    return pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=rows > 1,
                           gridspec_kw={"height_ratios": heights} if heights else None)


def finish(pyplot, fig, name, corners, version, extra=""):
    table = locked_corners()
    caption = ", ".join(table[corner].label for corner in corners)
    fig.text(0.01, 0.01, f"{caption}{extra}; schematic, {version}", fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    IMAGE_DIR.mkdir(parents=True, exist_ok=True)
    path = IMAGE_DIR / name
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(fig)
    say(f"wrote {path.relative_to(ROOT)}, {path.stat().st_size / 1024:.0f} kB")


def crossing(x, y, level):
    """Return the x of the last downward crossing of level by y, on a log x axis, or None."""
    above = y > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        return None
    k = index[-1]
    fraction = (y[k] - level) / (y[k] - y[k + 1])
    return k, fraction, 10 ** (np.log10(x[k]) + fraction * (np.log10(x[k + 1]) - np.log10(x[k])))


def draw_transfer(pyplot):
    corners = bench_corners("transfer")
    fig, axis = figure(pyplot)
    for corner in corners:
        plots = load("transfer", corner)
        sweep = plots["DC transfer characteristic"]
        level = sweep["v(in)"]
        error = (sweep["v(out)"] - level) * 1e3
        if level[0] > 1.001 or level[-1] < 2.299:
            raise PlotError(f"the error sweep at {corner} covers {level[0]:.3f} to {level[-1]:.3f} V only")
        low, high = error.min(), error.max()
        say(f"error at {corner} runs from {low:.3f} to {high:.3f} mV")
        axis.plot(level, error, color=color(corner), label=f"{corner}: {low:+.3f} to {high:+.3f} mV")
    axis.set_xlabel("input in (V)")
    axis.set_ylabel("out - in (mV)")
    axis.set_title("Output error against input, code 0")
    axis.set_xlim(1.0, 2.3)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    finish(pyplot, fig, "error_vs_input.png", corners, simulator(plots), ", code 0, no mismatch")


def draw_loop(pyplot):
    corners = bench_corners("loop")
    fig, (gain_axis, phase_axis) = figure(pyplot, 2)
    for corner in corners:
        plots = load("loop", corner)
        point = plots["Operating Point"]
        offset = abs(point["v(out)"][0] - point["v(vs)"][0])
        if offset > 0.05:
            raise PlotError(f"out sits {offset * 1e3:.1f} mV off the input at {corner}, the loop is not closed")

        # T = -v(out)/v(inn), phase unwrapped from its low-frequency end
        sweep = plots["AC Analysis"]
        frequency = sweep["frequency"].real
        loop = -sweep["v(out)"] / sweep["v(inn)"]
        magnitude = 20 * np.log10(np.abs(loop))
        phase = np.degrees(np.unwrap(np.angle(loop)))
        if not -180 <= phase[0] <= 1:
            raise PlotError(f"loop phase starts at {phase[0]:.1f} deg at {corner}")

        found = crossing(frequency, magnitude, 0.0)
        if magnitude[0] <= 0 or found is None:
            raise PlotError(f"no unity crossing of the loop gain between 10 Hz and 1 GHz at {corner}")
        k, fraction, unity = found
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        say(f"loop at {corner} crosses unity at {unity / 1e6:.2f} MHz with {margin:.1f} deg of phase margin")

        label = f"{corner}: UGF {unity / 1e6:.2f} MHz, PM {margin:.1f} deg"
        gain_axis.semilogx(frequency, magnitude, color=color(corner), label=label)
        phase_axis.semilogx(frequency, phase, color=color(corner))
        gain_axis.plot(unity, 0, "o", color=color(corner), markersize=4)
        phase_axis.plot(unity, margin - 180, "o", color=color(corner), markersize=4)
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    phase_axis.axhline(-180, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(10, 1e9)
    gain_axis.set_title("Loop gain, vset 1.65 V")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=8)
    finish(pyplot, fig, "loop_gain.png", corners, simulator(plots), ", vset 1.65 V")


def settling(time_axis, error, start, end):
    """Return the time from start at which |error| last leaves 1 mV before end, or None."""
    window = (time_axis >= start) & (time_axis < end)
    outside = np.nonzero(window & (np.abs(error) > 1.0))[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(time_axis) or not window[outside[-1] + 1]:
        return None
    return time_axis[outside[-1] + 1] - start


def average(time_axis, values, start, end):
    grid = np.linspace(start, end, 101)
    return np.interp(grid, time_axis, values).mean()


def draw_step(pyplot):
    corners = bench_corners("step")
    fig, (wave_axis, error_axis) = figure(pyplot, 2, heights=(3, 2))
    for number, corner in enumerate(corners):
        plots = load("step", corner)
        tran = plots["Transient Analysis"]
        time_axis = tran["time"]
        out = tran["v(out)"]
        if time_axis[-1] < 10e-6 * (1 - 1e-9):
            raise PlotError(f"the step run at {corner} ends at {time_axis[-1] * 1e6:.2f} us")

        # final values over the last 10 ns before each edge
        high = average(time_axis, out, 5.99e-6, 6e-6)
        low = average(time_axis, out, 9.99e-6, 10e-6)
        final = np.where((time_axis >= 2e-6) & (time_axis < 6e-6), high, low)
        error = (out - final) * 1e3

        rise = settling(time_axis, error, 2e-6, 6e-6)
        fall = settling(time_axis, error, 6e-6, 10e-6)
        shown = [f"{value * 1e9:.0f} ns" if value is not None else "not settled" for value in (rise, fall)]
        say(f"step at {corner} settles to 1 mV in {shown[0]} rising and {shown[1]} falling")

        if number == 0:
            wave_axis.plot(time_axis * 1e6, tran["v(in)"], color="0.6", linestyle="--", label="in, tt")
        wave_axis.plot(time_axis * 1e6, out, color=color(corner),
                       label=f"{corner}: 1 mV in {shown[0]} up, {shown[1]} down")
        error_axis.plot(time_axis * 1e6, error, color=color(corner), linewidth=0.9)
    wave_axis.set_ylabel("voltage (V)")
    wave_axis.set_title("Step response, 1.0 to 1.5 V and back")
    wave_axis.legend(fontsize=8, loc="upper right")
    error_axis.set_ylim(-2, 2)
    error_axis.set_xlim(0, 10)
    error_axis.set_ylabel("out - final (mV)")
    error_axis.set_xlabel("time (us)")
    for axis in (wave_axis, error_axis):
        axis.grid(True, alpha=0.3)
    finish(pyplot, fig, "step.png", corners, simulator(plots), ", 1 ns edges through 1 kOhm")


def draw_noise(pyplot):
    corners = bench_corners("noise")
    plots = load("noise", "tt")
    point = plots["Operating Point"]
    offset = abs(point["v(out)"][0] - point["v(vs)"][0])
    if offset > 0.05:
        raise PlotError(f"out sits {offset * 1e3:.1f} mV off the input, the follower is not closed")

    # refer the output density to vin through the gain on the same grid
    sweep = plots["AC Analysis"]
    spectrum = plots["Noise Spectral Density Curves"]
    frequency = spectrum["frequency"].real
    if len(frequency) != len(sweep["frequency"]) or not np.allclose(frequency, sweep["frequency"].real, rtol=1e-9):
        raise PlotError("the noise and ac runs use different frequency grids")
    gain = np.abs(sweep["v(out)"])
    if abs(gain[0] - 1) > 0.01:
        raise PlotError(f"gain from vin to out is {gain[0]:.4f} at 10 Hz, not 1")
    density = spectrum["onoise_spectrum"] / gain * 1e9

    fig, axis = figure(pyplot)
    axis.loglog(frequency, density, color=color("tt"), label="tt")
    for spot in (1e3, 1e4, 1e5):
        value = np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density)))
        say(f"noise at tt is {value:.1f} nV/rtHz at {spot / 1e3:g} kHz")
        axis.plot(spot, value, "o", color="black", markersize=4)
        axis.annotate(f"{value:.1f}", (spot, value), textcoords="offset points", xytext=(4, 6), fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise density (nV/rtHz)")
    axis.set_title("Input-referred noise")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.grid(True, which="both", alpha=0.3)
    finish(pyplot, fig, "noise.png", corners, simulator(plots), ", vset 1.65 V, source resistor noiseless")


DRAWINGS = {"transfer": draw_transfer, "loop": draw_loop, "step": draw_step, "noise": draw_noise}


def draw(name):
    if name not in DRAWINGS:
        raise PlotError(f"unknown plot {name}, expected one of {', '.join(DRAWINGS)}")
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing, install it with pip") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    say(f"drawing {name}")
    DRAWINGS[name](pyplot)


def main(arguments):
    usage = "usage: python3 -m crest.plots run BENCH CORNER | draw PLOT"
    try:
        if len(arguments) == 3 and arguments[0] == "run":
            run(arguments[1], arguments[2])
        elif len(arguments) == 2 and arguments[0] == "draw":
            draw(arguments[1])
        else:
            print(usage, file=sys.stderr)
            return 2
    except PlotError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
