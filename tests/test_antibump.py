"""Antibump cell: its parameters, its committed netlist and its speech-band bench."""

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from remna.figures import antibump as figures
from remna.blocks.antibump import PORTS, Antibump
from remna.cells import ANTIBUMP
from remna.primitives import DiffPair, UnitMos
from test_netlist import statements

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "antibump.spice"
SPEECHBAND = ROOT / "benches" / "antibump_speechband.sp"
TRANSFER = ROOT / "benches" / "antibump_transfer.sp"
TRANSFER_DC = ROOT / "tests" / "cases" / "antibump_transfer_dc.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def subcircuits(text):
    """Subcircuits of a SPICE file as {name: (ports, [(instance, nets, cell, parameters)])}."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].upper() == ".ENDS":
            current = None
        elif current and words[0].lower().startswith("x"):
            parameters = dict(re.findall(r"(\w+)\s*=\s*'?([^'\s]+)'?", line))
            plain = [word for word in words[1:] if "=" not in word]
            found[current][1].append((words[0], plain[:-1], plain[-1], parameters))
        elif current:
            raise ValueError(f"unexpected line in {current}: {line}")
    return found


def devices(cells, name, nets=None, prefix=""):
    """Kit devices under a subcircuit, flattened, as (model, w, l, drain, gate, source).

    The top subcircuit keeps its net names, and inner nets below it get their instance path.
    """
    ports, instances = cells[name]
    rename = dict(zip(ports, nets or ports))
    found = []
    for instance, connections, cell, parameters in instances:
        mapped = [rename.get(net, net if not prefix and nets is None else f"{prefix}{net}") for net in connections]
        if cell in cells:
            found += devices(cells, cell, mapped, f"{prefix}{instance}.")
        else:
            found.append((cell, float(parameters["w"]), float(parameters["l"]), *mapped[:3]))
    return found


@pytest.fixture(scope="module")
def netlist():
    return subcircuits(NETLIST.read_text())


# Committed netlist
def test_ports_in_order(netlist):
    assert netlist["antibump"][0] == list(PORTS)


def legs(cells):
    """The antibump's outer and middle devices of the flattened netlist, keyed by role."""
    roles = {
        "outer": (frozenset({"common", "IOUT"}), None),
        "a_low": (frozenset({"common", "middle_a"}), None),
        "a_high": (frozenset({"middle_a", "VDD"}), None),
        "b_low": (frozenset({"common", "middle_b"}), None),
        "b_high": (frozenset({"middle_b", "VDD"}), None),
    }
    found = {role: [] for role in roles}
    for model, w, l, drain, gate, source in devices(cells, "antibump"):
        for role, (ends, _) in roles.items():
            if frozenset({drain, source}) == ends:
                found[role].append((model, w, l, gate))
    return found


def middle_problems(cells):
    """What keeps the middle leg from being whole outer units in two equal halves with interchanged gates."""
    problems = []
    found = legs(cells)
    outer = found.pop("outer")
    shapes = {(model, w, l) for model, w, l, _ in outer}
    if len(outer) != 2 or len(shapes) != 1 or {gate for *_, gate in outer} != {"outp", "outn"}:
        problems.append(f"the outer legs are not two equal units on outp and outn: {outer}")
    for role, middle in found.items():
        print(f"{role}: {len(middle)} devices of {Counter((w, l) for _, w, l, _ in middle)}")
        if {(model, w, l) for model, w, l, _ in middle} != shapes:
            problems.append(f"{role} is not made of outer units")
        if len({gate for *_, gate in middle}) != 1:
            problems.append(f"{role} has copies on different gates")
    counts = {role: len(middle) for role, middle in found.items()}
    if len(set(counts.values())) != 1:
        problems.append(f"the middle devices differ in copies: {counts}")
    gates = {role: middle[0][3] for role, middle in found.items() if middle}
    if len(gates) == 4 and ((gates["a_low"], gates["a_high"]) != (gates["b_high"], gates["b_low"])
                            or {gates["a_low"], gates["a_high"]} != {"outp", "outn"}):
        problems.append(f"the halves' gates are not interchanged: {gates}")
    return problems


