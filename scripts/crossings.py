#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  records the benches at the passive crossings
# ----------------------------------------------------------------------------
"""Run the crossings configuration and write its figures to a record.

The sign-off command judges the configuration's own rows, which CI also runs.
The other blocks' shortest benches and the CSA's open-loop gain run here
alone, with `signoff sim` at the same corners, and their figures are laid out
beside the limits of the sign-off rows of the same names.
"""

import argparse
import csv
import json
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from mismatch import limit_text, rst_table

CONFIG = Path("signoff/gourdpulse_crossings.toml")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# bench, extra arguments, figures as (name, unit, low limit, high limit)
RECORD = [
    ("csa_loop", ["--at", "ileak=10p,1n", "--at", "cdet=50p"], [("dc_gain_db", "dB", 90.0, None)]),
    ("channel", ["--at", "ileak=0,1n"], [("held_ratio", "", 0.65, None), ("csa_rest_v", "V", None, None)]),
    ("shaper_loop", [], [("pm_deg", "deg", 60.0, None)]),
    ("pd_loop", [], [("pm_deg", "deg", 45.0, None)]),
    ("dac_dnl", [], [("dnl_lsb", "LSB", None, 0.6)]),
    ("startup", [], [("settle_ms", "ms", None, 10.0), ("csa_level_v", "V", 0.30, 0.85),
                     ("shaper_level_v", "V", -0.02, 0.02), ("supply_ratio", "", 0.95, 1.05)]),
]


def inside(low, high, value):
    return (low is None or value >= low) and (high is None or value <= high)


def sign_off_rows(config, jobs):
    name = CONFIG.stem
    result = subprocess.run(["signoff", "run", str(CONFIG)] + jobs, capture_output=True, text=True)
    verdict = (result.stdout.strip().splitlines() or ["no output"])[-1]
    if result.returncode not in (0, 1) or not verdict.startswith("SIGNOFF"):
        raise RuntimeError(f"signoff did not finish:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = Path("build/signoff") / name
    values_file = folder / "spec" / "values.csv"
    if not values_file.exists():
        raise RuntimeError(f"{values_file} is missing")
    values = list(csv.DictReader(values_file.open()))
    rows = {row["name"]: row for row in config["spec"]}
    report = json.loads((folder / "report.json").read_text())
    verdicts = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    missing = [row for row in rows if row not in verdicts]
    if missing:
        raise RuntimeError(f"the report has no item for {', '.join(missing)}")
    body = []
    for value in values:
        row = rows[value["row"]]
        number = float(value["value"])
        unit = f" {row['unit']}" if row.get("unit") else ""
        body.append((value["row"], value["where"], f"{number:.4g}", limit_text(row.get("min"), row.get("max")) + unit,
                     "met" if inside(row.get("min"), row.get("max"), number) else "missed"))
    failed = [(row, verdicts[row]) for row in rows if verdicts[row]["status"] != "pass"]
    return verdict, body, failed


def record_bench(bench, arguments, figures, jobs):
    out = Path("build/signoff") / f"{CONFIG.stem}.record.{bench}"
    command = ["signoff", "sim", str(CONFIG), bench, "--samples", "0", "--out", str(out)] + arguments + jobs
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    names = [figure[0] for figure in figures]
    runs = sorted(path for path in (out / "spec" / bench).iterdir() if path.is_dir())
    if not runs:
        raise RuntimeError(f"{bench}: no run folder in {out}")
    body = []
    for run in runs:
        values = {}
        for log in ("run.log", "post.log"):
            path = run / log
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match and match.group(1) in names:
                        values[match.group(1)] = float(match.group(2))
        for name, unit, low, high in figures:
            if name not in values:
                body.append((bench, run.name, name, "no value", limit_text(low, high), "missed"))
                continue
            status = "met" if inside(low, high, values[name]) else "missed"
            if low is None and high is None:
                status = "no limit"
            body.append((bench, run.name, f"{name} ({unit})" if unit else name, f"{values[name]:.4g}",
                         limit_text(low, high), status))
    return body


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, help="cores for signoff (its default: all)")
    args = parser.parse_args()
    jobs = ["-j", str(args.jobs)] if args.jobs else []

    config = tomllib.loads(CONFIG.read_text())
    try:
        start, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        verdict, rows_body, failed = sign_off_rows(config, jobs)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"crossings: signoff run took {time.monotonic() - start:.0f} s, "
              f"{used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime:.0f} CPU s")
        record_body = []
        for bench, arguments, figures in RECORD:
            record_body += record_bench(bench, arguments, figures, jobs)
    except (OSError, RuntimeError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    corners = ", ".join(f"{c['name']} ({c['process']}, {c['vdd']} V, {c['temp']} C, passives "
                        f"{c.get('res', 'typ')})" for c in config["corner"])
    text = [".. " + "-" * 75, ".. crossings.rst  benches at the passive crossings, written by scripts/crossings.py",
            ".. " + "-" * 75, "", "Crossings record", "================", "",
            "The crossings configuration pairs slow transistors with bcs passives and fast transistors with wcs "
            f"passives, which the sign-off corners do not combine: {corners}. Every figure below is from the "
            "schematic, with the DAC array extracted (capacitance only), from one run of `make crossings`.", "",
            "1 Rows judged in CI", "--------------------", "",
            f"CI runs the configuration's own rows. On this run it ended in ``{verdict}``. "
            "The channel row is judged against the nominal gain, at code 8 only, so codes 1 and 63 and the "
            "band of 12% about the typical value are not checked at the crossings. "
            "The table below lists every value, failures included.", ""]
    text += rst_table(("Row", "Where", "Value", "Limit", "Status"), rows_body) + [""]
    if failed:
        text += ["The sign-off command gave these verdicts for the rows that did not pass, runs that gave no "
                 "value included.", ""]
        text += [f"- {row}: {item.get('text', item['status'])}" for row, item in failed] + [""]
    text += ["2 Benches outside CI", "--------------------", "",
             "The other blocks' shortest benches, the CSA's open-loop gain and the channel at 0 and 1 nA run "
             "only in `make crossings`. The limits are those of the sign-off rows of the same names, and the "
             "table below lists every value, failures included.", ""]
    text += rst_table(("Bench", "Run", "Figure", "Value", "Limit", "Status"), record_body) + [""]
    Path(args.out).write_text("\n".join(text))
    print(f"crossings: record written to {args.out}, {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
