"""Netlists: kit devices only, sizes from the parameter set, no m= on own subcircuits."""

import re
from pathlib import Path

import pytest

from remna.cells import CELLS, PLACED
from remna.cells import NETLISTS as SCHEMATICS
from remna.kit import MIM
from remna.primitives import CapArray, DiffPair, LegRow, UnitMos

ROOT = Path(__file__).resolve().parents[1]


def netlist_of(name):
    """The committed netlist of a placed cell, or the built one of a size-grid cell."""
    return ROOT / ("netlist" if name in PLACED else "build/netlist") / f"{name}.spice"


def statements(text):
    """Join SPICE continuation lines and drop comments."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [" ".join(s.split()) for s in joined]


def instances(text):
    """Instances as (subcircuit, name, model, parameters)."""
    found, current = [], None
    for line in statements(text):
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            current = words[1]
        elif words[0][0] in "xX":
            params = dict(re.findall(r"(\w+)\s*=\s*'?([^'\s]+)'?", line))
            model = [w for w in words[1:] if "=" not in w][-1]
            found.append((current, words[0], model, params))
    return found


def multiplied_own_instances(text):
    own = {line.split()[1] for line in statements(text) if line.upper().startswith(".SUBCKT")}
    return [name for _, name, model, params in instances(text) if model in own and "m" in params]


def test_finder_flags_m_on_an_own_subcircuit():
    text = ".subckt leaf a b\nr1 a b 1k\n.ends\n.subckt top a b\nxa a b leaf m=2\n.ends\n"
    assert multiplied_own_instances(text) == ["xa"]
    assert multiplied_own_instances(text.replace(" m=2", "")) == []


@pytest.mark.parametrize("name", sorted(SCHEMATICS))
def test_no_m_on_own_subcircuits(name):
    assert multiplied_own_instances(netlist_of(name).read_text()) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_devices_follow_the_parameter_set(name):
    cell = CELLS[name]
    found = instances(netlist_of(name).read_text())
    if isinstance(cell, CapArray):
        check_cap_array(cell, found)
        return
    if isinstance(cell, UnitMos):
        unit, expected = cell, cell.devices
    elif isinstance(cell, DiffPair):
        unit = cell.unit
        expected = 2 * cell.units * unit.devices + (2 * cell.rows if cell.dummies else 0)
    elif isinstance(cell, LegRow):
        unit = UnitMos(cell.kind, cell.w, cell.l)
        expected = len(cell.devices())
    else:
        unit = cell.unit
        legs = cell.legs()
        active = sum(1 for _, role in legs if role != "dummy")
        expected = active * unit.series + len(legs) - active
    assert len(found) == expected
    for subckt, _, model, params in found:
        assert subckt == name
        assert model == unit.model
        assert float(params["w"]) == pytest.approx(unit.w)
        assert float(params["l"]) == pytest.approx(unit.l)
        assert params.get("m", "1") == "1"


def check_cap_array(array, found):
    """Every unit is the kit's MIM of the array's size, each group's top plate first, dummies on BOT."""
    placed = array.placement()
    assert len(found) == len(placed)
    tops = {}
    for subckt, name, model, params in found:
        assert subckt == array.name
        assert model == MIM
        assert float(params["w"]) == pytest.approx(array.w)
        assert float(params["l"]) == pytest.approx(array.l)
        tops[name] = params
    text = netlist_of(array.name).read_text()
    nodes = {line.split()[0]: line.split()[1:3] for line in statements(text) if line[0] in "xX"}
    for name, group, _, _ in placed:
        top = "BOT" if group is None else array.ports[group]
        assert nodes[f"x{name}"] == [top, "BOT"], name
    counts = {port: sum(1 for top, _ in nodes.values() if top == port) for port in array.ports}
    print(f"{array.name}: {counts}, {len(placed) - sum(counts.values())} dummies")
    assert set(counts.values()) == {array.units}
