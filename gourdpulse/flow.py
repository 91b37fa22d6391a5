# ----------------------------------------------------------------------------
# flow.py  routing violations and slack of the logic flow
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
GROUP_ROW = re.compile(r"^(\S+)\s+(-?[0-9]+\.[0-9]+)$")


def route_violations(path):
    """Detailed-route DRC errors from the flow's 5_2_route.json."""
    with open(path) as handle:
        value = json.load(handle).get(ROUTE_KEY)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{path}: no count under {ROUTE_KEY}")
    return value


def corner_slacks(path):
    """Slack of every path group in the setup and hold sections of slack.tcl's log.

    Each section must carry the clk group, so that an unconstrained clock fails
    instead of reporting no paths.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    section, groups = None, {}
    for line in lines:
        if line.startswith("section "):
            section = line.split(maxsplit=1)[1].strip()
            groups[section] = {}
        elif section in ("setup", "hold"):
            match = GROUP_ROW.match(line.strip())
            if match:
                groups[section][match.group(1)] = float(match.group(2))
    if "end" not in groups:
        raise ValueError(f"{path}: the report stopped early")
    for check in ("setup", "hold"):
        if "clk" not in groups.get(check, {}):
            raise ValueError(f"{path}: no {check} slack of clk")
    return groups["setup"], groups["hold"]


def worst_slack(paths):
    """Worst setup or hold slack over the corner logs, in ns."""
    if not paths:
        raise ValueError("no corner log given")
    slacks = []
    for path in paths:
        setup, hold = corner_slacks(path)
        slacks += list(setup.values()) + list(hold.values())
    return min(slacks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the logic flow")
    parser.add_argument("route", help="5_2_route.json of the flow")
    parser.add_argument("corners", nargs="+", help="slack.tcl log of each corner")
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.route)
        worst = worst_slack(args.corners)
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
