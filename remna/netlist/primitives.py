"""Hdl21 generators of the primitives' schematics."""

import hdl21 as h
import sky130_hdl21 as sky130
from sky130_hdl21 import primitives as kit

from ..primitives import CapArray, CurrentMirror, DiffPair, LegRow, UnitMos

DIRECTIONS = {"input": h.Input, "output": h.Output, "inout": h.Inout}
KIT_MOS = {"n": kit.NMOS_5p5V_D10_STD, "p": kit.PMOS_5p5V_D10_STD}


def kit_device(unit: UnitMos):
    """One kit device of a unit's finger width and series-gate length."""
    w, l = unit.w, unit.l
    params = sky130.Sky130MosParams(
        w=w, l=l, nf=1, m=1, mult=1,
        ad=h.Literal(f"{w * 0.29:.6g}"), As=h.Literal(f"{w * 0.29:.6g}"),
        pd=h.Literal(f"{2 * (w + 0.29):.6g}"), ps=h.Literal(f"{2 * (w + 0.29):.6g}"),
        nrd=h.Literal(f"{0.29 / w:.6g}"), nrs=h.Literal(f"{0.29 / w:.6g}"),
    )
    return KIT_MOS[unit.kind](params)


def add_leg(module, unit, name, drain, gate, source, body):
    """Add one finger of series gates from source to drain."""
    nodes = [source]
    for index in range(1, unit.series):
        nodes.append(module.add(h.Signal(name=f"{name}_n{index}")))
    nodes.append(drain)
    for index in range(unit.series):
        device = kit_device(unit)(d=nodes[index + 1], g=gate, s=nodes[index], b=body)
        module.add(device, name=f"{name}_s{index}")


@h.paramclass
class MirrorParams:
    mirror = h.Param(dtype=CurrentMirror, desc="the mirror's parameter set")


@h.generator
def current_mirror(params: MirrorParams) -> h.Module:
    mirror = params.mirror
    nets = mirror.nets
    module = h.Module(name=mirror.name)
    ports = {
        "rail": module.add(h.Inout(name=nets["rail"])),
        "in": module.add(h.Input(name=nets["in"])),
        "out": module.add(h.Output(name=nets["out"])),
    }
    if mirror.unit.kind == "p":
        module.add(h.Inout(name="VSS"))
    rail = ports["rail"]

    # Legs
    for name, role in mirror.legs():
        if role == "dummy":
            add_leg(module, UnitMos(mirror.unit.kind, mirror.unit.w, mirror.unit.l), name,
                    rail, rail, rail, rail)
        else:
            add_leg(module, mirror.unit, name, ports[role], ports["in"], rail, rail)
    return module


@h.paramclass
class UnitParams:
    unit = h.Param(dtype=UnitMos, desc="the unit device's parameter set")


@h.generator
def unit_mos(params: UnitParams) -> h.Module:
    unit = params.unit
    module = h.Module()
    ports = {"D": module.add(h.Output(name="D")), "G": module.add(h.Input(name="G"))}
    ports.update({name: module.add(h.Inout(name=name)) for name in ("S", "B")})
    if unit.kind == "p":
        module.add(h.Inout(name="VSS"))

    # Fingers, each a chain of series gates
    for finger in range(unit.fingers):
        add_leg(module, unit, f"f{finger}", ports["D"], ports["G"], ports["S"], ports["B"])
    return module


@h.paramclass
class PairParams:
    pair = h.Param(dtype=DiffPair, desc="the pair's parameter set")


@h.generator
def diff_pair(params: PairParams) -> h.Module:
    pair = params.pair
    module = h.Module(name=pair.name)
    directions = {"TAIL": h.Inout, "INP": h.Input, "INN": h.Input, "DP": h.Output, "DN": h.Output, "VSS": h.Inout}
    ports = {name: module.add(direction(name=name)) for name, direction in directions.items()}
    body = ports[pair.body]
    sides = {"A": (ports["DP"], ports["INP"]), "B": (ports["DN"], ports["INN"])}
    dummy = UnitMos(pair.unit.kind, pair.unit.w, pair.unit.l)

    # Rows in drawing order, each a dummy, the units' legs and a dummy
    tail = ports["TAIL"]
    for row, order in enumerate(pair.row_orders()):
        if pair.dummies:
            add_leg(module, dummy, f"r{row}_dummy_left", tail, tail, tail, body)
        for index, side in enumerate(order):
            drain, gate = sides[side]
            for leg in range(pair.unit.fingers):
                add_leg(module, pair.unit, f"r{row}_u{index}{side.lower()}_l{leg}", drain, gate, tail, body)
        if pair.dummies:
            add_leg(module, dummy, f"r{row}_dummy_right", tail, tail, tail, body)
    return module


@h.paramclass
class CapArrayParams:
    array = h.Param(dtype=CapArray, desc="the array's parameter set")


@h.generator
def cap_array(params: CapArrayParams) -> h.Module:
    array = params.array
    module = h.Module(name=array.name)
    bottom = module.add(h.Inout(name="BOT"))
    tops = [module.add(h.Inout(name=name)) for name in array.ports]
    module.add(h.Inout(name="VSS"))

    # Units in placement order, top plate first, and dummies with both plates on BOT
    mim = kit.MIM_M3(sky130.Sky130MimParams(w=array.w, l=array.l, mf=1))
    for name, group, _, _ in array.placement():
        top = bottom if group is None else tops[group]
        module.add(mim(p=top, n=bottom), name=name)
    return module


@h.paramclass
class LegRowParams:
    row = h.Param(dtype=LegRow, desc="the row's parameter set")


@h.generator
def leg_row(params: LegRowParams) -> h.Module:
    row = params.row
    module = h.Module(name=row.name)
    # Gates alone are inputs, and every net on a column, the body and VSS are both ways
    gates = set(row.gate_nets()) - set(row.column_nets()) - {row.body, "VSS"}
    nets = {name: module.add((h.Input if name in gates else h.Inout)(name=name)) for name in row.nets()}

    # Gates in row order, series gates joined by their inner nodes
    device = kit_device(UnitMos(row.kind, row.w, row.l))
    for name, drain, gate, source in row.devices():
        for node in (drain, source):
            if node not in nets:
                nets[node] = module.add(h.Signal(name=node))
        module.add(device(d=nets[drain], g=nets[gate], s=nets[source], b=nets[row.body]), name=name)
    return module


# Modules by parameter set
GENERATORS = {
    UnitMos: lambda unit: unit_mos(UnitParams(unit=unit)),
    CurrentMirror: lambda mirror: current_mirror(MirrorParams(mirror=mirror)),
    DiffPair: lambda pair: diff_pair(PairParams(pair=pair)),
    CapArray: lambda array: cap_array(CapArrayParams(array=array)),
    LegRow: lambda row: leg_row(LegRowParams(row=row)),
}
