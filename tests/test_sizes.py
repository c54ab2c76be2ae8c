"""Size limits of the generators and the size grid that sign-off judges."""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from remna import CurrentMirror, UnitMos
from remna.cells import CELLS, DRAWN, MIRROR_GRID, PLACED, SIZE_MIRRORS, SIZE_UNITS, UNIT_GRID, W_MID, L_MID, size_name
from remna.kit import FINGERS_MAX, L_MAX, L_MIN, LAYERS, ROW_LEGS_MAX, SERIES_MAX, W_DRAWN, W_MIN
from remna.layout.primitives import Canvas, draw_mirror, draw_unit
from test_netlist import netlist_of, statements

ROOT = Path(__file__).resolve().parents[1]
LATCH_UP_REACH = 15.0


def drawn(canvas):
    """Count the shapes of a drawn cell, so that an empty drawing fails."""
    count = sum(canvas.cell.shapes(layer).size() for layer in canvas.layout.layer_indexes())
    assert count > 0
    return count


# Each limit with a size just inside, which is drawn
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l, fingers, series", [
    (W_MIN, L_MIN, 1, 1),
    (W_DRAWN, L_MAX, 1, 1),
    (1.0, 1.0, FINGERS_MAX, 1),
    (1.0, 1.0, 1, SERIES_MAX),
])
def test_unit_just_inside_each_limit_is_drawn(kind, w, l, fingers, series):
    unit = UnitMos(kind, w, l, fingers, series)
    print(f"drawing {kind} unit {w}/{l}, {fingers} fingers of {series} gates")
    drawn(draw_unit("inside", unit))


# Each limit with a size just outside, which is refused with the rule that it breaks
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l, fingers, series, words", [
    (W_MIN - 0.005, L_MIN, 1, 1, "model bins"),
    (W_DRAWN + 0.005, 1.0, 1, 1, "LU.2, LU.3"),
    (1.0, L_MIN - 0.005, 1, 1, "model bins"),
    (1.0, L_MAX + 0.005, 1, 1, "model bins"),
    (1.0, 1.0, FINGERS_MAX + 1, 1, f"more than {FINGERS_MAX}"),
    (1.0, 1.0, 1, SERIES_MAX + 1, f"more than {SERIES_MAX}"),
    (1.0, 1.0, 0, 1, "at least 1"),
    (1.0, 1.0, 1, 0, "at least 1"),
])
def test_unit_just_outside_each_limit_is_refused(kind, w, l, fingers, series, words):
    with pytest.raises(ValueError, match=words.replace(".", r"\.")):
        UnitMos(kind, w, l, fingers, series)


