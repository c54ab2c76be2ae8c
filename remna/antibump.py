"""Antibump squaring cell."""

from dataclasses import dataclass

from .kit import FINGERS_MAX
from .primitives import DiffPair, UnitMos

PORTS = ("VDD", "VSS", "INP", "INN", "IBIAS", "IOUT")


@dataclass(frozen=True)
class Antibump:
    """Delbruck's n-type antibump behind a pFET gain stage with stacked nFET diode loads.

    The outer legs are one `unit` each. Each middle device is `copies` parallel
    units of the same W and L, and the middle current flows through two parallel
    legs of two series devices with interchanged gates. The bias copies `IBIAS`
    once into the antibump tail and once, through a pFET diode, into the gain
    stage's tail.
    """

    name: str
    pair: DiffPair
    load: UnitMos
    unit: UnitMos
    copies: int
    bias_n: UnitMos
    bias_p: UnitMos

    def __post_init__(self):
        for role, device, kind in (("pair", self.pair.unit, "p"), ("load", self.load, "n"), ("unit", self.unit, "n"),
                                   ("bias_n", self.bias_n, "n"), ("bias_p", self.bias_p, "p")):
            if device.kind != kind:
                raise ValueError(f"the {role} must be a {kind}FET, not a {device.kind}FET")
        if self.unit.fingers != 1:
            raise ValueError(f"the outer leg is one unit of one finger, not {self.unit.fingers} fingers, so that "
                             f"every middle device is a whole number of copies of it")
        if not isinstance(self.copies, int) or isinstance(self.copies, bool) or self.copies < 1:
            raise ValueError(f"copies must be a whole number of at least 1, not {self.copies!r}")
        if self.copies > FINGERS_MAX:
            raise ValueError(f"copies = {self.copies} is more than {FINGERS_MAX}, the most fingers that one "
                             f"middle device signs off in one row")

    @property
    def middle(self):
        """One middle device: copies of the outer unit in parallel."""
        return UnitMos("n", self.unit.w, self.unit.l, fingers=self.copies, series=self.unit.series)

    @property
    def strength(self):
        """Strength ratio S of the middle leg to one outer leg."""
        return self.copies

    def halves(self):
        """Middle halves as (name, lower gate, upper gate, device), with the gates interchanged."""
        return [("a", "outp", "outn", self.middle), ("b", "outn", "outp", self.middle)]
