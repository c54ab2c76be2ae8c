"""Antibump schematic and layout pictures."""

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import schemdraw  # noqa: E402
import schemdraw.elements as elm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = "netlist/antibump.spice"
OUTPUT = "doc/figures"
TOP = "antibump"
GENERATOR = "scripts/cell_pictures.py"
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p"}
PORTS = ("VDD", "VSS", "INP", "INN", "IBIAS", "IOUT")
CLASSB_PORTS = ("VDD", "VSS", "IIN", "VREF", "IBIAS", "IOUT")
NEURON_PORTS = ("VDD", "VSS", "IIN", "IBIAS", "ILEAK", "IREFR", "SPIKE")

# Each drawn device by type, the nets of its two diffusions, its gate and its body
ROLES = {
    "bias_diode": ("n", {"ibias", "vss"}, "ibias", "vss"),
    "bias_common": ("n", {"common", "vss"}, "ibias", "vss"),
    "bias_pgate": ("n", {"pgate", "vss"}, "ibias", "vss"),
    "pgate_diode": ("p", {"pgate", "vdd"}, "pgate", "vdd"),
    "pgate_tail": ("p", {"tail", "vdd"}, "pgate", "vdd"),
    "pair_inp": ("p", {"outp", "tail"}, "inp", "tail"),
    "pair_inn": ("p", {"outn", "tail"}, "inn", "tail"),
    "load_p_upper": ("n", {"outp", "loadp"}, "outp", "vss"),
    "load_p_lower": ("n", {"loadp", "vss"}, "loadp", "vss"),
    "load_n_upper": ("n", {"outn", "loadn"}, "outn", "vss"),
    "load_n_lower": ("n", {"loadn", "vss"}, "loadn", "vss"),
    "outer_p": ("n", {"common", "iout"}, "outp", "vss"),
    "outer_n": ("n", {"common", "iout"}, "outn", "vss"),
    "middle_a_lower": ("n", {"common", "middle_a"}, "outp", "vss"),
    "middle_a_upper": ("n", {"middle_a", "vdd"}, "outn", "vss"),
    "middle_b_lower": ("n", {"common", "middle_b"}, "outn", "vss"),
    "middle_b_upper": ("n", {"middle_b", "vdd"}, "outp", "vss"),
}


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    copies: int


@dataclass(frozen=True)
class Group:
    copies: int
    width: float
    length: float

    @property
    def label(self):
        return f"{self.copies} x {self.width:g}/{self.length:g}"


@dataclass
class Subcircuit:
    ports: list
    cards: list


def relative(path):
    """The path as the repository names it, or as given when it lies outside."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_cards(text, name):
    """Join continuation lines and drop comments, keeping each card's first line number."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"{name}:{number}: continuation line with no card before it")
            cards[-1][1].extend(line[1:].split())
        else:
            cards.append((number, line.split()))
    return cards


def parameter(text, name, where):
    try:
        return float(text.strip("'\""))
    except ValueError:
        raise ValueError(f"{where}: parameter {name}={text} is not a plain number") from None


