"""Leaky integrate-and-fire neuron."""

from dataclasses import dataclass

from ..primitives import CapArray, CurrentMirror, LegRow, UnitMos

PORTS = ("VDD", "VSS", "IIN", "IBIAS", "ILEAK", "IREFR", "SPIKE")
PORT_DIRECTIONS = ("inout", "inout", "input", "input", "input", "input", "output")

# Inner nets
NETS = ("sense", "cascode", "membrane", "follower", "trip", "pullup", "refractory", "starve", "output", "limit")

# Instances of the rows, in the order of rows()
ROWS = ("input", "bias", "refractory", "pullup", "long_n", "switch_n", "switch_p")

# Widest finger with a drain on the membrane, whose junction leaks into the 5 pA row at 85 C
MEMBRANE_W_MAX = 2.0


def pair(gate, drain, source="VSS"):
    """Two gates that share a drain, as devices of a chain."""
    return [(source, (gate,), drain), (drain, (gate,), source)]


def chain(name, kind, unit, devices):
    """A leg row of the given unit from devices in row order, each (column, gates, column).

    A device whose first column is not the one where the row stands starts after an off dummy gate, and
    the row starts and ends with one.
    """
    rail = "VSS" if kind == "n" else "VDD"
    items = [("col", rail), ("gate", rail)]
    column = None
    for first, gates, last in devices:
        if column is not None and column != first:
            items.append(("gate", rail))
        if column != first:
            items.append(("col", first))
        items += [("gate", gate) for gate in gates] + [("col", last)]
        column = last
    items += [("gate", rail), ("col", rail)]
    return LegRow(name, kind, unit.w, unit.l, tuple(items))


