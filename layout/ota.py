import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import BAR, BAR_GAP, IMPLANT, LICON, POLY_END, SD, Box, Part, mim, snap, tap  # noqa: E402

BUS = 0.4
BUS_PITCH = 0.7


def via12(part, x, y, net=None):
    """A single via with its met1 landing drawn tall, so that risers a poly pitch apart keep their space."""
    part.rect("via", Box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    part.rect("met1", Box(x - 0.13, y - 0.16, x + 0.13, y + 0.16), net)
    part.rect("met2", Box(x - 0.16, y - 0.13, x + 0.16, y + 0.13), net)


def row(layout, name, kind, l, w, strips, gates, levels, bottom=None, base=None, ends=False, pad_out=0.75):
    """Fingers along x with strips[i], gates[i], strips[i + 1] in turn.

    Strips on the bottom net drop to a met1 bus under the diffusion, every other strip and gate
    rises on met1 to a met2 bus above it, at the level that levels gives its net, counted from base
    over the diffusion. A gate on the bottom net is a dummy at a row end, tied down beside the
    diffusion. With ends, gates are reached beyond the row ends instead of over the fingers, which
    short gates need.
    """
    part = Part(layout, name)
    count = len(gates)
    pitch = l + SD
    length = count * l + (count + 1) * SD
    diff = part.rect("diff", Box(0, 0, length, w))
    part.rect("nsdm" if kind == "n" else "psdm", diff.grown(IMPLANT))

    bar_y0 = w + BAR_GAP
    bar_y1 = bar_y0 + BAR
    base = bar_y1 + 0.45 if base is None else base
    if not isinstance(levels, dict):
        levels = {net: index for index, net in enumerate(levels)}
    level_y = {net: base + index * BUS_PITCH + BUS / 2 for net, index in levels.items()}
    taps = {}

    def rise(net, x, y0):
        yc = level_y[net]
        part.rect("met1", Box(x - 0.115, y0, x + 0.115, yc))
        via12(part, x, yc)
        for other in taps.get(net, []):
            if abs(other - x) < 0.7:
                part.rect("met1", Box(min(x, other) - 0.13, yc - 0.16, max(x, other) + 0.13, yc + 0.16))
        taps.setdefault(net, []).append(x)

    # poly
    for index in range(count):
        x = SD + index * pitch
        part.rect("poly", Box(x, -POLY_END, x + l, bar_y0))
    groups = []
    for index, net in enumerate(gates):
        if groups and groups[-1][0] == net:
            groups[-1][1].append(index)
        else:
            groups.append((net, [index]))
    licon_y0 = bar_y0 + 0.09
    licon_y1 = licon_y0 + LICON
    first_licon, last_licon = None, None
    for net, members in groups:
        x0 = SD + members[0] * pitch
        x1 = SD + members[-1] * pitch + l
        if x1 - x0 < LICON + 0.1:
            # a lone short gate: widen its bar to hold a licon
            x0, x1 = snap((x0 + x1) / 2 - 0.135), snap((x0 + x1) / 2 + 0.135)
        part.rect("poly", Box(x0, bar_y0, x1, bar_y1))
        cuts = part.cuts("licon", Box(x0 + 0.05, licon_y0, x1 - 0.05, licon_y1), LICON, LICON)
        span = cuts[0].joined(cuts[-1])
        first_licon = span if first_licon is None else first_licon
        last_licon = span
        gate_li = Box(span.x0 - 0.08, licon_y0, span.x1 + 0.08, licon_y1)
        if net == bottom or ends:
            # li out past the row end; a dummy goes down to the bottom bus, a gate up to its level
            left = members[0] == 0 and ends != "right"
            if not left and members[-1] != count - 1:
                raise ValueError(f"{name}: gate group {net} does not reach a row end")
            end = Box(-pad_out, licon_y0, gate_li.x0 + 0.1, licon_y1) if left else Box(gate_li.x1 - 0.1, licon_y0, length + pad_out, licon_y1)
            part.rect("li", gate_li.joined(end))
            pad = Box(-pad_out, licon_y0, -pad_out + 0.4, licon_y1) if left else Box(length + pad_out - 0.4, licon_y0, length + pad_out, licon_y1)
            part.cuts("mcon", pad.grown(-0.05, 0), 0.17, 0.19)
            if net == bottom:
                part.rect("met1", Box(pad.x0, -0.75, pad.x1, pad.y1 + 0.06))
            else:
                part.rect("met1", pad.grown(0, 0.06))
                rise(net, pad.cx, pad.y0 - 0.06)
            continue
        part.rect("li", gate_li)
        for order, index in enumerate(members):
            if order % 2:
                continue
            xc = SD + index * pitch + l / 2
            part.rect("mcon", Box(xc - 0.085, licon_y0, xc + 0.085, licon_y1))
            rise(net, xc, licon_y0 - 0.06)
    part.rect("npc", Box(first_licon.x0 - 0.1, licon_y0 - 0.1, last_licon.x1 + 0.1, licon_y1 + 0.1))

    # source and drain strips
    low = []
    for index, net in enumerate(strips):
        x = index * pitch
        column = Box(x + 0.06, 0.06, x + 0.06 + LICON, w - 0.06)
        licons = part.cuts("licon", column, LICON, LICON)
        span = licons[0].joined(licons[-1])
        li = part.rect("li", Box(x + 0.06, min(span.y0 - 0.08, w / 2 - 0.17), x + 0.06 + LICON, max(span.y1 + 0.08, w / 2 + 0.17)))
        mcons = part.cuts("mcon", Box(li.x0, max(li.y0, 0.0), li.x1, min(li.y1, w)), 0.17, 0.19)
        mspan = mcons[0].joined(mcons[-1])
        xc = x + SD / 2
        if net == bottom:
            low.append(part.rect("met1", Box(xc - 0.115, -0.45, xc + 0.115, mspan.y1 + 0.06)))
        else:
            rise(net, xc, mspan.y0 - 0.06)

    # buses
    if low:
        x0 = -0.75 if gates[0] == bottom else low[0].x0
        x1 = length + 0.75 if gates[-1] == bottom else low[-1].x1
        part.rect("met1", Box(x0, -0.75, x1, -0.45), bottom)
    for net, xs in taps.items():
        yc = level_y[net]
        part.rect("met2", Box(min(xs) - 0.16, yc - BUS / 2, max(xs) + 0.16, yc + BUS / 2), net)
    part.diff = diff
    return part


def reach(part, bus, x, net=None):
    """Carry a met2 bus sideways to x and drop a via there; the point on the via is returned."""
    y = bus.cy
    part.rect("met2", Box(min(bus.x0, x - 0.16), bus.y0, max(bus.x1, x + 0.16), bus.y1), net)
    via12(part, x, y, net)
    return y


def buses(placed, layer="met2"):
    """Per net, the union of the buses that one band of rows placed (all at the same level)."""
    found = {}
    for shapes in placed:
        for net, boxes in shapes.items():
            for shape_layer, box in boxes:
                if shape_layer == layer:
                    found[net] = box if net not in found else found[net].joined(box)
    return found


def unit_row(pattern, drains, gate_of, source, dummies=True):
    """Strips and gates of two-finger units around their drains, sources shared, with end dummies."""
    strips, gates = [source], []
    if dummies:
        gates.append(source)
        strips.append(source)
    for unit in pattern:
        gate = gate_of[unit]
        gates += [gate, gate]
        strips += [drains[unit], source]
    if dummies:
        gates.append(source)
        strips.append(source)
    return strips, gates


SLOT = 0.8
LEFT = ["S", "INP", "FN", "VBREF", "OUTN", "DN", "VBPC", "IB", "CMC", "supply"]
RIGHT = ["S", "INN", "FP", "VBNC", "OUTP", "DP", "supply"]

SINKS = "ABBAABBAABBAAB"
PAIR = "ABBAABBABBAABBA"

# tail T, tops A and B, reference C
# Every device has an odd number of units, so none of them can be exactly common-centroid. The row is
# symmetric about its centre with A and B exchanged and C just beside the centre, which keeps every
# centroid within half a unit of it.
MIRROR = "TBTATATTCTBTBTAT"


def core(body):
    """The amplifier and its bias between a VSS rail at y = 0 and a VDD rail on top, centred on x = 0."""
    layout = body.layout
    spots = {}

    # sinks, VBREF diode and right-end dummy
    y2 = 1.95
    levels = {"CMC": 0, "FN": 1, "FP": 2, "VBREF": 3, "VBPC": 4}
    base = 4.0 + 0.95
    strips, gates = unit_row(SINKS, {"A": "FN", "B": "FP"}, {"A": "CMC", "B": "CMC"}, "VSS", dummies=False)
    strips = ["VBREF"] + strips + ["VSS"]
    gates = ["VBREF"] + gates + ["VSS"]
    sinks = row(layout, "ota_sinks", "n", 1.0, 4.0, strips, gates, levels, "VSS", base)
    mnr3 = row(layout, "ota_mnr3", "n", 1.0, 1.5, ["VBPC", "VSS"], ["VBREF"], levels, "VSS", base)
    x_sinks = -sinks.diff.width / 2
    band = [body.place(sinks, x_sinks, y2), body.place(mnr3, x_sinks - 1.5 - mnr3.diff.width, y2)]
    c2 = buses(band)
    top2 = y2 + base + len(levels) * BUS_PITCH - (BUS_PITCH - BUS)

    # cascodes over a substrate tap
    t3 = snap(top2 + 0.6 + 0.17)
    y3 = snap(t3 + 0.75)
    levels = {"VBNC": 0, "FN": 1, "FP": 2, "OUTN": 3, "OUTP": 4}
    base = 12.0 + 0.95
    mn5 = row(layout, "ota_mn5", "n", 0.5, 12.0, ["FN", "OUTN", "FN"], ["VBNC"] * 2, levels, None, base)
    mn6 = row(layout, "ota_mn6", "n", 0.5, 12.0, ["FP", "OUTP", "FP"], ["VBNC"] * 2, levels, None, base)
    mnc1 = row(layout, "ota_mnc1", "n", 2.0, 0.5, ["VSS", "VBNC"], ["VBNC"], levels, "VSS", base)
    half = mnc1.diff.width / 2
    x6 = half + 2.0
    band = [
        body.place(mnc1, -half, y3),
        body.place(mn5, -x6 - mn5.diff.width, y3),
        body.place(mn6, x6, y3),
    ]
    c3 = buses(band)
    top3 = y3 + base + len(levels) * BUS_PITCH - (BUS_PITCH - BUS)
    substrate = tap(layout, "ota_ptap", "p", 20.0)
    body.place(substrate, -10.0, t3 - 0.17)
    spots["ptap"] = Box(-10.0, t3 - 0.135, 10.0, t3 + 0.135)

    # input pair, its own well tied to S by a tap between the rows
    reach_pair = 10.0 + 0.95 + 3 * BUS_PITCH + BUS
    middle = snap(top3 + 0.5 + reach_pair + 0.75)
    strips, gates = unit_row(PAIR, {"A": "FN", "B": "FP"}, {"A": "INP", "B": "INN"}, "S")
    upper = row(layout, "ota_pair_upper", "p", 0.5, 10.0, strips, gates, ["INP", "INN", "FN", "FP"], "S")
    flipped = "".join("B" if unit == "A" else "A" for unit in PAIR)
    strips, gates = unit_row(flipped, {"A": "FN", "B": "FP"}, {"A": "INP", "B": "INN"}, "S")
    lower = row(layout, "ota_pair_lower", "p", 0.5, 10.0, strips, gates, ["INN", "INP", "FP", "FN"], "S")
    width = upper.diff.width
    x4 = -width / 2
    c4 = buses([body.place(upper, x4, middle + 0.75)])
    c3p = buses([body.place(lower, x4, middle - 0.75, mirror_y=True)])
    well_tap = tap(layout, "ota_pair_tap", "n", width - 1.0)
    body.place(well_tap, x4 + 0.5, middle - 0.17)
    spots["S"] = body.rect("met1", Box(x4 - 0.75, middle - 0.3, x4 + width + 0.75, middle + 0.3))
    body.rect("nwell", Box(x4 - 1.0, middle - 11.2, x4 + width + 1.0, middle + 11.2))
    top4 = middle + 0.75 + reach_pair

    # pmos cascodes over a well tap
    t6 = snap(top4 + 0.6 + 0.17)
    y6 = snap(t6 + 0.75)
    levels = {"VBPC": 0, "DN": 1, "DP": 2, "OUTN": 3, "OUTP": 4}
    base = 10.0 + 0.95
    strips = ["DN"] + ["OUTN", "DN"] * 6
    mp9 = row(layout, "ota_mp9", "p", 0.5, 10.0, strips, ["VBPC"] * 12, levels, None, base)
    strips = ["DP"] + ["OUTP", "DP"] * 6
    mp10 = row(layout, "ota_mp10", "p", 0.5, 10.0, strips, ["VBPC"] * 12, levels, None, base)
    mpc1 = row(layout, "ota_mpc1", "p", 2.0, 4.5, ["VDD", "VBPC"], ["VBPC"], levels, "VDD", base)
    half = mpc1.diff.width / 2
    x6 = half + 2.0
    band = [
        body.place(mpc1, -half, y6),
        body.place(mp9, -x6 - mp9.diff.width, y6),
        body.place(mp10, x6, y6),
    ]
    c6 = buses(band)
    well = tap(layout, "ota_ntap", "n", 2 * x6 + 2 * mp9.diff.width)
    body.place(well, -x6 - mp9.diff.width, t6 - 0.17)
    spots["ntap"] = Box(-x6 - mp9.diff.width, t6 - 0.135, x6 + mp9.diff.width, t6 + 0.135)
    top6 = y6 + base + len(levels) * BUS_PITCH - (BUS_PITCH - BUS)

    # pmos mirror: tail, tops and reference in one row, sources up on the VDD rail
    levels = {"IB": 0, "DN": 1, "DP": 2, "VBREF": 3, "VBNC": 4, "S": 5}
    base = 10.0 + 0.95
    y7 = snap(top6 + 0.5 + base + len(levels) * BUS_PITCH - (BUS_PITCH - BUS))
    drains = {"T": "S", "A": "DN", "B": "DP", "C": "IB"}
    strips, gates = unit_row(MIRROR, drains, dict.fromkeys(drains, "IB"), "VDD")
    mirror = row(layout, "ota_mirror", "p", 0.5, 10.0, strips, gates, levels, "VDD", base)
    mpr1 = row(layout, "ota_mpr1", "p", 0.5, 10.0, ["VBREF", "VDD"], ["IB"], levels, "VDD", base)
    mpr2 = row(layout, "ota_mpr2", "p", 0.5, 5.0, ["VDD", "VBNC"], ["IB"], levels, "VDD", base)
    x = mirror.diff.width / 2
    x_left = -x - 0.75 - 1.0 - mpr1.diff.width
    x_right = x + 0.75 + 1.0
    band = [
        body.place(mirror, -x, y7, mirror_y=True),
        body.place(mpr1, x_left, y7, mirror_y=True),
        body.place(mpr2, x_right, y7, mirror_y=True),
    ]
    c7 = buses(band)
    x_end = x_right + mpr2.diff.width
    body.rect("nwell", Box(min(x_left, -x6 - mp9.diff.width) - 1.0, t6 - 0.6, max(x_end, x6 + mp9.diff.width) + 1.0, y7 + 1.95))
    rail = tap(layout, "ota_rail_ntap", "n", x_end - x_left)
    body.place(rail, x_left, y7 + 1.2 - 0.17)
    substrate = tap(layout, "ota_rail_ptap", "p", sinks.diff.width + mnr3.diff.width + 1.5)
    body.place(substrate, x_sinks - 1.5 - mnr3.diff.width, 0.75 - 0.17)

    spots.update(y7=y7, top=y7 + 1.95)
    return {"c2": c2, "c3": c3, "c3p": c3p, "c4": c4, "c6": c6, "c7": c7}, spots


CHANNEL = 23.6


def slot(net, side):
    """x of a net's vertical in the left or right channel of the core."""
    order = LEFT if side < 0 else RIGHT
    return side * (CHANNEL + 0.4 + order.index(net) * SLOT)


JOINS = {
    "FN": (-1, ["c2", "c3", "c3p", "c4"]),
    "FP": (1, ["c2", "c3", "c3p", "c4"]),
    "INP": (-1, ["c3p", "c4"]),
    "INN": (1, ["c3p", "c4"]),
    "OUTN": (-1, ["c3", "c6"]),
    "OUTP": (1, ["c3", "c6"]),
    "DN": (-1, ["c6", "c7"]),
    "DP": (1, ["c6", "c7"]),
    "VBPC": (-1, ["c2", "c6"]),
    "IB": (-1, ["c7"]),
    "CMC": (-1, ["c2"]),
    "VBREF": (-1, ["c2", "c7"]),
    "VBNC": (1, ["c3", "c7"]),
}
UP = ["INP", "INN", "OUTN", "OUTP", "IB"]
DOWN = ["OUTN", "OUTP", "CMC", "VBREF"]


def channels(body, bands, spots):
    """Verticals that join each net's buses; returns the met2 ends left at the core's top and bottom."""
    ends = {}
    up_at = spots["y7"] - 1.0
    down_at = 4.0
    for net, (side, names) in JOINS.items():
        x = slot(net, side)
        ys = [reach(body, bands[name][net], x) for name in names]
        if net in UP:
            via12(body, x, up_at)
            ys.append(up_at)
            ends[net] = body.rect("met2", Box(x - 0.2, up_at - 0.13, x + 0.2, spots["top"]))
        if net in DOWN:
            via12(body, x, down_at)
            ys.append(down_at)
            ends[net + "_down"] = body.rect("met2", Box(x - 0.15, 0.0, x + 0.15, down_at + 0.13))
        body.rect("met1", Box(x - 0.15, min(ys) - 0.16, x + 0.15, max(ys) + 0.16))

    # S from both sides, met1 straight out of the pair's middle bus
    for side in (-1, 1):
        x = slot("S", side)
        y = reach(body, bands["c7"]["S"], x)
        bus = spots["S"]
        body.rect("met1", Box(min(bus.x0, x - 0.15), bus.y0, max(bus.x1, x + 0.15), bus.y1))
        body.rect("met1", Box(x - 0.15, bus.y0, x + 0.15, y + 0.16))

    # taps to the supply verticals, which end on their rails
    for name, rail_y in (("ptap", 0.75), ("ntap", spots["y7"] + 1.2)):
        tap_box = spots[name]
        y = tap_box.cy
        for x in (tap_box.x0 + 0.5, tap_box.cx, tap_box.x1 - 0.5):
            via12(body, x, y)
        x0, x1 = slot("supply", -1), slot("supply", 1)
        body.rect("met2", Box(x0 - 0.16, y - 0.2, x1 + 0.16, y + 0.2))
        for x in (x0, x1):
            via12(body, x, y)
            body.rect("met1", Box(x - 0.2, min(y, rail_y), x + 0.2, max(y, rail_y)))
    return ends


# cmfb switches beside the bsw cells, on the same rails
HEIGHT = 12.0
RAIL = 0.8


def gates_cell(layout):
    """The plain transmission gates of the cmfb, nmos over the VSS rail, pmos under the VDD rail.

    Each strip joins its nmos and pmos on one met1 column and leaves on met2 at the top edge.
    The clocks leave on met2 at the bottom edge.
    """
    part = Part(layout, "ota_cmfb_gates")
    part.stubs = {}
    y_n, y_p = 1.75, HEIGHT - 1.75
    low = 4.0
    n_base = low - BUS / 2 - y_n
    p_base = y_p - low - BUS / 2
    n_levels = {"CSP": 0, "P1": 0, "P2": 0, "RST": 0, "CMC": 1, "VBREF": 1, "CSN": 2}
    p_levels = {"CSP": 0, "P1B": 0, "P2B": 0, "RSTB": 0, "CMC": -1, "VBREF": -1, "CSN": -2}
    strips = ["CSP", "CMC", "CSN", "VBREF", "CSP"]
    x_a = 1.6
    n_a = row(layout, "ota_tg_na", "n", 0.15, 1.0, strips, ["P1", "P1", "P2", "P2"], n_levels, None, n_base, True)
    p_a = row(layout, "ota_tg_pa", "p", 0.15, 1.0, strips, ["P1B", "P1B", "P2B", "P2B"], p_levels, None, p_base, True, 1.35)
    part.place(n_a, x_a, y_n, prefix=lambda net: None)
    part.place(p_a, x_a, y_p, mirror_y=True, prefix=lambda net: None)
    length = n_a.diff.width
    x_b = x_a + length + 1.95
    n_levels = dict(n_levels, VBREF=2)
    p_levels = dict(p_levels, VBREF=-2)
    n_b = row(layout, "ota_tg_nb", "n", 0.15, 1.0, ["CMC", "VBREF"], ["RST"], n_levels, None, n_base, "right")
    p_b = row(layout, "ota_tg_pb", "p", 0.15, 1.0, ["CMC", "VBREF"], ["RSTB"], p_levels, None, p_base, "right", 1.35)
    part.place(n_b, x_b, y_n, prefix=lambda net: None)
    part.place(p_b, x_b, y_p, mirror_y=True, prefix=lambda net: None)
    width = snap(x_b + n_b.diff.width + 1.35 + 0.6)

    # strips up, clocks down
    pitch = 0.15 + SD
    ups = [("CSP", x_a, 0, 0), ("CMC", x_a, 1, 1), ("CSN", x_a, 2, 2), ("VBREF", x_a, 3, 1), ("CMC", x_b, 0, 1), ("VBREF", x_b, 1, 2)]
    for net, x0, index, level in ups:
        x = x0 + index * pitch + SD / 2
        y = y_n + n_base + level * BUS_PITCH + BUS / 2
        stub = part.rect("met2", Box(x - 0.115, y, x + 0.115, HEIGHT))
        part.stubs.setdefault(net, []).append(stub)
    downs = [("P1", x_a - 0.55), ("P1B", x_a - 1.15), ("P2", x_a + length + 0.55), ("P2B", x_a + length + 1.15),
             ("RST", x_b + n_b.diff.width + 0.55), ("RSTB", x_b + n_b.diff.width + 1.15)]
    for net, x in downs:
        stub = part.rect("met2", Box(x - 0.15, 0.0, x + 0.15, low))
        part.stubs.setdefault(net, []).append(stub)

    # rails, taps and the supply well
    part.rect("met1", Box(0, 0, width, RAIL), "VSS")
    part.rect("met1", Box(0, HEIGHT - RAIL, width, HEIGHT), "VDD")
    part.place(tap(layout, "ota_tg_ptap", "p", width - 0.66), 0.33, RAIL / 2 - 0.17, prefix=lambda net: None)
    part.place(tap(layout, "ota_tg_ntap", "n", width - 0.66), 0.33, HEIGHT - 0.42 - 0.17, prefix=lambda net: None)
    part.rect("nwell", Box(0, y_p - 1.0 - 0.9, width, HEIGHT))
    return part


def capacitor(body, name, side, x, y, bottom_at, top_at):
    """A MIM with its lower left corner at (x, y), both plates taken down to met2 below it.

    bottom_at and top_at are the x of the two landings; the top plate lands on a met3 island
    1.6 um below the capacitor, clear of the 1.34 um that capm keeps from other met3.
    Returns the met2 landings of the bottom and top plates.
    """
    body.place(mim(body.layout, name, side), x, y, prefix=lambda net: None)
    tab = Box(bottom_at - 0.3, y - 0.9, bottom_at + 0.3, y)
    body.rect("met3", tab)
    bottom = Box(bottom_at - 0.25, y - 0.9, bottom_at + 0.25, y - 0.4)
    body.via("met2", "met3", bottom)
    island = Box(top_at - 0.25, y - 2.1, top_at + 0.25, y - 1.6)
    body.rect("met4", Box(top_at - 0.3, island.y0, top_at + 0.3, y + 0.5))
    body.via("met2", "met4", island)
    return bottom, island


# cmfb band under the core
AB_LEVELS = ["VCM", "OSN", "OSP", "CSN", "CSP", "VBREF", "CMC", "OUTN", "OUTP"]
CLOCK_LEVELS = ["P1", "P1B", "P2", "P2B", "RST", "RSTB"]
SWITCHES = [
    # instance, A, B, EN, ENB, mirrored
    ("svn", "VCM", "OSN", "P2", "P2B", False),
    ("son", "OUTN", "OSN", "P1", "P1B", False),
    ("sop", "OUTP", "OSP", "P1", "P1B", True),
    ("svp", "VCM", "OSP", "P2", "P2B", True),
    ("srv", "VCM", "OUTP", "RST", "RSTB", True),
]
GAP = 1.5


def ota(layout):
    """Subcircuit ota: lower left corner at (0, 0), ports on met2 stubs at the top edge."""
    from switches import bsw

    body = Part(layout, "ota_body")
    bands, spots = core(body)
    ends = channels(body, bands, spots)
    top = spots["top"]

    # switch row: bsw cells either side of the plain gates
    ab_bottom = -6.8
    row_y = ab_bottom - HEIGHT
    clock_top = row_y
    switch = bsw(layout)
    gates = gates_cell(layout)
    cell = switch.extent.width
    half = gates.extent.width / 2
    lefts = {"svn": -half - 2 * GAP - 2 * cell, "son": -half - GAP - cell,
             "sop": half + GAP, "svp": half + 2 * GAP + cell, "srv": half + 3 * GAP + 2 * cell}
    drops_below, drops_clock = [], []
    for name, a, b, en, enb, flip in SWITCHES:
        x = lefts[name] + (cell if flip else 0.0)
        placed = body.place(switch, x, row_y, mirror_x=flip, prefix=lambda net: None)
        for pin, net in (("A", a), ("B", b), ("EN", en), ("ENB", enb)):
            stub = switch.pin(pin)
            stub = Box(x - stub.x1, stub.y0, x - stub.x0, stub.y1) if flip else stub.moved(x, 0)
            if pin in ("A", "B"):
                drops_below.append((net, stub.cx, 0.4))
            else:
                drops_clock.append((net, stub.cx, 0.4))
    body.place(gates, -half, row_y, prefix=lambda net: None)
    for net, stubs in gates.stubs.items():
        for stub in stubs:
            if stub.y1 >= HEIGHT - 0.01:
                drops_below.append((net, stub.cx - half, stub.width))
            else:
                drops_clock.append((net, stub.cx - half, stub.width))
    row_x0 = lefts["svn"]
    row_x1 = lefts["srv"] + cell

    # capacitors beside the core, P mirrored from N
    # The sampling capacitors sit above the sense capacitors and 3 um further in, so that their
    # drops pass beside the sense capacitors rather than under them.
    drops_above = []
    for name, side, x_sample, x_sense in (("n", -1, -42.0, -45.0), ("p", 1, 32.0, 35.0)):
        sampled = "CSN" if side < 0 else "CSP"
        plate = "OSN" if side < 0 else "OSP"
        out = "OUTN" if side < 0 else "OUTP"
        bottom, island = capacitor(body, f"ota_cc{name}", 10.0, x_sense, 3.0,
                                   x_sense + (2.0 if side < 0 else 8.0), x_sense + (3.25 if side < 0 else 6.75))
        drops_above += [(out, bottom.cx, bottom.cy), ("CMC", island.cx, island.cy)]
        bottom, island = capacitor(body, f"ota_cs{name}", 10.0, x_sample, 16.0,
                                   x_sample + (8.4 if side < 0 else 1.6), x_sample + (9.6 if side < 0 else 0.4))
        drops_above += [(plate, bottom.cx, bottom.cy), (sampled, island.cx, island.cy)]
    for net in DOWN:
        end = ends[net + "_down"]
        drops_above.append((net, end.cx, end.y1))

    # channel between the switch row and the core
    level = {net: ab_bottom + 0.6 + index * BUS_PITCH for index, net in enumerate(AB_LEVELS)}
    x_vdd = (min(row_x0, -45.2) - 1.0, max(row_x1, 45.2) + 1.0)
    x_vcm = x_vdd[1] + 4 * SLOT
    spans = {}
    for net, x, width in drops_below:
        y = level[net]
        body.rect("met2", Box(x - width / 2, ab_bottom, x + width / 2, y + 0.13))
        via12(body, x, y)
        spans.setdefault(net, []).append(x)
    for net, x, y_from in drops_above:
        y = level[net]
        body.rect("met2", Box(x - 0.15, y - 0.13, x + 0.15, y_from))
        via12(body, x, y)
        spans.setdefault(net, []).append(x)
    spans["VCM"].append(x_vcm)
    via12(body, x_vcm, level["VCM"])
    pins = {"VCM": body.rect("met2", Box(x_vcm - 0.2, level["VCM"] - 0.13, x_vcm + 0.2, top))}
    for net, xs in spans.items():
        y = level[net]
        body.rect("met1", Box(min(xs) - 0.2, y - BUS / 2, max(xs) + 0.2, y + BUS / 2))

    # clock channel under the switch row
    level = {net: clock_top - 0.6 - index * BUS_PITCH for index, net in enumerate(CLOCK_LEVELS)}
    x_clock = {}
    for index, net in enumerate(["P1", "P1B", "P2", "P2B"]):
        x_clock[net] = x_vdd[0] - (index + 1) * SLOT
    for index, net in enumerate(["RST", "RSTB"]):
        x_clock[net] = x_vdd[1] + (index + 1) * SLOT
    spans = {net: [x] for net, x in x_clock.items()}
    for net, x, width in drops_clock:
        y = level[net]
        body.rect("met2", Box(x - max(width, 0.3) / 2, y - 0.13, x + max(width, 0.3) / 2, clock_top))
        via12(body, x, y)
        spans[net].append(x)
    for net, xs in spans.items():
        y = level[net]
        body.rect("met1", Box(min(xs) - 0.2, y - BUS / 2, max(xs) + 0.2, y + BUS / 2))
        via12(body, x_clock[net], y)
        pins[net] = body.rect("met2", Box(x_clock[net] - 0.2, y - 0.13, x_clock[net] + 0.2, top))
    bottom = min(level.values()) - BUS / 2 - 0.3 - 1.0

    # rails: core VSS and VDD across the whole part, the switch row's own, and VSS at the bottom edge
    x0 = min(x_clock.values()) - 0.6
    x1 = x_vcm + 0.6
    rails = {
        "VSS": body.rect("met1", Box(x0, bottom, x1, bottom + 1.0)),
        "VDD": body.rect("met1", Box(x0, spots["y7"] + 0.45, x1, top)),
    }
    body.rect("met1", Box(x0, 0.0, x1, 1.5))
    body.rect("met1", Box(row_x0, row_y, row_x1, row_y + RAIL))
    body.rect("met1", Box(x_vdd[0] - 0.2, row_y + HEIGHT - RAIL, x_vdd[1] + 0.2, row_y + HEIGHT))
    for x in x_vdd:
        via12(body, x, row_y + HEIGHT - RAIL / 2)
        via12(body, x, spots["y7"] + 1.2)
        body.rect("met2", Box(x - 0.2, row_y + HEIGHT - RAIL / 2 - 0.13, x + 0.2, spots["y7"] + 1.33))
    gaps = [lefts["son"] - GAP / 2, -half - GAP / 2, half + GAP / 2, lefts["svp"] - GAP / 2, lefts["srv"] - GAP / 2]
    for x in gaps:
        for y in (bottom + 0.5, row_y + RAIL / 2, 0.75):
            via12(body, x, y)
        body.rect("met2", Box(x - 0.2, bottom + 0.37, x + 0.2, 0.88))

    # the part, lower left corner at the origin
    for net, end in ends.items():
        if not net.endswith("_down"):
            pins[net] = end
    part = Part(layout, "ota")
    dx, dy = -x0, -bottom
    part.place(body, dx, dy, prefix=lambda net: None)
    for net, box in pins.items():
        part.pins[net] = [("met2", box.moved(dx, dy))]
    for net, box in rails.items():
        part.pins[net] = [("met1", box.moved(dx, dy))]
    return part


def write(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    part = ota(layout)
    for net, shapes in part.pins.items():
        layer, box = shapes[0]
        y = box.y1 - 0.2 if layer == "met2" else box.cy
        part.label(layer, box.cx, y, net)
    layout.write(path)
    return part


if __name__ == "__main__":
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "ota")
    os.makedirs(folder, exist_ok=True)
    part = write(os.path.join(folder, "ota.gds"))
    print("ota", part.extent)
    for net, shapes in part.pins.items():
        layer, box = shapes[0]
        print(f"{net:6s} {layer} x {box.cx:.3f} {box}")
