#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "SDC_FILE")
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
UNCONSTRAINED = 1e29  # OpenSTA gives 1e30 s where no path is timed
PRODUCTS = ("6_final.odb", "6_final.spef")


class FlowError(Exception):
    pass


# FLOW SETTINGS
# Read back from the flow's own make, so the corners judged here are the ones the flow repaired.

def flow_variables(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([A-Z_]+): (.*)", line)
        if match and match.group(1) in FLOW_VARIABLES:
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in FLOW_VARIABLES if not values.get(name)]
    if missing:
        raise FlowError(f"the flow's make printed no value for {', '.join(missing)}")
    if sorted(values["CORNERS"].split()) != sorted(CORNERS):
        raise FlowError(f"the flow's corners are '{values['CORNERS']}', not {' and '.join(CORNERS)}")
    return values


def check_derate(sdc):
    """The derate must stand in the SDC as plain early and late lines."""
    for side, factor in DERATE.items():
        values = re.findall(rf"^\s*set_timing_derate\s+-{side}\s+(\S+)\s*$", sdc, flags=re.M)
        if len(values) != 1:
            raise FlowError(f"the SDC has {len(values)} set_timing_derate -{side} lines, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable derate -{side} {values[0]}") from None
        if abs(value - factor) > 1e-9:
            raise FlowError(f"derate -{side} is {value}, expected {factor}")


# OPENROAD OUTPUT

def parse_slack(text):
    """Worst slack in ns for each corner and check, from the 'slack CORNER CHECK SECONDS' lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        words = line.split()
        if len(words) != 4 or words[1] not in CORNERS or words[2] not in ("max", "min"):
            raise FlowError(f"unreadable slack line: {line}")
        try:
            seconds = float(words[3])
        except ValueError:
            raise FlowError(f"unreadable slack line: {line}") from None
        if not math.isfinite(seconds) or abs(seconds) >= UNCONSTRAINED:
            raise FlowError(f"no timed path: {line}")
        key = (words[1], words[2])
        if key in slacks:
            raise FlowError(f"slack given twice for {' '.join(key)}")
        slacks[key] = seconds * 1e9
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("max", "min") if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """The least slack of one check over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: slacks[(name, check)])
    return slacks[(corner, check)], corner


def parse_markers(text):
    counts = re.findall(r"^drc_markers (\S+)$", text, flags=re.M)
    if len(counts) != 1 or not counts[0].isdigit():
        raise FlowError("no single drc_markers line in the OpenROAD log")
    return int(counts[0])


# DRC REPORT
# Each violation is a 'violation type' line, an optional srcs line and a bbox line.

NUMBER = r"\s*-?\d+(?:\.\d+)?\s*"
BBOX = re.compile(rf"\tbbox = \({NUMBER},{NUMBER}\) - \({NUMBER},{NUMBER}\) on Layer \S+")


def parse_drc_report(text):
    count = 0
    state = "done"
    for number, line in enumerate(text.splitlines(), 1):
        if re.fullmatch(r"violation type: \S.*", line) and state == "done":
            count += 1
            state = "type"
        elif re.fullmatch(r"\tsrcs:.*", line) and state == "type":
            state = "srcs"
        elif BBOX.fullmatch(line) and state in ("type", "srcs"):
            state = "done"
        else:
            raise FlowError(f"DRC report line {number} unreadable: {line!r}")
    if state != "done":
        raise FlowError("DRC report ends inside a violation")
    return count


# RUN

def run(out, flow_home, config, work):
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["FLOW_HOME"] = str(flow_home)
    printed = subprocess.run(
        ["make", "-s", "--no-print-directory", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"] + [f"print-{name}" for name in FLOW_VARIABLES],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    if printed.returncode != 0:
        raise FlowError(f"the flow's make could not print its settings: {printed.stderr.strip()}")
    values = flow_variables(printed.stdout)

    results = Path(values["RESULTS_DIR"])
    needed = [results / name for name in PRODUCTS] + [Path(values["SDC_FILE"])]
    needed += [Path(name) for corner in CORNERS for name in values[f"{corner.upper()}_LIB_FILES"].split()]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FlowError(f"missing flow products (run make flow): {', '.join(missing)}")
    check_derate(Path(values["SDC_FILE"]).read_text())

    out.mkdir(parents=True, exist_ok=True)
    report = out / "drc.rpt"
    report.unlink(missing_ok=True)
    environment.update(values, DRC_REPORT=str(report))
    try:
        finished = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "final_checks.tcl")],
            cwd=out, env=environment, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise FlowError("OpenROAD timed out") from None
    log = finished.stdout + finished.stderr
    (out / "openroad.log").write_text(log)
    if finished.returncode != 0 or re.search(r"^(\[ERROR|Error)", log, flags=re.M):
        raise FlowError(f"OpenROAD failed (exit {finished.returncode}), log in {out / 'openroad.log'}")
    if not report.is_file():
        raise FlowError("OpenROAD wrote no DRC report")

    slacks = parse_slack(log)
    markers = parse_markers(log)
    violations = parse_drc_report(report.read_text())
    if violations != markers:
        raise FlowError(f"the DRC report lists {violations} violations and the block holds {markers} markers")
    return slacks, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routing DRC and worst slack of the sequencer's final routed block.")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")), help="run folder")
    parser.add_argument("--config", type=Path, default=ROOT / "flow" / "config.mk")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    try:
        slacks, violations = run(args.out.resolve(), flow_home, args.config.resolve(), args.work.resolve())
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[(corner, 'max')]:.3f} ns, hold slack {slacks[(corner, 'min')]:.3f} ns")
    setup, setup_corner = worst(slacks, "max")
    hold, hold_corner = worst(slacks, "min")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
