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
wait from release to a readout.

The detector adds its own noise twice: while it tracks the crest, and as the
error that the divider stores at release. The bench gives the first as the
output spectrum of a tracking copy, referred to the input by the detector's
gain, and the second as a spectrum already referred to the input. Detector
noise slower than 1/D is in both samples and cancels, so each spectrum is
weighted by 2 sin^2(pi f D), which averages to one above 1/D. The ENC is the
root of the sum over the peak response to one electron.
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


def checked_spectrum(rows, label):
    data = np.array([row[1:] for row in rows], dtype=float).reshape(-1, 2)
    if (data.shape[0] < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0)
            or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0)):
        raise ValueError(f"{label} is short or garbled")
    return data


def read_spectra(path):
    """Blocks `spectrum N` each followed by ngspice's index, frequency, density table."""
    return {code: checked_spectrum(rows, f"{path}: spectrum {code}")
            for code, rows in read_print_blocks(path, "spectrum", 2).items()}


def read_spectrum(path):
    """One ngspice print table of frequency and density, the whole file."""
    return checked_spectrum(read_print_blocks(path, None, 2)[None], str(path))


def detector_spectra(track, sample, gain):
    """Both detector spectra referred to the detector input."""
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError(f"the detector gain must be positive ({gain:g})")
    referred = track.copy()
    referred[:, 1] = track[:, 1] / gain
    return [referred, sample]


def detector_variance(detector, delay):
    return sum(held_variance(data[:, 0], data[:, 1], delay) / 2.0 for data in detector)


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


def enc_by_code(spectra, peaks, electrons, detector=()):
    """ENC in electrons for every code that has both a spectrum and a peak.

    peaks maps a code to (rise in V, time from charge to peak in s), and
    detector holds the detector spectra referred to its input.
    """
    table = {}
    for code, (rise, peaking) in peaks.items():
        if code not in spectra:
            raise ValueError(f"code {code} has a peak but no noise spectrum")
        if rise <= 0:
            raise ValueError(f"code {code}: the charge response does not rise ({rise:g} V)")
        delay = FRAME_PEAKING_TIMES * peaking
        data = spectra[code]
        variance = held_variance(data[:, 0], data[:, 1], delay) + detector_variance(detector, delay)
        table[code] = math.sqrt(variance) / (rise / electrons)
    return table


def best(table):
    """Least ENC and its code. A neighbour that the sweep stepped over fails."""
    code = min(table, key=lambda key: (table[key], key))
    lower = [near for near in table if near < code - 1]
    upper = [near for near in table if near > code + 1]
    missing = [code - 1] if lower and code - 1 not in table else []
    missing += [code + 1] if upper and code + 1 not in table else []
    if missing:
        raise ValueError(f"the least ENC is at code {code}, but code {missing[0]} was not run")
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
        gain = read_rows(folder / "enc_peak.txt", "detector_gain", 1)[0][0]
        peaks = {int(code): (rise, peaking)
                 for code, rise, peaking in read_rows(folder / "enc_peak.txt", "peak", 3)}
        detector = detector_spectra(read_spectrum(folder / "enc_track.txt"),
                                    read_spectrum(folder / "enc_sample.txt"), gain)
        table = enc_by_code(spectra, peaks, electrons, detector)
        code, enc = best(table)
        if code not in noise_blocks:
            raise ValueError(f"code {code} has no noise totals")
        bias = share_of(noise_blocks[code], ".xbias.")
        rise, peaking = peaks[code]
        detector_part = detector_variance(detector, FRAME_PEAKING_TIMES * peaking)
        detector_share = detector_part / (enc * rise / electrons) ** 2
    except (OSError, ValueError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1

    for key in sorted(table):
        print(f"* code {key:2d}: {table[key]:8.1f} e-")
    print(f"enc_e = {enc:.1f}")
    print(f"best_code = {code}")
    print(f"bias_share_pct = {100.0 * bias:.2f}")
    print(f"pd_share_pct = {100.0 * detector_share:.2f}")
    print(f"pd_gain = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
