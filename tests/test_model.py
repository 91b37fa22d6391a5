# ----------------------------------------------------------------------------
# test_model.py  behavioural model and its fits
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import signal

from gourdpulse import model, model_bench


def ideal(tau1=4e-6, tau2=4e-6, gain=4.0):
    """A channel with no Rf discharge and a fast CSA, at the fitted codes."""
    count = len(model.FIT_CODES)
    return model.Params(
        corner="test", charge_gain=2e12, rise=1e-9, rest=0.4, slope=1.0, gate_current=0.0,
        codes=list(model.FIT_CODES), tau1=[tau1] * count, tau2=[tau2] * count, shaper_gain=[gain] * count,
        offset=[0.0] * count, expansion=[0.0] * count,
        detector_gain=5.0, detector_rest=0.3, shot=1e-28, rf_flicker=1e-25, flicker=1e-32, white=1e-37,
        shaper_flicker=1e-10, output_flicker=1e-12, leakage=10e-12)


# ---- pulse response ----
def test_equal_time_constants_peak_at_tau_with_gain_over_e():
    params = ideal()
    charge = 20000 * model.ELECTRON
    time, sh = model.response(params, 8, charge, 0.0, duration=30e-6)
    step = charge * params.charge_gain
    assert sh.max() == pytest.approx(4.0 * step / math.e, rel=2e-3)
    assert time[np.argmax(sh)] == pytest.approx(4e-6, rel=0.02)


def test_held_step_is_detector_gain_times_crest():
    params = ideal()
    charge = 20000 * model.ELECTRON
    held = model.held_step(params, 8, charge, 0.0)
    assert held == pytest.approx(5.0 * 4.0 * charge * 2e12 / math.e, rel=2e-3)


def test_leakage_through_rf_lowers_the_peak():
    params = ideal()
    params.slope = 0.03
    charge = 20000 * model.ELECTRON
    _, slow = model.response(params, 8, charge, 1e-9, duration=30e-6)
    _, dark = model.response(params, 8, charge, 0.0, duration=30e-6)
    assert slow.max() < 0.95 * dark.max()


def test_light_pulse_loses_against_a_short_pulse():
    params = ideal(tau1=0.8e-6, tau2=0.8e-6)
    charge = 20000 * model.ELECTRON
    short = model.held_step(params, 63, charge, 0.0)
    light = model.held_step(params, 63, charge, 0.0, decay=1e-6)
    assert 0.5 < light / short < 0.9


def test_shaping_interpolates_between_fitted_codes():
    params = ideal()
    params.tau1 = [50e-6, 20e-6, 6e-6, 0.8e-6]
    tau1, _, _ = params.shaping(8)
    assert tau1 == pytest.approx(6e-6)
    assert params.shaping(4)[0] == pytest.approx(math.exp(np.interp(math.log(4), np.log([1, 3, 8, 63]),
                                                                     np.log([50e-6, 20e-6, 6e-6, 0.8e-6]))))


# ---- noise and ADC ----
def test_enc_grows_with_white_noise_by_its_root():
    params = ideal()
    low = model.enc(params, 8, 10e-12)
    params.shot *= 4
    params.rf_flicker *= 4
    params.flicker *= 4
    params.white *= 4
    params.shaper_flicker *= 4
    params.output_flicker *= 4
    assert model.enc(params, 8, 10e-12) == pytest.approx(2 * low, rel=1e-3)


def test_adc_ends_and_step():
    assert model.adc(0.1) == 0
    assert model.adc(1.2) == 1023
    assert model.adc(0.2 + 100.5 * 0.8 / 1024) == 100


def test_frames_are_seeded_and_test_frames_carry_the_test_charge():
    params = ideal()
    first = model.Channel(params, 10e-12, seed=5)
    second = model.Channel(params, 10e-12, seed=5)
    readings = [first.frame(8, False) for _ in range(10)]
    assert readings == [second.frame(8, False) for _ in range(10)]
    height = first.frame(8, True) - np.mean(readings)
    expected = 5.0 * 4.0 * model.TEST_CHARGE * 2e12 / math.e
    assert height == pytest.approx(expected, rel=0.05)
    with pytest.raises(ValueError):
        first.frame(0, False)


# ---- parameter file ----
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.toml"
    model.write_params(ideal(), path, ["test"])
    assert model.load_params(path).shaping(8) == ideal().shaping(8)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.load_params(tmp_path / "none.toml")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.toml"
    path.write_text("[csa\ncharge_gain = 1\n")
    with pytest.raises(ValueError):
        model.load_params(path)


def test_parameter_file_without_a_key_fails(tmp_path):
    path = tmp_path / "params.toml"
    model.write_params(ideal(), path, ["test"])
    path.write_text(path.read_text().replace("slope", "sloop"))
    with pytest.raises(ValueError):
        model.load_params(path)


# ---- fits ----
def test_level_gives_exponent_and_gate_current():
    slope, gate, rest = model_bench.fit_level(1e-9, 0.52, 1.02e-9, 1.02e-9 / 0.0333)
    assert slope == pytest.approx(0.0333)
    assert gate == pytest.approx(20e-12)
    assert rest == pytest.approx(0.52)


def test_level_with_rf_short_of_the_leakage_fails():
    with pytest.raises(ValueError):
        model_bench.fit_level(1e-9, 0.52, 0.9e-9, 3e-8)


def test_rf_decay_is_undone_from_the_step():
    slope, standing, charge_gain = 0.033, 1.02e-9, 2e12
    tau_f = slope / (charge_gain * standing)
    step_gain = charge_gain * math.exp(-model_bench.CSA_READ / tau_f)
    assert model_bench.undo_rf_decay(step_gain, slope, standing) == pytest.approx(charge_gain, rel=1e-6)


