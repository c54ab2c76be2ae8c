"""Layout of the leaky integrate-and-fire neuron from its primitives."""

from ..blocks.neuron import PORTS, ROWS, Neuron
from .primitives import Canvas, draw_caparray, draw_columns, draw_leg_row, draw_mirror, draw_unit

# Columns above the channel, left to right and each from the bottom up: the membrane with its leak and
# cascodes, the input mirror, then the digital stages, which the input mirror's width keeps away from the
# membrane's rings. The bias row lies under the channel.
COLUMNS = (("leak", "membrane", "cascode", "sense"), ("input",),
           ("refractory", "long_n", "switch_n", "switch_p", "pullup"))
BOTTOM = "bias"

# Spine and channel lines in this order, so that the membrane's neighbours are VSS and IIN, which never switch
ORDER = ("VDD", "VSS", "membrane", "IIN", "IBIAS", "ILEAK", "IREFR", "SPIKE")

# Inner nets named in the top cell, where a testbench sets their initial conditions
NAMED = ("membrane", "follower", "trip", "refractory", "output")

def blocks_of(cell, layout):
    """Each block drawn in its rings, by role, with its ports' nets in the cell and its n ring's net."""
    blocks = {}
    for role, row in zip(ROWS, cell.rows()):
        well = "VDD" if row.kind == "p" else None
        blocks[role] = (draw_leg_row(row, Canvas(row.name, layout)), {net: net for net in row.nets()}, well)

    # Cascodes of the input mirror, one into IIN and one into the membrane
    for role, drain in (("sense", "IIN"), ("cascode", "membrane")):
        name = f"{cell.name}_cascode_{role}"
        blocks[role] = (draw_unit(name, cell.cascode, Canvas(name, layout)),
                        {"D": drain, "G": "IIN", "S": role, "B": "VDD", "VSS": "VSS"}, "VDD")

    blocks["membrane"] = (draw_caparray(cell.membrane, Canvas(cell.membrane.name, layout)),
                          {"BOT": "VSS", "A": "membrane", "B": "membrane", "VSS": "VSS"}, None)
    blocks["leak"] = (draw_mirror(cell.leak, Canvas(cell.leak.name, layout)),
                      {"IBIAS": "ILEAK", "IOUT": "membrane", "VSS": "VSS"}, None)
    return blocks


def draw_neuron(cell):
    """Draw the neuron: the bias row along the bottom, the other blocks in columns above a channel of met2
    lines, each column joined by a met3 spine on its right, and the ports on the last spine.
    """
    top = Canvas(cell.name)
    return draw_columns(top, blocks_of(cell, top.layout), COLUMNS, BOTTOM, PORTS, ORDER, NAMED)


# Drawing by parameter set
DRAWERS = {Neuron: lambda name, cell: draw_neuron(cell)}
