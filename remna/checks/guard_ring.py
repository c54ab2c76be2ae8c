"""Guard ring check."""

import argparse
import os
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from ..kit import KIT, LAYERS, check_kit

RING_LAYERS = ("tap", "li1", "met1")
CONTACTS = {"tap": "licon", "li1": "mcon"}
MAX_STRETCH = 1.0   # um of a ring side allowed without a contact
SAMPLES = 64        # cuts across each side when measuring its width


class CheckError(Exception):
    """A file that cannot be checked."""


def load(path):
    """Read a GDS file and return its layout and single top cell."""
    if not path.is_file():
        raise CheckError("file not found")
    with open(path, "rb") as source:
        head = source.read(4)

    # Expect a HEADER record first (record type 0x00, data type 0x02)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise CheckError("not a GDS file (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read the GDS file: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"expected one top cell, found {len(tops)}")
    return layout, tops[0]


def um(layout, box):
    """Format a box in database units as um."""
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def side_widths(polygon):
    """Width of a ring polygon on its bottom, top, left and right sides.

    Each side is cut across at SAMPLES places and the most common depth of
    the polygon from the outer edge is taken, so that wires joining the ring
    and a gap in it do not change the result.
    """
    shape = db.Region(polygon)
    box = polygon.bbox()
    depths = {side: Counter() for side in ("bottom", "top", "left", "right")}
    for index in range(SAMPLES):
        x = box.left + (2 * index + 1) * box.width() // (2 * SAMPLES)
        y = box.bottom + (2 * index + 1) * box.height() // (2 * SAMPLES)
        column = (shape & db.Region(db.Box(x, box.bottom, x + 1, box.top))).merged()
        row = (shape & db.Region(db.Box(box.left, y, box.right, y + 1))).merged()
        for piece in column.each():
            if piece.bbox().bottom == box.bottom:
                depths["bottom"][piece.bbox().height()] += 1
            if piece.bbox().top == box.top:
                depths["top"][piece.bbox().height()] += 1
        for piece in row.each():
            if piece.bbox().left == box.left:
                depths["left"][piece.bbox().width()] += 1
            if piece.bbox().right == box.right:
                depths["right"][piece.bbox().width()] += 1

    # Fall back on the other sides' width for a side that was never hit
    overall = sum(depths.values(), Counter()).most_common(1)[0][0]
    return {side: (count.most_common(1)[0][0] if count else overall) for side, count in depths.items()}


def frame(polygon):
    """Sides of the bounding-box frame of a ring polygon, corners included."""
    box = polygon.bbox()
    width = side_widths(polygon)
    return {
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + width["bottom"]),
        "top": db.Box(box.left, box.top - width["top"], box.right, box.top),
        "left": db.Box(box.left, box.bottom, box.left + width["left"], box.top),
        "right": db.Box(box.right - width["right"], box.bottom, box.right, box.top),
    }


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def encloses(region, device):
    return (db.Region(device) - region).is_empty()


def stretches(cuts, side, name):
    """Pieces of a side without a cut, as boxes."""
    vertical = name in ("left", "right")
    start, stop = (side.bottom, side.top) if vertical else (side.left, side.right)
    spans = sorted((piece.bbox().bottom, piece.bbox().top) if vertical else (piece.bbox().left, piece.bbox().right)
                   for piece in cuts.each())
    empty = []
    reach = start
    for low, high in spans + [(stop, stop)]:
        if low > reach:
            empty.append((reach, low))
        reach = max(reach, high)
    if vertical:
        return [db.Box(side.left, low, side.right, high) for low, high in empty]
    return [db.Box(low, side.bottom, high, side.top) for low, high in empty]


def check_file(path):
    """Findings of one GDS file and a summary of what was checked."""
    layout, top = load(path)
    limit = round(MAX_STRETCH / layout.dbu)

    def shapes(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # Take each gate (poly over diff) and each MIM unit (capm) as a device
    devices = list((shapes("poly") & shapes("diff")).merged().each()) + list(shapes("capm").each())
    if not devices:
        raise CheckError("no devices (poly over diff, or capm) in the layout")

    findings = []
    tap = shapes("tap")
    rings = []
    for name in RING_LAYERS:
        layer = shapes(name)

        # Take polygons around devices as rings, on li1 and met1 only those over tap
        candidates = []
        for polygon in layer.each():
            held = [device for device in devices if device.bbox().inside(polygon.bbox())]
            if held and (name == "tap" or not (db.Region(polygon) & tap).is_empty()):
                candidates.append((polygon, hull(polygon), held))
        if name == "tap":
            rings = [polygon for polygon, _, _ in candidates]

        # Report open rings with the part of their frame left out
        reported = set()
        for polygon, outline, held in candidates:
            lost = [device for device in held if not encloses(outline, device)]
            if not lost:
                continue
            reported.update(id(device) for device in lost)
            sides = db.Region()
            for side in frame(polygon).values():
                sides.insert(side)
            gaps = (sides - layer).merged()
            place = ", ".join(um(layout, piece.bbox()) for piece in gaps.each()) or "none found in its frame"
            findings.append(f"{name}: ring {um(layout, polygon.bbox())} is open around "
                            f"{plural(len(lost), 'device')}, gap at {place}")

        # Report devices with no ring on this layer
        bare = [device for device in devices if id(device) not in reported
                and not any(encloses(outline, device) for _, outline, _ in candidates)]
        if bare:
            place = db.Box()
            for device in bare:
                place += device.bbox()
            findings.append(f"{name}: no ring around {plural(len(bare), 'device')} at {um(layout, place)}")

    # Check contacts all the way round each ring
    for ring in rings:
        sides = frame(ring)
        for base, cut in CONTACTS.items():
            landed = shapes(cut) & shapes(base)
            for side_name, side in sides.items():
                cuts = (landed & db.Region(side)).merged()
                for piece in stretches(cuts, side, side_name):
                    length = max(piece.width(), piece.height())
                    if length > limit:
                        findings.append(
                            f"{base}: {side_name} side of ring {um(layout, ring.bbox())} has "
                            f"{length * layout.dbu:.3f} um without {cut} at {um(layout, piece)}, "
                            f"over the {MAX_STRETCH} um allowed between contacts")

    summary = f"{plural(len(rings), 'ring')}, {plural(len(devices), 'device')} enclosed on tap, li1 and met1"
    return findings, summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m remna.checks.guard_ring",
        description="Check that every device is inside a closed, contacted guard ring on tap, li1 and met1.")
    parser.add_argument("--kit", default=os.environ.get("PDK", KIT), help=f"process kit (default $PDK or {KIT})")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        check_kit(args.kit)
    except ValueError as error:
        print(f"guard_ring: {error}, refused")
        return 2

    failed = False
    for path in args.gds:
        try:
            findings, summary = check_file(path)
        except CheckError as error:
            findings, summary = [f"error: {error}"], None
        except Exception as error:
            findings, summary = [f"error: check crashed: {type(error).__name__}: {error}"], None
        for line in findings:
            print(f"guard_ring: {path}: {line}")
        if findings:
            failed = True
        else:
            print(f"guard_ring: {path}: {summary}")

    print(f"guard_ring: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
