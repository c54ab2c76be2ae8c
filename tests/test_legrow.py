"""Leg rows: size limits, devices and nets, and pins and gate contacts on the drawing."""

import klayout.db as db
import pytest

from remna import LegRow
from remna.cells import LEG_ROWS, corner_items, middle_items, spread_items
from remna.kit import L_MAX, L_MIN, LATCH_UP_REACH, LAYERS, ROW_LEGS_MAX, W_DRAWN, W_MIN
from remna.layout.primitives import draw_leg_row
from test_netlist import netlist_of, statements
from test_sizes import drawn, ring_reach

SMALL = (("col", "S"), ("gate", "G"), ("col", "D"))


def row_of(gates):
    """A row of single gates on G between columns that alternate S and D."""
    items = [("col", "S")]
    for index in range(gates):
        items += [("gate", "G"), ("col", "D" if index % 2 == 0 else "S")]
    return tuple(items)


# Each limit with a size just inside, which is drawn
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l, items", [
    (W_MIN, L_MIN, SMALL),
    (W_DRAWN, L_MAX, SMALL),
    (W_MIN, L_MIN, row_of(ROW_LEGS_MAX)),
    (LegRow("probe", "n", 1.0, 1.0, spread_items(64, 9, 10)).widest(), L_MIN, spread_items(64, 9, 10)),
])
def test_row_just_inside_each_limit_is_drawn(kind, w, l, items):
    gates = sum(1 for item in items if item[0] == "gate")
    print(f"drawing {kind} row {w}/{l} of {gates} gates")
    drawn(draw_leg_row(LegRow("inside", kind, w, l, items)))


# Each limit with a size just outside, which is refused with the rule that it breaks
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l, items, words", [
    (W_MIN - 0.005, L_MIN, SMALL, "model bins"),
    (W_DRAWN + 0.005, L_MIN, SMALL, "LU.2, LU.3"),
    (1.0, L_MIN - 0.005, SMALL, "model bins"),
    (1.0, L_MAX + 0.005, SMALL, "model bins"),
    (1.0025, 1.0, SMALL, "grid"),
    (1.0, 1.0, row_of(ROW_LEGS_MAX + 1), f"more than {ROW_LEGS_MAX}"),
    (1.0, 1.0, (("col", "S"),), "at least one gate"),
    (1.0, 1.0, (("gate", "G"), ("col", "D")), "start and end with a contacted column"),
    (1.0, 1.0, (("col", "S"), ("gate", "G")), "start and end with a contacted column"),
    (1.0, 1.0, (("col", "S"), ("col", "D"), ("gate", "G"), ("col", "D")), "two columns meet"),
    (1.0, 1.0, (("col", "S"), ("pin", "G"), ("col", "D")), "an item must be"),
    (1.0, 1.0, (("col", "S"), ("gate", ""), ("col", "D")), "an item must be"),
    (1.0, 1.0, (("col", "S"), ("gate",), ("col", "D")), "an item must be"),
    (1.0, 1.0, (("col", "S"), ["gate", "G"], ("col", "D")), "an item must be"),
    (1.0, 1.0, (("col", "S"), ("gate", "A"), ("gate", "B"), ("col", "n1")), "inner node"),
])
def test_row_just_outside_each_limit_is_refused(kind, w, l, items, words):
    with pytest.raises(ValueError, match=words.replace(".", r"\.")):
        LegRow("outside", kind, w, l, items)


def test_kind_and_well_are_checked():
    with pytest.raises(ValueError, match="kind"):
        LegRow("nokind", "x", 1.0, 1.0, SMALL)
    with pytest.raises(ValueError, match="well"):
        LegRow("nowell", "p", 1.0, 1.0, SMALL, well="")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_widest_row_of_many_tracks_is_refused_just_past_it(kind):
    items = spread_items(64, 9, 10)
    widest = LegRow("probe", kind, 1.0, 1.0, items).widest()
    print(f"{kind} row with 9 gate and 10 column tracks: widest {widest} um")
    assert W_MIN < widest < W_DRAWN
    LegRow("inside", kind, widest, 1.0, items)
    with pytest.raises(ValueError, match=rf"LU\.2, LU\.3\), so use W = {widest:g} um or less"):
        LegRow("outside", kind, round(widest + 0.005, 3), 1.0, items)


