"""Capacitor array: size limits, common centroid and dummy ring on the drawn GDS, bench arithmetic."""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from remna.cells import CAP_GRID, CAP_MID, CAPARRAY, SIZE_CAPARRAYS, cap_name
from remna.kit import CAP_MAX, CAP_MIN, CAP_UNITS_MAX, LAYERS
from remna.layout.primitives import draw_caparray
from remna.primitives import CapArray
from test_datasheet import hand_half, kit_file, kit_parameter

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caparray.sp"
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


# Each limit with a size just inside, which is drawn
@pytest.mark.parametrize("w, l, units, dummies", [
    (CAP_MIN, CAP_MIN, 4, True),
    (CAP_MAX, CAP_MIN, 4, True),
    (CAP_MIN, CAP_MAX, 4, True),
    (CAP_MIN, CAP_MIN, CAP_UNITS_MAX, True),
    (CAP_MIN, CAP_MIN, 4, False),
])
def test_just_inside_each_limit_is_drawn(w, l, units, dummies):
    print(f"drawing {w} x {l} um units, {units} per group, dummies {dummies}")
    array = CapArray("inside", w, l, units, 2, dummies)
    canvas = draw_caparray(array)
    capm = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("capm")))
    columns, rows = array.shape()
    assert capm.count() == 2 * units + (2 * (columns + rows) + 4 if dummies else 0)


