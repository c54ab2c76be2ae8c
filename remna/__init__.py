"""REMNA: subthreshold layout primitives on sky130A thick-oxide devices."""

from .primitives import CurrentMirror, DiffPair, GuardRing, UnitMos

__all__ = ["CurrentMirror", "DiffPair", "GuardRing", "UnitMos"]
