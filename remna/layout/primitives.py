"""Drawing of the primitives with klayout.db."""

import math

import klayout.db as db

from ..kit import LAYERS, LEG_ROW_TRACK, RULES, snap
from ..primitives import CapArray, CurrentMirror, DiffPair, GuardRing, LegRow, UnitMos

R = RULES


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        shape = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def pin(self, name, text, x1, y1, x2, y2):
        """Mark a port: a pin shape over the wire and its label at the centre."""
        self.box(name + "_pin", x1, y1, x2, y2)
        x, y = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
        self.cell.shapes(self.layer(name + "_label")).insert(db.DText(text, db.DTrans(x, y)))

    def bbox(self, name):
        region = db.Region(self.cell.begin_shapes_rec(self.layer(name)))
        return region.bbox().to_dtype(self.layout.dbu)

    def outline(self):
        """Draw the cell's outline on the boundary layer over every drawn layer, the markers included."""
        boundary = self.layer("boundary")
        if self.cell.shapes(boundary).is_empty():
            self.cell.shapes(boundary).insert(self.cell.bbox())

    def write(self, path):
        # Magic takes the outline as the cell's fixed box, which the LEF's size follows
        self.outline()
        self.layout.write(str(path))


def cut_row(start, stop, size, space, margin):
    """Centres of the most cuts of one size that fit between start and stop, on the grid.

    A centre off the grid would be drawn as a cut 5 nm too narrow, so each centre is
    snapped, and a cut is dropped where the snapped row would eat into a margin.
    """
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room + space) / (size + space) + 1e-9)))
    pitch = size + space
    while True:
        first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
        cuts = [snap(first + i * pitch) for i in range(count)]
        inside = cuts[0] - size / 2 >= start + margin - 1e-9 and cuts[-1] + size / 2 <= stop - margin + 1e-9
        if inside or count == 1:
            return cuts
        count -= 1


def via1(canvas, x, y):
    x, y = snap(x), snap(y)
    half = R["via"] / 2
    pad = half + R["met_via"]
    canvas.box("via", x - half, y - half, x + half, y + half)
    canvas.box("met1", x - pad, y - pad, x + pad, y + pad)
    canvas.box("met2", x - pad, y - pad, x + pad, y + pad)


def poly_contact(canvas, x, y):
    """Licon on poly with its nitride cut, li1 pad and mcon, centred on (x, y)."""
    x, y = snap(x), snap(y)
    half = R["licon"] / 2
    canvas.box("licon", x - half, y - half, x + half, y + half)
    poly = half + R["poly_licon"]
    canvas.box("poly", x - poly, y - poly, x + poly, y + poly)
    cut = half + R["npc_licon"]
    canvas.box("npc", x - cut, y - cut, x + cut, y + cut)
    li = half + R["li_licon"]
    canvas.box("li1", x - li, y - li, x + li, y + li)
    mc = R["mcon"] / 2
    canvas.box("mcon", x - mc, y - mc, x + mc, y + mc)
    side, end = mc + R["met1_mcon"], mc + R["met1_mcon_end"]
    canvas.box("met1", x - side, y - end, x + side, y + end)


class Strip:
    """A row of gates on one diffusion, with contacted columns between legs.

    items is a list of ("col", net) and ("gate", net, length) in x order.
    Two gates in a row are in series and share an uncontacted gap.
    """

    def __init__(self, canvas, kind, width, items, x0=0.0, y0=0.0):
        self.canvas = canvas
        self.kind = kind
        self.width = width
        self.y0 = y0
        self.columns = []
        self.gates = []
        x = x0
        previous = None
        for item in items:
            if item[0] == "col":
                self.columns.append((x + R["licon_gate"] + R["licon"] / 2, item[1]))
                x += 2 * R["licon_gate"] + R["licon"]
            else:
                if previous == "gate":
                    x += R["series_gap"]
                self.gates.append((x, x + item[2], item[1]))
                x += item[2]
            previous = item[0]
        self.x0, self.x1 = x0, x
        self.draw()

    @property
    def top(self):
        return self.y0 + self.width

    def draw(self):
        c, y0, y1 = self.canvas, self.y0, self.top
        c.box("diff", self.x0, y0, self.x1, y1)
        for gx0, gx1, _ in self.gates:
            c.box("poly", gx0, y0 - R["poly_endcap"], gx1, y1 + R["poly_endcap"])
        for xc, _ in self.columns:
            self.draw_column(xc)
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.box(implant, self.x0 - R["implant"], y0 - R["implant"], self.x1 + R["implant"], y1 + R["implant"])
        if self.kind == "n":
            c.box("hvntm", self.x0 - R["hvntm"], y0 - R["hvntm"], self.x1 + R["hvntm"], y1 + R["hvntm"])

    def draw_column(self, xc):
        c, y0, y1 = self.canvas, self.y0, self.top
        half = R["licon"] / 2
        cuts = cut_row(y0, y1, R["licon"], R["licon_space"], R["licon_diff_end"])
        for y in cuts:
            c.box("licon", xc - half, y - half, xc + half, y + half)
        li0, li1 = cuts[0] - half - R["li_licon"], cuts[-1] + half + R["li_licon"]
        c.box("li1", xc - half, li0, xc + half, li1)
        mc = R["mcon"] / 2
        for y in cut_row(li0, li1, R["mcon"], R["mcon_space"], R["met1_mcon_end"]):
            c.box("mcon", xc - mc, y - mc, xc + mc, y + mc)
        m1 = mc + R["met1_mcon"]
        c.box("met1", xc - m1, li0, xc + m1, li1)

    def metal_column(self, xc, y_from, y_to):
        """Extend a column's met1 to another height."""
        m1 = R["mcon"] / 2 + R["met1_mcon"]
        self.canvas.box("met1", xc - m1, y_from, xc + m1, y_to)