# Each limit with a size just outside, which is refused with the rule or limit that it breaks
@pytest.mark.parametrize("w, l, units, groups, words", [
    (CAP_MIN - 0.005, 10.0, 4, 2, "kit's MIM range"),
    (CAP_MAX + 0.005, 10.0, 4, 2, "kit's MIM range"),
    (10.0, CAP_MIN - 0.005, 4, 2, "kit's MIM range"),
    (10.0, CAP_MAX + 0.005, 4, 2, "kit's MIM range"),
    (10.002, 10.0, 4, 2, "grid"),
    (10.0, 10.0, 2, 2, "at least 4"),
    (10.0, 10.0, 6, 2, "not a multiple of 4"),
    (10.0, 10.0, CAP_UNITS_MAX + 4, 2, f"more than {CAP_UNITS_MAX}"),
    (10.0, 10.0, 4, 1, "at least 2"),
    (10.0, 10.0, 4, 3, "more than 2"),
])
def test_just_outside_each_limit_is_refused(w, l, units, groups, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        CapArray("outside", w, l, units, groups)


def test_refusals_name_the_size_that_works():
    with pytest.raises(ValueError, match="use 2 um or more"):
        CapArray("small", 1.995, 10.0)
    with pytest.raises(ValueError, match="use 30 um or less"):
        CapArray("large", 10.0, 30.005)
    with pytest.raises(ValueError, match="use 4 or 8"):
        CapArray("odd", 10.0, 10.0, units=6)
    with pytest.raises(ValueError, match=f"so use {CAP_UNITS_MAX}$"):
        CapArray("odd", 10.0, 10.0, units=CAP_UNITS_MAX + 2)
    with pytest.raises(ValueError, match=f"use {CAP_UNITS_MAX} or fewer"):
        CapArray("many", 10.0, 10.0, units=CAP_UNITS_MAX + 4)
    with pytest.raises(ValueError):
        CapArray("flag", 10.0, 10.0, dummies="yes")


def test_grid_covers_every_value():
    sizes = [(a.w, a.l, a.units, a.groups, a.dummies) for a in SIZE_CAPARRAYS.values()]
    assert {w for w, *_ in sizes} >= {CAP_MIN, CAP_MID, CAP_MAX}
    assert {l for _, l, *_ in sizes} >= {CAP_MIN, CAP_MID, CAP_MAX}
    assert {(w, l) for w, l, *_ in sizes} >= {(CAP_MIN, CAP_MIN), (CAP_MIN, CAP_MAX), (CAP_MAX, CAP_MIN), (CAP_MAX, CAP_MAX)}
    assert {units for _, _, units, _, _ in sizes} >= {4, CAP_UNITS_MAX}
    assert {groups for *_, groups, _ in sizes} == {2}
    assert {dummies for *_, dummies in sizes} == {True, False}
    assert len(sizes) == len(CAP_GRID)


def test_size_names():
    assert cap_name(2.0, 2.0, 4, 2) == "caparray_w2_l2_u4_g2"
    assert cap_name(2.005, 29.995, 4, 2) == "caparray_w2p005_l29p995_u4_g2"
    assert cap_name(10.0, 10.0, 8, 2, dummies=False) == "caparray_w10_l10_u8_g2_nd"


def measure(path):
    """Units of a drawn array from its GDS: centre (x, y) in um and net, A or B by label, else BOT.

    A unit's net is that of the met4 over its own via3. Met4 that also lands on the met3
    plate through via3 beside every unit is BOT, and a unit on it is a dummy.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    capm, via3, met4 = region("capm"), region("via3"), region("met4")
    if capm.is_empty():
        raise ValueError(f"{path} has no capm")
    labels = []
    for shape in top.shapes(layout.layer(*LAYERS["met4_label"])).each():
        if shape.is_text():
            labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    tied = via3.not_inside(capm)

    units = []
    for unit in capm.each():
        cuts = via3 & db.Region(unit)
        plates = met4.interacting(cuts)
        nets = set()
        for plate in plates.each():
            named = [text for text, point in labels if plate.inside(point)]
            if named:
                nets.update(named)
            elif not tied.interacting(db.Region(plate)).is_empty():
                nets.add("BOT")
        if len(nets) != 1:
            raise ValueError(f"unit at {unit.bbox().center()} is on {sorted(nets) or 'no net'}")
        centre = unit.bbox().to_dtype(layout.dbu).center()
        units.append((round(centre.x, 3), round(centre.y, 3), nets.pop()))
    return units


def centroids(units):
    """Centroid of each net's units and the centre of the whole grid, in um."""
    xs, ys = [x for x, _, _ in units], [y for _, y, _ in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    found = {}
    for net in sorted({net for _, _, net in units}):
        mine = [(x, y) for x, y, name in units if name == net]
        found[net] = (sum(x for x, _ in mine) / len(mine), sum(y for _, y in mine) / len(mine), len(mine))
    return centre, found


def ring_gaps(units):
    """Grid places that break a complete dummy ring: empty places, and active units on the border."""
    columns = sorted({x for x, _, _ in units})
    rows = sorted({y for _, y, _ in units})
    placed = {(x, y): net for x, y, net in units}
    gaps = []
    for i, x in enumerate(columns):
        for j, y in enumerate(rows):
            border = i in (0, len(columns) - 1) or j in (0, len(rows) - 1)
            net = placed.get((x, y))
            if net is None or (border and net != "BOT") or (not border and net == "BOT"):
                gaps.append((x, y, net))
    return gaps


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("caparray") / "caparray.gds"
    draw_caparray(CAPARRAY).write(str(path))
    return path


def test_groups_share_the_centre_on_the_drawn_gds(drawn):
    centre, found = centroids(measure(drawn))
    for net, (x, y, count) in found.items():
        print(f"{net}: {count} units, centroid ({x:.3f}, {y:.3f}) um, grid centre ({centre[0]:.3f}, {centre[1]:.3f}) um")
    assert found["A"][2] == found["B"][2] == CAPARRAY.units
    for net in ("A", "B"):
        assert found[net][:2] == pytest.approx(centre, abs=1e-6)


def test_dummy_ring_is_complete_on_the_drawn_gds(drawn):
    units = measure(drawn)
    columns, rows = CAPARRAY.shape()
    dummies = [unit for unit in units if unit[2] == "BOT"]
    print(f"{len(units)} units, {len(dummies)} dummies on a grid of {columns + 2} by {rows + 2}")
    assert ring_gaps(units) == []
    assert len(dummies) == 2 * (columns + rows) + 4


def turned(path, stub=None):
    """Shapes of a drawn array and the same turned by 180 degrees about the met3 plate's centre.

    Returns {layer: (region, turned region)}, with met4 split into the nets A, B and the rest.
    stub adds a box in um to net A's met4 first.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    if stub is not None:
        top.shapes(layout.layer(*LAYERS["met4"])).insert(db.DBox(*stub))
    centre = region("met3").bbox().center()
    turn = db.Trans(db.Trans.R180, 2 * centre.x, 2 * centre.y)
    found = {name: region(name) for name in ("capm", "via3", "met3", "tap", "li1", "met1", "licon", "mcon", "psdm")}
    met4 = region("met4")
    for shape in top.shapes(layout.layer(*LAYERS["met4_label"])).each():
        if shape.is_text():
            found[shape.text.string] = met4.interacting(db.Region(db.Box(shape.text.x, shape.text.y,
                                                                         shape.text.x + 1, shape.text.y + 1)))
    found["met4 rest"] = met4 - found["A"] - found["B"]
    return {name: (shapes, shapes.transformed(turn)) for name, shapes in found.items()}


@pytest.mark.parametrize("dummies", [True, False])
def test_turning_the_array_swaps_a_and_b(tmp_path, dummies):
    path = tmp_path / "turn.gds"
    draw_caparray(CapArray("turn", CAPARRAY.w, CAPARRAY.l, CAPARRAY.units, dummies=dummies)).write(str(path))
    shapes = turned(path)
    for name in ("capm", "via3", "met3", "tap", "li1", "met1", "licon", "mcon", "psdm", "met4 rest"):
        print(f"{name}: {shapes[name][0].count()} shapes, turned onto themselves")
        assert (shapes[name][0] ^ shapes[name][1]).is_empty(), name
    a, b = shapes["A"][0], shapes["B"][0]
    assert (shapes["A"][1] ^ b).is_empty()
    assert a.area() == b.area() and a.perimeter() == b.perimeter()
    beside = (a & shapes["met3"][0]) - shapes["capm"][0]
    print(f"A and B: met4 {a.area() / 1e6:.2f} um2 each, {beside.area() / 1e6:.2f} um2 of it over met3 beside the units")


def test_an_extra_stub_on_a_is_not_matched(tmp_path, drawn):
    path = tmp_path / "stub.gds"
    path.write_bytes(drawn.read_bytes())
    bus = turned(path)["A"][0].bbox().to_dtype(0.001)
    shapes = turned(path, stub=(bus.left, bus.bottom - 1.0, bus.left + 0.5, bus.bottom))
    assert not (shapes["A"][1] ^ shapes["B"][0]).is_empty()


def drop(path, name, index):
    """Remove one shape of a layer from a flat layout, the index-th from the lower left."""
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS[name]))
    ordered = sorted(shapes.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    removed = ordered[index].bbox().to_dtype(layout.dbu).center()
    shapes.erase(ordered[index])
    layout.write(str(path))
    return round(removed.x, 3), round(removed.y, 3)


def test_a_missing_dummy_breaks_the_ring(drawn, tmp_path):
    path = tmp_path / "gap.gds"
    path.write_bytes(drawn.read_bytes())
    place = drop(path, "capm", 1)
    gaps = ring_gaps(measure(path))
    print(f"dropped the unit at {place}, gaps {gaps}")
    assert gaps == [(*place, None)]


@pytest.mark.parametrize("last", [False, True])
def test_a_missing_active_unit_moves_its_centroid(drawn, tmp_path, last):
    path = tmp_path / "moved.gds"
    path.write_bytes(drawn.read_bytes())
    columns, rows = CAPARRAY.shape()

    # Active units start after the left dummy column, skipping the bottom dummy
    place = drop(path, "capm", (columns if last else 1) * (rows + 2) + (rows if last else 1))
    units = measure(path)
    centre, found = centroids(units)
    net = next(net for (x, y, net) in measure(drawn) if (x, y) == place)
    print(f"dropped {net} unit at {place}: centroid {found[net][:2]}, centre {centre}")
    assert found[net][2] == CAPARRAY.units - 1
    assert found[net][:2] != pytest.approx(centre, abs=1e-3)


def test_measure_fails_without_units(tmp_path):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(path))
    with pytest.raises(ValueError):
        measure(path)


# Bench arithmetic on an ideal stand-in
def figures(text):
    """Lines 'name = number' of an ngspice run; a line with a name and no number is garbled."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*)", line)
        if match:
            name, value = match.groups()
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"garbled figure: {line.strip()!r}") from None
    return found


