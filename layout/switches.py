import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Box, Part, mim, mos, snap, tap  # noqa: E402

# row template
HEIGHT = 12.0
RAIL = 0.8
N_DIFF = 1.75
P_DIFF = HEIGHT - 1.75
P_DIFF_OWN = HEIGHT - 2.3
FINGER = 1.0
OWN_FINGER = 0.5
BAND = 0.84
SIDE = 0.64

# channel tracks and port stubs
TRACK = 0.26
PITCH = 0.42
STUB = 0.4
SPACE = 0.14
LEVEL0 = N_DIFF + FINGER + 1.1 + 0.14 + TRACK / 2
LEVELS = int((P_DIFF_OWN - OWN_FINGER - 1.1 - 0.14 - TRACK / 2 - LEVEL0) / PITCH + 1e-6) + 1

# cut size, lower and upper enclosure (all sides, two opposite sides)
VIAS = {
    "via": (0.15, "met1", "met2", (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, "met2", "met3", (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, "met3", "met4", (0.06, 0.09), (0.065, 0.065)),
}


def enclosure(x, y, half, around, along, direction):
    if direction == "x":
        return Box(x - half - along, y - half - around, x + half + along, y + half + around)
    return Box(x - half - around, y - half - along, x + half + around, y + half + along)


def contact(part, cut, x, y, lower="x", upper="y"):
    """One cut at (x, y); lower and upper give the direction of each metal's longer enclosure."""
    size, low, high, (low_around, low_along), (high_around, high_along) = VIAS[cut]
    half = size / 2
    part.rect(cut, Box(x - half, y - half, x + half, y + half))
    part.rect(low, enclosure(x, y, half, low_around, low_along, lower))
    part.rect(high, enclosure(x, y, half, high_around, high_along, upper))


class Row:
    """A row cell: a lower row of transistors along the VSS rail, an upper one along the VDD rail, met1 tracks between."""

    def __init__(self, layout, name, levels):
        self.layout = layout
        self.name = name
        self.part = Part(layout, name)
        self.levels = dict(levels)
        self.columns = {}
        self.cursor = {"lower": 0.3, "upper": 0.3}
        self.supply_wells = []
        self.own_wells = {}
        self.devices = {}
        self.origins = {}
        self.strips = {}
        self.wiring = []
        self.vias = {}

    def junction(self, net, x):
        """The via from a met2 column down to the net's track; columns closer than a via pitch share one."""
        y = self.level(net)
        vias = self.vias.setdefault(net, [])
        for other in vias:
            if abs(other - x) < 0.4:
                self.met2(net, Box(min(x, other) - TRACK / 2, y - 0.16, max(x, other) + TRACK / 2, y + 0.16))
                return
        vias.append(x)
        contact(self.part, "via", x, y)

    def met2(self, net, box):
        self.wiring.append((net, box))
        return self.part.rect("met2", box)

    def level(self, net):
        index = self.levels[net]
        if not 0 <= index < LEVELS:
            raise ValueError(f"{self.name}: level {index} of {net} is outside the channel")
        return LEVEL0 + index * PITCH

    def skip(self, row, to=None, by=0.0):
        self.cursor[row] = (self.cursor[row] if to is None else to) + by

    # devices

    def device(self, key, kind, w, l, nf, source, gate, drain, gate_end="left", well=None, gap=0.25, at=None,
               upper=None, flip=False, source_column=0):
        """A transistor at its row's cursor, or with its origin at x = at.

        Nmos go in the lower row and pmos in the upper one unless upper says otherwise; well names the net
        of a pmos's own well; flip mirrors the device in x; source_column picks the source strip that is
        wired (0 the first, -1 the last).
        """
        cell = mos(self.layout, f"{self.name}_{key}", kind, w, l, nf, gate_ends=gate_end)
        finger = w / nf
        upper = kind == "p" if upper is None else upper
        row = "upper" if upper else "lower"
        y = (P_DIFF if well is None else P_DIFF_OWN) if upper else N_DIFF
        if finger > (FINGER if well is None else OWN_FINGER):
            raise ValueError(f"{self.name} {key}: finger {finger} is taller than the row")
        if at is None:
            x = self.cursor[row] + gap - cell.extent.x0
        else:
            x = at
        left = x - cell.extent.x1 if flip else x + cell.extent.x0
        if not flip and left < self.cursor[row] + 0.2:
            raise ValueError(f"{self.name} {key}: overlaps the device before it")
        self.part.place(cell, x, y, mirror_x=flip, mirror_y=upper, prefix=lambda net: None)
        self.cursor[row] = max(self.cursor[row], left + cell.extent.width)

        def placed(box):
            x0, x1 = (x - box.x1, x - box.x0) if flip else (x + box.x0, x + box.x1)
            y0, y1 = (y - box.y1, y - box.y0) if upper else (y + box.y0, y + box.y1)
            return Box(x0, y0, x1, y1)

        pins = {pin: placed(shapes[0][1]) for pin, shapes in cell.pins.items()}
        length = nf * l + (nf + 1) * 0.29
        diff = placed(Box(0, 0, length, finger))
        if kind == "p":
            (self.supply_wells if well is None else self.own_wells.setdefault(well, [])).append(diff.grown(0.18))

        pitch = l + 0.29
        strips = {"S": [0.145 + index * pitch for index in range(0, nf + 1, 2)],
                  "D": [0.145 + index * pitch for index in range(1, nf + 1, 2)]}
        rail = "VDD" if upper else "VSS"
        for pin, net in (("S", source), ("D", drain), ("G", gate)):
            box = pins[pin]
            if pin == "S" and net == rail:
                if upper:
                    self.part.rect("met1", Box(box.x0, box.y1, box.x1, HEIGHT - RAIL + 0.05))
                else:
                    self.part.rect("met1", Box(box.x0, RAIL - 0.05, box.x1, box.y0))
                continue
            if pin == "G":
                column = box.cx
            else:
                offset = strips[pin][source_column if pin == "S" else 0]
                column = x - offset if flip else x + offset
            self.riser(net, column, box.cy)
        self.devices[key] = pins
        self.origins[key] = x
        self.strips[key] = {pin: [x - offset if flip else x + offset for offset in offsets] for pin, offsets in strips.items()}
        return pins

    def strip(self, key, pin, index=0):
        """The x of a source or drain strip of a placed device."""
        return self.strips[key][pin][index]

    def well_tap(self, net, length=0.8, gap=0.4):
        """An n tap in a pmos's own well, at the upper row's cursor."""
        cell = tap(self.layout, f"{self.name}_{net}_tap", "n", length)
        x = self.cursor["upper"] + gap
        y = P_DIFF_OWN - OWN_FINGER / 2 - 0.17
        self.part.place(cell, x, y, prefix=lambda name: None)
        self.cursor["upper"] = x + cell.extent.x1
        self.own_wells.setdefault(net, []).append(Box(x, y, x + length, y + 0.34).grown(0.18, 0.25))
        pin = cell.pins["B"][0][1].moved(x, y)
        self.riser(net, pin.cx, pin.cy)
        return pin

    # wiring

    def riser(self, net, x, y):
        """met2 from a met1 point up or down to the net's track, or straight to its rail."""
        if net in ("VDD", "VSS") and net not in self.levels:
            rail = RAIL / 2 if net == "VSS" else HEIGHT - RAIL / 2
            contact(self.part, "via", x, y)
            contact(self.part, "via", x, rail)
            self.met2(net, Box(x - TRACK / 2, min(y, rail) - 0.16, x + TRACK / 2, max(y, rail) + 0.16))
            return
        level = self.level(net)
        contact(self.part, "via", x, y)
        self.junction(net, x)
        self.met2(net, Box(x - TRACK / 2, min(y, level) - 0.16, x + TRACK / 2, max(y, level) + 0.16))
        self.columns.setdefault(net, []).append(x)

    def drop(self, net, x, y):
        """met2 from a point already on met2 to the net's track."""
        level = self.level(net)
        self.junction(net, x)
        self.met2(net, Box(x - TRACK / 2, min(y, level - 0.16), x + TRACK / 2, max(y, level + 0.16)))
        self.columns.setdefault(net, []).append(x)

    def port(self, net, x, edge):
        """A 0.4 um met2 stub from the net's track to the top or bottom edge."""
        level = self.level(net)
        self.junction(net, x)
        y0, y1 = (0.0, level + 0.16) if edge == "bottom" else (level - 0.16, HEIGHT)
        stub = Box(x - STUB / 2, y0, x + STUB / 2, y1)
        self.met2(net, stub)
        self.part.pins.setdefault(net, []).append(("met2", stub))
        self.columns.setdefault(net, []).append(x)

    def tracks(self):
        found = {}
        for net, columns in self.columns.items():
            y = self.level(net)
            found[net] = Box(min(columns) - 0.16, y - TRACK / 2, max(columns) + 0.16, y + TRACK / 2)
        return found

    def clashes(self, tracks):
        """Wires of different nets that the plan puts closer than the metal spacing."""
        found = []
        for shapes in (self.wiring, list(tracks.items())):
            for index, (net, box) in enumerate(shapes):
                for other, near in shapes[index + 1:]:
                    grown = box.grown(SPACE - 0.001)
                    if net != other and grown.x0 < near.x1 and near.x0 < grown.x1 and grown.y0 < near.y1 and near.y0 < grown.y1:
                        found.append(f"{net} and {other} at x {box.cx:.2f}, {near.cx:.2f}")
        return found

    def finish(self, width):
        part = self.part
        tracks = self.tracks()
        clashes = self.clashes(tracks)
        if clashes:
            raise ValueError(f"{self.name}: wires too close: " + "; ".join(clashes))
        for box in tracks.values():
            part.rect("met1", box)

        # rails, taps and wells
        part.rect("met1", Box(0, 0, width, RAIL), "VSS")
        part.rect("met1", Box(0, HEIGHT - RAIL, width, HEIGHT), "VDD")
        # taps stop short of the sides, so that implants of abutting cells keep 0.38 apart
        substrate = tap(self.layout, f"{self.name}_ptap", "p", width - 0.66)
        part.place(substrate, 0.33, RAIL / 2 - 0.17, prefix=lambda name: None)
        supply = tap(self.layout, f"{self.name}_ntap", "n", width - 0.66)
        part.place(supply, 0.33, HEIGHT - BAND / 2 - 0.17, prefix=lambda name: None)
        part.rect("nwell", Box(0, HEIGHT - BAND, width, HEIGHT))
        merged = []
        for well in sorted(self.supply_wells, key=lambda box: box.x0):
            if merged and well.x0 - merged[-1].x1 < 1.27:
                merged[-1] = merged[-1].joined(well)
            else:
                merged.append(well)
        for well in merged:
            if well.x0 < SIDE or well.x1 > width - SIDE:
                raise ValueError(f"{self.name}: a supply well comes within {SIDE} um of a side")
            part.rect("nwell", Box(well.x0, well.y0, well.x1, HEIGHT))
        for net, boxes in self.own_wells.items():
            well = boxes[0]
            for box in boxes[1:]:
                well = well.joined(box)
            near = [other for other in merged if other.x0 < well.x1 + 1.27 and well.x0 < other.x1 + 1.27]
            if well.x0 < SIDE or well.x1 > width - SIDE or well.y1 > HEIGHT - BAND - 1.27 or near:
                raise ValueError(f"{self.name}: well of {net} is too close to the edge or a supply well")
            part.rect("nwell", well)
        part.rect("boundary", Box(0, 0, width, HEIGHT))
        if part.extent.x0 < 0 or part.extent.x1 > width or part.extent.y0 < 0 or part.extent.y1 > HEIGHT:
            raise ValueError(f"{self.name}: shapes outside the cell, {part.extent}")
        return part


# bootstrapped switch

BSW = {
    # key: kind, w, l, nf, source, gate, drain
    "mn0": ("n", 3.0, 0.15, 3, "B", "gate", "A"),
    "mp0": ("p", 2.0, 0.15, 2, "B", "ENB", "A"),
    "mp1": ("p", 2.0, 0.5, 4, "VDD", "gate", "top"),
    "mn1": ("n", 1.0, 0.15, 1, "VSS", "ENB", "bottom"),
    "mp2": ("p", 2.0, 0.15, 4, "top", "lift", "gate"),
    "mn2": ("n", 1.0, 0.15, 1, "A", "gate", "bottom"),
    "mn7": ("n", 1.0, 0.15, 1, "A", "EN", "bottom"),
    "mn3": ("n", 1.0, 0.15, 1, "bottom", "EN", "lift"),
    "mn4": ("n", 1.0, 0.15, 1, "bottom", "gate", "lift"),
    "mp3": ("p", 0.5, 0.15, 1, "VDD", "EN", "lift"),
    "mn5": ("n", 4.0, 0.15, 4, "cascode", "VDD", "gate"),
    "mn6": ("n", 1.0, 0.15, 2, "VSS", "ENB", "cascode"),
    "mp4": ("p", 0.5, 0.15, 1, "VDD", "ENB", "cascode"),
}

BSW_LEVELS = {"bottom": 0, "cascode": 1, "gate": 2, "A": 3, "lift": 4, "B": 5, "ENB": 6, "EN": 7, "top": 8}

CAP = 10.0


def draw_bsw(row, x0, name=lambda net: net):
    """The bootstrapped switch from x0 onwards; returns the x where it ends and the x of its port columns."""
    for net, index in BSW_LEVELS.items():
        if row.levels.setdefault(name(net), index) != index:
            raise ValueError(f"{row.name}: {name(net)} needs level {index} in the switch")

    def put(key, gate_end="left", at=None, well=None, gap=0.25):
        kind, w, l, nf, source, gate, drain = BSW[key]
        well = None if well is None else name(well)
        return row.device(name(key), kind, w, l, nf, name(source), name(gate), name(drain), gate_end, well, gap, at)

    # nmos row, mn5's gate strapped straight up to VDD
    # mn5's gate bar is on its right, so that the strap passes between mp2 and mp3 clear of the risers above.
    row.skip("lower", to=x0, by=0.6)
    for key, gap, end in (("mn1", 0.25, "left"), ("mn4", 0.25, "left"), ("mn7", 0.25, "left"), ("mn2", 0.25, "left"),
                          ("mn5", 0.65, "right"), ("mn3", 0.45, "left"), ("mn0", 0.25, "left"), ("mn6", 0.55, "left")):
        put(key, end, gap=gap)

    # mp1 and mp2 in a well of their own, tied to the top plate
    row.skip("upper", to=x0, by=SIDE + 0.18)
    tap_pin = row.well_tap(name("top"))
    put("mp1", "right", well="top", gap=0.35)
    put("mp2", "right", well="top")
    for key, partner in (("mp3", "mn3"), ("mp0", "mn0"), ("mp4", "mn6")):
        put(key, "right" if key == "mp0" else "left", at=row.origins[name(partner)])

    # bootstrap capacitor over the devices
    # The top plate leaves over the VDD rail, where its met3 island clears the capacitor by 1.34 um,
    # so that its wire to the tap of mp1 and mp2 stays short.
    part = row.part
    x_cap, y_cap = x0 + 1.05, 0.3
    plate = mim(row.layout, f"{row.name}_{name('c0')}", CAP)
    part.place(plate, x_cap, y_cap, prefix=lambda net: None)

    x_bottom = x_cap - 0.55
    y_bottom = row.level(name("bottom")) + 0.6
    part.rect("met3", Box(x_bottom - 0.165, y_bottom - 0.3, x_cap, y_bottom + 0.3))
    contact(part, "via2", x_bottom, y_bottom, "y", "y")
    row.drop(name("bottom"), x_bottom, y_bottom)

    x_top = tap_pin.cx
    y_top = HEIGHT - 0.18
    part.rect("met4", Box(x_top - 0.6, y_cap + CAP - 1.0, x_top + 0.2, y_top + 0.16))
    part.rect("met3", Box(x_top - 0.6, y_top - 0.16, x_top + 0.2, y_top + 0.16))
    contact(part, "via3", x_top - 0.3, y_top, "x", "x")
    contact(part, "via2", x_top, y_top, "x", "x")
    row.drop(name("top"), x_top, y_top)

    # port stubs beside the risers of mp0, and over the gates of mn3 and mn1
    columns = {"A": row.strip(name("mp0"), "D") + 0.1, "B": row.strip(name("mp0"), "S") - 0.1,
               "EN": row.devices[name("mn3")]["G"].cx, "ENB": row.devices[name("mn1")]["G"].cx}
    return max(row.cursor.values()), columns


# one cell a layout, however often it is placed
_cache = {}


def bsw(layout):
    """Subcircuit bsw, with A and B on the top edge and EN and ENB on the bottom edge."""
    key = (id(layout), "bsw")
    if key in _cache and _cache[key][0] is layout:
        return _cache[key][1]
    row = Row(layout, "bsw", BSW_LEVELS)
    end, columns = draw_bsw(row, 0.0)
    width = round(end + 0.4, 1)
    for net, edge in (("A", "top"), ("B", "top"), ("EN", "bottom"), ("ENB", "bottom")):
        row.port(net, columns[net], edge)
    part = row.finish(width)
    _cache[key] = (layout, part)
    return part


# reference gates and their enables

DAC = {
    # key: kind, w, l, nf, source, gate, drain
    "mn1": ("n", 1.0, 0.15, 1, "VSS", "Y", "not_y"),
    "mp1": ("p", 0.42, 1.0, 1, "VDD", "Y", "not_y"),
    "mn2": ("n", 1.0, 0.15, 1, "VSS", "YB", "not_yb"),
    "mp2": ("p", 0.42, 1.0, 1, "VDD", "YB", "not_yb"),
    "mn3": ("n", 0.84, 0.15, 1, "refp_mid1", "Y", "refp_off"),
    "mn4": ("n", 0.84, 0.15, 1, "refp_mid2", "not_yb", "refp_mid1"),
    "mn5": ("n", 0.84, 0.15, 1, "VSS", "P2D", "refp_mid2"),
    "mp3": ("p", 0.84, 0.15, 1, "VDD", "Y", "refp_off"),
    "mp4": ("p", 0.84, 0.15, 1, "VDD", "not_yb", "refp_off"),
    "mp5": ("p", 0.84, 0.15, 1, "VDD", "P2D", "refp_off"),
    "mn6": ("n", 0.42, 0.15, 1, "VSS", "refp_off", "refp_on"),
    "mp6": ("p", 0.84, 0.15, 1, "VDD", "refp_off", "refp_on"),
    "mn7": ("n", 0.84, 0.15, 1, "refn_mid1", "YB", "refn_off"),
    "mn8": ("n", 0.84, 0.15, 1, "refn_mid2", "not_y", "refn_mid1"),
    "mn9": ("n", 0.84, 0.15, 1, "VSS", "P2D", "refn_mid2"),
    "mp7": ("p", 0.84, 0.15, 1, "VDD", "YB", "refn_off"),
    "mp8": ("p", 0.84, 0.15, 1, "VDD", "not_y", "refn_off"),
    "mp9": ("p", 0.84, 0.15, 1, "VDD", "P2D", "refn_off"),
    "mn10": ("n", 0.42, 0.15, 1, "VSS", "refn_off", "refn_on"),
    "mp10": ("p", 0.84, 0.15, 1, "VDD", "refn_off", "refn_on"),
}

# each column holds an nmos under a pmos on the same gate
DAC_COLUMNS = ["6", "3", "4", "5", "2", "1", "9", "8", "7", "10"]

DAC_LEVELS = {
    "refp_mid1": 0, "refn_mid1": 0, "refp_mid2": 1, "refn_mid2": 1, "YB": 2, "not_yb": 3,
    "Y": 4, "not_y": 4, "OUT": 5, "refp_off": 6, "refn_off": 6, "refp_on": 7, "refn_on": 7, "P2D": 8,
}

# top edge stubs over the source of these pmos
DAC_PORTS = {"Y": "mp3", "P2D": "mp5", "OUT": "mp1", "YB": "mp7"}


def dac(layout):
    """Subcircuit dac, the REFP gate, its enable logic and the REFN gate, with every port on the top edge."""
    key = (id(layout), "dac")
    if key in _cache and _cache[key][0] is layout:
        return _cache[key][1]
    row = Row(layout, "dac", DAC_LEVELS)
    gates = {}
    for side, reference in (("refp", "REFP"), ("refn", "REFN")):
        ports = {"A": reference, "B": "OUT", "EN": f"{side}_on", "ENB": f"{side}_off", "VDD": "VDD", "VSS": "VSS"}
        gates[side] = lambda net, side=side, ports=ports: ports.get(net, f"x{side}_{net}")

    end, refp = draw_bsw(row, 0.0, gates["refp"])
    row.skip("lower", to=end)
    row.skip("upper", to=end)
    for column in DAC_COLUMNS:
        at = max(row.cursor.values()) + 1.0
        for kind in "np":
            part_key = f"m{kind}{column}"
            _, w, l, nf, source, gate, drain = DAC[part_key]
            row.device(part_key, kind, w, l, nf, source, gate, drain, at=at)
    for net, device in DAC_PORTS.items():
        row.port(net, row.strip(device, "S") - 0.1, "top")
    logic_end = max(row.cursor.values())

    end, refn = draw_bsw(row, logic_end + 0.85, gates["refn"])
    row.port("REFP", refp["A"], "top")
    row.port("REFN", refn["A"], "top")
    part = row.finish(round(end + 0.4, 1))
    _cache[key] = (layout, part)
    return part


# virtual-ground, plate and reset switches of int1

BANK = {
    # key: kind, w, l, nf, source, gate, drain
    "mtp1": ("n", 2.0, 0.15, 2, "TP", "P1", "VCMI"),
    "mtp2": ("n", 2.0, 0.15, 2, "TP", "P2", "XP"),
    "map1": ("n", 2.0, 0.15, 2, "AP", "P1", "VCMI"),
    "map2": ("n", 2.0, 0.15, 2, "AP", "P2", "XP"),
    "mhp1": ("n", 2.0, 0.15, 2, "HP", "P1", "NP"),
    "mhp2": ("n", 2.0, 0.15, 2, "HP", "P2", "VCMI"),
    "mrxp": ("n", 0.5, 0.15, 1, "VCMI", "RSTS", "XP"),
    "mrnp": ("n", 0.5, 0.15, 1, "VCMI", "RSTS", "NP"),
    "mrap": ("n", 0.5, 0.15, 1, "VCMI", "RSTS", "AP"),
    "mrhp": ("n", 0.5, 0.15, 1, "VCMI", "RSTS", "HP"),
    "mrg1": ("p", 1.0, 0.15, 1, "VDD", "RST", "RSTSB"),
    "mrg2": ("p", 1.0, 0.15, 1, "VDD", "P2", "RSTSB"),
    "mrg3": ("n", 1.0, 0.15, 1, "RSN", "RST", "RSTSB"),
    "mrg4": ("n", 1.0, 0.15, 1, "VSS", "P2", "RSN"),
    "mrg5": ("p", 1.0, 0.15, 1, "VDD", "RSTSB", "RSTS"),
    "mrg6": ("n", 0.5, 0.15, 1, "VSS", "RSTSB", "RSTS"),
}

# side p, lower and upper device of each column; side n is its mirror image
BANK_SIDE = [
    # lower, upper, upper gate end, upper source strip
    ("mrap", "mrhp", "left", 0),
    ("map1", "mtp1", "left", -1),
    ("mtp2", "map2", "left", -1),
    ("mhp2", "mhp1", "right", 0),
    ("mrnp", "mrxp", "left", 0),
]

# side p stubs, just right of a source or drain strip
BANK_STUBS = [("mrhp", "D", 0, "top"), ("mtp1", "S", -1, "top"), ("map2", "S", -1, "top"), ("mrxp", "D", 0, "top"),
              ("mrnp", "D", 0, "bottom")]

BANK_MIDDLE = [("mrg3", "mrg1"), ("mrg4", "mrg2"), ("mrg6", "mrg5")]

# XP and NP sit two tracks or more from the clocks, between quiet nets
BANK_LEVELS = {
    "VCMI": 0, "RSTS": 1, "NP": 2, "NN": 2, "TP": 3, "TN": 3, "XP": 4, "XN": 4,
    "AP": 5, "AN": 5, "P2": 6, "HP": 7, "HN": 7, "P1": 8, "RSN": 3, "RSTSB": 5, "RST": 7,
}

SIDE_NETS = {"TP": "TN", "AP": "AN", "HP": "HN", "XP": "XN", "NP": "NN"}


def twin(key):
    return key[:-1] + "n" if key.endswith("p") else key[:2] + "n" + key[3:]


def switch_bank(layout):
    """The switches of int1 outside its bootstrapped gates, side p on the left and its mirror image on the right."""
    key = (id(layout), "switch_bank")
    if key in _cache and _cache[key][0] is layout:
        return _cache[key][1]
    row = Row(layout, "switch_bank", BANK_LEVELS)

    def put(device, side="p", **options):
        kind, w, l, nf, source, gate, drain = BANK[device]
        if side == "n":
            device = twin(device)
            source, gate, drain = (SIDE_NETS.get(net, net) for net in (source, gate, drain))
        return row.device(device, kind, w, l, nf, source, gate, drain, **options)

    # side p
    stubs = []
    for lower, upper, gate_end, strip in BANK_SIDE:
        at = max(row.cursor.values()) + 1.0
        put(lower, at=at)
        put(upper, at=at, upper=True, gate_end=gate_end, source_column=strip)
    for device, pin, index, edge in BANK_STUBS:
        _, _, _, _, source, _, drain = BANK[device]
        stubs.append((source if pin == "S" else drain, row.strip(device, pin, index) + 0.1, edge))
    side_end = max(row.cursor.values())

    # reset enable in the middle, P1 dropped at its centre, quiet nets at its ends
    row.skip("lower", to=side_end, by=0.3)
    for lower, upper in BANK_MIDDLE:
        at = max(row.cursor.values()) + 1.0
        if lower == "mrg6":
            x_clock = row.strip("mrg4", "D") + TRACK / 2 + SPACE + STUB / 2
            at = x_clock + STUB / 2 + SPACE + 0.75
        put(lower, at=at)
        put(upper, at=at)
    gates = {key: row.devices[key]["G"].cx for key in ("mrg3", "mrg4", "mrg6")}
    stubs += [("RST", gates["mrg3"], "bottom"), ("P2", gates["mrg4"], "bottom"), ("VCMI", row.strip("mrg4", "S") - 0.1, "bottom"),
              ("P1", x_clock, "bottom"), ("RSTSB", gates["mrg6"], "bottom"), ("RSTS", row.strip("mrg6", "D") + 0.1, "bottom")]
    axis = snap((gates["mrg3"] - STUB / 2 + stubs[-1][1] + STUB / 2) / 2)

    # side n, mirrored about the middle
    for lower, upper, gate_end, strip in BANK_SIDE:
        at = 2 * axis - row.origins[lower]
        put(lower, "n", at=at, flip=True)
        put(upper, "n", at=at, flip=True, upper=True, gate_end=gate_end, source_column=strip)
    for net, x, edge in list(stubs):
        if net in SIDE_NETS:
            stubs.append((SIDE_NETS[net], 2 * axis - x, edge))
    for net, x, edge in stubs:
        row.port(net, x, edge)

    part = row.finish(2 * axis)
    _cache[key] = (layout, part)
    return part


def bank_schematic(path):
    """Writes the LVS reference of switch_bank from its device lines in int1.spice."""
    source = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "blocks", "int1.spice")
    names = {f"X{key.upper()}" for key in BANK} | {f"X{twin(key).upper()}" for key in BANK if not key.startswith("mrg")}
    lines = [line for line in open(source) if line.split() and line.split()[0] in names]
    if len(lines) != len(names):
        raise ValueError(f"int1.spice holds {len(lines)} of the {len(names)} switch_bank devices")
    ports = "TP TN AP AN HP HN XP XN NP NN VCMI P1 P2 RST RSTS RSTSB VDD VSS"
    with open(path, "w") as deck:
        deck.write(f".subckt switch_bank {ports}\n" + "".join(lines) + ".ends switch_bank\n")


def label_pins(part):
    for net, shapes in part.pins.items():
        layer, box = shapes[0]
        part.label(layer, box.cx, box.cy, net)


def write(path, cell="bsw"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    part = {"bsw": bsw, "dac": dac, "switch_bank": switch_bank}[cell](layout)
    label_pins(part)
    layout.write(path)
    return part


if __name__ == "__main__":
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "switches")
    os.makedirs(folder, exist_ok=True)
    bank_schematic(os.path.join(folder, "switch_bank.spice"))
    for cell in sys.argv[1:] or ["bsw", "dac", "switch_bank"]:
        part = write(os.path.join(folder, f"{cell}.gds"), cell)
        print(cell, part.extent)
