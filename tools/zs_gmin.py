#!/usr/bin/env python3
"""Runs the zs bench outside sign-off at a chosen gmin, to show that the QFG offsets do not hang on it.

    python3 tools/zs_gmin.py --corner tt --corner ss_cold --gmin 1e-15 --gmin 1e-16
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cmult import measure  # noqa: E402

# process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 1.8, 27, None),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 85, "low"),
    "ss_hot": ("ss", 1.62, 85, "high"),
}
CELLS = ("cmult_bias", "cmult_input", "cmult_qfg", "cmult_output", "cmult_cbase", "cmult_switch")


def header(corner, gmin):
    process, vdd, temp, passives = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    res, cap = (f"res_{passives}", f"cap_{passives}") if passives else ("res_nom", "cap_nom")
    rescap = f"res_{passives}__cap_{passives}" if passives else "res_typical__cap_typical"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_{res}.spice",
             f"continuous/parameters_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".option gmin={gmin}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in CELLS]
    return "\n".join(lines) + "\n"


def run(corner, gmin, out):
    folder = out / f"{corner}_gmin{gmin}"
    folder.mkdir(parents=True, exist_ok=True)
    bench = (ROOT / "benches/zs.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = bench.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(corner, gmin)}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
        raise RuntimeError(f"ngspice failed at {corner}, gmin {gmin}: see {folder / 'run.log'}")
    return measure.zs_figures(measure.read_wrdata(folder / "zs_ac.dat"), measure.read_wrdata(folder / "zs_op.dat"))


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--gmin", action="append", type=float)
    parser.add_argument("--out", default="build/gmin")
    args = parser.parse_args()

    for corner in args.corner or ["tt", "ss_cold"]:
        offsets = []
        for gmin in args.gmin or [1e-15, 1e-16]:
            figures = run(corner, gmin, Path(args.out))
            offsets.append(figures["qfg_offset_mv"])
            print(f"{corner} gmin={gmin:g}: qfg_offset_mv = {figures['qfg_offset_mv']:.4g}, "
                  f"k_2k = {figures['k_2k']:.4f}, q_min_band = {figures['q_min_band']:.3f}")
        print(f"{corner}: QFG offsets spread {max(offsets) - min(offsets):.4g} mV")


if __name__ == "__main__":
    main()
