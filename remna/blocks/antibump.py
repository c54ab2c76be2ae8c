"""Antibump squaring cell."""

from dataclasses import dataclass

from ..kit import FINGERS_MAX
from ..primitives import DiffPair, LegRow, UnitMos

PORTS = ("VDD", "VSS", "INP", "INN", "IBIAS", "IOUT")
PORT_DIRECTIONS = ("inout", "inout", "input", "input", "input", "output")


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
            raise ValueError(f"copies = {self.copies} is more than {FINGERS_MAX}, the most whose four leg rows "
                             f"stay within the 128 gates a row that the size grid signs off")

    @property
    def middle(self):
        """One middle device: copies of the outer unit in parallel."""
        return UnitMos("n", self.unit.w, self.unit.l, fingers=self.copies, series=self.unit.series)

    def bias_rows(self):
        """The nFET bias row (a diode on IBIAS and copies into the antibump tail and the pFET diode) and
        the pFET bias row (a diode and its copy into the gain stage's tail), two fingers a device."""
        rows = []
        for kind, unit, rail, gate, drains in (("n", self.bias_n, "VSS", "IBIAS", ("IBIAS", "common", "pgate")),
                                               ("p", self.bias_p, "VDD", "pgate", ("pgate", "tail"))):
            items = [("col", rail), ("gate", rail), ("col", rail)]
            for drain in drains:
                items += [("gate", gate), ("col", drain), ("gate", gate), ("col", rail)]
            items += [("gate", rail), ("col", rail)]
            rows.append(LegRow(f"{self.name}_bias_{kind}", kind, unit.w, unit.l, tuple(items), well="VDD"))
        return rows

    def load_row(self):
        """Both sides' stacked diode loads, mirrored about a shared VSS column, with off dummies at the ends."""
        items = [("col", "VSS"), ("gate", "VSS"),
                 ("col", "outp"), ("gate", "outp"), ("col", "loadp"), ("gate", "loadp"), ("col", "VSS"),
                 ("gate", "loadn"), ("col", "loadn"), ("gate", "outn"), ("col", "outn"),
                 ("gate", "VSS"), ("col", "VSS")]
        return LegRow(f"{self.name}_loads", "n", self.load.w, self.load.l, tuple(items))

    def leg_rows(self, count=4):
        """The antibump's outer and middle legs in rows of whole units.

        Each copy of a middle half is its lower and upper unit with their inner column, placed
        between a common column and a VDD column, turned at every other place. The halves
        follow each other as a, b, b, a, so both halves share one centroid, and the outer legs
        sit at the middle of the row nearest the centre.
        """
        copies = {half: device.fingers for half, _, _, device in self.halves()}
        gates = {half: (lower, upper) for half, lower, upper, _ in self.halves()}
        order = []
        while any(copies.values()):
            for half in ("a", "b", "b", "a"):
                if copies[half]:
                    order.append(half)
                    copies[half] -= 1
        per_row = -(-len(order) // count)
        per_row += per_row % 2
        chunks = [order[start:start + per_row] for start in range(0, len(order), per_row)]
        centre = (len(chunks) - 1) // 2
        rows = []
        for index, chunk in enumerate(chunks):
            items = [("col", "VSS"), ("gate", "VSS"), ("col", "common")]
            for place, half in enumerate(chunk):
                lower, upper = gates[half]
                if index == centre and place == len(chunk) // 2 - len(chunk) // 2 % 2:
                    items += [("gate", "outp"), ("col", "IOUT"), ("gate", "outn"), ("col", "common")]
                turned = place % 2 == 1
                first, last = (upper, lower) if turned else (lower, upper)
                items += [("gate", first), ("col", f"middle_{half}"), ("gate", last),
                          ("col", "common" if turned else "VDD")]
            items += [("gate", "VSS"), ("col", "VSS")]
            rows.append(LegRow(f"{self.name}_legs{index}", "n", self.unit.w, self.unit.l, tuple(items)))
        return rows

    def halves(self):
        """Middle halves as (name, lower gate, upper gate, device), with the gates interchanged."""
        return [("a", "outp", "outn", self.middle), ("b", "outn", "outp", self.middle)]
