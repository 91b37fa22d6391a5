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


# ---- power ----
def write_power(path, totals, annotated=8653, unannotated=0, end=True):
    lines = ["section annotation", f"Annotated {annotated} pin activities.", f"vcd {annotated:>12}",
             f"unannotated {unannotated:>4}"]
    for corner, total in totals.items():
        lines += [f"section power {corner}", "Group                  Internal  Switching    Leakage      Total",
                  "-" * 64, "Sequential             1.0000e-05 1.0000e-07 5.0000e-07 1.0600e-05  50.0%",
                  f"Total                  1.0000e-05 1.0000e-06 1.0000e-06 {total:.4e} 100.0%"]
    if end:
        lines.append("section end")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_power_of_each_corner_read(tmp_path):
    path = write_power(tmp_path / "power.log", {"slow": 2.018e-5, "fast": 3.09e-5})
    assert flow.corner_powers(path) == {"slow": pytest.approx(2.018e-5), "fast": pytest.approx(3.09e-5)}


@pytest.mark.parametrize("totals", [{"slow": 2.0e-5, "fast": 3.0e-5}, {"slow": 3.0e-5, "fast": 2.0e-5}])
def test_worse_power_corner_printed(tmp_path, capsys, totals):
    route = write_route(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    slow = write_corner(tmp_path / "slow.log", {"clk": 77.870}, {"clk": 0.435})
    power = write_power(tmp_path / "power.log", totals)
    assert flow.main([str(route), str(slow), "--power", str(power)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "logic_power_uw = 30.00" in out
    assert f"logic_power_slow_uw = {totals['slow'] * 1e6:.2f}" in out


def test_unannotated_or_cut_power_report_fails(tmp_path):
    good = {"slow": 2.0e-5, "fast": 3.0e-5}
    cases = [write_power(tmp_path / "scope.log", good, annotated=24, unannotated=8629),
             write_power(tmp_path / "none.log", good, annotated=0),
             write_power(tmp_path / "cut.log", good, end=False),
             write_power(tmp_path / "one.log", {"slow": 2.0e-5}),
             tmp_path / "absent.log"]
    (tmp_path / "garbled.log").write_text((tmp_path / "one.log").read_text().replace("2.0000e-05 100", "x 100")
                                          + "section end\n")
    cases.append(tmp_path / "garbled.log")
    for path in cases:
        with pytest.raises((ValueError, OSError)):
            flow.corner_powers(path)


def test_channel_sum_needs_the_header(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    route = write_route(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    slow = write_corner(tmp_path / "slow.log", {"clk": 77.870}, {"clk": 0.435})
    power = write_power(tmp_path / "power.log", {"slow": 2.0e-5, "fast": 3.0e-5})
    assert flow.main([str(route), str(slow), "--power", str(power), "--channel", str(tmp_path / "run")]) == 1


def test_power_deck_takes_cells_file(tmp_path):
    source = tmp_path / "power.sp"
    source.write_text("title\n.include ../circuits/gp_csa.sp\n.include ../circuits/gp_pd.sp\n"
                      ".include include/rig.sp\nXch a b gp_channel\n.end\n")
    deck = flow.power_deck(source, "/abs/rig.sp").splitlines()
    assert deck == ["title", ".include cells.sp", ".include /abs/rig.sp", "Xch a b gp_channel", ".end"]
    source.write_text("title\n.include include/rig.sp\n.end\n")
    with pytest.raises(ValueError):
        flow.power_deck(source, "/abs/rig.sp")
