import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as kdb

from devices import Box, Part, mim, tap

UNIT = 15.66
GAP = 1.6  # capm to capm, over the 1.48 that a neighbour's bottom plate needs
CLEAR = 1.4  # capm to wiring met3, over the 1.34 of capm.11
COLUMNS = range(-1, 9)

# The plates that meet a virtual ground in either phase (X, N, T, A and H of each side) take a ground
# trunk or bus on both sides. Beside a swinging B or OUT net they had added up to 4% to the step gain.
SENSITIVE = {"XP", "XN", "NP", "NN", "TP", "TN", "AP", "AN", "HP", "HN"}
# Cs1's bottom plate beside its own side's output, 27 fF along the trunks, added 0.5% to the step gain
APART = [{"BP", "OUTP"}, {"BN", "OUTN"}]


def shielded(names):
    """Names with a VSS entry between any two signal neighbours of which one is sensitive, or which
    must be kept apart."""
    result = [names[0]]
    for name in names[1:]:
        previous = result[-1]
        apart = {previous, name} in APART
        if "VSS" not in (previous, name) and (previous in SENSITIVE or name in SENSITIVE or apart):
            result.append("VSS")
        result.append(name)
    return result


def n_side(names):
    return [name[:-1] + "N" if name != "VSS" else name for name in reversed(names)]


# trunk order across each wiring channel, left to right
OUTER_P = ["VSS", "TP", "HP", "AP", "BP", "OUTP"]
INNER_P = ["VSS", "NP", "VSS", "XP", "VSS"]
SHARED_P = ["VSS", "XP", "VSS", "NP", "VSS", "OUTP", "BP", "AP", "HP", "TP", "VSS"]

TRUNKS = {channel: shielded(names) for channel, names in {
    0: OUTER_P + INNER_P,
    2: n_side(SHARED_P),
    4: OUTER_P + INNER_P + n_side(OUTER_P + INNER_P)[1:],
    6: SHARED_P,
    8: n_side(OUTER_P + INNER_P),
}.items()}
NARROW = {1, 3, 5, 7}

# trunk width and pitch; the centre channel carries the pins
TRUNK = {0: (0.4, 0.8), 2: (0.4, 0.8), 4: (0.5, 1.0), 6: (0.4, 0.8), 8: (0.4, 0.8)}
SHIELD_SPACE = 1.0

# every bus of a pair has a ground bus on one side and its twin on the other
BUSES = shielded(["VSS", "XP", "VSS", "XN", "VSS", "NP", "VSS", "NN", "VSS", "OUTP", "OUTN", "VSS",
                  "BP", "BN", "VSS", "AP", "AN", "VSS", "HP", "HN", "VSS", "TP", "TN", "VSS"])
BUS_WIDTH, BUS_PITCH = 0.5, 1.0
RAIL = 1.0

# tab rows inside a unit, from its capm bottom
TOP_TAB = (5.0, 5.8)
BOTTOM_TAB = (10.0, 10.8)

PORTS = ["TP", "TN", "BP", "BN", "XP", "XN", "OUTP", "OUTN", "HP", "HN", "AP", "AN", "NP", "NN", "VSS"]


def trunk_offsets(channel):
    """Left edge of each trunk from the first; sensitive trunks keep their shields further off."""
    width, pitch = TRUNK[channel]
    names = TRUNKS[channel]
    offsets = [0.0]
    for previous, name in zip(names, names[1:]):
        space = pitch - width
        if previous in SENSITIVE or name in SENSITIVE:
            space = max(space, SHIELD_SPACE)
        offsets.append(offsets[-1] + width + space)
    return offsets


def channel_of(column):
    """The wiring channel a column reaches, and whether the column lies left of it."""
    if column % 2:
        return column + 1, True
    return column, False