def run_bench(tmp_path, setup):
    """Run the bench in plain ngspice, with setup lines after its title, and return its figures."""
    title, rest = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join([title, ".param vdd=3.3", *setup, rest]))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                          cwd=tmp_path, env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout)


@pytest.mark.parametrize("ca, cb", [(5.0275, 5.0), (5.0, 5.0275)])
def test_bench_prints_the_hand_values(tmp_path, ca, cb):
    found = run_bench(tmp_path, [f".param ca_value={ca}p cb_value={cb}p",
                                 f".include {CASES / 'caparray_ideal.spice'}"])
    hand = 100 * (ca / cb - 1)
    print(f"CA {ca} pF, CB {cb} pF: printed {found}, hand {hand:.5f} %")
    assert found["ca_pf"] == pytest.approx(ca, rel=1e-5)
    assert found["cb_pf"] == pytest.approx(cb, rel=1e-5)
    assert found["ratio_error_pct"] == pytest.approx(hand, abs=1e-4)


def test_bench_passes_a_ratio_just_inside(tmp_path):
    found = run_bench(tmp_path, [".param ca_value=5.0245p cb_value=5p",
                                 f".include {CASES / 'caparray_ideal.spice'}"])
    print(f"printed {found}")
    assert found["ratio_error_pct"] == pytest.approx(0.49, abs=1e-4)


