# ----------------------------------------------------------------------------
# model_bench.py  block runs, model fit and transistor comparison
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from gourdpulse import kit, model
from gourdpulse.spicefiles import read_rows

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CIRCUITS = ROOT / "circuits"
FIT_CHARGE = 1000 * model.ELECTRON
LARGE_CHARGE = 50000 * model.ELECTRON
FIT_LEAKAGE = model.LEAKAGES["10pa"]    # of the comparison with the transistor channel
COMPARE_CODES = (1, 8, 63)
NOISE_WEIGHT_FLOOR = 1e-4
CREST_GRID = 20000
CSA_READ = 1e-6 - 25e-9                 # from the middle of the 50 ns charge to the CSA's reading
COMPARE_ELECTRONS = (1000, 20000, 100000)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


# ---- decks ----
def subcircuits(text):
    """{name: text} of every .subckt ... .ends block."""
    blocks = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*\n?", text,
                             re.IGNORECASE | re.MULTILINE | re.DOTALL):
        blocks[match.group(1).lower()] = match.group(0)
    return blocks


def cell_file(header, netlist, folder):
    """cells.sp: the corner, the signed-off cells, and the levels above them.

    The sign-off netlist holds only the listed leaf cells, so every other
    subcircuit of the circuit files (gp_shaper, gp_dac, gp_channel,
    gp_ota_split) is added from its own file.
    """
    defined = set(name.lower() for name in SUBCKT.findall(Path(netlist).read_text()))
    lines = [f".include {header}", f".include {netlist}"]
    for path in sorted(CIRCUITS.glob("*.sp")):
        for name, block in subcircuits(path.read_text()).items():
            if name not in defined:
                lines.append(block.rstrip())
                defined.add(name)
    (folder / "cells.sp").write_text("\n".join(lines) + "\n")


def place_deck(name, folder):
    """Copy a deck into the run folder with its includes made absolute."""
    source = DECKS / f"{name}.sp"
    text = []
    for line in source.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] != "cells.sp":
            line = f".include {(source.parent / words[1]).resolve()}"
        text.append(line)
    (folder / f"{name}.sp").write_text("\n".join(text) + "\n")


