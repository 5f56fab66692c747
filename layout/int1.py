import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as kdb

from capacitors import capacitor_array
from devices import Box, Part, snap
from ota import ota
from switches import bsw, dac, switch_bank

# capacitor units, (top plate, bottom plate), bottom row first
CI_P, C3_P, C4_P, CS_P = ("XP", "OUTP"), ("HP", "OUTP"), ("NP", "AP"), ("TP", "BP")
CI_N, C3_N, C4_N, CS_N = ("XN", "OUTN"), ("HN", "OUTN"), ("NN", "AN"), ("TN", "BN")
CAPACITORS = {
    0: [CI_P, CI_P, C3_P, C4_P, CS_P, CI_P, CI_P],
    1: [CI_N, CI_N, CS_N, C4_N, C3_N, CI_N, CI_N],
    2: [CI_N, CI_N, CS_N, C4_N, C3_N, CI_N, CI_N],
    3: [CI_P, CI_P, C3_P, C4_P, CS_P, CI_P, CI_P],
    4: [CI_N, CI_N, C3_N, C4_N, CS_N, CI_N, CI_N],
    5: [CI_P, CI_P, CS_P, C4_P, C3_P, CI_P, CI_P],
    6: [CI_P, CI_P, CS_P, C4_P, C3_P, CI_P, CI_P],
    7: [CI_N, CI_N, C3_N, C4_N, CS_N, CI_N, CI_N],
}

# instance nets, part pin to int1 net
NETS = {
    "XSIP": {"A": "INP", "B": "BP", "EN": "P1D", "ENB": "P1DB"},
    "XSIN": {"A": "INN", "B": "BN", "EN": "P1D", "ENB": "P1DB"},
    "XSOUT": {"A": "OUTP", "B": "OUTN", "EN": "RSTS", "ENB": "RSTSB"},
    "XDACP": {"OUT": "BP"},
    "XDACN": {"OUT": "BN", "Y": "YB", "YB": "Y"},
    "XOTA": {"INP": "NN", "INN": "NP", "RST": "RSTS", "RSTB": "RSTSB"},
}

# channel tracks, from the one nearest the switch row outwards
# Channel A lies between the switch row and the capacitor array, channel B between the row and
# the ota. Clocks keep to the far side of channel B, under a ground track.
# A net whose array pin lies over another net's row pin takes the higher track: AP over TP and BP over
# AP, and the same on side n.
UPPER = ["P2D", "Y", "YB", "REFP", "REFN", "INP", "INN", "TP", "TN", "AP", "AN", "BP", "BN", "OUTP", "OUTN",
         "HP", "HN", "XP", "XN"]
LOWER = ["NP", "NN", "OUTP", "OUTN", "VSS", "RSTS", "RSTSB", "RST", "VCMI", "VCM", "IB", "VSS",
         "P1D", "P1DB", "P1", "P2", "P1B", "P2B"]
# nets that come down from the array on met4 over the switch bank
DROPS = ["OUTP", "NP", "NN", "OUTN"]
# ports, reached at the left or right edge of their channel
UPPER_EDGES = {"INP": "left", "REFP": "left", "Y": "left", "P2D": "left",
               "INN": "right", "REFN": "right", "YB": "right"}
LOWER_EDGES = {"OUTP": "left", "RST": "left", "VCMI": "left", "VCM": "left", "P1D": "left", "P1DB": "left",
               "OUTN": "right", "IB": "right", "P1": "right", "P2": "right", "P1B": "right", "P2B": "right"}

PITCH = 0.8
TRACK = 0.4
DROP = 0.5
STRAP = 2.0
GAP_ROW = 2.0  # between row cells, over the n-well spacing
CLEAR_CAPM = 1.4  # met3 track to a switch's capm


