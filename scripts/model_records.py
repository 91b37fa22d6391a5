#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py  long sweeps of the behavioural model
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gourdpulse import model  # noqa: E402
from gourdpulse.search import CORNERS  # noqa: E402

LEAKAGES = (("10pa", "10 pA"), ("1na", "1 nA"))
ELECTRONS = np.array([1000, 2000, 5000, 10000, 20000, 50000, 100000])
FULL_SCALE = 0.240
LIGHT_DECAY = 1e-6


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def linearity(params, code):
    """Worst deviation from the fitted line over 1,000 to 100,000 electrons, % of full scale, and the slope."""
    held = np.array([model.held_step(params, code, electrons * model.ELECTRON, 10e-12) for electrons in ELECTRONS])
    charge = ELECTRONS * model.ELECTRON
    slope, intercept = np.polyfit(charge, held, 1)
    return 100 * np.max(np.abs(held - (slope * charge + intercept))) / FULL_SCALE, slope * 1e-12


def crest_time(params, code):
    time, sh = model.response(params, code, 1000 * model.ELECTRON, 10e-12)
    return time[int(np.argmax(sh))]


def sweep(fits):
    """Every figure of the records from the fits of one corner, each leakage's ENC on its own fit."""
    params = fits["10pa"]
    codes = list(model.CODES)
    result = {"codes": codes}
    for key, name in LEAKAGES:
        result[f"enc {name}"] = [model.enc(fits[key], code, model.LEAKAGES[key]) for code in codes]
    result["peaking"] = [1e6 * crest_time(params, code) for code in codes]
    charge = 20000 * model.ELECTRON
    result["gain"] = [model.held_step(params, code, charge, 10e-12) / charge * 1e-12 for code in codes]
    result["light"] = [model.held_step(params, code, charge, 10e-12, decay=LIGHT_DECAY) / charge * 1e-12
                       for code in codes]
    result["linearity"] = [linearity(params, code) for code in codes]
    return result


def plots(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (_, name) in zip(axes, LEAKAGES):
        for corner, result in results.items():
            axis.plot(result["codes"], result[f"enc {name}"], label=corner)
        axis.set_xscale("log")
        axis.set_xlabel("code")
        axis.set_title(f"ENC, {name} (model)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("electrons rms")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(folder / "enc_code.png", dpi=90)

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, result in results.items():
        axes[0].plot(result["codes"], result["peaking"], label=corner)
        axes[1].plot(result["codes"], result["gain"], label=corner)
    tt = results.get("tt")
    if tt:
        axes[1].plot(tt["codes"], tt["light"], "k--", label="tt, CsI(Tl) 1 us")
    axes[0].set_xscale("log")
    axes[0].set_yscale("log")
    axes[0].set_ylabel("peaking time (us)")
    axes[1].set_xscale("log")
    axes[1].set_ylabel("charge gain (mV/fC)")
    for axis in axes:
        axis.set_xlabel("code")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_title("Peaking time (model)")
    axes[1].set_title("Charge gain at 20,000 e- (model)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "peaking_gain_code.png", dpi=90)

    if tt:
        params = model.load_params(model.params_path(ROOT / "gourdpulse", "tt", "10pa"))
        figure, axis = plt.subplots(figsize=(4.2, 3.2))
        for code in (1, 8, 63):
            held = [1e3 * model.held_step(params, code, electrons * model.ELECTRON, 10e-12) for electrons in ELECTRONS]
            axis.plot(ELECTRONS / 1000, held, "o-", label=f"code {code}")
        axis.set_xlabel("charge (1,000 e-)")
        axis.set_ylabel("held step (mV)")
        axis.set_title("Held step, tt (model)")
        axis.grid(True, alpha=0.3)
        axis.legend()
        figure.tight_layout()
        figure.savefig(folder / "held_charge.png", dpi=90)
    plt.close("all")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/model_records.rst")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args()

    results = {}
    for corner in CORNERS:
        results[corner] = sweep({key: model.load_params(model.params_path(ROOT / "gourdpulse", corner, key))
                                 for key, _ in LEAKAGES})

    lines = ["Model records", "=============", "",
             "Generated by scripts/model_records.py (make model-records) from the model's parameter",
             "files gourdpulse/params_CORNER_LEAKAGE.toml, which make model-params fits from the block",
             "runs of the model bench at 10 pA and at 1 nA. Every figure here comes from the model, at",
             "10 pA unless stated, and each leakage's figures from the fit at that leakage.", "",
             "1 ENC against code", "------------------", "",
             "The least ENC of the held step for an event at release, and its code, are given below for",
             "each corner and leakage. The channel's own ENC row is judged on the schematic by the enc",
             "bench, which takes the longest wait of a frame and adds the detector's noise, so it reads",
             "higher.", ""]
    rows = []
    for corner, result in results.items():
        for _, name in LEAKAGES:
            values = result[f"enc {name}"]
            best = int(np.argmin(values))
            rows.append([corner, name, f"{values[best]:.0f}", result["codes"][best],
                         f"{values[0]:.0f}", f"{values[7]:.0f}", f"{values[-1]:.0f}"])
    lines += table(["corner", "leakage", "least ENC (e-)", "at code", "code 1", "code 8", "code 63"], rows)

    lines += ["2 Linearity at every code", "-------------------------", "",
              "The worst deviation of the held step from its fitted line over 1,000 to 100,000 electrons",
              "at every code is given below, with the codes where it is worst and the spread of the slope.", ""]
    rows = []
    for corner, result in results.items():
        inl = [value[0] for value in result["linearity"]]
        slopes = [value[1] for value in result["linearity"]]
        worst = int(np.argmax(inl))
        rows.append([corner, f"{inl[worst]:.2f}", result["codes"][worst], f"{min(slopes):.2f}", f"{max(slopes):.2f}"])
    lines += table(["corner", "worst INL (% FS)", "at code", "slope min (mV/fC)", "slope max (mV/fC)"], rows)

    lines += ["3 CsI(Tl) light pulse", "---------------------", "",
              "The charge gain for the bench's 50 ns pulse and for a light pulse decaying in 1 us is given",
              "below at typical conditions.", ""]
    tt = results["tt"]
    rows = [[code, f"{tt['gain'][code - 1]:.2f}", f"{tt['light'][code - 1]:.2f}",
             f"{100 * (tt['light'][code - 1] / tt['gain'][code - 1] - 1):.1f}"] for code in (1, 2, 8, 16, 32, 63)]
    lines += table(["code", "50 ns (mV/fC)", "1 us decay (mV/fC)", "change (%)"], rows)

    Path(args.out).write_text("\n".join(lines))
    plots(results, Path(args.plots))
    return 0


if __name__ == "__main__":
    sys.exit(main())
