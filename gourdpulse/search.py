# ----------------------------------------------------------------------------
# search.py  cases, records and figures of the search bench
# ----------------------------------------------------------------------------
import json
import math
import re
import tomllib
from pathlib import Path
from xml.etree import ElementTree

from gourdpulse.model import LEAKAGES

START_CODES = (1, 8, 32, 63)
REST_SHIFTS = (-0.04, -0.02, 0.0, 0.02, 0.04)
STEP_LIMIT = 200

# ---- counts of gp_logic ----
# The product's defaults in rtl/gp_logic.sv, and the search bench's, which
# shortens every frame, wait and reset tenfold.
CLOCK_S = 100e-9
PRODUCT_COUNTS = {"FRAME_UNITS": 1000, "SETTLE_UNITS": 4000, "RESET_CYCLES": 16}
COMPRESSION = 10
BENCH_COUNTS = {name: -(-value // COMPRESSION) for name, value in PRODUCT_COUNTS.items()}
SETTLE_PEAKING_TIMES = 5
PEAKING_TABLE = Path(__file__).resolve().parent / "peaking.toml"
CORNERS = ("tt", "slow", "fast", "slow_cold", "fast_hot")
PEAKING_LINE = re.compile(r"^\* code (\d+) peaking (\S+)\s*$", re.MULTILINE)


# ---- cases ----
def cases(seeds):
    """Every leakage with seeds 1..N; start codes and rest shifts rotate with the seed."""
    table = []
    for name, leakage in LEAKAGES.items():
        for seed in range(1, seeds + 1):
            table.append({
                "name": f"{name}_{seed}",
                "leakage_name": name,
                "leakage": leakage,
                "seed": seed,
                "start": START_CODES[seed % len(START_CODES)],
                "rest_shift": REST_SHIFTS[seed % len(REST_SHIFTS)],
            })
    return table


def excess_pct(encs, code):
    """ENC at code above the least over all codes, in percent; encs[0] is code 1."""
    if len(encs) != 63 or not all(math.isfinite(value) and value > 0 for value in encs):
        raise ValueError("ENC table must hold 63 positive values")
    if not 1 <= code <= 63:
        raise ValueError(f"code {code} outside 1 to 63")
    return 100.0 * (encs[code - 1] / min(encs) - 1.0)


# ---- wait after a code change ----
def wait_cycles(code, counts):
    """Clock cycles from a code change to the release of the first frame.

    The timer adds the code every cycle until it reaches SETTLE_UNITS, and
    the detector reset of RESET_CYCLES follows before the release.
    """
    if not 1 <= code <= 63:
        raise ValueError(f"code {code} outside 1 to 63")
    return -(-counts["SETTLE_UNITS"] // code) + counts["RESET_CYCLES"]


def read_peaking_log(text):
    """Peaking time of every code, in seconds, from the peaking bench's log."""
    found = {int(code): float(value) for code, value in PEAKING_LINE.findall(text)}
    missing = [code for code in range(1, 64) if code not in found]
    if missing:
        raise ValueError(f"no peaking time for codes {missing[:5]}{' ...' if len(missing) > 5 else ''}")
    if not all(math.isfinite(value) and 0 < value < 1e-3 for value in found.values()):
        raise ValueError("a peaking time is not a positive time under 1 ms")
    return [found[code] for code in range(1, 64)]


def load_peaking(path=PEAKING_TABLE):
    """Peaking time of every code at each corner, in seconds; every sign-off corner must be there."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no peaking table")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: garbled peaking table ({error})") from None
    result = {}
    for corner in CORNERS:
        values = table.get(corner, {}).get("peaking_us")
        if not isinstance(values, list) or len(values) != 63 or not all(
                isinstance(value, (int, float)) and 0 < value < 1000 for value in values):
            raise ValueError(f"{path}: [{corner}] needs peaking_us for the 63 codes")
        result[corner] = [value * 1e-6 for value in values]
    return result


def longest_peaking(table):
    """Longest peaking time of every code over the corners, in seconds."""
    return [max(values[index] for values in table.values()) for index in range(63)]


def wait_margins(counts, peaking, compression=1):
    """Wait after a change over SETTLE_PEAKING_TIMES peaking times, for every code.

    The counts may be shortened by a compression factor, and the peaking
    times are then shortened alike.
    """
    return [wait_cycles(code, counts) * CLOCK_S / (SETTLE_PEAKING_TIMES * peaking[code - 1] / compression)
            for code in range(1, 64)]


# ---- results of the simulator ----
def read_results(path):
    """Number of tests and of failed tests in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no results file, the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: garbled results file ({error})") from None
    suites = root.findall("testsuite")
    if not suites:
        raise ValueError(f"{path}: results file holds no test suite")
    tests = failed = 0
    for suite in suites:
        cases_run = suite.findall("testcase")
        tests += len(cases_run)
        failed += sum(1 for case in cases_run if case.find("failure") is not None or case.find("error") is not None)
    if tests == 0:
        raise ValueError(f"{path}: results file holds no test")
    return tests, failed


def read_records(path, names):
    """One JSON record per case, keyed by name; every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no record file")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            records[record["name"]] = record
            for key in ("leakage_name", "steps", "settled", "code", "excess_pct", "schematic_excess_pct", "failures"):
                record[key]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise ValueError(f"{path}:{number}: garbled record") from None
    missing = [name for name in names if name not in records]
    if missing:
        raise ValueError(f"{path}: no record for {', '.join(missing)}")
    return [records[name] for name in names]


# ---- figures ----
def figures(records):
    """Worst steps and ENC excess of each leakage over its seeds, and the failed checks.

    The excess is judged on the model's own ENC; the excess of the same
    settled codes on the schematic's ENC table is printed beside it.
    """
    result = {}
    for name in LEAKAGES:
        chosen = [record for record in records if record["leakage_name"] == name]
        if not chosen:
            raise ValueError(f"no record at {name}")
        result[f"steps_{name}"] = max(record["steps"] if record["settled"] else STEP_LIMIT + 1
                                      for record in chosen)
        result[f"enc_excess_{name}_pct"] = max(record["excess_pct"] for record in chosen)
        result[f"schematic_excess_{name}_pct"] = max(record["schematic_excess_pct"] for record in chosen)
    result["failures"] = sum(record["failures"] + (0 if record["settled"] else 1) for record in records)
    return result
