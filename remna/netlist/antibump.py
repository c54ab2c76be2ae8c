"""Hdl21 generator of the antibump squaring cell."""

import hdl21 as h

from ..blocks.antibump import PORT_DIRECTIONS, PORTS, Antibump
from .primitives import DIRECTIONS, LegRowParams, PairParams, diff_pair, leg_row


@h.paramclass
class AntibumpParams:
    cell = h.Param(dtype=Antibump, desc="the cell's parameter set")


@h.generator
def antibump(params: AntibumpParams) -> h.Module:
    cell = params.cell
    module = h.Module(name=cell.name)
    ports = {name: module.add(DIRECTIONS[direction](name=name)) for name, direction in zip(PORTS, PORT_DIRECTIONS)}
    nets = {name: module.add(h.Signal(name=name)) for name in ("pgate", "tail", "outp", "outn", "loadp", "loadn",
                                                                "common", "middle_a", "middle_b")}
    everything = {**ports, **nets}

    # Biasing, loads and antibump legs, each a row of whole units
    for row in [*cell.bias_rows(), cell.load_row(), *cell.leg_rows()]:
        block = leg_row(LegRowParams(row=row))
        block.name = row.name
        module.add(block(**{net: everything[net] for net in row.nets()}), name=row.name.removeprefix(f"{cell.name}_"))

    # Gain stage
    pair = diff_pair(PairParams(pair=cell.pair))
    pair.name = cell.pair.name
    module.add(pair(TAIL=nets["tail"], INP=ports["INP"], INN=ports["INN"], DP=nets["outp"], DN=nets["outn"],
                    VSS=ports["VSS"]), name="pair")
    return module


# Generator by parameter set
GENERATORS = {Antibump: lambda cell: antibump(AntibumpParams(cell=cell))}
