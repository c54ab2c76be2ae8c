"""Ports of the laid-out blocks."""

import importlib

import pytest

from remna.cells import NETLISTS
from remna.kit import LAYERS
from remna.layout import draw

PIN_LAYERS = ("met1", "met2", "met3", "met4")
BLOCKS = ["antibump", "classb"]


@pytest.fixture(scope="module", params=BLOCKS)
def block(request):
    name = request.param
    print(f"drawing {name}")
    ports = importlib.import_module(f"remna.blocks.{name}").PORTS
    return draw(name, NETLISTS[name]), ports


def labels(layout, cell):
    found = []
    for name in PIN_LAYERS:
        for shape in cell.shapes(layout.layer(*LAYERS[f"{name}_label"])).each():
            found.append((shape.dtext.string, name))
    return found


def test_ports_labelled_on_met3_in_netlist_order(block):
    drawn, ports = block
    found = labels(drawn.layout, drawn.cell)
    print(found)
    assert [net for net, _ in found] == list(ports)
    assert {layer for _, layer in found} == {"met3"}


def test_no_label_below_the_top_cell(block):
    drawn, _ = block
    for index in drawn.cell.each_child_cell():
        child = drawn.layout.cell(index)
        assert labels(drawn.layout, child) == [], child.name