def guard_ring(canvas, ring, x1, y1, x2, y2):
    """Draw a closed tap ring whose inner tap edge is the box (x1, y1, x2, y2).

    Returns the outer edge of the ring's tap.
    """
    w = ring.width
    ox1, oy1, ox2, oy2 = x1 - w, y1 - w, x2 + w, y2 + w
    sides = [
        (ox1, oy1, ox2, y1),
        (ox1, y2, ox2, oy2),
        (ox1, y1, x1, y2),
        (x2, y1, ox2, y2),
    ]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li1", *side)
        canvas.box("met1", *side)

    # Implant over the ring only, so that it never reaches the guarded devices
    implant = "psdm" if ring.kind == "p" else "nsdm"
    e = R["implant"]
    for sx1, sy1, sx2, sy2 in sides:
        canvas.box(implant, sx1 - e, sy1 - e, sx2 + e, sy2 + e)

    # Contacts along the middle line of each side
    half_l, half_m = R["licon"] / 2, R["mcon"] / 2
    mid_b, mid_t = (oy1 + y1) / 2, (y2 + oy2) / 2
    mid_l, mid_r = (ox1 + x1) / 2, (x2 + ox2) / 2
    margin = R["licon_tap"]
    for xc in cut_row(ox1, ox2, R["licon"], 0.33, margin):
        for yc in (mid_b, mid_t):
            canvas.box("licon", xc - half_l, yc - half_l, xc + half_l, yc + half_l)
            canvas.box("mcon", xc - half_m, yc - half_m, xc + half_m, yc + half_m)
    for yc in cut_row(oy1 + w, oy2 - w, R["licon"], 0.33, margin + 0.1):
        for xc in (mid_l, mid_r):
            canvas.box("licon", xc - half_l, yc - half_l, xc + half_l, yc + half_l)
            canvas.box("mcon", xc - half_m, yc - half_m, xc + half_m, yc + half_m)

    if ring.kind == "n":
        n = R["nwell_diff"]
        canvas.box("nwell", ox1 - n, oy1 - n, ox2 + n, oy2 + n)
    canvas.pin("met1", ring.net, ox1, oy1, x1, oy2)
    return ox1, oy1, ox2, oy2


def mirror_items(mirror):
    """Columns and gates of a mirror row, in x order."""
    unit, nets = mirror.unit, mirror.nets
    leg = [("gate", "gate", unit.l)] * unit.series
    drains = {"A": nets["in"], "B": nets["out"]}
    items = []
    if mirror.dummies:
        items += [("col", nets["rail"]), ("gate", "dummy", unit.l)]
    for pair in mirror.pair_order():
        items += [("col", nets["rail"])] + leg + [("col", drains[pair])] + leg
    items.append(("col", nets["rail"]))
    if mirror.dummies:
        items += [("gate", "dummy", unit.l), ("col", nets["rail"])]
    return items


# Heights of the buses above a row and of the ring below it, in um
STRAP_GAP = 0.3
STRAP = R["licon"] + 2 * R["poly_licon"] + 0.02
DRAIN_GAP = 0.45
GATE_GAP = 0.55
BUS = 0.3
BELOW = 1.35


def bus_heights(strip):
    """Strap edges, drain bus centre and gate bus edges above a row."""
    strap_y0 = strip.top + STRAP_GAP
    strap_y1 = strap_y0 + STRAP
    drain_y = strap_y1 + DRAIN_GAP
    gate_y0 = drain_y + GATE_GAP
    return strap_y0, strap_y1, drain_y, gate_y0, gate_y0 + BUS


def gate_strap(canvas, strip, gates):
    """Join gates to one poly strap above the row and return the strap's lower and upper edge."""
    strap_y0, strap_y1 = bus_heights(strip)[:2]
    for gx0, gx1, _ in gates:
        canvas.box("poly", gx0, strip.top, gx1, strap_y1)
    canvas.box("poly", gates[0][0], strap_y0, gates[-1][1], strap_y1)
    return strap_y0, strap_y1


def gate_contact(canvas, gate, strap_y1, y):
    """Run a poly tab from the strap up to a poly contact at height y, over the gate's centre.

    The contact sits inside the gate bus, so that no met1 riser passes the drain
    columns' vias, which are too close at the shortest gates.
    """
    xg = snap((gate[0] + gate[1]) / 2)
    half = R["licon"] / 2 + R["poly_licon"]
    canvas.box("poly", xg - half, strap_y1 - 0.01, xg + half, y)
    poly_contact(canvas, xg, y)
    return xg


def met2_bus(canvas, strip, xs, y, net):
    """Lift columns to a met2 bus at height y and mark it as a port."""
    pad = R["via"] / 2 + R["met_via"]
    for x in xs:
        strip.metal_column(x, (strip.y0 + strip.top) / 2, y)
        via1(canvas, x, y)
    canvas.box("met2", xs[0] - pad, y - pad, xs[-1] + pad, y + pad)
    canvas.pin("met2", net, xs[0] - pad, y - pad, xs[-1] + pad, y + pad)


def met1_bus(canvas, strip, xs, y0, y1, net, risers=()):
    """Run columns, and risers from points below, to a met1 bus between y0 and y1."""
    m1 = R["mcon"] / 2 + R["met1_mcon"]
    middle = (strip.y0 + strip.top) / 2
    for x in xs:
        strip.metal_column(x, min(middle, y0), max(middle, y1))
    for x, y in risers:
        canvas.box("met1", x - m1, min(y, y0), x + m1, max(y, y1))
    ends = list(xs) + [x for x, _ in risers]
    left, right = min(ends) - m1, max(ends) + m1
    canvas.box("met1", left, y0, right, y1)
    canvas.pin("met1", net, left, y0, right, y1)


