"""Layouts of the primitives and blocks with klayout.db."""

from . import antibump, classb, neuron, primitives

# Drawings by parameter set, merged from the primitives and each block
DRAWERS = {**primitives.DRAWERS, **antibump.DRAWERS, **classb.DRAWERS, **neuron.DRAWERS}


def draw(name, cell):
    """Draw a cell of any primitive or block from its parameter set."""
    drawer = DRAWERS.get(type(cell))
    if drawer is None:
        raise TypeError(f"no drawing for {type(cell).__name__}")
    return drawer(name, cell)
