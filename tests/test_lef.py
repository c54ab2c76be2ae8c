"""LEF abstracts: pin direction and use, the clearance around the pins, and the outline over the GDS."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from remna.cells import DRAWN, PLACED
from remna.kit import LAYERS, PIN_CLEARANCE, PIN_NEAR_CLEARANCE

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT / "scripts"))
import lef_clearance  # noqa: E402

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def lef_pins(text):
    """Each pin's DIRECTION and USE, or None where the pin has none."""
    pins, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.replace(";", " ").split()
        if not fields:
            continue
        if fields[0] == "PIN":
            if current:
                raise ValueError(f"line {number}: PIN {fields[1]} starts before PIN {current} ends")
            current = fields[1]
            pins.setdefault(current, {"DIRECTION": None, "USE": None})
        elif current and fields[0] in ("DIRECTION", "USE"):
            pins[current][fields[0]] = fields[1]
        elif current and fields[0] == "END" and fields[1:] == [current]:
            current = None
        elif current and fields[0] in ("OBS", "MACRO") or current and fields[0] == "END" and len(fields) == 2:
            raise ValueError(f"line {number}: PIN {current} has no END")
    if current:
        raise ValueError(f"PIN {current} has no END")
    if not pins:
        raise ValueError("the LEF has no pins")
    return pins


def pin_faults(pins):
    faults = [f"PIN {name} has no {key}" for name, pin in pins.items() for key, value in pin.items() if not value]
    faults += [f"PIN {name} is USE {pins[name]['USE']}, not {use}" for name, use in SUPPLIES.items()
               if name in pins and pins[name]["USE"] != use]
    return faults


def port_table(name):
    """The netlist's port table as {name: (DIRECTION, USE)}."""
    rows = [line.split() for line in (BUILD / "netlist" / f"{name}.ports").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return {row[0]: (row[1].upper(), row[2].upper()) for row in rows}


# Direction and use

@pytest.mark.parametrize("path", sorted((ROOT / "lef").glob("*.lef")), ids=lambda path: path.stem)
def test_every_committed_pin_has_a_direction_and_use(path):
    pins = lef_pins(path.read_text())
    print(f"{path.name}: " + ", ".join(f"{name} {pin['DIRECTION']} {pin['USE']}" for name, pin in pins.items()))
    assert pin_faults(pins) == []


def test_committed_lefs_are_those_of_the_placed_cells():
    assert sorted(path.stem for path in (ROOT / "lef").glob("*.lef")) == sorted(set(PLACED) & set(DRAWN))
    assert sorted(path.stem for path in (ROOT / "netlist").glob("*.spice")) == sorted(PLACED)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_pins_take_the_direction_and_use_of_the_port_table(name):
    pins = lef_pins((BUILD / "lef" / f"{name}.lef").read_text())
    table = port_table(name)
    print(f"{name}: {len(pins)} pins against {len(table)} ports")
    assert {pin: (value["DIRECTION"], value["USE"]) for pin, value in pins.items()} == table


PIN = "  PIN {name}\n    DIRECTION INOUT ;\n    USE {use} ;\n    PORT\n      LAYER met1 ;\n" \
      "        RECT 0.000 0.000 1.000 0.300 ;\n    END\n  END {name}\n"


def macro(*pins):
    return "VERSION 5.7 ;\nMACRO cell\n  CLASS BLOCK ;\n" + "".join(pins) + "END cell\nEND LIBRARY\n"


def test_pin_checks_pass_supplies_of_their_own_use():
    pins = lef_pins(macro(PIN.format(name="VDD", use="POWER"), PIN.format(name="VSS", use="GROUND"),
                          PIN.format(name="A", use="SIGNAL")))
    assert pin_faults(pins) == []


@pytest.mark.parametrize("name, use", [("VDD", "SIGNAL"), ("VDD", "GROUND"), ("VSS", "POWER"), ("VSS", "SIGNAL")])
def test_a_supply_of_another_use_fails(name, use):
    assert pin_faults(lef_pins(macro(PIN.format(name=name, use=use)))) == [
        f"PIN {name} is USE {use}, not {SUPPLIES[name]}"]


@pytest.mark.parametrize("line", ["    DIRECTION INOUT ;\n", "    USE SIGNAL ;\n"])
def test_a_pin_without_direction_or_use_fails(line):
    text = macro(PIN.format(name="A", use="SIGNAL")).replace(line, "")
    assert pin_faults(lef_pins(text)) == [f"PIN A has no {line.split()[0]}"]


def test_a_pin_with_no_end_fails():
    text = macro(PIN.format(name="A", use="SIGNAL").replace("  END A\n", ""), PIN.format(name="B", use="SIGNAL"))
    with pytest.raises(ValueError, match="PIN A"):
        lef_pins(text)
    with pytest.raises(ValueError, match="PIN A has no END"):
        lef_pins(macro(PIN.format(name="A", use="SIGNAL").replace("  END A\n", "")))


def test_a_lef_with_no_pins_fails():
    with pytest.raises(ValueError, match="no pins"):
        lef_pins(macro())


# Clearance around the pins

def obstructions(text, layer):
    """Boxes of one layer of a LEF's OBS block, in nm."""
    block = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M).group(1)
    found, current = db.Region(), None
    for line in block.splitlines():
        fields = line.split()
        if fields[0] == "LAYER":
            current = fields[1]
        elif current == layer:
            found.insert(db.Box(*[round(float(value) * 1000) for value in fields[1:5]]))
    return found.merged()