def test_middle_devices_are_whole_outer_units_in_equal_halves(netlist):
    assert middle_problems(netlist) == []
    assert len(legs(netlist)["a_low"]) == ANTIBUMP.copies


def with_device(cells, subcircuit, index, change):
    """A copy of the netlist with one device of a subcircuit changed."""
    cells = dict(cells)
    ports, instances = cells[subcircuit]
    instances = list(instances)
    instances[index] = change(*instances[index])
    cells[subcircuit] = (ports, instances)
    return cells


def first_device(cells, subcircuit, nets):
    _, instances = cells[subcircuit]
    return next(index for index, (_, connections, _, _) in enumerate(instances)
                if set(connections[:3:2]) == set(nets))


def test_a_copy_left_out_is_seen(netlist):
    index = first_device(netlist, "antibump_legs0", {"common", "middle_a"})
    cells = with_device(netlist, "antibump_legs0", index,
                        lambda name, nets, cell, parameters: (name, ["VSS"] * 4, cell, parameters))
    assert any("differ in copies" in problem for problem in middle_problems(cells))


def test_a_middle_device_of_another_size_is_seen(netlist):
    index = first_device(netlist, "antibump_legs2", {"VDD", "middle_b"})
    cells = with_device(netlist, "antibump_legs2", index,
                        lambda name, nets, cell, parameters: (name, nets, cell, dict(parameters, w="2")))
    assert any("not made of outer units" in problem for problem in middle_problems(cells))


def test_gates_not_interchanged_are_seen(netlist):
    _, instances = netlist["antibump_legs0"]
    cells = dict(netlist)
    swap = {"outp": "outn", "outn": "outp"}
    cells["antibump_legs0"] = (netlist["antibump_legs0"][0], [
        (name, [swap.get(net, net) if position == 1 and "middle_b" in nets else net
                for position, net in enumerate(nets)], cell, parameters)
        for name, nets, cell, parameters in instances])
    problems = middle_problems(cells)
    assert any("different gates" in problem or "interchanged" in problem for problem in problems)


# Parameters
def test_parameters_refused():
    pair = ANTIBUMP.pair
    with pytest.raises(ValueError, match="pFET"):
        Antibump("x", DiffPair("p", UnitMos("n", 4, 8, 2)), ANTIBUMP.load, ANTIBUMP.unit, 32,
                 ANTIBUMP.bias_n, ANTIBUMP.bias_p)
    with pytest.raises(ValueError, match="one finger"):
        Antibump("x", pair, ANTIBUMP.load, UnitMos("n", 1, 4, fingers=2), 32, ANTIBUMP.bias_n, ANTIBUMP.bias_p)
    for copies in (0, 2.0, True):
        with pytest.raises(ValueError, match="whole number"):
            Antibump("x", pair, ANTIBUMP.load, ANTIBUMP.unit, copies, ANTIBUMP.bias_n, ANTIBUMP.bias_p)
    with pytest.raises(ValueError, match="65"):
        Antibump("x", pair, ANTIBUMP.load, ANTIBUMP.unit, 65, ANTIBUMP.bias_n, ANTIBUMP.bias_p)
    Antibump("x", pair, ANTIBUMP.load, ANTIBUMP.unit, 64, ANTIBUMP.bias_n, ANTIBUMP.bias_p)


def test_middle_device_is_copies_of_the_unit():
    middle = ANTIBUMP.middle
    assert (middle.w, middle.l, middle.series) == (ANTIBUMP.unit.w, ANTIBUMP.unit.l, ANTIBUMP.unit.series)
    assert middle.fingers == ANTIBUMP.copies
    assert [device for *_, device in ANTIBUMP.halves()] == [middle, middle]


