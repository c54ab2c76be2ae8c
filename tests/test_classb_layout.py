"""Class-B layout: blocks, ports, spines and landings on the drawn GDS."""

import klayout.db as db
import pytest

from remna.cells import CLASSB
from remna.kit import RULES
from remna.layout import draw
from remna.blocks.classb import PORTS
from remna.layout.classb import COLUMNS, blocks_of
from remna.layout.primitives import Canvas, channel_nets, landing, n_ring, nets_of, ranked, spine_nets

R = RULES


@pytest.fixture(scope="module")
def drawn():
    print("drawing the class-B mirror")
    return draw("classb", CLASSB)


@pytest.fixture(scope="module")
def blocks():
    print("drawing the class-B blocks alone")
    return blocks_of(CLASSB, Canvas("probe").layout)


def region(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name)))


def test_every_block_is_placed_once(drawn, blocks):
    names = sorted(drawn.layout.cell(instance.cell_index).name for instance in drawn.cell.each_inst())
    assert names == sorted(canvas.cell.name for canvas, _, _ in blocks.values())
    assert sorted(role for column in COLUMNS for role in column) == sorted(set(blocks) - {"output"})


def test_output_mirror_lies_under_every_column(drawn, blocks):
    boxes = {drawn.layout.cell(instance.cell_index).name: instance.dbbox() for instance in drawn.cell.each_inst()}
    output = boxes.pop(CLASSB.output.name)
    for name, box in boxes.items():
        assert box.bottom > output.top, name


def test_channel_joins_the_nets_on_more_than_one_spine(blocks):
    shared = channel_nets(blocks, COLUMNS, "output", PORTS)
    print(shared)

    # IOUT lies on the last spine alone, and the tail joins the bias row and the pair in one column
    assert shared == ["VDD", "VSS", "IIN", "VREF", "IBIAS", "din", "diode", "dref", "gate", "turn"]


def test_sink_well_is_on_iin_and_loads_on_vdd(blocks):
    assert blocks["sink"][2] == "IIN"
    assert blocks["load_ref"][2] == blocks["load_in"][2] == "VDD"
    assert "IIN" in nets_of(blocks["sink"])


def test_n_ring_only_in_pfet_blocks(blocks):
    assert n_ring(blocks["turn"][0]) is None
    assert n_ring(blocks["source"][0]) is None
    ring = n_ring(blocks["sink"][0])
    well = blocks["sink"][0].bbox("nwell")
    assert ring.left == pytest.approx(well.left + R["nwell_diff"])
    assert ring.top == pytest.approx(well.top - R["nwell_diff"])

    # The ring's corner lies on n tap
    tap = region(blocks["sink"][0], "tap")
    corner = db.DBox(ring.right - R["ring_tap"], ring.bottom, ring.right, ring.bottom + R["ring_tap"])
    assert (db.Region(corner.to_itype(0.001)) - tap).is_empty()


def test_landing_encloses_via3_on_two_adjacent_sides():
    canvas = Canvas("probe")
    x2, y2 = landing(canvas, 5.0, 2.0)
    assert (x2, y2) == (5.5, 2.0)
    met3 = region(canvas, "met3").merged()
    via = region(canvas, "via3").bbox().to_dtype(0.001)
    plate = [polygon.bbox().to_dtype(0.001) for polygon in met3.each() if polygon.bbox().contains(via.to_itype(0.001).center())]
    assert len(plate) == 1
    box = plate[0]
    enclosure = {"left": via.left - box.left, "right": box.right - via.right,
                 "bottom": via.bottom - box.bottom, "top": box.top - via.top}
    print(enclosure)
    assert min(enclosure.values()) >= 0.06 - 1e-9
    assert enclosure["top"] >= 0.09 - 1e-9 and enclosure["right"] >= 0.09 - 1e-9


def test_spine_nets_put_ports_first_then_shared_and_joined_nets():
    ends = [("B", 0, 0, 1), ("x", 0, 0, 1), ("x", 0, 1, 2), ("A", 0, 0, 2), ("lone", 0, 0, 2), ("s", 0, 0, 1)]
    assert spine_nets(ends, ("A", "B"), shared=("s",)) == ["A", "B", "s", "x"]
    assert spine_nets(ends, (), shared=()) == ["x"]


def test_ranked_puts_the_given_nets_first_in_their_order():
    assert ranked(["a", "b", "c", "d"], ("c", "a")) == ["c", "a", "b", "d"]
    assert ranked(["a", "b"], ("b", "a")) == ["b", "a"]
    assert ranked(["b", "a"], ()) == ["b", "a"]


def test_spine_nets_refuse_a_port_that_no_block_reaches():
    with pytest.raises(ValueError, match="no block has a pin on C"):
        spine_nets([("A", 0, 0, 1)], ("A", "C"))
    assert spine_nets([("A", 0, 0, 1)], ("A", "C"), shared=("C",)) == ["A", "C"]


def test_column_without_a_pin_on_a_channel_net_fails(monkeypatch):
    import remna.layout.classb as layout

    # The sourcing nFET claims an n ring on turn, which it does not draw
    drawn = layout.blocks_of

    def claimed(cell, target):
        blocks = drawn(cell, target)
        canvas, nets, _ = blocks["source"]
        blocks["source"] = (canvas, nets, "turn")
        return blocks

    monkeypatch.setattr(layout, "blocks_of", claimed)
    with pytest.raises(ValueError, match="column source has no pin on turn"):
        layout.draw_classb(CLASSB)