def enclose(canvas, kind, rail, box, outer_net="VSS"):
    """Draw the guard rings of a device group and the HV marker over all.

    An nFET group gets a p ring on its rail. A pFET group gets an n ring on
    its rail, inside a p ring on outer_net.
    """
    ring = GuardRing("p" if kind == "n" else "n", rail)
    outer = guard_ring(canvas, ring, *box)
    if kind == "p":
        gap = R["nwell_diff"] + R["nwell_ptap"]
        outer = guard_ring(canvas, GuardRing("p", outer_net),
                           outer[0] - gap, outer[1] - gap, outer[2] + gap, outer[3] + gap)
    h = R["hvi"]
    canvas.box("hvi", outer[0] - h, outer[1] - h, outer[2] + h, outer[3] + h)
    return ring


def draw_mirror(mirror, canvas=None):
    """Draw a current mirror inside its guard ring, or two rings for a pFET mirror."""
    canvas = canvas or Canvas(mirror.name)
    unit, nets = mirror.unit, mirror.nets
    strip = Strip(canvas, unit.kind, unit.w, mirror_items(mirror))
    m1 = R["mcon"] / 2 + R["met1_mcon"]
    active = [g for g in strip.gates if g[2] == "gate"]
    _, strap_y1, out_y, in_y0, in_y1 = bus_heights(strip)
    gate_strap(canvas, strip, active)

    # Output bus on met2, then the input bus on met1 with the diode's gate contact in it
    met2_bus(canvas, strip, [x for x, net in strip.columns if net == nets["out"]], out_y, nets["out"])
    yg = (in_y0 + in_y1) / 2
    xg = gate_contact(canvas, active[0], strap_y1, yg)
    met1_bus(canvas, strip, [x for x, net in strip.columns if net == nets["in"]], in_y0, in_y1,
             nets["in"], risers=[(xg, yg)])

    # Dummies and sources down into the ring
    gap = R["diff_tap"]
    bottom = strip.y0 - BELOW
    ring_mid = bottom - R["ring_tap"] / 2
    for gx0, gx1, net in strip.gates:
        if net == "dummy":
            xd = snap((gx0 + gx1) / 2)
            yd = strip.y0 - 0.3 - (R["licon"] / 2 + R["poly_licon"] + 0.01)
            canvas.box("poly", gx0, yd, gx1, strip.y0)
            poly_contact(canvas, xd, yd)
            canvas.box("met1", xd - m1, ring_mid, xd + m1, yd)
    for x, net in strip.columns:
        if net == nets["rail"]:
            strip.metal_column(x, ring_mid, (strip.y0 + strip.top) / 2)

    enclose(canvas, unit.kind, nets["rail"], (strip.x0 - gap, bottom, strip.x1 + gap, in_y1 + gap))
    return canvas


def unit_items(unit):
    """Columns and gates of a lone unit device: source and drain columns alternate."""
    leg = [("gate", "gate", unit.l)] * unit.series
    items = [("col", "S")]
    for finger in range(unit.fingers):
        items += leg + [("col", "D" if finger % 2 == 0 else "S")]
    return items


def draw_unit(name, unit, canvas=None):
    """Draw one unit device inside its guard ring, with ports D, G, S and B."""
    canvas = canvas or Canvas(name)
    strip = Strip(canvas, unit.kind, unit.w, unit_items(unit))
    _, strap_y1, drain_y, gate_y0, gate_y1 = bus_heights(strip)
    gate_strap(canvas, strip, strip.gates)

    # Drain on met2, gate on met1 above it over the whole row, source on met1 below the row
    met2_bus(canvas, strip, [x for x, net in strip.columns if net == "D"], drain_y, "D")
    yg = (gate_y0 + gate_y1) / 2
    xg = gate_contact(canvas, strip.gates[0], strap_y1, yg)
    met1_bus(canvas, strip, [], gate_y0, gate_y1, "G",
             risers=[(xg, yg), (strip.gates[-1][1], yg)])
    source_y1 = strip.y0 - 0.45
    met1_bus(canvas, strip, [x for x, net in strip.columns if net == "S"], source_y1 - BUS, source_y1, "S")

    gap = R["diff_tap"]
    bottom = strip.y0 - BELOW
    enclose(canvas, unit.kind, "B", (strip.x0 - gap, bottom, strip.x1 + gap, gate_y1 + gap))
    return canvas


# Capacitor array, in um
CAP_MARGIN = 1.2        # met3 plate beyond the outermost units
CAP_LEAD = 0.5          # column lead out to a bus
CAP_BUS = 1.0
CAP_BUS_GAP = 0.6       # met3 plate to bus
CAP_RING_GAP = 1.0      # plate and buses to the guard ring
VIA3_PITCH = 1.0


def via3(canvas, x, y):
    half = R["via3"] / 2
    canvas.box("via3", x - half, y - half, x + half, y + half)


def via3_row(start, stop):
    """Centres of via3 cuts at VIA3_PITCH between start and stop, at least 0.14 inside both.

    The row is centred to the grid step below, so that every cut keeps its size on the grid.
    """
    size, margin = R["via3"], R["capm_via3"]
    room = stop - start - 2 * margin
    count = max(1, int(math.floor((room - size) / VIA3_PITCH + 1e-9)) + 1)
    slack = (room - size - (count - 1) * VIA3_PITCH) / 2
    first = start + margin + size / 2 + math.floor(slack / R["grid"] + 1e-9) * R["grid"]
    return [snap(first + index * VIA3_PITCH) for index in range(count)]


def cap_pitch(array):
    space = R["capm_space"]
    return array.w + space, array.l + space


def cap_dummy(canvas, array, x, y, left):
    """Tie a dummy's top plate to the met3 plate: via3 inside the unit and beside it, joined on met4.

    The vias sit on the unit's outer side (left or right), so that a column lead can cross the unit.
    """
    edge = R["capm_via3"] + R["via3"] / 2
    outside = R["capm_space"] / 2
    inner, outer = (x + edge, x - outside) if left else (x + array.w - edge, x + array.w + outside)
    rows = via3_row(y, y + array.l)
    for yc in rows:
        via3(canvas, inner, yc)
        via3(canvas, outer, yc)
    pad = R["via3"] / 2 + R["met4_via3"]
    canvas.box("met4", min(inner, outer) - pad, rows[0] - pad, max(inner, outer) + pad, rows[-1] + pad)