def test_bench_gives_no_ratio_with_a_half_open(tmp_path):
    found = run_bench(tmp_path, [".param ca_value=5p", f".include {CASES / 'caparray_open.spice'}"])
    print(f"printed {found}")
    assert found["cb_pf"] == 0
    assert "ratio_error_pct" not in found


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        figures("ratio_error_pct = \n")
    with pytest.raises(ValueError):
        figures("ratio_error_pct = 0.1 %\n")


# Absolute capacitance of a half at tt, from the schematic with the kit's models
def hand_half_pf(array):
    """One group's capacitance at the typical corner, by the datasheet tests' hand calculation, in pF."""
    text = kit_file("parameters_cap_nom.spice")
    return hand_half(array, kit_parameter("sw_cap_mim_ca", text) * 1e15, kit_parameter("sw_cap_mim_dw", text) * 1e6)


def schematic_bench(tmp_path, netlist):
    return run_bench(tmp_path, [f".lib {KIT / 'sky130.lib.spice'} tt", f".include {netlist}"])


def test_half_capacitance_matches_the_hand_value(tmp_path):
    found = schematic_bench(tmp_path, ROOT / "netlist" / "caparray.spice")
    hand = hand_half_pf(CAPARRAY)
    print(f"tt schematic: CA {found['ca_pf']:.4f} pF, CB {found['cb_pf']:.4f} pF, hand {hand:.4f} pF")
    for name in ("ca_pf", "cb_pf"):
        assert found[name] == pytest.approx(hand, rel=0.01)


def test_a_unit_left_out_of_a_half_shows(tmp_path):
    text = (ROOT / "netlist" / "caparray.spice").read_text()
    netlist = tmp_path / "short.spice"
    netlist.write_text(re.sub(r"\nxa0\n\+ A BOT \n\+ sky130_fd_pr__cap_mim_m3_1\n[^\n]*\n", "\n", text, count=1))
    assert netlist.read_text() != text
    found = schematic_bench(tmp_path, netlist)
    hand = hand_half_pf(CAPARRAY)
    print(f"one unit out: CA {found['ca_pf']:.4f} pF against {hand:.4f} pF by hand")
    assert found["ca_pf"] != pytest.approx(hand, rel=0.01)
    assert found["cb_pf"] == pytest.approx(hand, rel=0.01)
