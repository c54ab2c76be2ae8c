"""Antibump symbol and transfer testbench."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from test_netlist import statements as spice_statements

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = Path("symbols/antibump.sym")
BENCH = Path("benches/antibump_transfer.sch")
CELL = "antibump"
INSTANCE = "xdut"
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "INP": "in", "INN": "in", "IBIAS": "in", "IOUT": "out"}


class CheckError(Exception):
    pass


def statements(text):
    return [line.split() for line in spice_statements(text)]


def subcircuit_ports(netlist, cell):
    for words in statements(Path(netlist).read_text()):
        if words[0].upper() == ".SUBCKT" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CheckError(f"{netlist}: no .SUBCKT {cell}")


def symbol_pins(symbol):
    path = Path(symbol)
    if not path.is_file():
        raise CheckError(f"symbol {path} not found")
    pins = []
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (?:\S+ ){4}\{(.*)\}\s*$", line)
        if match:
            attributes = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', match.group(1)))
            pins.append((attributes.get("name"), attributes.get("dir")))
    return pins


def check_symbol_pins(symbol, ports):
    pins = symbol_pins(symbol)
    names = [name for name, _ in pins]

    # Compare names, then order, then directions
    for port in ports:
        if port not in names:
            raise CheckError(f"{symbol}: pin {port} is missing")
    for name in names:
        if name not in ports:
            raise CheckError(f"{symbol}: pin {name} is no port of {CELL}")
    if len(names) != len(ports):
        raise CheckError(f"{symbol}: {len(names)} pins ({' '.join(names)}) for {len(ports)} ports")
    for position, (port, name) in enumerate(zip(ports, names), 1):
        if port != name:
            raise CheckError(f"{symbol}: pin {position} is {name}, expected {port}")
    for name, direction in pins:
        if direction != DIRECTIONS.get(name):
            raise CheckError(f"{symbol}: pin {name} has dir={direction}, expected {DIRECTIONS.get(name)}")
    return pins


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


def check_bench(library, outdir, home):
    ports = subcircuit_ports(ROOT / "netlist/antibump.spice", CELL)
    symbol = Path(library) / SYMBOL
    netlist, status = netlist_bench(Path(library) / BENCH, library, outdir, home)

    # Run every check and report all that fail
    problems = [] if status == 0 else [f"xschem exited {status} on {BENCH}"]
    for check, arguments in ((check_symbol_pins, (symbol, ports)), (check_instance, (netlist, ports, CELL, symbol))):
        try:
            check(*arguments)
        except CheckError as error:
            problems.append(str(error))
    if problems:
        raise CheckError("\n".join(problems))
    return instance_words(netlist, INSTANCE)[1:-1]


@pytest.fixture
def home(tmp_path):
    path = tmp_path / "home"
    (path / ".xschem").mkdir(parents=True)
    return path


def faulty_library(tmp_path, symbol_text=None, bench_text=None):
    library = tmp_path / "library"
    (library / SYMBOL.parent).mkdir(parents=True)
    (library / BENCH.parent).mkdir(parents=True)
    if symbol_text is not None:
        (library / SYMBOL).write_text(symbol_text)
    (library / BENCH).write_text((ROOT / BENCH).read_text() if bench_text is None else bench_text)
    return library


def symbol_lines():
    return (ROOT / SYMBOL).read_text().splitlines(keepends=True)


def pin_line(lines, name):
    return next(index for index, line in enumerate(lines) if line.startswith("B 5") and f"name={name} " in line)


def run_fault(tmp_path, home, library, *messages):
    print(f"netlisting the faulty copy in {library}")
    with pytest.raises(CheckError) as raised:
        check_bench(library, tmp_path, home)
    print(f"refused: {raised.value}")
    for message in messages:
        assert re.search(message, str(raised.value)), message


def test_ports_of_the_cell():
    print("reading .SUBCKT antibump")
    ports = subcircuit_ports(ROOT / "netlist/antibump.spice", CELL)
    assert ports == list(DIRECTIONS)


def test_symbol_pins_follow_the_ports():
    print(f"reading the pins of {SYMBOL}")
    ports = subcircuit_ports(ROOT / "netlist/antibump.spice", CELL)
    pins = check_symbol_pins(ROOT / SYMBOL, ports)
    print("pins: " + " ".join(f"{name}({direction})" for name, direction in pins))


def test_bench_instance_follows_the_ports(tmp_path, home):
    print(f"netlisting {BENCH} with xschem")
    nodes = check_bench(ROOT, tmp_path, home)
    print(f"{INSTANCE} {' '.join(nodes)} {CELL}")


def test_bench_netlist_carries_the_deck(tmp_path, home):
    print(f"netlisting {BENCH} with xschem")
    netlist, status = netlist_bench(ROOT / BENCH, ROOT, tmp_path, home)
    assert status == 0
    written = [" ".join(words) for words in statements(netlist.read_text())]

    # Every element, option, parameter and control line of the deck must appear
    deck = [" ".join(words) for words in statements((ROOT / "benches/antibump_transfer.sp").read_text())]
    missing = [line for line in deck if line not in written and line != ".end"]
    print(f"{len(deck)} deck lines, {len(missing)} missing")
    assert missing == []


def test_missing_pin_is_refused(tmp_path, home):
    lines = symbol_lines()
    del lines[pin_line(lines, "IBIAS")]
    library = faulty_library(tmp_path, symbol_text="".join(lines))
    run_fault(tmp_path, home, library, "pin IBIAS is missing", "port IBIAS has no node ibias")


def test_misnamed_pin_is_refused(tmp_path, home):
    text = (ROOT / SYMBOL).read_text().replace("name=IOUT ", "name=IOUTX ")
    run_fault(tmp_path, home, faulty_library(tmp_path, symbol_text=text), "pin IOUT is missing")


def test_swapped_inputs_are_refused(tmp_path, home):
    lines = symbol_lines()
    first, second = pin_line(lines, "INP"), pin_line(lines, "INN")
    lines[first], lines[second] = lines[second], lines[first]

    # Swap the pin numbers with the lines, so that xschem netlists INN before INP
    lines[first] = lines[first].replace("sim_pinnumber=4", "sim_pinnumber=3")
    lines[second] = lines[second].replace("sim_pinnumber=3", "sim_pinnumber=4")
    library = faulty_library(tmp_path, symbol_text="".join(lines))
    run_fault(tmp_path, home, library, "pin 3 is INN, expected INP", "node 3 is inn, port INP expects inp")


def test_swapped_pin_numbers_are_refused(tmp_path, home):
    lines = symbol_lines()
    first, second = pin_line(lines, "INP"), pin_line(lines, "INN")
    lines[first] = lines[first].replace("sim_pinnumber=3", "sim_pinnumber=4")
    lines[second] = lines[second].replace("sim_pinnumber=4", "sim_pinnumber=3")
    library = faulty_library(tmp_path, symbol_text="".join(lines))
    run_fault(tmp_path, home, library, "node 3 is inn, port INP expects inp")


def test_wrong_direction_is_refused(tmp_path, home):
    text = (ROOT / SYMBOL).read_text().replace("name=IOUT dir=out", "name=IOUT dir=in")
    run_fault(tmp_path, home, faulty_library(tmp_path, symbol_text=text), "pin IOUT has dir=in")


def test_missing_symbol_is_refused(tmp_path, home):
    run_fault(tmp_path, home, faulty_library(tmp_path), "symbol .* not found", "no symbol for xdut")


def test_missing_schematic_is_refused(tmp_path, home):
    library = faulty_library(tmp_path, symbol_text=(ROOT / SYMBOL).read_text())
    (library / BENCH).unlink()
    run_fault(tmp_path, home, library, "xschem wrote no netlist")


def test_garbled_schematic_is_refused(tmp_path, home):
    text = (ROOT / BENCH).read_text()
    cut = text.index("{name=xdut}") + len("{name=x")
    library = faulty_library(tmp_path, symbol_text=(ROOT / SYMBOL).read_text(), bench_text=text[:cut])
    run_fault(tmp_path, home, library, "0 xdut lines")


def test_missing_netlist_is_refused(tmp_path):
    print("reading a netlist that was never written")
    with pytest.raises(CheckError, match="netlist .* not found") as raised:
        check_instance(tmp_path / "bench.spice", list(DIRECTIONS), CELL)
    print(f"refused: {raised.value}")
