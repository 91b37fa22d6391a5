# ----------------------------------------------------------------------------
# enc.py  equivalent noise charge from .noise and the charge response
# ----------------------------------------------------------------------------
"""ENC at each code, and the best code.

The peak detector stores the live baseline at release and holds the peak minus
that value, so the held sample is the shaper output at the peak less the output
at release, a time D earlier. Noise of density S(f) reaches the held sample as

    sigma^2 = integral of S(f) 4 sin^2(pi f D) df

which is twice the output variance for noise faster than 1/D and less for
slower noise. D is taken as FRAME_PEAKING_TIMES peaking times, the longest
wait from release to a readout. The ENC is sigma over the peak response to one
electron. The detector's own noise is not in this figure.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from gourdpulse.spicefiles import read_blocks, read_print_blocks, read_rows

FRAME_PEAKING_TIMES = 10.0
TOTAL = "onoise_total"
FINE_POINTS = 20000
EXACT_CYCLES = 20.0


def read_spectra(path):
    """Blocks `spectrum N` each followed by ngspice's index, frequency, density table."""
    table = {}
    for code, rows in read_print_blocks(path, "spectrum", 2).items():
        data = np.array([row[1:] for row in rows]).reshape(-1, 2)
        if data.shape[0] < 10 or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
            raise ValueError(f"{path}: spectrum {code} is short or garbled")
        table[code] = data
    return table


def trapezoid(values, points):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2.0)


def power_law_area(power, frequency):
    """Area under a density that runs as a power of f between grid points."""
    low, high = power[:-1], power[1:]
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(high / low) / np.log(ratio)
    flat = np.abs(exponent + 1.0) < 1e-9
    safe = np.where(flat, 0.0, exponent + 1.0)
    area = np.where(flat, low * frequency[:-1] * np.log(ratio),
                    low * frequency[:-1] * (ratio ** safe - 1.0) / np.where(flat, 1.0, safe))
    return float(np.sum(area))


def held_variance(frequency, density, delay):
    """Integral of S(f) 4 sin^2(pi f D) df for a density given in V/sqrt(Hz).

    Below EXACT_CYCLES / D the weight is applied on a fine grid, with the
    density interpolated on log scales; above it the weight averages to 2.
    """
    power = np.asarray(density, dtype=float) ** 2
    frequency = np.asarray(frequency, dtype=float)
    if delay <= 0:
        raise ValueError("the release-to-peak time must be positive")
    corner = min(EXACT_CYCLES / delay, frequency[-1])
    fine = np.linspace(frequency[0], corner, FINE_POINTS)
    fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    slow = trapezoid(fine_power * 4.0 * np.sin(np.pi * fine * delay) ** 2, fine)
    above = frequency > corner
    grid = np.concatenate(([corner], frequency[above]))
    grid_power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    fast = 2.0 * power_law_area(grid_power, grid) if grid.size > 1 else 0.0
    return slow + fast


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


def enc_by_code(spectra, peaks, electrons):
    """ENC in electrons for every code that has both a spectrum and a peak.

    peaks maps a code to (rise in V, time from charge to peak in s).
    """
    table = {}
    for code, (rise, peaking) in peaks.items():
        if code not in spectra:
            raise ValueError(f"code {code} has a peak but no noise spectrum")
        if rise <= 0:
            raise ValueError(f"code {code}: the charge response does not rise ({rise:g} V)")
        delay = FRAME_PEAKING_TIMES * peaking
        data = spectra[code]
        sigma = math.sqrt(held_variance(data[:, 0], data[:, 1], delay))
        table[code] = sigma / (rise / electrons)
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
        spectra = read_spectra(folder / "enc_spectrum.txt")
        electrons = read_rows(folder / "enc_peak.txt", "electrons", 1)[0][0]
        peaks = {int(code): (rise, peaking)
                 for code, rise, peaking in read_rows(folder / "enc_peak.txt", "peak", 3)}
        table = enc_by_code(spectra, peaks, electrons)
        code, enc = best(table)
        if code not in noise_blocks:
            raise ValueError(f"code {code} has no noise totals")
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
