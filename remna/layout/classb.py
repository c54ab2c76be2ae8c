"""Layout of the class-B current mirror from its primitives."""

import klayout.db as db

from ..blocks.classb import PORTS, ClassB
from ..kit import RULES, snap
from ..primitives import GuardRing
from .primitives import (SPINE_WIDTH, STUB, Canvas, corner, draw_caparray, draw_leg_row, draw_mirror,
                         draw_pair, draw_unit, escapes, guard_ring, outer_ring, spine_lines, spine_nets, spine_places,
                         stubs, take_pins, via1, via2, via3)

R = RULES

# Columns of blocks above the channel, left to right, each stacked from the bottom up and with its own spine
# on its right; the last spine carries the ports and also reaches the output mirror under the channel
COLUMNS = (("compensation",), ("bias", "pair"), ("load_ref", "load_in"), ("turn", "sink"), ("source",))

# Spacing, in um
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


def blocks_of(cell, layout):
    """Each block drawn in its rings, by role, with its ports' nets in the cell and its n ring's net."""
    load = cell.load
    bias = cell.bias_row()
    return {
        "output": (draw_mirror(cell.output, Canvas(cell.output.name, layout)),
                   {"IBIAS": "diode", "IOUT": "IOUT", "VSS": "VSS"}, None),
        "sink": (draw_unit(f"{cell.name}_sink", cell.sink, Canvas(f"{cell.name}_sink", layout)),
                 {"D": "diode", "G": "gate", "S": "IIN", "B": "IIN", "VSS": "VSS"}, "IIN"),
        "source": (draw_unit(f"{cell.name}_source", cell.source, Canvas(f"{cell.name}_source", layout)),
                   {"D": "VDD", "G": "gate", "S": "IIN", "B": "VSS"}, None),
        "turn": (draw_mirror(cell.turn, Canvas(cell.turn.name, layout)),
                 {"IBIAS": "turn", "IOUT": "gate", "VSS": "VSS"}, None),
        "load_in": (draw_mirror(load, Canvas(f"{load.name}_in", layout)),
                    {"IBIAS": "din", "IOUT": "turn", "VDD": "VDD", "VSS": "VSS"}, "VDD"),
        "load_ref": (draw_mirror(load, Canvas(f"{load.name}_ref", layout)),
                     {"IBIAS": "dref", "IOUT": "gate", "VDD": "VDD", "VSS": "VSS"}, "VDD"),
        "pair": (draw_pair(cell.pair, Canvas(cell.pair.name, layout)),
                 {"DP": "dref", "DN": "din", "TAIL": "tail", "INP": "VREF", "INN": "IIN", "VSS": "VSS"}, None),
        "bias": (draw_leg_row(bias, Canvas(bias.name, layout)),
                 {"IBIAS": "IBIAS", "tail": "tail", "VSS": "VSS"}, None),
        "compensation": (draw_caparray(cell.compensation, Canvas(cell.compensation.name, layout)),
                         {"BOT": "VSS", "A": "gate", "B": "gate", "VSS": "VSS"}, None),
    }


def nets_of(block):
    """Every net that a block reaches in the cell, its rings' included."""
    _, nets, well_net = block
    return set(nets.values()) | {"VSS"} | ({well_net} if well_net else set())


def spine_sets(blocks):
    """Nets that each column's blocks reach, left to right; the last also takes the output mirror's and the ports."""
    spines = [set().union(*(nets_of(blocks[role]) for role in column)) for column in COLUMNS]
    spines[-1] |= nets_of(blocks["output"]) | set(PORTS)
    return spines


def channel_nets(blocks):
    """Nets on more than one spine, which the channel joins, the ports first."""
    count = {}
    for nets in spine_sets(blocks):
        for net in nets:
            count[net] = count.get(net, 0) + 1
    shared = {net for net, spines_on in count.items() if spines_on > 1}
    return [net for net in PORTS if net in shared] + sorted(shared - set(PORTS))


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


def draw_classb(cell):
    """Draw the class-B mirror: the output mirror along the bottom, the other blocks in columns above a channel
    of met2 lines, each column joined by a met3 spine on its right, and the ports on the last spine.
    """
    top = Canvas(cell.name)
    blocks = blocks_of(cell, top.layout)
    shared = channel_nets(blocks)

    # Channel lines above the output mirror
    output = blocks["output"][0].cell.dbbox()
    channel_y0 = snap(output.height() + BLOCK_GAP + CHANNEL_PITCH / 2)
    channel_y = {net: snap(channel_y0 + CHANNEL_PITCH * row) for row, net in enumerate(shared)}
    base = snap(max(channel_y.values()) + CHANNEL_PITCH / 2 + BLOCK_GAP)

    # Columns from the left, blocks stacked with their right ring edges aligned and a spine on the right
    spines = []
    index = 0
    x = 0.0
    height = base
    for column, nets in zip(COLUMNS, spine_sets(blocks)):
        last = column == COLUMNS[-1]
        boxes = [blocks[role][0].cell.dbbox() for role in column]
        right = snap(x + max(box.width() for box in boxes))
        column_ends = []
        y = base
        for role, box in zip(column, boxes):
            index += 1
            column_ends += place(top, blocks[role], snap(right - box.right), snap(y - box.bottom), index)
            y = snap(y + box.height() + BLOCK_GAP)
        height = max(height, y - BLOCK_GAP)

        # Output mirror along the bottom, its right end under the last column's
        if last:
            index += 1
            column_ends += place(top, blocks["output"], snap(right - output.right), snap(-output.bottom), index)
        spine_x = spine_places(spine_nets(column_ends, PORTS if last else (), shared), right)
        unreached = sorted(set(shared) & nets - set(spine_x))
        if unreached:
            raise ValueError(f"column {', '.join(column)} has no pin on {', '.join(unreached)}, which the channel joins")
        reach = stubs(top, column_ends, spine_x)

        # Each shared net's line down to its channel line
        for net, xs in spine_x.items():
            if net in channel_y:
                via2(top, xs, channel_y[net])
                low, high = reach.get(net, (channel_y[net], channel_y[net]))
                reach[net] = (min(low, channel_y[net]), max(high, channel_y[net]))
        spines.append((spine_x, reach))
        x = snap(max(spine_x.values()) + SPINE_WIDTH / 2 + COLUMN_GAP)
    right_edge = max(max(spine_x.values()) for spine_x, _ in spines)

    # Left edge: the output mirror may reach past the first column
    left = min(0.0, right - output.width())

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
        spine_lines(top, spine_x, reach, PORTS if index == len(spines) - 1 else ())

    h = R["hvi"]
    top.box("hvi", ox1 - h, oy1 - h, ox2 + h, oy2 + h)
    return top


# Drawing by parameter set
DRAWERS = {ClassB: lambda name, cell: draw_classb(cell)}
