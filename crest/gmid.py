"""gm/ID tables for nfet_01v8 and pfet_01v8."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

from crest import corners as limits

DEVICES = ("nfet", "pfet")
# Crossings are corners of the locked limits with the temperature swapped
CROSSINGS = {"slow_hot": ("slow", {"temp": 125}), "fast_cold": ("fast", {"temp": -40})}
LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)
WIDTH = 5.0
VDS = 0.6
FIELDS = ("id", "gm", "gds", "vth", "vdsat")
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "vth", "vdsat")


def corners():
    """The locked corners and the crossings above, by name."""
    try:
        table = limits.load()
        for name, (base, conditions) in CROSSINGS.items():
            table[name] = table[base].at(name, **conditions)
    except (limits.CornerError, KeyError) as error:
        sys.exit(f"gmid: cannot read the corners: {error}")
    return table


def deck(device, corner):
    """One deck that sweeps VGS on every length at once, |VDS| fixed."""
    sign = 1 if device == "nfet" else -1
    try:
        lines = limits.header(corner, f"gm/ID sweep {device} {corner.process} {corner.temp:g} C")
    except limits.CornerError as error:
        sys.exit(f"gmid: {error}")
    lines.append("vg g 0 0")
    saves = []
    diffusion = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}"
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 sky130_fd_pr__{device}_01v8 w={WIDTH} l={length} {diffusion}")
        for field in FIELDS:
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}_01v8[{field}]")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              "wrdata sweep.txt " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner):
    """Run one corner of one device and return rows of COLUMNS."""
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "sweep.sp"), "w") as handle:
            handle.write(deck(device, corner))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                                capture_output=True, text=True)
        path = os.path.join(folder, "sweep.txt")
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"gmid: ngspice failed for {device} {corner.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(path, skiprows=1)

    if data.ndim != 2 or data.shape[1] != 1 + len(FIELDS) * len(LENGTHS) or not np.all(np.isfinite(data)):
        sys.exit(f"gmid: unexpected sweep output for {device} {corner.name}")

    rows = []
    vgs = np.abs(data[:, 0])
    for index, length in enumerate(LENGTHS):
        block = data[:, 1 + index * len(FIELDS): 1 + (index + 1) * len(FIELDS)]
        drain, gm, gds, vth, vdsat = (np.abs(block[:, k]) for k in range(len(FIELDS)))
        for k in range(len(vgs)):
            if drain[k] <= 0 or vgs[k] < 0.2:
                continue
            rows.append((length, vgs[k], drain[k] / WIDTH, gm[k] / drain[k],
                         gm[k] / gds[k], vth[k], vdsat[k]))
    return rows


def path_of(device, corner, folder="build/gmid"):
    return os.path.join(folder, f"{device}_{corner}.csv")


def load(device, corner, folder="build/gmid"):
    with open(path_of(device, corner, folder)) as handle:
        rows = list(csv.reader(handle))[1:]
    return np.array([[float(x) for x in row] for row in rows])


def lookup(device, corner, length, gm_id, folder="build/gmid"):
    """VGS, current density, intrinsic gain and VDSsat at one gm/ID."""
    table = load(device, corner, folder)
    rows = table[np.isclose(table[:, 0], length)]
    if len(rows) == 0:
        raise ValueError(f"no length {length} in the {device} {corner} table")
    order = np.argsort(rows[:, 3])
    pick = lambda column: float(np.interp(gm_id, rows[order, 3], rows[order, column]))
    return {"vgs": pick(1), "id_per_um": pick(2), "gm_gds": pick(4), "vth": pick(5), "vdsat": pick(6)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L", "GM_ID"))
    args = parser.parse_args()

    if args.lookup:
        device, corner, length, gm_id = args.lookup
        point = lookup(device, corner, float(length), float(gm_id), args.out)
        print(" ".join(f"{key} {value:.4g}" for key, value in point.items()))
        return

    os.makedirs(args.out, exist_ok=True)
    table = corners()
    for device in DEVICES:
        for corner in table:
            print(f"gmid: sweeping {device} at {table[corner].label}", flush=True)
            rows = sweep(device, table[corner])
            with open(path_of(device, corner, args.out), "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                writer.writerows([f"{x:.6g}" for x in row] for row in rows)
            print(f"gmid: wrote {path_of(device, corner, args.out)} ({len(rows)} points)", flush=True)


if __name__ == "__main__":
    main()
