# ----------------------------------------------------------------------------
# linearity.py  line fit of held step against charge
# ----------------------------------------------------------------------------
"""Integral nonlinearity and charge gain of the held output.

Each code's held steps are fitted with a straight line (slope and offset) in
mV against fC. The nonlinearity is the worst deviation from that line, in
percent of the fitted full-scale step at the largest charge. The charge gain
is the slope at code 8, and its spread is the range of the slopes over all
codes relative to the slope at code 8. The lowest and highest slopes over
the codes are printed as well, because the search may settle on any code,
and so is the slope at code 63, whose shaper currents are the highest.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gourdpulse.spicefiles import read_rows

ELECTRON_FC = 1.602176634e-4
GAIN_CODE = 8
TOP_CODE = 63


def fit(charge_fc, step_mv):
    charge_fc = np.asarray(charge_fc, dtype=float)
    step_mv = np.asarray(step_mv, dtype=float)
    if charge_fc.size < 3 or charge_fc.size != step_mv.size:
        raise ValueError("a line fit needs at least three charges, each with a step")
    slope, offset = np.polyfit(charge_fc, step_mv, 1)
    full_scale = slope * charge_fc.max() + offset
    if full_scale <= 0:
        raise ValueError("the fitted full-scale step is not positive")
    deviation = step_mv - (slope * charge_fc + offset)
    return float(slope), float(100.0 * np.max(np.abs(deviation)) / full_scale)


def analyse(rows):
    codes = {}
    for code, electrons, step_v in rows:
        codes.setdefault(int(code), []).append((electrons * ELECTRON_FC, step_v * 1e3))
    if GAIN_CODE not in codes:
        raise ValueError(f"no steps at code {GAIN_CODE}")
    gains, nonlinearity = {}, {}
    for code, points in sorted(codes.items()):
        charge, step = zip(*sorted(points))
        gains[code], nonlinearity[code] = fit(charge, step)
    if gains[GAIN_CODE] <= 0:
        raise ValueError("the gain at the reference code is not positive")
    spread = 100.0 * (max(gains.values()) - min(gains.values())) / gains[GAIN_CODE]
    return gains, nonlinearity, spread


def main(argv=None):
    parser = argparse.ArgumentParser(description="line fit of the linearity bench")
    parser.add_argument("file", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "linearity.txt"))
    args = parser.parse_args(argv)
    try:
        gains, nonlinearity, spread = analyse(read_rows(args.file, "point", 3))
    except (OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    if TOP_CODE not in gains:
        print(f"linearity: no steps at code {TOP_CODE}", file=sys.stderr)
        return 1
    for code in sorted(gains):
        print(f"* code {code:2d}: {gains[code]:.3f} mV/fC, {nonlinearity[code]:.3f} % FS")
    print(f"inl_pct = {max(nonlinearity.values()):.4f}")
    print(f"gain_mv_fc = {gains[GAIN_CODE]:.4f}")
    print(f"gain_spread_pct = {spread:.3f}")
    print(f"gain_min_mv_fc = {min(gains.values()):.4f}")
    print(f"gain_max_mv_fc = {max(gains.values()):.4f}")
    print(f"gain_63_mv_fc = {gains[TOP_CODE]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
