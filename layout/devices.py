import math

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut size, cut spacing, lower and upper enclosure (all sides, then the extra on two opposite sides)
CUTS = {
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "poly": 0.15}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "poly": 0.21}

GRID = 0.005
LICON = 0.17
SD = 0.29  # source or drain strip between gates: one licon and 0.06 to each gate
POLY_END = 0.13
BAR = 0.35  # gate bar, a licon and 0.09 of poly around it
BAR_GAP = 0.15  # diffusion to gate bar, keeps the gate licon 0.24 from the diffusion
IMPLANT = 0.125
WELL = 0.18


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(snap(value) * 1000))


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def joined(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f})"


class Part:
    """A cell with the shapes that its nets can be reached on."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.extent = None

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, box, net=None):
        self.cell.shapes(self.layer(layer)).insert(kdb.Box(nm(box.x0), nm(box.y0), nm(box.x1), nm(box.y1)))
        if layer not in ("nwell", "nsdm", "psdm", "npc", "boundary"):
            self.extent = box if self.extent is None else self.extent.joined(box)
        if net is not None:
            self.pins.setdefault(net, []).append((layer, box))
        return box

    def label(self, layer, x, y, text):
        number, _ = LABELS[layer]
        index = self.layout.layer(number, 5)
        self.cell.shapes(index).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))

    def place(self, part, x, y, mirror_x=False, mirror_y=False, prefix=None):
        """Instance another part with its origin at (x, y); its pins are copied, renamed by prefix."""
        if mirror_x and mirror_y:
            rotation, sx, sy = kdb.Trans.R180, -1, -1
        elif mirror_x:
            rotation, sx, sy = kdb.Trans.M90, -1, 1
        elif mirror_y:
            rotation, sx, sy = kdb.Trans.M0, 1, -1
        else:
            rotation, sx, sy = kdb.Trans.R0, 1, 1
        self.cell.insert(kdb.CellInstArray(part.cell.cell_index(), kdb.Trans(rotation, nm(x), nm(y))))
        placed = {}
        for net, shapes in part.pins.items():
            name = net if prefix is None else prefix(net)
            if name is None:
                continue
            for layer, box in shapes:
                moved = Box(x + sx * box.x0, y + sy * box.y0, x + sx * box.x1, y + sy * box.y1)
                placed.setdefault(name, []).append((layer, moved))
                self.pins.setdefault(name, []).append((layer, moved))
        bound = part.extent
        if bound is not None:
            moved = Box(x + sx * bound.x0, y + sy * bound.y0, x + sx * bound.x1, y + sy * bound.y1)
            self.extent = moved if self.extent is None else self.extent.joined(moved)
        return placed

    def pin(self, net, layer=None):
        """The first shape of a net, on a layer if given."""
        for shape_layer, box in self.pins.get(net, []):
            if layer is None or shape_layer == layer:
                return box
        raise KeyError(f"{self.cell.name}: no pin {net} on {layer}")

    def shapes(self, net, layer=None):
        return [box for shape_layer, box in self.pins.get(net, []) if layer is None or shape_layer == layer]

    # cuts and wires

    def cuts(self, cut, box, size=None, space=None):
        """An array of cut squares centred in box; at least one."""
        size = CUTS[cut][0] if size is None else size
        space = CUTS[cut][1] if space is None else space
        boxes = []
        nx = max(1, int(math.floor((box.width - size) / (size + space) + 1e-9)) + 1)
        ny = max(1, int(math.floor((box.height - size) / (size + space) + 1e-9)) + 1)
        x0 = snap(box.cx - (nx * size + (nx - 1) * space) / 2)
        y0 = snap(box.cy - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                boxes.append(self.rect(cut, Box(x, y, x + size, y + size)))
        return boxes

    def via(self, lower, upper, box, net=None):
        """Cuts from metal lower up to metal upper over box, with every metal between grown to enclose them."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            low, high = METALS[index], METALS[index + 1]
            cut = CUT_BETWEEN[(low, high)]
            size, _, (low_all, low_end), (high_all, high_end) = CUTS[cut]
            inner = box.grown(-max(low_end, high_end), -max(low_end, high_end))
            if inner.width < size or inner.height < size:
                inner = Box(box.cx - size / 2, box.cy - size / 2, box.cx + size / 2, box.cy + size / 2)
            placed = self.cuts(cut, inner)
            span = placed[0]
            for square in placed[1:]:
                span = span.joined(square)
            self.rect(low, self.enclosure(span, low_all, low_end, low, box), net)
            self.rect(high, self.enclosure(span, high_all, high_end, high, box), net)

    def enclosure(self, span, around, extra, metal, box):
        """Metal around a cut array: at least the drawn box, and its enclosure rules met in x."""
        grown = span.grown(around + extra, around) if span.width >= span.height else span.grown(around, around + extra)
        grown = grown.joined(box) if box.width >= WIDTH[metal] and box.height >= WIDTH[metal] else grown
        width = max(grown.width, WIDTH[metal])
        height = max(grown.height, WIDTH[metal])
        return Box(snap(grown.cx - width / 2), snap(grown.cy - height / 2), snap(grown.cx + width / 2), snap(grown.cy + height / 2))

    def wire(self, layer, points, width=None, net=None):
        """Straight segments through points, each a rectangle of the layer's width or more."""
        width = WIDTH[layer] if width is None else width
        half = width / 2
        boxes = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{self.cell.name}: wire segment {x0, y0} to {x1, y1} is not straight")
            box = Box(snap(min(x0, x1) - half), snap(min(y0, y1) - half), snap(max(x0, x1) + half), snap(max(y0, y1) + half))
            boxes.append(self.rect(layer, box, net))
        return boxes


