#!/usr/bin/env python3
"""gm/ID tables of nfet_01v8 and pfet_01v8 at the sign-off corners, simulated with ngspice.

Writes build/gmid/CORNER.csv and, with --plot, doc/plots/gmid.png.
"""
import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 85),
    "ss_hot": ("ss", 1.62, 85),
}
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.5, 1.0, 2.0, 4.0)
WIDTH = 4.0
VDS = 0.6
STEP = 0.005
BOLTZMANN_OVER_Q = 8.617333e-5
COLUMNS = ("device", "l_um", "vgs", "id_per_w", "gm_id", "gds_id", "vdsat", "ic", "n")


def instance(index, device, length):
    """One device with its own drain source, body and source at 0 (pfet mirrored to negative voltages)."""
    name = f"sky130_fd_pr__{device}"
    sign = -1 if device.startswith("p") else 1
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    return (
        f"XM{index} d{index} g{index} 0 0 {name} W={WIDTH} L={length} "
        f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n"
        f"VD{index} d{index} 0 {sign * VDS}\n"
        f"EG{index} g{index} 0 vsweep 0 {sign}\n"
    )


def deck(corner, rows, out_file):
    process, vdd, temp = CORNERS[corner]
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"gm/ID sweep at {corner}", f".lib {lib} {process}", f".temp {temp}", ".option gmin=1e-15"]
    lines.append(f"VSWEEP vsweep 0 0")
    saves = []
    for index, (device, length) in enumerate(rows):
        lines.append(instance(index, device, length))
        probe = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{probe}[id]", f"{probe}[gm]", f"{probe}[gds]", f"{probe}[vdsat]"]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc vsweep 0 {vdd} {STEP}",
        "set wr_singlescale",
        f"wrdata {out_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    data = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            values = [float(field) for field in fields]
            if len(values) != count + 1:
                raise ValueError(f"{path}: expected {count + 1} columns, got {len(values)}")
            data.append(values)
    if not data:
        raise ValueError(f"{path}: no data")
    return data


def table(corner, workdir):
    rows = [(device, length) for device in DEVICES for length in LENGTHS]
    raw = Path(workdir) / f"{corner}.dat"
    spice = Path(workdir) / f"{corner}.sp"
    spice.write_text(deck(corner, rows, raw))
    result = subprocess.run(["ngspice", "-b", str(spice)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not raw.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed at {corner}")

    data = read_columns(raw, 4 * len(rows))
    thermal_voltage = BOLTZMANN_OVER_Q * (CORNERS[corner][2] + 273.15)
    records = []
    for index, (device, length) in enumerate(rows):
        points = []
        for values in data:
            current, gm, gds, vdsat = (abs(value) for value in values[1 + 4 * index: 5 + 4 * index])
            if current <= 0 or gm <= 0:
                continue
            points.append((values[0], current, gm, gds, vdsat))

        # slope factor from the weak-inversion plateau of gm/ID
        n = 1 / (thermal_voltage * max(gm / current for _, current, gm, _, _ in points))
        for vgs, current, gm, gds, vdsat in points:
            gm_id = gm / current
            ratio = max(2 / (gm_id * n * thermal_voltage) - 1, 1.0)
            inversion = (ratio ** 2 - 1) / 4
            records.append((device, length, vgs, current / WIDTH, gm_id, gds / current, vdsat, inversion, n))
    return records


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":", "ss_hot": "-."}
    for corner, records in tables.items():
        for axis, device in zip(axes, DEVICES):
            selected = [r for r in records if r[0] == device and r[1] == 1.0]
            axis.semilogx([r[3] for r in selected], [r[4] for r in selected], styles[corner], label=corner)
    for axis, device in zip(axes, DEVICES):
        axis.set_title(f"{device}, L = 1 um, |VDS| = {VDS} V")
        axis.set_xlabel("ID/W (A/um)")
        axis.set_ylabel("gm/ID (1/V)")
        axis.set_xlim(1e-11, 1e-4)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--plot", help="PNG of gm/ID against ID/W")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tables = {}
    with tempfile.TemporaryDirectory() as workdir:
        for corner in args.corner or CORNERS:
            tables[corner] = table(corner, workdir)
            with open(out / f"{corner}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                for record in tables[corner]:
                    writer.writerow([record[0], record[1]] + [f"{value:.5g}" for value in record[2:]])
    if args.plot:
        plot(tables, args.plot)


if __name__ == "__main__":
    main()
