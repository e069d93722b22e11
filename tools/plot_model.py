#!/usr/bin/env python3
"""Plots |Zs| and its phase, model and transistors, from the model runs of a sign-off run.

    python3 tools/plot_model.py build/signoff/cmult/spec/model doc/plots/zs_model.png
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
COLUMNS = ["frequency_hz", "model_ohm", "model_deg", "transistor_ohm", "transistor_deg"]


def read_curves(path):
    """Columns of one zs_model.csv and the valid band named in its first line."""
    if not path.is_file():
        sys.exit(f"plot_model: {path} is missing")
    lines = path.read_text().splitlines()
    band = re.search(r"valid from (\S+) Hz to (\S+) Hz", lines[0]) if lines else None
    if band is None or len(lines) < 3 or lines[1].split(",") != COLUMNS:
        sys.exit(f"plot_model: {path} is not a zs_model.csv")
    try:
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    except ValueError as error:
        sys.exit(f"plot_model: {path}: {error}")
    if rows.ndim != 2 or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        sys.exit(f"plot_model: {path} has a short or unfinished row")
    return dict(zip(COLUMNS, rows.T)), (float(band.group(1)), float(band.group(2)))


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", type=Path, help="folder with one subfolder a corner")
    parser.add_argument("png", type=Path)
    parser.add_argument("--netlists", default="extracted core", help="what the transistor runs simulated, for the title")
    parser.add_argument("--source", default="", help="the run that made the CSV files, under the plot")
    args = parser.parse_args()

    curves = {corner: read_curves(args.runs / corner / "zs_model.csv") for corner in CORNERS}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (magnitude, phase, error) = plt.subplots(1, 3, figsize=(12, 3.8), dpi=80)
    for index, (corner, (columns, band)) in enumerate(curves.items()):
        colour = f"C{index}"
        frequency = columns["frequency_hz"]
        magnitude.loglog(frequency, columns["transistor_ohm"], color=colour, label=corner)
        magnitude.loglog(frequency, columns["model_ohm"], color=colour, ls="--", lw=1)
        phase.semilogx(frequency, columns["transistor_deg"], color=colour, label=corner)
        phase.semilogx(frequency, columns["model_deg"], color=colour, ls="--", lw=1)
        error.semilogx(frequency, 100 * (columns["model_ohm"] / columns["transistor_ohm"] - 1), color=colour)
        for edge in band:
            for axis in (phase, error):
                axis.axvline(edge, color=colour, lw=0.6, ls=":")
    for axis in (magnitude, phase, error):
        axis.set_xlim(10, 1e7)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_ylabel("|Zs| (Ohm)")
    phase.set_ylabel("phase of Zs (degrees)")
    phase.set_ylim(-95, 5)
    error.set_ylabel("model over transistors, |Zs| (%)")
    error.set_ylim(-8, 4)
    error.axhspan(-5, 5, color="grey", alpha=0.1)
    magnitude.plot([], [], color="grey", label=args.netlists)
    magnitude.plot([], [], color="grey", ls="--", lw=1, label="model")
    magnitude.legend(fontsize=7)
    figure.suptitle(f"Pin impedance, model (dashed) and {args.netlists} (solid), the model's valid band between dotted lines", fontsize=10)
    if args.source:
        figure.text(0.01, 0.01, args.source, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
