"""Hdl21 netlists of the primitives and blocks."""

import sys

import hdl21 as h

from ..kit import SUPPLY_USE
from . import antibump, classb, neuron, primitives

# Generators by parameter set, merged from the primitives and each block
GENERATORS = {**primitives.GENERATORS, **antibump.GENERATORS, **classb.GENERATORS,
              **neuron.GENERATORS}


def module_of(cell):
    """The Hdl21 module of any cell."""
    generator = GENERATORS.get(type(cell))
    if generator is None:
        raise TypeError(f"no netlist for {type(cell).__name__}")
    return generator(cell)


def write(name, cell, dest=sys.stdout):
    """Write a cell's schematic as a SPICE subcircuit of the given name."""
    module = module_of(cell)
    module.name = name
    h.netlist(module, dest, fmt="spice")


def port_table(cell):
    """Each port's name, direction and use, in the netlist's order."""
    rows = []
    for name, port in module_of(cell).ports.items():
        if port.direction == h.PortDir.NONE:
            raise ValueError(f"port {name} has no direction")
        rows.append((name, port.direction.name.lower(), SUPPLY_USE.get(name, "signal")))
    return rows
