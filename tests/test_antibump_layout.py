"""Antibump layout: blocks, ports and escapes on the drawn GDS."""

import klayout.db as db
import pytest

from remna.cells import ANTIBUMP
from remna.layout import draw
from remna.layout.antibump import PAIR_NETS
from remna.layout.primitives import Canvas, take_pins
from test_block_layouts import labels


@pytest.fixture(scope="module")
def drawn():
    print("drawing the antibump")
    return draw("antibump", ANTIBUMP)


def test_every_block_is_placed_once(drawn):
    names = sorted(drawn.layout.cell(instance.cell_index).name for instance in drawn.cell.each_inst())
    rows = [row.name for row in [*ANTIBUMP.bias_rows(), ANTIBUMP.load_row(), *ANTIBUMP.leg_rows()]]
    assert names == sorted(rows + [ANTIBUMP.pair.name])


def test_pair_pins_are_all_renamed():
    canvas = Canvas("pair_probe")
    from remna.layout.primitives import draw_pair
    draw_pair(ANTIBUMP.pair, canvas)
    nets = {net for net, _, _ in take_pins(canvas)}
    assert nets <= set(PAIR_NETS)
    assert {"DP", "DN", "INP", "INN", "TAIL"} <= nets


def test_take_pins_clears_labels_and_pin_shapes():
    canvas = Canvas("probe")
    canvas.box("met2", 0, 0, 2, 0.3)
    canvas.pin("met2", "A", 0, 0, 2, 0.3)
    assert [(net, layer) for net, layer, _ in take_pins(canvas)] == [("A", "met2")]
    assert labels(canvas.layout, canvas.cell) == []
    assert canvas.cell.shapes(canvas.layer("met2_pin")).is_empty()


def test_label_off_its_pin_shape_fails():
    canvas = Canvas("probe")
    canvas.box("met2_pin", 0, 0, 2, 0.3)
    canvas.cell.shapes(canvas.layer("met2_label")).insert(db.DText("A", db.DTrans(db.DVector(5.0, 5.0))))
    with pytest.raises(ValueError, match="label A"):
        take_pins(canvas)