def test_mirror_obstruction_steps_back_from_the_pin_as_worked_by_hand():
    # IBIAS runs at y = 6.65 um on met1: the narrow band ends 0.14 + 0.16 below it at 6.35 um, the wide
    # obstruction 0.28 + 0.16 below it at 6.21 um, less one grid step of slit, at 6.205 um
    text = (ROOT / "lef" / "mirror_n.lef").read_text()
    below = obstructions(text, "met1") & db.Region(db.Box(30000, 5000, 40000, 6650))
    tops = sorted({piece.bbox().top for piece in below.each()})
    print(f"mirror_n: met1 obstruction tops under IBIAS at {[top / 1000 for top in tops]} um")
    assert tops == [6205, 6350]
    assert PIN_NEAR_CLEARANCE["met1"] == pytest.approx(6.65 - 6.35)
    assert PIN_CLEARANCE["met1"] == pytest.approx(6.65 - 6.21)


def cell_with_pin(tmp_path, others=(), own=()):
    """A GDS with a met1 pin at (0, 0)-(10, 0.3) and more met1 shapes, and Magic's LEF of it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    met1 = layout.layer(*LAYERS["met1"])
    for box in [(0, 0, 10, 0.3), *others, *own]:
        cell.shapes(met1).insert(db.DBox(*box))
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    text = macro(PIN.format(name="A", use="SIGNAL")).replace("END cell\n", "  OBS\n      LAYER met1 ;\n"
                                                                 "        RECT -5.000 -5.000 15.000 5.000 ;\n"
                                                                 "  END\nEND cell\n")
    text = text.replace("RECT 0.000 0.000 1.000 0.300", "RECT 0.000 0.000 10.000 0.300")
    return text, gds


def test_clearance_leaves_no_obstruction_near_a_pin(tmp_path):
    text, gds = cell_with_pin(tmp_path)
    cleared = obstructions(lef_clearance.rewrite(text, gds), "met1")
    near = round(PIN_NEAR_CLEARANCE["met1"] * 1000)
    wide = round((PIN_CLEARANCE["met1"] + lef_clearance.SLIT) * 1000)
    assert (cleared & db.Region(db.Box(0, 0, 10000, 300).enlarged(near - 1, near - 1))).is_empty()
    assert not (cleared & db.Region(db.Box(0, 0, 10000, 300).enlarged(near + 1, near + 1))).is_empty()
    band = cleared & db.Region(db.Box(0, 300 + near, 10000, 300 + wide))
    print(f"band over the pin: {band.bbox()}")
    assert band.bbox().height() == round(PIN_CLEARANCE["met1"] * 1000) - near


def test_clearance_keeps_metal_of_another_net_covered(tmp_path):
    text, gds = cell_with_pin(tmp_path, others=[(2, 0.5, 3, 0.7)])
    cleared = obstructions(lef_clearance.rewrite(text, gds), "met1")
    assert (db.Region(db.Box(2000, 500, 3000, 700)) - cleared).is_empty()


def test_clearance_gives_metal_of_the_pins_own_net_to_the_pin(tmp_path):
    text, gds = cell_with_pin(tmp_path, own=[(4, 0.3, 4.3, 2.0)])
    pins = lef_clearance.read_macro(lef_clearance.rewrite(text, gds).splitlines())[0]
    added = [box for name, layer, box in pins if box != db.Box(0, 0, 10000, 300)]
    print(f"pin A gained {added}")
    assert added == [db.Box(4000, 300, 4300, 300 + round(PIN_NEAR_CLEARANCE["met1"] * 1000))]


@pytest.mark.parametrize("change, words", [
    (("  END A\n", ""), "has no END"),
    (("RECT 0.000 0.000 10.000 0.300 ;", "RECT 0.000 0.000 10.000 ;"), "four numbers"),
    (("RECT 0.000 0.000 10.000 0.300 ;", "RECT 0.000 zero 10.000 0.300 ;"), "no box"),
    (("LAYER met1 ;\n        RECT 0.000", "LAYER li1 ;\n        RECT 0.000"), "li1"),
    (("      LAYER met1 ;\n        RECT -5.000", "        RECT -5.000"), "before any LAYER"),
    (("  END\nEND cell", "  END\n  OBS\n  END\nEND cell"), "a second OBS"),
    (("  END\nEND cell", "END cell"), "OBS has no END"),
    (("  PIN A\n", "  PIN\n"), "PIN with no name"),
])
def test_clearance_refuses_a_garbled_lef(tmp_path, change, words):
    text, gds = cell_with_pin(tmp_path)
    with pytest.raises(lef_clearance.LefError, match=words):
        lef_clearance.rewrite(text.replace(*change, 1), gds)


def test_clearance_cuts_the_layers_above_a_pin_and_not_those_below(tmp_path):
    text, gds = cell_with_pin(tmp_path)
    above = text.replace("  END\nEND cell", "      LAYER met2 ;\n        RECT -5.000 -5.000 15.000 5.000 ;\n  END\nEND cell")
    cleared = obstructions(lef_clearance.rewrite(above, gds), "met2")
    near = round(PIN_NEAR_CLEARANCE["met2"] * 1000)
    assert (cleared & db.Region(db.Box(0, 0, 10000, 300).enlarged(near - 1, near - 1))).is_empty()
    assert not (cleared & db.Region(db.Box(0, 0, 10000, 300).enlarged(near + 1, near + 1))).is_empty()

    # A met2 pin leaves the met1 obstruction under it whole
    below = above.replace("  PORT\n      LAYER met1 ;", "  PORT\n      LAYER met2 ;", 1)
    whole = db.Region(db.Box(-5000, -5000, 15000, 5000))
    assert (obstructions(lef_clearance.rewrite(below, gds), "met1") ^ whole).is_empty()


def test_clearance_refuses_a_lef_with_no_pins_and_a_missing_gds(tmp_path):
    text, gds = cell_with_pin(tmp_path)
    with pytest.raises(lef_clearance.LefError, match="no pins"):
        lef_clearance.rewrite(re.sub(r"  PIN A\n.*?  END A\n", "", text, flags=re.S), gds)
    lef = tmp_path / "cell.lef"
    lef.write_text(text)
    command = [sys.executable, str(ROOT / "scripts" / "lef_clearance.py"), str(lef), str(tmp_path / "nokit.gds")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode != 0
    assert lef.read_text() == text


# Outline over the GDS

def outline(text):
    """The macro's outline in nm from its ORIGIN and SIZE."""
    x, y = (float(value) for value in re.search(r"ORIGIN (\S+) (\S+) ;", text).groups())
    width, height = (float(value) for value in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    return db.Box(round(-x * 1000), round(-y * 1000), round((width - x) * 1000), round((height - y) * 1000))


def overhangs(gds, text):
    """Layers of the GDS that reach past the LEF outline, with how far in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top, box = layout.top_cell(), outline(text)
    found = []
    for index in layout.layer_indexes():
        reach = db.Region(top.begin_shapes_rec(index)).bbox()
        if reach.empty():
            continue
        beyond = max(box.left - reach.left, reach.right - box.right, box.bottom - reach.bottom, reach.top - box.top)
        if beyond > 0:
            info = layout.get_info(index)
            found.append((f"{info.layer}/{info.datatype}", beyond / 1000))
    return found


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_outline_covers_every_drawn_layer(name):
    gds, lef = BUILD / "gds" / f"{name}.gds", BUILD / "lef" / f"{name}.lef"
    print(f"{name}: {gds.relative_to(ROOT)} against the outline of {lef.relative_to(ROOT)}")
    assert overhangs(gds, lef.read_text()) == []


def marker_at(tmp_path, text, box):
    """A copy of the antibump's GDS with one more hvi box, in nm."""
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / "antibump.gds"))
    layout.top_cell().shapes(layout.layer(*LAYERS["hvi"])).insert(box)
    patched = tmp_path / "antibump.gds"
    layout.write(str(patched))
    return overhangs(patched, text)