def parse_netlist(path):
    """Read the subcircuits of a SPICE netlist, each with its ports and its instance and device cards."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"netlist {path} does not exist")
    subcircuits = {}
    current = None
    for number, tokens in read_cards(path.read_text(), path.name):
        where = f"{path.name}:{number}"
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise ValueError(f"{where}: .SUBCKT inside a subcircuit or without a name")
            current = Subcircuit([net.lower() for net in tokens[2:]], [])
            subcircuits[tokens[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ENDS without a .SUBCKT")
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise ValueError(f"{where}: card {tokens[0]} outside a subcircuit cannot be drawn")
        elif keyword.startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            if not positional:
                raise ValueError(f"{where}: instance {tokens[0]} names no subcircuit or model")
            values = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            values = {key.lower(): value for key, value in values.items()}
            current.cards.append((where, tokens[0].lower(), [net.lower() for net in positional[:-1]],
                                  positional[-1].lower(), values))
        else:
            raise ValueError(f"{where}: element {tokens[0]} is not a subcircuit instance and cannot be drawn")
    if current is not None:
        raise ValueError(f"{path.name}: subcircuit without .ENDS at the end of the file")
    return subcircuits


def flatten(subcircuits, name=TOP, nets=None, prefix=""):
    """The devices of a subcircuit, on the nets of the top subcircuit."""
    if name not in subcircuits:
        raise ValueError(f"subcircuit {name} is not in the netlist")
    subcircuit = subcircuits[name]
    nets = nets or {port: port for port in subcircuit.ports}
    devices = []
    for where, instance, connections, target, values in subcircuit.cards:
        path = prefix + instance
        local = [nets.get(net, f"{prefix}{net}") for net in connections]
        if target in subcircuits:
            ports = subcircuits[target].ports
            if len(ports) != len(local):
                raise ValueError(f"{where}: {path} connects {len(local)} nets to {target}, which has {len(ports)} ports")
            devices += flatten(subcircuits, target, dict(zip(ports, local)), path + ".")
            continue
        if target not in MODELS:
            raise ValueError(f"{where}: {path} is a {target}, which is neither a subcircuit of the netlist "
                             f"nor a device the drawing knows")
        if len(local) != 4:
            raise ValueError(f"{where}: {path} has {len(local)} terminals, not drain, gate, source and body")
        missing = {"w", "l"} - set(values)
        if missing:
            raise ValueError(f"{where}: {path} gives no {' or '.join(sorted(missing))}")
        if parameter(values.get("nf", "1"), "nf", where) != 1:
            raise ValueError(f"{where}: {path} has nf={values['nf']}, and the drawing counts single-finger devices")
        copies = parameter(values.get("m", "1"), "m", where) * parameter(values.get("mult", "1"), "mult", where)
        if copies != int(copies) or copies < 1:
            raise ValueError(f"{where}: {path} has a multiplier of {copies:g}, not a whole count")
        devices.append(Device(path, MODELS[target], *local, parameter(values["w"], "w", where),
                              parameter(values["l"], "l", where), int(copies)))
    return devices


def is_dummy(device):
    """A device with its gate on its own body never conducts."""
    return device.gate == device.body


def role(device):
    for name, (kind, diffusions, gate, body) in ROLES.items():
        if (device.kind, {device.drain, device.source}, device.gate, device.body) == (kind, diffusions, gate, body):
            return name
    raise ValueError(f"{device.path} ({device.kind}FET, drain {device.drain}, gate {device.gate}, "
                     f"source {device.source}, body {device.body}) fits no device of the drawing")


def count_devices(netlist):
    """Each drawn device's copies and size, and the number of dummies."""
    devices = flatten(parse_netlist(netlist))
    found = {}
    dummies = 0
    for device in devices:
        if is_dummy(device):
            dummies += device.copies
            continue
        found.setdefault(role(device), []).append(device)

    groups = {}
    for name in ROLES:
        if name not in found:
            raise ValueError(f"the netlist holds no {name.replace('_', ' ')} device, which the drawing shows")
        sizes = {(device.width, device.length) for device in found[name]}
        if len(sizes) > 1:
            raise ValueError(f"the {name.replace('_', ' ')} devices differ in size ({sorted(sizes)}), "
                             f"and the drawing labels one size")
        width, length = sizes.pop()
        groups[name] = Group(sum(device.copies for device in found[name]), width, length)
    return groups, dummies


class Sheet:
    """A schemdraw drawing on matplotlib axes, with helpers for the usual pieces."""

    def __init__(self, axes, fontsize):
        self.axes = axes
        self.fontsize = fontsize
        self.drawing = schemdraw.Drawing(canvas=axes, show=False)
        self.drawing.config(fontsize=fontsize, lw=1.4)

    def add(self, element):
        self.drawing.add(element)
        return element

    def fet(self, kind, x, top, gate, label=None, body_tie=False):
        """A FET with its upper terminal at (x, top) and its gate to the left or right."""
        cls = elm.NFet if kind == "n" else elm.PFet
        element = cls(bulk=body_tie)
        if gate == "left":
            element = element.reverse()
        element = self.add(element.theta(0).at((x, top)).anchor("drain" if kind == "n" else "source"))
        if body_tie:
            self.wire((x, top - 0.75), (x, top))
        if label:
            side = 0.25 if gate == "left" else -0.25
            self.text(x + side, top - 0.75, label, "left" if gate == "left" else "right", size=self.fontsize - 1)
        return element

    def wire(self, *points, dots=()):
        for start, end in zip(points, points[1:]):
            self.add(elm.Line().at(start).to(end))
        for point in dots:
            self.add(elm.Dot(radius=0.07).at(point))

    def text(self, x, y, text, align="center", size=None, weight="normal", style="normal", colour="black"):
        self.axes.text(x, y, text, ha=align, va="center", fontsize=size or self.fontsize, fontweight=weight,
                       fontstyle=style, color=colour, zorder=5)

    def net(self, x, y, name, align="left"):
        self.text(x, y, name, align, size=self.fontsize - 1, style="italic", colour="#404040")

    def port(self, x, y, name, align="center"):
        self.text(x, y, name, align, weight="bold")

    def supply(self, point, name):
        if name == "VDD":
            self.add(elm.Vdd().theta(0).at(point).label("VDD", fontsize=self.fontsize - 2))
        else:
            self.add(elm.Vss().theta(0).at(point).label("VSS", loc="bottom", fontsize=self.fontsize - 2))


