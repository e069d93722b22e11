#!/usr/bin/env python3
"""Writes the sign-off table of a run into a document, between the results markers.

    python3 tools/results_table.py build/signoff/cmult/spec/table.md --run "signoff run ..., 2026-12-23"
    python3 tools/results_table.py ... --doc doc/datasheet.md --config signoff/cmult.toml

With --config, each row gets the netlist that its bench simulated, found from the row's text.
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from long_runs import load_toml  # noqa: E402

BEGIN = "<!-- results: written by tools/results_table.py from the sign-off table.md -->"
END = "<!-- end of results -->"

TRANSISTORS = "extracted core, schematic bias and switch"
SOURCES = {
    "zs": TRANSISTORS,
    "large": TRANSISTORS,
    "supply": TRANSISTORS,
    "noise": TRANSISTORS,
    "filter": TRANSISTORS + ", res_xhigh_po",
    "psrr": TRANSISTORS + ", res_xhigh_po",
    "trim": TRANSISTORS + ", res_xhigh_po",
    "trim_step": TRANSISTORS + ", res_xhigh_po",
    "trim_wake": TRANSISTORS + ", routed sequencer, res_xhigh_po",
    "power": TRANSISTORS + ", routed sequencer",
    "pd": TRANSISTORS + ", routed sequencer",
    "wake": TRANSISTORS + ", routed sequencer",
    "wake_live": TRANSISTORS + ", routed sequencer",
    "wake_mc": TRANSISTORS + ", routed sequencer",
    "function": TRANSISTORS + ", routed sequencer",
    "filter_wake": TRANSISTORS + ", routed sequencer, res_xhigh_po",
    "model": "model from schematic blocks, against the extracted core",
    "seq_rtl": "RTL in Icarus",
    "seq_flow": "routed sequencer in OpenROAD",
}


def row_sources(config):
    """Netlist of each row, keyed by the row's text as the table prints it."""
    sources = {}
    for row in load_toml(config)["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise SystemExit(f"{config}: no netlist named for bench {bench}")
        sources[row["about"].replace("|", "\\|")] = SOURCES[bench]
    return sources


def with_sources(rows, sources):
    out = []
    for index, line in enumerate(rows):
        cells = line.rstrip("|").split(" | ")
        if index == 0:
            out.append(line + " Netlist |")
        elif index == 1:
            out.append(line + "---|")
        else:
            about = cells[0].lstrip("| ").strip()
            if about not in sources:
                raise SystemExit(f"no row of the configuration reads '{about}'")
            out.append(line + f" {sources[about]} |")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", type=Path)
    parser.add_argument("--run", required=True, help="which run made the table")
    parser.add_argument("--doc", type=Path, default=Path("README.md"))
    parser.add_argument("--config", help="configuration whose rows name their benches")
    args = parser.parse_args()

    rows = [line for line in args.table.read_text().splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise SystemExit(f"{args.table}: no table rows")
    if args.config:
        rows = with_sources(rows, row_sources(args.config))
    block = "\n".join([BEGIN, "", f"From {args.run}.", ""] + rows + ["", END])

    text = args.doc.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{args.doc}: no results markers")
    args.doc.write_text(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
