"""Neuron: its parameters and its committed netlist."""

import dataclasses
from collections import Counter
from pathlib import Path

import pytest

from remna.blocks.neuron import MEMBRANE_W_MAX, PORTS, chain
from remna.cells import NEURON
from remna.kit import DEVICES, MIM
from remna.primitives import CurrentMirror, LegRow, UnitMos
from test_antibump import subcircuits
from test_classb import flatten

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "neuron.spice"
INSTANCES = ("sense", "cascode", "membrane", "leak", "input", "bias", "refractory", "pullup", "long_n", "switch_n",
             "switch_p")
ROWS = ("input", "bias", "refractory", "pullup", "long_n", "switch_n", "switch_p")
RAILS = {DEVICES["n"]: "VSS", DEVICES["p"]: "VDD"}

FAULTS = ROOT / "tests" / "faults"

# Currents in nA at IBIAS = IREFR = 1 nA that the design sets, each IREFR gate carrying 1 nA from its single
# diode gate
FOLLOWER_NA = 1
REFRACTORY_NA = 12
LIMITER_NA = 4
PULLUP_NA = 12


@pytest.fixture(scope="module")
def devices():
    found = flatten(subcircuits(NETLIST.read_text()), "neuron")
    print(f"{NETLIST.name}: {len(found)} kit devices, {dict(Counter(model for _, model, _, _ in found))}")
    return found


def under(devices, instance):
    return [device for device in devices if device[0].startswith(f"x{instance}.")]


def stacks(devices):
    """Series stacks of transistors as (instance, model, source, gates, drain, widths).

    Inner nets carry an instance path, and each stack starts at the device whose source is not one.
    """
    transistors = [device for device in devices if device[1] != MIM]
    after = {device[2][2]: device for device in transistors if "." in device[2][2]}
    found = []
    for path, model, (drain, gate, source, _), parameters in transistors:
        if "." in source:
            continue
        gates, widths = [gate], [float(parameters["w"])]
        while "." in drain:
            _, _, (drain, gate, _, _), parameters = after[drain]
            gates.append(gate)
            widths.append(float(parameters["w"]))
        found.append((path.split(".")[0][1:], model, source, tuple(gates), drain, tuple(widths)))
    return found


def active(stacks):
    """Stacks that are not off dummies, whose gates sit on their own rail."""
    return [stack for stack in stacks if set(stack[3]) != {RAILS[stack[1]]}]


def from_end(stack, end):
    """Gates of a stack in order from one of its ends."""
    _, _, source, gates, drain, _ = stack
    assert end in (source, drain)
    return gates if end == source else gates[::-1]


def reading(stack):
    """A stack as (instance, end, gates from that end, other end), read from its rail if it has one, else from
    the end whose name sorts first, so that both directions of a stack read the same."""
    rail = RAILS[stack[1]]
    end = rail if rail in (stack[2], stack[4]) else min(stack[2], stack[4])
    return stack[0], end, from_end(stack, end), stack[4] if stack[2] == end else stack[2]


def by_role(stacks, end):
    """Count of active stacks by (instance, gates from `end`, other end), for stacks with `end` at one end."""
    return Counter((stack[0], from_end(stack, end), stack[4] if stack[2] == end else stack[2])
                   for stack in active(stacks) if end in (stack[2], stack[4]))


# Committed netlist

def test_ports_in_order():
    ports, _ = subcircuits(NETLIST.read_text())["neuron"]
    assert tuple(ports) == PORTS


def test_only_kit_devices(devices):
    assert {model for _, model, _, _ in devices} == {*DEVICES.values(), MIM}


def expected_count(instance):
    if instance == "leak":
        return sum(1 if role == "dummy" else NEURON.leak.unit.series for _, role in NEURON.leak.legs())
    if instance in ("sense", "cascode"):
        return NEURON.cascode.devices
    if instance == "membrane":
        return len(NEURON.membrane.placement())
    row = dict(zip(ROWS, NEURON.rows()))[instance]
    return len(row.devices())


@pytest.mark.parametrize("instance", INSTANCES)
def test_device_count_per_instance(devices, instance):
    found = len(under(devices, instance))
    print(f"{instance}: {found} kit devices, {expected_count(instance)} from the parameters")
    assert found == expected_count(instance)


