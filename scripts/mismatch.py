#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch.py  records the channel under mismatch
# ----------------------------------------------------------------------------
"""Run the mismatch bench with fixed-seed samples and write a record.

Each corner runs `signoff sim` on the mismatch bench; the figures of every
sample are read from its run log and written as one table per corner.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/gourdpulse.toml"
BENCH = "mismatch"
FIGURES = ("step_1k_mv", "step_100k_mv", "baseline_v", "shaper_v")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_corner(corner, samples):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = Path("build/signoff") / f"gourdpulse.sim.{BENCH}" / "spec" / BENCH
    rows = {}
    for log in sorted(folder.glob(f"{corner}_sample_*/run.log")):
        sample = int(log.parent.name.rsplit("_", 1)[1])
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in FIGURES:
                values[match.group(1)] = float(match.group(2))
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise RuntimeError(f"{log}: no {', '.join(missing)}")
        rows[sample] = values
    if len(rows) != samples:
        raise RuntimeError(f"{corner}: {len(rows)} of {samples} samples have figures")
    return rows


def table(corner, rows):
    lines = [f"{corner}", "-" * len(corner), "",
             f"The table below lists every sample at {corner}.", "",
             "======  ============  ==============  ===========  ===========",
             "Sample  1k e- (mV)    100k e- (mV)    Rest (V)     Shaper (V)",
             "======  ============  ==============  ===========  ==========="]
    for sample, values in sorted(rows.items()):
        lines.append(f"{sample:<6d}  {values['step_1k_mv']:<12.3f}  {values['step_100k_mv']:<14.2f}  "
                     f"{values['baseline_v']:<11.4f}  {values['shaper_v']:.4f}")
    lines.append(lines[4])
    small = [values["step_1k_mv"] for values in rows.values()]
    large = [values["step_100k_mv"] for values in rows.values()]
    rest = [values["baseline_v"] for values in rows.values()]
    lines += ["", f"Over the samples the 1,000-electron step spans {min(small):.3f} to {max(small):.3f} mV, "
              f"the 100,000-electron step {min(large):.1f} to {max(large):.1f} mV, and the released rest "
              f"level {1e3 * (max(rest) - min(rest)):.1f} mV.", ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold"])
    parser.add_argument("--out", default="doc/mismatch.rst")
    args = parser.parse_args()

    text = [".. " + "-" * 75, f".. mismatch.rst  channel under mismatch, written by scripts/mismatch.py",
            ".. " + "-" * 75, "", "Mismatch record", "===============", "",
            f"The mismatch bench was run on the schematic with {args.samples} fixed-seed samples at each "
            "corner below (`make mismatch`). Each sample releases the detector, takes a 1,000-electron event "
            "at code 8, resets, and takes a 100,000-electron event. The rest level is the held output "
            "after release, before the first event.", ""]
    try:
        for corner in args.corners:
            text += table(corner, run_corner(corner, args.samples))
    except RuntimeError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(text))
    print(f"mismatch: record written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