def draw_caparray(array, canvas=None):
    """Draw a capacitor array inside a p-tap ring on VSS, with ports BOT, A, B and VSS."""
    canvas = canvas or Canvas(array.name)
    pitch_x, pitch_y = cap_pitch(array)
    columns, rows = array.shape()
    ring = 1 if array.dummies else 0
    total_x, total_y = columns + 2 * ring, rows + 2 * ring

    # Units, every active one filled with via3 to its top plate
    for _, group, column, row in array.placement():
        x, y = column * pitch_x, row * pitch_y
        canvas.box("capm", x, y, x + array.w, y + array.l)
        if group is None:
            cap_dummy(canvas, array, x, y, left=2 * column < total_x)
            continue
        for xc in via3_row(x, x + array.w):
            for yc in via3_row(y, y + array.l):
                via3(canvas, xc, yc)

    # Common bottom plate
    margin = CAP_MARGIN
    plate = (-margin, -margin, (total_x - 1) * pitch_x + array.w + margin, (total_y - 1) * pitch_y + array.l + margin)
    canvas.box("met3", *plate)
    canvas.pin("met3", "BOT", plate[0], plate[1], plate[0] + 0.4, plate[3])

    # Buses from each group's first to last column, A above the plate and B below it
    above = plate[3] + CAP_BUS_GAP
    below = plate[1] - CAP_BUS_GAP
    buses = [(above, above + CAP_BUS), (below - CAP_BUS, below)]
    groups = array.column_groups()
    for group, (name, (y0, y1)) in enumerate(zip(array.ports, buses)):
        owned = [index for index, owner in enumerate(groups) if owner == group]
        x0 = (owned[0] + ring) * pitch_x + array.w / 2 - CAP_LEAD / 2
        x1 = (owned[-1] + ring) * pitch_x + array.w / 2 + CAP_LEAD / 2
        canvas.box("met4", x0, y0, x1, y1)
        canvas.pin("met4", name, x0, y0, x1, y1)

    # Top plates of each column on met4, with one lead out to its group's bus
    low, high = ring * pitch_y, (ring + rows - 1) * pitch_y + array.l
    for index, group in enumerate(groups):
        x = (index + ring) * pitch_x
        canvas.box("met4", x, low, x + array.w, high)
        xc = x + array.w / 2
        if group == 0:
            canvas.box("met4", xc - CAP_LEAD / 2, high - CAP_LEAD, xc + CAP_LEAD / 2, buses[0][1])
        else:
            canvas.box("met4", xc - CAP_LEAD / 2, buses[1][0], xc + CAP_LEAD / 2, low + CAP_LEAD)

    # Ring with sides of whole 10 nm steps, so that its contact rows centre on the grid
    gap, step = CAP_RING_GAP, 2 * R["grid"]
    left, bottom = plate[0] - gap, buses[1][0] - gap
    right = left + math.ceil((plate[2] + gap - left) / step - 1e-9) * step
    top = bottom + math.ceil((buses[0][1] + gap - bottom) / step - 1e-9) * step
    guard_ring(canvas, GuardRing("p", "VSS"), left, bottom, right, top)
    return canvas


# A pair's gate straps pass the other side's gate ends, so they keep poly.2 from the endcaps
PAIR_STRAP_GAP = R["poly_endcap"] + R["poly_space"] + 0.01

# The input bus sits close over the tail bus, so that no via pad fits between the two pins, where a router
# that drops one there leaves spacing faults
PAIR_INPUT_GAP = 0.3