def draw_bias(sheet, groups):
    """Bias diodes and the copy into the pFET diode"""
    diode = sheet.fet("n", 1.5, 4.5, "right", groups["bias_diode"].label)
    sheet.supply(diode.source, "VSS")
    sheet.wire(diode.drain, (1.5, 6.5))
    sheet.add(elm.Line(arrow="->").at((1.5, 7.6)).to((1.5, 6.6)))
    sheet.port(1.5, 7.9, "IBIAS")
    sheet.wire((1.5, 5.05), (3.1, 5.05), (3.1, 3.75), dots=[(1.5, 5.05), (3.1, 3.75)])
    sink = sheet.fet("n", 4.7, 4.5, "left", groups["bias_pgate"].label)
    sheet.wire(diode.gate, sink.gate)
    sheet.supply(sink.source, "VSS")

    mirror = sheet.fet("p", 4.7, 13.0, "right", groups["pgate_diode"].label)
    sheet.supply(mirror.source, "VDD")
    sheet.wire(mirror.drain, sink.drain)
    sheet.wire((4.7, 10.95), (6.3, 10.95), (6.3, 12.25), dots=[(4.7, 10.95), (6.3, 12.25)])
    sheet.net(4.9, 8.0, "pgate")
    return mirror


def draw_gain_stage(sheet, groups, mirror):
    """Tail source, input pair and stacked diode loads"""
    left, right, middle = 10.0, 15.0, 12.5
    tail = sheet.fet("p", middle, 13.0, "left", groups["pgate_tail"].label)
    sheet.supply(tail.source, "VDD")
    sheet.wire(mirror.gate, tail.gate)
    sheet.wire(tail.drain, (middle, 11.0), dots=[(middle, 11.0)])
    sheet.wire((left, 11.0), (right, 11.0))
    sheet.net(middle + 0.15, 11.25, "tail")

    for x, gate, inward, side in ((left, "left", "right", "p"), (right, "right", "left", "n")):
        outward = -1 if gate == "left" else 1
        device = sheet.fet("p", x, 11.0, gate, groups[f"pair_in{side}"].label, body_tie=True)
        sheet.port(device.gate[0] + outward * 0.25, device.gate[1], f"IN{side.upper()}",
                   "right" if gate == "left" else "left")

        # Diode-connected loads, two a side
        upper_top, lower_top = 8.8, 6.6
        sheet.wire(device.drain, (x, upper_top), dots=[(x, upper_top)])
        sheet.net(x - outward * 0.15, upper_top + 0.3, f"out{side}", "left" if gate == "left" else "right")
        for top, name, level in ((upper_top, "upper", f"out{side}"), (lower_top, "lower", f"load{side}")):
            load = sheet.fet("n", x, top, gate, groups[f"load_{side}_{name}"].label)
            tie = x + outward * 1.7
            sheet.wire(load.gate, (tie, load.gate[1]), (tie, top), (x, top))
            if name == "lower":
                sheet.wire((x, upper_top - 1.5), (x, lower_top), dots=[(x, lower_top)])
                sheet.net(x - outward * 0.15, lower_top + 0.3, level, "left" if gate == "left" else "right")
                sheet.supply(load.source, "VSS")
    sheet.text(middle, 9.9, "n-well on tail", size=sheet.fontsize - 2, style="italic", colour="#404040")