@dataclass(frozen=True)
class Neuron:
    """The input current is copied onto a MIM membrane, which a leak mirror discharges at ILEAK.

    Both sides of the input mirror have a cascode whose gate is IIN, so the mirror's two devices sit at
    the same drain voltage and the copy holds its ratio from 10 pA to a few nA, where the leak is taken
    off a larger input.

    A follower on the membrane, biased at IBIAS, drives the gate of a pull-down against a small pFET
    current, which sets the threshold at two gate voltages. When the pull-down wins, its output `trip`
    falls and a pFET pulls the follower's output up, so the stage latches. The second inverter then
    raises `refractory`, which resets the membrane and pulls `output` down, and `SPIKE` rises. Only then
    is the follower's output reset and `trip` restored, and `refractory` falls at the IREFR copy until
    the output stage flips and pulls it down on its own feedback. Every step waits for the one before,
    so no step of the simulator can skip a spike.
    """

    name: str
    input: UnitMos
    cascode: UnitMos
    membrane: CapArray
    leak: CurrentMirror
    bias: UnitMos
    bias_p: UnitMos
    switch_n: UnitMos
    switch_p: UnitMos
    long_n: UnitMos
    refractory_n: UnitMos
    follower: int = 2
    pullup: int = 6
    limiter: int = 2
    refractory: int = 6
    threshold_series: int = 2
    stage_series: int = 4
    driver_n: int = 1
    driver_p: int = 2

    def __post_init__(self):
        for role, device, kind in (("input", self.input, "p"), ("cascode", self.cascode, "p"),
                                   ("leak", self.leak.unit, "n"), ("bias", self.bias, "n"),
                                   ("bias_p", self.bias_p, "p"), ("switch_n", self.switch_n, "n"),
                                   ("switch_p", self.switch_p, "p"), ("long_n", self.long_n, "n"),
                                   ("refractory_n", self.refractory_n, "n")):
            if device.kind != kind:
                raise ValueError(f"the {role} must be a {kind}FET, not a {device.kind}FET")
        if self.leak.ratio != 1:
            raise ValueError(f"the leak mirror copies 1:1, not 1:{self.leak.ratio}")
        if self.input.fingers % 2 or self.input.series != 1:
            raise ValueError(f"the input unit needs an even count of single-gate fingers, which share their drains "
                             f"in pairs, not fingers = {self.input.fingers} and series = {self.input.series}")
        for role in ("follower", "pullup", "limiter", "refractory", "threshold_series", "stage_series",
                     "driver_n", "driver_p"):
            value = getattr(self, role)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{role} must be a whole number of at least 1, not {value!r}")
        for role, w in (("leak", self.leak.unit.w), ("long_n", self.long_n.w)):
            if w > MEMBRANE_W_MAX:
                raise ValueError(f"the {role} finger of W = {w} um puts too much nFET drain on the membrane, whose "
                                 f"junction leaks into the 5 pA row at 85 C, so use W = {MEMBRANE_W_MAX:g} um or less")
        for role, unit in (("bias", self.bias), ("bias_p", self.bias_p), ("switch_n", self.switch_n),
                           ("switch_p", self.switch_p), ("long_n", self.long_n), ("refractory_n", self.refractory_n)):
            if unit.fingers != 1 or unit.series != 1:
                raise ValueError(f"the {role} unit is one gate, repeated along its row")
        self.rows()

    def input_row(self):
        """The input mirror's two sides in pairs that share a drain, ABBA, side A from VDD to `sense` under
        the input's cascode and side B from VDD to `cascode` under the membrane's."""
        drains = {"A": "sense", "B": "cascode"}
        devices = []
        for side in (["A", "B", "B", "A"] * self.input.fingers)[:self.input.fingers]:
            devices += [("VDD", ("IIN",), drains[side]), (drains[side], ("IIN",), "VDD")]
        return chain(f"{self.name}_input", "p", UnitMos("p", self.input.w, self.input.l), devices)

    def bias_row(self):
        """The IBIAS diode and its copies into the pull-up bias and the follower, then the follower itself, in
        pairs of gates that share a drain. The follower's sink lies next to it at the row's right end, where
        the pins are, to keep its track short."""
        devices = [*pair("IBIAS", "IBIAS"), *pair("IBIAS", "IBIAS"), *pair("IBIAS", "pullup"), *pair("IBIAS", "pullup")]
        for _ in range(self.follower):
            devices += pair("IBIAS", "follower")
        devices += pair("membrane", "VDD", "follower")
        return chain(f"{self.name}_bias", "n", self.bias, devices)

    def refractory_row(self):
        """The IREFR diode and its copies into the output stage's limit and the refractory node, whose copies
        lie at the row's right end, where the pins are, to keep its track short."""
        devices = []
        for _ in range(self.limiter):
            devices += pair("IREFR", "limit")
        devices.append(("VSS", ("IREFR",), "IREFR"))
        for _ in range(self.refractory):
            devices += pair("IREFR", "refractory", "starve")
        return chain(f"{self.name}_refractory", "n", self.refractory_n, devices)

    def long_row(self):
        """The long nFETs: the membrane's reset on both sides of its column, because a stack of short gates
        leaks several pA there at 85 C, the threshold's pull-down, whose gate the follower drives, and the
        output driver."""
        threshold = ("follower",) * self.threshold_series
        devices = [("VSS", ("refractory",), "membrane"), ("membrane", ("refractory",), "VSS"),
                   ("VSS", threshold, "trip"), ("trip", threshold, "VSS"),
                   ("VSS", ("output",) * self.driver_n, "SPIKE")]
        return chain(f"{self.name}_long_n", "n", self.long_n, devices)

    def pullup_row(self):
        """The pFET diode of the pull-up bias, one gate, and its copies into `trip`, in pairs that share a drain,
        then the output stage's long pull-up and the output driver. The copies carry 2 * pullup times the
        diode's current, so that `trip` falls at a small excess of the pull-down even on a fast ramp."""
        devices = [("pullup", ("pullup",), "VDD")]
        for _ in range(self.pullup):
            devices += [("VDD", ("pullup",), "trip"), ("trip", ("pullup",), "VDD")]
        devices += [("VDD", ("refractory",) * self.stage_series, "output"),
                    ("VDD", ("output",) * self.driver_p, "SPIKE")]
        return chain(f"{self.name}_pullup", "p", self.bias_p, devices)

    def switch_row(self):
        """The nFET switches: the second inverter's pull-down, starved unless `output` is high, the follower's
        reset, and the output stage's pull-down, limited unless the follower's output is high."""
        devices = [
            ("VSS", ("trip",), "starve"), ("starve", ("output",), "refractory"),
            ("follower", ("SPIKE",), "VSS"), ("VSS", ("follower",), "limit"), ("limit", ("refractory",), "output"),
        ]
        return chain(f"{self.name}_switch_n", "n", self.switch_n, devices)

    def switch_p_row(self):
        """The pFET switches: the feedback into the follower's output, cut while SPIKE is high, the second
        inverter's pull-up, and the restore of `trip` once `output` is low and the follower reset."""
        devices = [
            ("follower", ("SPIKE", "trip"), "VDD"), ("VDD", ("trip",), "refractory"),
            ("VDD", ("output", "follower"), "trip"),
        ]
        return chain(f"{self.name}_switch_p", "p", self.switch_p, devices)

    def rows(self):
        return [self.input_row(), self.bias_row(), self.refractory_row(), self.pullup_row(), self.long_row(),
                self.switch_row(), self.switch_p_row()]