def capacitor_array(layout, columns):
    """Units in 8 columns; columns maps a column to its (top plate, bottom plate) nets, bottom row first.

    Every other unit, the ring around them included, is a dummy on VSS.
    """
    part = Part(layout, "capacitor_array")
    unit = mim(layout, "capacitor_unit", UNIT)

    # channel widths and column positions
    gaps = {}
    for channel in range(9):
        if channel in NARROW:
            gaps[channel] = GAP
        else:
            gaps[channel] = 2 * CLEAR + trunk_offsets(channel)[-1] + TRUNK[channel][0]
    column_x = {-1: 0.14}
    for column in range(0, 9):
        column_x[column] = column_x[column - 1] + UNIT + gaps[column]
    right = column_x[8] + UNIT + 0.14

    bus_bottom = RAIL + 0.5
    bus_y = {}
    y0, previous = bus_bottom, None
    for net in reversed(BUSES):
        if previous is not None:
            space = BUS_PITCH - BUS_WIDTH
            if previous in SENSITIVE or net in SENSITIVE:
                space = max(space, SHIELD_SPACE)
            y0 += BUS_WIDTH + space
        bus_y.setdefault(net, []).append((y0, y0 + BUS_WIDTH))
        previous = net
    array_y = y0 + BUS_WIDTH + 1.5
    heights = {len(units) for units in columns.values()}
    if len(heights) != 1:
        raise ValueError(f"columns of unequal height {sorted(heights)}")
    rows = heights.pop()
    row_y = {row: array_y + (row + 1) * (UNIT + GAP) for row in range(-1, rows + 1)}

    trunk_x = {}
    for channel, names in TRUNKS.items():
        width = TRUNK[channel][0]
        start = column_x[channel - 1] + UNIT + CLEAR
        trunk_x[channel] = [(start + offset, start + offset + width) for offset in trunk_offsets(channel)]

    def trunk_index(channel, net, left):
        names = TRUNKS[channel]
        if net == "VSS":
            return 0 if left else len(names) - 1
        return names.index(net)

    # units and their tabs
    reach = {}
    for column in COLUMNS:
        channel, left = channel_of(column)
        for row in row_y:
            x0, y0 = column_x[column], row_y[row]
            part.place(unit, x0, y0, prefix=lambda net: None)
            top, bottom = columns[column][row] if column in columns and 0 <= row < rows else ("VSS", "VSS")
            for net, (low, high), metal in ((top, TOP_TAB, "met4"), (bottom, BOTTOM_TAB, "met3")):
                index = trunk_index(channel, net, left)
                tx0, tx1 = trunk_x[channel][index]
                if left:
                    plate_edge = x0 + UNIT - 0.6 if metal == "met4" else x0 + UNIT
                    part.rect(metal, Box(plate_edge, y0 + low, tx1, y0 + high))
                else:
                    plate_edge = x0 + 0.6 if metal == "met4" else x0
                    part.rect(metal, Box(tx0, y0 + low, plate_edge, y0 + high))
                part.via("met2", metal, Box(tx0, y0 + low, tx1, y0 + high))
                key = (channel, index)
                reach[key] = max(reach.get(key, 0.0), y0 + high)

    # trunks down to their bus, or to the bottom edge in the centre channel
    for channel, names in TRUNKS.items():
        for index, net in enumerate(names):
            tx0, tx1 = trunk_x[channel][index]
            # shields run the full height
            top = row_y[rows] + BOTTOM_TAB[1] if net == "VSS" else reach.get((channel, index))
            if top is None:
                continue
            if net == "VSS" or channel == 4:
                bottom = 0.0
            else:
                bottom = bus_y[net][0][0]
            part.rect("met2", Box(tx0, bottom, tx1, top))
            for y0, y1 in bus_y[net]:
                part.via("met2", "met3", Box(tx0, y0, tx1, y1))
            if bottom == 0.0:
                half = max(0.25, (tx1 - tx0) / 2)
                centre = (tx0 + tx1) / 2
                part.rect("met2", Box(centre - half, 0.0, centre + half, bus_bottom - 0.2), net)
            if net == "VSS":
                part.via("met1", "met2", Box(tx0, 0.1, tx1, RAIL - 0.1))

    # buses across the channels that hold each net
    for net, tracks in bus_y.items():
        xs = [x for channel, names in TRUNKS.items() for index, name in enumerate(names) if name == net
              for x in trunk_x[channel][index]]
        for y0, y1 in tracks:
            part.rect("met3", Box(min(xs), y0, max(xs), y1))

    # substrate tap under the ground rail
    strip = tap(layout, "capacitor_tap", "p", right - 1.0)
    part.place(strip, 0.5, (RAIL - 0.34) / 2, prefix=lambda net: None)
    part.rect("met1", Box(0.0, 0.0, right, RAIL), "VSS")
    return part


def write(path, columns):
    layout = kdb.Layout()
    layout.dbu = 0.001
    part = capacitor_array(layout, columns)
    labelled = set()
    for net, shapes in part.pins.items():
        for layer, box in shapes:
            if layer == "met2":
                part.label("met2", box.cx, box.y1 - 0.2, net)
                labelled.add(net)
    rail = part.pin("VSS", "met1")
    part.label("met1", rail.x0 + 0.5, rail.cy, "VSS")
    missing = set(PORTS) - labelled
    if missing:
        raise ValueError(f"ports without a stub: {sorted(missing)}")
    layout.write(str(path))
    return part


if __name__ == "__main__":
    from int1 import CAPACITORS

    built = write(sys.argv[1] if len(sys.argv) > 1 else "build/capacitors/capacitor_array.gds", CAPACITORS)
    extent = built.extent
    print(f"capacitor_array {extent.width:.3f} x {extent.height:.3f} um")
    for net in PORTS:
        stubs = ", ".join(f"{box.cx:.3f}" for box in built.shapes(net, "met2"))
        print(f"{net:5s} met2 bottom x = {stubs}")
