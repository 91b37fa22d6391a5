# ----------------------------------------------------------------------------
# system.py  figures of the system bench: the channel run by its own logic
# ----------------------------------------------------------------------------
"""Reads what gp_logic took in benches/system.sp and prints the bench's figures.

The headline figures come from the wrapper's record (system_log.txt): the
ADC words the logic took, its test height register and any unknown output.
The levels by block come from the transient (system_waves.txt, written by
`wrdata` with one time column), so that a dead block cannot pass.
"""
import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ADC_LOW = 0.2
ADC_HIGH = 1.0
ADC_BITS = 10
LSB_V = (ADC_HIGH - ADC_LOW) / 2 ** ADC_BITS
TEST_CHARGE = 5e-15                 # C, the logic's test charge
NOMINAL_GAIN = 15.0e12              # V/C, 15.0 mV/fC
TEST_LSB = TEST_CHARGE * NOMINAL_GAIN / LSB_V    # 96 LSB
PD_THRESHOLD = 0.5                  # of vdd, for the pd_rst edges
CONVERSION_LEAD = 0.2e-6            # s, out is read this long before pd_rst rises
SAMPLE_WINDOW = 0.1e-6              # s, before the edge that takes a word


@dataclass
class Conversion:
    time_ns: float
    code: int
    mode: int
    word: int


@dataclass
class Record:
    conversions: list = field(default_factory=list)
    heights: list = field(default_factory=list)     # (time_ns, quarter LSB)
    unknown: list = field(default_factory=list)     # (time_ns, bits)


