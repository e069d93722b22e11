#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cmult_seq_tb.sv"
DESIGN = ROOT / "rtl" / "cmult_seq.sv"
TOP = "cmult_seq_tb"
FIGURES = ("checks", "failures", "unknown_outputs")
END = "end of the sequencer bench"


class BenchError(Exception):
    pass


def parse(log):
    """Figures of the bench's summary, which must stand just before its closing line."""
    lines = [line.strip() for line in log.splitlines()]
    if END not in lines:
        raise BenchError("the bench did not reach its end")
    if lines.count(END) > 1:
        raise BenchError("the closing line appears more than once")

    figures = {}
    for number, line in enumerate(lines):
        if not re.match(r"(checks|failures|unknown_outputs)\b", line):
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if not match:
            raise BenchError(f"garbled summary line: {line!r}")
        if match.group(1) in figures:
            raise BenchError(f"{match.group(1)} is printed twice")
        if number > lines.index(END):
            raise BenchError(f"{match.group(1)} is printed after the closing line")
        figures[match.group(1)] = int(match.group(2))

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("no summary line for " + ", ".join(missing))
    if figures["checks"] == 0:
        raise BenchError("the bench made no check")
    return figures


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    # The bench comes first so that its timescale reaches the design, which sets none.
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image),
                       str(BENCH), str(DESIGN)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed with exit code {result.returncode}")

    # -N makes a $stop exit with code 1, so an interrupted bench cannot pass.
    result = subprocess.run(["vvp", "-N", image.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{TOP}.log").write_text(log)
    if result.returncode != 0:
        sys.stderr.write(log[-4000:])
        raise BenchError(f"vvp failed with exit code {result.returncode}")
    return log


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer's Icarus testbench.")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if args.dir is None:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    try:
        log = run(args.dir)
        figures = parse(log)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"seq_rtl: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("time zero", "case ", "FAILED", "UNKNOWN", "BENCH ERROR", "bench errors", "note:")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
