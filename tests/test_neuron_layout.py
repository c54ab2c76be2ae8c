"""Neuron layout: blocks, the membrane's neighbours and the named inner nets on the drawn GDS."""

import pytest

from remna.blocks.neuron import PORTS
from remna.cells import NEURON
from remna.kit import LAYERS
from remna.layout import draw
from remna.layout.neuron import BOTTOM, COLUMNS, NAMED, blocks_of
from remna.layout.primitives import Canvas, draw_columns

DIGITAL = ("refractory", "long_n", "switch_n", "switch_p", "pullup")
MEMBRANE = ("leak", "membrane", "cascode")


@pytest.fixture(scope="module")
def drawn():
    print("drawing the neuron")
    return draw("neuron", NEURON)


@pytest.fixture(scope="module")
def boxes(drawn):
    blocks = blocks_of(NEURON, Canvas("probe").layout)
    role_of = {canvas.cell.name: role for role, (canvas, _, _) in blocks.items()}
    return {role_of[drawn.layout.cell(instance.cell_index).name]: instance.dbbox()
            for instance in drawn.cell.each_inst()}


def texts(drawn):
    layer = drawn.layout.layer(*LAYERS["met3_label"])
    return {shape.dtext.string: shape.dtext.trans.disp for shape in drawn.cell.shapes(layer).each()}


def test_every_block_is_placed_once(drawn, boxes):
    names = sorted(drawn.layout.cell(instance.cell_index).name for instance in drawn.cell.each_inst())
    assert len(names) == len(set(names)) == len(boxes)
    assert sorted(boxes) == sorted([BOTTOM, *(role for column in COLUMNS for role in column)])


def test_bias_row_lies_under_every_column(boxes):
    bias = boxes[BOTTOM]
    for role, box in boxes.items():
        if role != BOTTOM:
            assert box.bottom > bias.top, role


def test_digital_rings_lie_an_input_row_away_from_the_membrane(boxes):
    gap = min(digital.left - boxes[role].right for digital in (boxes[name] for name in DIGITAL) for role in MEMBRANE)
    print(f"membrane blocks to the digital stages: {gap:.1f} um, input row {boxes['input'].width():.1f} um")
    assert gap >= boxes["input"].width()


def test_membrane_line_lies_between_vss_and_iin(drawn):
    found = texts(drawn)
    x = found["membrane"].x
    beside = sorted((abs(point.x - x), net) for net, point in found.items() if net in PORTS)[:2]
    print(beside)
    assert {net for _, net in beside} == {"VSS", "IIN"}
    assert all(distance == pytest.approx(1.0) for distance, _ in beside)


def test_inner_nets_are_named_off_the_pins(drawn):
    found = texts(drawn)
    assert sorted(set(found) - set(PORTS)) == sorted(NAMED)


def test_a_name_off_the_last_spine_is_refused():
    top = Canvas("neuron")
    with pytest.raises(ValueError, match="no line on nowhere"):
        draw_columns(top, blocks_of(NEURON, top.layout), COLUMNS, BOTTOM, PORTS, names=("nowhere",))