def parse_log(text):
    """The wrapper's lines: conv TIME CODE MODE WORD, height TIME H, unknown TIME BITS."""
    record = Record()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "conv" and len(words) == 5:
                record.conversions.append(Conversion(float(words[1]), int(words[2]), int(words[3]),
                                                     int(words[4])))
            elif words[0] == "height" and len(words) == 3:
                record.heights.append((float(words[1]), int(words[2])))
            elif words[0] == "unknown" and len(words) == 3:
                record.unknown.append((float(words[1]), words[2]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"line {number}: garbled record '{line.strip()}'") from None
    return record


def logic_figures(record):
    """Figures of what the logic read: one estimate at the start code, then frames at the next.

    The settled baseline at the new code is the mean of the later half of
    its readings; the step is the first reading less that mean.
    """
    conversions = record.conversions
    tests = [index for index, conversion in enumerate(conversions) if conversion.mode == 1]
    if not tests:
        raise ValueError("the logic took no test frame")
    test = tests[0]
    if test == 0:
        raise ValueError("the test frame came before any baseline frame")
    baseline = [conversion.word for conversion in conversions[:test]]
    if len({conversion.code for conversion in conversions[:test + 1]}) != 1:
        raise ValueError("the code moved within the first estimate")
    if not record.heights:
        raise ValueError("the logic's test height was not recorded")
    height = record.heights[0][1] / 4.0
    after = conversions[test + 1:]
    if len(tests) > 1:
        after = conversions[test + 1:tests[1]]
    if len(after) < 4:
        raise ValueError(f"{len(after)} readings after the code change, need at least 4")
    if len({conversion.code for conversion in after}) != 1 or after[0].code == conversions[test].code:
        raise ValueError("the readings after the test frame are not all at one new code")
    words = np.array([conversion.word for conversion in after], dtype=float)
    settled = float(np.mean(words[len(words) // 2:]))
    return {
        "test_lsb": height,
        "test_ratio": height / TEST_LSB,
        "test_lsb_words": conversions[test].word - float(np.mean(baseline)),
        "baseline_frames": len(baseline),
        "start_code": conversions[0].code,
        "new_code": after[0].code,
        "baseline_lsb": float(np.mean(baseline)),
        "settled_lsb": settled,
        "baseline_step_lsb": words[0] - settled,
        "second_step_lsb": words[1] - settled,
        "frames_read": len(conversions),
        "unknown_outputs": len(record.unknown),
    }


# ---- transient ----
def read_waves(path):
    """`wrdata` with wr_singlescale and wr_vecnames: a header, then time and the vectors."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def edges(time, signal, level, rising):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in found:
        if bool(above[index + 1]) != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        times.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return np.array(times)


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal from start to stop."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def level_figures(waves, logic, vdd):
    """Levels by block at each frame's release, the supply current and the ADC's check.

    Frames are counted by the falls of pd_rst; frame k of the run is the
    conversion k of the record. The rest levels and the supply are taken
    over the baseline frames of the first estimate.
    """
    time = waves["time"]
    pd_rst = waves["v(pd_rst)"]
    falls = edges(time, pd_rst, PD_THRESHOLD * vdd, rising=False)
    rises = edges(time, pd_rst, PD_THRESHOLD * vdd, rising=True)
    rises = rises[rises > falls[0]] if len(falls) else rises
    frames = min(len(falls), len(rises))
    if frames < logic["frames_read"]:
        raise ValueError(f"{frames} released frames in the transient for {logic['frames_read']} conversions")
    csa = np.interp(falls, time, waves["v(csa_out)"])
    shaper = np.interp(falls, time, waves["v(sh_out)"]) - np.interp(falls, time, waves["v(xch.vref)"])
    held = np.interp(rises[:frames] - CONVERSION_LEAD, time, waves["v(out)"])
    base = logic["baseline_frames"]
    first = base + 1                      # first frame at the new code
    later = np.arange(first, logic["frames_read"])
    later = later[len(later) // 2:]
    figures = {
        "csa_rest_v": float(csa[base - 1]),
        "shaper_rest_mv": 1e3 * float(shaper[base - 1]),
        "held_rest_v": float(held[base - 1]),
        "supply_ua": -1e6 * mean_over(time, waves["i(vdd)"], falls[1], falls[base - 1]),
        "step_csa_mv": 1e3 * float(csa[first] - np.mean(csa[later])),
        "step_shaper_mv": 1e3 * float(shaper[first] - np.mean(shaper[later])),
        "step_held_mv": 1e3 * float(held[first] - np.mean(held[later])),
    }
    return figures, held[:logic["frames_read"]]


def adc_errors(record, time, out):
    """Conversions whose word is not the conversion of out in the window before the logic took it.

    The wrapper latches the quantiser half a cycle before the edge that
    takes the word, and d_cosim sees the quantiser at the last accepted
    time step, up to one step limit earlier, so any level of out in the
    SAMPLE_WINDOW before that edge is a right answer.
    """
    errors = 0
    for conversion in record.conversions:
        stop = conversion.time_ns * 1e-9
        start = stop - SAMPLE_WINDOW
        inside = (time > start) & (time < stop)
        levels = np.interp(np.concatenate(([start], time[inside], [stop])), time, out)
        words = np.clip(np.floor((levels - ADC_LOW) / LSB_V), 0, 2 ** ADC_BITS - 1)
        if not words.min() <= conversion.word <= words.max():
            errors += 1
    return errors


REVERSAL = "XSPICE time is behind vtime"


def cosim_reversals(text):
    """d_cosim's reports of an accepted step before the logic's time, in ngspice's log."""
    return text.count(REVERSAL)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the system bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        record = parse_log((folder / "system_log.txt").read_text())
        logic = logic_figures(record)
        waves = read_waves(folder / "system_waves.txt")
        levels, _ = level_figures(waves, logic, args.vdd)
        errors = adc_errors(record, waves["time"], waves["v(out)"])
        reversals = cosim_reversals((folder / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    print(f"# first estimate at code {logic['start_code']}: {logic['baseline_frames']} baseline frames, "
          f"then code {logic['new_code']}")
    for name in ("test_lsb", "test_ratio", "test_lsb_words", "baseline_lsb", "settled_lsb",
                 "baseline_step_lsb", "second_step_lsb"):
        print(f"{name} = {logic[name]:.4f}")
    print(f"frames_read = {logic['frames_read']}")
    print(f"unknown_outputs = {logic['unknown_outputs']}")
    for name, value in levels.items():
        print(f"{name} = {value:.5g}")
    print(f"adc_errors = {errors}")
    print(f"cosim_reversals = {reversals}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
