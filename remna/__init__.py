"""REMNA: subthreshold layout primitives on sky130A thick-oxide devices."""

from .primitives import CurrentMirror, GuardRing, UnitMos

__all__ = ["CurrentMirror", "GuardRing", "UnitMos"]