def run_deck(name, folder):
    place_deck(name, folder)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    failures = [line for line in text.splitlines()
                if re.search(r"\berror\b|fatal|timestep too small|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"{name}.sp failed (exit {result.returncode}): {failures[:3]}")


# ---- fits ----
def fit_level(leakage, level, rf, rf_gm):
    """Rf's exponent, the input gate current and csa_out at one leakage.

    Rf carries the leakage and the input device's gate current. In weak
    inversion its current over its transconductance is its exponent n UT,
    taken at the leakage because it grows as Rf leaves weak inversion.
    """
    if not (rf > leakage > 0 and rf_gm > 0):
        raise ValueError(f"Rf carries {rf:g} A at {rf_gm:g} S with {leakage:g} A of leakage")
    return rf / rf_gm, rf - leakage, level


def read_response(path):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 5:
        raise ValueError(f"{path}: expected time, csa_out, sh_out, v1 and out")
    return table.T


def fit_csa(time, csa, event):
    """1/Cf from the step 1 us after the charge, and the rise time constant from 10 to 90%."""
    base = np.interp(event - 0.1e-6, time, csa)
    top = np.interp(event + 1e-6, time, csa)
    step = top - base
    window = (time >= event) & (time <= event + 1e-6)
    rising = csa[window] - base
    t = time[window]
    t10 = t[np.argmax(rising >= 0.1 * step)]
    t90 = t[np.argmax(rising >= 0.9 * step)]
    return step / FIT_CHARGE, max(t90 - t10, 1e-9) / math.log(9.0)


def undo_rf_decay(step_gain, slope, standing):
    """1/Cf from the step gain read CSA_READ after the charge, with Rf's decay undone.

    Rf returns the charge with the time constant slope / (standing / Cf),
    which at 1 nA is near 15 us, so the step read 1 us after the charge has
    already lost a few percent.
    """
    charge_gain = step_gain
    for _ in range(20):
        tau_f = slope / (charge_gain * standing)
        charge_gain = step_gain * math.exp(CSA_READ / tau_f)
    return charge_gain


def crest_time(time, values):
    """Time of the largest value, refined by a parabola through its neighbours."""
    index = int(np.argmax(values))
    if 0 < index < len(values) - 1:
        before, top, after = values[index - 1:index + 2]
        curvature = before - 2 * top + after
        if curvature < 0:
            return time[index] + 0.5 * (before - after) / curvature * (time[index + 1] - time[index])
    return time[index]


def fit_shaper(time, csa, sh, v1, event, code):
    """tau1 from v1 following csa_out, then tau2 and gain from csa_out - v1 to sh_out.

    A least-squares fit of the RC stage over the whole pulse gives tau2 a
    first value. tau2 is then set so that the fitted crest comes at the
    measured crest time, and the gain so that it has the measured height:
    the held value depends on the crest alone, and the held noise on the
    time from release to the crest.
    """
    window = (time >= event - 0.5e-6) & (time <= event + 100e-6 / code)
    t = time[window] - time[window][0]
    u = csa[window] - csa[window][0]
    x = v1[window] - v1[window][0]
    y = sh[window] - sh[window][0]
    crest = t[np.argmax(y)] - 0.5e-6

    def follow(tau):
        return signal.lsim(signal.lti([1.0], [tau, 1.0]), u, t)[1]

    result = optimize.least_squares(lambda values: (follow(values[0]) - x) / u.max(), [crest],
                                    x_scale=[crest], bounds=([1e-9], [1e-2]))
    if not result.success:
        raise RuntimeError(f"tau1 fit at code {code} failed: {result.message}")
    tau1 = result.x[0]
    difference = u - follow(tau1)

    def smooth(values):
        tau2, gain = values
        return signal.lsim(signal.lti([gain], [tau2, 1.0]), difference, t)[1]

    start = [crest, math.e * y.max() / max(u.max(), 1e-12)]
    result = optimize.least_squares(lambda values: (smooth(values) - y) / y.max(), start,
                                    x_scale=start, bounds=([1e-9, 0.0], [1e-2, 100.0]))
    if not result.success:
        raise RuntimeError(f"tau2 fit at code {code} failed: {result.message}")
    first = result.x[0]

    # on an even grid, so that the crest time moves smoothly with tau2
    grid = np.linspace(t[0], t[-1], CREST_GRID)
    fine = np.interp(grid, t, difference)
    target = crest_time(t, y)

    def late(tau2):
        return crest_time(grid, signal.lsim(signal.lti([1.0], [tau2, 1.0]), fine, grid)[1]) - target

    try:
        tau2 = optimize.brentq(late, 0.2 * first, 5 * first, xtol=1e-5 * first)
    except ValueError:
        raise RuntimeError(f"no tau2 puts the crest at {target:.3g} s at code {code}") from None
    top = signal.lsim(signal.lti([1.0], [tau2, 1.0]), fine, grid)[1].max()
    return tau1, tau2, y.max() / top


def read_noise(path):
    """Frequency and sh_out density in V^2/Hz from a noise run's file."""
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 20:
        raise ValueError(f"{path}: expected frequency, inoise and onoise")
    return table[:, 0], table[:, 2] ** 2


def noise_terms(params, code, frequency, leakage):
    """sh_out density of each noise term of the model per unit of its coefficient, V^2/Hz.

    In the order shot, rf_flicker, flicker, white, shaper_flicker and
    output_flicker: the input terms pass the whole channel, the shaper's own
    1/f passes the shaper and falls with the code's current, and the output
    1/f is at sh_out.
    """
    through = np.abs(model.transfer(params, code, frequency, leakage)) ** 2
    shaper = np.abs(model.shaper_transfer(params, code, frequency)) ** 2
    return np.column_stack([through, through / frequency, through * frequency, through * frequency ** 2,
                            shaper / (code * frequency), 1 / frequency])


def fit_noise(spectra, params, leakage):
    """Noise terms from the sh_out spectra of the fitted codes at the fit's leakage.

    The fit is of the relative error at each point, weighted by that point's
    share of the held step's variance for an event at release (the density
    times 4 sin^2(pi f D) per log of frequency, D the model's crest time),
    so that it holds where the ENC is made, with a floor so that no point is
    left out.
    """
    rows, targets = [], []
    for code, (frequency, density) in sorted(spectra.items()):
        time, sh = model.response(params, code, FIT_CHARGE, leakage)
        crest = time[int(np.argmax(sh))]
        share = density * 4 * np.sin(math.pi * frequency * crest) ** 2 * frequency
        weight = np.sqrt(share / share.sum() + NOISE_WEIGHT_FLOOR / frequency.size)
        rows.append(noise_terms(params, code, frequency, leakage) / density[:, None] * weight[:, None])
        targets.append(weight)
    rows, targets = np.vstack(rows), np.concatenate(targets)
    scale = np.abs(rows).max(axis=0)
    coefficients, _ = optimize.nnls(rows / scale, targets)
    return coefficients / scale


def fit_expansion(params, code, crest, leakage):
    """Gm2's rise with its input, from the shaper's crest at 50,000 electrons."""
    index = model.FIT_CODES.index(code)
    duration = 3 * model.peaking_time(params, code)

    def excess(value):
        params.expansion[index] = value
        return model.response(params, code, LARGE_CHARGE, leakage, duration=duration)[1].max() - crest

    params.expansion[index] = optimize.brentq(excess, -50.0, 50.0, xtol=1e-4)


def rows_at(rows, leakage):
    """The rows of one leakage, without it."""
    chosen = [row[1:] for row in rows if math.isclose(row[0], leakage, rel_tol=1e-6)]
    if not chosen:
        raise ValueError(f"blocks.txt has no row at {leakage:g} A")
    return chosen


def fit(folder, corner, leakage, tag):
    """One parameter set from the block runs at one leakage (files KIND_CODE+TAG)."""
    blocks = folder / "blocks.txt"
    levels = rows_at(read_rows(blocks, "level", 4), leakage)
    slope, gate, rest = fit_level(leakage, *levels[0])
    events = {int(code): event for code, event in rows_at(read_rows(blocks, "event", 3), leakage)}
    detector = read_rows(folder / "detector.txt", "detector", 7)[0]
    input_base, input_small, input_large, small_base, small_held, large_base, large_held = detector
    detector_gain = (large_held - large_base - small_held + small_base) / (input_large - input_small)

    missing = [code for code in model.FIT_CODES if code not in events]
    if missing:
        raise ValueError(f"blocks.txt has no event at code {missing[0]} and {leakage:g} A")
    time, csa, sh, v1, out = read_response(folder / f"response_8+{tag}")
    step_gain, rise = fit_csa(time, csa, events[8])
    charge_gain = undo_rf_decay(step_gain, slope, leakage + gate)
    tau1, tau2, gains, offsets = [], [], [], []
    for code in model.FIT_CODES:
        time, csa, sh, v1, out = read_response(folder / f"response_{code}+{tag}")
        values = fit_shaper(time, csa, sh, v1, events[code], code)
        tau1.append(values[0])
        tau2.append(values[1])
        gains.append(values[2])
        before = events[code] - 0.1e-6
        crest = sh[time >= events[code]].max() - np.interp(before, time, sh)
        held = out[-1] - np.interp(before, time, out)
        offsets.append(detector_gain * crest - held)
    params = model.Params(
        corner=corner, charge_gain=charge_gain, rise=rise, rest=rest, slope=slope, gate_current=gate,
        codes=list(model.FIT_CODES), tau1=tau1, tau2=tau2, shaper_gain=gains, offset=offsets,
        detector_gain=detector_gain, detector_rest=large_base,
        expansion=[0.0] * len(model.FIT_CODES),
        shot=0.0, rf_flicker=0.0, flicker=0.0, white=0.0, shaper_flicker=0.0, output_flicker=0.0,
        leakage=leakage)
    large = {int(code): top - base for code, base, top in rows_at(read_rows(blocks, "large", 4), leakage)}
    for code in model.FIT_CODES:
        if code not in large:
            raise ValueError(f"blocks.txt has no large crest at code {code} and {leakage:g} A")
        fit_expansion(params, code, large[code], leakage)
    spectra = {code: read_noise(folder / f"noise_{code}+{tag}") for code in model.FIT_CODES}
    (params.shot, params.rf_flicker, params.flicker, params.white, params.shaper_flicker,
     params.output_flicker) = fit_noise(spectra, params, leakage)
    return params


# ---- comparison ----
def compare(params, folder):
    """Model against the transistor channel at each point, in %: held step, CSA step, shaper crest."""
    rows = read_rows(folder / "channel.txt", "held", 6)
    if len(rows) != len(COMPARE_CODES) * len(COMPARE_ELECTRONS):
        raise ValueError(f"channel.txt has {len(rows)} of {len(COMPARE_CODES) * len(COMPARE_ELECTRONS)} points")
    points = []
    for code, electrons, _, held, csa_step, sh_peak in rows:
        code = int(code)
        charge = electrons * model.ELECTRON
        _, sh = model.response(params, code, charge, FIT_LEAKAGE, duration=3 * model.peaking_time(params, code))
        crest = int(np.argmax(sh))
        predicted = model.detector(params, code, sh[crest])
        points.append({
            "code": code, "electrons": int(electrons),
            "held": 100 * (predicted - held) / held,
            "csa": 100 * (charge * params.charge_gain - csa_step) / csa_step,
            "shaper": 100 * (sh[crest] - sh_peak) / sh_peak,
        })
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="skip the transistor channel")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    kit.prepare_run_folder(folder)
    cell_file(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    compare_channel = not args.blocks_only and float(os.environ.get("SIGNOFF_COMPARE", "1")) != 0

    run_deck("detector", folder)
    run_deck("blocks", folder)
    fits = {}
    for name, leakage in model.LEAKAGES.items():
        fits[name] = fit(folder, corner, leakage, model.DECK_LEAKAGES[name])
        header = [f"Model parameters at the {corner} corner and {leakage:g} A of leakage, from the block",
                  "runs of the model bench. Generated by gourdpulse/model_bench.py (make model-params); do not edit."]
        model.write_params(fits[name], model.params_path(folder, corner, name), header)

    # the comparison with the transistors is at 10 pA, as every main-function row
    params = fits["10pa"]
    tau1, tau2, gain = params.shaping(8)
    print(f"tau_ratio = {tau2 / tau1:.4f}")
    print(f"peaking_8_us = {1e6 * model.peaking_time(params, 8):.4f}")
    print(f"shaper_gain_8 = {gain:.4f}")
    print(f"detector_gain = {params.detector_gain:.4f}")
    for name, leakage in model.LEAKAGES.items():
        print(f"rf_slope_{name}_mv = {1e3 * fits[name].slope:.3f}")
        print(f"gate_current_{name}_pa = {1e12 * fits[name].gate_current:.3f}")
        print(f"enc_8_{name} = {model.enc(fits[name], 8, leakage):.1f}")
    gain_8 = model.held_step(params, 8, 20000 * model.ELECTRON, FIT_LEAKAGE)
    print(f"gain_mv_fc = {gain_8 / (20000 * model.ELECTRON) * 1e-12:.4f}")

    if compare_channel:
        run_deck("channel", folder)
        points = compare(params, folder)
        for point in points:
            name = f"{point['code']}_{point['electrons']}"
            print(f"err_{name}_pct = {point['held']:.3f}")
            print(f"csa_err_{name}_pct = {point['csa']:.3f}")
            print(f"shaper_err_{name}_pct = {point['shaper']:.3f}")
        print(f"peak_err_pct = {max(abs(point['held']) for point in points):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
