#!/usr/bin/env python3
"""Runs the long benches outside CI through signoff sim and writes their records under runs/.

    python3 tools/long_runs.py drift|crossings|mc|trim_mc|compliance|filter_mc --command "make drift"
"""
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cmult import measure  # noqa: E402

CONFIG = "benches/long.toml"
WORK = Path("build/work/runs")
JOBS = 2  # --jobs changes it

FREQUENCY = 5e3
DRIFT_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
DRIFT_TIMES_MS = (0.2, 0.6, 1.2, 2, 5, 10, 20, 30, 45, 60)
DRIFT_LIMIT_PCT = 1.0
LARGE_PERIODS = 4

CROSSING_CORNERS = ("sf_hot", "sf_cold", "fs_hot", "fs_cold", "ff_hot_1v62", "ss_cold_rc_low", "ff_hot_rc_high")
CROSSING_BENCHES = ("zs", "pd", "wake")

MC_SAMPLES = 200
TRIM_CORNERS = ("tt", "ss_cold")
TRIM_FIGURES = (
    ("offset_untrimmed_na", "pin offset, untrimmed, 27 C", "nA"),
    ("offset_trim_na", "pin offset, trimmed, 27 C", "nA"),
    ("offset_cold_na", "pin offset, trimmed, -40 C", "nA"),
    ("offset_hot_na", "pin offset, trimmed, 85 C", "nA"),
    ("filter_offset_untrimmed_mv", "filter output offset, untrimmed, 27 C", "mV"),
    ("filter_offset_trim_mv", "filter output offset, trimmed, 27 C", "mV"),
)
FILTER_WAKE_SAMPLES = 40
TRIM_WAKE_CORNERS = ("ss_hot", "ss_cold")
TRIM_WAKE_SAMPLES = 10
TRIM_WAKE_FIGURES = (
    ("glitch_mv", "glitch outside the band between the power-down and the settled level", "mV"),
    ("wake_excursion_mv", "largest move after EN", "mV"),
    ("t_settle_us", "enable to within 1 mV of the run-state level", "us"),
    ("plate_at_conn_mv", "open plate against IN as CONN rises", "mV"),
    ("plate_move_mv", "plate move from PD falling to PRE release", "mV"),
)

COMPLIANCE_CORNERS = ("ss_cold", "ss_hot", "ff_hot_1v62")
COMPLIANCE_OFFSETS = (-0.4, -0.35, -0.3, -0.25, -0.2, -0.1, 0.0, 0.1, 0.2, 0.25, 0.3, 0.35, 0.4)


# PROVENANCE
def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def circuit_state():
    commit = git("rev-parse", "--short", "HEAD").strip()
    subject = git("log", "-1", "--format=%s").strip()
    # records are outputs, not part of the circuit's tree
    changed = [line for line in git("status", "--porcelain", "--untracked-files=all").splitlines()
               if line.strip() and not line[3:].startswith("runs/")]
    circuit = [line for line in changed if re.match(r"^.. (spice|rtl|signoff|cmult|benches/parts\.spice)", line)]
    if not changed:
        state = "clean"
    else:
        listed = ", ".join(f"`{line[3:]}` ({line[:2].strip()})" for line in changed)
        state = f"not clean: {listed}"
    return commit, subject, state, not circuit


def header(title, command, started, elapsed):
    commit, subject, state, circuit_clean = circuit_state()
    circuit = "as committed" if circuit_clean else "CHANGED against the commit (see the tree state)"
    return [
        f"# {title}",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Circuit | commit {commit} ({subject}), spice/, rtl/, signoff/ and cmult/ {circuit} |",
        f"| Tree | {state} |",
        f"| Date | {started:%Y-%m-%d %H:%M} |",
        f"| Wall time | {elapsed / 60:.1f} min on at most {JOBS} cores |",
        f"| Netlists | {netlists()} |",
        "",
    ]


def netlists():
    """Which cells the runs simulate as extracted from their layout or from a built netlist, as the configuration lists them."""
    cells = load_toml(CONFIG)["cell"]
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    built = [f"{cell['name']} from {cell['schematic']}" for cell in cells
             if not cell.get("layout") and isinstance(cell.get("schematic"), str) and cell["schematic"].startswith("build/")]
    parts = [f"{', '.join(drawn)} extracted from its layout (capacitance only)"] if drawn else []
    parts += built
    return "; ".join(parts + ["every other cell schematic"]) if parts else "schematic"


# CONFIGURATION
def load_toml(path):
    """Corners, cells, benches and rows of a configuration, with its includes added in."""
    data = tomllib.loads((ROOT / path).read_text())
    merged = {"corner": [], "cell": [], "bench": [], "spec": []}
    if "include" in data:
        for key, values in load_toml(data["include"]).items():
            merged[key] += values
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def corner_table(names):
    corners = {corner["name"]: corner for corner in load_toml(CONFIG)["corner"]}
    lines = ["| Corner | Process | Supply | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'nominal')} | {corner.get('cap', 'nominal')} |")
    return lines


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    return text


