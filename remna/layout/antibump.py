"""Layout of the antibump squaring cell from its primitives."""

import klayout.db as db

from ..blocks.antibump import PORTS, Antibump
from ..kit import RULES, snap
from ..primitives import GuardRing
from .primitives import (SPINE_WIDTH, Canvas, corner, draw_leg_row, draw_pair, escapes, guard_ring, outer_ring,
                         spine_lines, spine_nets, spine_places, stubs, take_pins, via1, via2)

R = RULES

# Spacing of the blocks, in um
BLOCK_GAP = 1.2
RING_GAP = 1.0

PAIR_NETS = {"DP": "outp", "DN": "outn", "TAIL": "tail", "INP": "INP", "INN": "INN", "VSS": "VSS"}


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
        placed.append((block, pins, dx, dy))
        y = snap(y + box.height() + BLOCK_GAP)

    # Escapes to the right edge, and each block's outer ring to VSS through its corner
    right = max(block.cell.dbbox().width() for block, _, _, _ in placed)
    ends = []
    for index, (block, pins, dx, dy) in enumerate(placed):
        found = escapes(top, block, pins, dx, dy) + [("VSS", *corner(top, outer_ring(block).moved(dx, dy)))]
        ends += [(net, x, yc, index) for net, x, yc in found]
    spine_x = spine_places(spine_nets(ends, PORTS), right)
    reach = stubs(top, ends, spine_x)

    # Outer p ring on VSS round the blocks and the spine
    x1, y1 = -RING_GAP, -RING_GAP
    x2 = max(spine_x.values()) + SPINE_WIDTH / 2 + RING_GAP
    y2 = y - BLOCK_GAP + RING_GAP
    ox1, oy1, ox2, oy2 = guard_ring(top, GuardRing("p", "VSS"), x1, y1, x2, y2)
    take_pins(top)
    ring_y = snap(oy1 + R["ring_tap"] / 2)
    xs = spine_x["VSS"]
    via1(top, xs, ring_y)
    via2(top, xs, ring_y)
    reach["VSS"] = (ring_y, reach["VSS"][1])
    spine_lines(top, spine_x, reach, PORTS)

    h = R["hvi"]
    top.box("hvi", ox1 - h, oy1 - h, ox2 + h, oy2 + h)
    return top


# Drawing by parameter set
DRAWERS = {Antibump: lambda name, cell: draw_antibump(cell)}
