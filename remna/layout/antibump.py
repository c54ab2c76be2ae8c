"""Layout of the antibump squaring cell from its primitives."""

import klayout.db as db

from ..blocks.antibump import PORTS, Antibump
from ..kit import LAYERS, RULES, snap
from ..primitives import GuardRing
from .primitives import Canvas, draw_leg_row, draw_pair, guard_ring, via1, via2

R = RULES

# Spacing of the blocks and of the met3 spine, in um
BLOCK_GAP = 1.2
SPINE_GAP = 1.0
SPINE_WIDTH = 0.4
SPINE_PITCH = 1.0
RING_GAP = 1.0
STUB = 0.2              # escape width, narrow enough to pass the via2 pad of a track 0.4 um away
SPINE_MIN = 1.0         # least length of a spine line (m3.6)

PAIR_NETS = {"DP": "outp", "DN": "outn", "TAIL": "tail", "INP": "INP", "INN": "INN", "VSS": "VSS"}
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


def draw_antibump(cell):
    """Draw the antibump cell: its blocks stacked in their rings, joined by a met3 spine on the right."""
    top = Canvas(cell.name)
    layout = top.layout

    # Blocks from the bottom up: nFET bias, antibump legs, loads, gain pair, pFET bias
    bias_n, bias_p = cell.bias_rows()
    blocks = [draw_leg_row(bias_n, Canvas(bias_n.name, layout))]
    blocks += [draw_leg_row(row, Canvas(row.name, layout)) for row in cell.leg_rows()]
    load = cell.load_row()
    blocks.append(draw_leg_row(load, Canvas(load.name, layout)))
    blocks.append(draw_pair(cell.pair, Canvas(cell.pair.name, layout)))
    blocks.append(draw_leg_row(bias_p, Canvas(bias_p.name, layout)))

    # Stack the blocks with their left ring edges aligned
    placed = []
    y = 0.0
    for block in blocks:
        pins = take_pins(block)
        if block.cell.name == cell.pair.name:
            pins = [(PAIR_NETS[net], layer, pin) for net, layer, pin in pins]
        box = block.cell.dbbox()
        dx, dy = snap(-box.left), snap(y - box.bottom)
        top.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(dx, dy)))
        ring = outer_ring(block).moved(dx, dy)
        placed.append((block, [(net, layer, pin.moved(dx, dy)) for net, layer, pin in pins], ring))
        y = snap(y + box.height() + BLOCK_GAP)

    # Escapes: every pin to the right edge on met2, a met1 pin through a via1 at its right end
    right = max(block.cell.dbbox().width() for block, _, _ in placed)
    ends = []
    for block, pins, ring in placed:
        for net, layer, pin in pins:
            if layer == "met1" and pin.width() <= R["ring_tap"] + 1e-6:
                continue
            if layer == "met1":
                yc = pin.center().y
                x = snap(pin.right - R["via"] / 2 - R["met_via"])
                via1(top, x, yc)
                ends.append((net, x, yc))
            elif layer == "met2":
                ends.append((net, pin.left, pin.center().y))

        # Outer ring to VSS through its lower right corner
        corner_x = snap(ring.right - R["ring_tap"] / 2)
        corner_y = snap(ring.bottom + R["ring_tap"] / 2)
        via1(top, corner_x, corner_y)
        ends.append(("VSS", corner_x, corner_y))

    # Spine lines of the nets that join blocks, and of every port
    blocks_of = {}
    for index, (_, pins, _) in enumerate(placed):
        for net, _, _ in pins:
            blocks_of.setdefault(net, set()).add(index)
    blocks_of.setdefault("VSS", set()).update(range(len(placed)))
    spine_nets = [net for net in PORTS if net in blocks_of]
    spine_nets += sorted(net for net, where in blocks_of.items() if len(where) > 1 and net not in PORTS)
    missing = [net for net in PORTS if net not in blocks_of]
    if missing:
        raise ValueError(f"no block has a pin on {', '.join(missing)}")
    spine_x = {net: snap(right + SPINE_GAP + SPINE_PITCH * index) for index, net in enumerate(spine_nets)}

    # Stubs from each end to its spine line on met2, and a via2 there
    reach = {}
    for net, x, yc in ends:
        if net not in spine_x:
            continue
        xs = spine_x[net]
        top.box("met2", x, yc - STUB / 2, xs + R["via2"] / 2 + R["met2_via2_end"], yc + STUB / 2)
        via2(top, xs, yc)
        low, high = reach.get(net, (yc, yc))
        reach[net] = (min(low, yc), max(high, yc))

    # Outer p ring on VSS round the blocks and the spine
    half = SPINE_WIDTH / 2
    x1, y1 = -RING_GAP, -RING_GAP
    x2 = max(spine_x.values()) + half + RING_GAP
    y2 = y - BLOCK_GAP + RING_GAP
    ox1, oy1, ox2, oy2 = guard_ring(top, GuardRing("p", "VSS"), x1, y1, x2, y2)
    take_pins(top)
    ring_y = snap(oy1 + R["ring_tap"] / 2)
    xs = spine_x["VSS"]
    via1(top, xs, ring_y)
    via2(top, xs, ring_y)
    reach["VSS"] = (ring_y, reach["VSS"][1])

    # Spine lines, each port labelled on its line
    for net, xs in spine_x.items():
        low, high = reach[net]
        if high - low < SPINE_MIN:
            low, high = (low + high - SPINE_MIN) / 2, (low + high + SPINE_MIN) / 2
        pad = R["via2"] / 2 + R["met3_via2"]
        top.box("met3", xs - half, low - pad, xs + half, high + pad)
        if net in PORTS:
            top.pin("met3", net, xs - half, low - pad, xs + half, high + pad)

    h = R["hvi"]
    top.box("hvi", ox1 - h, oy1 - h, ox2 + h, oy2 + h)
    return top


# Drawing by parameter set
DRAWERS = {Antibump: lambda name, cell: draw_antibump(cell)}
