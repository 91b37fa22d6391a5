#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# peaking_table.py  peaking time of every code at the sign-off corners
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gourdpulse.search import CORNERS, read_peaking_log  # noqa: E402


def table_text(runs):
    lines = ["# Peaking time of every code, codes 1 to 63, from the peaking bench on the",
             "# schematic at each sign-off corner (make peaking-table, which runs",
             "# scripts/peaking_table.py); do not edit."]
    for corner in CORNERS:
        values = runs[corner]
        lines += ["", f"[{corner}]", "peaking_us = ["]
        for start in range(0, 63, 9):
            lines.append("    " + ", ".join(f"{value * 1e6:7.3f}" for value in values[start:start + 9]) + ",")
        lines.append("]")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="peaking table of the logic's wait")
    parser.add_argument("--runs", default="build/peaking", help="folder of the peaking runs, one per corner")
    parser.add_argument("--out", default="gourdpulse/peaking.toml")
    args = parser.parse_args()

    runs = {}
    for corner in CORNERS:
        log = Path(args.runs) / corner / "spec" / "peaking" / corner / "run.log"
        try:
            runs[corner] = read_peaking_log(log.read_text())
        except (OSError, ValueError) as error:
            print(f"peaking_table: {log}: {error}", file=sys.stderr)
            return 1
    Path(args.out).write_text(table_text(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
