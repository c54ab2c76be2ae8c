"""Cell symbols and their testbenches."""

import importlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest
from test_netlist import statements as spice_statements

ROOT = Path(__file__).resolve().parents[1]
INSTANCE = "xdut"
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


@dataclass(frozen=True)
class Cell:
    name: str
    symbol: Path
    bench: Path | None
    deck: Path | None
    netlist: Path
    directions: dict

    def inputs(self):
        return [name for name, direction in self.directions.items() if direction == "in"]

    def output(self):
        return next(name for name, direction in self.directions.items() if direction == "out")

    @property
    def schematic(self):
        """The testbench, or for a cell without one the schematic that placement() draws."""
        return self.bench or Path("placement") / f"{self.name}_placement.sch"


CELLS = [
    Cell(
        name="antibump",
        symbol=Path("symbols/antibump.sym"),
        bench=Path("benches/antibump_transfer.sch"),
        deck=Path("benches/antibump_transfer.sp"),
        netlist=Path("netlist/antibump.spice"),
        directions={"VDD": "inout", "VSS": "inout", "INP": "in", "INN": "in", "IBIAS": "in", "IOUT": "out"},
    ),
    Cell(
        name="classb",
        symbol=Path("symbols/classb.sym"),
        bench=Path("benches/classb_static.sch"),
        deck=Path("benches/classb_static.sp"),
        netlist=Path("netlist/classb.spice"),
        directions={"VDD": "inout", "VSS": "inout", "IIN": "in", "VREF": "in", "IBIAS": "in", "IOUT": "out"},
    ),
    Cell(
        name="neuron",
        symbol=Path("symbols/neuron.sym"),
        bench=None,
        deck=None,
        netlist=Path("netlist/neuron.spice"),
        directions={"VDD": "inout", "VSS": "inout", "IIN": "in", "IBIAS": "in", "ILEAK": "in", "IREFR": "in",
                    "SPIKE": "out"},
    ),
]
BENCHED = [cell for cell in CELLS if cell.bench]


class CheckError(Exception):
    pass


def statements(text):
    return [line.split() for line in spice_statements(text)]


def subcircuit_ports(netlist, cell):
    for words in statements(Path(netlist).read_text()):
        if words[0].upper() == ".SUBCKT" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CheckError(f"{netlist}: no .SUBCKT {cell}")


def symbol_pins(symbol, places=False):
    """Name and direction of every pin in the order of the file, and with places=True its centre."""
    path = Path(symbol)
    if not path.is_file():
        raise CheckError(f"symbol {path} not found")
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 ((?:\S+ ){4})\{(.*)\}\s*$", line)
        if match:
            attributes = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', match.group(2)))
            left, top, right, bottom = map(float, match.group(1).split())
            pin = (attributes.get("name"), attributes.get("dir"))
            pins.append((*pin, (left + right) / 2, (top + bottom) / 2) if places else pin)
    return pins


def check_symbol_pins(symbol, ports, cell):
    pins = symbol_pins(symbol)
    names = [name for name, _ in pins]

    # Compare names, then order, then directions
    for port in ports:
        if port not in names:
            raise CheckError(f"{symbol}: pin {port} is missing")
    for name in names:
        if name not in ports:
            raise CheckError(f"{symbol}: pin {name} is no port of {cell.name}")
    if len(names) != len(ports):
        raise CheckError(f"{symbol}: {len(names)} pins ({' '.join(names)}) for {len(ports)} ports")
    for position, (port, name) in enumerate(zip(ports, names), 1):
        if port != name:
            raise CheckError(f"{symbol}: pin {position} is {name}, expected {port}")
    for name, direction in pins:
        expected = cell.directions.get(name)
        if direction != expected:
            raise CheckError(f"{symbol}: pin {name} has dir={direction}, expected {expected}")
    return pins


