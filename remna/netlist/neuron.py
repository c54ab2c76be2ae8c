"""Hdl21 generator of the leaky integrate-and-fire neuron."""

import hdl21 as h

from ..blocks.neuron import NETS, PORT_DIRECTIONS, PORTS, ROWS, Neuron
from .primitives import (DIRECTIONS, CapArrayParams, LegRowParams, MirrorParams, UnitParams, cap_array,
                         current_mirror, leg_row, unit_mos)


@h.paramclass
class NeuronParams:
    cell = h.Param(dtype=Neuron, desc="the cell's parameter set")


def named(module, name):
    module.name = name
    return module


@h.generator
def neuron(params: NeuronParams) -> h.Module:
    cell = params.cell
    module = h.Module(name=cell.name)
    nets = {name: module.add(DIRECTIONS[direction](name=name)) for name, direction in zip(PORTS, PORT_DIRECTIONS)}
    nets.update({name: module.add(h.Signal(name=name)) for name in NETS})
    vdd, vss = nets["VDD"], nets["VSS"]

    # Cascodes of the input mirror, into IIN and into the membrane
    cascode = named(unit_mos(UnitParams(unit=cell.cascode)), f"{cell.name}_cascode")
    module.add(cascode(D=nets["IIN"], G=nets["IIN"], S=nets["sense"], B=vdd, VSS=vss), name="sense")
    module.add(cascode(D=nets["membrane"], G=nets["IIN"], S=nets["cascode"], B=vdd, VSS=vss), name="cascode")

    # Membrane and leak
    membrane = cap_array(CapArrayParams(array=cell.membrane))
    module.add(membrane(BOT=vss, A=nets["membrane"], B=nets["membrane"], VSS=vss), name="membrane")
    leak = current_mirror(MirrorParams(mirror=cell.leak))
    module.add(leak(VSS=vss, IBIAS=nets["ILEAK"], IOUT=nets["membrane"]), name="leak")

    # Input mirror, bias, threshold, feedback, refractory and output stages
    for row, instance in zip(cell.rows(), ROWS):
        generated = named(leg_row(LegRowParams(row=row)), row.name)
        module.add(generated(**{net: nets[net] for net in row.nets()}), name=instance)
    return module


# Generator by parameter set
GENERATORS = {Neuron: lambda cell: neuron(NeuronParams(cell=cell))}
