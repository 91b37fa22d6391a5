#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py  records the channel under mismatch
# ----------------------------------------------------------------------------
"""Run benches with fixed-seed mismatch samples and write a record.

Each run is `signoff sim` of one bench at one corner. The figures of every
sample are read from its run log. For every figure the record gives the mean,
the sigma and the mean plus and minus three sigma beside the limit, followed
by the samples themselves.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/gourdpulse.toml"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# bench, corners, figures as (name, unit, low limit, high limit, meaning)
RUNS = [
    ("channel", ["tt"], [
        ("held_ratio", "", 0.95, 1.05, "held step for 20,000 e- at code 8 over G0 Q"),
        ("rest_v", "V", 0.2, None, "released rest level at out"),
        ("full_scale_top_v", "V", None, 1.0, "rest level plus the 100,000 e- step"),
        ("shaper_gain", "", None, None, "shaper peak over CSA step"),
    ]),
    ("channel", ["slow_cold"], [
        ("rest_v", "V", 0.2, None, "released rest level at out"),
        ("full_scale_top_v", "V", None, 1.0, "rest level plus the 100,000 e- step"),
    ]),
    ("mismatch", ["tt", "slow_cold"], [
        ("step_1k_mv", "mV", 0.0, None, "held step for 1,000 e- at code 8"),
        ("step_100k_mv", "mV", None, None, "held step for 100,000 e- at code 8"),
    ]),
    ("peaking_ends", ["slow"], [
        ("tp_short_us", "us", None, 1.5, "peaking time at code 63"),
    ]),
    ("peaking_ends", ["fast_hot"], [
        ("tp_long_us", "us", 30.0, None, "peaking time at code 1"),
    ]),
]


def run_bench(bench, corner, samples, names):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    # a row missed at this corner also exits 1; the sample logs decide
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = Path("build/signoff") / f"gourdpulse.sim.{bench}" / "spec" / bench
    rows = {}
    for log in sorted(folder.glob(f"{corner}_sample_*/run.log")):
        sample = int(log.parent.name.rsplit("_", 1)[1])
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                values[match.group(1)] = float(match.group(2))
        missing = [name for name in names if name not in values]
        if missing:
            raise RuntimeError(f"{log}: no {', '.join(missing)}")
        rows[sample] = values
    if len(rows) != samples:
        raise RuntimeError(f"{bench} at {corner}: {len(rows)} of {samples} samples have figures")
    return rows


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def verdict(low, high, bottom, top):
    if low is None and high is None:
        return "no limit"
    inside = (low is None or bottom >= low) and (high is None or top <= high)
    return "inside" if inside else "outside"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def summary_table(entries):
    head = ("Bench", "Corner", "Figure", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma",
            "Lowest", "Highest", "Limit", "3 sigma")
    rows = []
    for bench, corner, name, unit, low, high, values in entries:
        mean, sigma = statistics(values)
        bottom, top = mean - 3 * sigma, mean + 3 * sigma
        rows.append((bench, corner, f"{name} ({unit})" if unit else name, f"{mean:.4g}", f"{sigma:.3g}",
                     f"{bottom:.4g}", f"{top:.4g}", f"{min(values):.4g}", f"{max(values):.4g}", limit_text(low, high),
                     verdict(low, high, bottom, top)))
    return rst_table(head, rows)


def sample_table(bench, corner, names, rows):
    head = ("Sample",) + tuple(names)
    body = [(str(sample),) + tuple(f"{values[name]:.5g}" for name in names) for sample, values in sorted(rows.items())]
    return rst_table(head, body)


def rst_table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(head), rule] + [line(row) for row in rows] + [rule]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", default="doc/mismatch.rst")
    args = parser.parse_args()

    entries, details = [], []
    try:
        for bench, corners, figures in RUNS:
            names = [figure[0] for figure in figures]
            for corner in corners:
                rows = run_bench(bench, corner, args.samples, names)
                for name, unit, low, high, _ in figures:
                    entries.append((bench, corner, name, unit, low, high, [rows[s][name] for s in sorted(rows)]))
                details += [f"{bench} at {corner}", "-" * len(f"{bench} at {corner}"), "",
                            f"The table below lists every sample of the {bench} bench at {corner}.", ""]
                details += sample_table(bench, corner, names, rows) + [""]
    except RuntimeError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    meanings = sorted({(figure[0], figure[4]) for _, _, figures in RUNS for figure in figures})
    text = [".. " + "-" * 75, ".. mismatch.rst  channel under mismatch, written by scripts/mismatch.py",
            ".. " + "-" * 75, "", "Mismatch record", "===============", "",
            f"The benches below were run on the schematic with {args.samples} fixed-seed mismatch samples "
            "(`make mismatch`, outside CI). The sign-off rows of the same names judge every sample; this "
            "record adds the mean, the sigma and the mean plus and minus three sigma against each limit.", "",
            "1 Summary", "---------", "", "The table below gives the statistics of each figure.", ""]
    text += summary_table(entries) + [""]
    text += ["The figures mean the following.", ""]
    text += [f"- ``{name}``: {meaning}" for name, meaning in meanings] + [""]
    text += ["2 Samples", "---------", ""] + details
    Path(args.out).write_text("\n".join(text))
    print(f"mismatch: record written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
