"""Tests of the guard ring check."""

import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from remna.cells import MIRROR_N, MIRROR_P, UNITS
from remna.checks import guard_ring as check
from remna.kit import LAYERS, RULES
from remna.layout.primitives import Canvas, Strip, draw_caparray, draw_mirror, draw_unit, guard_ring
from remna.primitives import CapArray, GuardRing

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "guard_ring_gap.patch"
WIDTH = RULES["ring_tap"]
NUMBER = r"-?\d+\.\d+"


def run(*args):
    """Run the check in this process and return its exit code and output."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = check.main([str(arg) for arg in args])
    return code, output.getvalue()


def run_command(*args, **options):
    """Run the check's command line and return the finished process."""
    command = [sys.executable, "-m", "remna.checks.guard_ring", *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, **options)


def draw_ring(path, gates=1):
    """Write one or two gates in a p-tap ring, and return the ring's outer box."""
    canvas = Canvas("ring")
    items = [("col", "S")]
    for index in range(gates):
        items += [("gate", "G", 1.0), ("col", "D" if index % 2 == 0 else "S")]
    strip = Strip(canvas, "n", 2.0, items)
    space = RULES["diff_tap"]
    outer = guard_ring(canvas, GuardRing("p", "VSS"),
                       strip.x0 - space, strip.y0 - space, strip.x1 + space, strip.top + space)
    canvas.write(path)
    return outer


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def cut(path, names, box):
    """Remove a box in um from some layers of a flat layout."""
    layout, cell = read(path)
    hole = db.Region(db.DBox(*box).to_itype(layout.dbu))
    for name in names:
        shapes = cell.shapes(layout.layer(*LAYERS[name]))
        kept = db.Region(shapes) - hole
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(path))


def boxes(text):
    """Every box printed by the check, as tuples of um."""
    pattern = rf"\(({NUMBER}), ({NUMBER}); ({NUMBER}), ({NUMBER})\)"
    return [tuple(map(float, match)) for match in re.findall(pattern, text)]


def near(box, expected, tolerance=0.05):
    return all(abs(a - b) <= tolerance for a, b in zip(box, expected))


def right_gap(outer, y):
    """A 0.1 um gap across the right side of a ring, from y upwards."""
    return (outer[2] - WIDTH - 0.1, y, outer[2] + 0.1, y + 0.1)


@pytest.mark.parametrize("gates, summary", [(1, "1 ring, 1 device"), (2, "1 ring, 2 devices")])
def test_closed_ring_passes(tmp_path, gates, summary):
    path = tmp_path / "ring.gds"
    draw_ring(path, gates)
    code, text = run(path)
    assert code == 0, text
    assert f"{summary} enclosed on tap, li1 and met1" in text
    assert text.rstrip().endswith("guard_ring: PASS")


def test_test_cells_pass(tmp_path):
    paths = []
    for mirror in (MIRROR_N, MIRROR_P):
        paths.append(tmp_path / f"{mirror.name}.gds")
        draw_mirror(mirror).write(str(paths[-1]))
    for name, unit in UNITS.items():
        paths.append(tmp_path / f"{name}.gds")
        draw_unit(name, unit).write(str(paths[-1]))
    result = run_command(*paths)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "mirror_n.gds: 1 ring, 18 devices" in result.stdout
    assert "mirror_p.gds: 2 rings, 34 devices" in result.stdout
    assert "unit_n.gds: 1 ring, 4 devices" in result.stdout
    assert "unit_p.gds: 2 rings, 4 devices" in result.stdout
    assert "guard_ring: PASS" in result.stdout


def test_gap_of_one_grid_step_fails(tmp_path):
    path = tmp_path / "ring.gds"
    outer = draw_ring(path)

    # Cut between two contacts of the right side
    cut(path, ["tap", "li1", "met1"], (outer[2] - 0.5, 1.0, outer[2] + 0.1, 1.005))
    code, text = run(path)
    assert code == 1, text
    expected = (outer[2] - WIDTH, 1.0, outer[2], 1.005)
    for name in ("tap", "li1", "met1"):
        line = next(line for line in text.splitlines() if f": {name}: ring" in line)
        assert "open" in line and "gap" in line
        assert near(boxes(line.split("gap at")[1])[0], expected)
    assert "guard_ring: FAIL" in text


@pytest.mark.parametrize("name", ["tap", "li1", "met1"])
def test_ring_broken_on_one_layer_fails(tmp_path, name):
    path = tmp_path / "ring.gds"
    outer = draw_ring(path)
    cut(path, [name], right_gap(outer, 0.95))
    code, text = run(path)
    assert code == 1, text
    opened = [line for line in text.splitlines() if "is open" in line]
    assert opened and all(f": {name}: ring" in line for line in opened), text


@pytest.mark.parametrize("stretch", [1.005, 0.995])
def test_stretch_without_licon(tmp_path, stretch):
    path = tmp_path / "ring.gds"
    outer = draw_ring(path)
    layout, cell = read(path)
    dbu = layout.dbu
    shapes = cell.shapes(layout.layer(*LAYERS["licon"]))

    # Find the contacts on the right side's middle line, bottom up
    middle = round((outer[2] - WIDTH / 2) / dbu)
    right = sorted((polygon.bbox() for polygon in db.Region(shapes).each()
                    if polygon.bbox().center().x == middle), key=lambda box: box.bottom)

    # Replace the third and fourth by one contact that leaves the given stretch above it
    top = right[4].bottom - round(stretch / dbu)
    size = round(RULES["licon"] / dbu)
    kept = db.Region(shapes) - db.Region(db.Box(right[2].left, right[1].top, right[2].right, right[4].bottom))
    kept.insert(db.Box(right[2].left, top - size, right[2].right, top))
    shapes.clear()
    shapes.insert(kept)
    layout.write(str(path))

    code, text = run(path)
    if stretch > check.MAX_STRETCH:
        assert code == 1, text
        assert f"{stretch:.3f} um without licon" in text
        assert "right side" in text
    else:
        assert code == 0, text


