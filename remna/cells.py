"""Test instances and size cells of the primitives."""

from .kit import FINGERS_MAX, L_MAX, L_MIN, PAIR_W_MAX, ROW_LEGS_MAX, SERIES_MAX, W_DRAWN, W_MIN
from .primitives import CurrentMirror, DiffPair, UnitMos

# One device of each kind, each inside its guard ring
UNITS = {
    "unit_n": UnitMos("n", w=4.0, l=8.0, fingers=2, series=2),
    "unit_p": UnitMos("p", w=4.0, l=8.0, fingers=2, series=2),
}

# Sized at -40 C for 0.8 of the 2% copy-error sigma (doc/primitives.rst)
MIRROR_N = CurrentMirror("mirror_n", UnitMos("n", w=5.0, l=8.0, fingers=4, series=2))
MIRROR_P = CurrentMirror("mirror_p", UnitMos("p", w=6.5, l=8.0, fingers=4, series=4))
MIRRORS = {cell.name: cell for cell in (MIRROR_N, MIRROR_P)}

# 128 um2 a side, for 0.75 of the 2 mV offset sigma (doc/primitives.rst)
PAIR = DiffPair("pair", UnitMos("p", w=4.0, l=8.0, fingers=2), units=2)
PAIRS = {PAIR.name: PAIR}

# Size grid: least, middle and greatest W and L, fingers at 2 and at the most, series at 1 and the most
W_MID = 4.0
L_MID = 4.0
GRID = [
    # w, l, fingers, series, ratio
    (W_MIN, L_MIN, 2, 1, 1),
    (W_MIN, L_MAX, 2, SERIES_MAX, 1),
    (W_DRAWN, L_MIN, FINGERS_MAX, 1, 1),
    (W_DRAWN, L_MAX, 2, 1, 1),
    (W_MID, L_MID, 2, SERIES_MAX, 1),
]
UNIT_GRID = GRID + [(W_MIN, L_MIN, 1, 1, 1)]
MIRROR_GRID = GRID + [(W_MID, L_MID, 2, 1, 3), (2.0, L_MAX, 2, 1, 1)]

# Pairs: each limit of one row and of a quad, with the most legs a row holds
ROW_FINGERS_MAX = ROW_LEGS_MAX // 4
PAIR_GRID = [
    # w, l, fingers, series, units per side, rows
    (W_MIN, L_MIN, 2, 1, 2, 1),
    (W_MIN, L_MAX, 2, SERIES_MAX, 2, 1),
    (PAIR_W_MAX[1], L_MIN, ROW_FINGERS_MAX, 1, 2, 1),
    (PAIR_W_MAX[1], L_MAX, 2, 1, 2, 1),
    (W_MIN, L_MIN, 2, 1, ROW_LEGS_MAX // 4, 1),
    (W_MID, L_MID, 2, SERIES_MAX, 2, 2),
    (PAIR_W_MAX[2], L_MIN, 2 * ROW_FINGERS_MAX, 1, 2, 2),
    (PAIR_W_MAX[2], L_MAX, 2, 1, 2, 2),
]


def size_name(prefix, kind, w, l, fingers, series, ratio=1):
    """Cell name from its size, such as mirror_n_w0p42_l0p5_f2_s1."""
    name = f"{prefix}_{kind}_w{w:g}_l{l:g}_f{fingers}_s{series}".replace(".", "p")
    return name + (f"_r{ratio}" if ratio > 1 else "")


def pair_name(kind, w, l, fingers, series, units, rows):
    """Pair name from its size, such as pair_p_w4_l4_f2_s4_u2_quad."""
    return size_name("pair", kind, w, l, fingers, series) + f"_u{units}" + ("_quad" if rows == 2 else "")


def size_cells():
    """Units, mirrors and pairs of the size grid, both kinds, keyed by name."""
    units, mirrors, pairs = {}, {}, {}
    for kind in ("n", "p"):
        for w, l, fingers, series, ratio in UNIT_GRID:
            units[size_name("unit", kind, w, l, fingers, series)] = UnitMos(kind, w, l, fingers, series)
        for w, l, fingers, series, ratio in MIRROR_GRID:
            name = size_name("mirror", kind, w, l, fingers, series, ratio)
            mirrors[name] = CurrentMirror(name, UnitMos(kind, w, l, fingers, series), ratio=ratio)
        for w, l, fingers, series, count, rows in PAIR_GRID:
            name = pair_name(kind, w, l, fingers, series, count, rows)
            pairs[name] = DiffPair(name, UnitMos(kind, w, l, fingers, series), units=count, rows=rows)
    return units, mirrors, pairs


SIZE_UNITS, SIZE_MIRRORS, SIZE_PAIRS = size_cells()
CELLS = {**UNITS, **SIZE_UNITS, **MIRRORS, **SIZE_MIRRORS, **PAIRS, **SIZE_PAIRS}
