#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# csi_pulse.py  records the CsI(Tl) ballistic deficit
# ----------------------------------------------------------------------------
"""Run the csi_pulse bench at the typical corner and write its record.

One `signoff sim` run sweeps the codes. The figures of each code are read
from its run log.
"""

import argparse
import subprocess
import sys
from pathlib import Path

from mismatch import FIGURE, rst_table

CONFIG = "signoff/gourdpulse.toml"
BENCH = "csi_pulse"
CORNER = "tt"
NAMES = ("short_step_mv", "csi_step_mv", "csi_ratio")


def run_codes(codes):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", "code=" + ",".join(map(str, codes))]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    folder = Path("build/signoff") / f"gourdpulse.sim.{BENCH}" / "spec" / BENCH
    figures = {}
    for code in codes:
        log = folder / f"{CORNER}_code_{float(code)}" / "run.log"
        if not log.exists():
            raise RuntimeError(f"{log} is missing")
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) in NAMES:
                if match.group(1) in values:
                    raise RuntimeError(f"{log}: {match.group(1)} is printed twice")
                values[match.group(1)] = float(match.group(2))
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise RuntimeError(f"{log}: no {', '.join(missing)}")
        figures[code] = values
    return " ".join(command), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", default=[8, 63])
    parser.add_argument("--out", default="doc/csi_pulse.rst")
    args = parser.parse_args()

    try:
        command, figures = run_codes(args.codes)
    except RuntimeError as error:
        print(f"csi_pulse: {error}", file=sys.stderr)
        return 1

    head = ("Code", "Short pulse (mV)", "CsI(Tl) pulse (mV)", "Ratio", "Deficit (%)")
    body = [(str(code), f"{values['short_step_mv']:.2f}", f"{values['csi_step_mv']:.2f}",
             f"{values['csi_ratio']:.4f}", f"{100 * (1 - values['csi_ratio']):.1f}")
            for code, values in figures.items()]
    text = [".. " + "-" * 75, ".. csi_pulse.rst  CsI(Tl) pulse record, written by scripts/csi_pulse.py",
            f".. command: make csi ({command})", ".. " + "-" * 75, "",
            "CsI(Tl) pulse record", "====================", "",
            "The whole channel was simulated at the tt corner on the schematic, with the DAC unit array "
            "from its extracted layout (capacitance only), 50 pF and 10 pA at the input. The same charge "
            "of 20,000 electrons arrived once as the testbench's 50 ns pulse and once as the light decay "
            "of CsI(Tl), an exponential current with a 1 us time constant. The exponential is a PWL of "
            "500 segments over ten time constants whose amplitude makes its area exactly the charge, "
            "so the truncated tail is included. Both held steps were read 50 us after the start of the "
            "charge. This bench has no sign-off row and is run outside CI.", "",
            "The table below gives the held steps and the ballistic deficit at each code.", ""]
    text += rst_table(head, body) + [""]
    Path(args.out).write_text("\n".join(text))
    print(f"csi_pulse: record written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
