#!/usr/bin/env python3
"""Writes the sign-off table of a run into README.md, between the results markers.

    python3 tools/results_table.py build/signoff/cmult/spec/table.md --run "signoff run ..., 2026-12-23"
"""
import argparse
import re
from pathlib import Path

BEGIN = "<!-- results: written by tools/results_table.py from the sign-off table.md -->"
END = "<!-- end of results -->"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", type=Path)
    parser.add_argument("--run", required=True, help="which run made the table")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    args = parser.parse_args()

    rows = [line for line in args.table.read_text().splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise SystemExit(f"{args.table}: no table rows")
    block = "\n".join([BEGIN, "", f"From {args.run}.", ""] + rows + ["", END])

    text = args.readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{args.readme}: no results markers")
    args.readme.write_text(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