# Tracks mostly above, then mostly below: only the ring contacts within reach count
@pytest.mark.parametrize("gate_nets, column_nets", [(40, 2), (2, 40), (9, 10), (10, 9)])
def test_widest_counts_each_side_within_reach(gate_nets, column_nets):
    row = LegRow("reach", "n", 1.0, 1.0, spread_items(120, gate_nets, column_nets))
    below, above = row.ring_reach()
    print(f"{gate_nets} gate and {column_nets} column nets: contacts {below} um below, {above} um above, "
          f"widest {row.widest()} um")
    assert (below < above) == (gate_nets > column_nets)
    cover = sum(LATCH_UP_REACH - reach for reach in (below, above) if reach < LATCH_UP_REACH)
    assert row.widest() == pytest.approx(min(W_DRAWN, cover), abs=0.005)
    if max(below, above) > LATCH_UP_REACH:
        assert row.widest() == pytest.approx(LATCH_UP_REACH - min(below, above), abs=0.005)


def test_too_many_nets_for_any_width_are_refused():
    with pytest.raises(ValueError, match="so use fewer nets"):
        LegRow("crowded", "n", W_MIN, 1.0, spread_items(120, 60, 61))


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("gate_nets, column_nets", [(9, 10), (20, 2), (2, 20)])
def test_drawn_ring_lies_where_the_limit_assumes(kind, gate_nets, column_nets):
    row = LegRow("reach", kind, 1.0, 1.0, spread_items(40, gate_nets, column_nets))
    below, above = ring_reach(draw_leg_row(row))
    print(f"{kind} row: ring contacts drawn {below:.3f} um below and {above:.3f} um above")
    assert (below, above) == pytest.approx(row.ring_reach(), abs=0.001)


# Devices and nets
def test_devices_and_nets_of_a_row_with_series_gates_and_a_diode():
    row = LegRow("small", "n", 1.0, 1.0, corner_items("n"))
    assert row.devices() == [
        ("g1", "VSS", "VSS", "VSS"),
        ("g3", "D", "D", "VSS"),
        ("g5", "n5", "A", "D"),
        ("g6", "S", "B", "n5"),
        ("g8", "D", "A", "S"),
        ("g10", "VSS", "VSS", "D"),
    ]
    assert row.nets() == ["VSS", "D", "A", "B", "S"]
    assert row.joined_nets() == ["VSS", "D"]
    assert LegRow("small", "p", 1.0, 1.0, corner_items("p")).nets() == ["VDD", "D", "A", "B", "S", "VSS"]
    assert LegRow("small", "p", 1.0, 1.0, SMALL, well="TAIL").nets() == ["S", "G", "D", "TAIL", "VSS"]


@pytest.mark.parametrize("name", sorted(LEG_ROWS))
def test_netlist_holds_the_devices(name):
    row = LEG_ROWS[name]
    text = netlist_of(name).read_text()
    nodes = {line.split()[0]: line.split()[1:5] for line in statements(text) if line[0] in "xX"}
    expected = {f"x{device}": [drain, gate, source, row.body] for device, drain, gate, source in row.devices()}
    print(f"{name}: {len(expected)} devices")
    assert nodes == expected


# Pins and gate contacts on the drawn GDS
def read_back(canvas, path):
    canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def labels(layout, cell):
    """Every label as (layer name, text, x, y) in um."""
    names = {value: key for key, value in LAYERS.items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((names.get((info.layer, info.datatype), str(info)), shape.text_string,
                              shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu))
    return found


def right_pins(layout, cell):
    """The met2 pins as {net: (x, y)}, after checking that they stand in one column beyond every ring."""
    pins = [(text, x, y) for layer, text, x, y in labels(layout, cell) if layer == "met2_label"]
    if not pins:
        raise ValueError("no met2 pin in the drawing")
    nets = [text for text, _, _ in pins]
    if len(set(nets)) != len(nets):
        raise ValueError(f"a net has more than one met2 pin: {sorted(nets)}")
    if len({x for _, x, _ in pins}) != 1:
        raise ValueError("the met2 pins do not share one x")
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["tap"]))).bbox().to_dtype(layout.dbu)
    if pins[0][1] <= tap.right:
        raise ValueError("the met2 pins are not beyond the rings")
    return {text: (x, y) for text, x, y in pins}