def mos(layout, name, kind, w, l, nf=1, gate_ends="both"):
    """A transistor of nf fingers along x with its gates joined by a bar above the diffusion.

    Pins: S on met1 below the diffusion, D on met1 above the gate bar, G on met1 at the bar's ends.
    Fingers alternate source and drain, starting with a source.
    """
    part = Part(layout, name)
    finger = w / nf
    pitch = l + SD
    length = nf * l + (nf + 1) * SD
    diff = part.rect("diff", Box(0, 0, length, finger))
    implant = "nsdm" if kind == "n" else "psdm"
    part.rect(implant, diff.grown(IMPLANT))
    if kind == "p":
        part.rect("nwell", diff.grown(WELL))

    bar = Box(0, finger + BAR_GAP, length, finger + BAR_GAP + BAR)
    for index in range(nf):
        x = SD + index * pitch
        part.rect("poly", Box(x, -POLY_END, x + l, bar.y0))
    part.rect("poly", bar)
    contact_row = Box(bar.x0 + 0.05, bar.y0 + 0.09, bar.x1 - 0.05, bar.y0 + 0.09 + LICON)
    gate_licons = part.cuts("licon", contact_row, LICON, LICON)
    span = gate_licons[0].joined(gate_licons[-1])
    part.rect("npc", span.grown(0.1))

    # source and drain strips
    strip_top = finger + BAR_GAP + BAR + 0.3
    strip_bottom = -0.45
    sources, drains = [], []
    for index in range(nf + 1):
        x = index * pitch
        column = Box(x + 0.06, 0.06, x + 0.06 + LICON, finger - 0.06)
        licons = part.cuts("licon", Box(column.x0, column.y0, column.x1, column.y1), LICON, LICON)
        reach = licons[0].joined(licons[-1])
        li = part.rect("li", Box(x + 0.06, min(reach.y0 - 0.08, finger / 2 - 0.17), x + 0.06 + LICON, max(reach.y1 + 0.08, finger / 2 + 0.17)))
        mcons = part.cuts("mcon", Box(li.x0, max(li.y0, 0.0), li.x1, min(li.y1, finger)), 0.17, 0.19)
        mspan = mcons[0].joined(mcons[-1])
        centre = x + SD / 2
        if index % 2 == 0:
            strip = part.rect("met1", Box(centre - 0.115, strip_bottom, centre + 0.115, mspan.y1 + 0.06))
            sources.append(strip)
        else:
            strip = part.rect("met1", Box(centre - 0.115, mspan.y0 - 0.06, centre + 0.115, strip_top))
            drains.append(strip)

    # buses
    source_bus = Box(sources[0].x0, strip_bottom - 0.3, sources[-1].x1, strip_bottom)
    part.rect("met1", source_bus, "S")
    if drains:
        drain_bus = Box(drains[0].x0, strip_top, drains[-1].x1, strip_top + 0.3)
        part.rect("met1", drain_bus, "D")

    # gate bar on li, reached on met1 beyond the outer strips
    gate_li = Box(span.x0 - 0.08, span.y0, span.x1 + 0.08, span.y1)
    ends = []
    if gate_ends in ("both", "left"):
        ends.append(Box(-0.75, gate_li.y0, gate_li.x0 + 0.1, gate_li.y1))
    if gate_ends in ("both", "right"):
        ends.append(Box(gate_li.x1 - 0.1, gate_li.y0, length + 0.75, gate_li.y1))
    gate_li = gate_li.joined(ends[0]).joined(ends[-1])
    part.rect("li", gate_li)
    for end in ends:
        pad = Box(end.x0, end.y0, end.x0 + 0.4, end.y1) if end.x0 < 0 else Box(end.x1 - 0.4, end.y0, end.x1, end.y1)
        part.cuts("mcon", pad.grown(-0.05, 0), 0.17, 0.19)
        part.rect("met1", pad.grown(0.0, 0.06), "G")
    return part


def tap(layout, name, kind, length, width=0.34):
    """A substrate (kind "p") or well (kind "n") tap strip along x, contacted on li and met1 (pin B)."""
    part = Part(layout, name)
    body = part.rect("tap", Box(0, 0, length, width))
    implant = "psdm" if kind == "p" else "nsdm"
    part.rect(implant, body.grown(IMPLANT))
    if kind == "n":
        well = body.grown(WELL)
        part.rect("nwell", well.grown(0, max(0, (0.84 - well.height) / 2)))
    inner = body.grown(-0.12, -(width - LICON) / 2)
    part.cuts("licon", inner, LICON, LICON)
    part.rect("li", Box(inner.x0 - 0.08, body.y0 + (width - LICON) / 2, inner.x1 + 0.08, body.y1 - (width - LICON) / 2))
    row = Box(inner.x0, body.cy - 0.085, inner.x1, body.cy + 0.085)
    mcons = part.cuts("mcon", row, 0.17, 0.19)
    span = mcons[0].joined(mcons[-1])
    part.rect("met1", Box(span.x0 - 0.06, span.y0 - 0.03, span.x1 + 0.06, span.y1 + 0.03).grown(0, 0.02), "B")
    return part


def mim(layout, name, side, contact_space=1.0):
    """A cap_mim_m3_1 of side x side: top plate (pin T) on met4, bottom plate (pin B) on met3."""
    part = Part(layout, name)
    cap = part.rect("capm", Box(0, 0, side, side))
    part.rect("met3", cap.grown(0.14), "B")
    contacts = cap.grown(-0.14 - 0.06)
    part.cuts("via3", contacts, 0.2, contact_space)
    part.rect("met4", cap.grown(-0.06), "T")
    return part
