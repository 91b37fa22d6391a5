#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gp_dac_array.py  common-centroid layout of the DAC unit array
# ----------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import gdstk

# ---- layers (layer, datatype) ----
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
M1_TEXT = (8, 25)

# ---- unit cell, um from its lower left corner ----
UNIT_WIDTH   = 12.2
UNIT_HEIGHT  = 16.6
RAIL_TOP     = 0.9
DEVICE_X     = 0.7
SOURCE_Y     = 1.1
CASCODE_Y    = SOURCE_Y + 10.38     # abuts the source device, so ns is one shared diffusion
OUT_Y        = CASCODE_Y + 2.1
DUMP_Y       = OUT_Y + 1.5
SOURCE_WIDTH = 1.6
SWITCH_WIDTH = 1.0
TIE_X        = 6.5

# ---- tracks, Metal2 over each column ----
TRACK_X     = 3.4
TRACK_PITCH = 0.5
WIRE        = 0.26
VIA         = 0.19
BITS        = 6
BIT_NETS    = [f"{name}{bit}" for bit in range(BITS) for name in ("codeb", "code")]
TRACKS      = ["vdd", "vb", "vc", "iout", "idump"] + BIT_NETS

# ---- array ----
# One quadrant of the 8 x 8 core, outer corner first. It is mirrored about
# both centre lines, so every bit from 2 up is symmetric in both axes. C marks
# the centre four: bit 0, the dummy and the two units of bit 1.
QUADRANT = ["5454",
            "3525",
            "5453",
            "554C"]
CORE        = 8
SLOTS       = CORE + 2              # a ring of dummy units around the core
RING_GAP    = 0.6
RING_ACTIV  = 0.8
BUS_PITCH   = 0.6
BUS_GAP     = 1.5


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via1(cell, x, y):
    rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# ============================================================================
# Unit cell
# ============================================================================

def place(cell, device, width, x, y):
    """Place a kit device turned by 90 degrees, its Activ's lower left at (x, y)."""
    cell.add(gdstk.Reference(device, (x + width, y), rotation=math.pi / 2))


def gate_contact(cell, width, gate_y):
    """Poly pad, contact and Metal1 start on the right end of a gate."""
    edge = DEVICE_X + width
    rect(cell, GATPOLY, edge + 0.10, gate_y - 0.15, edge + 0.48, gate_y + 0.15)
    rect(cell, CONT, edge + 0.25, gate_y - 0.08, edge + 0.41, gate_y + 0.08)
    return edge + 0.20


def unit_devices(devices):
    """Devices, well tie, rail and the local Metal1 of one unit.

    Returns the unit cell and, for each terminal, the height of its stub and
    the x where the stub starts.
    """
    cell = gdstk.Cell("gp_dac_unit_devices")
    x = DEVICE_X

    # supply rail and well tie
    rect(cell, METAL1, 0, 0, UNIT_WIDTH, RAIL_TOP)
    cell.add(gdstk.Reference(devices["unit_tie"], (TIE_X, 0.06)))

    # devices
    place(cell, devices["unit_source"], SOURCE_WIDTH, x, SOURCE_Y)
    place(cell, devices["unit_cascode"], SOURCE_WIDTH, x, CASCODE_Y)
    place(cell, devices["unit_switch"], SWITCH_WIDTH, x, OUT_Y)
    place(cell, devices["unit_switch"], SWITCH_WIDTH, x, DUMP_Y)

    # one pSD over the column, because the devices' own implants sit closer than pSD.b allows
    rect(cell, PSD, x - 0.30, SOURCE_Y - 0.18, x + SOURCE_WIDTH + 0.30, DUMP_Y + 0.99)

    # source to rail
    rect(cell, METAL1, x, 0, x + SOURCE_WIDTH, SOURCE_Y + 0.23)

    # nc: cascode drain to both switch sources, on the left
    rect(cell, METAL1, x - 0.50, CASCODE_Y + 1.45, x - 0.24, DUMP_Y + 0.23)
    rect(cell, METAL1, x - 0.50, CASCODE_Y + 1.45, x + SOURCE_WIDTH, CASCODE_Y + 1.61)
    for y in (OUT_Y, DUMP_Y):
        rect(cell, METAL1, x - 0.50, y + 0.07, x + SWITCH_WIDTH, y + 0.23)

    # switch drains, raised clear of the gate stubs
    for y in (OUT_Y, DUMP_Y):
        rect(cell, METAL1, x, y + 0.58, x + SWITCH_WIDTH, y + 1.01)

    terminals = {
        "source_gate":  (SOURCE_Y + 5.34, gate_contact(cell, SOURCE_WIDTH, SOURCE_Y + 5.34)),
        "cascode_gate": (CASCODE_Y + 0.84, gate_contact(cell, SOURCE_WIDTH, CASCODE_Y + 0.84)),
        "out_gate":     (OUT_Y + 0.405, gate_contact(cell, SWITCH_WIDTH, OUT_Y + 0.405)),
        "dump_gate":    (DUMP_Y + 0.405, gate_contact(cell, SWITCH_WIDTH, DUMP_Y + 0.405)),
        "out_drain":    (OUT_Y + 0.88, x),
        "dump_drain":   (DUMP_Y + 0.88, x),
        "ns":           (CASCODE_Y + 0.15, x),
        "nc":           (CASCODE_Y + 1.53, x),
    }
    return cell, terminals


