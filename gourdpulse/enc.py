# ----------------------------------------------------------------------------
# enc.py  equivalent noise charge from .noise and the charge response
# ----------------------------------------------------------------------------
"""ENC at each code, and the best code.

The peak detector stores the live baseline at release and holds the peak minus
that value, so the held sample carries the output noise twice: once at the peak
and once at release. Far apart in time the two are uncorrelated, and the ENC is
taken as sqrt(2) times the output rms over the peak response to one electron.
This bounds the held noise from above, because 1/f noise that stays correlated
between release and peak partly cancels. The detector's own noise is not in
this figure.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from gourdpulse.spicefiles import read_blocks, read_rows

BASELINE_FACTOR = math.sqrt(2.0)
TOTAL = "onoise_total"


def device_totals(entries):
    """Keep each device's own total, dropping its per-generator components."""
    names = [name for name in entries if name.startswith(TOTAL + "_")]
    totals = {}
    for name in names:
        parent = any(other != name and name.startswith(other + "_") for other in names)
        if not parent:
            totals[name] = entries[name]
    return totals


def share_of(entries, marker):
    """Share of the output noise power from devices whose path holds marker."""
    totals = device_totals(entries)
    power = sum(value ** 2 for value in totals.values())
    if power <= 0:
        raise ValueError("no device contributes output noise")
    chosen = sum(value ** 2 for name, value in totals.items() if marker in name.lower())
    return chosen / power


def enc_by_code(noise_blocks, peaks, electrons):
    """ENC in electrons for every code that has both a noise total and a peak."""
    table = {}
    for code, rise in peaks.items():
        if code not in noise_blocks or TOTAL not in noise_blocks[code]:
            raise ValueError(f"code {code} has a peak but no noise total")
        if rise <= 0:
            raise ValueError(f"code {code}: the charge response does not rise ({rise:g} V)")
        per_electron = rise / electrons
        table[code] = BASELINE_FACTOR * noise_blocks[code][TOTAL] / per_electron
    return table


def best(table):
    code = min(table, key=lambda key: (table[key], key))
    return code, table[code]


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC from the enc bench's files")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        noise_blocks = read_blocks(folder / "enc_noise.txt", "code")
        electrons = read_rows(folder / "enc_peak.txt", "electrons", 1)[0][0]
        peaks = {int(code): rise for code, rise in read_rows(folder / "enc_peak.txt", "peak", 2)}
        table = enc_by_code(noise_blocks, peaks, electrons)
        code, enc = best(table)
        bias = share_of(noise_blocks[code], ".xbias.")
    except (OSError, ValueError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1

    for key in sorted(table):
        print(f"* code {key:2d}: {table[key]:8.1f} e-")
    print(f"enc_e = {enc:.1f}")
    print(f"best_code = {code}")
    print(f"bias_share_pct = {100.0 * bias:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
