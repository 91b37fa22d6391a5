# ----------------------------------------------------------------------------
# test_loop.py  phase margin from two-port and direct loop data
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gourdpulse import loop

FREQUENCY = np.logspace(0, 9, 901)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_unity(gain, first, second):
    # solve |T| = 1 on a fine grid
    f = np.logspace(0, 9, 2_000_001)
    magnitude = gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    return f[np.argmin(np.abs(magnitude - 1))]


def exact_margin(gain, first, second):
    unity = exact_unity(gain, first, second)
    return 180.0 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def write_direct(path, values):
    columns = [FREQUENCY, values.real, values.imag]
    np.savetxt(path, np.column_stack(columns))


def test_direct_margin_matches_two_pole_answer(tmp_path):
    write_direct(tmp_path / "loop_direct_a.txt", two_pole(1e4, 1e3, 2e6))
    (name, margin, unity, gain), = loop.analyse(tmp_path)
    assert margin == pytest.approx(exact_margin(1e4, 1e3, 2e6), abs=0.3)
    assert unity == pytest.approx(exact_unity(1e4, 1e3, 2e6), rel=0.01)
    assert gain is None


def test_worst_loop_is_reported_in_either_order(tmp_path, capsys):
    write_direct(tmp_path / "loop_direct_a.txt", two_pole(1e4, 1e3, 2e6))
    write_direct(tmp_path / "loop_direct_b.txt", two_pole(1e4, 1e3, 1e8))
    worst = min(row[1] for row in loop.analyse(tmp_path))
    assert worst == pytest.approx(exact_margin(1e4, 1e3, 2e6), abs=0.3)
    (tmp_path / "loop_direct_a.txt").rename(tmp_path / "loop_direct_c.txt")
    assert min(row[1] for row in loop.analyse(tmp_path)) == pytest.approx(worst)
    assert loop.main([str(tmp_path)]) == 0
    assert f"pm_deg = {worst:.2f}" in capsys.readouterr().out


def test_twoport_return_ratio_of_known_network(tmp_path):
    # a transconductance gm from a to b, fed back by Cf, loaded by C at each node
    s = 2j * np.pi * FREQUENCY
    gm, cf, cin, cout, gout = 1e-3, 0.5e-12, 50e-12, 2e-12, 1e-9
    y11 = s * (cin + cf)
    y12 = -s * cf
    y21 = gm - s * cf
    y22 = s * (cout + cf) + gout
    determinant = y11 * y22 - y12 * y21
    z11, z12, z21, z22 = y22 / determinant, -y12 / determinant, -y21 / determinant, y11 / determinant
    data = np.column_stack([FREQUENCY, z11.real, z11.imag, FREQUENCY, z21.real, z21.imag,
                            FREQUENCY, z12.real, z12.imag, FREQUENCY, z22.real, z22.imag])
    np.savetxt(tmp_path / "loop_twoport_csa.txt", data)
    expected = determinant / (y11 * y22 - y12 ** 2) - 1
    ratio, gain = loop.twoport_return_ratio(z11, z21, z12, z22)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert abs(gain[0]) == pytest.approx(gm / gout, rel=1e-3)
    (name, margin, unity, gain_db), = loop.analyse(tmp_path)
    assert gain_db == pytest.approx(20 * math.log10(gm / gout), abs=0.1)
    # one pole at the output and a feedforward zero: margin near 90 degrees, sign checked
    assert 80 < margin < 95


def test_inverted_loop_is_not_a_healthy_margin(tmp_path):
    write_direct(tmp_path / "loop_direct_a.txt", -two_pole(1e4, 1e3, 2e6))
    (name, margin, unity, gain), = loop.analyse(tmp_path)
    assert abs(margin - exact_margin(1e4, 1e3, 2e6)) > 90


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert loop.main([str(tmp_path)]) == 1
    (tmp_path / "loop_direct_a.txt").write_text("1 2\n3 4\n")
    assert loop.main([str(tmp_path)]) == 1
    write_direct(tmp_path / "loop_direct_a.txt", two_pole(0.5, 1e3, 2e6))
    assert loop.main([str(tmp_path)]) == 1
