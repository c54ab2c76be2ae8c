"""Test instances and size cells of the primitives."""

from .kit import (CAP_MAX, CAP_MIN, CAP_UNITS_MAX, FINGERS_MAX, L_MAX, L_MIN, PAIR_W_MAX, ROW_LEGS_MAX, SERIES_MAX,
                  W_DRAWN, W_MIN)
from .blocks.antibump import Antibump
from .blocks.classb import ClassB
from .blocks.neuron import Neuron
from .primitives import CapArray, CurrentMirror, DiffPair, LegRow, UnitMos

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

# Two halves of 2500 um2: ratio sigma 0.079 % by the 2.8 % um of libs.ref's MIM model, near 0.8 of
# the 0.1 % limit. The combined model that sign-off simulates has 0.47 % um and gives 0.013 %.
CAPARRAY = CapArray("caparray", w=12.5, l=12.5, units=16, groups=2)

# Size grid: least, middle and greatest W and L, fingers at 2 and at the most, series at 1 and the most
W_MID = 4.0
L_MID = 4.0

# Sizes whose contact centres fall between grid points, which once drew 5 nm narrow cuts
W_ODD = 4.005
L_ODD = 8.005
GRID = [
    # w, l, fingers, series, ratio
    (W_MIN, L_MIN, 2, 1, 1),
    (W_MIN, L_MAX, 2, SERIES_MAX, 1),
    (W_DRAWN, L_MIN, FINGERS_MAX, 1, 1),
    (W_DRAWN, L_MAX, 2, 1, 1),
    (W_MID, L_MID, 2, SERIES_MAX, 1),
    (W_ODD, L_ODD, 2, 2, 1),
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
    (W_ODD, L_ODD, 2, 2, 2, 1),
]