def stub(cell, terminals, terminal, x_end):
    y, x_start = terminals[terminal]
    rect(cell, METAL1, x_start, y - WIRE / 2, x_end, y + WIRE / 2)


def track_x(net):
    return TRACK_X + TRACKS.index(net) * TRACK_PITCH


def wired_unit(name, base, terminals, taps):
    """A unit whose terminals drop onto the column's tracks."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(base))
    for terminal, net in taps.items():
        x = track_x(net)
        stub(cell, terminals, terminal, x + 0.15)
        via1(cell, x, terminals[terminal][0])
    via1(cell, track_x("vdd"), RAIL_TOP / 2)
    return cell


def edge_unit(base, terminals):
    """A ring dummy: every terminal on a Metal1 comb to the rail, so LVS drops it."""
    cell = gdstk.Cell("gp_dac_edge_dummy")
    cell.add(gdstk.Reference(base))
    for terminal in terminals:
        stub(cell, terminals, terminal, TRACK_X + WIRE / 2)
    rect(cell, METAL1, TRACK_X - WIRE / 2, 0, TRACK_X + WIRE / 2, DUMP_Y + 1.01)
    return cell


# ============================================================================
# Array
# ============================================================================

def assignment():
    """Bit of every core position (row, column); 'D' is the dummy."""
    grid = {}
    for row in range(CORE):
        for column in range(CORE):
            fold_row = min(row, CORE - 1 - row)
            fold_column = min(column, CORE - 1 - column)
            mark = QUADRANT[fold_row][fold_column]
            if mark != "C":
                grid[row, column] = int(mark)
            elif row == column:
                grid[row, column] = 0 if row < CORE // 2 else "D"
            else:
                grid[row, column] = 1
    return grid


def unit_taps(bit):
    if bit == "D":
        return {"source_gate": "vdd", "cascode_gate": "vc", "out_gate": "vdd",
                "dump_gate": "vdd", "out_drain": "idump", "dump_drain": "idump"}
    return {"source_gate": "vb", "cascode_gate": "vc", "out_gate": f"codeb{bit}",
            "dump_gate": f"code{bit}", "out_drain": "iout", "dump_drain": "idump"}


def guard_ring(cell, x0, y0, x1, y1):
    """N+ well-tie ring on vdd, its Activ's outer edge at the given box."""
    inner = RING_ACTIV
    for box in ((x0, y0, x1, y0 + inner), (x0, y1 - inner, x1, y1),
                (x0, y0, x0 + inner, y1), (x1 - inner, y0, x1, y1)):
        rect(cell, ACTIV, *box)
        rect(cell, METAL1, box[0] + 0.1, box[1] + 0.1, box[2] - 0.1, box[3] - 0.1)

    # one row of contacts on every side, the corners taken by the long sides
    middle = inner / 2
    count = int((x1 - x0 - 0.8) / 0.4)
    for i in range(count + 1):
        x = x0 + 0.4 + i * 0.4
        for y in (y0 + middle, y1 - middle):
            rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    count = int((y1 - y0 - 2 * inner - 0.4) / 0.4)
    for i in range(count + 1):
        y = y0 + inner + 0.2 + i * 0.4
        for x in (x0 + middle, x1 - middle):
            rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def build(device_gds):
    library = gdstk.Library("gp_dac_array", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(device_gds)
    devices = {cell.name: cell for cell in kit.cells if cell.name.startswith("unit_")}
    for cell in devices.values():
        library.add(cell)

    base, terminals = unit_devices(devices)
    variants = {bit: wired_unit(f"gp_dac_unit_{bit}", base, terminals, unit_taps(bit))
                for bit in list(range(BITS)) + ["D"]}
    edge = edge_unit(base, terminals)
    library.add(base, edge, *variants.values())

    top = gdstk.Cell("gp_dac_array")
    library.add(top)

    # units: slot (0, 0) is the lower left ring dummy
    grid = assignment()
    for row in range(SLOTS):
        for column in range(SLOTS):
            origin = (column * UNIT_WIDTH, row * UNIT_HEIGHT)
            core = (row - 1, column - 1)
            cell = variants[grid[core]] if core in grid else edge
            top.add(gdstk.Reference(cell, origin))

    # guard ring; the rails reach it on both sides
    ring_x0 = -RING_GAP - RING_ACTIV
    ring_x1 = SLOTS * UNIT_WIDTH + RING_GAP + RING_ACTIV
    ring_y0 = -RING_GAP - RING_ACTIV
    ring_y1 = SLOTS * UNIT_HEIGHT + RING_GAP + RING_ACTIV
    guard_ring(top, ring_x0, ring_y0, ring_x1, ring_y1)
    for row in range(SLOTS):
        y = row * UNIT_HEIGHT
        rect(top, METAL1, ring_x0 + 0.1, y, ring_x1 - 0.1, y + RAIL_TOP)
    rect(top, NWELL, ring_x0 - 0.5, ring_y0 - 0.5, ring_x1 + 0.5, ring_y1 + 0.5)

    # tracks, down across the bottom ring to one Metal1 bus per net
    core_bottom = UNIT_HEIGHT
    core_top = (CORE + 1) * UNIT_HEIGHT
    buses = [net for net in TRACKS if net != "vdd"]
    bus_y = {net: ring_y0 - 0.5 - BUS_GAP - i * BUS_PITCH for i, net in enumerate(buses)}
    bus_left = UNIT_WIDTH + TRACK_X - 2.0
    bus_right = CORE * UNIT_WIDTH + track_x(TRACKS[-1]) + 0.5
    for column in range(1, CORE + 1):
        for net in TRACKS:
            x = column * UNIT_WIDTH + track_x(net)
            bottom = core_bottom if net == "vdd" else bus_y[net] - 0.15
            rect(top, METAL2, x - WIRE / 2, bottom, x + WIRE / 2, core_top)
            if net != "vdd":
                via1(top, x, bus_y[net])
    for net, y in bus_y.items():
        rect(top, METAL1, bus_left, y - WIRE / 2, bus_right, y + WIRE / 2)
        top.add(gdstk.Label(net, (bus_left + 0.2, y), layer=M1_TEXT[0], texttype=M1_TEXT[1]))
    top.add(gdstk.Label("vdd", (ring_x0 + 0.4, ring_y0 + 0.4), layer=M1_TEXT[0], texttype=M1_TEXT[1]))

    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the gp_dac_array layout")
    parser.add_argument("devices", help="GDS of the kit devices (layout/devices.py)")
    parser.add_argument("target", help="GDS to write")
    args = parser.parse_args(argv)
    library = build(args.devices)
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.target)


if __name__ == "__main__":
    main()