def test_csa_step_and_rise():
    time = np.linspace(0, 5e-6, 50001)
    event = 1e-6
    step = model_bench.FIT_CHARGE * 2e12
    csa = 0.4 + step * np.where(time > event, -np.expm1(-(time - event) / 50e-9), 0.0)
    charge_gain, rise = model_bench.fit_csa(time, csa, event)
    assert charge_gain == pytest.approx(2e12, rel=1e-3)
    assert rise == pytest.approx(50e-9, rel=0.02)


def shaper_pulse(stage):
    """A step of 1 mV at csa_out through a CR stage of 6 us and the given RC stage, at code 8."""
    event = 20e-6
    time = np.linspace(0, event + 100e-6 / 8, 20001)
    csa = 0.4 + 1e-3 * (time > event)
    v1 = 0.4 + signal.lsim(signal.lti([1.0], [6e-6, 1.0]), csa - 0.4, time)[1]
    sh = 0.6 + signal.lsim(stage, (csa - 0.4) - (v1 - 0.4), time)[1]
    return time, csa, sh, v1, event


def test_shaper_fit_recovers_unequal_time_constants():
    time, csa, sh, v1, event = shaper_pulse(signal.lti([3.0], [4e-6, 1.0]))
    tau1, tau2, gain = model_bench.fit_shaper(time, csa, sh, v1, event, 8)
    assert tau1 == pytest.approx(6e-6, rel=0.01)
    assert tau2 == pytest.approx(4e-6, rel=0.01)
    assert gain == pytest.approx(3.0, rel=0.01)


def test_shaper_fit_puts_the_crest_where_it_is_measured():
    # a third pole that the two-pole fit does not hold: the fit keeps the crest time
    time, csa, sh, v1, event = shaper_pulse(signal.lti([3.0], np.polymul([4e-6, 1.0], [1e-6, 1.0])))
    tau1, tau2, gain = model_bench.fit_shaper(time, csa, sh, v1, event, 8)
    window = time >= event
    fitted = signal.lsim(signal.lti([gain], [tau2, 1.0]), (csa - 0.4) - (v1 - 0.4), time)[1]
    assert time[np.argmax(fitted)] == pytest.approx(time[np.argmax(sh)], abs=2 * (time[1] - time[0]))
    assert fitted[window].max() == pytest.approx((sh - 0.6)[window].max(), rel=2e-3)


def test_expansion_fit_recovers_its_value():
    params = ideal()
    params.expansion = [0.0, 0.0, 8.0, 0.0]
    crest = model.response(params, 8, model_bench.LARGE_CHARGE, model_bench.FIT_LEAKAGE,
                           duration=3 * model.peaking_time(params, 8))[1].max()
    params.expansion = [0.0, 0.0, 0.0, 0.0]
    model_bench.fit_expansion(params, 8, crest, model_bench.FIT_LEAKAGE)
    assert params.expansion[2] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("leakage", [10e-12, 1e-9])
def test_noise_fit_recovers_its_terms(leakage):
    params = ideal()
    params.slope, params.gate_current, params.leakage = 0.033, 20e-12, leakage
    frequency = np.logspace(0, 7, 71)
    spectra = {}
    for code in model.FIT_CODES:
        # the deck's leakage source is silent: its own shot noise is the model's to add
        silent = 2 * model.ELECTRON * leakage * np.abs(model.transfer(params, code, frequency, leakage)) ** 2
        spectra[code] = frequency, model.output_noise(params, code, frequency, leakage) - silent
    fitted = model_bench.fit_noise(spectra, params, leakage)
    expected = [params.shot, params.rf_flicker, params.flicker, params.white, params.shaper_flicker,
                params.output_flicker]
    assert fitted == pytest.approx(expected, rel=0.02)


def test_short_noise_file_fails(tmp_path):
    path = tmp_path / "noise_8+1e-11"
    np.savetxt(path, np.ones((5, 3)), header="f i o")
    with pytest.raises(ValueError):
        model_bench.read_noise(path)


def test_garbled_response_fails(tmp_path):
    path = tmp_path / "response_8"
    path.write_text("time csa_out\n0 0.4\n1e-6 0.41\n")
    with pytest.raises(ValueError):
        model_bench.read_response(path)


def test_worst_error_is_the_largest_in_either_order(tmp_path):
    params = ideal()
    rows = []
    for code in (1, 8, 63):
        for electrons in (1000, 20000, 100000):
            charge = electrons * model.ELECTRON
            _, sh = model.response(params, code, charge, 10e-12, duration=3 * model.peaking_time(params, code))
            held = model.detector(params, code, sh.max())
            rows.append([code, electrons, 0.3, held, charge * params.charge_gain, sh.max()])
    for scale, position in ((1.04, 0), (0.97, 8)):
        changed = [list(row) for row in rows]
        changed[position][3] /= scale
        path = tmp_path / "channel.txt"
        path.write_text("".join("held " + " ".join(f"{value:.9e}" for value in row) + "\n" for row in changed))
        points = model_bench.compare(params, tmp_path)
        worst = max(points, key=lambda point: abs(point["held"]))
        assert worst["held"] == pytest.approx(100 * (scale - 1), rel=0.01)
        assert (worst["code"], worst["electrons"]) == tuple(int(value) for value in changed[position][:2])


def test_channel_file_short_of_points_fails(tmp_path):
    (tmp_path / "channel.txt").write_text("held 8 1000 0.3 0.002 0.0003 0.0004\n")
    with pytest.raises(ValueError):
        model_bench.compare(ideal(), tmp_path)
