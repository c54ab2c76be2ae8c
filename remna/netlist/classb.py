"""Hdl21 generator of the class-B current mirror."""

import hdl21 as h

from ..blocks.classb import PORT_DIRECTIONS, PORTS, ClassB
from .primitives import (DIRECTIONS, CapArrayParams, LegRowParams, MirrorParams, PairParams, UnitParams, cap_array,
                         current_mirror, diff_pair, leg_row, unit_mos)


@h.paramclass
class ClassBParams:
    cell = h.Param(dtype=ClassB, desc="the cell's parameter set")


def named(module, name):
    module.name = name
    return module


@h.generator
def classb(params: ClassBParams) -> h.Module:
    cell = params.cell
    module = h.Module(name=cell.name)
    ports = {name: module.add(DIRECTIONS[direction](name=name)) for name, direction in zip(PORTS, PORT_DIRECTIONS)}
    nets = {name: module.add(h.Signal(name=name)) for name in ("tail", "dref", "din", "turn", "gate", "diode")}
    vdd, vss = ports["VDD"], ports["VSS"]

    # Biasing
    row = cell.bias_row()
    bias = named(leg_row(LegRowParams(row=row)), row.name)
    module.add(bias(IBIAS=ports["IBIAS"], tail=nets["tail"], VSS=vss), name="bias")

    # Amplifier: VREF on side A, IIN on side B
    pair = named(diff_pair(PairParams(pair=cell.pair)), cell.pair.name)
    module.add(pair(TAIL=nets["tail"], INP=ports["VREF"], INN=ports["IIN"], DP=nets["dref"], DN=nets["din"], VSS=vss),
               name="pair")
    load = current_mirror(MirrorParams(mirror=cell.load))
    module.add(load(VDD=vdd, IBIAS=nets["dref"], IOUT=nets["gate"], VSS=vss), name="load_ref")
    module.add(load(VDD=vdd, IBIAS=nets["din"], IOUT=nets["turn"], VSS=vss), name="load_in")
    turn = current_mirror(MirrorParams(mirror=cell.turn))
    module.add(turn(VSS=vss, IBIAS=nets["turn"], IOUT=nets["gate"]), name="turn")
    compensation = cap_array(CapArrayParams(array=cell.compensation))
    module.add(compensation(BOT=vss, A=nets["gate"], B=nets["gate"], VSS=vss), name="compensation")

    # Sourcing nFET and sinking pFET, the pFET's well on IIN
    source = named(unit_mos(UnitParams(unit=cell.source)), f"{cell.name}_source")
    module.add(source(D=vdd, G=nets["gate"], S=ports["IIN"], B=vss), name="source")
    sink = named(unit_mos(UnitParams(unit=cell.sink)), f"{cell.name}_sink")
    module.add(sink(D=nets["diode"], G=nets["gate"], S=ports["IIN"], B=ports["IIN"], VSS=vss), name="sink")

    # Output mirror
    output = current_mirror(MirrorParams(mirror=cell.output))
    module.add(output(VSS=vss, IBIAS=nets["diode"], IOUT=ports["IOUT"]), name="output")
    return module


# Generator by parameter set
GENERATORS = {ClassB: lambda cell: classb(ClassBParams(cell=cell))}
