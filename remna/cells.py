"""Test instances of the primitives."""

from .primitives import CurrentMirror, UnitMos

# One device of each kind, each inside its guard ring
UNITS = {
    "unit_n": UnitMos("n", w=4.0, l=8.0, fingers=2, series=2),
    "unit_p": UnitMos("p", w=4.0, l=8.0, fingers=2, series=2),
}

# Sized at -40 C for 0.8 of the 2% copy-error sigma (doc/primitives.rst)
MIRROR_N = CurrentMirror("mirror_n", UnitMos("n", w=5.0, l=8.0, fingers=4, series=2))
MIRROR_P = CurrentMirror("mirror_p", UnitMos("p", w=6.5, l=8.0, fingers=4, series=4))
MIRRORS = {cell.name: cell for cell in (MIRROR_N, MIRROR_P)}

CELLS = {**UNITS, **MIRRORS}