def pair_items(pair, order):
    """Columns and gates of one row of a pair, in x order."""
    unit = pair.unit
    drains = {"A": "DP", "B": "DN"}
    items = [("col", "TAIL"), ("gate", "dummy", unit.l)] if pair.dummies else []
    for side in order:
        leg = [("gate", side, unit.l)] * unit.series
        for _ in range(unit.fingers // 2):
            items += [("col", "TAIL")] + leg + [("col", drains[side])] + leg
    items.append(("col", "TAIL"))
    if pair.dummies:
        items += [("gate", "dummy", unit.l), ("col", "TAIL")]
    return items


def pair_heights(width):
    """Heights in a pair row's cell: its buses above (side A) and below (side B) a row at y = 0."""
    strap = PAIR_STRAP_GAP + STRAP
    drain = strap + DRAIN_GAP
    gate = drain + GATE_GAP
    return {
        "strap_a": (width + PAIR_STRAP_GAP, width + strap),
        "strap_b": (-strap, -PAIR_STRAP_GAP),
        "DP": width + drain,
        "DN": -drain,
        "TAIL": (width + gate, width + gate + BUS),
        "INP": (width + gate + BUS + PAIR_INPUT_GAP, width + gate + 2 * BUS + PAIR_INPUT_GAP),
        "INN": (-gate - BUS, -gate),
    }


def draw_pair_row(pair, order, canvas):
    """Draw one row of a pair with its buses, side A's above the row and side B's below."""
    strip = Strip(canvas, pair.unit.kind, pair.unit.w, pair_items(pair, order))
    heights = pair_heights(pair.unit.w)
    pad = R["via"] / 2 + R["met_via"]
    middle = strip.width / 2
    columns = {net: [x for x, name in strip.columns if name == net] for net in ("TAIL", "DP", "DN")}

    # Gate straps, side A above the row and side B below it
    for side, (y0, y1) in (("A", heights["strap_a"]), ("B", heights["strap_b"])):
        gates = [gate for gate in strip.gates if gate[2] == side]
        for gx0, gx1, _ in gates:
            canvas.box("poly", gx0, min(y0, 0), gx1, max(y1, strip.width))
        canvas.box("poly", gates[0][0], y0, gates[-1][1], y1)

    # Drains to their met2 buses, DP above and DN below
    for net in ("DP", "DN"):
        y = heights[net]
        for x in columns[net]:
            strip.metal_column(x, middle, y)
            via1(canvas, x, y)
        canvas.box("met2", columns[net][0] - pad, y - pad, columns[net][-1] + pad, y + pad)

    # Sources and dummy gates to the tail bus on met1
    tail_y0, tail_y1 = heights["TAIL"]
    for x in columns["TAIL"]:
        strip.metal_column(x, middle, tail_y1)
    for gx0, gx1, net in strip.gates:
        if net == "dummy":
            xd = snap((gx0 + gx1) / 2)
            half = R["licon"] / 2 + R["poly_licon"]
            canvas.box("poly", xd - half, strip.width, xd + half, (tail_y0 + tail_y1) / 2)
            poly_contact(canvas, xd, (tail_y0 + tail_y1) / 2)
    canvas.box("met1", strip.x0, tail_y0, strip.x1, tail_y1)

    # Gate contacts inside the input buses, over the first gate of each side
    m1 = R["mcon"] / 2 + R["met1_mcon"]
    for side, net, strap in (("A", "INP", heights["strap_a"][1]), ("B", "INN", heights["strap_b"][0])):
        y0, y1 = heights[net]
        gate = next(g for g in strip.gates if g[2] == side)
        xg = snap((gate[0] + gate[1]) / 2)
        half = R["licon"] / 2 + R["poly_licon"]
        canvas.box("poly", xg - half, strap, xg + half, (y0 + y1) / 2)
        poly_contact(canvas, xg, (y0 + y1) / 2)
        canvas.box("met1", strip.x0, y0, strip.x1, y1)
    return strip


def draw_pair(pair, canvas=None):
    """Draw a differential pair inside its guard rings: one row, or two rows as a quad."""
    canvas = canvas or Canvas(pair.name)
    heights = pair_heights(pair.unit.w)
    orders = pair.row_orders()
    rows = []
    for index, order in enumerate(orders):
        row = Canvas(f"{pair.name}_row{index}", canvas.layout)
        rows.append((row, draw_pair_row(pair, order, row)))

    # Second row mirrored onto the first row's input bus
    strip = rows[0][1]
    canvas.cell.insert(db.DCellInstArray(rows[0][0].cell.cell_index(), db.DTrans()))
    y_flip = sum(heights["INP"])
    if len(rows) == 2:
        canvas.cell.insert(db.DCellInstArray(rows[1][0].cell.cell_index(), db.DTrans(db.DTrans.M0, 0, y_flip)))
    canvas.cell.flatten(-1, True)

    def mirrored(y):
        return y_flip - y

    # Buses of the row, or of both rows joined by met2 risers past the row's right end
    pad = R["via"] / 2 + R["met_via"]
    spans = {"INP": [heights["INP"]], "TAIL": [heights["TAIL"]], "INN": [heights["INN"]]}
    drains = {"DP": [heights["DP"]], "DN": [heights["DN"]]}
    right = strip.x1 + R["diff_tap"]
    if len(rows) == 2:
        spans["TAIL"].append(tuple(sorted(map(mirrored, heights["TAIL"]))))
        spans["INN"].append(tuple(sorted(map(mirrored, heights["INN"]))))
        drains["DP"].append(mirrored(heights["DP"]))
        drains["DN"].append(mirrored(heights["DN"]))
        pitch = 2 * pad + R["met_space"]
        x = strip.x1 + pad + R["met_space"]
        for net in ("DP", "TAIL", "DN", "INN"):
            if net in drains:
                ys = drains[net]
                for y in ys:
                    canvas.box("met2", strip.x0, y - pad, x + pad, y + pad)
            else:
                ys = [(y0 + y1) / 2 for y0, y1 in spans[net]]
                for (y0, y1), y in zip(spans[net], ys):
                    canvas.box("met1", strip.x0, y0, x + pad, y1)
                    via1(canvas, x, y)
            canvas.box("met2", x - pad, min(ys) - pad, x + pad, max(ys) + pad)
            x += pitch
        right = x - pitch + pad + R["diff_tap"]

    # Ports on the first row's buses
    first = columns_of(strip, "DP")[0] - pad, columns_of(strip, "DP")[-1] + pad
    canvas.pin("met2", "DP", first[0], heights["DP"] - pad, first[1], heights["DP"] + pad)
    first = columns_of(strip, "DN")[0] - pad, columns_of(strip, "DN")[-1] + pad
    canvas.pin("met2", "DN", first[0], heights["DN"] - pad, first[1], heights["DN"] + pad)
    for net in ("INP", "INN"):
        canvas.pin("met1", net, strip.x0, *heights[net][:1], strip.x1, heights[net][1])

    # Tail bus to the n ring of a pFET pair, which holds the well on the common source
    left = strip.x0 - R["diff_tap"]
    if pair.unit.kind == "p":
        for y0, y1 in spans["TAIL"]:
            canvas.box("met1", left, y0, right, y1)
    canvas.pin("met1", "TAIL", strip.x0, *heights["TAIL"][:1], strip.x1, heights["TAIL"][1])

    top = mirrored(heights["INN"][0]) if len(rows) == 2 else heights["INP"][1]
    bottom = heights["INN"][0]
    enclose(canvas, pair.unit.kind, pair.body, (left, bottom - R["diff_tap"], right, top + R["diff_tap"]))
    return canvas


def columns_of(strip, net):
    return [x for x, name in strip.columns if name == net]


# Leg row ends, in um
JOIN_GAP = 0.2          # diffusion end to the first met3 join, its via2 pad clear of the last column's via
PIN_GAP = 0.2           # outermost ring to the track pins
PIN_LENGTH = 0.5


def track_via(canvas, x, y):
    """Via1 from a met1 riser or column onto a met2 track, with met1 long in y.

    The track itself gives the met2 enclosure, so it must run 0.16 um past the via.
    """
    x, y = snap(x), snap(y)
    half = R["via"] / 2
    canvas.box("via", x - half, y - half, x + half, y + half)
    side, end = half + R["met_via_side"], half + R["met_via"]
    canvas.box("met1", x - side, y - end, x + side, y + end)


def via2(canvas, x, y):
    """Via2 from a met2 track up to a met3 line, with met2 long in x."""
    x, y = snap(x), snap(y)
    half = R["via2"] / 2
    canvas.box("via2", x - half, y - half, x + half, y + half)
    canvas.box("met2", x - half - R["met2_via2_end"], y - half - R["met2_via2"],
               x + half + R["met2_via2_end"], y + half + R["met2_via2"])
    m3 = half + R["met3_via2"]
    canvas.box("met3", x - m3, y - m3, x + m3, y + m3)


def draw_leg_row(row, canvas=None):
    """Draw a leg row in its rings: a met2 track for each gate net above the row and each column net
    below it, every track ending in a pin beyond the rings on the right.
    """
    canvas = canvas or Canvas(row.name)
    strip = Strip(canvas, row.kind, row.w, [(kind, net, row.l) if kind == "gate" else (kind, net)
                                            for kind, net in row.items])
    levels = row.levels()
    above, below = levels["above"], levels["below"]
    bottom, top = levels["ring"]
    pad = R["via"] / 2 + R["met_via"]
    m1 = R["mcon"] / 2 + R["met1_mcon"]
    middle = strip.width / 2
    starts = {}

    # Gate contacts over each gate, met1 risers up to the gate's track
    for gate in strip.gates:
        y = above[gate[2]]
        xg = gate_contact(canvas, gate, strip.top, levels["contact"])
        canvas.box("met1", xg - m1, levels["contact"], xg + m1, y)
        track_via(canvas, xg, y)
        starts.setdefault(("above", gate[2]), xg)

    # Columns down to their tracks
    for x, net in strip.columns:
        y = below[net]
        strip.metal_column(x, y, middle)
        track_via(canvas, x, y)
        starts.setdefault(("below", net), x)

    # Nets on a gate and a column, joined on met3 past the row's right end
    m3 = R["via2"] / 2 + R["met3_via2"]
    joins = {net: snap(strip.x1 + JOIN_GAP + index * (2 * m3 + R["met3_space"]))
             for index, net in enumerate(row.joined_nets())}
    for net, x in joins.items():
        via2(canvas, x, above[net])
        via2(canvas, x, below[net])
        canvas.box("met3", x - m3, below[net] - m3, x + m3, above[net] + m3)

    # Rings, with the joins' via2 pads inside
    gap = R["diff_tap"]
    right = strip.x1 + gap
    if joins:
        right = max(right, max(joins.values()) + R["via2"] / 2 + R["met2_via2_end"])
    right = snap(right)
    enclose(canvas, row.kind, row.body, (strip.x0 - gap, bottom, right, top))
    width = R["ring_tap"]
    sides = {row.body: right + width / 2}
    outer = right + width
    if row.kind == "p":
        outer += R["nwell_diff"] + R["nwell_ptap"]
        sides["VSS"] = outer + width / 2
        outer += width

    # Tracks over the rings to their pins, tied to a ring of their own net
    half = LEG_ROW_TRACK / 2
    pin_x0 = outer + PIN_GAP
    pin_x1 = pin_x0 + PIN_LENGTH
    for (side, net), x in starts.items():
        y = (above if side == "above" else below)[net]
        canvas.box("met2", x - pad, y - half, pin_x1, y + half)
        if net in sides:
            track_via(canvas, sides[net], y)
        if side == "above" or net not in above:
            canvas.pin("met2", net, pin_x0, y - half, pin_x1, y + half)
    return canvas


# Blocks joined by a met3 spine, in um
SPINE_GAP = 1.0
SPINE_WIDTH = 0.4
SPINE_PITCH = 1.0
STUB = 0.2              # escape width, narrow enough to pass the via2 pad of a track 0.4 um away
SPINE_MIN = 1.0         # least length of a spine line (m3.6)
PIN_LAYERS = ("met1", "met2", "met3", "met4")


def take_pins(canvas):
    """Remove a block's labels and pin shapes, and return its pins as (net, layer, box) in the block's um."""
    layout, cell = canvas.layout, canvas.cell
    pins = []
    for layer in PIN_LAYERS:
        labels = cell.shapes(layout.layer(*LAYERS[f"{layer}_label"]))
        boxes = cell.shapes(layout.layer(*LAYERS[f"{layer}_pin"]))
        shapes = [shape.dbox for shape in boxes.each()]
        for text in labels.each():
            point = text.dtext.trans.disp
            inside = [box for box in shapes if box.contains(db.DPoint(point.x, point.y))]
            if len(inside) != 1:
                raise ValueError(f"{cell.name}: label {text.dtext.string} is on {len(inside)} pin shapes of {layer}")
            pins.append((text.dtext.string, layer, inside[0]))
        labels.clear()
        boxes.clear()
    return pins


def outer_ring(canvas):
    """Outer edge of a block's tap, as a box in the block's um."""
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("tap")))
    return region.bbox().to_dtype(canvas.layout.dbu)


