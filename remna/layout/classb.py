"""Layout of the class-B current mirror from its primitives."""

from ..blocks.classb import PORTS, ClassB
from .primitives import Canvas, draw_caparray, draw_columns, draw_leg_row, draw_mirror, draw_pair, draw_unit

# Columns of blocks above the channel, left to right, each stacked from the bottom up and with its own spine
# on its right; the last spine carries the ports and also reaches the output mirror under the channel
COLUMNS = (("compensation",), ("bias", "pair"), ("load_ref", "load_in"), ("turn", "sink"), ("source",))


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


def draw_classb(cell):
    """Draw the class-B mirror: the output mirror along the bottom, the other blocks in columns above a channel
    of met2 lines, each column joined by a met3 spine on its right, and the ports on the last spine.
    """
    top = Canvas(cell.name)
    return draw_columns(top, blocks_of(cell, top.layout), COLUMNS, "output", PORTS)


# Drawing by parameter set
DRAWERS = {ClassB: lambda name, cell: draw_classb(cell)}
