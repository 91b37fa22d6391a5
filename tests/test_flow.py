# ----------------------------------------------------------------------------
# test_flow.py  figures of the logic flow
# ----------------------------------------------------------------------------
import json

import pytest

from gourdpulse import flow


def write_corner(path, setup, hold, end=True):
    lines = []
    for name, groups in (("setup", setup), ("hold", hold)):
        lines += [f"section {name}", "Group                                   Slack",
                  "-" * 45]
        lines += [f"{group:<32}{value:>13.3f}" for group, value in groups.items()]
        lines.append("")
    if end:
        lines.append("section end")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_route(path, metrics):
    path.write_text(json.dumps(metrics))
    return path


def test_route_count_read(tmp_path):
    route = write_route(tmp_path / "route.json", {"detailedroute__route__drc_errors__iter:0": 173,
                                                  "detailedroute__route__drc_errors": 3})
    assert flow.route_violations(route) == 3


def test_worst_of_setup_and_hold_over_corners(tmp_path):
    slow = write_corner(tmp_path / "slow.log", {"asynchronous": 78.481, "clk": 77.870},
                        {"asynchronous": 19.960, "clk": 0.435})
    fast = write_corner(tmp_path / "fast.log", {"clk": 79.151}, {"clk": -0.177})
    assert flow.worst_slack([slow, fast]) == pytest.approx(-0.177)
    assert flow.worst_slack([fast, slow]) == pytest.approx(-0.177)


def test_worst_found_in_a_setup_group(tmp_path):
    slow = write_corner(tmp_path / "slow.log", {"asynchronous": -2.5, "clk": 77.870}, {"clk": 0.435})
    fast = write_corner(tmp_path / "fast.log", {"clk": 79.151}, {"clk": 0.177})
    assert flow.worst_slack([fast, slow]) == pytest.approx(-2.5)


def test_figures_printed(tmp_path, capsys):
    route = write_route(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    slow = write_corner(tmp_path / "slow.log", {"clk": 77.870}, {"clk": 0.435})
    fast = write_corner(tmp_path / "fast.log", {"clk": 79.151}, {"clk": 0.177})
    assert flow.main([str(route), str(slow), str(fast)]) == 0
    assert capsys.readouterr().out.splitlines() == ["violations = 0", "worst_slack_ns = 0.177"]


def test_missing_and_garbled_reports_fail(tmp_path):
    good = write_corner(tmp_path / "good.log", {"clk": 77.870}, {"clk": 0.435})
    route = write_route(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    no_key = write_route(tmp_path / "no_key.json", {"detailedroute__route__drc_errors__iter:0": 0})
    text_count = write_route(tmp_path / "text.json", {"detailedroute__route__drc_errors": "0"})
    (tmp_path / "broken.json").write_text("{")
    cut = write_corner(tmp_path / "cut.log", {"clk": 77.870}, {"clk": 0.435}, end=False)
    no_clock = write_corner(tmp_path / "no_clock.log", {"asynchronous": 78.4}, {"asynchronous": 19.9})
    empty = write_corner(tmp_path / "empty.log", {}, {})
    for route_file in (no_key, text_count, tmp_path / "broken.json", tmp_path / "absent.json"):
        assert flow.main([str(route_file), str(good)]) == 1
    for corner in (cut, no_clock, empty, tmp_path / "absent.log"):
        assert flow.main([str(route), str(good), str(corner)]) == 1
    with pytest.raises(ValueError):
        flow.worst_slack([])
