"""Class-B mirror: its parameters and its committed netlist."""

import dataclasses
import math
from collections import Counter
from pathlib import Path

import pytest

from remna.blocks.classb import OUTPUT_W_MAX, PORTS
from remna.cells import CLASSB
from remna.kit import DEVICES, MIM
from remna.primitives import CurrentMirror, UnitMos
from test_antibump import subcircuits

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "classb.spice"

# Mismatch coefficient of the nFET and the copy error per mV at -40 C (doc/classb.rst)
AVT_N = 8.2
COPY_ERROR_COLD = 2.32


def flatten(cells, name, nets=None, prefix=""):
    """Kit devices under a subcircuit as (path, model, nets, parameters), nets in the top cell's names."""
    ports, instances = cells[name]
    rename = dict(zip(ports, nets or ports))
    found = []
    for instance, connections, cell, parameters in instances:
        mapped = [rename.get(net, f"{prefix}{net}") for net in connections]
        if cell in cells:
            found += flatten(cells, cell, mapped, f"{prefix}{instance}.")
        else:
            found.append((f"{prefix}{instance}", cell, mapped, parameters))
    return found


@pytest.fixture(scope="module")
def devices():
    found = flatten(subcircuits(NETLIST.read_text()), "classb")
    print(f"{NETLIST.name}: {len(found)} kit devices, {dict(Counter(model for _, model, _, _ in found))}")
    return found


def under(devices, instance):
    return [device for device in devices if device[0].startswith(f"x{instance}.")]


# Committed netlist

def test_ports_in_order():
    ports, _ = subcircuits(NETLIST.read_text())["classb"]
    assert tuple(ports) == PORTS


def test_only_kit_devices(devices):
    assert {model for _, model, _, _ in devices} == {*DEVICES.values(), MIM}


@pytest.mark.parametrize("role, kind, nets", [
    ("sink", "p", ("diode", "gate", "IIN", "IIN")),
    ("source", "n", ("VDD", "gate", "IIN", "VSS")),
])
def test_output_devices_meet_at_iin(devices, role, kind, nets):
    found = under(devices, role)
    print(f"{role}: {len(found)} gates, drain, gate, source and body {sorted({tuple(n) for _, _, n, _ in found})}")
    assert len(found) == getattr(CLASSB, role).devices
    for _, model, connections, _ in found:
        assert model == DEVICES[kind]
        assert tuple(connections) == nets


def test_amplifier_has_vref_on_the_side_copied_straight_to_the_gate(devices):
    pair = under(devices, "pair")
    gates = Counter((gate, drain) for _, _, (drain, gate, _, _), _ in pair)
    half = CLASSB.pair.units * CLASSB.pair.unit.devices
    assert gates[("VREF", "dref")] == half
    assert gates[("IIN", "din")] == half
    outputs = {(instance.split(".")[0], nets[0]) for instance, model, nets, _ in devices
               if model == DEVICES["p"] and nets[0] == "gate"}
    assert outputs == {("xload_ref", "gate")}


def test_output_mirror_of_narrow_series_units(devices):
    output = under(devices, "output")
    active = [device for device in output if "dummy" not in device[0]]
    unit = CLASSB.output.unit
    for _, model, _, parameters in active:
        assert model == DEVICES["n"]
        assert float(parameters["w"]) == pytest.approx(unit.w)
        assert float(parameters["l"]) == pytest.approx(unit.l)
    drains = Counter(drain for _, _, (drain, _, _, _), _ in active)
    print(f"output mirror: {len(active)} gates, {unit.gate_area:g} um2 a device, drains {dict(drains)}")
    assert unit.series == 4 and unit.w <= OUTPUT_W_MAX
    assert drains["IOUT"] == drains["diode"] == unit.fingers


def test_compensation_on_the_gate_node(devices):
    plates = Counter(tuple(nets) for _, model, nets, _ in devices if model == MIM)
    assert plates == {("gate", "VSS"): 2 * CLASSB.compensation.units}


def test_tail_is_a_quarter_of_the_bias(devices):
    bias = under(devices, "bias")
    diode = sum(1 for _, _, (drain, gate, source, _), _ in bias if gate == "IBIAS" and "IBIAS" in (drain, source))
    tail = sum(1 for _, _, (drain, gate, source, _), _ in bias if gate == "IBIAS" and "tail" in (drain, source))
    print(f"bias row: {diode} diode gates, {tail} into the tail")
    assert (diode, tail) == (2 * CLASSB.divide, 2)


# Sizing by hand

def test_output_mirror_sized_for_the_cold_gain_sigma():
    area = CLASSB.output.unit.gate_area
    sigma = COPY_ERROR_COLD * AVT_N * math.sqrt(2) / math.sqrt(area)
    print(f"output mirror {area:g} um2 a device: gain sigma {sigma:.2f} % at -40 C by hand")
    assert sigma <= 0.8 * 2


# Parameters

def replaced(**changes):
    return dataclasses.replace(CLASSB, **changes)


def test_wide_output_finger_refused():
    wide = CurrentMirror("x", UnitMos("n", 2.5, 20.0, fingers=2, series=4))
    with pytest.raises(ValueError, match="2 um or less"):
        replaced(output=wide)
    replaced(output=CurrentMirror("x", UnitMos("n", OUTPUT_W_MAX, 20.0, fingers=2, series=4)))


@pytest.mark.parametrize("role, device", [
    ("source", UnitMos("p", 4.0, 0.5, fingers=2)),
    ("sink", UnitMos("n", 4.0, 4.0)),
    ("bias", UnitMos("p", 2.0, 8.0)),
    ("output", CurrentMirror("x", UnitMos("p", 2.0, 20.0, fingers=2))),
    ("load", CurrentMirror("x", UnitMos("n", 2.0, 8.0, fingers=2))),
])
def test_device_of_the_wrong_kind_refused(role, device):
    with pytest.raises(ValueError, match=role):
        replaced(**{role: device})


@pytest.mark.parametrize("divide", [0, -1, 1.5, True])
def test_divide_refused(divide):
    with pytest.raises(ValueError, match="divide"):
        replaced(divide=divide)


def test_mirror_ratio_refused():
    with pytest.raises(ValueError, match="1:2"):
        replaced(output=CurrentMirror("x", UnitMos("n", 2.0, 20.0, fingers=2), ratio=2))


@pytest.mark.parametrize("divide", [1, 2, 3, 4, 5])
def test_bias_row_divides_the_reference(divide):
    row = replaced(divide=divide).bias_row()
    gates = [net for kind, net in row.items if kind == "gate"]
    devices = row.devices()
    diode = sum(1 for _, drain, gate, source in devices if gate == "IBIAS" and "IBIAS" in (drain, source))
    tail = sum(1 for _, drain, gate, source in devices if "tail" in (drain, source))
    print(f"divide {divide}: {diode} diode gates, {tail} tail gates, {len(gates)} gates in all")
    assert (diode, tail) == (2 * divide, 2)