# Benches run in plain ngspice at tt with the kit's combined models
def ngspice(folder, deck, header):
    """Run a deck in folder with the header's lines after its title, under the kit's start-up settings, and
    return what ngspice printed."""
    title, rest = deck.split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([title, *header, rest]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def run_deck(folder, deck):
    return ngspice(folder, deck, [f".lib {KIT} tt", ".temp 27", ".param vdd=3.3 vcm=1.5 vout=1.65 ibias=1e-8",
                                  f".include {NETLIST}"])


def test_transfer_figures_against_operating_points(tmp_path):
    print("running the transfer bench at tt")
    run_deck(tmp_path / "sweep", TRANSFER.read_text())
    found = dict(figures.transfer(tmp_path / "sweep"))

    # Three operating points of the same circuit, one input at a time
    head = TRANSFER.read_text().split(".control")[0]
    points = "\n".join(f"alter vdiff dc = {volts}\nop\nlet current = i(vsense)\necho \"point {volts} = $&current\""
                       for volts in (0, 0.1, -0.1, 0.05, -0.05))
    print("running operating points at 0, +-50 and +-100 mV")
    text = run_deck(tmp_path / "points", head + ".control\n" + points + "\n.endc\n.end\n")
    current = {float(volts): float(value) for volts, value in re.findall(r"point (\S+) = (\S+)", text)}
    ratio_pos, ratio_neg = current[0.1] / current[0.0], current[-0.1] / current[0.0]
    print(f"sweep: {found['ratio_pos_100mv']:.4f} / {found['ratio_neg_100mv']:.4f}, "
          f"points: {ratio_pos:.4f} / {ratio_neg:.4f}")
    assert found["ratio_pos_100mv"] == pytest.approx(ratio_pos, rel=0.002)
    assert found["ratio_neg_100mv"] == pytest.approx(ratio_neg, rel=0.002)
    assert found["ratio_pos_neg_50mv"] == pytest.approx(current[0.05] / current[-0.05], rel=0.002)

    # Four branches of about ibias each return to VSS: reference, antibump tail, pFET diode and gain tail
    print(f"supply current {found['supply_current_na']:.2f} nA against 40 nA by hand")
    assert found["supply_current_na"] == pytest.approx(40, rel=0.1)


def both_ways(path):
    """Follow a DC sweep by its own points falling, numbered as one run, which the figure reader asks for."""
    header, *rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    rows += rows[-2::-1]
    path.write_text("\n".join(" ".join(["point", *header[1:]]) if number == 0 else " ".join([str(number), *row[1:]])
                              for number, row in enumerate([header, *rows])) + "\n")


# Ramp bench against the DC sweep that it replaced, both under the kit's start-up file
def test_ramp_transfer_agrees_with_the_dc_sweep(tmp_path):
    print("running the DC sweep at tt")
    run_deck(tmp_path / "dc", TRANSFER_DC.read_text())
    both_ways(tmp_path / "dc" / "transfer.dat")
    print("running the ramp bench at tt")
    run_deck(tmp_path / "ramp", TRANSFER.read_text())
    dc, ramp = dict(figures.transfer(tmp_path / "dc")), dict(figures.transfer(tmp_path / "ramp"))
    for name in dc:
        print(f"{name}: DC {dc[name]:.6g}, ramp {ramp[name]:.6g}")
    assert ramp["min_position_mv"] == pytest.approx(dc["min_position_mv"], abs=0.03)
    for name in ("ratio_pos_100mv", "ratio_neg_100mv", "ratio_pos_neg_50mv"):
        assert ramp[name] == pytest.approx(dc[name], rel=0.002), name
    for name in ("exponent_pos", "exponent_neg"):
        assert ramp[name] == pytest.approx(dc[name], abs=0.01), name
    assert ramp["supply_current_na"] == pytest.approx(dc["supply_current_na"], rel=0.005)


# Speech-band figure from a second simulation at 20 Hz, where the output follows the DC curve
def test_speechband_at_20_hz_follows_the_dc_curve(tmp_path):
    deck = SPEECHBAND.read_text()
    assert ".param frequency = 2k" in deck
    print("running the speech-band bench at 20 Hz, tt")
    run_deck(tmp_path, deck.replace(".param frequency = 2k", ".param frequency = 20"))
    found = dict(figures.speechband(tmp_path))
    print(f"square ratio at 20 Hz: {found['square_ratio_2khz']:.4f}")
    assert 0.95 <= found["square_ratio_2khz"] <= 1.05
