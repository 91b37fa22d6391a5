# ----------------------------------------------------------------------------
# test_enc.py  ENC from noise spectra and charge response
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gourdpulse import enc

FREQUENCY = np.logspace(-1, 8, 181)


def spectrum_table(code, density):
    lines = [f"spectrum {code}", "Index   frequency       onoise_spectrum", "-" * 30]
    lines += [f"{index}\t{f:.6e}\t{d:.6e}\t" for index, (f, d) in enumerate(zip(FREQUENCY, density))]
    return lines


def detector_table(density):
    lines = ["Index   frequency       onoise_spectrum", "-" * 30]
    return lines + [f"{index}\t{f:.6e}\t{d:.6e}\t" for index, (f, d) in enumerate(zip(FREQUENCY, density))]


def write_bench(folder, densities, peaks, electrons=10000, track=None, sample=None, gain=5.0):
    quiet = FREQUENCY * 0 + 1e-15
    (folder / "enc_track.txt").write_text("\n".join(detector_table(quiet if track is None else track)) + "\n")
    (folder / "enc_sample.txt").write_text("\n".join(detector_table(quiet if sample is None else sample)) + "\n")
    spectra, totals = [], []
    for code, density in densities.items():
        spectra += spectrum_table(code, density)
        totals += [f"code {code}", "onoise_total = 1.0e-04",
                   "onoise_total_n.xch.xcsa.xm1.nsg13_lv_nmos = 8.0e-05",
                   "onoise_total_n.xch.xcsa.xm1.nsg13_lv_nmos_flicker = 6.0e-05",
                   "onoise_total_n.xch.xbias.xmr1.nsg13_lv_nmos = 6.0e-05"]
    (folder / "enc_spectrum.txt").write_text("\n".join(spectra) + "\n")
    (folder / "enc_noise.txt").write_text("\n".join(totals) + "\n")
    rows = [f"electrons {electrons}", f"detector_gain {gain}"]
    rows += [f"peak {code} {rise} {peaking}" for code, (rise, peaking) in peaks.items()]
    (folder / "enc_peak.txt").write_text("\n".join(rows) + "\n")


def band(low, high, density):
    return np.where((FREQUENCY >= low) & (FREQUENCY <= high), density, density * 1e-9)


def test_white_noise_counts_twice(tmp_path, capsys):
    # 100 nV/rtHz to 1 MHz gives 100 uV rms; sampled twice, far apart, sqrt(2) of it.
    # 10 mV for 10,000 electrons is 1 uV per electron.
    write_bench(tmp_path, {3: band(0.1, 1e6, 1e-7)}, {3: (10e-3, 10e-6)})
    assert enc.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("enc_e = ")[1].split()[0])
    assert value == pytest.approx(100 * math.sqrt(2), rel=0.02)
    assert "best_code = 3" in out
    # bias 0.6^2 of 0.8^2 + 0.6^2
    assert "bias_share_pct = 36.00" in out
    assert float(out.split("pd_share_pct = ")[1].split()[0]) < 0.01


def test_detector_noise_adds_once_per_sample(tmp_path, capsys):
    # shaper 141 uV as above; tracking 500 nV/rtHz at out over a gain of 5 and
    # 100 nV/rtHz stored at release each add 100 uV: 200 uV in all, half of it
    # the detector's
    white = band(0.1, 1e6, 1e-7)
    write_bench(tmp_path, {3: white}, {3: (10e-3, 10e-6)}, track=5 * white, sample=white, gain=5.0)
    assert enc.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("enc_e = ")[1].split()[0]) == pytest.approx(200, rel=0.02)
    assert float(out.split("pd_share_pct = ")[1].split()[0]) == pytest.approx(50, abs=1)


def test_detector_gain_refers_the_tracking_noise():
    white = np.column_stack([FREQUENCY, band(0.1, 1e6, 1e-6)])
    quiet = np.column_stack([FREQUENCY, FREQUENCY * 0])
    low = enc.detector_variance(enc.detector_spectra(white, quiet, 10.0), 1e-4)
    high = enc.detector_variance(enc.detector_spectra(white, quiet, 5.0), 1e-4)
    assert high == pytest.approx(4 * low, rel=1e-9)
    assert high == pytest.approx((1e-6 / 5) ** 2 * 1e6, rel=0.02)