def draw_antibump(sheet, groups):
    """Tail sink, outer legs into IOUT and the two-half middle leg"""
    common, iout = 4.5, 9.6
    outer_left, half_a, half_b, outer_right = 19.0, 23.8, 28.2, 33.0
    sink_x = 26.0
    sink = sheet.fet("n", sink_x, common, "left", groups["bias_common"].label)
    sheet.supply(sink.source, "VSS")
    sheet.text(sink.gate[0] - 0.25, sink.gate[1], "IBIAS", "right", size=sheet.fontsize - 1, style="italic",
               colour="#404040")
    sheet.wire((outer_left, common), (outer_right, common), dots=[(sink_x, common)])
    sheet.net(sink_x + 0.15, common + 0.3, "common")

    # Outer legs
    for x, gate, net, name in ((outer_left, "left", "outp", "outer_p"), (outer_right, "right", "outn", "outer_n")):
        device = sheet.fet("n", x, common + 1.5, gate, groups[name].label)
        sheet.net(device.gate[0] + (-0.2 if gate == "left" else 0.2), device.gate[1], net,
                  "right" if gate == "left" else "left")
        sheet.wire(device.drain, (x, iout))
    sheet.wire((outer_left, iout), (outer_right, iout))
    sheet.wire(((outer_left + outer_right) / 2, iout), ((outer_left + outer_right) / 2, iout + 0.6),
               dots=[((outer_left + outer_right) / 2, iout)])
    sheet.port((outer_left + outer_right) / 2, iout + 0.9, "IOUT")

    # Middle leg halves
    for x, gate, lower_gate, upper_gate, half in ((half_a, "left", "outp", "outn", "a"),
                                                  (half_b, "right", "outn", "outp", "b")):
        offset = -0.2 if gate == "left" else 0.2
        align = "right" if gate == "left" else "left"
        lower = sheet.fet("n", x, common + 1.5, gate, groups[f"middle_{half}_lower"].label)
        sheet.net(lower.gate[0] + offset, lower.gate[1], lower_gate, align)
        sheet.wire(lower.source, (x, common), dots=[(x, common)])
        upper = sheet.fet("n", x, common + 3.5, gate, groups[f"middle_{half}_upper"].label)
        sheet.net(upper.gate[0] + offset, upper.gate[1], upper_gate, align)
        sheet.wire(lower.drain, upper.source)
        sheet.net(x - offset * 0.75, common + 1.75, f"middle_{half}", "left" if gate == "left" else "right")
        sheet.supply(upper.drain, "VDD")


def save(figure, output, description):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100, metadata={"Description": description})
    plt.close(figure)
    print(f"cell_pictures: wrote {output} ({output.stat().st_size // 1024} KB)")


def draw_schematic(netlist, output):
    """Draw the cell's circuit from the netlist's devices."""
    print(f"cell_pictures: reading {netlist}")
    groups, dummies = count_devices(netlist)
    print(f"cell_pictures: {len(groups)} drawn devices, {dummies} dummies")

    figure = plt.figure(figsize=(12, 5.6))
    axes = figure.add_axes((0.01, 0.1, 0.98, 0.88))
    sheet = Sheet(axes, fontsize=10)
    mirror = draw_bias(sheet, groups)
    draw_gain_stage(sheet, groups, mirror)
    draw_antibump(sheet, groups)
    sheet.drawing.draw(show=False)
    for x, name in ((3.1, "Bias"), (12.5, "Gain stage"), (26.0, "Antibump")):
        sheet.text(x, 14.6, name, size=12, weight="bold")
    axes.set_xlim(-0.5, 35.5)
    axes.set_ylim(1.6, 15.0)
    axes.set_aspect("equal")
    axes.axis("off")

    source = relative(netlist)
    description = f"Generated by {GENERATOR} from {source}"
    figure.text(0.5, 0.075, f"W/L in um, n x W/L is n parallel copies. nFET bodies on VSS, bias pFET bodies "
                f"on VDD. The netlist also holds {dummies} dummy devices (gate on body), not drawn.",
                ha="center", fontsize=9)
    figure.text(0.5, 0.03, description, ha="center", fontsize=8, color="#505050")
    save(figure, output, description)


