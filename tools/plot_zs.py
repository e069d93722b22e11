#!/usr/bin/env python3
"""Plots k and |Q| of the pin against frequency from the zs runs of a sign-off run.

    python3 tools/plot_zs.py build/signoff/cmult/spec/zs doc/plots/zs.png
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cmult import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")


def curves(folder):
    ac = measure.read_wrdata(folder / "zs_ac.dat")
    frequency = ac["scale"].real
    impedance = ac["vpin"] / ac["ipin"]
    replica = (ac["irep"] / (1j * 2 * math.pi * frequency * ac["vrep"])).real
    k = 1 / (2 * math.pi * frequency * np.abs(impedance)) / replica
    q = np.abs(impedance.imag / impedance.real)
    return frequency, k, q


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", type=Path, help="folder with one subfolder a corner")
    parser.add_argument("png", type=Path)
    parser.add_argument("--netlists", default="extracted core",
                        help="what the runs simulated, for the title")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (k_axis, q_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for corner in CORNERS:
        frequency, k, q = curves(args.runs / corner)
        k_axis.semilogx(frequency, k, label=corner)
        q_axis.loglog(frequency, q, label=corner)
    for axis in (k_axis, q_axis):
        axis.set_xlim(10, 1e6)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    k_axis.set_ylim(0, 25)
    k_axis.set_ylabel("k = 1/(w |Zs| C)")
    q_axis.set_ylim(0.1, 100)
    q_axis.set_ylabel("|Q|")
    for edge in (1e3, 5e3):
        q_axis.axvline(edge, color="grey", lw=0.8)
    q_axis.axhline(10, color="grey", lw=0.8)
    figure.suptitle(f"Pin impedance, {args.netlists}, zs bench at the four corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
