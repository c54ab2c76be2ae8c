"""Antibump cell: its parameters, its committed netlist and its speech-band bench."""

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from remna import figures
from remna.antibump import PORTS, Antibump
from remna.cells import ANTIBUMP
from remna.primitives import DiffPair, UnitMos
from test_netlist import statements

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "antibump.spice"
SPEECHBAND = ROOT / "benches" / "antibump_speechband.sp"
TRANSFER = ROOT / "benches" / "antibump_transfer.sp"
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


def devices(cells, name, nets=None):
    """Kit devices under a subcircuit, flattened, as (model, w, l, drain, gate, source)."""
    ports, instances = cells[name]
    nets = nets or ports
    rename = dict(zip(ports, nets))
    found = []
    for instance, connections, cell, parameters in instances:
        mapped = [rename.get(net, f"{instance}.{net}") for net in connections]
        if cell in cells:
            found += devices(cells, cell, mapped)
        else:
            found.append((cell, float(parameters["w"]), float(parameters["l"]), *mapped[:3]))
    return found


@pytest.fixture(scope="module")
def netlist():
    return subcircuits(NETLIST.read_text())


def instance_devices(cells, name):
    _, instances = cells["antibump"]
    for instance, connections, cell, _ in instances:
        if instance.lower() == f"x{name}":
            return devices(cells, cell, connections)
    raise KeyError(name)


# Committed netlist
def test_ports_in_order(netlist):
    assert netlist["antibump"][0] == list(PORTS)


def middle_problems(cells):
    """What keeps the middle leg from being whole outer units in two equal halves with interchanged gates."""
    problems = []
    outer = instance_devices(cells, "outerp") + instance_devices(cells, "outern")
    shapes = {(model, w, l) for model, w, l, *_ in outer}
    if len(outer) != 2 or len(shapes) != 1:
        problems.append(f"the outer legs are not two equal units: {outer}")
    counts, gates = {}, {}
    for half in ("a", "b"):
        for position in ("low", "high"):
            middle = instance_devices(cells, f"middle_{half}_{position}")
            print(f"middle_{half}_{position}: {len(middle)} devices of {Counter((w, l) for _, w, l, *_ in middle)}")
            if {(model, w, l) for model, w, l, *_ in middle} != shapes:
                problems.append(f"middle_{half}_{position} is not made of outer units")
            if len({(drain, gate, source) for *_, drain, gate, source in middle}) != 1:
                problems.append(f"middle_{half}_{position} has copies on different nets")
            counts[(half, position)] = len(middle)
            gates[(half, position)] = middle[0][4]
        low = instance_devices(cells, f"middle_{half}_low")[0]
        high = instance_devices(cells, f"middle_{half}_high")[0]
        if not (low[5] == "common" and high[3] == "VDD" and low[3] == high[5]):
            problems.append(f"half {half} is not two devices in series from common to VDD")
    if len(set(counts.values())) != 1:
        problems.append(f"the middle devices differ in copies: {counts}")
    order_a = (gates[("a", "low")], gates[("a", "high")])
    order_b = (gates[("b", "high")], gates[("b", "low")])
    if order_a != order_b or set(order_a) != {"outp", "outn"}:
        problems.append(f"the halves' gates are not interchanged: {gates}")
    return problems


def test_middle_devices_are_whole_outer_units_in_equal_halves(netlist):
    assert middle_problems(netlist) == []
    assert len(instance_devices(netlist, "middle_a_low")) == ANTIBUMP.copies


def replaced(cells, instance, cell=None, nets=None):
    """A copy of the netlist with one instance of the top cell on another subcircuit or other nets."""
    cells = dict(cells)
    ports, instances = cells["antibump"]
    cells["antibump"] = (ports, [(name, nets or old_nets, cell or old, parameters) if name == f"x{instance}"
                                 else (name, old_nets, old, parameters)
                                 for name, old_nets, old, parameters in instances])
    return cells


def top_instance(cells, instance):
    _, instances = cells["antibump"]
    return next(entry for entry in instances if entry[0] == f"x{instance}")


def test_a_half_at_one_unit_is_seen(netlist):
    outer = top_instance(netlist, "outerp")[2]
    cells = replaced(replaced(netlist, "middle_a_low", outer), "middle_a_high", outer)
    assert any("differ in copies" in problem for problem in middle_problems(cells))


def test_a_middle_device_of_another_size_is_seen(netlist):
    cells = dict(netlist)
    ports, instances = cells["unit_n_w1_l4_f32_s1"]
    cells["wider"] = (ports, [(name, nets, cell, dict(parameters, w="2"))
                              for name, nets, cell, parameters in instances])
    problems = middle_problems(replaced(cells, "middle_b_high", "wider"))
    assert any("not made of outer units" in problem for problem in problems)


def test_gates_not_interchanged_are_seen(netlist):
    nets = top_instance(netlist, "middle_b_low")[1]
    cells = replaced(netlist, "middle_b_low", nets=["outp" if net == "outn" else net for net in nets])
    assert any("interchanged" in problem for problem in middle_problems(cells))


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
def run_deck(folder, deck):
    title, rest = deck.split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([
        title, f".lib {KIT} tt", ".temp 27", ".param vdd=3.3 vcm=1.5 vout=1.65 ibias=1e-8",
        f".include {NETLIST}", rest]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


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


# Speech-band figure from a second simulation at 20 Hz, where the output follows the DC curve
def test_speechband_at_20_hz_follows_the_dc_curve(tmp_path):
    deck = SPEECHBAND.read_text()
    assert ".param frequency = 2k" in deck
    print("running the speech-band bench at 20 Hz, tt")
    run_deck(tmp_path, deck.replace(".param frequency = 2k", ".param frequency = 20"))
    found = dict(figures.speechband(tmp_path))
    print(f"square ratio at 20 Hz: {found['square_ratio_2khz']:.4f}")
    assert 0.95 <= found["square_ratio_2khz"] <= 1.05