def test_outline_takes_the_side_that_reaches_furthest(tmp_path):
    text = (ROOT / "lef" / "antibump.lef").read_text()
    box = outline(text)
    assert marker_at(tmp_path, text, db.Box(box.left, box.bottom, box.left + 1000, box.bottom + 1000)) == []
    assert marker_at(tmp_path, text, db.Box(box.left - 5, box.bottom, box.left + 1000, box.bottom + 1000)) == [
        ("75/20", 0.005)]
    assert marker_at(tmp_path, text, db.Box(box.left - 20, box.bottom - 50, box.left, box.bottom)) == [("75/20", 0.05)]
    assert marker_at(tmp_path, text, db.Box(box.left - 50, box.bottom - 20, box.left, box.bottom)) == [("75/20", 0.05)]
    assert marker_at(tmp_path, text, db.Box(box.left, box.top - 10, box.left + 10, box.top + 30)) == [("75/20", 0.03)]


def test_marker_past_the_outline_fails(tmp_path):
    text = (ROOT / "lef" / "antibump.lef").read_text()
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / "antibump.gds"))
    box = outline(text)
    hvi = layout.layer(*LAYERS["hvi"])
    layout.top_cell().shapes(hvi).insert(db.Box(box.right - 1000, box.bottom, box.right + 100, box.bottom + 1000))
    patched = tmp_path / "antibump.gds"
    layout.write(str(patched))
    assert overhangs(patched, text) == [("75/20", 0.1)]


