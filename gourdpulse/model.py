# ----------------------------------------------------------------------------
# model.py  behavioural model of the readout channel
# ----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19
TEST_CHARGE = 5e-15                 # 50 fF times the 100 mV of vtp
NOMINAL_GAIN = 15.0e12              # V/C at the held output
ADC_BITS = 10
ADC_LOW = 0.2
ADC_HIGH = 1.0
CODES = range(1, 64)
FIT_CODES = (1, 3, 8, 63)
# The leakages of the search. The block runs are made at each, and the model
# fits one parameter set at each: params_CORNER_NAME.toml.
LEAKAGES = {"10pa": 10e-12, "1na": 1e-9}
# The same leakages as the benches' foreach loops write them in file names
DECK_LEAKAGES = {"10pa": "1e-11", "1na": "1e-9"}

SECTIONS = {
    "csa": ("charge_gain", "rise", "rest", "slope", "gate_current"),
    "shaper": ("codes", "tau1", "tau2", "gain", "expansion", "offset"),
    "detector": ("gain", "rest"),
    "noise": ("shot", "rf_flicker", "flicker", "white", "shaper_flicker", "output_flicker", "leakage"),
}


# ---- parameters ----
@dataclass
class Params:
    corner: str
    charge_gain: float      # CSA step per charge, V/C
    rise: float             # CSA rise time constant, s
    rest: float             # csa_out at the fitting leakage, V
    slope: float            # Rf exponent n UT, V
    gate_current: float     # input device gate current through Rf, A
    codes: list             # codes of the shaper fits
    tau1: list              # CR time constant C1 / Gm1, s
    tau2: list              # RC time constant C2 / Gm3, s
    shaper_gain: list       # Gm2 / Gm3
    expansion: list         # rise of Gm2 with its input, 1/V
    offset: list            # held step lost to the detector's settling after release, V
    detector_gain: float
    detector_rest: float    # held output after release, V
    shot: float             # input current noise, A^2/Hz, leakage's own shot noise removed
    rf_flicker: float       # A^2, 1/f noise of Rf's current at the input
    flicker: float          # A^2/Hz^2, series 1/f referred to the input current
    white: float            # A^2/Hz^3, series white referred to the input current
    shaper_flicker: float   # V^2, 1/f noise of the transconductors at the shaper input, at code 1
    output_flicker: float   # V^2, 1/f noise of the shaper at sh_out
    leakage: float          # leakage of the fit, A

    def shaping(self, code):
        """tau1, tau2 and gain at any code, interpolated in log(code) between the fitted codes."""
        x = np.log(np.asarray(self.codes, dtype=float))
        at = math.log(code)
        tau1 = math.exp(np.interp(at, x, np.log(self.tau1)))
        tau2 = math.exp(np.interp(at, x, np.log(self.tau2)))
        gain = float(np.interp(at, x, self.shaper_gain))
        return tau1, tau2, gain

    def shaper_expansion(self, code):
        return float(np.interp(math.log(code), np.log(np.asarray(self.codes, dtype=float)), self.expansion))

    def release_offset(self, code):
        return float(np.interp(math.log(code), np.log(np.asarray(self.codes, dtype=float)), self.offset))


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no model parameter file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: garbled parameter file ({error})") from None
    for section, keys in SECTIONS.items():
        for key in keys:
            if key not in table.get(section, {}):
                raise ValueError(f"{path}: [{section}] has no '{key}'")
    csa, shaper, detector, noise = (table[name] for name in SECTIONS)
    if len({len(shaper[key]) for key in SECTIONS["shaper"]}) != 1:
        raise ValueError(f"{path}: [shaper] lists differ in length")
    return Params(
        corner=table.get("corner", "unknown"),
        charge_gain=csa["charge_gain"], rise=csa["rise"], rest=csa["rest"],
        slope=csa["slope"], gate_current=csa["gate_current"],
        codes=list(shaper["codes"]), tau1=list(shaper["tau1"]), tau2=list(shaper["tau2"]),
        shaper_gain=list(shaper["gain"]), expansion=list(shaper["expansion"]), offset=list(shaper["offset"]),
        detector_gain=detector["gain"], detector_rest=detector["rest"],
        shot=noise["shot"], rf_flicker=noise["rf_flicker"], flicker=noise["flicker"], white=noise["white"],
        shaper_flicker=noise["shaper_flicker"], output_flicker=noise["output_flicker"], leakage=noise["leakage"],
    )


def params_path(folder, corner, name):
    """The parameter file fitted at one corner and at the leakage of that name."""
    if name not in LEAKAGES:
        raise ValueError(f"no fit at a leakage named {name}")
    return Path(folder) / f"params_{corner}_{name}.toml"


