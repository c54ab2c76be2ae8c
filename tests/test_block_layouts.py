"""Ports of the laid-out blocks."""

import importlib

import klayout.db as db
import pytest

from remna.cells import NETLISTS
from remna.kit import LAYERS
from remna.layout import draw

PIN_LAYERS = ("met1", "met2", "met3", "met4")
BLOCKS = ["antibump", "classb", "neuron"]


@pytest.fixture(scope="module", params=BLOCKS)
def block(request):
    name = request.param
    print(f"drawing {name}")
    ports = importlib.import_module(f"remna.blocks.{name}").PORTS
    return draw(name, NETLISTS[name]), ports


def labels(layout, cell, pinned=None):
    """Labels of a cell as (text, layer); pinned=True keeps those on a pin shape, False those off every one."""
    found = []
    for name in PIN_LAYERS:
        pins = [shape.dbox for shape in cell.shapes(layout.layer(*LAYERS[f"{name}_pin"])).each()]
        for shape in cell.shapes(layout.layer(*LAYERS[f"{name}_label"])).each():
            point = shape.dtext.trans.disp
            on_pin = any(box.contains(db.DPoint(point.x, point.y)) for box in pins)
            if pinned is None or on_pin == pinned:
                found.append((shape.dtext.string, name))
    return found


def test_ports_labelled_on_met3_in_netlist_order(block):
    drawn, ports = block
    found = labels(drawn.layout, drawn.cell, pinned=True)
    print(found)
    assert [net for net, _ in found] == list(ports)
    assert {layer for _, layer in found} == {"met3"}


def test_labels_off_the_pins_name_only_inner_nets(block):
    drawn, ports = block
    found = labels(drawn.layout, drawn.cell, pinned=False)
    print(found)
    assert not {net for net, _ in found} & set(ports)


def test_no_label_below_the_top_cell(block):
    drawn, _ = block
    for index in drawn.cell.each_child_cell():
        child = drawn.layout.cell(index)
        assert labels(drawn.layout, child) == [], child.name