# SIGNOFF
class Run:
    """One signoff sim call, its output kept as printed."""

    def __init__(self, benches, corners, out, samples=0, at=None):
        self.out = WORK / out
        self.command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
                        "--samples", str(samples), "-j", str(JOBS), "--out", str(self.out)]
        if at:
            self.command += ["--at", at]
        started = time.monotonic()
        result = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
        self.elapsed = time.monotonic() - started
        self.returncode = result.returncode
        self.output = (result.stdout + result.stderr).rstrip()
        self.out.parent.mkdir(parents=True, exist_ok=True)
        Path(str(self.out) + ".log").write_text(" ".join(self.command) + "\n" + self.output + "\n")

        self.figures, self.errors, self.rows = {}, {}, {}
        for line in self.output.splitlines():
            # a run under --at names its parameters after the corner, as in "large ss_cold pin_dc=0.1"
            bench = re.match(r"^(\w+) (\w+(?: \w+=[-0-9.eE+]+)*): (.*)$", line)
            row = re.match(r"^row (\w+), ([^:]+): (.*)$", line)
            if row:
                self.rows[row[1]] = (row[2], row[3])
            elif bench:
                pairs = re.findall(r"(\w+)=(-?[0-9.eE+-]+|inf|nan)(?:,|$)", bench[3])
                if pairs and bench[3].count("=") == len(pairs):
                    self.figures[(bench[1], bench[2])] = {name: float(value) for name, value in pairs}
                else:
                    self.errors[(bench[1], bench[2])] = bench[3]

    def shell(self):
        return " ".join(self.command)

    def folder(self, bench, corner):
        return self.out / "spec" / bench / corner


def failure_lines(run, label=None):
    prefix = f"{label}: " if label else ""
    lines = []
    if run.returncode != 0:
        lines.append(f"- {prefix}`signoff sim` exited with {run.returncode}.")
    for (bench, corner), message in run.errors.items():
        lines.append(f"- {prefix}{bench} at {corner}: {message}")
    for name, (status, rest) in run.rows.items():
        if not status.startswith("met"):
            lines.append(f"- {prefix}row {name}, {status}: {rest}")
    unknown = [line for line in run.output.splitlines()
               if not re.match(r"^(\w+ \w+( \w+=[-0-9.eE+]+)*( mismatch)?: |row \w+, |Not a sign-off)", line)]
    lines += [f"- {prefix}signoff printed: {line}" for line in unknown]
    return lines


# DRIFT
def period_means(tran, frequency):
    time_points = tran["scale"]
    count = int(time_points[-1] * frequency + 1e-6)
    names = ("bpq", "cpq", "cnq", "ip", "in")
    means = {name: [] for name in names}
    for period in range(count):
        start, stop = period / frequency, (period + 1) / frequency
        for name in names:
            means[name].append(measure.mean_current(time_points, tran[name], start, stop))
    ends = (np.arange(count) + 1) / frequency
    return ends, {name: np.array(values) for name, values in means.items()}


def window(tran, stop):
    """The record up to `stop`, ending on a point interpolated at `stop`."""
    time_points = tran["scale"]
    inside = time_points < stop
    return {name: np.append(values[inside], np.interp(stop, time_points, values)) for name, values in tran.items()}


def large_at(ac, tran, stop, frequency=FREQUENCY):
    periods = min(LARGE_PERIODS, int(stop * frequency + 1e-6))
    return measure.large_figures(ac, window(tran, stop), frequency, periods)


def shift_after(ends, means, after):
    """Largest move of either half's mean current, in percent, over the periods ending after `after`."""
    reference = int(np.argmin(np.abs(ends - after)))
    worst = 0.0
    for name in ("ip", "in"):
        series = means[name]
        worst = max(worst, float(np.max(np.abs(series[reference:] / series[reference] - 1))))
    return 100 * worst


def drift_figures(folder):
    tran = measure.read_wrdata(folder / "drift_tran.dat")
    ac = measure.read_wrdata(folder / "large_ac.dat")
    ends, means = period_means(tran, FREQUENCY)
    if len(ends) < 2:
        raise measure.MeasureError("fewer than two whole periods")
    lines = ["end_ms," + ",".join(means)]
    lines += [f"{1e3 * end:.4f}," + ",".join(f"{means[name][i]:.9g}" for name in means) for i, end in enumerate(ends)]
    (folder / "drift_periods.csv").write_text("\n".join(lines) + "\n")

    last = large_at(ac, tran, ends[-1])
    return {
        "shift_after_1m2_pct": shift_after(ends, means, 1.2e-3),
        "i_vddo_ua": 1e6 * means["ip"][-1],
        "i_vsso_ua": 1e6 * means["in"][-1],
        "bpq_offset_mv": 1e3 * means["bpq"][-1],
        "cpq_offset_mv": 1e3 * means["cpq"][-1],
        "cnq_offset_mv": 1e3 * means["cnq"][-1],
        "thd_pct": last["thd_pct"],
        "k_dev_pct": last["k_dev_pct"],
    }


