"""Differential pair: size limits, common centroid on the drawing, netlist and the offset bench."""

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from remna import DiffPair, UnitMos
from remna.cells import PAIR, PAIR_GRID, SIZE_PAIRS
from remna.kit import L_MAX, L_MIN, LAYERS, PAIR_W_MAX, ROW_LEGS_MAX, W_MIN
from remna.layout.primitives import draw_pair
from test_netlist import instances, netlist_of
from test_sizes import LATCH_UP_REACH, drawn, ring_reach

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair.sp"
STANDIN = ROOT / "tests" / "cases" / "pair_standin.sp"


# Each limit with a size just inside, which is drawn
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, fingers, units, rows", [
    (PAIR_W_MAX[1], 2, 2, 1),
    (PAIR_W_MAX[2], 2, 2, 2),
    (W_MIN, 2, ROW_LEGS_MAX // 4, 1),
    (W_MIN, 2, ROW_LEGS_MAX // 2, 2),
    (W_MIN, ROW_LEGS_MAX // 4, 2, 1),
])
def test_pair_just_inside_each_limit_is_drawn(kind, w, fingers, units, rows):
    pair = DiffPair("inside", UnitMos(kind, w, L_MIN, fingers=fingers), units=units, rows=rows)
    print(f"drawing {kind} pair {w}/{L_MIN}, {fingers} fingers, {units} units a side in {rows} rows")
    drawn(draw_pair(pair))


# Each limit with a size just outside, which is refused with the rule that it breaks
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, fingers, units, rows, words", [
    (PAIR_W_MAX[1] + 0.005, 2, 2, 1, "LU.2, LU.3"),
    (PAIR_W_MAX[2] + 0.005, 2, 2, 2, "LU.2, LU.3"),
    (W_MIN, 2, ROW_LEGS_MAX // 4 + 2, 1, f"at most {ROW_LEGS_MAX // 4} units"),
    (W_MIN, 2, ROW_LEGS_MAX // 2 + 2, 2, f"at most {ROW_LEGS_MAX // 2} units"),
    (W_MIN, 2, 3, 1, "even count"),
    (W_MIN, 2, 3, 2, "even count"),
    (W_MIN, 2, 0, 1, "at least 1"),
    (W_MIN, 2, 2, 3, "rows must be 1"),
    (W_MIN, 1, 2, 1, "fingers must be even"),
])
def test_pair_just_outside_each_limit_is_refused(kind, w, fingers, units, rows, words):
    with pytest.raises(ValueError, match=words.replace(".", r"\.")):
        DiffPair("outside", UnitMos(kind, w, L_MIN, fingers=fingers), units=units, rows=rows)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("rows", [1, 2])
def test_widest_pair_finger_is_held_to_the_latch_up_reach(kind, rows):
    below, above = ring_reach(draw_pair(DiffPair("reach", UnitMos(kind, 1.0, 1.0, fingers=2), rows=rows)))
    print(f"{kind} pair in {rows} rows: ring contacts {below:.3f} um below and {above:.3f} um above")

    # One row: its middle reaches both rings. Quad: each row's inner edge reaches only its own ring.
    def reach(w):
        return (w + below + above) / 2 if rows == 1 else w + max(below, above)

    # The widths that Magic failed with LU.3: 24 um in one row, 12.5 um in a quad
    assert reach(PAIR_W_MAX[rows]) < LATCH_UP_REACH
    assert reach({1: 24.0, 2: 12.5}[rows]) > LATCH_UP_REACH


def side_gates(canvas):
    """Gates of side A and side B of a drawn pair, each as (area, x, y) in um."""
    layout, cell = canvas.layout, canvas.cell

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    # Side A's poly reaches the INP bus; each row's end gates are dummies
    inp = db.Region()
    for shape in cell.shapes(layout.layer(*LAYERS["met1_pin"])).each():
        for text in cell.shapes(layout.layer(*LAYERS["met1_label"])).each():
            if text.text_string == "INP" and shape.bbox().contains(text.text_pos):
                inp.insert(shape.bbox())
    if inp.is_empty():
        raise ValueError("no INP pin in the drawing")
    side_a = region("poly").interacting(inp)
    gates = list((region("poly") & region("diff")).each())
    rows = {}
    for gate in gates:
        rows.setdefault(gate.bbox().center().y, []).append(gate)
    dummies = set()
    for row in rows.values():
        row.sort(key=lambda gate: gate.bbox().left)
        dummies.update({id(row[0]), id(row[-1])})

    sides = {"A": [], "B": []}
    for gate in gates:
        if id(gate) in dummies:
            continue
        side = "A" if not side_a.interacting(db.Region(gate)).is_empty() else "B"
        box = gate.bbox().to_dtype(layout.dbu)
        sides[side].append((box.width() * box.height(), box.center().x, box.center().y))
    return sides


def centroid(gates):
    area = sum(a for a, _, _ in gates)
    return area, sum(a * x for a, x, _ in gates) / area, sum(a * y for a, _, y in gates) / area


@pytest.mark.parametrize("name", ["pair"] + sorted(SIZE_PAIRS))
def test_both_sides_share_one_centroid_on_the_drawing(name):
    pair = PAIR if name == "pair" else SIZE_PAIRS[name]
    sides = side_gates(draw_pair(pair))
    (area_a, xa, ya), (area_b, xb, yb) = centroid(sides["A"]), centroid(sides["B"])
    print(f"{name}: side A {area_a:.2f} um2 at ({xa:.4f}, {ya:.4f}), side B {area_b:.2f} um2 at ({xb:.4f}, {yb:.4f})")
    assert len(sides["A"]) == len(sides["B"]) == pair.units * pair.unit.devices
    assert area_a == pytest.approx(pair.area, rel=1e-6)
    assert area_b == pytest.approx(area_a, rel=1e-6)
    assert (xa, ya) == pytest.approx((xb, yb), abs=0.001)


def test_centroid_check_sees_an_unbalanced_row():
    # An ABAB row is refused by DiffPair, so draw one through a subclass that skips the order rule
    class Unbalanced(DiffPair):
        def row_orders(self):
            return [["A", "B", "A", "B"]]

    sides = side_gates(draw_pair(Unbalanced("abab", UnitMos("p", 1.0, 1.0, fingers=2))))
    (_, xa, _), (_, xb, _) = centroid(sides["A"]), centroid(sides["B"])
    assert abs(xa - xb) > 0.5


def test_centroid_check_fails_without_an_input_pin():
    canvas = draw_pair(PAIR)
    canvas.layout.clear_layer(canvas.layout.layer(*LAYERS["met1_label"]))
    with pytest.raises(ValueError):
        side_gates(canvas)


@pytest.mark.parametrize("name", ["pair", "pair_n_w4_l4_f2_s4_u2_quad", "pair_p_w12_l20_f2_s1_u2_quad"])
def test_netlist_has_equal_sides_and_shorted_dummies(name):
    pair = PAIR if name == "pair" else SIZE_PAIRS[name]
    found = instances(netlist_of(name).read_text())
    legs = {"INP": 0, "INN": 0, "TAIL": 0}
    for _, instance, model, params in found:
        assert model == pair.unit.model
        assert float(params["w"]) == pair.unit.w
        assert float(params["l"]) == pair.unit.l
    text = netlist_of(name).read_text()
    for line in re.findall(r"^\+ (\S+ \S+ \S+ \S+) $", text, re.M):
        drain, gate, source, body = line.split()
        assert body == pair.body
        legs[gate] += 1
        if gate == "TAIL":
            assert drain == source == "TAIL"
    print(f"{name}: {legs}")
    assert legs["INP"] == legs["INN"] == pair.units * pair.unit.devices
    assert legs["TAIL"] == 2 * pair.rows


def test_pair_meets_its_planned_size():
    # 115 um2 or more a side, for an offset sigma near 0.8 of the 2 mV row
    assert PAIR.unit.kind == "p"
    assert PAIR.area >= 115
    sigma = 12.0 * 2 ** 0.5 / PAIR.area ** 0.5
    print(f"pair: {PAIR.area:g} um2 a side, hand offset sigma {sigma:.3f} mV")
    assert 0.7 * 2 < sigma <= 0.8 * 2


def test_grid_reaches_each_pair_limit():
    assert {w for w, *_ in PAIR_GRID} >= {W_MIN, PAIR_W_MAX[1], PAIR_W_MAX[2]}
    assert {l for _, l, *_ in PAIR_GRID} >= {L_MIN, L_MAX}
    assert {rows for *_, rows in PAIR_GRID} == {1, 2}
    legs = {2 * units * fingers // rows for _, _, fingers, _, units, rows in PAIR_GRID}
    assert ROW_LEGS_MAX in legs
    assert any(f == ROW_LEGS_MAX // 4 and r == 1 for _, _, f, _, _, r in PAIR_GRID)
    assert any(f == ROW_LEGS_MAX // 2 and r == 2 for _, _, f, _, _, r in PAIR_GRID)
    assert any(u == ROW_LEGS_MAX // 4 for _, _, _, _, u, _ in PAIR_GRID)


def run_bench(tmp_path, offset_mv, standin_text=None):
    """Run benches/pair.sp on the stand-in pair and return its offset_mv, or None if it printed none."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    standin = tmp_path / "standin.sp"
    standin.write_text(standin_text or STANDIN.read_text())
    params = f".param vdd=3.3 vcm=1.5 vout=1.65 ibias=1e-8 offset={offset_mv}m\n.include {standin}\n"
    deck = re.sub(r"^\.end\s*$", params + ".end", BENCH.read_text(), flags=re.M)
    (tmp_path / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "bench.sp")], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    found = re.findall(r"^offset_mv = ([-+.\deE]+)\s*$", result.stdout, re.M)
    print(f"stand-in offset {offset_mv} mV: bench printed {found or 'nothing'}")
    return float(found[0]) if found else None


@pytest.mark.parametrize("offset", [0.55, -0.55, 19.5, -19.5])
def test_bench_reads_the_offset_of_a_stand_in(tmp_path, offset):
    assert run_bench(tmp_path, offset) == pytest.approx(offset, abs=0.001)


@pytest.mark.parametrize("offset", [20.5, -20.5])
def test_bench_prints_no_offset_past_its_sweep(tmp_path, offset):
    assert run_bench(tmp_path, offset) is None


def test_bench_prints_no_offset_with_one_side_open(tmp_path):
    text = re.sub(r"^bside_b .*$", "", STANDIN.read_text(), flags=re.M)
    assert run_bench(tmp_path, 0.0, text) is None
