#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py  transistor and search plots for the datasheet
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gourdpulse import model  # noqa: E402
from gourdpulse.search import CORNERS  # noqa: E402
from gourdpulse.spicefiles import read_rows  # noqa: E402

ENC_LINE = re.compile(r"^\* code\s+(\d+):\s+([0-9.]+) e-$")


def enc_by_code(path):
    rows = [ENC_LINE.match(line) for line in Path(path).read_text().splitlines()]
    table = {int(match.group(1)): float(match.group(2)) for match in rows if match}
    # The enc bench runs every code to 24 and every fourth code above it.
    if not table or 1 not in table or 63 not in table or any(code not in table for code in range(1, 25)):
        raise ValueError(f"{path}: ENC is missing at some codes")
    return table


def linearity_points(path):
    points = {}
    for code, electrons, step in read_rows(path, "point", 3):
        points.setdefault(int(code), []).append((electrons, step))
    return points


def search_traces(folder):
    traces = {}
    for path in sorted(Path(folder).glob("start_*/records.jsonl")):
        for line in path.read_text().splitlines():
            record = json.loads(line)
            if "trace" not in record:
                raise ValueError(f"{path}: a record has no trace of codes")
            traces.setdefault(record["leakage_name"], []).append(record)
    if not traces:
        raise ValueError(f"{folder}: no search records")
    return traces


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/gourdpulse/spec", help="spec folder of a signoff run")
    parser.add_argument("--search", default="build/search", help="records of the search bench")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(args.run)
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)

    # ---- ENC against code, schematic ----
    figure, axis = plt.subplots(figsize=(4.6, 3.3))
    for corner in CORNERS:
        table = enc_by_code(run / "enc" / corner / "post.log")
        axis.plot(list(table), list(table.values()), label=corner)
    axis.axhline(1200, color="k", linestyle=":", label="limit")
    axis.set_xscale("log")
    axis.set_xlabel("code")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_title("ENC, 50 pF, 10 pA (schematic, .noise)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(plots / "enc_code_schematic.png", dpi=90)

    # ---- held step against charge and gain against code, schematic ----
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    tt = linearity_points(run / "linearity" / "tt" / "linearity.txt")
    for code, points in sorted(tt.items()):
        electrons, steps = np.array(points).T
        axes[0].plot(electrons / 1000, 1e3 * steps, "o-", markersize=3, label=f"code {code}")
    for corner in CORNERS:
        points = linearity_points(run / "linearity" / corner / "linearity.txt")
        codes = sorted(points)
        slopes = []
        for code in codes:
            electrons, steps = np.array(points[code]).T
            slopes.append(np.polyfit(electrons * model.ELECTRON, steps, 1)[0] * 1e-12)
        axes[1].plot(codes, slopes, "o-", markersize=3, label=corner)
    axes[1].axhspan(13.2, 16.8, color="0.9", label="limits")
    axes[0].set_xlabel("charge (1,000 e-)")
    axes[0].set_ylabel("held step (mV)")
    axes[0].set_title("Held step, tt (schematic)")
    axes[1].set_xscale("log")
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("charge gain (mV/fC)")
    axes[1].set_title("Charge gain (schematic)")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(plots / "held_gain_schematic.png", dpi=90)

    # ---- search ----
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (name, records) in zip(axes, sorted(search_traces(args.search).items(), reverse=True)):
        for record in records:
            axis.step(np.arange(len(record["trace"])) / 2, record["trace"], where="post", linewidth=0.8)
        axis.set_yscale("log")
        axis.set_xlabel("step")
        axis.set_title(f"Search, {name.replace('pa', ' pA').replace('na', ' nA')} (model)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("code")
    figure.tight_layout()
    figure.savefig(plots / "search_steps.png", dpi=90)
    plt.close("all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