def large_record_ms():
    """Stop time of the transient in benches/large.sp, in ms."""
    deck = (ROOT / "benches/large.sp").read_text()
    found = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.M)
    if not found:
        raise SystemExit("benches/large.sp: no tran line")
    value = found[1].lower()
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    number = re.match(r"([0-9.e+-]+)([mun]?)", value)
    return 1e3 * float(number[1]) * scale.get(number[2], 1.0)


def run_seconds(folder):
    """Wall time of one run, from its deck being written to its post script's log."""
    try:
        return (folder / "post.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime
    except OSError:
        return None


def drift_table(ac, tran, ends, means, times):
    lines = ["| End of period | BPQ-VBP (mV) | CPQ-VCP (mV) | CNQ-VCN (mV) | I(VDDO) (uA) | I(VSSO) (uA) | THD (%) | k_dev (%) |",
             "|---|---|---|---|---|---|---|---|"]
    start = [1e3 * tran[name][0] for name in ("bpq", "cpq", "cnq")] + [1e6 * tran[name][0] for name in ("ip", "in")]
    lines.append("| 0, operating point | " + " | ".join(f"{value:.4f}" for value in start) + " | | |")
    for ms in times:
        index = int(round(ms * 1e-3 * FREQUENCY)) - 1
        if index >= len(ends):
            lines.append(f"| {ms:g} ms | beyond the record | | | | | | |")
            continue
        large = large_at(ac, tran, ends[index])
        values = [1e3 * means[name][index] for name in ("bpq", "cpq", "cnq")] + [1e6 * means[name][index] for name in ("ip", "in")]
        lines.append(f"| {ms:g} ms | " + " | ".join(f"{value:.4f}" for value in values)
                     + f" | {large['thd_pct']:.4f} | {large['k_dev_pct']:.4f} |")
    return lines


def drift(command):
    started = datetime.datetime.now()
    run = Run(["drift"], DRIFT_CORNERS, "drift")
    bench = Run(["large"], DRIFT_CORNERS, "drift_large")
    large_ms = large_record_ms()
    times = sorted(set(DRIFT_TIMES_MS) | {large_ms})

    sections, moves, gaps, before, at_record = [], {}, {}, {}, {}
    for corner in DRIFT_CORNERS:
        sections += [f"### {corner}", ""]
        folder = run.folder("drift", corner)
        try:
            tran = measure.read_wrdata(folder / "drift_tran.dat")
            ac = measure.read_wrdata(folder / "large_ac.dat")
            ends, means = period_means(tran, FREQUENCY)
            sections += drift_table(ac, tran, ends, means, times) + [""]
        except measure.MeasureError as error:
            sections += [f"No table: {error}.", ""]
            continue

        moves[corner] = shift_after(ends, means, 1.2e-3)
        before[corner] = large_at(ac, tran, 1.2e-3)
        at_record[corner] = large_at(ac, tran, min(large_ms * 1e-3, ends[-1]))
        final = large_at(ac, tran, ends[-1])
        index = int(np.argmin(np.abs(ends - large_ms * 1e-3)))
        gaps[corner] = 100 * max(abs(means[name][index] / means[name][-1] - 1) for name in ("ip", "in"))
        sections += [
            f"- After 1.2 ms the mean current of either half moves by up to {moves[corner]:.2f}% of its value at 1.2 ms.",
            f"- At {large_ms:g} ms, the end of the large bench's record, either half is within {gaps[corner]:.2f}% of its "
            f"current at {1e3 * ends[-1]:.4g} ms.",
            f"- THD and k_dev of the last four periods read {final['thd_pct']:.4f}% and {final['k_dev_pct']:.4f}% at "
            f"{1e3 * ends[-1]:.4g} ms, against {before[corner]['thd_pct']:.4f}% and {before[corner]['k_dev_pct']:.4f}% at 1.2 ms.",
            "",
        ]

    summary = []
    if len(moves) == len(DRIFT_CORNERS):
        corner = max(moves, key=moves.get)
        worst_gap = max(gaps, key=gaps.get)
        if moves[corner] > DRIFT_LIMIT_PCT:
            summary.append(f"The mean current moves by up to {moves[corner]:.2f}% after 1.2 ms ({corner}), more than "
                           f"{DRIFT_LIMIT_PCT:g}%, so the large bench must read its figures after the shift has settled.")
        else:
            summary.append(f"The mean current moves by up to {moves[corner]:.2f}% after 1.2 ms ({corner}), less than "
                           f"{DRIFT_LIMIT_PCT:g}%, so the large bench reads settled figures.")
        summary.append(f"The large bench records {large_ms:g} ms. At its end either half is within {gaps[worst_gap]:.2f}% "
                       f"of its current at the end of the drift record at every corner ({worst_gap} worst), "
                       + ("which is settled by the same measure." if gaps[worst_gap] <= DRIFT_LIMIT_PCT
                          else f"which is NOT settled by the same {DRIFT_LIMIT_PCT:g}% measure."))
    else:
        summary.append("No conclusion, because the drift run gave no table at "
                       + ", ".join(c for c in DRIFT_CORNERS if c not in moves) + ".")

    large_table = ["| Corner | drift, 1.2 ms: THD, k_dev (%) | drift, " + f"{large_ms:g}" + " ms: THD, k_dev (%) "
                   "| large bench: THD, k_dev (%) | large bench run |", "|---|---|---|---|---|"]
    for corner in DRIFT_CORNERS:
        figures = bench.figures.get(("large", corner))
        seconds = run_seconds(bench.folder("large", corner))
        cells = [f"{pair[corner]['thd_pct']:.4f}, {pair[corner]['k_dev_pct']:.4f}" if corner in pair else ""
                 for pair in (before, at_record)]
        cells.append(f"{figures['thd_pct']:.4f}, {figures['k_dev_pct']:.4f}" if figures else "failed")
        cells.append("" if seconds is None else f"{seconds:.0f} s")
        large_table.append(f"| {corner} | " + " | ".join(cells) + " |")

    intro = [
        "The large bench drives a 0.4 V peak, 5 kHz sine into the pin through 10 kOhm and takes THD and k_dev from "
        "the last four periods of its record. The BPQ high-pass corner lies at 29 to 67 Hz, so the gates may still move "
        "when those periods are read. The drift bench holds the same sine for 60 ms with the large bench's 0.2 us "
        "step and records the offsets of BPQ, CPQ and CNQ against their bias lines and the mean current of each array "
        "half (VDDO and VSSO), each averaged over whole periods.",
        "",
        "It runs at every corner of the limits, so that the large bench's record can be judged at each.",
        "",
    ]
    large_intro = [
        "## Large bench",
        "",
        "Up to 1.2 ms the drift bench is the large bench as first written (a 1.2 ms record on a 0.2 us step), so its "
        "figures over the four periods that end at 1.2 ms are that bench's figures. The drift bench's figures at the "
        f"end of the large bench's present record ({large_ms:g} ms) follow, and then `signoff sim` of benches/large.sp "
        "as it stands, with the time of each run on one core.",
        "",
    ]
    body = intro + corner_table(DRIFT_CORNERS) + ["", "## Conclusion", ""] + summary + ["", "## Drift", ""] + sections
    body += large_intro + large_table + [""]
    failures = failure_lines(run) + failure_lines(bench)
    body += ["## Failures and errors", ""] + (failures or ["None."]) + [""] + commands_section([run, bench])
    write_record("drift.md", "Drift under the large-signal sine", command, started, body)


# CROSSINGS
def crossings(command):
    started = datetime.datetime.now()
    rows = load_toml(CONFIG)["spec"]
    runs = {corner: Run(list(CROSSING_BENCHES), [corner], f"crossings/{corner}") for corner in CROSSING_CORNERS}

    benches = set(CROSSING_BENCHES)
    judged = [row for row in rows if row["figure"].split(".")[0] in benches and "samples" not in row]
    table = ["| Row | Figure | Limit | " + " | ".join(CROSSING_CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CROSSING_CORNERS)]
    for row in judged:
        bench, name = row["figure"].split(".")
        cells = []
        for corner in CROSSING_CORNERS:
            run = runs[corner]
            status = run.rows.get(row["name"], ("no row printed", ""))[0].replace(" on the schematic", "")
            value = run.figures.get((bench, corner), {}).get(name)
            cells.append(("" if value is None else f"{value:.4g}, ") + status)
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        if row.get("corners"):
            limit += f", asked at {', '.join(row['corners'])} only"
        table.append(f"| {row['name']} | {row['figure']} | {limit} | " + " | ".join(cells) + " |")

    extra = [("zs", "i_array_ua", "uA"), ("zs", "pin_offset_na", "nA"), ("zs", "gm_in_us", "uS"),
             ("zs", "cpar_in_pf", "pF"), ("zs", "rp_mohm", "MOhm"), ("pd", "i_seq_na", "nA"), ("wake", "t_pre_us", "us")]
    info = ["| Figure | Unit | " + " | ".join(CROSSING_CORNERS) + " |", "|---|---|" + "---|" * len(CROSSING_CORNERS)]
    for bench, name, unit in extra:
        values = [runs[corner].figures.get((bench, corner), {}).get(name) for corner in CROSSING_CORNERS]
        info.append(f"| {bench}.{name} | {unit} | " + " | ".join("" if v is None else f"{v:.4g}" for v in values) + " |")

    missed = [(row["name"], corner) for row in judged for corner in CROSSING_CORNERS
              if not runs[corner].rows.get(row["name"], ("",))[0].startswith("met")]
    summary = "Every row was met at every crossing." if not missed else \
        "Missed or not measured: " + ", ".join(f"{name} at {corner} ({runs[corner].rows.get(name, ('no row printed',))[0]})"
                               for name, corner in missed) + "."

    intro = [
        "The zs, pd and wake benches, nominal and without mismatch, at seven crossings of process, supply, "
        "temperature and passives that the four corners of the limits leave out. Each corner is one "
        "`signoff sim` run of the three benches, and the status beside each figure is that run's verdict on the "
        "row, against the limit of the specification or of the project as written in the configuration. "
        f"Netlists: {netlists()}.",
        "",
    ]
    body = intro + corner_table(CROSSING_CORNERS) + ["", "## Rows", ""] + table + ["", summary, "",
            "## Other figures", ""] + info + [""]
    failures = []
    for corner in CROSSING_CORNERS:
        failures += failure_lines(runs[corner], corner)
    body += ["## Failures and errors", ""] + (failures or ["None."]) + [""]
    body += commands_section(runs.values())
    write_record("crossings.md", "Crossing corners", command, started, body)


# MONTE CARLO
def mc(command, count=MC_SAMPLES):
    started = datetime.datetime.now()
    run = Run(["zs", "filter"], ["tt"], "mc", samples=count)

    samples, errors = sample_figures(run, "zs", count, ("k_2k", "pin_offset_na", "q_min_band"))

    body = ["The zs bench at tt with fixed-seed mismatch samples (seeds 1 to "
            f"{count}), each a whole draw of every device's mismatch.", ""]
    body += corner_table(["tt"]) + [""]

    if samples:
        k = np.array([s["k_2k"] for s in samples.values()])
        offset = np.array([s["pin_offset_na"] for s in samples.values()])
        q = np.array([s["q_min_band"] for s in samples.values()])
        weakest = list(samples)[int(np.argmin(q))]
        status = run.rows.get("k_sigma", ("no row printed", ""))[0]
        k_sigma = next((float(row[2]) for row in csv_rows(run) if row[0] == "k_sigma"), None)
        nominal = run.figures.get(("zs", "tt"), {})
        body += [
            "| Figure | Value |",
            "|---|---|",
            f"| samples with figures | {len(samples)} of {count} |",
            "| sigma/mean of k_2k, signoff's k_sigma statistic | "
            + ("none printed" if k_sigma is None else f"{k_sigma:.5f}") + f", {status} (at most 0.04) |",
            f"| k_2k, mean and sample sigma | {k.mean():.4f}, {k.std(ddof=1):.4f} |",
            f"| k_2k, least and greatest | {k.min():.4f}, {k.max():.4f} |",
            f"| pin offset (zs.pin_offset_na), mean | {offset.mean():.1f} nA |",
            f"| pin offset, sample sigma | {offset.std(ddof=1):.1f} nA |",
            f"| pin offset, least and greatest | {offset.min():.1f} nA, {offset.max():.1f} nA |",
            f"| least \\|Q\\| from 1 to 5 kHz (zs.q_min_band), least over the samples | {q.min():.3f} (seed {weakest}) |",
            f"| q_min_band, mean and sample sigma | {q.mean():.3f}, {q.std(ddof=1):.3f} |",
            f"| nominal run: k_2k, pin offset, q_min_band | {nominal.get('k_2k', float('nan')):.4f}, "
            f"{nominal.get('pin_offset_na', float('nan')):.1f} nA, {nominal.get('q_min_band', float('nan')):.3f} |",
            "",
            "No row of the specification bounds the pin offset. The project's row pin_offset_sigma holds it to the "
            "architecture's target of at most 70 nA sigma at tt (edelweiss-cmult architecture, section Mismatch) over "
            "the first 40 of these seeds, and this run judges the same row over all of them.",
            "",
            "The specification holds the nominal part to at least 10 for the least |Q| from 1 to 5 kHz. "
            + ("Every sample meets that figure too." if q.min() >= 10 else f"{int(np.sum(q < 10))} of {len(q)} samples fall below 10."),
            "",
        ]
    else:
        body += ["No sample gave its figures.", ""]
    offsets, filter_errors = sample_figures(run, "filter", count, ("out_offset_mv", "r_op_kohm"))
    body += filter_offset_section(offsets, count)
    trim_lines, trim_runs, trim_errors = trim_section(count)
    body += trim_lines
    failures = failure_lines(run) + errors + filter_errors
    for corner, trim_run in zip(TRIM_CORNERS, trim_runs):
        failures += failure_lines(trim_run, corner)
    body += ["## Failures and errors", ""] + ((failures + trim_errors) or ["None."]) + [""]
    body += commands_section([run, *trim_runs])
    write_record("mc.md", "Mismatch samples of the zs bench and the datasheet filter", command, started, body)


def trim_mc(command, count=MC_SAMPLES):
    """The trim section of the mc record alone, for a record of the trim without the zs and filter runs."""
    started = datetime.datetime.now()
    lines, runs, errors = trim_section(count)
    body = [f"Fixed-seed mismatch samples (seeds 1 to {count}) at tt and ss_cold. Netlists: {netlists()}.", ""]
    body += corner_table(TRIM_CORNERS) + [""] + lines
    failures = []
    for corner, run in zip(TRIM_CORNERS, runs):
        failures += failure_lines(run, corner)
    body += ["## Failures and errors", ""] + ((failures + errors) or ["None."]) + [""] + commands_section(runs)
    write_record("trim_mc.md", "Offset trim over mismatch samples", command, started, body)


def filter_mc(command, samples=FILTER_WAKE_SAMPLES):
    """Wake-up of the datasheet filter over mismatch samples, each against the end of its own record."""
    started = datetime.datetime.now()
    run = Run(["filter_wake_long"], ["tt"], "filter_mc", samples=samples)
    wakes, errors = sample_figures(run, "filter_wake_long", samples, ("pin_excursion_mv", "t_settle_us", "end_drift_mv"))
    bound = next(row["max"] for row in load_toml(CONFIG)["spec"] if row["name"] == "filter_settle")
    body = ["The filter_wake_long deck (the datasheet's 500 Hz filter, eight res_xhigh_po segments with their temperature "
            "coefficient and noise against this Ceq, EN raised with the sequencer acting from the power-down operating "
            f"point) at tt over fixed-seed mismatch samples (seeds 1 to {samples}). Each sample records 60 ms and is "
            "judged against its own mean output over the last 1 ms, because a second macro in the deck would draw "
            "another mismatch. A sample whose end value still moves by more than 0.1 mV over the last 10 ms gives no "
            f"figures. Netlists: {netlists()}.", ""]
    body += corner_table(["tt"]) + ["", "| Figure | Value |", "|---|---|"]
    if wakes:
        excursion = np.array([s["pin_excursion_mv"] for s in wakes.values()])
        settle = np.array([s["t_settle_us"] for s in wakes.values()])
        drift = np.array([s["end_drift_mv"] for s in wakes.values()])
        sigma = settle.std(ddof=1) if len(settle) > 1 else float("nan")
        seeds = list(wakes)
        body += [
            f"| samples with figures | {len(wakes)} of {samples} |",
            f"| largest output move after EN, least and greatest | {excursion.min():.1f} mV, {excursion.max():.1f} mV |",
            f"| largest output move after EN, mean absolute | {np.abs(excursion).mean():.1f} mV |",
            f"| time until the output stays within 1 mV of its end value, mean and sample sigma | {settle.mean():.0f} us, "
            f"{sigma:.0f} us |",
            f"| the same, mean plus 3 sigma | {settle.mean() + 3 * sigma:.0f} us |",
            f"| the same, worst sample | {settle.max():.0f} us (seed {seeds[int(np.argmax(settle))]}) |",
            f"| samples over the filter_settle row's {bound:g} us | {int(np.sum(settle > bound))} |",
            f"| end value's move over the last 10 ms, largest | {np.abs(drift).max():.3f} mV |",
        ]
    else:
        body.append("| filter_wake_long | no sample gave its figures |")
    trim_lines, trim_runs, trim_errors = trim_wake_section()
    body += [""] + trim_lines
    failures = failure_lines(run) + errors
    for corner, trim_run in zip(TRIM_WAKE_CORNERS, trim_runs):
        failures += failure_lines(trim_run, corner)
    body += ["## Failures and errors", ""] + ((failures + trim_errors) or ["None."]) + [""]
    body += commands_section([run, *trim_runs])
    write_record("filter_mc.md", "Wake-up of the datasheet filter over mismatch samples", command, started, body)


def trim_wake_section(count=TRIM_WAKE_SAMPLES):
    """The trim_wake bench at the slow corners, whose rows in CI run at tt only."""
    lines = ["## Trimmed parts at the slow corners", "",
             f"The trim_wake bench at {' and '.join(TRIM_WAKE_CORNERS)} over fixed-seed mismatch samples (seeds 1 to "
             f"{count}). Each sample's code is found in the run state at the corner's own temperature, and its wake-up "
             "behind the datasheet filter is judged against the same part's run-state level.", ""]
    runs, errors = [], []
    for corner in TRIM_WAKE_CORNERS:
        run = Run(["trim_wake"], [corner], f"filter_mc_trim_{corner}", samples=count)
        runs.append(run)
        names = [name for name, _, _ in TRIM_WAKE_FIGURES]
        figures, missing = sample_figures(run, "trim_wake", count, names, corner=corner, log_name="command.log")
        errors += [f"{line} at {corner}" for line in missing]
        lines += [f"### {corner}", ""]
        if not figures:
            lines += ["No sample gave its figures.", ""]
            continue
        lines += ["| Figure | Least | Greatest | Worst sample |", "|---|---|---|---|"]
        for name, label, unit in TRIM_WAKE_FIGURES:
            values = np.array([sample[name] for sample in figures.values()])
            worst = list(figures)[int(np.argmax(np.abs(values)))]
            lines.append(f"| {label} | {values.min():.2f} {unit} | {values.max():.2f} {unit} | seed {worst} |")
        glitch_limit = next(row["max"] for row in load_toml(CONFIG)["spec"] if row["name"] == "filter_wake_glitch_trimmed")
        over = sum(1 for sample in figures.values() if sample["glitch_mv"] > glitch_limit)
        lines += ["", f"Samples with figures: {len(figures)} of {count}. Samples over the {glitch_limit:g} mV glitch bound: "
                  f"{over}.", ""]
    return lines, runs, errors


def sample_figures(run, bench, count, names, corner="tt", log_name="post.log"):
    """Figures of each mismatch sample of one bench, read from its script's log, and a line for each sample without them."""
    samples, errors = {}, []
    for index in range(1, count + 1):
        log = run.folder(bench, f"{corner}_sample_{index}") / log_name
        try:
            figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}
        except (OSError, ValueError) as error:
            errors.append(f"- {bench} sample {index}: no figures ({error})")
            continue
        if all(name in figures for name in names):
            samples[index] = figures
        else:
            errors.append(f"- {bench} sample {index}: figures missing from {log}")
    return samples, errors