def test_slow_detector_noise_cancels():
    slow = np.column_stack([FREQUENCY, band(0.1, 1.0, 1e-5)])
    assert enc.detector_variance([slow, slow], 1e-6) < 1e-16


def test_slow_noise_is_cancelled_by_the_stored_baseline():
    frequency = FREQUENCY
    density = band(0.1, 1.0, 1e-5)
    weighted = enc.held_variance(frequency, density, 1e-6)
    plain = float(np.sum((density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency)) / 2)
    assert weighted < 1e-6 * plain


def test_weight_follows_the_delay():
    # a narrow band at 1 kHz: full weight 4 when D is half a period, none when D is a period
    frequency = np.linspace(900.0, 1100.0, 2001)
    density = np.where(np.abs(frequency - 1000.0) < 1.0, 1e-6, 0.0)
    power = float(np.sum((density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency)) / 2)
    assert enc.held_variance(frequency, density, 0.5e-3) == pytest.approx(4 * power, rel=0.05)
    assert enc.held_variance(frequency, density, 1e-3) < 0.05 * power


def test_best_code_in_either_order():
    spectra = {1: np.column_stack([FREQUENCY, band(0.1, 1e6, 2e-7)]),
               2: np.column_stack([FREQUENCY, band(0.1, 1e6, 1e-7)])}
    peaks = {1: (1e-2, 1e-5), 2: (1e-2, 1e-5)}
    assert enc.best(enc.enc_by_code(spectra, peaks, 10000))[0] == 2
    spectra[1], spectra[2] = spectra[2], spectra[1]
    assert enc.best(enc.enc_by_code(spectra, peaks, 10000))[0] == 1


def test_gain_enters_inversely():
    spectra = {5: np.column_stack([FREQUENCY, band(0.1, 1e6, 1e-7)])}
    small = enc.enc_by_code(spectra, {5: (1e-2, 1e-5)}, 10000)[5]
    large = enc.enc_by_code(spectra, {5: (2e-2, 1e-5)}, 10000)[5]
    assert small == pytest.approx(2 * large, rel=1e-9)


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (1e-2, 1e-5), 2: (1e-2, 1e-5)})
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (-1e-2, 1e-5)})
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (1e-2, 1e-5)})
    (tmp_path / "enc_peak.txt").write_text("electrons 10000\npeak 1 0.01\n")
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (1e-2, 1e-5)})
    (tmp_path / "enc_spectrum.txt").write_text("spectrum 1\n0 1.0 1e-7\n")
    assert enc.main([str(tmp_path)]) == 1


def test_missing_and_garbled_detector_inputs_fail(tmp_path):
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (1e-2, 1e-5)})
    assert enc.main([str(tmp_path)]) == 0
    (tmp_path / "enc_sample.txt").unlink()
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (1e-2, 1e-5)})
    (tmp_path / "enc_track.txt").write_text("Index frequency onoise_spectrum\n")
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (1e-2, 1e-5)}, gain=-5.0)
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: band(0.1, 1e6, 1e-7)}, {1: (1e-2, 1e-5)})
    peak = (tmp_path / "enc_peak.txt").read_text().replace("detector_gain 5.0\n", "")
    (tmp_path / "enc_peak.txt").write_text(peak)
    assert enc.main([str(tmp_path)]) == 1


def test_best_code_needs_its_neighbours():
    assert enc.best({7: 700.0, 8: 650.0, 9: 660.0, 12: 690.0}) == (8, 650.0)
    assert enc.best({1: 500.0, 2: 520.0}) == (1, 500.0)
    with pytest.raises(ValueError, match="code 27"):
        enc.best({24: 700.0, 28: 600.0, 32: 650.0})
    with pytest.raises(ValueError, match="code 62"):
        enc.best({60: 700.0, 63: 600.0})