def write_params(params, path, header):
    """The parameter file, with a header naming its generator."""
    lines = [f"# {line}" for line in header]
    lines += [f'corner = "{params.corner}"', "", "[csa]"]
    lines += [f"{key:<14} = {getattr(params, key):.6e}" for key in SECTIONS["csa"]]
    lines += ["", "[shaper]", f"codes          = {list(params.codes)}"]
    for key, values in (("tau1", params.tau1), ("tau2", params.tau2), ("gain", params.shaper_gain),
                        ("expansion", params.expansion), ("offset", params.offset)):
        lines.append(f"{key:<14} = [{', '.join(f'{value:.6e}' for value in values)}]")
    lines += ["", "[detector]",
              f"gain           = {params.detector_gain:.6e}",
              f"rest           = {params.detector_rest:.6e}",
              "", "[noise]"]
    lines += [f"{key:<14} = {getattr(params, key):.6e}" for key in SECTIONS["noise"]]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- pulse response ----
def peaking_time(params, code):
    tau1, tau2, _ = params.shaping(code)
    return math.log(tau1 / tau2) * tau1 * tau2 / (tau1 - tau2) if abs(tau1 - tau2) > 1e-3 * tau1 else tau1


def delivered(time, charge, pulse, decay):
    """Charge delivered by time t: a 50 ns square pulse, or an exponential light pulse."""
    if decay:
        return charge * -np.expm1(-time / decay)
    return charge * np.clip(time / pulse, 0.0, 1.0)


def response(params, code, charge, leakage, duration=None, pulse=50e-9, decay=None, steps=6000):
    """sh_out above its baseline after a charge that starts at t = 0.

    The CSA integrates the input current on Cf (charge_gain = 1/Cf), and Rf
    returns it with its exponential I-V around the standing current of the
    leakage and the input gate current:  Cf dx/dt = i_in - I0 (exp(v/s) - 1).
    csa_out follows x with the CSA's rise time. The CR stage is a follower
    integrator (v1 follows csa_out with tau1), and the RC stage gives
    gain (d + expansion d^2) through tau2, d = csa_out - v1.
    """
    tau1, tau2, gain = params.shaping(code)
    expansion = params.shaper_expansion(code)
    standing = leakage + params.gate_current
    if duration is None:
        duration = 6 * peaking_time(params, code)
    dt = min(duration / steps, tau2 / 100, params.rise / 4)
    time = np.arange(0.0, duration + dt, dt)
    current = np.diff(delivered(time, charge, pulse, decay), append=charge) / dt
    follow_rise = -math.expm1(-dt / params.rise)
    follow_1 = -math.expm1(-dt / tau1)
    follow_2 = -math.expm1(-dt / tau2)
    x = csa = v1 = out = 0.0
    sh = np.empty_like(time)
    for index, i_in in enumerate(current):
        rf = standing * math.expm1(min(csa / params.slope, 50.0))
        x += dt * params.charge_gain * (i_in - rf)
        csa += follow_rise * (x - csa)
        v1 += follow_1 * (csa - v1)
        difference = csa - v1
        out += follow_2 * (gain * difference * (1 + expansion * difference) - out)
        sh[index] = out
    return time, sh


def detector(params, code, excursion):
    """Held output step for a crest of sh_out above its baseline.

    After release the held output creeps up a little while the loop sits at
    its auto-zeroed threshold, and the shaper settles from the release; the
    step read against the level just before an event loses that offset.
    """
    return params.detector_gain * excursion - params.release_offset(code)


def held_step(params, code, charge, leakage, **pulse):
    """Held output step for a charge at this code."""
    _, sh = response(params, code, charge, leakage, duration=3 * peaking_time(params, code), **pulse)
    return detector(params, code, float(sh.max()))


# ---- noise ----
def input_noise(params, frequency, leakage):
    """Input current noise density, A^2/Hz.

    The fitted white term holds Rf's shot noise at the fitting leakage; Rf
    carries any change of leakage, and the leakage brings its own shot
    noise. Rf's 1/f noise grows with the square of its current.
    """
    shot = params.shot + 2 * ELECTRON * (leakage - params.leakage) + 2 * ELECTRON * leakage
    rf_scale = ((leakage + params.gate_current) / (params.leakage + params.gate_current)) ** 2
    return (max(shot, 0.0) + params.rf_flicker * rf_scale / frequency
            + params.flicker * frequency + params.white * frequency ** 2)


def csa_transfer(params, frequency, leakage):
    """Input current to csa_out, V/A, linearised at rest: Cf with Rf's pole."""
    tau_f = params.slope / (params.charge_gain * (leakage + params.gate_current))
    s = 2j * math.pi * frequency
    return params.charge_gain * tau_f / (1 + s * tau_f) / (1 + s * params.rise)