# Capacitor arrays: least, middle and greatest sides combined, units at 4 and the most, one without
# dummies, and sides off the 10 nm grid, where the ring's contacts once left the grid
CAP_MID = 10.0
CAP_GRID = [
    # w, l, units, groups, dummies
    (CAP_MIN, CAP_MIN, 4, 2, True),
    (CAP_MIN, CAP_MAX, CAP_UNITS_MAX, 2, True),
    (CAP_MAX, CAP_MIN, 4, 2, True),
    (CAP_MAX, CAP_MAX, CAP_UNITS_MAX, 2, True),
    (CAP_MID, CAP_MID, 8, 2, False),
    (2.005, 29.995, 4, 2, True),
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


def cap_name(w, l, units, groups, dummies=True):
    """Cell name of a capacitor array from its size, such as caparray_w2_l2_u4_g2."""
    name = f"caparray_w{w:g}_l{l:g}_u{units}_g{groups}".replace(".", "p")
    return name + ("" if dummies else "_nd")


def cap_cells():
    """Capacitor arrays of the size grid, keyed by name."""
    cells = {}
    for w, l, units, groups, dummies in CAP_GRID:
        name = cap_name(w, l, units, groups, dummies)
        cells[name] = CapArray(name, w, l, units, groups, dummies)
    return cells


def leg_name(kind, w, l, gates):
    """Leg row name from its size, such as legrow_n_w1_l4_g34."""
    return f"legrow_{kind}_w{w:g}_l{l:g}_g{gates}".replace(".", "p")


def corner_items(kind):
    """A tied dummy, a diode, two series gates and a single gate, with an off dummy at the end."""
    rail = "VSS" if kind == "n" else "VDD"
    return (("col", rail), ("gate", rail), ("col", rail), ("gate", "D"), ("col", "D"), ("gate", "A"), ("gate", "B"),
            ("col", "S"), ("gate", "A"), ("col", "D"), ("gate", rail), ("col", rail))


def middle_items(copies):
    """The antibump's middle legs: columns common, middle_a, VDD, middle_b, gates outp and outn in turn."""
    items = [("col", "VSS"), ("gate", "VSS"), ("col", "common")]
    for _ in range(copies):
        items += [("gate", "outp"), ("col", "middle_a"), ("gate", "outn"), ("col", "VDD"),
                  ("gate", "outp"), ("col", "middle_b"), ("gate", "outn"), ("col", "common")]
    return tuple(items + [("gate", "VSS"), ("col", "VSS")])


def full_items():
    """Two sides of a pFET pair in one row of ROW_LEGS_MAX gates, sources on VDD."""
    items = [("col", "VDD")]
    for _ in range(ROW_LEGS_MAX // 4):
        items += [("gate", "INP"), ("col", "DP"), ("gate", "INP"), ("col", "VDD"),
                  ("gate", "INN"), ("col", "DN"), ("gate", "INN"), ("col", "VDD")]
    return tuple(items)


def spread_items(gates, gate_nets, column_nets):
    """Gates and columns that cycle through many nets, for as many tracks as the row can hold."""
    items = [("col", "C0")]
    for index in range(gates):
        items += [("gate", f"G{index % gate_nets}"), ("col", f"C{(index + 1) % column_nets}")]
    return tuple(items)


# Leg rows: W and L at both ends with a diode and series gates, the antibump's middle legs,
# a full row off the 10 nm grid, and the widest row that 19 tracks keep within latch-up reach
SPREAD = spread_items(64, 9, 10)
SPREAD_W = LegRow("spread", "n", W_MIN, L_MIN, SPREAD).widest()
LEG_GRID = [
    # kind, w, l, items
    *[(kind, w, l, corner_items(kind)) for kind in ("n", "p") for w in (W_MIN, W_DRAWN) for l in (L_MIN, L_MAX)],
    ("n", 1.0, 4.0, middle_items(8)),
    ("p", 1.005, 4.005, full_items()),
    ("n", SPREAD_W, L_MIN, SPREAD),
    ("p", SPREAD_W, L_MIN, SPREAD),
]


def leg_cells():
    """Leg rows of the size grid, keyed by name."""
    cells = {}
    for kind, w, l, items in LEG_GRID:
        name = leg_name(kind, w, l, sum(1 for item in items if item[0] == "gate"))
        cells[name] = LegRow(name, kind, w, l, items)
    return cells


SIZE_UNITS, SIZE_MIRRORS, SIZE_PAIRS = size_cells()
SIZE_CAPARRAYS = cap_cells()
CAPARRAYS = {CAPARRAY.name: CAPARRAY, **SIZE_CAPARRAYS}
LEG_ROWS = leg_cells()
CELLS = {**UNITS, **SIZE_UNITS, **MIRRORS, **SIZE_MIRRORS, **PAIRS, **SIZE_PAIRS, **CAPARRAYS, **LEG_ROWS}


# Antibump squaring cell
ANTIBUMP = Antibump(
    "antibump",
    pair=DiffPair("antibump_pair", UnitMos("p", w=4.0, l=8.0, fingers=2), units=2),
    load=UnitMos("n", w=2.0, l=8.0),
    unit=UnitMos("n", w=1.0, l=4.0),
    copies=32,
    bias_n=UnitMos("n", w=2.0, l=20.0, fingers=2),
    bias_p=UnitMos("p", w=2.0, l=20.0, fingers=2),
)

# Class-B current mirror. The output mirror's 320 um2 a device
# holds the gain sigma near 1.5% at -40 C, and its narrow series units keep the drain on IOUT small
# (doc/classb.rst). The tail at IBIAS / 4 and 2 pF on the gate node hold the ringing at 40 pA.
CLASSB = ClassB(
    "classb",
    bias=UnitMos("n", w=2.0, l=8.0),
    divide=4,
    pair=DiffPair("classb_pair", UnitMos("n", w=2.0, l=8.0, fingers=2), units=2),
    load=CurrentMirror("classb_load", UnitMos("p", w=2.0, l=8.0, fingers=2)),
    turn=CurrentMirror("classb_turn", UnitMos("n", w=2.0, l=8.0, fingers=2)),
    source=UnitMos("n", w=4.0, l=0.5, fingers=2),
    sink=UnitMos("p", w=4.0, l=4.0),
    output=CurrentMirror("classb_output", UnitMos("n", w=2.0, l=20.0, fingers=2, series=4)),
    compensation=CapArray("classb_compensation", w=11.0, l=11.0, units=4, groups=2, dummies=False),
)

# A second class-B size, judged in DRC, LVS and LEF only: short series-free output legs under the columns, a
# smaller bias ratio, wider units elsewhere and an array of two rows of small units
CLASSB_SMALL = ClassB(
    "classb_small",
    bias=UnitMos("n", w=1.0, l=4.0),
    divide=1,
    pair=DiffPair("classb_small_pair", UnitMos("n", w=4.0, l=4.0, fingers=2), units=4),
    load=CurrentMirror("classb_small_load", UnitMos("p", w=4.0, l=4.0, fingers=4)),
    turn=CurrentMirror("classb_small_turn", UnitMos("n", w=4.0, l=4.0, fingers=4)),
    source=UnitMos("n", w=2.0, l=0.5),
    sink=UnitMos("p", w=1.0, l=2.0, fingers=2),
    output=CurrentMirror("classb_small_output", UnitMos("n", w=1.0, l=10.0, fingers=2, series=2)),
    compensation=CapArray("classb_small_compensation", w=6.0, l=6.0, units=8, groups=2, dummies=False),
)

# Leaky integrate-and-fire neuron. The input mirror's 400 um2 a side holds the rate spread near 2% at -40 C,
# and the membrane of eight MIM units sets about 700 Hz at 1 nA.
NEURON = Neuron(
    "neuron",
    input=UnitMos("p", w=5.0, l=20.0, fingers=4),
    cascode=UnitMos("p", w=5.0, l=0.5, fingers=4),
    membrane=CapArray("neuron_membrane", w=6.5, l=6.5, units=4, groups=2, dummies=False),
    leak=CurrentMirror("neuron_leak", UnitMos("n", w=1.0, l=16.0, fingers=2)),
    bias=UnitMos("n", w=2.0, l=8.0),
    bias_p=UnitMos("p", w=0.42, l=2.0),
    switch_n=UnitMos("n", w=0.42, l=0.5),
    switch_p=UnitMos("p", w=0.42, l=0.5),
    long_n=UnitMos("n", w=0.42, l=4.0),
    refractory_n=UnitMos("n", w=1.0, l=2.0),
)

# Cells with a netlist, a layout and a LEF
NETLISTS = {**CELLS, ANTIBUMP.name: ANTIBUMP, CLASSB.name: CLASSB, CLASSB_SMALL.name: CLASSB_SMALL, NEURON.name: NEURON}
DRAWN = NETLISTS

# Cells that a user places, whose netlists (and LEFs, where drawn) are committed; the size grid is built
# and judged in build/
PLACED = [*UNITS, *MIRRORS, *PAIRS, CAPARRAY.name, ANTIBUMP.name, CLASSB.name, NEURON.name]
