#!/usr/bin/env python3
"""Writes the datasheet's per-corner and mismatch tables from the bench runs of a sign-off run.

    python3 tools/datasheet_tables.py build/signoff/cmult/spec --doc doc/datasheet.md

Each table stands between <!-- table: NAME --> and <!-- end of table --> in the document.
A mismatch table reads every sample folder of one bench at tt and gives, for each figure,
the mean, three times the sample standard deviation, the mean moved by that away from zero, and
the worst sample.
"""
import argparse
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$", re.M)


def read_figures(path):
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
    if not found:
        raise SystemExit(f"{path}: no figures")
    return found


def figures(runs, bench, corner, log):
    return read_figures(runs / bench / corner / log)


def largest_magnitude(values):
    return max(values, key=abs)


TABLES = {
    "filter": ("filter", "post.log",
               ["Corner", "DC gain", "-3 dB", "R at the operating point", "Stopband, 100 kHz to 1 MHz", "Noise, 0.1 Hz to 100 kHz"],
               lambda f: [f"{f['dc_gain']:.4f} ({f['dc_loss_pct']:.2f}% low)", f"{f['f_3db_hz']:.0f} Hz", f"{f['r_op_kohm']:.1f} kOhm",
                          f"{f['stopband_floor_db']:.1f} dB to {f['stopband_max_db']:.1f} dB", f"{1e-3 * f['noise_uv']:.2f} mV rms"]),
    "filter_wake": ("filter_wake", "post.log",
                    ["Corner", "Glitch", "Move after EN rises", "Move after EN falls", "Within 1 mV of the settled output after EN",
                     "Plate against IN at CONN", "Plate move, PD low to PRE release"],
                    lambda f: [f"{f['glitch_mv']:.2f} mV", f"{f['wake_excursion_mv']:.1f} mV", f"{f['off_excursion_mv']:.1f} mV",
                               f"{1e-3 * f['t_settle_us']:.2f} ms", f"{f['plate_at_conn_mv']:+.2f} mV", f"{f['plate_move_mv']:+.2f} mV"]),
    "pd": ("pd", "post.log",
           ["Corner", "Supply current in power-down", "of which the sequencer"],
           lambda f: [f"{f['i_vdd_na']:.1f} nA", f"{f['i_seq_na']:.1f} nA"]),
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


# Mismatch tables: bench, log, its figures as (label, name, unit, format, worst is the largest or the largest magnitude).
SAMPLES = {
    "trim_ripple": ("trim", "command.log", [
        ("Trimmed, 27 C", "gain_gnd_100_trim", "V/V", ".3f", max),
        ("Trimmed at 27 C, held at -40 C", "gain_gnd_100_cold", "V/V", ".3f", max),
        ("Trimmed at 27 C, held at 85 C", "gain_gnd_100_hot", "V/V", ".3f", max),
        ("Untrimmed (code 100000), 27 C", "gain_gnd_100", "V/V", ".3f", max),
    ]),
    "trim_offset": ("trim", "command.log", [
        ("Untrimmed (code 100000), 27 C", "offset_untrimmed_na", "nA", "+.1f", largest_magnitude),
        ("Trimmed, 27 C", "offset_trim_na", "nA", "+.1f", largest_magnitude),
        ("Trimmed at 27 C, held at -40 C", "offset_cold_na", "nA", "+.1f", largest_magnitude),
        ("Trimmed at 27 C, held at 85 C", "offset_hot_na", "nA", "+.1f", largest_magnitude),
    ]),
    "psrr_mismatch": ("psrr", "post.log", [
        ("To ground, 100 Hz", "gain_gnd_100", "V/V", ".3f", max),
        ("To ground, 1 kHz", "gain_gnd_1k", "V/V", ".3f", max),
        ("Against VDD/2, 1 kHz", "gain_half_1k", "V/V", ".3f", max),
    ]),
    "trim_wake": ("trim_wake", "command.log", [
        ("Glitch", "glitch_mv", "mV", ".2f", max),
        ("Move after EN rises", "wake_excursion_mv", "mV", ".2f", max),
        ("Within 1 mV of the final output after EN", "t_settle_us", "us", ".0f", max),
        ("Plate against IN at CONN", "plate_at_conn_mv", "mV", "+.2f", largest_magnitude),
        ("Output offset, trimmed", "final_offset_mv", "mV", "+.2f", largest_magnitude),
    ]),
}


def sample_figures(runs, bench, log):
    """The figures of every sample folder of a bench at tt, one dictionary a sample."""
    folders = sorted((runs / bench).glob("tt_sample_*"))
    if len(folders) < 2:
        raise SystemExit(f"{runs / bench}: fewer than two samples")
    return {folder: read_figures(folder / log) for folder in folders}


def sample_table(runs, name):
    bench, log, rows = SAMPLES[name]
    samples = sample_figures(runs, bench, log)
    lines = ["| Figure, tt | Samples | Mean | 3 sigma | 3 sigma from the mean, away from zero | Worst sample |", "|---|---|---|---|---|---|"]
    for label, figure, unit, form, worst in rows:
        missing = [folder for folder, found in samples.items() if figure not in found]
        if missing:
            raise SystemExit(f"{missing[0] / log}: no {figure}")
        values = [found[figure] for found in samples.values()]
        mean, sigma3 = statistics.mean(values), 3 * statistics.stdev(values)
        plain = form.lstrip("+")
        bound = abs(mean) + sigma3
        lines.append(f"| {label} | {len(values)} | {mean:{form}} {unit} | {sigma3:{plain}} {unit} | "
                     f"{bound:{plain}} {unit} | {worst(values):{form}} {unit} |")
    return "\n".join(lines)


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
    for name in list(TABLES) + list(SAMPLES):
        pattern = re.compile(rf"(<!-- table: {name} -->\n).*?(<!-- end of table -->)", re.S)
        if not pattern.search(text):
            raise SystemExit(f"{args.doc}: no table {name}")
        made = table(args.runs, name) if name in TABLES else sample_table(args.runs, name)
        text = pattern.sub(lambda match: match.group(1) + made + "\n" + match.group(2), text)
    args.doc.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