def trim_section(count):
    """Pin and filter offsets before and after trim, each sample trimmed at 27 C by the trim bench."""
    lines = ["## Offset trim", "",
             "The trim bench with the datasheet filter beside its 10 kOhm driver, over the same seeds at each corner. "
             "Each sample's code is found at 27 C by bisection on the sign of the pin current and then held at -40 C "
             "and 85 C in the same run. The filter's output offset is taken with the 10 kOhm driver opened, at 27 C, "
             "at code 100000 and at the sample's code. The spread is three sample sigmas about the mean.", ""]
    runs, errors = [], []
    for corner in TRIM_CORNERS:
        run = Run(["trim_filter"], [corner], f"mc_trim_{corner}", samples=count)
        runs.append(run)
        names = [name for name, _, _ in TRIM_FIGURES] + ["trim_code", "code_margin"]
        figures, missing = sample_figures(run, "trim_filter", count, names, corner=corner, log_name="command.log")
        errors += [f"{line} at {corner}" for line in missing]
        lines += [f"### {corner}", ""]
        if not figures:
            lines += ["No sample gave its figures.", ""]
            continue
        lines += ["| Figure | Mean | 3 sigma | Least | Greatest |", "|---|---|---|---|---|"]
        for name, label, unit in TRIM_FIGURES:
            values = np.array([sample[name] for sample in figures.values()])
            spread = 3 * values.std(ddof=1) if len(values) > 1 else float("nan")
            lines.append(f"| {label} | {values.mean():.1f} {unit} | {spread:.1f} {unit} | {values.min():.1f} {unit} | "
                         f"{values.max():.1f} {unit} |")
        codes = np.array([sample["trim_code"] for sample in figures.values()])
        margins = np.array([sample["code_margin"] for sample in figures.values()])
        lines += ["", f"Samples with figures: {len(figures)} of {count}. Codes {codes.min():.0f} to {codes.max():.0f}, "
                  f"at least {margins.min():.0f} steps from either end.", ""]
    return lines, runs, errors


