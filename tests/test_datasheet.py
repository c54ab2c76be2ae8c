"""Copy-error sigma in the datasheet against a hand calculation from the kit's mismatch coefficients."""

import math
import os
import re
from pathlib import Path

import pytest

from remna.cells import MIRRORS as CELLS
from remna.cells import CAPARRAY, PAIRS

DATASHEET = Path(__file__).resolve().parents[1] / "doc" / "primitives.rst"
COEFFICIENTS = "libs.tech/combined/continuous/models_global.spice"


def kit_coefficient(model, text):
    """Threshold mismatch coefficient of a model in mV um."""
    match = re.search(rf"sw_mm_vth0_{model}\s*=\s*([-+.\deE]+)", text)
    if not match:
        raise ValueError(f"no mismatch coefficient for {model}")
    return float(match.group(1)) * 1000


def sigma_rows(text):
    """Rows of the datasheet's sigma table as dicts of floats, keyed by (cell, temperature)."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in CELLS:
            if len(words) != 8:
                raise ValueError(f"garbled sigma row: {line.strip()}")
            keys = ["temp", "decade", "slope", "sigma_vt", "hand", "simulated", "limit"]
            rows[(words[0], int(words[1]))] = dict(zip(keys, map(float, words[1:])))
    expected = {(name, temp) for name in CELLS for temp in (27, -40)}
    if set(rows) != expected:
        raise ValueError(f"sigma table lacks {sorted(expected - set(rows))}")
    return rows


def hand_sigma(row, coefficient, area):
    slope = 100 * math.log(10) / row["decade"]
    sigma_vt = coefficient * math.sqrt(2) / math.sqrt(area)
    return slope, sigma_vt, slope * sigma_vt


@pytest.fixture(scope="module")
def kit_text():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / COEFFICIENTS
    return path.read_text()


def test_coefficients_are_the_kits(kit_text):
    assert kit_coefficient("sky130_fd_pr__nfet_g5v0d10v5", kit_text) == pytest.approx(8.2)
    assert kit_coefficient("sky130_fd_pr__pfet_g5v0d10v5", kit_text) == pytest.approx(12.0)


@pytest.mark.parametrize("name", sorted(CELLS))
@pytest.mark.parametrize("temp", [27, -40])
def test_simulated_sigma_matches_the_hand_calculation(kit_text, name, temp):
    cell = CELLS[name]
    row = sigma_rows(DATASHEET.read_text())[(name, temp)]
    slope, sigma_vt, hand = hand_sigma(row, kit_coefficient(cell.unit.model, kit_text), cell.unit.gate_area)
    print(f"{name} at {temp} C: hand {hand:.3f} %, simulated {row['simulated']:.3f} %")
    assert row["slope"] == pytest.approx(slope, rel=0.005)
    assert row["sigma_vt"] == pytest.approx(sigma_vt, rel=0.005)
    assert row["hand"] == pytest.approx(hand, rel=0.005)
    assert 0.7 < row["simulated"] / hand < 1.3
    assert row["simulated"] <= row["limit"] * 0.8


def test_a_doubled_figure_is_caught(kit_text):
    cell = CELLS["mirror_n"]
    row = dict(sigma_rows(DATASHEET.read_text())[("mirror_n", 27)])
    _, _, hand = hand_sigma(row, kit_coefficient(cell.unit.model, kit_text), cell.unit.gate_area)
    for wrong in (2 * row["simulated"], row["simulated"] / 2):
        assert not 0.7 < wrong / hand < 1.3


def test_cold_and_warm_rows_are_not_swapped():
    rows = sigma_rows(DATASHEET.read_text())
    for name in CELLS:
        assert rows[(name, -40)]["decade"] < rows[(name, 27)]["decade"]
        assert rows[(name, -40)]["simulated"] > rows[(name, 27)]["simulated"]


def test_missing_or_garbled_table_fails(kit_text):
    text = DATASHEET.read_text()
    with pytest.raises(ValueError):
        sigma_rows(text.replace("   mirror_p      -40", "   gone          -40"))
    with pytest.raises(ValueError):
        sigma_rows(text.replace("128.11     1.797", "128.11"))
    with pytest.raises(ValueError):
        kit_coefficient("sky130_fd_pr__nfet_nokit", kit_text)


def slope_factor(decade_mv, temp_c):
    """Subthreshold slope factor from the gate step for a decade of current."""
    thermal_mv = 1000 * 8.617333e-5 * (273.15 + temp_c)
    return thermal_mv * math.log(10) / decade_mv


@pytest.mark.parametrize("name, kappa", [("mirror_n", 0.46), ("mirror_p", 0.50)])
def test_decade_steps_match_the_slope_factor_by_hand(name, kappa):
    # Expected kappa of a 4/8 device at 1 to 10 nA, tt, 27 C
    rows = sigma_rows(DATASHEET.read_text())
    warm, cold = rows[(name, 27)]["decade"], rows[(name, -40)]["decade"]
    print(f"{name}: kappa {slope_factor(warm, 27):.3f} at 27 C, {slope_factor(cold, -40):.3f} at -40 C")
    assert slope_factor(warm, 27) == pytest.approx(kappa, rel=0.15)
    assert slope_factor(cold, -40) == pytest.approx(kappa, rel=0.15)

    # The step shrinks with UT, 233/300 of the warm one for an unchanged kappa
    assert 0.7 < cold / warm < 0.9


def test_slope_factor_catches_a_doubled_or_swapped_step():
    assert slope_factor(128.11, 27) == pytest.approx(0.465, abs=0.002)
    assert not 0.39 < slope_factor(2 * 128.11, 27) < 0.53
    assert not 0.7 < 128.11 / 106.29 < 0.9


def offset_rows(text):
    """Rows of the datasheet's offset-sigma table as dicts of floats, keyed by instance."""
    return array_rows(text, list(PAIRS), 6, ["coefficient", "area", "hand", "simulated", "limit"])