# met3 pads are long along x to meet the 0.24 um2 minimum area
def via2(part, x, y, net=None):
    part.rect("via2", Box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    part.rect("met2", Box(x - 0.14, y - 0.185, x + 0.14, y + 0.185), net)
    part.rect("met3", Box(x - 0.31, y - 0.2, x + 0.31, y + 0.2), net)


def via3(part, x, y, net=None):
    part.rect("via3", Box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    part.rect("met3", Box(x - 0.31, y - 0.2, x + 0.31, y + 0.2), net)
    part.rect("met4", Box(x - 0.25, y - 0.25, x + 0.25, y + 0.25), net)


def stubs(placed, side_y, name_map):
    """Met2 pins of a placed part that end on the edge at side_y, renamed to int1 nets."""
    found = []
    for net, shapes in placed.items():
        for layer, box in shapes:
            if layer == "met2" and (abs(box.y0 - side_y) < 1e-6 or abs(box.y1 - side_y) < 1e-6):
                found.append((name_map.get(net, net), box))
    return found


def int1(layout):
    part = Part(layout, "int1")

    # parts
    array_part = capacitor_array(layout, CAPACITORS)
    ota_part = ota(layout)
    switch = bsw(layout)
    converter = dac(layout)
    bank = switch_bank(layout)

    width = array_part.extent.width
    centre = width / 2
    ota_width = ota_part.extent.width
    row_height = switch.extent.height

    ota_top = ota_part.extent.height
    lower_y = [snap(ota_top + 0.8 + index * PITCH) for index in reversed(range(len(LOWER)))]
    row_y = snap(lower_y[0] + CLEAR_CAPM + TRACK / 2 + 0.3)
    row_top = row_y + row_height
    upper_y = [snap(row_top + 0.8 + index * PITCH) for index in range(len(UPPER))]
    drop_y = snap(upper_y[-1] + 1.0)
    array_y = snap(drop_y + 1.0)

    # ota below, mirrored so that every p net lies left of the centre line
    ota_left = snap(centre - ota_width / 2)
    placed_ota = part.place(ota_part, ota_left + ota_width, 0.0, mirror_x=True, prefix=lambda net: net)
    placed_array = part.place(array_part, 0.0, array_y, prefix=lambda net: net)

    # switch row: XSIP, XDACP, XSOUT, bank, XDACN and XSIN mirrored
    bank_x = snap(centre - bank.extent.width / 2)
    sout_x = snap(bank_x - GAP_ROW - switch.extent.width)
    dacp_x = snap(sout_x - 2 * GAP_ROW - converter.extent.width)
    sip_x = snap(dacp_x - GAP_ROW - switch.extent.width)
    dacn_x = snap(bank_x + bank.extent.width + 2 * GAP_ROW)
    sin_x = snap(dacn_x + converter.extent.width + GAP_ROW)
    row = {
        "XSIP": part.place(switch, sip_x, row_y, prefix=lambda net: net),
        "XDACP": part.place(converter, dacp_x, row_y, prefix=lambda net: net),
        "XSOUT": part.place(switch, sout_x, row_y, prefix=lambda net: net),
        "XBANK": part.place(bank, bank_x, row_y, prefix=lambda net: net),
        "XDACN": part.place(converter, dacn_x + converter.extent.width, row_y, mirror_x=True, prefix=lambda net: net),
        "XSIN": part.place(switch, sin_x + switch.extent.width, row_y, mirror_x=True, prefix=lambda net: net),
    }

    # pins facing each channel
    upper_pins = stubs(placed_array, array_y, {})
    lower_pins = stubs(placed_ota, ota_top, NETS["XOTA"])
    for name, placed in row.items():
        names = NETS.get(name, {})
        upper_pins += stubs(placed, row_top, names)
        lower_pins += stubs(placed, row_y, names)
    upper_pins = [(net, box) for net, box in upper_pins if net != "VSS"]

    # met4 drops over the bank from the array to channel B
    drop_x = {}
    for net, box in list(upper_pins):
        if net in DROPS and box.y0 >= array_y - 1e-6:
            x = box.cx
            drop_x[net] = x
            part.rect("met2", Box(box.x0, drop_y - 0.3, box.x1, array_y), net)
            via2(part, x, drop_y, net)
            via3(part, x, drop_y, net)
            bottom = lower_y[LOWER.index(net)]
            part.rect("met4", Box(x - DROP / 2, bottom - 0.25, x + DROP / 2, drop_y + 0.25), net)
            via3(part, x, bottom, net)
            if net not in UPPER:
                upper_pins.remove((net, box))

    # channel tracks: each pin runs straight to its net's track
    def route(tracks, heights, pins, toward):
        spans = {}
        for net, box in pins:
            if net not in tracks:
                raise KeyError(f"no track for {net}")
            y = heights[tracks.index(net)]
            if toward == "down":
                part.rect("met2", Box(box.x0, y - 0.185, box.x1, box.y0 + 0.01), net)
            else:
                part.rect("met2", Box(box.x0, box.y1 - 0.01, box.x1, y + 0.185), net)
            via2(part, box.cx, y, net)
            low, high = spans.get(net, (box.cx, box.cx))
            spans[net] = (min(low, box.cx), max(high, box.cx))
        return spans

    upper_spans = route(UPPER, upper_y, [(n, b) for n, b in upper_pins if b.y0 >= array_y - 1e-6], "down")
    for net, (low, high) in route(UPPER, upper_y, [(n, b) for n, b in upper_pins if b.y0 < array_y - 1e-6], "up").items():
        old = upper_spans.get(net, (low, high))
        upper_spans[net] = (min(old[0], low), max(old[1], high))
    lower_spans = route(LOWER, lower_y, [(n, b) for n, b in lower_pins if b.y0 >= row_y - 1e-6], "down")
    for net, (low, high) in route(LOWER, lower_y, [(n, b) for n, b in lower_pins if b.y0 < row_y - 1e-6], "up").items():
        old = lower_spans.get(net, (low, high))
        lower_spans[net] = (min(old[0], low), max(old[1], high))
    for net, x in drop_x.items():
        low, high = lower_spans.get(net, (x, x))
        lower_spans[net] = (min(low, x), max(high, x))

    for tracks, heights, spans, edges in ((UPPER, upper_y, upper_spans, UPPER_EDGES),
                                          (LOWER, lower_y, lower_spans, LOWER_EDGES)):
        for index, net in enumerate(tracks):
            y = heights[index]
            low, high = (0.0, width) if net == "VSS" else spans[net]
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            if edges.get(net) == "left":
                low = 0.2
                part.label("met3", 0.3, y, net)
            elif edges.get(net) == "right":
                high = width - 0.2
                part.label("met3", width - 0.3, y, net)
            part.rect("met3", Box(low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2), net)

    # unused delayed phase 2 complement, a port of the schematic
    part.rect("met3", Box(0.0, drop_y - TRACK / 2, 3.0, drop_y + TRACK / 2), "P2DB")
    part.label("met3", 0.3, drop_y, "P2DB")

    # supplies: full-width met1 rails joined by met2 straps at both edges
    rails = {
        "VSS": [(0.0, 1.0), (row_y, row_y + 0.8), (array_y, array_y + 1.0)],
        "VDD": [(ota_top - 1.5, ota_top), (row_top - 0.8, row_top)],
    }
    straps = {"VSS": [(0.5, 0.5 + STRAP), (width - 0.5 - STRAP, width - 0.5)],
              "VDD": [(1.0 + STRAP, 1.0 + 2 * STRAP), (width - 1.0 - 2 * STRAP, width - 1.0 - STRAP)]}
    for net, levels in rails.items():
        for y0, y1 in levels:
            part.rect("met1", Box(0.0, y0, width, y1), net)
        bottom = min(y0 for y0, _ in levels)
        top = max(y1 for _, y1 in levels)
        for x0, x1 in straps[net]:
            part.rect("met2", Box(x0, bottom, x1, top), net)
            for y0, y1 in levels:
                part.via("met1", "met2", Box(x0, y0, x1, y1), net)
        part.label("met2", straps[net][0][0] + STRAP / 2, (bottom + top) / 2, net)
    # ground tracks in channel B meet the straps on met3
    for index, net in enumerate(LOWER):
        if net == "VSS":
            for x0, x1 in straps["VSS"]:
                y = lower_y[index]
                part.via("met2", "met3", Box(x0, y - TRACK / 2, x1, y + TRACK / 2), "VSS")

    return part


def write(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    part = int1(layout)
    layout.write(str(path))
    return part


if __name__ == "__main__":
    import ota as ota_layout
    import switches as switch_layout

    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    built = write(folder / "int1.gds")
    print(f"int1 {built.extent.width:.2f} x {built.extent.height:.2f} um")

    # the parts alone, for their own drc and lvs
    ota_layout.write(str(folder / "ota.gds"))
    for cell in ("bsw", "dac"):
        switch_layout.write(str(folder / f"{cell}.gds"), cell)
