# ----------------------------------------------------------------------------
# test_dnl.py  DAC linearity from a code sweep
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from gourdpulse import dnl

LSB = 0.5e-6


def write_sweep(path, current):
    lines = ["Index   current", "-" * 20]
    lines += [f"{code}\t{value:.6e}\t" for code, value in enumerate(current)]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_transfer_has_no_error(tmp_path):
    write_sweep(tmp_path / "dac_codes.txt", LSB * np.arange(64) + 1e-10)
    worst_dnl, worst_inl, lsb = dnl.linearity(dnl.read_sweep(tmp_path / "dac_codes.txt"))
    assert worst_dnl == pytest.approx(0, abs=1e-5)
    assert worst_inl == pytest.approx(0, abs=1e-5)
    assert lsb == pytest.approx(LSB, rel=1e-5)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_major_carry_error_either_sign(error):
    current = LSB * np.arange(64.0)
    current[32:] += error * LSB
    worst_dnl, worst_inl, lsb = dnl.linearity(current)
    # the end-point LSB absorbs part of the step
    step_lsb = 1 + error
    lsb_scale = (63 + error) / 63
    assert worst_dnl == pytest.approx(abs(step_lsb / lsb_scale - 1), rel=0.01)
    assert worst_dnl > 0.25


def test_worst_code_found_in_either_order():
    current = LSB * np.arange(64.0)
    current[10:] += 0.2 * LSB
    current[50:] -= 0.4 * LSB
    first = dnl.linearity(current)[0]
    flipped = LSB * np.arange(64.0)
    flipped[10:] -= 0.4 * LSB
    flipped[50:] += 0.2 * LSB
    assert dnl.linearity(flipped)[0] == pytest.approx(first, rel=0.02)
    assert first > 0.35


def test_missing_and_garbled_sweeps_fail(tmp_path, capsys):
    write_sweep(tmp_path / "dac_codes.txt", LSB * np.arange(40))
    assert dnl.main([str(tmp_path / "dac_codes.txt")]) == 1
    assert dnl.main([str(tmp_path / "absent.txt")]) == 1
    (tmp_path / "garbled.txt").write_text("0 x\n")
    assert dnl.main([str(tmp_path / "garbled.txt")]) == 1
    with pytest.raises(ValueError):
        dnl.linearity(-LSB * np.arange(64.0))
