# ----------------------------------------------------------------------------
# flow.py  routing violations and slack of the logic flow
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROUTE_KEY = "detailedroute__route__drc_errors"
GROUP_ROW = re.compile(r"^(\S+)\s+(-?[0-9]+\.[0-9]+)$")
TOTAL_ROW = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
ANNOTATION_ROW = re.compile(r"^(vcd|unannotated)\s+(\d+)$")
POWER_CORNERS = ("slow", "fast")
ROOT = Path(__file__).resolve().parent.parent
POWER_DECK = ROOT / "benches" / "power.sp"
CHANNEL_POWER = re.compile(r"^power_mw = (\S+)$", re.MULTILINE)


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


def corner_powers(path):
    """Total power of the logic at each flow corner, in W, from power.tcl's log.

    The switching record must annotate at least 99% of the pins, so that a
    wrong scope fails instead of falling back to default activity.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    section, totals, counts = None, {}, {}
    for line in lines:
        if line.startswith("section "):
            section = line.split(maxsplit=1)[1].strip()
        elif section == "annotation" and (match := ANNOTATION_ROW.match(line.strip())):
            counts[match.group(1)] = int(match.group(2))
        elif section and section.startswith("power ") and (match := TOTAL_ROW.match(line.strip())):
            try:
                totals[section.split()[1]] = float(match.group(4))
            except ValueError:
                raise ValueError(f"{path}: garbled total in {section}") from None
    if section != "end":
        raise ValueError(f"{path}: the report stopped early")
    if set(counts) != {"vcd", "unannotated"}:
        raise ValueError(f"{path}: no activity annotation counts")
    if counts["vcd"] == 0 or counts["unannotated"] > 0.01 * (counts["vcd"] + counts["unannotated"]):
        raise ValueError(f"{path}: {counts['vcd']} pins annotated from the record, {counts['unannotated']} not")
    for corner in POWER_CORNERS:
        if not 0 < totals.get(corner, 0) < 1:
            raise ValueError(f"{path}: no total power at {corner}")
    return {corner: totals[corner] for corner in POWER_CORNERS}


def power_deck(source, rig):
    """The channel power deck with its circuit files replaced by cells.sp."""
    lines, placed = [], False
    for line in source.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if "circuits/" in words[1]:
                if not placed:
                    lines.append(".include cells.sp")
                    placed = True
                continue
            line = f".include {rig}"
        lines.append(line)
    if not placed:
        raise ValueError(f"{source}: no circuit files to replace")
    return "\n".join(lines) + "\n"


def channel_power(folder):
    """Channel power at code 63 in mW, from the power deck at the sign-off corner.

    The deck runs on the netlist and corner that the sign-off command gives
    this bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST).
    """
    from gourdpulse import kit
    from gourdpulse.model_bench import cell_file

    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("no $SIGNOFF_HEADER or $SIGNOFF_NETLIST: run the flow bench through signoff")
    folder = kit.prepare_run_folder(folder)
    cell_file(header, netlist, folder)
    (folder / "power.sp").write_text(power_deck(POWER_DECK, POWER_DECK.parent / "include" / "rig.sp"))
    with open(folder / "power.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / "power.log").read_text()
    found = CHANNEL_POWER.findall(text)
    if done.returncode != 0 or len(found) != 1 or re.search(r"\berror\b|fatal|timestep too small", text, re.I):
        raise ValueError(f"{folder}/power.log: the channel power run failed")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the logic flow")
    parser.add_argument("route", help="5_2_route.json of the flow")
    parser.add_argument("corners", nargs="+", help="slack.tcl log of each corner")
    parser.add_argument("--power", help="power.tcl log")
    parser.add_argument("--channel", help="run folder of the channel power deck")
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.route)
        worst = worst_slack(args.corners)
        powers = corner_powers(args.power) if args.power else None
        channel = channel_power(Path(args.channel)) if args.channel else None
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    if channel is not None and powers is None:
        print("flow: the sum with the channel needs the logic's power", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {worst:.3f}")
    if powers:
        for corner, watts in powers.items():
            print(f"logic_power_{corner}_uw = {watts * 1e6:.2f}")
        logic = max(powers.values())
        print(f"logic_power_uw = {logic * 1e6:.2f}")
    if channel is not None:
        # The logic's worse flow corner is added, whatever the channel's corner.
        print(f"channel_power_mw = {channel:.4f}")
        print(f"ip_power_mw = {channel + logic * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
