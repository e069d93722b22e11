#!/usr/bin/env python3
"""Writes the datasheet's per-corner tables from the bench runs of a sign-off run.

    python3 tools/datasheet_tables.py build/signoff/cmult/spec --doc doc/datasheet.md

Each table stands between <!-- table: NAME --> and <!-- end of table --> in the document.
"""
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.M)


def figures(runs, bench, corner, log):
    path = runs / bench / corner / log
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
    if not found:
        raise SystemExit(f"{path}: no figures")
    return found


TABLES = {
    "filter": ("filter", "post.log",
               ["Corner", "DC gain", "-3 dB", "R at the operating point", "Stopband, 100 kHz to 1 MHz", "Noise, 0.1 Hz to 100 kHz"],
               lambda f: [f"{f['dc_gain']:.4f} ({f['dc_loss_pct']:.2f}% low)", f"{f['f_3db_hz']:.0f} Hz", f"{f['r_op_kohm']:.1f} kOhm",
                          f"{f['stopband_floor_db']:.1f} dB to {f['stopband_max_db']:.1f} dB", f"{1e-3 * f['noise_uv']:.2f} mV rms"]),
    "filter_wake": ("filter_wake", "post.log",
                    ["Corner", "Move after EN rises", "Move after EN falls", "Within 1 mV of the settled output after EN"],
                    lambda f: [f"{f['wake_excursion_mv']:.1f} mV", f"{f['off_excursion_mv']:.1f} mV", f"{1e-3 * f['t_settle_us']:.2f} ms"]),
    "psrr": ("psrr", "post.log",
             ["Corner", "To ground, 100 Hz / 1 kHz / 10 kHz", "Against VDD/2, 100 Hz / 1 kHz / 10 kHz", "Ripple for 1 mV against VDD/2"],
             lambda f: [f"{f['gain_gnd_100']:.3f} / {f['gain_gnd_1k']:.3f} / {f['gain_gnd_10k']:.3f}",
                        f"{f['gain_half_100']:.3f} / {f['gain_half_1k']:.3f} / {f['gain_half_10k']:.3f}", f"{f['ripple_half_mv']:.2f} mV"]),
    "noise": ("noise", "post.log",
              ["Corner", "10 Hz", "100 Hz", "1 kHz", "10 kHz", "100 kHz", "10 Hz to 100 kHz through the 500 Hz filter"],
              lambda f: [f"{f['in_10_pa']:.0f}", f"{f['in_100_pa']:.0f}", f"{f['in_1k_pa']:.1f}", f"{f['in_10k_pa']:.1f}",
                         f"{f['in_100k_pa']:.1f}", f"{f['in_filter_na']:.2f} nA"]),
    "model": ("model", "command.log",
              ["Corner", "gmIN (uS)", "CparIN (pF)", "Cpin (pF)", "m", "Rp (MOhm)", "C (pF)", "zero (kHz)", "valid from (Hz)",
               "k, model", "k, extracted", "error at 2 kHz", "least Q, model, extracted"],
              lambda f: [f"{f['gm_in_us']:.2f}", f"{f['cpar_in_pf']:.2f}", f"{f['c_pin_pf']:.2f}", f"{f['m_gain']:.3f}",
                         f"{f['rp_mohm']:.1f}", f"{f['c_base_pf']:.2f}", f"{1e-3 * f['f_zero_hz']:.1f}", f"{f['f_valid_low_hz']:.0f}",
                         f"{f['k_model']:.2f}", f"{f['k_transistor']:.2f}", f"{f['zs_error_pct']:.2f}%",
                         f"{f['q_band_model']:.2f}, {f['q_band_transistor']:.2f}"]),
}


def table(runs, name):
    bench, log, header, cells = TABLES[name]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in CORNERS:
        lines.append("| " + " | ".join([corner] + cells(figures(runs, bench, corner, log))) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Per-corner tables of the datasheet from a sign-off run.")
    parser.add_argument("runs", type=Path, help="the spec folder of a sign-off run")
    parser.add_argument("--doc", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args()
    text = args.doc.read_text()
    for name in TABLES:
        pattern = re.compile(rf"(<!-- table: {name} -->\n).*?(<!-- end of table -->)", re.S)
        if not pattern.search(text):
            raise SystemExit(f"{args.doc}: no table {name}")
        text = pattern.sub(lambda match: match.group(1) + table(args.runs, name) + "\n" + match.group(2), text)
    args.doc.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