def hand_offset(coefficient, area):
    return coefficient * math.sqrt(2) / math.sqrt(area)


@pytest.mark.parametrize("name", sorted(PAIRS))
def test_offset_sigma_matches_the_hand_calculation(kit_text, name):
    pair = PAIRS[name]
    row = offset_rows(DATASHEET.read_text())[name]
    coefficient = kit_coefficient(pair.unit.model, kit_text)
    hand = hand_offset(coefficient, pair.area)
    print(f"{name}: hand {hand:.3f} mV, simulated {row['simulated']:.3f} mV")
    assert row["coefficient"] == pytest.approx(coefficient)
    assert row["area"] == pytest.approx(pair.area)
    assert row["hand"] == pytest.approx(hand, rel=0.005)
    assert 0.7 < row["simulated"] / hand < 1.3
    assert row["simulated"] <= row["limit"] * 0.8


def test_offset_hand_calculation_catches_a_factor_of_two():
    hand = hand_offset(12.0, 128.0)
    assert hand == pytest.approx(1.5, abs=0.001)
    for wrong in (2 * hand, hand / 2):
        assert not 0.7 < wrong / hand < 1.3


def test_missing_or_garbled_offset_table_fails():
    text = DATASHEET.read_text()
    with pytest.raises(ValueError):
        offset_rows(text.replace("   pair      ", "   gone      "))
    with pytest.raises(ValueError):
        offset_rows(text.replace("1.500      1.520", "1.500"))


COMBINED = "libs.tech/combined/continuous"


def kit_parameter(name, text, corner_factor=1.0):
    """A parameter of the kit's combined models, as nominal plus corner_factor times its corner shift."""
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+.\deE]+)(?:\+corner_factor\*([-+.\deE]+))?\}}", text)
    if not match:
        match = re.search(rf"\b{name}\s*=\s*([-+.\deE]+)", text)
        if not match:
            raise ValueError(f"no parameter {name} in the kit's file")
        return float(match.group(1))
    return float(match.group(1)) + corner_factor * float(match.group(2) or 0.0)


def kit_file(name):
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / COMBINED / name).read_text()


