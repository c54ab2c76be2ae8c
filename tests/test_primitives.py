"""Generator limits and test-instance sizes."""

import pytest

from remna import CurrentMirror, GuardRing, UnitMos
from remna.cells import MIRROR_N, MIRROR_P
from remna.kit import check_kit


# Sizes just inside and just past each model-bin and rule limit
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l", [(0.42, 0.5), (25.0, 20.0), (5.0, 8.0)])
def test_unit_accepts_sizes_inside_the_bins(kind, w, l):
    unit = UnitMos(kind, w=w, l=l)
    assert unit.gate_area == pytest.approx(w * l)


@pytest.mark.parametrize("w, l", [
    (0.415, 8.0),
    (25.005, 8.0),
    (1000.005, 8.0),
    (5.0, 0.495),
    (5.0, 20.005),
    (5.0, 8.001),
    (5.003, 8.0),
])
def test_unit_refuses_sizes_past_a_limit(w, l):
    with pytest.raises(ValueError):
        UnitMos("n", w=w, l=l)


@pytest.mark.parametrize("fingers, series", [(0, 1), (1, 0), (1.5, 1), (1, "2"), (True, 1)])
def test_unit_refuses_bad_counts(fingers, series):
    with pytest.raises(ValueError):
        UnitMos("p", w=5.0, l=8.0, fingers=fingers, series=series)


def test_unit_refuses_unknown_kind():
    with pytest.raises(ValueError):
        UnitMos("nokit", w=5.0, l=8.0)


def test_ring_refuses_width_too_narrow_for_a_contact():
    GuardRing("p", "VSS", width=0.41)
    with pytest.raises(ValueError):
        GuardRing("p", "VSS", width=0.405)
    with pytest.raises(ValueError):
        GuardRing("x", "VSS")
    with pytest.raises(ValueError):
        GuardRing("n", "")


def test_mirror_refuses_odd_fingers_and_cascode():
    with pytest.raises(ValueError):
        CurrentMirror("odd", UnitMos("n", 5.0, 8.0, fingers=3))
    with pytest.raises(ValueError):
        CurrentMirror("cascode", UnitMos("n", 5.0, 8.0, fingers=2), cascode=True)


def test_mirror_rows_are_interdigitated_with_end_dummies():
    legs = [role for _, role in MIRROR_N.legs()]
    assert legs[0] == legs[-1] == "dummy"
    assert legs[1:-1] == ["in", "in", "out", "out", "out", "out", "in", "in"]


def test_mirror_sizes_hold_the_cold_sigma():
    # Sized at -40 C for 0.8 of the 2% limit
    assert MIRROR_N.unit.gate_area >= 285
    assert MIRROR_P.unit.gate_area >= 800
    assert MIRROR_P.unit.series == 4
    assert MIRROR_P.unit.length == pytest.approx(32.0)
    assert all(u.l <= 20 for u in (MIRROR_N.unit, MIRROR_P.unit))


def test_wrong_kit_is_refused():
    check_kit("sky130A")
    with pytest.raises(ValueError):
        check_kit("nokit")


def test_ratio_mirror_has_the_output_legs_spread_about_the_input():
    mirror = CurrentMirror("ratio", UnitMos("n", 5.0, 8.0, fingers=4), ratio=2)
    roles = [role for _, role in mirror.legs()]
    assert roles.count("out") == 2 * roles.count("in") == 8
    assert mirror.pair_order() == mirror.pair_order()[::-1]
