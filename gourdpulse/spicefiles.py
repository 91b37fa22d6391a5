# ----------------------------------------------------------------------------
# spicefiles.py  readers for the tables that benches write
# ----------------------------------------------------------------------------
import re
from pathlib import Path

ASSIGNMENT = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
NUMBER = r"[-+0-9.eE]+"


def read_print_blocks(path, key, width):
    """ngspice `print` tables (index then width values a row), each after a `key N` line.

    With key None the whole file is one table, returned under the key None.
    """
    row = re.compile(r"^\s*(\d+)" + (r"\s+(" + NUMBER + r")") * width + r"\s*$")
    blocks = {} if key else {None: []}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if key and len(words) == 2 and words[0] == key:
            current = int(words[1])
            blocks[current] = []
            continue
        match = row.match(line)
        if match and (current is not None or not key):
            blocks[current].append([int(match.group(1))] + [float(value) for value in match.groups()[1:]])
    if key and not blocks:
        raise ValueError(f"{path}: no '{key} N' block")
    return blocks


def read_blocks(path, key):
    """Split `key N` headed blocks of `name = value` lines into {N: {name: value}}."""
    blocks = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == key:
            current = int(words[1])
            if current in blocks:
                raise ValueError(f"{path}: {key} {current} appears twice")
            blocks[current] = {}
            continue
        match = ASSIGNMENT.match(line)
        if match and current is not None:
            blocks[current][match.group(1)] = float(match.group(2))
    if not blocks:
        raise ValueError(f"{path}: no '{key} N' block")
    return blocks


def read_rows(path, key, width):
    """Rows `key a b ...` with `width` numbers after the key."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != width + 1:
                raise ValueError(f"{path}: garbled row '{line.strip()}'")
            rows.append([float(word) for word in words[1:]])
    if not rows:
        raise ValueError(f"{path}: no '{key}' row")
    return rows