def uncontacted_gates(layout, cell):
    """Gates whose poly reaches no contact of its own outside the diffusion."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    diff, poly, licon = region("diff"), region("poly"), region("licon")
    gates = list((poly & diff).each())
    if not gates:
        raise ValueError("no gate in the drawing")
    contacts = licon - diff
    missing = []
    for gate in gates:
        own = poly.interacting(db.Region(gate))
        if own.count() != 1 or contacts.interacting(own).count() != 1:
            missing.append(gate.bbox().to_dtype(layout.dbu).center())
    return gates, missing


@pytest.mark.parametrize("name", ["legrow_n_w1_l4_g34", "legrow_p_w0p42_l0p5_g6", "legrow_p_w1p005_l4p005_g128"])
def test_drawn_row_has_one_pin_a_net_on_the_right_and_every_gate_contacted(name, tmp_path):
    row = LEG_ROWS[name]
    layout, cell = read_back(draw_leg_row(row), tmp_path / f"{name}.gds")
    pins = right_pins(layout, cell)
    print(f"{name}: pins {sorted(pins)}")
    assert set(pins) == set(row.gate_nets()) | set(row.column_nets())
    rings = [(layer, text) for layer, text, _, _ in labels(layout, cell) if layer != "met2_label"]
    assert sorted(rings) == sorted(("met1_label", net) for net in {row.body, "VSS"})
    gates, missing = uncontacted_gates(layout, cell)
    print(f"{name}: {len(gates)} gates, {len(missing)} without their own contact")
    assert len(gates) == len(row.devices())
    assert missing == []


def test_pin_reader_fails_on_a_missing_or_doubled_pin(tmp_path):
    canvas = draw_leg_row(LegRow("pins", "n", 1.0, 1.0, corner_items("n")))
    layout, cell = read_back(canvas, tmp_path / "pins.gds")
    assert set(right_pins(layout, cell)) == {"VSS", "D", "A", "B", "S"}
    cell.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.DText("A", db.DTrans(0.0, 0.0)))
    with pytest.raises(ValueError, match="more than one"):
        right_pins(layout, cell)
    layout.clear_layer(layout.layer(*LAYERS["met2_label"]))
    with pytest.raises(ValueError, match="no met2 pin"):
        right_pins(layout, cell)


def test_contact_finder_sees_a_gate_without_its_contact(tmp_path):
    canvas = draw_leg_row(LegRow("contacts", "n", 1.0, 1.0, middle_items(1)))
    layout, cell = read_back(canvas, tmp_path / "contacts.gds")
    licon = cell.shapes(layout.layer(*LAYERS["licon"]))
    diff = db.Region(cell.shapes(layout.layer(*LAYERS["diff"])))
    poly = db.Region(cell.shapes(layout.layer(*LAYERS["poly"])))
    on_poly = [shape for shape in licon.each()
               if db.Region(shape.polygon).interacting(diff).is_empty()
               and not db.Region(shape.polygon).interacting(poly).is_empty()]
    licon.erase(on_poly[0])
    _, missing = uncontacted_gates(layout, cell)
    assert len(missing) == 1
    layout.clear_layer(layout.layer(*LAYERS["poly"]))
    with pytest.raises(ValueError, match="no gate"):
        uncontacted_gates(layout, cell)


# Size grid
def test_grid_reaches_each_limit():
    rows = list(LEG_ROWS.values())
    for kind in ("n", "p"):
        sizes = {(row.w, row.l) for row in rows if row.kind == kind}
        assert sizes >= {(W_MIN, L_MIN), (W_MIN, L_MAX), (W_DRAWN, L_MIN), (W_DRAWN, L_MAX)}
        assert any(row.w == row.widest() < W_DRAWN for row in rows if row.kind == kind)
    assert any(len(row.devices()) == ROW_LEGS_MAX for row in rows)
    assert any(row.joined_nets() and any(device[1] == device[2] != row.body for device in row.devices())
               for row in rows)
    assert any(any(left[0] == right[0] == "gate" for left, right in zip(row.items, row.items[1:])) for row in rows)
    middle = [row for row in rows if {"outp", "outn"} <= set(row.gate_nets())]
    gates = [net for kind, net in middle[0].items if kind == "gate" and net in ("outp", "outn")]
    assert len(gates) >= 32 and all(left != right for left, right in zip(gates, gates[1:]))
