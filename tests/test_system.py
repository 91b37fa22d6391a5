# ----------------------------------------------------------------------------
# test_system.py  figures of the system bench from the logic's record and the transient
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from gourdpulse import system

LSB = system.LSB_V


def log_text(baseline, test, after, height=None, start=8, new=6, unknown=0, first=1000, step=100):
    """A wrapper record: baseline words, one test word, then words at the new code."""
    lines = []
    time = first
    for word in baseline:
        lines.append(f"conv {time} {start} 0 {word}")
        time += step
    lines.append(f"conv {time} {start} 1 {test}")
    mean = sum(baseline) / len(baseline)
    quarter = height if height is not None else int(np.floor(4 * (test - mean)))
    lines.append(f"height {time + 50} {quarter}")
    for word in after:
        time += step
        lines.append(f"conv {time} {new} 0 {word}")
    for index in range(unknown):
        lines.append(f"unknown {time + index} 1x0000000000")
    return "\n".join(lines) + "\n"


# ---- record ----
def test_parse_log_reads_every_kind():
    record = system.parse_log("conv 46775 8 0 110\nheight 278825 -12\nunknown 5000 x0\n\n")
    assert record.conversions == [system.Conversion(46775.0, 8, 0, 110)]
    assert record.heights == [(278825.0, -12)]
    assert record.unknown == [(5000.0, "x0")]


@pytest.mark.parametrize("line", ["conv 1 2 3", "height 1 x", "noise 1 2", "conv 1 8 0 1.5"])
def test_parse_log_refuses_garbled_lines(line):
    with pytest.raises(ValueError, match="line 1"):
        system.parse_log(line)


# ---- figures of the logic ----
def test_logic_figures_of_a_clean_run():
    text = log_text([110] * 8 + [111] * 8, 207, [116, 113, 113, 113, 113, 113, 114, 114])
    figures = system.logic_figures(system.parse_log(text))
    assert figures["baseline_frames"] == 16
    assert figures["frames_read"] == 25
    assert figures["test_lsb"] == pytest.approx(96.5)             # 386 quarter LSB
    assert figures["test_ratio"] == pytest.approx(96.5 / 96.0)
    assert figures["test_lsb_words"] == pytest.approx(96.5)
    # settled: mean of the later half (113, 113, 114, 114)
    assert figures["settled_lsb"] == pytest.approx(113.5)
    assert figures["baseline_step_lsb"] == pytest.approx(2.5)
    assert figures["second_step_lsb"] == pytest.approx(-0.5)
    assert figures["unknown_outputs"] == 0
    assert (figures["start_code"], figures["new_code"]) == (8, 6)


def test_test_lsb_is_the_logics_register_not_the_words():
    text = log_text([100] * 16, 196, [100] * 6, height=200)
    figures = system.logic_figures(system.parse_log(text))
    assert figures["test_lsb"] == 50.0
    assert figures["test_lsb_words"] == 96.0


def test_readings_stop_at_a_second_test_frame():
    text = log_text([100] * 16, 196, [101, 100, 100, 100])
    text += "conv 999000 6 1 190\nconv 999100 4 0 500\n"
    figures = system.logic_figures(system.parse_log(text))
    assert figures["baseline_step_lsb"] == pytest.approx(1.0)
    assert figures["frames_read"] == 23


def test_unknown_outputs_are_counted():
    figures = system.logic_figures(system.parse_log(log_text([100] * 16, 196, [100] * 6, unknown=3)))
    assert figures["unknown_outputs"] == 3


@pytest.mark.parametrize("text, message", [
    ("conv 1000 8 0 100\n", "no test frame"),
    ("conv 1000 8 1 100\nheight 1 4\n", "before any baseline"),
    ("conv 1000 8 0 100\nconv 2000 8 1 196\n", "height was not recorded"),
    ("conv 1000 8 0 100\nconv 2000 8 1 196\nheight 1 4\nconv 3000 6 0 100\n", "at least 4"),
])
def test_logic_figures_refuse_a_short_or_broken_run(text, message):
    with pytest.raises(ValueError, match=message):
        system.logic_figures(system.parse_log(text))


def test_readings_after_the_test_must_be_at_a_new_code():
    text = log_text([100] * 16, 196, [100] * 6, new=8)
    with pytest.raises(ValueError, match="one new code"):
        system.logic_figures(system.parse_log(text))


# ---- transient ----
def test_edges_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert system.edges(time, signal, 0.6, rising=True) == pytest.approx([0.5])
    assert system.edges(time, signal, 0.6, rising=False) == pytest.approx([2.5])


def test_mean_over_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    assert system.mean_over(time, time, 0.0, 4.0) == pytest.approx(2.0)
    assert system.mean_over(time, time, 0.5, 1.5) == pytest.approx(1.0)
    step = np.array([0.0, 0.0, 1.0, 1.0])
    assert system.mean_over(time, step, 2.0, 4.0) == pytest.approx(1.0)