def on_ring(canvas, box):
    """Whether a box in the block's um lies wholly on its tap, as a side of a guard ring does."""
    tap = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("tap")))
    return (db.Region(box.to_itype(canvas.layout.dbu)) - tap).is_empty()


def escapes(top, block, pins, dx, dy):
    """Ends of a placed block's met1 and met2 pins as (net, x, y) in the top cell, where the spine's stubs start.

    A met1 pin gets a via1 at its right end, and a met2 pin is met at its left end. A ring side is left
    out, because the ring is reached through its corner.
    """
    ends = []
    for net, layer, pin in pins:
        if layer == "met1" and on_ring(block, pin):
            continue
        pin = pin.moved(dx, dy)
        if layer == "met1":
            yc = pin.center().y
            x = snap(pin.right - R["via"] / 2 - R["met_via"])
            via1(top, x, yc)
            ends.append((net, x, yc))
        elif layer == "met2":
            ends.append((net, pin.left, pin.center().y))
    return ends


def corner(top, ring):
    """A via1 on the lower right corner of a placed ring's tap box, and its centre."""
    x = snap(ring.right - R["ring_tap"] / 2)
    y = snap(ring.bottom + R["ring_tap"] / 2)
    via1(top, x, y)
    return x, y


def spine_nets(ends, ports, shared=()):
    """Nets that get a spine line: the ports first, then every other net with ends in more than one block or in
    shared, which leaves the stack.

    ends holds (net, x, y, block).
    """
    blocks_of = {}
    for net, _, _, block in ends:
        blocks_of.setdefault(net, set()).add(block)
    missing = [net for net in ports if net not in blocks_of and net not in shared]
    if missing:
        raise ValueError(f"no block has a pin on {', '.join(missing)}")
    others = {net for net, where in blocks_of.items() if len(where) > 1 or net in shared}
    return list(ports) + sorted(others - set(ports))