def filter_offset_section(offsets, count=MC_SAMPLES):
    """Output offset of the datasheet's 500 Hz low-pass over the mismatch samples."""
    lines = ["## Datasheet filter", "",
             "The filter bench (758 kOhm of res_xhigh_po against this Ceq, driven at half the supply) over the same "
             "seeds. The output offset is the filter output against its driver at the operating point.", ""]
    if not offsets:
        return lines + ["No sample gave its figures.", ""]
    offset = np.array([s["out_offset_mv"] for s in offsets.values()])
    resistance = np.array([s["r_op_kohm"] for s in offsets.values()])
    return lines + [
        "| Figure | Value |", "|---|---|",
        f"| samples with figures | {len(offsets)} of {count} |",
        f"| output offset, mean and sample sigma | {offset.mean():.2f} mV, {offset.std(ddof=1):.2f} mV |",
        f"| output offset, least and greatest | {offset.min():.2f} mV, {offset.max():.2f} mV |",
        f"| resistance at the operating point, mean and sample sigma | {resistance.mean():.1f} kOhm, {resistance.std(ddof=1):.2f} kOhm |",
        "",
    ]


def csv_rows(run):
    path = run.out / "spec" / "values.csv"
    if not path.is_file():
        return []
    with path.open() as handle:
        return [row for row in csv.reader(handle)][1:]


