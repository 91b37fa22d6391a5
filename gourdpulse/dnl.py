# ----------------------------------------------------------------------------
# dnl.py  DAC linearity from the code sweep
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from gourdpulse.spicefiles import read_print_blocks

CODES = 64


def read_sweep(path):
    """Read ngspice's `print current > file` table: index, value."""
    values = {index: value for index, value in read_print_blocks(path, None, 1)[None]}
    if sorted(values) != list(range(CODES)):
        raise ValueError(f"{path}: expected codes 0 to {CODES - 1}, found {len(values)} rows")
    return np.array([values[code] for code in range(CODES)])


def linearity(current):
    """Return (worst |DNL|, worst |INL|, LSB) with the end-point line."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,) or not np.all(np.isfinite(current)):
        raise ValueError("need one finite current for each of the 64 codes")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the transfer does not rise from code 0 to code 63")
    dnl = np.diff(current) / lsb - 1.0
    inl = (current - current[0]) / lsb - np.arange(CODES)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), float(lsb)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of the DAC code sweep")
    parser.add_argument("file", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_codes.txt"))
    args = parser.parse_args(argv)
    try:
        dnl, inl, lsb = linearity(read_sweep(args.file))
    except (OSError, ValueError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"inl_lsb = {inl:.5f}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
