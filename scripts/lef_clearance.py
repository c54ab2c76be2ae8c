"""Clear a LEF abstract's obstructions around its pins."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from remna.kit import LAYERS, PIN_CLEARANCE, PIN_NEAR_CLEARANCE  # noqa: E402

DBU = 0.001

# One grid step between the narrow band and the wide obstruction, so that a router takes each at its own
# width; no wire fits in it
SLIT = 0.005


class LefError(ValueError):
    pass


def box_of(fields, number):
    """A RECT line's box in nm."""
    if len(fields) != 6 or fields[-1] != ";":
        raise LefError(f"line {number}: a RECT needs four numbers and a semicolon")
    try:
        values = [round(float(value) / DBU) for value in fields[1:5]]
    except ValueError:
        raise LefError(f"line {number}: a RECT of {' '.join(fields[1:5])} is no box") from None
    return db.Box(*values)


def read_macro(lines):
    """Pin shapes as (pin, layer, box), the line of each pin's last PORT end, obstruction groups as
    [layer, boxes], and the OBS block's line span."""
    pins, port_ends, groups, span = [], {}, [], None
    pin, layer, start = None, None, None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        word = fields[0]
        if word in ("PIN", "LAYER") and len(fields) < 2:
            raise LefError(f"line {number}: {word} with no name")
        if word == "PIN":
            if pin:
                raise LefError(f"line {number}: PIN {pin} has no END before PIN {fields[1]}")
            if start is not None:
                raise LefError(f"line {number}: OBS has no END before PIN {fields[1]}")
            pin, layer = fields[1], None
        elif word == "OBS":
            if pin:
                raise LefError(f"line {number}: PIN {pin} has no END before OBS")
            if span:
                raise LefError(f"line {number}: a second OBS")
            start, layer = number - 1, None
        elif word == "LAYER" and (pin or start is not None):
            layer = fields[1]
            if start is not None:
                groups.append([layer, []])
        elif word == "RECT" and (pin or start is not None):
            if layer is None:
                raise LefError(f"line {number}: a RECT before any LAYER")
            box = box_of(fields, number)
            if pin:
                pins.append((pin, layer, box))
            else:
                groups[-1][1].append(box)
        elif word == "END" and pin and fields[1:] == [pin]:
            pin = None
        elif word == "END" and pin and len(fields) == 1:
            port_ends[pin] = number - 1
        elif word == "END" and start is not None and len(fields) == 1:
            span, start = (start, number), None
        elif word == "END" and len(fields) == 2 and (pin or start is not None):
            raise LefError(f"line {number}: {f'PIN {pin}' if pin else 'OBS'} has no END before {line.strip()}")
    if pin or start is not None:
        raise LefError(f"{f'PIN {pin}' if pin else 'OBS'} has no END")
    if not pins:
        raise LefError("the macro has no pins")
    return pins, port_ends, groups, span


def drawn_metal(gds):
    """Merged metal of each routing layer of a cell's GDS, in nm."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for layer in PIN_CLEARANCE:
        index = layout.find_layer(*LAYERS[layer])
        found[layer] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return found


def clear(pins, groups, metal):
    """Obstruction groups cut back around every pin on its layer and on each layer above it, and the metal of
    each pin's own net inside the cut as more shapes of the pin, by pin and layer."""
    levels = list(PIN_CLEARANCE)
    for name, layer, _ in pins:
        if layer not in PIN_CLEARANCE:
            raise LefError(f"PIN {name} is on {layer}, which has no clearance in remna.kit")
    merged, order, extra = {}, [], {}
    for layer, boxes in groups:
        if layer not in merged:
            order.append(layer)
            merged[layer] = db.Region()
        merged[layer].insert(boxes)
    slit = round(SLIT / DBU)
    for layer in levels:
        if layer not in merged:
            continue

        # Pins on this layer and below, each reached by a via from above
        below = [box for _, on, box in pins if levels.index(on) <= levels.index(layer)]
        if not below:
            continue
        wide = round(PIN_CLEARANCE[layer] / DBU)
        narrow = round(PIN_NEAR_CLEARANCE[layer] / DBU)
        far = db.Region([box.enlarged(wide, wide) for box in below]).merged()
        near = db.Region([box.enlarged(narrow, narrow) for box in below]).merged()

        # Wide obstruction beyond the clearance, a narrow band inside it, a slit between them
        band = (merged[layer] & far) - near
        outside = merged[layer] - far.sized(slit)

        # Metal of other nets near a pin stays whole, so that its own width holds
        here = db.Region([box for _, on, box in pins if on == layer])
        others = metal[layer] - metal[layer].interacting(here)
        merged[layer] = outside + band + others.interacting(far)

        # Give the metal of a pin's own net inside the cut to the pin
        for name in dict.fromkeys(pin for pin, on, _ in pins if on == layer):
            own = db.Region([box for pin, on, box in pins if pin == name and on == layer])
            pieces = (metal[layer].interacting(own) & near) - here
            if not pieces.is_empty():
                extra.setdefault(name, []).append((layer, pieces.merged()))
    return [(layer, merged[layer].merged()) for layer in order], extra


def rect_lines(region):
    lines = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        if piece.num_points() != 4 or db.Polygon(box) != piece:
            raise LefError(f"an obstruction piece at {box} is not a rectangle")
        corners = (box.left, box.bottom, box.right, box.top)
        lines.append("        RECT " + " ".join(f"{value * DBU:.3f}" for value in corners) + " ;")
    return lines


def rewrite(text, gds):
    """The LEF text with its OBS block cleared around the pins."""
    lines = text.splitlines()
    pins, port_ends, groups, span = read_macro(lines)
    if span is None:
        return text
    obstructions, extra = clear(pins, groups, drawn_metal(gds))
    block = ["  OBS"]
    for layer, region in obstructions:
        if region.is_empty():
            continue
        block.append(f"      LAYER {layer} ;")
        block += rect_lines(region)
    block.append("  END")
    start, end = span
    lines[start:end] = block

    # Add the own-net pieces at the end of each pin's last PORT, from the bottom up
    for name in sorted(extra, key=port_ends.get, reverse=True):
        added = []
        for layer, region in extra[name]:
            added += [f"      LAYER {layer} ;", *rect_lines(region)]
        lines[port_ends[name]:port_ends[name]] = added

    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef", type=Path, help="Magic's LEF, rewritten in place")
    parser.add_argument("gds", type=Path)
    args = parser.parse_args(argv)
    try:
        args.lef.write_text(rewrite(args.lef.read_text(), args.gds))
    except (OSError, LefError) as error:
        sys.exit(f"lef_clearance: {args.lef}: {error}")
    print(f"cleared the obstructions around the pins of {args.lef}")


if __name__ == "__main__":
    main()