# PIN COMPLIANCE
def compliance(command):
    started = datetime.datetime.now()
    at = "pin_dc=" + ",".join(f"{offset:g}" for offset in COMPLIANCE_OFFSETS)
    run = Run(["large"], COMPLIANCE_CORNERS, "compliance", at=at)
    rows = {row["name"]: row for row in load_toml(CONFIG)["spec"]}
    thd_max, k_dev_max = rows["thd"]["max"], rows["k_large"]["max"]

    table = ["| Pin offset (V) | " + " | ".join(f"{corner}: THD (%), k_dev (%)" for corner in COMPLIANCE_CORNERS) + " |",
             "|---|" + "---|" * len(COMPLIANCE_CORNERS)]
    # signoff prints the swept value in its own format (pin_dc=0.0), so labels are read as numbers
    swept = {}
    for (bench, label), figures in run.figures.items():
        match = re.fullmatch(r"(\w+) pin_dc=([-0-9.eE+]+)", label)
        if bench == "large" and match:
            swept[(match[1], float(match[2]))] = figures
    meets = {}
    for offset in COMPLIANCE_OFFSETS:
        cells = []
        for corner in COMPLIANCE_CORNERS:
            figures = swept.get((corner, offset))
            if figures is None:
                cells.append("failed")
                meets[(offset, corner)] = False
                continue
            good = figures["thd_pct"] <= thd_max and figures["k_dev_pct"] <= k_dev_max
            meets[(offset, corner)] = good
            cells.append(f"{figures['thd_pct']:.3f}, {figures['k_dev_pct']:.3f}" + ("" if good else ", missed"))
        table.append(f"| {offset:+g} | " + " | ".join(cells) + " |")

    def reach(sign):
        """Largest offset of one sign up to which every step meets both rows at every corner."""
        reached = 0.0
        for offset in sorted((o for o in COMPLIANCE_OFFSETS if o * sign > 0), key=abs):
            if not all(meets[(offset, corner)] for corner in COMPLIANCE_CORNERS):
                break
            reached = abs(offset)
        return reached

    nominal = all(meets.get((0.0, corner), False) for corner in COMPLIANCE_CORNERS)
    up, down = reach(1), reach(-1)
    last = max(abs(offset) for offset in COMPLIANCE_OFFSETS)
    edge = ("the sweep's last step, so the edge lies beyond it" if last in (up, down) else
            "the sweep's steps, so the true edge lies between the step reached and the next one")
    summary = [
        f"With the pin held off half the supply by a DC offset, a 0.4 V peak, 5 kHz sine met THD at most {thd_max:g}% "
        f"and k_dev at most {k_dev_max:g}% at every corner of the sweep up to {up:g} V above and {down:g} V below "
        f"half the supply ({edge}).",
        "" if nominal else "The sweep's zero offset did not meet both rows at every corner, so no range is claimed.",
    ]
    intro = [
        "The large bench (0.4 V peak at 5 kHz through 10 kOhm) with its source moved by pin_dc, at the corners of "
        "low supply. It gives the DC range around half the supply in which the pin still takes a 0.4 V peak signal, "
        f"which bounds the driver's resistance against the pin's offset current. Netlists: {netlists()}.",
        "",
    ]
    body = intro + corner_table(COMPLIANCE_CORNERS) + ["", "## Result", ""] + [line for line in summary if line]
    body += ["", "## Sweep", ""] + table + [""]
    body += ["## Failures and errors", ""] + (failure_lines(run) or ["None."]) + [""] + commands_section([run])
    write_record("compliance.md", "Pin compliance at low supply", command, started, body)