def array_rows(text, first, width, keys):
    """Rows of a datasheet table whose first word is one of first, as dicts of floats."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in first:
            if len(words) != width:
                raise ValueError(f"garbled row: {line.strip()}")
            rows[words[0]] = dict(zip(keys, map(float, words[1:])))
    if set(rows) != set(first):
        raise ValueError(f"table lacks {sorted(set(first) - set(rows))}")
    return rows


def ratio_rows(text):
    return array_rows(text, ["caparray"], 8, ["coefficient", "units", "side", "unit", "hand", "simulated", "limit"])


def capacitance_rows(text):
    return array_rows(text, ["tt", "ss_cold_low", "ff_hot_low"], 7,
                      ["density", "bias", "hand", "schematic", "extracted", "wiring"])


def hand_half(array, density_ff, bias_um):
    """Capacitance of one half in pF from the combined model's density and width bias."""
    return array.units * density_ff * (array.w + bias_um) * (array.l + bias_um) / 1000


def hand_ratio_sigma(array, coefficient, bias_um):
    unit = coefficient / math.sqrt((array.w + bias_um) * (array.l + bias_um))
    return unit, unit / math.sqrt(array.units) * math.sqrt(2)


def test_ratio_sigma_matches_the_hand_calculation():
    array = CAPARRAY
    coefficient = kit_parameter("sw_mm_cmim", kit_file("models_global.spice")) * 100
    bias = kit_parameter("sw_cap_mim_dw", kit_file("parameters_cap_nom.spice")) * 1e6
    row = ratio_rows(DATASHEET.read_text())["caparray"]
    unit, hand = hand_ratio_sigma(array, coefficient, bias)
    print(f"caparray: unit {unit:.5f} %, hand {hand:.5f} %, simulated {row['simulated']:.5f} %")
    assert row["coefficient"] == pytest.approx(coefficient)
    assert row["units"] == array.units
    assert row["side"] == pytest.approx(array.w + bias)
    assert row["unit"] == pytest.approx(unit, rel=0.005)
    assert row["hand"] == pytest.approx(hand, rel=0.005)
    assert 0.7 < row["simulated"] / hand < 1.3
    assert row["simulated"] <= row["limit"]


@pytest.mark.parametrize("corner, capacitors, factor", [
    ("tt", "nom", 0.0), ("ss_cold_low", "high", 1.0), ("ff_hot_low", "low", 1.0)])
def test_capacitance_of_a_half_matches_the_hand_calculation(corner, capacitors, factor):
    array = CAPARRAY
    text = kit_file(f"parameters_cap_{capacitors}.spice")
    density = kit_parameter("sw_cap_mim_ca", text, factor) * 1e15
    bias = kit_parameter("sw_cap_mim_dw", text, factor) * 1e6
    row = capacitance_rows(DATASHEET.read_text())[corner]
    hand = hand_half(array, density, bias)
    print(f"{corner}: hand {hand:.4f} pF, extracted {row['extracted']:.4f} pF")
    assert row["density"] == pytest.approx(density, abs=0.005)
    assert row["bias"] == pytest.approx(bias, abs=0.0005)
    assert row["hand"] == pytest.approx(hand, rel=0.0005)
    assert row["schematic"] == pytest.approx(hand, rel=0.01)

    # Wiring only adds, and by less than the 6 % of a unit left out
    assert 1.0 <= row["extracted"] / hand < 1.08
    assert row["wiring"] == pytest.approx(row["extracted"] - hand, abs=0.001)


def test_capacitance_check_catches_a_lost_unit_or_a_factor_of_two():
    hand = hand_half(CAPARRAY, 2.0, 0.15)
    assert hand == pytest.approx(5.1207, abs=0.0001)
    extracted = 5.3903
    for wrong in (extracted * 15 / 16, 2 * extracted, extracted / 2):
        assert not 1.0 <= wrong / hand < 1.08
    _, sigma = hand_ratio_sigma(CAPARRAY, 0.47, 0.15)
    for wrong in (2 * 0.01288, 0.01288 / 2):
        assert not 0.7 < wrong / sigma < 1.3


def test_missing_or_garbled_array_tables_fail():
    text = DATASHEET.read_text()
    with pytest.raises(ValueError):
        ratio_rows(text.replace("   caparray  0.47", "   gone      0.47"))
    with pytest.raises(ValueError):
        capacitance_rows(text.replace("   ss_cold_low  2.23", "   gone         2.23"))
    with pytest.raises(ValueError):
        capacitance_rows(text.replace("5.3903      0.270", "5.3903"))
    with pytest.raises(ValueError):
        kit_parameter("sw_nokit_ca", kit_file("parameters_cap_nom.spice"))
