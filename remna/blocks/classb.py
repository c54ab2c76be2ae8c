"""Class-B current mirror with active feedback."""

from dataclasses import dataclass

from ..primitives import CapArray, CurrentMirror, DiffPair, LegRow, UnitMos

PORTS = ("VDD", "VSS", "IIN", "VREF", "IBIAS", "IOUT")
PORT_DIRECTIONS = ("inout", "inout", "input", "input", "input", "output")

# Widest finger whose drain on IOUT keeps its junction leakage inside the 2 pA idle rows at 85 C
OUTPUT_W_MAX = 2.0


@dataclass(frozen=True)
class ClassB:
    """A wide-range amplifier holds IIN at VREF and drives the gates of a sourcing nFET and a sinking pFET.

    The bias row copies IBIAS into the amplifier's tail at 1/`divide`. The amplifier is an nFET pair with
    VREF on side A and IIN on side B, whose pFET diode loads are copied to the gate node, side A
    directly and side B through an nFET mirror. The sinking pFET has its source and n-well on IIN and
    its drain on the output mirror's diode, and the output mirror copies that current 1:1 into IOUT.
    Both top-plate groups of `compensation` sit on the gate node.
    """

    name: str
    bias: UnitMos
    divide: int
    pair: DiffPair
    load: CurrentMirror
    turn: CurrentMirror
    source: UnitMos
    sink: UnitMos
    output: CurrentMirror
    compensation: CapArray

    def __post_init__(self):
        for role, device, kind in (("bias", self.bias, "n"), ("pair", self.pair.unit, "n"),
                                   ("load", self.load.unit, "p"), ("turn", self.turn.unit, "n"),
                                   ("source", self.source, "n"), ("sink", self.sink, "p"),
                                   ("output", self.output.unit, "n")):
            if device.kind != kind:
                raise ValueError(f"the {role} must be a {kind}FET, not a {device.kind}FET")
        if not isinstance(self.divide, int) or isinstance(self.divide, bool) or self.divide < 1:
            raise ValueError(f"divide must be a whole number of at least 1, not {self.divide!r}")
        if self.bias.fingers != 1 or self.bias.series != 1:
            raise ValueError("the bias unit is one finger of one gate, repeated along the bias row")
        for role, mirror in (("load", self.load), ("turn", self.turn), ("output", self.output)):
            if mirror.ratio != 1:
                raise ValueError(f"the {role} mirror copies 1:1, not 1:{mirror.ratio}")
        if self.output.unit.w > OUTPUT_W_MAX:
            raise ValueError(f"the output finger of W = {self.output.unit.w} um puts too much drain on IOUT, whose "
                             f"junction leaks into the 2 pA idle rows at 85 C, so use W = {OUTPUT_W_MAX:g} um or "
                             f"less and take the matching area in length and series gates")

    def bias_row(self):
        """The bias diode on IBIAS, 2 * divide fingers, and its copy into the tail, 2 fingers about the middle,
        with an off dummy at each end."""
        half = [("gate", "IBIAS"), ("col", "IBIAS"), ("gate", "IBIAS"), ("col", "VSS")] * (self.divide // 2)
        odd = [("gate", "IBIAS"), ("col", "IBIAS"), ("gate", "IBIAS"), ("col", "VSS")] if self.divide % 2 else []
        items = [("col", "VSS"), ("gate", "VSS"), ("col", "VSS"), *half,
                 ("gate", "IBIAS"), ("col", "tail"), ("gate", "IBIAS"), ("col", "VSS"),
                 *half, *odd, ("gate", "VSS"), ("col", "VSS")]
        return LegRow(f"{self.name}_bias", "n", self.bias.w, self.bias.l, tuple(items))
