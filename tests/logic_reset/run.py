#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  logic reset test in Icarus
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def unknown_outputs(text):
    """The count printed by reset_tb.sv; exactly one such line must be there."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(found)}")
    return int(found[0])


def main():
    out = ROOT / "build" / "logic_reset"
    out.mkdir(parents=True, exist_ok=True)
    image = out / "reset_tb.vvp"
    log = out / "icarus.log"
    with open(log, "w") as handle:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
             str(ROOT / "rtl" / "gp_logic.sv"), str(BENCH / "reset_tb.sv")],
            stdout=handle, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            sys.exit(f"run.py: iverilog failed, see {log}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.exit(f"run.py: vvp failed, see {log}")
    try:
        count = unknown_outputs(ran.stdout)
    except ValueError as error:
        sys.exit(f"run.py: {error}, see {log}")
    for line in ran.stdout.splitlines():
        if line.startswith("reset_tb:"):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