def spine_places(nets, x0):
    """x of each net's spine line, right of x0 in the order given."""
    return {net: snap(x0 + SPINE_GAP + SPINE_PITCH * index) for index, net in enumerate(nets)}


def stubs(top, ends, spine_x):
    """Met2 stubs from each end to its net's spine line, a via2 there, and the span of each line's vias."""
    reach = {}
    for net, x, yc, _ in ends:
        if net not in spine_x:
            continue
        xs = spine_x[net]
        top.box("met2", x, yc - STUB / 2, xs + R["via2"] / 2 + R["met2_via2_end"], yc + STUB / 2)
        via2(top, xs, yc)
        low, high = reach.get(net, (yc, yc))
        reach[net] = (min(low, yc), max(high, yc))
    return reach


def spine_lines(top, spine_x, reach, ports):
    """Draw the spine lines over their vias, each port labelled on its line."""
    half = SPINE_WIDTH / 2
    for net, xs in spine_x.items():
        low, high = reach[net]
        if high - low < SPINE_MIN:
            low, high = (low + high - SPINE_MIN) / 2, (low + high + SPINE_MIN) / 2
        pad = R["via2"] / 2 + R["met3_via2"]
        top.box("met3", xs - half, low - pad, xs + half, high + pad)
        if net in ports:
            top.pin("met3", net, xs - half, low - pad, xs + half, high + pad)



# Blocks in columns above a channel

BLOCK_GAP = 1.2
COLUMN_GAP = 1.0        # last spine line of a column to the next column's rings
RING_GAP = 1.0
CHANNEL_PITCH = 0.5     # met2 channel lines, each with room for a via2 pad beside its neighbour
PLATE_VIA = 0.6         # via2 centre inside the right edge of the bottom plate, in its margin beyond the units
LANDING_GAP = 0.5       # via3 to via2 on a top-plate bus's met3 landing
LANDING_END = 0.6       # via3 centre inside the bus's right end


def n_ring(block):
    """Outer edge of a pFET block's n ring, from the n-well that only the ring draws."""
    well = block.bbox("nwell")
    if well.empty():
        return None
    inset = R["nwell_diff"]
    return db.DBox(well.left + inset, well.bottom + inset, well.right - inset, well.top - inset)


def landing(top, x, y):
    """Take a met4 bus down at (x, y) through via3 onto a met3 landing, and on through a via2 to its right.

    Returns the via2's centre, where the bus's met2 stub starts.
    """
    via3(top, x, y)
    pad = R["via3"] / 2 + R["met4_via3"]
    top.box("met4", x - pad, y - pad, x + pad, y + pad)
    x2 = snap(x + LANDING_GAP)
    via2(top, x2, y)

    # Landing wide enough for via3's 0.09 um on two adjacent sides (via3.5)
    side = R["via2"] / 2 + R["met3_via2"]
    high = R["via3"] / 2 + R["met3_via3_two"]
    top.box("met3", x - side, y - high, x2 + side, y + high)
    return x2, y


def plate_escapes(top, block, pins, dx, dy):
    """Ends of a capacitor array's met3 bottom plate and met4 top-plate buses as (net, x, y) in the top cell."""
    ends = []
    for net, layer, pin in pins:
        pin = pin.moved(dx, dy)
        if layer == "met3":
            plate = block.bbox("met3").moved(dx, dy)
            x, y = snap(plate.right - PLATE_VIA), snap(plate.center().y)
            via2(top, x, y)
            ends.append((net, x, y))
        elif layer == "met4":
            ends.append((net, *landing(top, snap(pin.right - LANDING_END), snap(pin.center().y))))
    return ends


def nets_of(block):
    """Every net that a block reaches in the cell, its rings' included.

    A block is (canvas, its pins' nets in the cell, its n ring's net or None).
    """
    _, nets, well_net = block
    return set(nets.values()) | {"VSS"} | ({well_net} if well_net else set())


def spine_sets(blocks, columns, bottom, ports):
    """Nets that each column's blocks reach, left to right; the last also takes the bottom block's and the ports."""
    spines = [set().union(*(nets_of(blocks[role]) for role in column)) for column in columns]
    spines[-1] |= nets_of(blocks[bottom]) | set(ports)
    return spines


def ranked(nets, order):
    """Nets in the order given, the rest after them as they came."""
    rank = {net: index for index, net in enumerate(order)}
    return sorted(nets, key=lambda net: rank.get(net, len(rank)))


def channel_nets(blocks, columns, bottom, ports, order=()):
    """Nets on more than one spine, which the channel joins, the ports first unless order places them."""
    count = {}
    for nets in spine_sets(blocks, columns, bottom, ports):
        for net in nets:
            count[net] = count.get(net, 0) + 1
    shared = {net for net, spines_on in count.items() if spines_on > 1}
    return ranked([net for net in ports if net in shared] + sorted(shared - set(ports)), order)


