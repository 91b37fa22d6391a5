# ----------------------------------------------------------------------------
# test_enc.py  ENC from noise totals and charge response
# ----------------------------------------------------------------------------
import math

import pytest

from gourdpulse import enc


def write_bench(folder, noise, peaks, electrons=10000, extra=""):
    lines = []
    for code, total in noise.items():
        lines.append(f"code {code}")
        lines.append(f"onoise_total = {total:.6e}")
        lines.append(f"onoise_total_n.xch.xcsa.xm1.nsg13_lv_nmos = {total * 0.8:.6e}")
        lines.append(f"onoise_total_n.xch.xcsa.xm1.nsg13_lv_nmos_flicker = {total * 0.6:.6e}")
        lines.append(f"onoise_total_n.xch.xbias.xmr1.nsg13_lv_nmos = {total * 0.6:.6e}")
    (folder / "enc_noise.txt").write_text("\n".join(lines) + "\n" + extra)
    rows = [f"electrons {electrons}"] + [f"peak {code} {rise}" for code, rise in peaks.items()]
    (folder / "enc_peak.txt").write_text("\n".join(rows) + "\n")


def test_known_enc_and_bias_share(tmp_path, capsys):
    # 100 uV rms over 10 mV for 10,000 electrons is 100 e-, sqrt(2) for the stored baseline
    write_bench(tmp_path, {1: 100e-6, 2: 300e-6}, {1: 10e-3, 2: 10e-3})
    assert enc.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"enc_e = {100 * math.sqrt(2):.1f}" in out
    assert "best_code = 1" in out
    # bias 0.6^2 of 0.8^2 + 0.6^2
    assert "bias_share_pct = 36.00" in out


def test_best_code_in_either_order(tmp_path):
    table = enc.enc_by_code({1: {"onoise_total": 2e-4}, 2: {"onoise_total": 1e-4}},
                            {1: 1e-2, 2: 1e-2}, 10000)
    assert enc.best(table)[0] == 2
    table = enc.enc_by_code({1: {"onoise_total": 1e-4}, 2: {"onoise_total": 2e-4}},
                            {1: 1e-2, 2: 1e-2}, 10000)
    assert enc.best(table)[0] == 1


def test_gain_enters_inversely(tmp_path):
    table = enc.enc_by_code({5: {"onoise_total": 1e-4}}, {5: 2e-2}, 10000)
    assert table[5] == pytest.approx(50 * math.sqrt(2))


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: 1e-4}, {1: 1e-2, 2: 1e-2})
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: 1e-4}, {1: -1e-2})
    assert enc.main([str(tmp_path)]) == 1
    write_bench(tmp_path, {1: 1e-4}, {1: 1e-2})
    (tmp_path / "enc_peak.txt").write_text("electrons 10000\npeak 1\n")
    assert enc.main([str(tmp_path)]) == 1