# Parameter whose unit sizes each instance's devices, the MIM units' sides for the membrane
SIZED_BY = {
    "sense": NEURON.cascode, "cascode": NEURON.cascode, "membrane": NEURON.membrane, "leak": NEURON.leak.unit,
    "input": NEURON.input, "bias": NEURON.bias, "refractory": NEURON.refractory_n, "pullup": NEURON.bias_p,
    "long_n": NEURON.long_n,
    "switch_n": NEURON.switch_n, "switch_p": NEURON.switch_p,
}

# (W, L) in um of each instance's devices
SIZES = {instance: (unit.w, unit.l) for instance, unit in SIZED_BY.items()}


def expected_size(instance):
    """(W, L) from the unit that the generator reads: the row's for a row instance."""
    if instance == "leak":
        unit = NEURON.leak.unit
    elif instance == "membrane":
        unit = NEURON.membrane
    else:
        unit = {"sense": NEURON.cascode, "cascode": NEURON.cascode, **dict(zip(ROWS, NEURON.rows()))}[instance]
    return unit.w, unit.l


@pytest.mark.parametrize("instance", INSTANCES)
def test_size_per_instance(devices, instance):
    found = {(float(parameters["w"]), float(parameters["l"])) for *_, parameters in under(devices, instance)}
    print(f"{instance}: (W, L) {found}, {expected_size(instance)} from the parameters")
    assert found == {expected_size(instance)} == {SIZES[instance]}


# Connections

def test_row_instances_in_order():
    _, instances = subcircuits(NETLIST.read_text())["neuron"]
    found = [instance[1:] for instance, _, cell, _ in instances if cell in {row.name for row in NEURON.rows()}]
    print(f"row instances: {found}")
    assert tuple(found) == ROWS
    assert [row.name for row in NEURON.rows()] == [f"{NEURON.name}_{instance}" for instance in ROWS]
    assert NEURON.rows()[0] == NEURON.input_row()


def test_input_mirror_feeds_both_cascodes(devices):
    mirror = by_role(stacks(under(devices, "input")), "VDD")
    print(f"input mirror from VDD: {dict(mirror)}")
    fingers = NEURON.input.fingers
    assert mirror == {("input", ("IIN",), "sense"): fingers, ("input", ("IIN",), "cascode"): fingers}

    # Cascodes
    for instance, drain in (("sense", "IIN"), ("cascode", "membrane")):
        found = {(model, *nets) for _, model, nets, _ in under(devices, instance)}
        print(f"{instance}: {found}")
        assert found == {(DEVICES["p"], drain, "IIN", instance, "VDD")}

    # Gates on IIN
    gated = Counter(path.split(".")[0][1:] for path, model, nets, _ in devices if model != MIM and nets[1] == "IIN")
    print(f"gated by IIN: {dict(gated)}")
    assert gated == {"input": 2 * fingers, "sense": NEURON.cascode.devices, "cascode": NEURON.cascode.devices}


def test_input_row_has_an_off_dummy_at_each_end(devices):
    row = under(devices, "input")
    off = [(path, nets) for path, _, nets, _ in row if nets[1] == "VDD"]
    print(f"input row: {len(row)} devices, off {off}")
    assert [path for path, _ in off] == [row[0][0], row[-1][0]]
    assert all(set(nets) == {"VDD"} for _, nets in off)


def sides(drains):
    """Sides of the input mirror as a string of A (drain on `sense`) and B (on `cascode`), one letter a pair of
    gates that share a drain, from the drains of the active gates in row order."""
    assert len(drains) % 2 == 0
    pairs = list(zip(drains[::2], drains[1::2]))
    assert all(left == right for left, right in pairs), f"gates that do not share a drain in pairs: {pairs}"
    return "".join({"sense": "A", "cascode": "B"}[left] for left, _ in pairs)


def test_input_sides_in_abba_order(devices):
    drains = [nets[0] if nets[2] == "VDD" else nets[2] for _, _, nets, _ in under(devices, "input")
              if nets[1] == "IIN"]
    found = sides(drains)
    print(f"input sides in the netlist: {found}")
    assert found == "ABBA"
    assert Counter(drains) == {"sense": NEURON.input.fingers, "cascode": NEURON.input.fingers}


