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
FIT_LEAKAGE = 10e-12
COMPARE_CODES = (1, 8, 63)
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
def fit_levels(rows):
    """Rf's exponent and the input gate current from the CSA at 10 and 100 pA.

    Each row is (leakage, csa_out, Rf current). The exponent is the rise of
    csa_out over the log of Rf's current between the two, and the gate
    current is what Rf carries beyond the leakage at the first.
    """
    (leak_1, level_1, rf_1), (leak_2, level_2, rf_2) = sorted(rows)
    if not (level_2 > level_1 and rf_2 > rf_1 > 0):
        raise ValueError(f"csa_out or Rf current does not rise with leakage: {rows}")
    slope = (level_2 - level_1) / math.log(rf_2 / rf_1)
    return slope, rf_1 - leak_1, level_1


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


def fit_shaper(time, csa, sh, v1, event, code):
    """tau1 from v1 following csa_out, then tau2 and gain from csa_out - v1 to sh_out.

    The gain is then set so that the fitted crest equals the measured one,
    because the held value depends on the crest alone.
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
    tau2, gain = result.x
    return tau1, tau2, gain * y.max() / smooth(result.x).max()


def fit_noise(path, params):
    """Noise densities from sh_out at code 8, relative error, 1 Hz to 300 kHz.

    The input-referred density is a + b f + c f^2 + d / (f |H|^2): shot,
    series 1/f and series white at the input, and the shaper's own 1/f at
    sh_out (d / f there), which the baseline stored at release mostly cancels.
    """
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError(f"{path}: expected frequency, inoise and onoise")
    frequency, density = table[:, 0], table[:, 1] ** 2
    window = (frequency >= 1) & (frequency <= 3e5)
    f, s = frequency[window], density[window]
    if f.size < 20:
        raise ValueError(f"{path}: too few noise points")
    gain = np.abs(model.transfer(params, 8, f, FIT_LEAKAGE)) ** 2
    rows = np.column_stack([1 / s, f / s, f ** 2 / s, 1 / (f * gain * s)])
    coefficients, _ = optimize.nnls(rows, np.ones_like(f))
    return coefficients


def fit_expansion(params, code, crest):
    """Gm2's rise with its input, from the shaper's crest at 50,000 electrons."""
    index = model.FIT_CODES.index(code)
    duration = 3 * model.peaking_time(params, code)

    def excess(value):
        params.expansion[index] = value
        return model.response(params, code, LARGE_CHARGE, FIT_LEAKAGE, duration=duration)[1].max() - crest

    params.expansion[index] = optimize.brentq(excess, -50.0, 50.0, xtol=1e-4)


def fit(folder, corner):
    levels = read_rows(folder / "blocks.txt", "level", 4)
    slope, gate, rest = fit_levels([tuple(row[:3]) for row in levels])
    events = {int(row[0]): row[1] for row in read_rows(folder / "blocks.txt", "event", 2)}
    detector = read_rows(folder / "detector.txt", "detector", 7)[0]
    input_base, input_small, input_large, small_base, small_held, large_base, large_held = detector
    detector_gain = (large_held - large_base - small_held + small_base) / (input_large - input_small)

    time, csa, sh, v1, out = read_response(folder / "response_8")
    charge_gain, rise = fit_csa(time, csa, events[8])
    tau1, tau2, gains, offsets = [], [], [], []
    for code in model.FIT_CODES:
        time, csa, sh, v1, out = read_response(folder / f"response_{code}")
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
        shot=0.0, flicker=0.0, white=0.0, output_flicker=0.0, leakage=FIT_LEAKAGE)
    for row in read_rows(folder / "blocks.txt", "large", 3):
        fit_expansion(params, int(row[0]), row[2] - row[1])
    params.shot, params.flicker, params.white, params.output_flicker = fit_noise(folder / "noise_input.txt", params)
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
    parser.add_argument("--params", help="write the fitted parameters here too")
    parser.add_argument("--blocks-only", action="store_true", help="skip the transistor channel")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    kit.prepare_run_folder(folder)
    cell_file(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    compare_channel = not args.blocks_only and float(os.environ.get("SIGNOFF_COMPARE", "1")) != 0

    run_deck("detector", folder)
    run_deck("blocks", folder)
    params = fit(folder, corner)
    header = [f"Model parameters at the {corner} corner, from the block runs of the model bench.",
              "Generated by gourdpulse/model_bench.py (make model-params); do not edit."]
    model.write_params(params, folder / f"params_{corner}.toml", header)
    if args.params:
        model.write_params(params, args.params, header)

    tau1, tau2, gain = params.shaping(8)
    print(f"tau_ratio = {tau2 / tau1:.4f}")
    print(f"peaking_8_us = {1e6 * model.peaking_time(params, 8):.4f}")
    print(f"shaper_gain_8 = {gain:.4f}")
    print(f"rf_slope_mv = {1e3 * params.slope:.3f}")
    print(f"gate_current_pa = {1e12 * params.gate_current:.3f}")
    print(f"detector_gain = {params.detector_gain:.4f}")
    print(f"enc_8 = {model.enc(params, 8, FIT_LEAKAGE):.1f}")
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
