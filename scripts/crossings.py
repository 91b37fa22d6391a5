#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  records the shortest benches at the range crossings
# ----------------------------------------------------------------------------
"""Run the crossings configuration and write its figures to a record.

The sign-off command judges the rows; this script only runs it and lays its
values out per row and corner, failures included.
"""

import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

from mismatch import limit_text, rst_table

CONFIG = Path("crossings/gourdpulse_crossings.toml")


def inside(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    args = parser.parse_args()

    config = tomllib.loads(CONFIG.read_text())
    name = CONFIG.stem
    result = subprocess.run(["signoff", "run", str(CONFIG)], capture_output=True, text=True)
    verdict = (result.stdout.strip().splitlines() or ["no output"])[-1]
    if result.returncode not in (0, 1) or not verdict.startswith("SIGNOFF"):
        print(f"crossings: signoff did not finish:\n{result.stdout[-2000:]}{result.stderr[-2000:]}", file=sys.stderr)
        return 1
    values_file = Path("build/signoff") / name / "spec" / "values.csv"
    if not values_file.exists():
        print(f"crossings: {values_file} is missing", file=sys.stderr)
        return 1
    values = list(csv.DictReader(values_file.open()))
    rows = {row["name"]: row for row in config["spec"]}
    report = json.loads((Path("build/signoff") / name / "report.json").read_text())
    verdicts = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    missing = [row for row in rows if row not in verdicts]
    if missing:
        print(f"crossings: the report has no item for {', '.join(missing)}", file=sys.stderr)
        return 1

    corners = ", ".join(f"{c['name']} ({c['process']}, {c['vdd']} V, {c['temp']} C, passives "
                        f"{c.get('res', 'typ')})" for c in config["corner"])
    text = [".. " + "-" * 75, ".. crossings.rst  benches at the range crossings, written by scripts/crossings.py",
            ".. " + "-" * 75, "", "Crossings record", "================", "",
            "Each block's shortest bench was run once on the schematic at process, supply, temperature and "
            f"passive corners that the sign-off corners do not combine (`make crossings`, outside CI): {corners}. "
            f"The limits are those of the sign-off rows. The run ended in ``{verdict}``.", "",
            "The table below lists every value, failures included.", ""]
    head = ("Row", "Where", "Value", "Limit", "Status")
    body = []
    for value in values:
        row = rows[value["row"]]
        number = float(value["value"])
        unit = f" {row['unit']}" if row.get("unit") else ""
        body.append((value["row"], value["where"], f"{number:.4g}", limit_text(row.get("min"), row.get("max")) + unit,
                     "met" if inside(row, number) else "missed"))
    text += rst_table(head, body) + [""]
    failed = [(row, verdicts[row]) for row in rows if verdicts[row]["status"] != "pass"]
    if failed:
        text += ["The sign-off command gave these verdicts for the rows that did not pass, runs that gave no "
                 "value included.", ""]
        text += [f"- {row}: {item.get('text', item['status'])}" for row, item in failed] + [""]
    Path(args.out).write_text("\n".join(text))
    print(f"crossings: record written to {args.out}, {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
