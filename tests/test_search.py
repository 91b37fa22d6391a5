# ----------------------------------------------------------------------------
# test_search.py  cases, records and figures of the logic benches
# ----------------------------------------------------------------------------
import importlib.util
import json
import re
from pathlib import Path

import pytest

from gourdpulse import search

RESET_RUNNER = Path(__file__).resolve().parent / "logic_reset" / "run.py"


def reset_runner():
    spec = importlib.util.spec_from_file_location("reset_run", RESET_RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def results_xml(path, outcomes):
    cases = []
    for index, outcome in enumerate(outcomes):
        body = {"pass": "", "fail": "<failure message='x'/>", "error": "<error message='x'/>"}[outcome]
        cases.append(f"<testcase name='case_{index}' classname='bench'>{body}</testcase>")
    path.write_text(f"<testsuites><testsuite name='all' package='bench'>{''.join(cases)}</testsuite></testsuites>")


def record(name, leakage_name, steps, settled=True, excess=1.0, failures=0, code=5, schematic=2.0):
    return {"name": name, "leakage_name": leakage_name, "steps": steps, "settled": settled,
            "code": code, "excess_pct": excess, "schematic_excess_pct": schematic, "failures": failures}


# ---- cases ----
def test_cases_cover_starts_and_shift_rest():
    table = search.cases(20)
    assert len(table) == 40
    for name in search.LEAKAGES:
        chosen = [case for case in table if case["leakage_name"] == name]
        assert {case["start"] for case in chosen} == {1, 8, 32, 63}
        shifts = [case["rest_shift"] for case in chosen]
        assert all(abs(later - earlier) >= 0.02 - 1e-12 for earlier, later in zip(shifts, shifts[1:]))


def test_excess_against_least_code():
    encs = [1000.0] * 63
    encs[9] = 800.0
    assert search.excess_pct(encs, 10) == pytest.approx(0.0)
    assert search.excess_pct(encs, 1) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        search.excess_pct(encs, 0)
    with pytest.raises(ValueError):
        search.excess_pct(encs[:62], 5)


# ---- results file ----
def test_results_counts_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    results_xml(path, ["pass", "fail", "pass", "error"])
    assert search.read_results(path) == (4, 2)


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no results file"):
        search.read_results(tmp_path / "results.xml")


def test_results_garbled_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite><testcase name='a'")
    with pytest.raises(ValueError, match="garbled"):
        search.read_results(path)


def test_results_without_tests_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites></testsuites>")
    with pytest.raises(ValueError):
        search.read_results(path)


# ---- records ----
def test_records_in_the_order_asked(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text("\n".join(json.dumps(record(name, "10pa", 3)) for name in ("b", "a")) + "\n")
    assert [entry["name"] for entry in search.read_records(path, ["a", "b"])] == ["a", "b"]


def test_records_missing_case_fails(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps(record("a", "10pa", 3)) + "\n")
    with pytest.raises(ValueError, match="no record for b"):
        search.read_records(path, ["a", "b"])


def test_records_garbled_line_fails(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps(record("a", "10pa", 3)) + "\n{\"name\": \"b\", \"steps\n")
    with pytest.raises(ValueError, match="garbled"):
        search.read_records(path, ["a"])


def test_records_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no record file"):
        search.read_records(tmp_path / "records.jsonl", ["a"])


# ---- figures ----
@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_seed(order):
    records = [record("a", "10pa", 12, excess=4.0), record("b", "10pa", 40, excess=1.0, schematic=6.0),
               record("c", "1na", 7, excess=0.5, schematic=0.5), record("d", "1na", 3, excess=2.5, failures=2)][::order]
    result = search.figures(records)
    assert result["steps_10pa"] == 40
    assert result["enc_excess_10pa_pct"] == 4.0
    assert result["schematic_excess_10pa_pct"] == 6.0
    assert result["steps_1na"] == 7
    assert result["enc_excess_1na_pct"] == 2.5
    assert result["schematic_excess_1na_pct"] == 2.0
    assert result["failures"] == 2


def test_unsettled_seed_counts_past_the_limit():
    records = [record("a", "10pa", 150, settled=False), record("b", "1na", 20)]
    result = search.figures(records)
    assert result["steps_10pa"] == search.STEP_LIMIT + 1
    assert result["failures"] == 1


def test_figures_need_both_leakages():
    with pytest.raises(ValueError):
        search.figures([record("a", "10pa", 10)])


# ---- reset test output ----
def test_reset_count_read():
    assert reset_runner().unknown_outputs("VCD info\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n"])
def test_reset_count_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        reset_runner().unknown_outputs(text)


# ---- wait after a code change ----
def peaking_log(values):
    return "".join(f"* code {code} peaking {value:.5E}\n" for code, value in enumerate(values, 1))


def test_wait_counts_units_then_reset():
    counts = {"FRAME_UNITS": 1000, "SETTLE_UNITS": 4000, "RESET_CYCLES": 16}
    assert search.wait_cycles(1, counts) == 4016
    assert search.wait_cycles(63, counts) == 64 + 16
    with pytest.raises(ValueError):
        search.wait_cycles(0, counts)


def test_peaking_log_read_in_code_order():
    values = [50e-6 / code for code in range(1, 64)]
    lines = peaking_log(values).splitlines()
    text = "other line\n" + "\n".join(lines[::-1]) + "\n"
    assert search.read_peaking_log(text) == pytest.approx(values, rel=1e-5)


@pytest.mark.parametrize("text", ["", peaking_log([1e-6] * 62), peaking_log([1e-6] * 62 + [-1e-6]),
                                  peaking_log([1e-6] * 62 + [2.0])])
def test_peaking_log_missing_or_wrong_fails(text):
    with pytest.raises(ValueError):
        search.read_peaking_log(text)


def test_longest_peaking_over_corners():
    table = {"tt": [2e-6] * 63, "slow": [1e-6] * 63}
    table["slow"][10] = 3e-6
    longest = search.longest_peaking(table)
    assert longest[10] == 3e-6 and longest[0] == 2e-6


def test_margin_against_five_peaking_times():
    counts = {"FRAME_UNITS": 1000, "SETTLE_UNITS": 4000, "RESET_CYCLES": 16}
    peaking = [1e-6] * 63
    margins = search.wait_margins(counts, peaking)
    assert margins[62] == pytest.approx(80 * 100e-9 / 5e-6)
    assert margins[0] == pytest.approx(4016 * 100e-9 / 5e-6)
    shortened = search.wait_margins(search.BENCH_COUNTS, peaking, compression=10)
    assert shortened[62] == pytest.approx((7 + 2) * 100e-9 / 0.5e-6)


def test_peaking_table_missing_or_short_fails(tmp_path):
    with pytest.raises(ValueError, match="no peaking table"):
        search.load_peaking(tmp_path / "absent.toml")
    path = tmp_path / "peaking.toml"
    path.write_text("[tt]\npeaking_us = [1.0, 2.0]\n")
    with pytest.raises(ValueError):
        search.load_peaking(path)


def test_product_wait_covers_five_peaking_times():
    longest = search.longest_peaking(search.load_peaking())
    assert min(search.wait_margins(search.PRODUCT_COUNTS, longest)) >= 1.0
    assert min(search.wait_margins(search.BENCH_COUNTS, longest, search.COMPRESSION)) >= 1.0


def test_product_counts_are_the_rtl_defaults():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "gp_logic.sv").read_text()
    for name, value in search.PRODUCT_COUNTS.items():
        assert re.search(rf"parameter int {name}\s*=\s*{value},", text), name
