"""Class-B benches in plain ngspice against operating points, the static curve and the bias by hand."""

import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from remna.cells import CLASSB
from remna.figures import classb as figures
from test_antibump import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "classb.spice"
STATIC = ROOT / "benches" / "classb_static.sp"
RECTIFY = ROOT / "benches" / "classb_rectify.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
OPTIONS = tomllib.loads((ROOT / "signoff" / "classb.toml").read_text())["spice"]["options"]

TT = ("tt", 3.3, 27)
FF_HOT = ("ff", 3.6, 85)
IBIAS = 1e-9


def run_deck(folder, deck, corner=TT, options=OPTIONS):
    """Run a deck on the committed netlist at a corner, with the configuration's options."""
    process, vdd, temp = corner
    return ngspice(folder, deck, [f".lib {KIT} {process}", f".option {options}", f".temp {temp}",
                                  f".param vdd={vdd} vref=1.65 vout=1.65 ibias={IBIAS}", f".include {NETLIST}"])


def operating_points(folder, currents, corner):
    """IOUT and V(IIN) - vref at each input current held by a DC source, in the order given."""
    head = STATIC.read_text().split(".control")[0]
    points = "\n".join(f"alter iin dc = {current!r}\nop\nlet output = i(vsense)\nlet swing = v(iin) - v(vref)\n"
                       f"echo \"point {current!r} = $&output $&swing\"" for current in currents)
    text = run_deck(folder, head + ".control\n" + points + "\n.endc\n.end\n", corner)
    found = [(float(current), float(output), float(swing))
             for current, output, swing in re.findall(r"point (\S+) = (\S+) (\S+)", text)]
    assert [current for current, _, _ in found] == list(currents), text[-2000:]
    return found


# Start check of finding 15

def test_start_from_zero_input_prints_failing_values(tmp_path):
    deck = STATIC.read_text()
    start = "iin 0 drive dc -1n pwl(0 -1n 1m -1n 1.01m 0"
    assert start in deck

    # Start from zero input, with the output diode charged as at the false point of the review's probe.
    # The cell's operating point at zero input converges at every corner, so the charge is planted.
    planted = deck.replace(start, "iin 0 drive dc 0 pwl(0 0 1m 0 1.01m 0").replace(
        ".control", ".ic v(xdut.diode)=1.2\n.control", 1)
    print("running the static bench from zero input with a charged output diode at tt")
    run_deck(tmp_path / "zero", planted)
    found = dict(figures.static(tmp_path / "zero"))
    print(f"figures: {found}")
    assert found == {name: figures.failed(name) for name in figures.STATIC_FIGURES}


def test_plain_start_prints_its_figures(tmp_path):
    print("running the static bench at tt")
    run_deck(tmp_path, STATIC.read_text())
    found = dict(figures.static(tmp_path))
    assert set(found) == set(figures.STATIC_FIGURES)
    assert 0.97 <= found["gain_10na"] <= 1.03


def test_sample_runs_the_10na_step_alone(tmp_path):
    print("running the static bench on one mismatch sample at tt")
    deck = STATIC.read_text()
    run_deck(tmp_path, deck, ("tt_mm", 3.3, 27), OPTIONS + " seed=7")
    found = dict(figures.static(tmp_path))
    print(f"figures: {found}")
    assert list(found) == ["gain_10na"]


# Static figures against operating points with the input held by a DC source

def test_static_figures_against_operating_points(tmp_path):
    print("running the static bench at ff, 85 C, 3.6 V")
    run_deck(tmp_path / "stair", STATIC.read_text(), FF_HOT)
    found = dict(figures.static(tmp_path / "stair"))
    print("running operating points at each level of the staircase")
    points = {current: (output, swing) for current, output, swing in
              operating_points(tmp_path / "points", [0.0, *figures.STAIRCASE], FF_HOT)}
    for name, value in found.items():
        print(f"{name}: staircase {value:.6g}")
    print(f"points: {points}")
    assert found["gain_10na"] == pytest.approx(points[10e-9][0] / 10e-9, rel=1e-3)
    assert found["gain_100pa"] == pytest.approx(points[100e-12][0] / 100e-12, rel=2e-3)
    assert found["blocked_10na_pa"] == pytest.approx(1e12 * points[-10e-9][0], rel=0.02)
    assert found["zero_output_pa"] == pytest.approx(1e12 * points[0.0][0], rel=0.02)
    assert found["input_swing_mv"] == pytest.approx(1000 * max(abs(swing) for _, swing in points.values()), abs=0.2)


# Supply current against the bias branches by hand: the reference, the tail and the two copies of the tail

def test_supply_current_against_the_bias_by_hand(tmp_path):
    run_deck(tmp_path, STATIC.read_text())
    found = dict(figures.static(tmp_path))
    tail = IBIAS / CLASSB.divide
    by_hand = 1e9 * (IBIAS + tail + tail)
    print(f"supply current {found['supply_current_na']:.3f} nA, by hand {by_hand:.3f} nA")
    assert found["supply_current_na"] == pytest.approx(by_hand, rel=0.1)


# Mean ratio at 10 nA against the static curve averaged over the same sine

def test_mean_ratio_against_the_static_curve(tmp_path):
    print("running the rectify bench at tt")
    run_deck(tmp_path / "sine", RECTIFY.read_text())
    found = dict(figures.rectify(tmp_path / "sine"))

    # The negative half passes nothing, so the mean is the positive half's integral over 2 pi
    amplitude, count = 10e-9, 24
    angles = [math.pi * (index + 0.5) / count for index in range(count)]
    points = operating_points(tmp_path / "points", [amplitude * math.sin(angle) for angle in angles], TT)
    mean = sum(output for _, output, _ in points) / (2 * count)
    static = mean / (amplitude / math.pi)
    print(f"mean ratio at 10 nA: sine {found['mean_ratio_10na']:.5f}, static curve {static:.5f}")
    assert found["mean_ratio_10na"] == pytest.approx(static, rel=0.005)


# A picoampere figure against a run at a tenth of the gmin

def test_zero_output_holds_at_a_lower_gmin(tmp_path):
    assert "gmin=1e-15" in OPTIONS
    print("running the static bench at ff, 85 C, 3.6 V at gmin 1e-15 and 1e-16")
    run_deck(tmp_path / "base", STATIC.read_text(), FF_HOT)
    run_deck(tmp_path / "lower", STATIC.read_text(), FF_HOT, OPTIONS.replace("gmin=1e-15", "gmin=1e-16"))
    base, lower = dict(figures.static(tmp_path / "base")), dict(figures.static(tmp_path / "lower"))
    print(f"zero output {base['zero_output_pa']:.4f} pA, at gmin 1e-16 {lower['zero_output_pa']:.4f} pA")
    assert base["zero_output_pa"] == pytest.approx(lower["zero_output_pa"], abs=0.02)
    assert base["blocked_10na_pa"] == pytest.approx(lower["blocked_10na_pa"], abs=0.02)