def test_missing_file_fails(tmp_path):
    result = run_command(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "file not found" in result.stdout
    assert "guard_ring: FAIL" in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(2048))
    code, text = run(path)
    assert code == 1
    assert "error" in text and "guard_ring: FAIL" in text


def test_layout_without_gates_fails(tmp_path):
    canvas = Canvas("empty")
    guard_ring(canvas, GuardRing("p", "VSS"), 0, 0, 3, 3)
    path = tmp_path / "empty.gds"
    canvas.write(path)
    code, text = run(path)
    assert code == 1
    assert "no devices" in text


def test_unknown_kit_refused(tmp_path):
    path = tmp_path / "ring.gds"
    draw_ring(path)
    result = run_command("--kit", "nokit", path)
    assert result.returncode != 0
    assert "nokit" in result.stdout + result.stderr
    assert "PASS" not in result.stdout


def test_gap_in_outer_ring_fails(tmp_path):
    path = tmp_path / "mirror_p.gds"
    draw_mirror(MIRROR_P).write(str(path))
    layout, cell = read(path)
    tap = db.Region(cell.shapes(layout.layer(*LAYERS["tap"]))).merged()
    outer = max((polygon.bbox() for polygon in tap.each()), key=lambda box: box.area()).to_dtype(layout.dbu)
    inner = min((polygon.bbox() for polygon in tap.each()), key=lambda box: box.area()).to_dtype(layout.dbu)

    # Stay outside the inner ring, which sits 1.24 um further in
    cut(path, ["tap", "li1", "met1"], (outer.right - WIDTH - 0.1, 4.0, outer.right + 0.1, 4.1))
    code, text = run(path)
    assert code == 1, text
    opened = [line for line in text.splitlines() if "is open" in line]
    assert len(opened) == 3, text
    for line in opened:
        ring, gap = boxes(line)[:2]
        assert near(ring, (outer.left, outer.bottom, outer.right, outer.top))
        assert near(gap, (outer.right - WIDTH, 4.0, outer.right, 4.1))
    assert f"{inner.right:.3f}, {inner.top:.3f}) um is open" not in text


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "remna", copy / "remna", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)

    # Draw from the patched copy, which must shadow the project on sys.path
    path = tmp_path / "mirror_n.gds"
    script = ("import remna.layout.primitives as layout; from remna.cells import MIRROR_N; "
              f"print(layout.__file__); layout.draw_mirror(MIRROR_N).write({str(path)!r})")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    drawn = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                           env=environment, cwd=copy, check=True)
    assert drawn.stdout.startswith(str(copy))

    result = run_command(path)
    assert result.returncode == 1, result.stdout
    assert "gap" in result.stdout
    line = next(line for line in result.stdout.splitlines() if ": tap: ring" in line)
    ring, gap = boxes(line)[:2]
    assert near(gap, (ring[2] - WIDTH, gap[1], ring[2], gap[1] + 1.2))


def draw_caparray_ring(path):
    """Write the least capacitor array and return its ring's outer box in um."""
    canvas = draw_caparray(CapArray("ring_cap", 2.0, 2.0, units=4))
    canvas.write(path)
    box = canvas.bbox("tap")
    return box.left, box.bottom, box.right, box.top


def test_caparray_in_its_ring_passes(tmp_path):
    path = tmp_path / "ring_cap.gds"
    draw_caparray_ring(path)
    code, text = run(path)
    print(text)
    assert code == 0, text
    assert "1 ring, 30 devices enclosed" in text


def test_caparray_with_a_gap_in_its_ring_fails(tmp_path):
    path = tmp_path / "ring_cap.gds"
    outer = draw_caparray_ring(path)
    middle = (outer[1] + outer[3]) / 2
    cut(path, ["tap", "li1", "met1", "licon", "mcon"], right_gap(outer, middle))
    code, text = run(path)
    print(text)
    assert code == 1, text
    opened = [line for line in text.splitlines() if "is open around 30 devices" in line]
    assert len(opened) == 3, text
    for line in opened:
        assert near(boxes(line.split("gap at")[1])[0], (outer[2] - WIDTH, middle, outer[2], middle + 0.1))
    assert "guard_ring: FAIL" in text


def test_mim_unit_outside_the_ring_fails(tmp_path):
    path = tmp_path / "ring_cap.gds"
    outer = draw_caparray_ring(path)
    layout, cell = read(path)
    unit = db.DBox(outer[2] + 2.0, 0.0, outer[2] + 4.0, 2.0)
    cell.shapes(layout.layer(*LAYERS["capm"])).insert(unit)
    cell.shapes(layout.layer(*LAYERS["met3"])).insert(unit.enlarged(0.14, 0.14))
    layout.write(str(path))
    code, text = run(path)
    print(text)
    assert code == 1, text
    for name in ("tap", "li1", "met1"):
        line = next(line for line in text.splitlines() if f": {name}: no ring around 1 device" in line)
        assert near(boxes(line)[0], (unit.left, unit.bottom, unit.right, unit.top))