def draw_layout(gds, output, width=1200, top_name=TOP, ports=PORTS, inside=False):
    """Render the GDS top cell with the kit's layer properties.

    Blocks are named at the left of the cell, or on the blocks themselves where they stand side by side.
    """
    import klayout.db
    import klayout.lay

    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"layout {gds} does not exist, make layouts builds it")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise ValueError(f"layer properties {properties} do not exist")
    print(f"cell_pictures: reading {gds}")

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    if top.name != top_name:
        raise ValueError(f"layout {gds} has top cell {top.name}, not {top_name}")
    box = top.dbbox()

    # Show wells, diffusion, poly, li1 and met1 to met3 with their vias
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Frame the cell with room for block names at the left and ports at the right
    left, right, margin = 30.0, 16.0, 3.0
    frame = klayout.db.DBox(box.left - left, box.bottom - margin, box.right + right, box.top + margin)
    height = round(width * frame.height() / frame.width())
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "raw.png"
        view.save_image_with_options(str(raw), width, height, 0, 2, 0, frame, False)
        pixels = matplotlib.image.imread(raw)

    footer = 56
    figure = plt.figure(figsize=(width / 100, (height + footer) / 100))
    axes = figure.add_axes((0, footer / (height + footer), 1, height / (height + footer)))
    axes.imshow(pixels, extent=(frame.left, frame.right, frame.bottom, frame.top), interpolation="none")
    axes.set_xlim(frame.left, frame.right)
    axes.set_ylim(frame.bottom, frame.top)
    axes.axis("off")

    # Name the blocks and the ports
    for instance in top.each_inst():
        block = instance.dbbox()
        name = instance.cell.name.removeprefix(f"{top_name}_")
        if inside:
            axes.text(block.center().x, block.center().y, name, ha="center", va="center", fontsize=8,
                      bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.0})
        else:
            axes.text(box.left - 1.5, block.center().y, name, ha="right", va="center", fontsize=9)
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in ports:
                found[shape.text_string] = shape.text_dpos
    labels = set(found)

    # Spread the port names over the cell's height where their lines lie close together
    order = sorted(found, key=lambda name: found[name].y)
    places = {name: found[name].y for name in order}
    if inside and order:
        step = box.height() / len(order)
        places = {name: box.bottom + step * (place + 0.5) for place, name in enumerate(order)}
    bend = 1.0 if inside else 0.0
    for name in order:
        point = found[name]
        axes.plot([point.x, box.right + 1.0, box.right + 1.0 + bend], [point.y, point.y, places[name]],
                  color="black", lw=0.8)
        axes.plot([point.x], [point.y], "o", color="black", ms=3)
        axes.text(box.right + 1.5 + bend, places[name], name, ha="left", va="center", fontsize=9, fontweight="bold")
    print(f"cell_pictures: port labels {', '.join(sorted(labels)) or 'none'}")
    if labels != set(ports):
        raise ValueError(f"layout {gds} labels no port {', '.join(sorted(set(ports) - labels))} in its top cell")

    # Scale bar under the cell
    bar = 20.0
    axes.plot([box.left, box.left + bar], [box.bottom - 2.0] * 2, color="black", lw=2.5)
    axes.text(box.left + bar + 1.5, box.bottom - 2.0, f"{bar:g} um", va="center", fontsize=8)

    print(f"cell_pictures: top cell {top_name} is {box.width():.2f} um x {box.height():.2f} um")
    source = relative(gds)
    description = f"Generated by {GENERATOR} from {source}"
    figure.text(0.5, 0.68 * footer / (height + footer),
                f"Top cell {top_name}, {box.width():.2f} um x {box.height():.2f} um, all levels of hierarchy. Shown: "
                f"nwell, diff, tap, poly, li1, met1 to met3, via and via2. Implants, hvi and contacts hidden.",
                ha="center", va="center", fontsize=9)
    figure.text(0.5, 0.28 * footer / (height + footer), description, ha="center", va="center", fontsize=8,
                color="#505050")
    save(figure, output, description)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the antibump schematic from its netlist and render its "
                                                 "layout, or render the class-B mirror's or the neuron's layout.")
    parser.add_argument("--cell", choices=["antibump", "classb", "neuron"], default="antibump")
    parser.add_argument("--netlist", default=str(ROOT / NETLIST))
    parser.add_argument("--gds", help="the layout (default build/gds/CELL.gds)")
    parser.add_argument("--output", default=str(ROOT / OUTPUT), help="folder for the PNG files")
    options = parser.parse_args(argv)

    output = Path(options.output)
    gds = options.gds or str(ROOT / f"build/gds/{options.cell}.gds")
    try:
        if options.cell == "classb":
            draw_layout(gds, output / "classb_layout.png", top_name="classb", ports=CLASSB_PORTS, inside=True)
            return 0
        if options.cell == "neuron":
            draw_layout(gds, output / "neuron_layout.png", top_name="neuron", ports=NEURON_PORTS, inside=True)
            return 0
        draw_schematic(options.netlist, output / "antibump_schematic.png")
        draw_layout(gds, output / "antibump_layout.png")
    except ValueError as error:
        print(f"cell_pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