def test_refusals_name_the_size_that_works():
    with pytest.raises(ValueError, match=f"use {W_DRAWN:g} um or less"):
        UnitMos("n", W_DRAWN + 0.005, 1.0)
    with pytest.raises(ValueError, match=f"use {FINGERS_MAX} or fewer"):
        UnitMos("p", 1.0, 1.0, fingers=FINGERS_MAX + 1)
    with pytest.raises(ValueError, match=f"starts? at {W_MIN}"):
        UnitMos("p", W_MIN - 0.005, 1.0)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("fingers, ratio", [(FINGERS_MAX, 1), (ROW_LEGS_MAX // 4, 3), (2, ROW_LEGS_MAX // 2 - 1)])
def test_mirror_with_a_full_row_is_drawn(kind, fingers, ratio):
    mirror = CurrentMirror("full", UnitMos(kind, W_MIN, L_MIN, fingers=fingers), ratio=ratio)
    legs = [role for _, role in mirror.legs() if role != "dummy"]
    assert len(legs) == ROW_LEGS_MAX
    print(f"drawing {kind} mirror of {fingers} fingers at ratio {ratio}")
    drawn(draw_mirror(mirror))


@pytest.mark.parametrize("fingers, ratio, fix", [
    (ROW_LEGS_MAX // 4 + 2, 3, f"at most {ROW_LEGS_MAX // 4} fingers at ratio 3"),
    (2, ROW_LEGS_MAX // 2, f"a ratio of at most {ROW_LEGS_MAX // 2 - 1}"),
])
def test_mirror_past_a_full_row_is_refused(fingers, ratio, fix):
    with pytest.raises(ValueError, match=f"more than {ROW_LEGS_MAX}.*use {fix}"):
        CurrentMirror("long", UnitMos("n", 1.0, 1.0, fingers=fingers), ratio=ratio)


def test_size_names():
    assert size_name("mirror", "n", 0.42, 0.5, 2, 1) == "mirror_n_w0p42_l0p5_f2_s1"
    assert size_name("unit", "p", 25.0, 20.0, 64, 4) == "unit_p_w25_l20_f64_s4"
    assert size_name("mirror", "p", 4.0, 4.0, 2, 1, ratio=3) == "mirror_p_w4_l4_f2_s1_r3"


def sizes(cells, kind):
    units = [cell if isinstance(cell, UnitMos) else cell.unit for cell in cells.values()]
    return [(u.w, u.l, u.fingers, u.series) for u in units if u.kind == kind]


@pytest.mark.parametrize("cells", [SIZE_UNITS, SIZE_MIRRORS], ids=["units", "mirrors"])
@pytest.mark.parametrize("kind", ["n", "p"])
def test_grid_covers_every_value_with_both_kinds(cells, kind):
    grid = sizes(cells, kind)
    assert {w for w, _, _, _ in grid} >= {W_MIN, W_MID, W_DRAWN}
    assert {l for _, l, _, _ in grid} >= {L_MIN, L_MID, L_MAX}
    assert {f for _, _, f, _ in grid} >= {2, FINGERS_MAX}
    assert {s for _, _, _, s in grid} >= {1, SERIES_MAX}
    corners = {(w, l) for w, l, _, _ in grid}
    assert corners >= {(W_MIN, L_MIN), (W_MIN, L_MAX), (W_DRAWN, L_MIN), (W_DRAWN, L_MAX)}


def test_grid_reaches_each_count_limit():
    assert any(f == 1 for _, _, f, _, _ in UNIT_GRID)
    assert any(f * (1 + r) == ROW_LEGS_MAX for _, _, f, _, r in MIRROR_GRID)
    assert any(r > 1 for _, _, _, _, r in MIRROR_GRID)


def netlist_ports(name, folder=None):
    """Ports of a netlist's subcircuit, in order."""
    path = netlist_of(name) if folder is None else folder / f"{name}.spice"
    for line in statements(path.read_text()):
        words = line.split()
        if words[0].upper() == ".SUBCKT" and words[1] == name:
            return " ".join(words[2:])
    raise ValueError(f"{path} has no subcircuit {name}")


def test_signoff_judges_every_cell_with_its_netlist_ports():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(CELLS)
    ports = {entry["name"]: entry["ports"] for entry in config["cell"]}
    assert set(ports) == set(CELLS)
    for name in CELLS:
        assert ports[name] == netlist_ports(name), name


def test_netlist_ports_fail_on_a_missing_or_garbled_netlist(tmp_path):
    assert netlist_ports("mirror_p") == "VDD IBIAS IOUT VSS"
    with pytest.raises(FileNotFoundError):
        netlist_ports("nokit_cell")
    (tmp_path / "mirror_p.spice").write_text("* mirror_p\n.SUBCKT other VDD\n.ENDS\n")
    with pytest.raises(ValueError):
        netlist_ports("mirror_p", tmp_path)


@pytest.mark.parametrize("name", sorted(PLACED))
def test_every_placed_cell_has_committed_views(name):
    views = [ROOT / "netlist" / f"{name}.spice"] + ([ROOT / "lef" / f"{name}.lef"] if name in DRAWN else [])
    for path in views:
        assert path.is_file(), path
        assert "generated by" in path.read_text().splitlines()[0]


def test_committed_views_are_rebuilt_by_signoff():
    entries = []
    for config in ("primitives", "antibump", "classb", "neuron"):
        entries += tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())["rebuilt"]
    committed = sorted(entry["committed"] for entry in entries)
    expected = sorted([f"netlist/{name}.spice" for name in PLACED] + [f"lef/{name}.lef" for name in PLACED if name in DRAWN])
    assert committed == expected
    assert all(entry["built"] == f"build/{entry['committed']}" for entry in entries)


def ring_reach(canvas):
    """Distances in um from the row's diffusion down and up to the nearest ring contacts on tap."""
    layout, cell = canvas.layout, canvas.cell

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    # Take the contacts of the rings' top and bottom sides, over the row
    row = region("diff").bbox().to_dtype(layout.dbu)
    contacts = [polygon.bbox().to_dtype(layout.dbu).center() for polygon in (region("licon") & region("tap")).each()]
    centres = [point.y for point in contacts if row.left < point.x < row.right]
    below = row.bottom - max(y for y in centres if y < row.bottom)
    above = min(y for y in centres if y > row.top) - row.top
    return below, above


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("primitive", ["unit", "mirror"])
def test_widest_finger_is_held_to_the_latch_up_reach(kind, primitive):
    unit = UnitMos(kind, 1.0, 1.0, fingers=2)
    canvas = draw_unit("reach", unit) if primitive == "unit" else draw_mirror(CurrentMirror("reach", unit))
    below, above = ring_reach(canvas)
    print(f"{primitive} {kind}: ring contacts {below:.3f} um below the row and {above:.3f} um above it")
    assert below == pytest.approx(1.555, abs=0.01)
    assert above == pytest.approx(2.755, abs=0.01)

    # The middle of the widest finger is within 15 um of a contact, and 26 um, which Magic fails, is not
    assert (W_DRAWN + below + above) / 2 < LATCH_UP_REACH
    assert (26.0 + below + above) / 2 > LATCH_UP_REACH


def probe(heights, side=None):
    """A diffusion 0 to 1 um high with tap contacts over it at the given heights."""
    canvas = Canvas("probe")
    canvas.box("diff", 0.0, 0.0, 2.0, 1.0)
    points = [(1.0, y) for y in heights] + ([(-1.0, side)] if side is not None else [])
    for x, y in points:
        canvas.box("tap", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
        canvas.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return canvas


@pytest.mark.parametrize("heights", [[-3.0, -1.5, 2.5, 4.0], [4.0, 2.5, -1.5, -3.0]])
def test_ring_reach_takes_the_nearest_contact_over_the_row(heights):
    assert ring_reach(probe(heights, side=-0.5)) == pytest.approx((1.5, 1.5))


def test_ring_reach_without_contacts_fails():
    with pytest.raises(ValueError):
        ring_reach(probe([]))
    with pytest.raises(ValueError):
        ring_reach(probe([2.5]))
