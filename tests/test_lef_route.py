"""Every LEF routed alone in a die with OpenROAD, from pins on the die's edge."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from remna.cells import DRAWN, PLACED

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "route_lef.tcl"
FAULT = ROOT / "tests" / "faults" / "lef_clearance_lost.patch"

# Detailed-route iterations; each cell here finishes clean in 8 or fewer
ITERATIONS = 16


def lef_of(name):
    """The committed LEF of a placed cell, or the built one of a size-grid cell."""
    return ROOT / "lef" / f"{name}.lef" if name in PLACED else ROOT / "build" / "lef" / f"{name}.lef"


def read_route(name, log):
    """Violations and nets left without a wire, from the script's summary lines."""
    found = re.search(rf"^route: {name}: (\d+) violations$", log, re.M)
    wires = re.search(rf"^route: {name}: (\d+) pins, (\d+) nets without a wire$", log, re.M)
    if not found or not wires:
        raise ValueError(f"the route of {name} did not finish: no summary in its log")
    return int(found.group(1)), int(wires.group(2))


def route(name, lef, folder):
    """Place the cell alone in a die, route it, and return its violations and open nets."""
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on PATH")
    if not lef.is_file():
        pytest.fail(f"{lef} is missing")
    environment = {**os.environ, "CELL": name, "LEF": str(lef), "OUT": str(folder), "ITERATIONS": str(ITERATIONS),
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    print(f"routing {lef.relative_to(ROOT) if lef.is_relative_to(ROOT) else lef.name}")
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=1800)
    (folder / "log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"openroad ended with {done.returncode}: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    violations, opened = read_route(name, done.stdout)
    print(f"{name}: {violations} violations, {opened} nets without a wire")
    return violations, opened


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_every_lef_routes_clean(name, tmp_path):
    assert route(name, lef_of(name), tmp_path) == (0, 0)


def test_mirror_with_its_obstruction_back_over_the_pin_fails(tmp_path):
    copy = tmp_path / "mirror_n.lef"
    shutil.copy(ROOT / "lef" / "mirror_n.lef", copy)
    subprocess.run(["patch", "-s", str(copy), str(FAULT)], check=True)
    violations, _ = route("mirror_n", copy, tmp_path)
    assert violations > 0


def test_summary_of_a_route_that_did_not_finish_fails():
    good = "route: cell: 0 violations\nroute: cell: 3 pins, 0 nets without a wire\n"
    assert read_route("cell", good) == (0, 0)
    assert read_route("cell", good.replace(" 0 nets", " 2 nets")) == (0, 2)
    for broken in (good.splitlines()[0], good.splitlines()[1], "", good.replace("cell", "other")):
        with pytest.raises(ValueError, match="did not finish"):
            read_route("cell", broken)
