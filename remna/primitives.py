"""Layout primitives and their parameters."""

import math
from dataclasses import dataclass

from .kit import (CAP_MAX, CAP_MIN, CAP_UNITS_MAX, DEVICES, FINGERS_MAX, L_MAX, L_MIN, LATCH_UP_REACH,
                  LEG_ROW_CONTACT, LEG_ROW_TRACK, PAIR_W_MAX, ROW_LEGS_MAX, SERIES_MAX,
                  W_DRAWN, W_MIN, RULES, snap)


def _on_grid(name, value):
    if abs(snap(value) - value) > 1e-9:
        raise ValueError(f"{name} = {value} um is off the {RULES['grid']} um grid")


def _whole(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")


@dataclass(frozen=True)
class UnitMos:
    """One thick-oxide device: fingers in parallel, each of series gates.

    w is the width of one finger and l the length of one series gate, in um.
    """

    kind: str
    w: float
    l: float
    fingers: int = 1
    series: int = 1

    def __post_init__(self):
        if self.kind not in DEVICES:
            raise ValueError(f"kind must be 'n' or 'p', not {self.kind!r}")
        if self.w < W_MIN:
            raise ValueError(f"W = {self.w} um is below the model bins, which start at {W_MIN} um")
        if not L_MIN <= self.l <= L_MAX:
            raise ValueError(f"L = {self.l} um is outside the model bins ({L_MIN} to {L_MAX} um)")
        if self.w > W_DRAWN:
            raise ValueError(f"W = {self.w} um is wider than the {W_DRAWN:g} um a finger that is drawn clean: "
                             f"the middle of a wider finger lies over 15 um from the ring's tap contacts "
                             f"(LU.2, LU.3), so use {W_DRAWN:g} um or less and more fingers")
        _on_grid("W", self.w)
        _on_grid("L", self.l)
        _whole("fingers", self.fingers)
        _whole("series", self.series)
        if self.fingers > FINGERS_MAX:
            raise ValueError(f"fingers = {self.fingers} is more than {FINGERS_MAX}, the most that the size grid "
                             f"signs off in one row, so use {FINGERS_MAX} or fewer wider fingers")
        if self.series > SERIES_MAX:
            raise ValueError(f"series = {self.series} is more than {SERIES_MAX}, the most that the size grid "
                             f"signs off, so use {SERIES_MAX} or fewer longer gates")

    @property
    def model(self):
        return DEVICES[self.kind]

    @property
    def devices(self):
        return self.fingers * self.series

    @property
    def gate_area(self):
        """Gate area of the whole device in um2."""
        return self.w * self.l * self.devices

    @property
    def length(self):
        """Channel length of one finger, series gates included, in um."""
        return self.l * self.series


@dataclass(frozen=True)
class GuardRing:
    """Closed tap ring: p tap on the ground net or n tap in n-well."""

    kind: str
    net: str
    width: float = RULES["ring_tap"]

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError(f"guard ring kind must be 'n' or 'p', not {self.kind!r}")
        if self.width < RULES["licon"] + 2 * RULES["licon_tap"] - 1e-9:
            raise ValueError(f"guard ring width {self.width} um cannot hold a contact")
        _on_grid("ring width", self.width)
        if not self.net:
            raise ValueError("guard ring needs a net name")


@dataclass(frozen=True)
class CurrentMirror:
    """Interdigitated 1:ratio mirror in one row, with a dummy at each end.

    Each device has unit.fingers legs. Legs come in pairs that share a drain,
    and the pairs are placed in ABBA order where the count allows.
    """

    name: str
    unit: UnitMos
    ratio: int = 1
    dummies: bool = True
    cascode: bool = False

    def __post_init__(self):
        _whole("ratio", self.ratio)
        if self.cascode:
            raise ValueError("cascode mirrors are not built yet")
        if self.unit.fingers % 2:
            raise ValueError("fingers must be even, so that each pair of legs shares its drain")
        legs = self.unit.fingers * (1 + self.ratio)
        if legs > ROW_LEGS_MAX:
            most = ROW_LEGS_MAX // (1 + self.ratio) // 2 * 2
            fix = (f"at most {most} fingers at ratio {self.ratio}" if most >= 2
                   else f"a ratio of at most {ROW_LEGS_MAX // 2 - 1}")
            raise ValueError(f"{legs} legs in one row is more than {ROW_LEGS_MAX}, the most that the size grid "
                             f"signs off, so use {fix}")

    @property
    def rail(self):
        return "VSS" if self.unit.kind == "n" else "VDD"

    @property
    def nets(self):
        """Names of the input (diode), output and source nets."""
        return {"in": "IBIAS", "out": "IOUT", "rail": self.rail}

    def pair_order(self):
        """Order of leg pairs along the row, 'A' input and 'B' output."""
        pairs_in = self.unit.fingers // 2
        pairs_out = pairs_in * self.ratio
        if pairs_in == pairs_out and pairs_in % 2 == 0:
            quarter = ["A", "B", "B", "A"]
            return quarter * (pairs_in // 2)
        # Spread the input pairs evenly among the output pairs
        total = pairs_in + pairs_out
        spots = {math.floor((i + 0.5) * total / pairs_in) for i in range(pairs_in)}
        return ["A" if spot in spots else "B" for spot in range(total)]

    def legs(self):
        """Legs in row order as (name, role), role 'in', 'out' or 'dummy'."""
        roles = {"A": "in", "B": "out"}
        count = {"in": 0, "out": 0}
        legs = [("dummy_left", "dummy")] if self.dummies else []
        for pair in self.pair_order():
            role = roles[pair]
            for _ in range(2):
                legs.append((f"{role}{count[role]}", role))
                count[role] += 1
        if self.dummies:
            legs.append(("dummy_right", "dummy"))
        return legs


@dataclass(frozen=True)
class DiffPair:
    """Common-centroid differential pair: rows of units in ABBA order, a dummy at each row end.

    Side A has its gates on INP and its drains on DP, side B on INN and DN, and both
    sources on TAIL. Each side is `units` copies of `unit`, and each copy is unit.fingers
    legs in pairs that share a drain. One row holds ABBA groups; two rows form a
    cross-coupled quad, the second row the complement of the first.
    """

    name: str
    unit: UnitMos
    units: int = 2
    rows: int = 1
    dummies: bool = True

    def __post_init__(self):
        _whole("units", self.units)
        if self.rows not in (1, 2):
            raise ValueError(f"rows must be 1, or 2 for a cross-coupled quad, not {self.rows!r}")
        if self.unit.fingers % 2:
            raise ValueError("fingers must be even, so that each pair of legs shares its drain")
        if self.units % 2:
            raise ValueError(f"{self.units} units per side cannot share one centroid with the other side, "
                             f"so use an even count")
        legs = 2 * self.units * self.unit.fingers // self.rows
        if legs > ROW_LEGS_MAX:
            most = ROW_LEGS_MAX * self.rows // (2 * self.unit.fingers)
            raise ValueError(f"{legs} legs in one row is more than {ROW_LEGS_MAX}, the most that the size grid "
                             f"signs off, so use at most {most} units per side")
        if self.unit.w > PAIR_W_MAX[self.rows]:
            raise ValueError(f"W = {self.unit.w} um is wider than the {PAIR_W_MAX[self.rows]:g} um that a "
                             f"{'quad' if self.rows == 2 else 'row'} of this pair draws clean: a wider finger "
                             f"lies over 15 um from the ring's tap contacts (LU.2, LU.3), so use "
                             f"{PAIR_W_MAX[self.rows]:g} um or less and more units")

    @property
    def body(self):
        return "TAIL" if self.unit.kind == "p" else "VSS"

    @property
    def area(self):
        """Gate area of one side in um2."""
        return self.unit.gate_area * self.units

    def row_orders(self):
        """Order of units along each row, 'A' or 'B', from the bottom row up."""
        per_row = self.units * 2 // self.rows
        quarter = ["A", "B", "B", "A"]
        first = [quarter[index % 4] for index in range(per_row)]
        if self.rows == 1:
            return [first]
        return [first, ["B" if side == "A" else "A" for side in first]]


@dataclass(frozen=True)
class CapArray:
    """MIM units in a common-centroid grid, two groups of equal size, with a ring of dummy units.

    w and l are the sides of one unit in um. Every active column belongs to one
    group, in blocks of four columns that alternate ABBA and BAAB. Turning the
    array by 180 degrees swaps the groups, so both centroids lie at the centre
    and both groups see the same wiring.
    """

    name: str
    w: float
    l: float
    units: int = 4
    groups: int = 2
    dummies: bool = True

    def __post_init__(self):
        for side, value in (("W", self.w), ("L", self.l)):
            if not CAP_MIN <= value <= CAP_MAX:
                fix = f"{CAP_MIN:g} um or more" if value < CAP_MIN else f"{CAP_MAX:g} um or less and more units"
                raise ValueError(f"{side} = {value} um is outside the kit's MIM range ({CAP_MIN:g} to {CAP_MAX:g} um, "
                                 f"Magic's wmin/lmin and wmax/lmax), so use {fix}")
            _on_grid(side, value)
        _whole("units", self.units, least=4)
        if self.units % 4:
            below = self.units // 4 * 4
            fix = " or ".join(str(n) for n in (below, below + 4) if 4 <= n <= CAP_UNITS_MAX)
            raise ValueError(f"units = {self.units} is not a multiple of 4: the columns come in blocks of ABBA "
                             f"and BAAB, so that turning the array by 180 degrees swaps A and B, so use {fix}")
        if self.units > CAP_UNITS_MAX:
            raise ValueError(f"units = {self.units} is more than {CAP_UNITS_MAX}, the most that the size grid "
                             f"signs off, so use {CAP_UNITS_MAX} or fewer larger units")
        _whole("groups", self.groups, least=2)
        if self.groups > 2:
            raise ValueError(f"groups = {self.groups} is more than 2, the most whose top plates are joined on met4 "
                             f"alone by wiring of equal length, so use 2 groups")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies must be True or False, not {self.dummies!r}")

    @property
    def ports(self):
        """Top-plate ports in group order."""
        return [chr(ord("A") + group) for group in range(self.groups)]

    @property
    def group_area(self):
        """Drawn MIM area of one group in um2."""
        return self.w * self.l * self.units

    def shape(self):
        """Active columns and rows, the pair closest to square on the drawn pitch.

        Columns come in an even number of blocks of four, so units = 2 * blocks * rows.
        """
        quarter = self.units // 4
        pitch_x, pitch_y = self.w + RULES["capm_space"], self.l + RULES["capm_space"]
        options = [(2 * half, quarter // half) for half in range(1, quarter + 1) if quarter % half == 0]
        blocks, rows = min(options, key=lambda o: (abs(math.log(4 * o[0] * pitch_x / (o[1] * pitch_y))), o[0]))
        return 4 * blocks, rows

    def column_groups(self):
        """Group index of each active column, left to right, in blocks of ABBA and BAAB."""
        columns, _ = self.shape()
        blocks = [(0, 1, 1, 0), (1, 0, 0, 1)]
        return [blocks[column // 4 % 2][column % 4] for column in range(columns)]

    def placement(self):
        """Every unit as (name, group, column, row) on the whole grid, group None for a dummy.

        Column and row count from the lower left unit, dummies included.
        """
        columns, rows = self.shape()
        ring = 1 if self.dummies else 0
        groups = self.column_groups()
        count = [0] * self.groups
        dummies = 0
        found = []
        for column in range(columns + 2 * ring):
            for row in range(rows + 2 * ring):
                inside = ring <= column < columns + ring and ring <= row < rows + ring
                if inside:
                    group = groups[column - ring]
                    found.append((f"{self.ports[group].lower()}{count[group]}", group, column, row))
                    count[group] += 1
                else:
                    found.append((f"dummy{dummies}", None, column, row))
                    dummies += 1
        return found


@dataclass(frozen=True)
class LegRow:
    """Gates of one size on one diffusion, each gate and column on its own net, in x order.

    items alternate between contacted columns ("col", net) and gates ("gate", net), and
    start and end with a column. Gates next to each other are in series and share an
    uncontacted diffusion. An nFET row sits in a p ring on VSS. A pFET row's n-well sits
    in an n ring on `well`, inside a p ring on VSS.

    Each gate net gets a met2 track above the row and each column net one below it. Every
    track moves the ring further from the diffusion, so the widest W falls with the count
    of nets (LU.2, LU.3).
    """

    name: str
    kind: str
    w: float
    l: float
    items: tuple
    well: str = "VDD"

    def __post_init__(self):
        UnitMos(self.kind, self.w, self.l)
        items = tuple(self.items)
        for item in items:
            if not isinstance(item, tuple) or len(item) != 2 or item[0] not in ("col", "gate") \
                    or not isinstance(item[1], str) or not item[1]:
                raise ValueError(f"an item must be ('col', net) or ('gate', net), not {item!r}")
        if not items or items[0][0] != "col" or items[-1][0] != "col":
            raise ValueError("a row must start and end with a contacted column")
        if not isinstance(self.well, str) or not self.well:
            raise ValueError(f"the well needs a net name, not {self.well!r}")
        for left, right in zip(items, items[1:]):
            if left[0] == right[0] == "col":
                raise ValueError(f"two columns meet with no gate between them ({left[1]}, {right[1]})")
        gates = sum(1 for item in items if item[0] == "gate")
        if not gates:
            raise ValueError("a row needs at least one gate")
        if gates > ROW_LEGS_MAX:
            raise ValueError(f"{gates} gates in one row is more than {ROW_LEGS_MAX}, the most that the size grid "
                             f"signs off, so split the row")
        pairs = enumerate(zip(items, items[1:]))
        inner = {f"n{index}" for index, (left, right) in pairs if left[0] == right[0] == "gate"}
        taken = sorted(inner & set(self.nets()))
        if taken:
            raise ValueError(f"net {taken[0]} has the name of an inner node between series gates, so rename it")
        widest = self.widest()
        if self.w > widest:
            below, above = len(self.column_nets()), len(self.gate_nets())
            fix = f"W = {widest:g} um or less" if widest >= W_MIN else "fewer nets"
            raise ValueError(f"W = {self.w} um with {below} column tracks below the row and {above} gate tracks "
                             f"above it puts part of the diffusion over {LATCH_UP_REACH:g} um from the ring's tap "
                             f"contacts (LU.2, LU.3), so use {fix}")

    @property
    def body(self):
        return "VSS" if self.kind == "n" else self.well

    def devices(self):
        """Devices as (name, drain, gate, source), series gates joined by inner nodes named after their row place."""
        found = []
        column, chain = None, []
        for index, item in enumerate(self.items):
            if item[0] == "gate":
                chain.append((index, item[1]))
                continue
            if chain:
                nodes = [column] + [f"n{place}" for place, _ in chain[:-1]] + [item[1]]
                for step, (place, gate) in enumerate(chain):
                    found.append((f"g{place}", nodes[step + 1], gate, nodes[step]))
            column, chain = item[1], []
        return found

    def nets(self):
        """Nets of the row's columns and gates in order of first use, then its body and VSS."""
        found = []
        for _, net in self.items:
            if net not in found:
                found.append(net)
        for net in (self.body, "VSS"):
            if net not in found:
                found.append(net)
        return found

    def gate_nets(self):
        """Gate nets in order of first use, one met2 track each above the row."""
        return list(dict.fromkeys(net for kind, net in self.items if kind == "gate"))

    def column_nets(self):
        """Column nets in order of first use, one met2 track each below the row."""
        return list(dict.fromkeys(net for kind, net in self.items if kind == "col"))

    def joined_nets(self):
        """Nets on a gate and a column, whose tracks above and below are joined on met3."""
        columns = self.column_nets()
        return [net for net in self.gate_nets() if net in columns]

    def stack(self, nets):
        """Offsets in um of one side's tracks from the first, joined nets first.

        Tracks sit at m2.2 from each other, and 0.01 um further beside a joined net's track,
        whose via2 pad is 0.28 um high.
        """
        joined = self.joined_nets()
        order = [net for net in nets if net in joined] + [net for net in nets if net not in joined]
        pitch = LEG_ROW_TRACK + RULES["met2_space"]
        wider = (RULES["via2"] + 2 * RULES["met2_via2"] - LEG_ROW_TRACK) / 2
        offsets, offset = {}, 0.0
        for index, net in enumerate(order):
            if index:
                offset += pitch + (wider if joined and (net in joined or order[index - 1] in joined) else 0.0)
            offsets[net] = snap(offset)
        return offsets

    def levels(self):
        """Heights in um over a diffusion from 0 to w: the gate contacts, each net's track centre
        above and below, and the inner edges of the ring below and above the row.
        """
        pad = RULES["via"] / 2 + RULES["met_via"]
        contact = snap(self.w + LEG_ROW_CONTACT)
        above = {net: snap(contact + offset) for net, offset in self.stack(self.gate_nets()).items()}
        below = {net: snap(-LEG_ROW_TRACK / 2 - offset) for net, offset in self.stack(self.column_nets()).items()}

        # Ring clear of the lowest and highest via pads (m1.2) and of the gate contacts' li1 (li.3)
        bottom = min(-RULES["diff_tap"], min(below.values()) - pad - RULES["met1_space"])
        top = max(self.w + RULES["diff_tap"], max(above.values()) + pad + RULES["met1_space"],
                  contact + RULES["licon"] / 2 + RULES["li_licon"] + RULES["li_space"])
        return {"contact": contact, "above": above, "below": below, "ring": (snap(bottom), snap(top))}

    def ring_reach(self):
        """Distances in um from the diffusion's lower and upper edge to the ring's contacts below and above."""
        bottom, top = self.levels()["ring"]
        half = RULES["ring_tap"] / 2
        return snap(-bottom + half), snap(top - self.w + half)

    def widest(self):
        """Greatest W, within W_DRAWN, whose diffusion lies within LATCH_UP_REACH of the ring's contacts."""
        cover = sum(max(0.0, LATCH_UP_REACH - reach) for reach in self.ring_reach())
        return min(W_DRAWN, snap(math.floor(cover / RULES["grid"] + 1e-9) * RULES["grid"]))