# RECORD
def commands_section(runs):
    lines = ["## Simulations", "", "| Command | Exit | Wall time |", "|---|---|---|"]
    lines += [f"| `{run.shell()}` | {run.returncode} | {run.elapsed:.0f} s |" for run in runs]
    return lines + [""]


def write_record(name, title, command, started, body):
    elapsed = (datetime.datetime.now() - started).total_seconds()
    records = ROOT / "runs"
    records.mkdir(exist_ok=True)
    text = "\n".join(header(title, command, started, elapsed) + body).rstrip() + "\n"
    (records / name).write_text(text)
    print(f"wrote runs/{name}")


def main():
    global JOBS
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("target", choices=("drift", "crossings", "mc", "trim_mc", "compliance", "filter_mc", "drift-figures"))
    parser.add_argument("--command", default=None, help="the command to name in the record")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at a time, one thread each")
    parser.add_argument("--samples", type=int, default=None,
                        help="mismatch samples: mc and trim_mc at each corner, filter_mc at tt (at least 2)")
    args = parser.parse_args()
    command = args.command or f"python3 tools/long_runs.py {args.target}"
    JOBS = args.jobs

    if args.target == "drift-figures":
        try:
            figures = drift_figures(Path(args.dir))
        except measure.MeasureError as error:
            print(f"drift: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    if args.target == "filter_mc":
        filter_mc(command, args.samples or FILTER_WAKE_SAMPLES)
        return 0
    if args.target in ("mc", "trim_mc"):
        {"mc": mc, "trim_mc": trim_mc}[args.target](command, args.samples or MC_SAMPLES)
        return 0
    {"drift": drift, "crossings": crossings, "compliance": compliance}[args.target](command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