def test_read_waves_lowers_the_names(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(out) i(Vdd)\n 0 0.3 -1e-4\n 1e-9 0.31 -2e-4\n")
    waves = system.read_waves(path)
    assert sorted(waves) == ["i(vdd)", "time", "v(out)"]
    assert waves["v(out)"] == pytest.approx([0.3, 0.31])


def synthetic_waves(frames, held, csa, shaper, vdd=1.2, current=-500e-6):
    """Frames of 10 us: pd_rst high for the first 2 us, levels set at each release."""
    time, pd_rst, out, csa_out, sh_out = [], [], [], [], []
    for k in range(frames):
        start = 10e-6 * k
        for offset, level in ((0.0, vdd), (1.99e-6, vdd), (2.01e-6, 0.0), (9.98e-6, 0.0)):
            time.append(start + offset)
            pd_rst.append(level)
            out.append(held[k])
            csa_out.append(csa[k])
            sh_out.append(0.6 + shaper[k])
    time.append(10e-6 * frames)
    for column, last in ((pd_rst, vdd), (out, held[-1]), (csa_out, csa[-1]), (sh_out, 0.6 + shaper[-1])):
        column.append(last)
    count = len(time)
    return {"time": np.array(time), "v(pd_rst)": np.array(pd_rst), "v(out)": np.array(out),
            "v(csa_out)": np.array(csa_out), "v(sh_out)": np.array(sh_out),
            "v(xch.vref)": np.full(count, 0.6), "i(vdd)": np.full(count, current)}


def test_level_figures_split_the_step_by_block():
    # 4 baseline frames, the test frame, then 6 frames at the new code
    held = [0.29] * 4 + [0.365] + [0.293, 0.29, 0.29, 0.29, 0.29, 0.29]
    csa = [0.417] * 5 + [0.4169] + [0.417] * 5
    shaper = [-1.5e-3] * 5 + [-2.7e-3] + [-1.5e-3] * 5
    waves = synthetic_waves(len(held), held, csa, shaper)
    logic = {"baseline_frames": 4, "frames_read": len(held)}
    figures, probed = system.level_figures(waves, logic, 1.2)
    assert figures["csa_rest_v"] == pytest.approx(0.417)
    assert figures["shaper_rest_mv"] == pytest.approx(-1.5)
    assert figures["held_rest_v"] == pytest.approx(0.29)
    assert figures["supply_ua"] == pytest.approx(500.0)
    assert figures["step_csa_mv"] == pytest.approx(-0.1)
    assert figures["step_shaper_mv"] == pytest.approx(-1.2)
    assert figures["step_held_mv"] == pytest.approx(3.0)
    assert probed == pytest.approx(held)


def test_level_figures_need_a_release_for_every_conversion():
    waves = synthetic_waves(3, [0.3] * 3, [0.4] * 3, [0.0] * 3)
    with pytest.raises(ValueError, match="released frames"):
        system.level_figures(waves, {"baseline_frames": 1, "frames_read": 5}, 1.2)


def test_adc_errors_compare_words_with_out_before_the_edge():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    out = np.array([0.2 + 110.5 * LSB, 0.2 + 110.5 * LSB, 0.2 + 112.5 * LSB, 0.1, 1.3, 1.3])
    record = system.parse_log("conv 1000 8 0 110\nconv 2000 8 0 110\nconv 3000 8 0 0\nconv 4000 8 0 1023\n")
    assert system.adc_errors(record, time, out) == 1
    # out crossing a threshold inside the window may convert either way
    rising = np.array([0.0, 1e-6, 1.05e-6, 2e-6])
    levels = np.array([0.2 + 109.9 * LSB, 0.2 + 109.9 * LSB, 0.2 + 110.2 * LSB, 0.2 + 110.2 * LSB])
    for word in (109, 110):
        assert system.adc_errors(system.parse_log(f"conv 1060 8 0 {word}\n"), rising, levels) == 0
    assert system.adc_errors(system.parse_log("conv 1060 8 0 111\n"), rising, levels) == 1
    assert system.adc_errors(system.parse_log("conv 1500 8 0 109\n"), rising, levels) == 1


def test_main_prints_the_figures(tmp_path, capsys):
    baseline = [110] * 16
    after = [116, 113, 113, 113, 113, 113]
    # each word taken 30 ns before the end of its 10 us frame
    (tmp_path / "system_log.txt").write_text(log_text(baseline, 206, after, first=9970, step=10000))
    words = baseline + [206] + after
    held = [0.2 + (word + 0.5) * LSB for word in words]
    waves = synthetic_waves(len(words), held, [0.417] * len(words), [-1.5e-3] * len(words))
    names = ["time", "v(out)", "v(csa_out)", "v(sh_out)", "v(xch.vref)", "v(pd_rst)", "v(tp)", "i(Vdd)"]
    columns = [waves["time"], waves["v(out)"], waves["v(csa_out)"], waves["v(sh_out)"], waves["v(xch.vref)"],
               waves["v(pd_rst)"], np.zeros(len(waves["time"])), waves["i(vdd)"]]
    with open(tmp_path / "system_waves.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns))
    (tmp_path / "run.log").write_text("No. of Data Rows : 10233\n")
    assert system.main([str(tmp_path), "--vdd", "1.2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["test_ratio"]) == pytest.approx(1.0)
    assert float(printed["baseline_step_lsb"]) == pytest.approx(3.0)
    assert int(printed["frames_read"]) == 23
    assert int(printed["unknown_outputs"]) == 0
    assert int(printed["adc_errors"]) == 0
    assert int(printed["cosim_reversals"]) == 0


def test_cosim_reversals_are_counted():
    log = ("Instance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 0.000278874\nCosim  0.000278875\n"
           "No. of Data Rows : 10301\n")
    assert system.cosim_reversals(log) == 1
    assert system.cosim_reversals("No. of Data Rows : 10301\n") == 0


def test_main_fails_without_a_record(tmp_path, capsys):
    assert system.main([str(tmp_path)]) == 1
    assert "system:" in capsys.readouterr().err
