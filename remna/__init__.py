"""REMNA: subthreshold layout primitives on sky130A thick-oxide devices."""

from .primitives import CapArray, CurrentMirror, DiffPair, GuardRing, LegRow, UnitMos

__all__ = ["CapArray", "CurrentMirror", "DiffPair", "GuardRing", "LegRow", "UnitMos"]