def shaper_transfer(params, code, frequency):
    """csa_out to sh_out: the CR stage, then the RC stage with its gain."""
    tau1, tau2, gain = params.shaping(code)
    s = 2j * math.pi * frequency
    return gain * (s * tau1 / (1 + s * tau1)) / (1 + s * tau2)


def transfer(params, code, frequency, leakage):
    """Input current to sh_out, V/A, linearised at rest."""
    return csa_transfer(params, frequency, leakage) * shaper_transfer(params, code, frequency)


def output_noise(params, code, frequency, leakage):
    """sh_out noise density, V^2/Hz: the input noise through the channel and the shaper's own 1/f."""
    through = input_noise(params, frequency, leakage) * np.abs(transfer(params, code, frequency, leakage)) ** 2
    shaper = params.shaper_flicker / (code * frequency) * np.abs(shaper_transfer(params, code, frequency)) ** 2
    return through + shaper + params.output_flicker / frequency


def enc(params, code, leakage):
    """ENC in electrons of the held step for an event at release.

    The held step is the crest less the baseline stored at release, a time D
    earlier, which weights the output spectrum with 4 sin^2(pi f D). D is the
    crest time at this leakage, which Rf's pole shortens at 1 nA. Longer
    waits from release pass more slow noise; the channel's enc bench takes the
    longest wait of a frame instead.
    """
    time, sh = response(params, code, 1000 * ELECTRON, leakage)
    crest = int(np.argmax(sh))
    frequency = np.logspace(-2, 8, 4000)
    weight = 4 * np.sin(math.pi * frequency * time[crest]) ** 2
    sigma = math.sqrt(np.trapezoid(output_noise(params, code, frequency, leakage) * weight, frequency))
    return sigma / (sh[crest] / 1000)


# ---- ADC ----
def adc(volts):
    """10-bit conversion of 0.2 to 1.0 V, clipped."""
    step = (ADC_HIGH - ADC_LOW) / 2 ** ADC_BITS
    return int(min(max(math.floor((volts - ADC_LOW) / step), 0), 2 ** ADC_BITS - 1))


# ---- channel with noise records ----
class Channel:
    """Held output frame by frame, from a seeded noise record at each code.

    A frame lasts two peaking times from release. The detector holds the
    largest excursion of sh_out above its value at release, times its gain,
    on top of its rest level; a test frame adds the response to the 5 fC test
    charge raised just after release.
    """

    POINTS = 32                         # samples in a frame
    CHUNK = 2048                        # frames made at once

    def __init__(self, params, leakage, rest_shift=0.0, seed=1):
        self.params = params
        self.leakage = leakage
        self.rest = params.detector_rest + rest_shift
        self.rng = np.random.default_rng(seed)
        self.records = {}
        self.tests = {}
        self.encs = {}

    def enc(self, code):
        if code not in self.encs:
            self.encs[code] = enc(self.params, code, self.leakage)
        return self.encs[code]

    def adc(self, volts):
        return adc(volts)

    def _test_wave(self, code):
        if code not in self.tests:
            frame = 2 * peaking_time(self.params, code)
            time, sh = response(self.params, code, TEST_CHARGE, self.leakage, duration=frame)
            grid = np.linspace(0.0, frame, self.POINTS, endpoint=False)
            self.tests[code] = np.interp(grid, time, sh)
        return self.tests[code]

    def _noise_frames(self, code):
        """CHUNK consecutive frames of sh_out noise, POINTS samples each."""
        frame = 2 * peaking_time(self.params, code)
        count = self.CHUNK * self.POINTS
        dt = frame / self.POINTS
        frequency = np.fft.rfftfreq(count, dt)
        frequency[0] = frequency[1]
        density = output_noise(self.params, code, frequency, self.leakage)
        amplitude = np.sqrt(density * count / (4 * dt))
        spectrum = amplitude * (self.rng.standard_normal(frequency.size)
                                + 1j * self.rng.standard_normal(frequency.size))
        spectrum[0] = 0.0
        record = np.fft.irfft(spectrum, count)
        return record.reshape(self.CHUNK, self.POINTS)

    def frame(self, code, test):
        if not 1 <= code <= 63:
            raise ValueError(f"code {code} outside 1 to 63")
        frames, used = self.records.get(code, (None, self.CHUNK))
        if used == self.CHUNK:
            frames, used = self._noise_frames(code), 0
        self.records[code] = (frames, used + 1)
        noise = frames[used]
        excursion = noise - noise[0]
        if test:
            excursion = excursion + self._test_wave(code)
        # the release offset is the same in every frame, so it is left out
        return self.rest + self.params.detector_gain * max(float(excursion.max()), 0.0)