def row_sides(row):
    """Sides of an input row from its items, each drain column between two IIN gates."""
    items = row.items
    drains = []
    for index, (kind, net) in enumerate(items):
        if kind == "col" and net != "VDD":
            assert items[index - 1] == items[index + 1] == ("gate", "IIN"), f"{net} at {index} in {items}"
            drains += [net, net]
    return sides(drains)


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_input_row_sides_equal_in_abba_order(fingers):
    row = replaced(input=dataclasses.replace(NEURON.input, fingers=fingers)).input_row()
    found = row_sides(row)
    columns = Counter(net for kind, net in row.items if kind == "col" and net != "VDD")
    gates = Counter(net for kind, net in row.items if kind == "gate" and net != "VDD")
    print(f"fingers {fingers}: sides {found}, drain columns {dict(columns)}, gates {dict(gates)}")
    assert found == ("ABBA" * fingers)[:fingers]
    assert found.count("A") == found.count("B")
    assert columns == {"sense": fingers // 2, "cascode": fingers // 2}
    assert gates == {"IIN": 2 * fingers}
    assert off_gates(row) == 2
    assert row.items[:2] == (("col", "VDD"), ("gate", "VDD")) and row.items[-2:] == (("gate", "VDD"), ("col", "VDD"))
    assert (row.kind, row.w, row.l) == ("p", NEURON.input.w, NEURON.input.l)


def test_leak_copies_from_the_membrane(devices):
    mirror = active(stacks(under(devices, "leak")))
    ends = Counter((stack[2], stack[3], stack[4]) for stack in mirror)
    print(f"leak mirror: {dict(ends)}")
    fingers, series = NEURON.leak.unit.fingers, NEURON.leak.unit.series
    assert ends == {("VSS", ("ILEAK",) * series, "ILEAK"): fingers, ("VSS", ("ILEAK",) * series, "membrane"): fingers}


def test_narrow_nfet_drains_on_the_membrane(devices):
    touching = [(path, model, nets, float(parameters["w"])) for path, model, nets, parameters in devices
                if model != MIM and "membrane" in (nets[0], nets[2])]
    nfets = [device for device in touching if device[1] == DEVICES["n"]]
    owners = Counter(path.split(".")[0][1:] for path, _, _, _ in nfets)
    print(f"nFETs on the membrane: {dict(owners)}, widest {max(w for *_, w in nfets):g} um")
    assert set(owners) == {"leak", "long_n"}
    reset = {(nets[1], frozenset((nets[0], nets[2]))) for path, _, nets, _ in nfets if path.startswith("xlong_n.")}
    print(f"long nFETs on the membrane: {reset}")
    assert reset == {("refractory", frozenset({"membrane", "VSS"}))}
    assert all(w <= MEMBRANE_W_MAX for *_, w in nfets)

    # Check every kind, not only nFETs, for a dummy on the membrane
    dummies = [path for path, model, nets, _ in touching if nets[1] == RAILS[model]]
    assert dummies == []


def test_reset_gates_on_refractory(devices):
    reset = [stack for stack in active(stacks(under(devices, "long_n"))) if "membrane" in (stack[2], stack[4])]
    print(f"reset: {reset}")
    assert {(stack[3], frozenset((stack[2], stack[4]))) for stack in reset} == \
        {(("refractory",), frozenset({"membrane", "VSS"}))}
    assert len(reset) == 2


def test_long_row_by_role(devices):
    found = Counter((stack[3], frozenset((stack[2], stack[4]))) for stack in active(stacks(under(devices, "long_n"))))
    print(f"long nFETs: {dict(found)}")
    assert found == {
        (("refractory",), frozenset({"membrane", "VSS"})): 2,
        (("follower",) * NEURON.threshold_series, frozenset({"trip", "VSS"})): 2,
        (("output",) * NEURON.driver_n, frozenset({"SPIKE", "VSS"})): 1,
    }


def test_pullup_row_by_role(devices):
    found = by_role(stacks(under(devices, "pullup")), "VDD")
    print(f"pull-up row from VDD: {dict(found)}")
    assert found == {
        ("pullup", ("pullup",), "pullup"): 1,
        ("pullup", ("pullup",), "trip"): 2 * NEURON.pullup,
        ("pullup", ("refractory",) * NEURON.stage_series, "output"): 1,
        ("pullup", ("output",) * NEURON.driver_p, "SPIKE"): 1,
    }


def test_switch_rows_by_role(devices):
    switches = [stack for stack in active(stacks(devices)) if stack[0] in ("switch_n", "switch_p")]
    found = Counter(reading(stack) for stack in switches)
    print(f"switches: {dict(found)}")
    assert found == {
        ("switch_n", "VSS", ("trip",), "starve"): 1,
        ("switch_n", "refractory", ("output",), "starve"): 1,
        ("switch_n", "VSS", ("SPIKE",), "follower"): 1,
        ("switch_n", "VSS", ("follower",), "limit"): 1,
        ("switch_n", "limit", ("refractory",), "output"): 1,
        ("switch_p", "VDD", ("trip", "SPIKE"), "follower"): 1,
        ("switch_p", "VDD", ("trip",), "refractory"): 1,
        ("switch_p", "VDD", ("output", "follower"), "trip"): 1,
    }


def test_follower_on_the_membrane(devices):
    gated = {(model, frozenset((nets[0], nets[2]))) for _, model, nets, _ in devices
             if model != MIM and nets[1] == "membrane"}
    print(f"gated by the membrane: {gated}")
    assert gated == {(DEVICES["n"], frozenset({"VDD", "follower"}))}


def test_feedback_pair_into_the_follower(devices):
    pair = [stack for stack in active(stacks(devices))
            if stack[1] == DEVICES["p"] and {stack[2], stack[4]} == {"VDD", "follower"}]
    print(f"pFETs from VDD to the follower: {pair}")
    assert len(pair) == 1
    assert from_end(pair[0], "VDD") == ("trip", "SPIKE")


def test_threshold_on_trip(devices):
    found = by_role(stacks(devices), "trip")
    print(f"stacks on trip, gates from trip: {dict(found)}")
    assert found == {
        ("pullup", ("pullup",), "VDD"): 2 * NEURON.pullup,
        ("long_n", ("follower",) * NEURON.threshold_series, "VSS"): 2,
        ("switch_p", ("follower", "output"), "VDD"): 1,
    }


def test_output_stage(devices):
    found = by_role(stacks(devices), "output")
    print(f"stacks on output, gates from output: {dict(found)}")
    assert found == {
        ("pullup", ("refractory",) * NEURON.stage_series, "VDD"): 1,
        ("switch_n", ("refractory",), "limit"): 1,
    }


def test_output_driver(devices):
    found = by_role(stacks(devices), "SPIKE")
    print(f"stacks on SPIKE, gates from SPIKE: {dict(found)}")
    assert found == {
        ("long_n", ("output",) * NEURON.driver_n, "VSS"): 1,
        ("pullup", ("output",) * NEURON.driver_p, "VDD"): 1,
    }


def test_starved_pull_down_of_refractory(devices):
    found = Counter((stack[0], stack[3], frozenset((stack[2], stack[4]))) for stack in active(stacks(devices))
                    if "starve" in (stack[2], stack[4]))
    print(f"stacks on starve: {dict(found)}")
    assert found == {
        ("refractory", ("IREFR",), frozenset({"refractory", "starve"})): 2 * NEURON.refractory,
        ("switch_n", ("output",), frozenset({"refractory", "starve"})): 1,
        ("switch_n", ("trip",), frozenset({"starve", "VSS"})): 1,
    }


# Currents by gate count

def gates(row, gate, net):
    return sum(1 for _, drain, on, source in row.devices() if on == gate and net in (drain, source))


def currents(cell):
    """Follower, pull-up, refractory and limiter currents in nA at IBIAS = IREFR = 1 nA."""
    bias, refractory, pullup = cell.bias_row(), cell.refractory_row(), cell.pullup_row()
    ibias, irefr = gates(bias, "IBIAS", "IBIAS"), gates(refractory, "IREFR", "IREFR")
    sink = gates(bias, "IBIAS", "pullup") / ibias
    return {
        "follower": gates(bias, "IBIAS", "follower") / ibias,
        "pullup": gates(pullup, "pullup", "trip") / gates(pullup, "pullup", "pullup") * sink,
        "refractory": gates(refractory, "IREFR", "refractory") / irefr,
        "limiter": gates(refractory, "IREFR", "limit") / irefr,
    }


def test_diodes_of_the_bias_rows():
    bias, refractory, pullup = NEURON.bias_row(), NEURON.refractory_row(), NEURON.pullup_row()
    found = {"IBIAS": gates(bias, "IBIAS", "IBIAS"), "IREFR": gates(refractory, "IREFR", "IREFR"),
             "pullup": gates(pullup, "pullup", "pullup")}
    print(f"diode gates: {found}")
    assert found == {"IBIAS": 4, "IREFR": 1, "pullup": 1}


def test_currents_of_the_bias_rows():
    found = currents(NEURON)
    print(f"currents in nA: {found}")
    assert found == {"follower": FOLLOWER_NA, "pullup": PULLUP_NA, "refractory": REFRACTORY_NA,
                     "limiter": LIMITER_NA}


@pytest.mark.parametrize("role", ["follower", "pullup", "refractory", "limiter"])
def test_current_follows_its_count(role):
    found = currents(dataclasses.replace(NEURON, **{role: 2 * getattr(NEURON, role)}))
    print(f"{role} doubled: {found}")
    assert found[role] == 2 * currents(NEURON)[role]


# Series counts as (row, gate net, stacks of that many gates)
SERIES = {
    "threshold_series": ("long_row", "follower", 2),
    "stage_series": ("pullup_row", "refractory", 1),
    "driver_n": ("long_row", "output", 1),
    "driver_p": ("pullup_row", "output", 1),
}


def gates_on(cell, role):
    row, net, _ = SERIES[role]
    return sum(1 for item in getattr(cell, row)().items if item == ("gate", net))


@pytest.mark.parametrize("role", SERIES)
def test_series_follows_its_count(role):
    count, copies = getattr(NEURON, role), SERIES[role][2]
    doubled = replaced(**{role: 2 * count})
    print(f"{role}: {gates_on(NEURON, role)} gates at {count}, {gates_on(doubled, role)} doubled")
    assert gates_on(NEURON, role) == copies * count
    assert gates_on(doubled, role) == copies * 2 * count


# Chain

UNITS = {"n": UnitMos("n", 0.42, 0.5), "p": UnitMos("p", 0.42, 0.5)}


def off_gates(row):
    rail = "VSS" if row.kind == "n" else "VDD"
    return sum(1 for item in row.items if item == ("gate", rail))


@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
def test_chain_puts_a_dummy_where_the_column_changes(kind, rail):
    row = chain("x", kind, UNITS[kind], [(rail, ("A",), "D"), ("E", ("B",), rail)])
    print(f"{kind}: {row.items}")
    assert isinstance(row, LegRow)
    assert row.items == (("col", rail), ("gate", rail), ("col", rail), ("gate", "A"), ("col", "D"),
                         ("gate", rail), ("col", "E"), ("gate", "B"), ("col", rail), ("gate", rail), ("col", rail))


@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
def test_chain_shares_a_column(kind, rail):
    row = chain("x", kind, UNITS[kind], [("S", ("A", "B"), "D"), ("D", ("C",), "S")])
    print(f"{kind}: {row.items}")
    assert row.items == (("col", rail), ("gate", rail), ("col", "S"), ("gate", "A"), ("gate", "B"), ("col", "D"),
                         ("gate", "C"), ("col", "S"), ("gate", rail), ("col", rail))
    assert [device[1:] for device in row.devices() if device[2] != rail] == \
        [("n3", "A", "S"), ("D", "B", "n3"), ("S", "C", "D")]


@pytest.mark.parametrize("order", ["ABC", "ACB", "BAC", "CBA"])
def test_chain_dummies_follow_the_order(order):
    given = {"A": ("VSS", ("a",), "x"), "B": ("x", ("b",), "VSS"), "C": ("VSS", ("c",), "y")}
    devices = [given[name] for name in order]
    breaks = sum(1 for left, right in zip(devices, devices[1:]) if left[2] != right[0])
    row = chain("x", "n", UNITS["n"], devices)
    print(f"order {order}: {off_gates(row)} off gates, {breaks} column changes")
    assert off_gates(row) == 2 + breaks
    assert row.items[:2] == (("col", "VSS"), ("gate", "VSS")) and row.items[-2:] == (("gate", "VSS"), ("col", "VSS"))


# Parameters

def replaced(**changes):
    return dataclasses.replace(NEURON, **changes)


def test_mirror_units_one_gate_a_finger():
    found = {role: (unit.fingers, unit.series) for role, unit in (("input", NEURON.input),
                                                                  ("leak", NEURON.leak.unit))}
    print(f"mirror units as (fingers, series): {found}")
    assert isinstance(NEURON.input, UnitMos) and isinstance(NEURON.leak, CurrentMirror)
    assert found == {"input": (NEURON.input.fingers, 1), "leak": (NEURON.leak.unit.fingers, 1)}
    assert NEURON.input.fingers % 2 == 0


@pytest.mark.parametrize("role, device", [
    ("input", UnitMos("n", 5.0, 20.0, fingers=4)),
    ("cascode", UnitMos("n", 5.0, 0.5, fingers=4)),
    ("leak", CurrentMirror("x", UnitMos("p", 1.0, 8.0, fingers=2, series=2))),
    ("bias", UnitMos("p", 2.0, 8.0)),
    ("bias_p", UnitMos("n", 0.42, 2.0)),
    ("switch_n", UnitMos("p", 0.42, 0.5)),
    ("switch_p", UnitMos("n", 0.42, 0.5)),
    ("long_n", UnitMos("p", 0.42, 4.0)),
])
def test_device_of_the_wrong_kind_refused(role, device):
    with pytest.raises(ValueError, match=f"the {role} must be") as refused:
        replaced(**{role: device})
    print(f"{role}: {refused.value}")


def test_leak_ratio_refused():
    mirror = dataclasses.replace(NEURON.leak, ratio=2)
    with pytest.raises(ValueError, match="the leak mirror copies 1:1, not 1:2") as refused:
        replaced(leak=mirror)
    print(f"leak: {refused.value}")


@pytest.mark.parametrize("change", [{"fingers": 1}, {"fingers": 3}, {"series": 2}, {"fingers": 2, "series": 2}])
def test_input_unit_refused(change):
    with pytest.raises(ValueError, match="the input unit needs an even count of single-gate fingers") as refused:
        replaced(input=dataclasses.replace(NEURON.input, **change))
    print(f"input {change}: {refused.value}")


@pytest.mark.parametrize("value", [0, -1, 1.5, True])
@pytest.mark.parametrize("role", ["follower", "pullup", "limiter", "refractory", "threshold_series",
                                  "stage_series", "driver_n", "driver_p"])
def test_count_refused(role, value):
    with pytest.raises(ValueError, match=f"{role} must be a whole number") as refused:
        replaced(**{role: value})
    print(f"{role} = {value!r}: {refused.value}")


def test_output_series_gone():
    with pytest.raises(TypeError, match="output_series") as refused:
        replaced(output_series=1)
    print(f"output_series: {refused.value}")


@pytest.mark.parametrize("change", [{"fingers": 2}, {"series": 2}])
@pytest.mark.parametrize("role", ["bias", "bias_p", "switch_n", "switch_p", "long_n"])
def test_unit_of_more_than_one_gate_refused(role, change):
    with pytest.raises(ValueError, match=f"the {role} unit is one gate") as refused:
        replaced(**{role: dataclasses.replace(getattr(NEURON, role), **change)})
    print(f"{role} {change}: {refused.value}")


def wider(role, w):
    if role == "leak":
        return {role: dataclasses.replace(NEURON.leak, unit=dataclasses.replace(NEURON.leak.unit, w=w))}
    return {role: dataclasses.replace(NEURON.long_n, w=w)}


@pytest.mark.parametrize("role", ["leak", "long_n"])
def test_wide_finger_on_the_membrane_refused(role):
    past = round(MEMBRANE_W_MAX + 0.005, 3)
    with pytest.raises(ValueError, match=f"the {role} finger of W = {past}") as refused:
        replaced(**wider(role, past))
    print(f"{role} at {past} um: {refused.value}")
    cell = replaced(**wider(role, MEMBRANE_W_MAX))
    print(f"{role} at {MEMBRANE_W_MAX} um accepted")
    assert cell.long_n.w <= MEMBRANE_W_MAX and cell.leak.unit.w <= MEMBRANE_W_MAX


# Fault patches

def old_sides(patch):
    """Old side of each hunk of a unified diff as (path, text), context and removed lines in order."""
    found, path, lines = [], None, None
    for line in patch.splitlines():
        if line.startswith("+++ "):
            path, lines = line[4:].split("/", 1)[1], None
        elif line.startswith("@@"):
            lines = []
            found.append((path, lines))
        elif lines is not None and (line == "" or line[0] in " -") and not line.startswith("--- "):
            lines.append(line[1:])
    return [(path, "\n".join(lines)) for path, lines in found]


def test_leak_fault_patch_fits_the_generator():
    hunks = old_sides((FAULTS / "neuron_leak_left_out.patch").read_text())
    assert hunks
    for path, text in hunks:
        fits = text in (ROOT / path).read_text()
        print(f"{path}: hunk of {len(text.splitlines())} lines {'fits' if fits else 'does not fit'}")
        assert fits
