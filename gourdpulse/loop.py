# ----------------------------------------------------------------------------
# loop.py  loop gain and phase margin from ngspice AC data
# ----------------------------------------------------------------------------
"""Phase margin of a feedback loop from AC runs written by a bench.

A bench writes one file for each loop into its run folder, with wrdata, in
one of two forms:

loop_twoport_NAME.txt
    Current injection at the amplifier input a and at its output b, in two
    AC runs: v(a) and v(b) with the source at a, then v(a) and v(b) with the
    source at b. The four transimpedances give the two-port admittance Y,
    whose reciprocal part is the feedback network and whose remainder
    Y21 - Y12 is the amplifier. The return ratio is then

        T = -Y12 (Y21 - Y12) / (Y11 Y22 - Y12^2)

    so that the closed-loop determinant is det0 (1 + T). The open-loop gain is
    A = (Y21 - Y12) / (Y22 + Y12), the amplifier with its load but without
    the feedback network.

loop_direct_NAME.txt
    The return ratio itself, T = -v(return) / v(injected), from a loop that
    the bench breaks at a gate.

The command prints the worst phase margin over all files, with the unity-gain
frequency of that loop and, for two-port files, the lowest open-loop gain.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


def read_complex_columns(path, count):
    """wrdata writes, for each complex vector, frequency, real and imaginary."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable AC data ({error})") from error
    if data.shape[0] < 3 or data.shape[1] != 3 * count:
        raise ValueError(f"{path}: expected {3 * count} columns of AC data, found {data.shape[1]}")
    frequency = data[:, 0]
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return frequency, columns


def twoport_return_ratio(z11, z21, z12, z22):
    determinant = z11 * z22 - z12 * z21
    y11 = z22 / determinant
    y12 = -z12 / determinant
    y21 = -z21 / determinant
    y22 = z11 / determinant
    amplifier = y21 - y12
    return_ratio = -y12 * amplifier / (y11 * y22 - y12 ** 2)
    open_loop_gain = amplifier / (y22 + y12)
    return return_ratio, open_loop_gain


def phase_margin(frequency, return_ratio):
    """Phase margin at the last unity crossing of |T|, phase unwrapped from the lowest frequency."""
    magnitude = np.abs(return_ratio)
    phase = np.degrees(np.unwrap(np.angle(return_ratio)))
    phase -= 360.0 * round(phase[0] / 360.0)
    above = magnitude >= 1.0
    if not above[0]:
        raise ValueError("loop gain is below one at the lowest frequency")
    if above[-1]:
        raise ValueError("loop gain is still above one at the highest frequency")
    last = np.nonzero(above[:-1] & ~above[1:])[0][-1]

    # interpolate on log scales between the two points around the crossing
    m0, m1 = math.log10(magnitude[last]), math.log10(magnitude[last + 1])
    share = m0 / (m0 - m1)
    log_f = math.log10(frequency[last]) + share * (math.log10(frequency[last + 1]) - math.log10(frequency[last]))
    crossing_phase = phase[last] + share * (phase[last + 1] - phase[last])
    return 180.0 + crossing_phase, 10.0 ** log_f


def analyse(folder):
    files = sorted(Path(folder).glob("loop_*.txt"))
    if not files:
        raise ValueError(f"no loop_*.txt file in {folder}")
    results = []
    for path in files:
        if path.name.startswith("loop_twoport_"):
            frequency, (z11, z21, z12, z22) = read_complex_columns(path, 4)
            return_ratio, gain = twoport_return_ratio(z11, z21, z12, z22)
            gain_db = 20.0 * math.log10(abs(gain[0]))
        elif path.name.startswith("loop_direct_"):
            frequency, (return_ratio,) = read_complex_columns(path, 1)
            gain_db = None
        else:
            raise ValueError(f"{path.name}: unknown loop file")
        margin, unity = phase_margin(frequency, return_ratio)
        results.append((path.stem, margin, unity, gain_db))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the loops a bench wrote")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        results = analyse(args.folder)
    except (OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name, margin, unity, gain_db in results:
        detail = f"  dc gain {gain_db:.1f} dB" if gain_db is not None else ""
        print(f"* {name}: {margin:.1f} deg at {unity / 1e6:.4g} MHz{detail}")
    worst = min(results, key=lambda row: row[1])
    print(f"pm_deg = {worst[1]:.2f}")
    print(f"ugf_mhz = {worst[2] / 1e6:.4g}")
    gains = [row[3] for row in results if row[3] is not None]
    if gains:
        print(f"dc_gain_db = {min(gains):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