def placement(cell):
    """A schematic that places the committed symbol as the instance, with a wire and a port on each pin."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell.symbol}}} 0 0 0 0 {{name={INSTANCE}}}"]
    for index, (name, direction, x, y) in enumerate(symbol_pins(ROOT / cell.symbol, places=True), 1):

        # Lead each wire 40 away from the body on the pin's own side
        step_x, step_y = (40 * ((x > 0) - (x < 0)), 0) if abs(x) >= abs(y) else (0, 40 * ((y > 0) - (y < 0)))
        end = f"{x + step_x:g} {y + step_y:g}"
        lines.append(f"N {x:g} {y:g} {end} {{lab={name.lower()}}}")

        # End it on a port of the pin's direction, because xschem fails a bare input label as undriven
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {end} 0 0 {{name=p{index} lab={name.lower()}}}")
    return "\n".join(lines) + "\n"


def bench_text(cell):
    return (ROOT / cell.bench).read_text() if cell.bench else placement(cell)


def netlist_bench(schematic, library, outdir, home):
    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH")
    netlist = Path(outdir) / "bench.spice"

    # Run from the library root, which also goes on the symbol search path
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{library}",
        "-o", str(outdir), "--netlist_filename", netlist.name, str(schematic),
    ]
    result = subprocess.run(
        command, cwd=library, env={"HOME": str(home), "PATH": os.environ["PATH"]},
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=30,
    )

    # xschem can exit 0 after errors, so its output file decides
    if not netlist.is_file():
        tail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise CheckError(f"xschem wrote no netlist for {schematic} (exit {result.returncode}): {tail}")
    return netlist, result.returncode


def instance_words(netlist, instance):
    if not Path(netlist).is_file():
        raise CheckError(f"netlist {netlist} not found")
    text = Path(netlist).read_text()
    if re.search(rf"^\*\s*{instance}\b.*IS MISSING", text, re.MULTILINE | re.IGNORECASE):
        raise CheckError(f"{netlist}: xschem found no symbol for {instance}")
    lines = [words for words in statements(text) if words[0].lower() == instance]
    if len(lines) != 1:
        raise CheckError(f"{netlist}: {len(lines)} {instance} lines, expected 1")
    return lines[0]


def check_instance(netlist, ports, cell, symbol=None):
    words = instance_words(netlist, INSTANCE)
    nodes, model = words[1:-1], words[-1]
    if model != cell:
        raise CheckError(f"{INSTANCE} instantiates {model}, expected {cell}")

    # Hold the nodes to the ports in order, the bench nets being the lower case port names
    nets = [port.lower() for port in ports]
    for port, net in zip(ports, nets):
        if net not in nodes:
            raise CheckError(f"{INSTANCE}: port {port} has no node {net} (nodes {' '.join(nodes)})")
    for node in nodes:
        if node not in nets:
            raise CheckError(f"{INSTANCE}: node {node} is no port of {cell}")
    if len(nodes) != len(ports):
        raise CheckError(f"{INSTANCE}: {len(nodes)} nodes ({' '.join(nodes)}) for {len(ports)} ports")
    for position, (port, net, node) in enumerate(zip(ports, nets, nodes), 1):
        if net != node:
            raise CheckError(f"{INSTANCE}: node {position} is {node}, port {port} expects {net}")

    # Make sure that the expected symbol was the one netlisted
    if symbol is not None:
        found = re.findall(r"^\*\* sym_path: (\S+)", Path(netlist).read_text(), re.MULTILINE)
        if Path(symbol).resolve() not in [Path(path).resolve() for path in found]:
            raise CheckError(f"{netlist}: {symbol} was not netlisted (sym_path {found})")
    return nodes


def check_bench(cell, library, outdir, home):
    ports = subcircuit_ports(ROOT / cell.netlist, cell.name)
    symbol = Path(library) / cell.symbol
    netlist, status = netlist_bench(Path(library) / cell.schematic, library, outdir, home)

    # Run every check and report all that fail
    problems = [] if status == 0 else [f"xschem exited {status} on {cell.schematic}"]
    checks = ((check_symbol_pins, (symbol, ports, cell)), (check_instance, (netlist, ports, cell.name, symbol)))
    for check, arguments in checks:
        try:
            check(*arguments)
        except CheckError as error:
            problems.append(str(error))
    if problems:
        raise CheckError("\n".join(problems))
    return instance_words(netlist, INSTANCE)[1:-1]


@pytest.fixture(params=CELLS, ids=[cell.name for cell in CELLS])
def cell(request):
    return request.param


@pytest.fixture
def home(tmp_path):
    path = tmp_path / "home"
    (path / ".xschem").mkdir(parents=True)
    return path


def faulty_library(tmp_path, cell, symbol_text=None, schematic_text=None):
    library = tmp_path / "library"
    (library / cell.symbol.parent).mkdir(parents=True)
    (library / cell.schematic.parent).mkdir(parents=True, exist_ok=True)
    if symbol_text is not None:
        (library / cell.symbol).write_text(symbol_text)
    (library / cell.schematic).write_text(bench_text(cell) if schematic_text is None else schematic_text)
    return library


def bench_library(tmp_path, cell):
    """The project itself for a cell with a testbench, else a library of the linked symbol and its placement."""
    if cell.bench:
        return ROOT
    library = faulty_library(tmp_path, cell)
    (library / cell.symbol).symlink_to(ROOT / cell.symbol)
    return library


def symbol_text(cell):
    return (ROOT / cell.symbol).read_text()


def symbol_lines(cell):
    return symbol_text(cell).splitlines(keepends=True)


def pin_line(lines, name):
    return next(index for index, line in enumerate(lines) if line.startswith("B 5") and f"name={name} " in line)


def run_fault(tmp_path, home, cell, library, *messages):
    print(f"netlisting the faulty copy of {cell.name} in {library}")
    with pytest.raises(CheckError) as raised:
        check_bench(cell, library, tmp_path, home)
    print(f"refused: {raised.value}")
    for message in messages:
        assert re.search(message, str(raised.value)), message


def test_ports_of_the_cell(cell):
    print(f"reading .SUBCKT {cell.name}")
    ports = subcircuit_ports(ROOT / cell.netlist, cell.name)
    assert ports == list(cell.directions)


def test_directions_follow_the_generator(cell):
    print(f"reading the port table of remna.blocks.{cell.name}")
    block = importlib.import_module(f"remna.blocks.{cell.name}")
    short = {"input": "in", "output": "out", "inout": "inout"}
    table = {name: short[direction] for name, direction in zip(block.PORTS, block.PORT_DIRECTIONS)}
    assert table == cell.directions


def test_symbol_pins_follow_the_ports(cell):
    print(f"reading the pins of {cell.symbol}")
    ports = subcircuit_ports(ROOT / cell.netlist, cell.name)
    pins = check_symbol_pins(ROOT / cell.symbol, ports, cell)
    print("pins: " + " ".join(f"{name}({direction})" for name, direction in pins))


def test_bench_instance_follows_the_ports(cell, tmp_path, home):
    print(f"netlisting {cell.schematic} with xschem")
    nodes = check_bench(cell, bench_library(tmp_path, cell), tmp_path, home)
    print(f"{INSTANCE} {' '.join(nodes)} {cell.name}")


@pytest.mark.parametrize("cell", BENCHED, ids=[cell.name for cell in BENCHED])
def test_bench_netlist_carries_the_deck(cell, tmp_path, home):
    print(f"netlisting {cell.bench} with xschem")
    netlist, status = netlist_bench(ROOT / cell.bench, ROOT, tmp_path, home)
    assert status == 0
    written = [" ".join(words) for words in statements(netlist.read_text())]

    # Every element, option, parameter and control line of the deck must appear
    deck = [" ".join(words) for words in statements((ROOT / cell.deck).read_text())]
    missing = [line for line in deck if line not in written and line != ".end"]
    print(f"{len(deck)} deck lines, {len(missing)} missing")
    assert missing == []


def test_missing_pin_is_refused(cell, tmp_path, home):
    lines = symbol_lines(cell)
    del lines[pin_line(lines, "IBIAS")]
    library = faulty_library(tmp_path, cell, symbol_text="".join(lines))
    run_fault(tmp_path, home, cell, library, "pin IBIAS is missing", "port IBIAS has no node ibias")


def test_misnamed_pin_is_refused(cell, tmp_path, home):
    output = cell.output()
    text = symbol_text(cell).replace(f"name={output} ", f"name={output}X ")
    run_fault(tmp_path, home, cell, faulty_library(tmp_path, cell, symbol_text=text), f"pin {output} is missing")


def test_swapped_inputs_are_refused(cell, tmp_path, home):
    lines = symbol_lines(cell)
    former, latter = cell.inputs()[:2]
    position = list(cell.directions).index(former) + 1
    first, second = pin_line(lines, former), pin_line(lines, latter)
    lines[first], lines[second] = lines[second], lines[first]

    # Swap the pin numbers with the lines, so that xschem netlists the latter input first
    lines[first] = lines[first].replace(f"sim_pinnumber={position + 1}", f"sim_pinnumber={position}")
    lines[second] = lines[second].replace(f"sim_pinnumber={position}", f"sim_pinnumber={position + 1}")
    library = faulty_library(tmp_path, cell, symbol_text="".join(lines))
    run_fault(
        tmp_path, home, cell, library,
        f"pin {position} is {latter}, expected {former}",
        f"node {position} is {latter.lower()}, port {former} expects {former.lower()}",
    )


def test_swapped_pin_numbers_are_refused(cell, tmp_path, home):
    lines = symbol_lines(cell)
    former, latter = cell.inputs()[:2]
    position = list(cell.directions).index(former) + 1
    first, second = pin_line(lines, former), pin_line(lines, latter)
    lines[first] = lines[first].replace(f"sim_pinnumber={position}", f"sim_pinnumber={position + 1}")
    lines[second] = lines[second].replace(f"sim_pinnumber={position + 1}", f"sim_pinnumber={position}")
    library = faulty_library(tmp_path, cell, symbol_text="".join(lines))
    run_fault(
        tmp_path, home, cell, library,
        f"node {position} is {latter.lower()}, port {former} expects {former.lower()}",
    )


def test_wrong_direction_is_refused(cell, tmp_path, home):
    output = cell.output()
    text = symbol_text(cell).replace(f"name={output} dir=out", f"name={output} dir=in")
    run_fault(tmp_path, home, cell, faulty_library(tmp_path, cell, symbol_text=text), f"pin {output} has dir=in")


def test_missing_symbol_is_refused(cell, tmp_path, home):
    run_fault(tmp_path, home, cell, faulty_library(tmp_path, cell), "symbol .* not found", "no symbol for xdut")


def test_missing_schematic_is_refused(cell, tmp_path, home):
    library = faulty_library(tmp_path, cell, symbol_text=symbol_text(cell))
    (library / cell.schematic).unlink()
    run_fault(tmp_path, home, cell, library, "xschem wrote no netlist")


def test_garbled_schematic_is_refused(cell, tmp_path, home):
    text = bench_text(cell)
    cut = text.index("{name=xdut}") + len("{name=x")
    library = faulty_library(tmp_path, cell, symbol_text=symbol_text(cell), schematic_text=text[:cut])
    run_fault(tmp_path, home, cell, library, "0 xdut lines")


def test_missing_netlist_is_refused(cell, tmp_path):
    print("reading a netlist that was never written")
    with pytest.raises(CheckError, match="netlist .* not found") as raised:
        check_instance(tmp_path / "bench.spice", list(cell.directions), cell.name)
    print(f"refused: {raised.value}")