# Port table read by Magic

MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc")]
UNIT_N_PORTS = "D output signal\nG input signal\nS inout signal\nB inout signal\n"


def write_lef(tmp_path, table):
    """Run scripts/lef.tcl on unit_n with the given port table, and return its exit code and LEF."""
    for folder in ("gds", "netlist", "lef"):
        (tmp_path / "build" / folder).mkdir(parents=True, exist_ok=True)
    shutil.copy(BUILD / "gds" / "unit_n.gds", tmp_path / "build" / "gds")
    (tmp_path / "build" / "netlist" / "unit_n.ports").write_text("# unit_n: test case\n" + table)
    done = subprocess.run([*MAGIC, str(ROOT / "scripts" / "lef.tcl")], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "CELL": "unit_n"}, timeout=300)
    lef = tmp_path / "build" / "lef" / "unit_n.lef"
    return done.returncode, lef.read_text() if lef.exists() else ""


def test_magic_writes_each_pin_with_the_table_s_direction_and_use(tmp_path):
    code, text = write_lef(tmp_path, UNIT_N_PORTS)
    pins = lef_pins(text)
    print(f"unit_n: {pins}")
    assert code == 0
    assert {name: (pin["DIRECTION"], pin["USE"]) for name, pin in pins.items()} == {
        "D": ("OUTPUT", "SIGNAL"), "G": ("INPUT", "SIGNAL"), "S": ("INOUT", "SIGNAL"), "B": ("INOUT", "SIGNAL")}


@pytest.mark.parametrize("table", [
    UNIT_N_PORTS.replace("B inout signal\n", ""),
    UNIT_N_PORTS + "NOKIT input signal\n",
    UNIT_N_PORTS.replace("G input signal", "G sideways signal"),
    UNIT_N_PORTS.replace("G input signal", "G input"),
    UNIT_N_PORTS.replace("S inout signal", "S inout supply"),
])
def test_magic_refuses_a_port_table_that_does_not_fit(tmp_path, table):
    code, text = write_lef(tmp_path, table)
    assert code != 0
    assert text == ""
