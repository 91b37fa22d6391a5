# ----------------------------------------------------------------------------
# test_linearity.py  line fit of held step against charge
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from gourdpulse import linearity

ELECTRONS = [1000, 2000, 5000, 10000, 20000, 50000, 100000]


def rows(code, gain_mv_fc, bow=0.0):
    points = []
    for electrons in ELECTRONS:
        charge_fc = electrons * 1.602176634e-4
        share = electrons / ELECTRONS[-1]
        step_mv = gain_mv_fc * charge_fc * (1 - bow * share * (1 - share) * 4)
        points.append((code, electrons, step_mv / 1e3))
    return points


def test_straight_line_gives_gain_and_no_error():
    gains, nonlinearity, spread = linearity.analyse(rows(8, 15.0))
    assert gains[8] == pytest.approx(15.0, rel=1e-6)
    assert nonlinearity[8] == pytest.approx(0, abs=1e-6)
    assert spread == 0


def test_bow_is_reported_against_full_scale():
    # a 2% mid-scale sag, measured from the fitted line
    gains, nonlinearity, spread = linearity.analyse(rows(8, 15.0, bow=0.02))
    charge = np.array(ELECTRONS) * 1.602176634e-4
    share = np.array(ELECTRONS) / ELECTRONS[-1]
    step = 15.0 * charge * (1 - 0.08 * share * (1 - share))
    slope, offset = np.polyfit(charge, step, 1)
    expected = 100 * np.max(np.abs(step - slope * charge - offset)) / (slope * charge[-1] + offset)
    assert nonlinearity[8] == pytest.approx(expected, rel=1e-6)
    assert 0.5 < nonlinearity[8] < 2.0


def test_spread_in_either_order():
    gains, nonlinearity, spread = linearity.analyse(rows(2, 14.0) + rows(8, 15.0) + rows(32, 15.6))
    assert spread == pytest.approx(100 * 1.6 / 15.0, rel=1e-6)
    gains, nonlinearity, spread = linearity.analyse(rows(2, 15.6) + rows(8, 15.0) + rows(32, 14.0))
    assert spread == pytest.approx(100 * 1.6 / 15.0, rel=1e-6)


def test_worst_code_in_either_order():
    gains, nonlinearity, spread = linearity.analyse(rows(2, 15.0, bow=0.005) + rows(8, 15.0) + rows(32, 15.0, bow=0.01))
    assert max(nonlinearity, key=nonlinearity.get) == 32
    gains, nonlinearity, spread = linearity.analyse(rows(2, 15.0, bow=0.01) + rows(8, 15.0) + rows(32, 15.0, bow=0.005))
    assert max(nonlinearity, key=nonlinearity.get) == 2


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert linearity.main([str(tmp_path / "absent.txt")]) == 1
    (tmp_path / "linearity.txt").write_text("point 2 1000 0.001\npoint 2 2000\n")
    assert linearity.main([str(tmp_path / "linearity.txt")]) == 1
    with pytest.raises(ValueError):
        linearity.analyse(rows(2, 15.0))


def test_lowest_and_highest_gain_are_printed(tmp_path, capsys):
    path = tmp_path / "linearity.txt"
    points = rows(1, 13.0) + rows(8, 15.0) + rows(63, 16.5)
    path.write_text("".join(f"point {code} {electrons} {step}\n" for code, electrons, step in points))
    assert linearity.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "gain_min_mv_fc = 13.0000" in printed
    assert "gain_max_mv_fc = 16.5000" in printed
    assert "gain_mv_fc = 15.0000" in printed
    assert "gain_63_mv_fc = 16.5000" in printed


def test_steps_without_code_63_fail(tmp_path):
    path = tmp_path / "linearity.txt"
    points = rows(1, 13.0) + rows(8, 15.0)
    path.write_text("".join(f"point {code} {electrons} {step}\n" for code, electrons, step in points))
    assert linearity.main([str(path)]) == 1