def place(top, block, dx, dy, index):
    """Place a block and return its ends as (net, x, y, index): its pins, its n ring and its outer ring."""
    canvas, nets, well_net = block
    pins = [(nets[net], layer, pin) for net, layer, pin in take_pins(canvas)]
    top.cell.insert(db.DCellInstArray(canvas.cell.cell_index(), db.DTrans(dx, dy)))
    found = escapes(top, canvas, pins, dx, dy) + plate_escapes(top, canvas, pins, dx, dy)
    ring = n_ring(canvas)
    if ring is not None:
        found.append((well_net, *corner(top, ring.moved(dx, dy))))
    found.append(("VSS", *corner(top, outer_ring(canvas).moved(dx, dy))))
    return [(net, x, y, index) for net, x, y in found]


def draw_columns(top, blocks, columns, bottom, ports, order=(), names=()):
    """Draw blocks in columns above a channel of met2 lines, with the bottom block under the channel.

    Each column is stacked from the bottom up with its right ring edges aligned and joined by a met3 spine on
    its right. The last spine carries the ports, labelled on their lines, and also reaches the bottom block.
    order places nets along the spines and the channel ahead of the rest, and each net of names gets a label
    on the last spine that names it without making it a port. An outer p ring on VSS encloses everything.
    """
    shared = channel_nets(blocks, columns, bottom, ports, order)

    # Channel lines above the bottom block
    low = blocks[bottom][0].cell.dbbox()
    channel_y0 = snap(low.height() + BLOCK_GAP + CHANNEL_PITCH / 2)
    channel_y = {net: snap(channel_y0 + CHANNEL_PITCH * row) for row, net in enumerate(shared)}
    base = snap(max(channel_y.values()) + CHANNEL_PITCH / 2 + BLOCK_GAP)

    # Columns from the left, blocks stacked with their right ring edges aligned and a spine on the right
    spines = []
    index = 0
    x = 0.0
    height = base
    for column, nets in zip(columns, spine_sets(blocks, columns, bottom, ports)):
        last = column == columns[-1]
        boxes = [blocks[role][0].cell.dbbox() for role in column]
        right = snap(x + max(box.width() for box in boxes))
        column_ends = []
        y = base
        for role, box in zip(column, boxes):
            index += 1
            column_ends += place(top, blocks[role], snap(right - box.right), snap(y - box.bottom), index)
            y = snap(y + box.height() + BLOCK_GAP)
        height = max(height, y - BLOCK_GAP)

        # Bottom block along the channel, its right end under the last column's
        if last:
            index += 1
            column_ends += place(top, blocks[bottom], snap(right - low.right), snap(-low.bottom), index)
        spine_x = spine_places(ranked(spine_nets(column_ends, ports if last else (), shared), order), right)
        unreached = sorted(set(shared) & nets - set(spine_x))
        if unreached:
            raise ValueError(f"column {', '.join(column)} has no pin on {', '.join(unreached)}, which the channel joins")
        reach = stubs(top, column_ends, spine_x)

        # Each shared net's line down to its channel line
        for net, xs in spine_x.items():
            if net in channel_y:
                via2(top, xs, channel_y[net])
                low_y, high_y = reach.get(net, (channel_y[net], channel_y[net]))
                reach[net] = (min(low_y, channel_y[net]), max(high_y, channel_y[net]))
        spines.append((spine_x, reach))
        x = snap(max(spine_x.values()) + SPINE_WIDTH / 2 + COLUMN_GAP)
    right_edge = max(max(spine_x.values()) for spine_x, _ in spines)

    # Left edge: the bottom block may reach past the first column
    left = min(0.0, right - low.width())

    # Channel lines from the first spine of each net to its last
    for net, y in channel_y.items():
        xs = [spine_x[net] for spine_x, _ in spines if net in spine_x]
        top.box("met2", min(xs) - R["via2"] / 2 - R["met2_via2_end"], y - STUB / 2,
                max(xs) + R["via2"] / 2 + R["met2_via2_end"], y + STUB / 2)

    # Outer p ring on VSS round the blocks and the spines
    x1, y1 = snap(left - RING_GAP), -RING_GAP
    x2 = right_edge + SPINE_WIDTH / 2 + RING_GAP
    y2 = height + RING_GAP
    ox1, oy1, ox2, oy2 = guard_ring(top, GuardRing("p", "VSS"), x1, y1, x2, y2)
    take_pins(top)
    spine_x, reach = spines[-1]
    ring_y = snap(oy1 + R["ring_tap"] / 2)
    via1(top, spine_x["VSS"], ring_y)
    via2(top, spine_x["VSS"], ring_y)
    reach["VSS"] = (ring_y, reach["VSS"][1])

    # Spine lines, the ports labelled on the last spine
    for index, (spine_x, reach) in enumerate(spines):
        spine_lines(top, spine_x, reach, ports if index == len(spines) - 1 else ())

    # Inner nets named by a label alone
    missing = [net for net in names if net not in spine_x]
    if missing:
        raise ValueError(f"the last spine has no line on {', '.join(missing)} to name")
    for net in names:
        low_y, high_y = reach[net]
        top.cell.shapes(top.layer("met3_label")).insert(db.DText(net, db.DTrans(spine_x[net], snap((low_y + high_y) / 2))))

    h = R["hvi"]
    top.box("hvi", ox1 - h, oy1 - h, ox2 + h, oy2 + h)
    return top


# Drawings by parameter set, each called with the cell's name and parameters
DRAWERS = {
    UnitMos: draw_unit,
    CurrentMirror: lambda name, mirror: draw_mirror(mirror),
    DiffPair: lambda name, pair: draw_pair(pair),
    CapArray: lambda name, array: draw_caparray(array),
    LegRow: lambda name, row: draw_leg_row(row),
}
