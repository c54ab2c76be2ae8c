"""Neuron benches in plain ngspice against a finer step, the leak's reference and hand calculations."""

import os
import tomllib
from pathlib import Path

import pytest

from remna.cells import NEURON
from remna.figures import neuron as figures
from test_antibump import ngspice, subcircuits
from test_classb import flatten

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "neuron.spice"
RATE = ROOT / "benches" / "neuron_rate.sp"
LEAK = ROOT / "benches" / "neuron_leak.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
OPTIONS = tomllib.loads((ROOT / "signoff" / "neuron.toml").read_text())["spice"]["options"]

TT = ("tt", 3.3, 27)
SF_HOT = ("sf", 3.6, 85)
REFERENCE = 1e-9
LEAK_CURRENT = 10e-12
RATE_STEP = "tran 1u $&stop 0 10u"
RATE_DATA = "wrdata rate.dat spike icell supply stop_s"

# Gate oxide of the thick-oxide devices, 11.6 nm, in F/um2, and the nFET's junction at zero bias in F/um2
# and F/um (cjs and cjsws of the kit's model)
OXIDE = 3.9 * 8.854e-12 / 11.6e-9 * 1e-12
JUNCTION_AREA = 0.8512e-15
JUNCTION_EDGE = 0.085204e-15


def run_deck(folder, deck, corner=TT, options=OPTIONS, ileak=LEAK_CURRENT):
    """Run a deck on the committed netlist at a corner, with the configuration's options."""
    process, vdd, temp = corner
    return ngspice(folder, deck, [f".lib {KIT} {process}", f".option {options}", f".temp {temp}",
                                  f".param vdd={vdd} ibias={REFERENCE} ileak={ileak!r} irefr={REFERENCE}",
                                  f".include {NETLIST}"])


def rate_deck(current="1n", step=RATE_STEP, extra=""):
    """The rate bench at another input current or step, writing the membrane and refractory nodes too."""
    deck = RATE.read_text()
    for old, new in (("iin iin 0 1n", f"iin iin 0 {current}"), (RATE_STEP, step),
                     (RATE_DATA, RATE_DATA + " v(xdut.membrane) v(xdut.refractory) v(xdut.output)\n" + extra)):
        assert old in deck
        deck = deck.replace(old, new)
    return deck


def read_rate(folder):
    times, columns = figures.read_run(folder / "rate.dat", ["icell", "v(xdut.membrane)", "v(xdut.refractory)",
                                                           "v(xdut.output)"])
    rising, whole = figures.spikes(times, columns)
    return times, columns, rising, whole


# Step test of review finding 27

def test_spike_count_holds_when_the_step_is_cut_by_four(tmp_path):
    counts, rates = [], []
    for step in ("10u", "2.5u"):
        print(f"running the rate bench at tt with a largest step of {step}")
        run_deck(tmp_path / step, rate_deck(step=RATE_STEP.replace("10u", step)))
        _, _, rising, _ = read_rate(tmp_path / step)
        counts.append(len(rising))
        rates.append(figures.rate_of(rising))
    print(f"spikes {counts}, rates {rates} Hz")
    assert counts[0] >= 4
    assert abs(counts[0] - counts[1]) <= 1
    assert rates[0] == pytest.approx(rates[1], rel=0.005)


# Leak range of review finding 28

@pytest.fixture(scope="module")
def base_rate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("base")
    print("running the rate bench at tt at 1 nA with ILEAK at 10 pA")
    run_deck(folder, rate_deck())
    return figures.rate_of(read_rate(folder)[2])


# At 3 nA the leak copy stays in triode for the first few UT of each ramp, which gains about 2.6 % of the
# period (C UT ln 4 against C times the threshold), and the base loses 1 % to its own 10 pA
@pytest.mark.parametrize("ileak", [170e-12, 3e-9])
def test_rate_holds_with_the_leak_at_its_reference(tmp_path, base_rate, ileak):
    print(f"running the rate bench at tt with ILEAK at {ileak:g} A and ILEAK + 1 nA drawn out of IIN")
    run_deck(tmp_path, rate_deck(current=f"{ileak + 1e-9!r}"), ileak=ileak)
    found = figures.rate_of(read_rate(tmp_path)[2])
    print(f"rate {found:.2f} Hz against {base_rate:.2f} Hz, {100 * (found / base_rate - 1):+.2f} %")
    assert found == pytest.approx(base_rate, rel=0.05)


# Rate, charge and width against a second reading of the same run

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rate")
    extra = "let charge = integ(-i(vdd))\nwrdata charge.dat charge"
    print("running the rate bench at tt with the membrane and refractory nodes")
    output = run_deck(folder, rate_deck(extra=extra))
    return folder, output


def test_rate_against_membrane_capacitance_and_threshold(tt_run):
    folder, _ = tt_run
    times, columns, rising, _ = read_rate(folder)
    found = dict(figures.rate(folder))
    membrane = columns["v(xdut.membrane)"]

    # Capacitance from the membrane's slope in the middle of the second ramp, threshold from its peaks
    net = 1e-9 - LEAK_CURRENT
    start, stop = rising[1] + 0.3 * (rising[2] - rising[1]), rising[1] + 0.7 * (rising[2] - rising[1])
    first = min(range(len(times)), key=lambda index: abs(times[index] - start))
    last = min(range(len(times)), key=lambda index: abs(times[index] - stop))
    capacitance = net * (times[last] - times[first]) / (membrane[last] - membrane[first])
    peaks = [max(figures.span_values(times, membrane, left + 20e-6, right))
             for left, right in zip(rising, rising[1:])]
    threshold = sum(peaks) / len(peaks)
    by_hand = net / (capacitance * threshold)
    print(f"membrane {capacitance * 1e12:.3f} pF, threshold {threshold:.3f} V, rate {by_hand:.2f} Hz by hand, "
          f"{found['rate_1na_hz']:.2f} Hz read")
    assert 0.6e-12 < capacitance < 1.2e-12
    assert found["rate_1na_hz"] == pytest.approx(by_hand, rel=0.03)


def test_charge_per_spike_against_the_simulator_integral(tt_run):
    folder, _ = tt_run
    found = dict(figures.rate(folder))
    rising = read_rate(folder)[2]
    assert len(rising) >= 5

    # ngspice's own integral of the supply current, read at the middles of the gaps after the second spike
    # and before the last
    lines = (folder / "charge.dat").read_text().split("\n")[1:]
    times, charge = zip(*((float(line.split()[0]), float(line.split()[1])) for line in lines if line.strip()))
    ends = [(rising[1] + rising[2]) / 2, (rising[-2] + rising[-1]) / 2]
    begin, end = (charge[min(range(len(times)), key=lambda index: abs(times[index] - time))] for time in ends)
    simulator = (end - begin) / (len(rising) - 3)
    print(f"charge per spike {found['charge_per_spike_pc']:.4f} pC read, {simulator * 1e12:.4f} pC from ngspice's "
          f"integral over {len(rising) - 3} periods")
    assert found["charge_per_spike_pc"] == pytest.approx(simulator * 1e12, rel=0.01)


def test_spike_width_against_the_starved_inverter_by_hand(tt_run):
    folder, _ = tt_run
    times, columns, rising, whole = read_rate(folder)
    found = dict(figures.rate(folder))
    refractory, output = columns["v(xdut.refractory)"], columns["v(xdut.output)"]
    supply = columns["supply"][0]

    # Starved current from the refractory row's gates. The node's capacitance is the nFET gates on it, which
    # are inverted while it falls, the output stage's pFET gates, which are depleted and take about a third
    # of the oxide's, and the junctions of the drains on it at zero bias
    row = NEURON.refractory_row()
    copies = sum(1 for _, drain, gate, source in row.devices() if gate == "IREFR" and
                 {drain, source} == {"refractory", "starve"})
    diode = sum(1 for _, drain, gate, source in row.devices() if gate == "IREFR" and "IREFR" in (drain, source))
    starved = REFERENCE * copies / diode
    gates = [(NEURON.long_n, 2), (NEURON.switch_n, 1)]
    inverted = OXIDE * sum(unit.w * unit.l * count for unit, count in gates)
    depleted = OXIDE / 3 * NEURON.bias_p.w * NEURON.bias_p.l * NEURON.stage_series
    junctions = 0.0
    for _, _, nets, parameters in flatten(subcircuits(NETLIST.read_text()), "neuron"):
        if len(nets) != 4:
            continue
        for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
            if net == "refractory" and area in parameters:
                junctions += JUNCTION_AREA * float(parameters[area]) + JUNCTION_EDGE * float(parameters[perimeter])
    capacitance = inverted + depleted + junctions

    # Trip of the output stage where its output crosses VDD/2, and the read ramp from VDD down to it
    rise, fall = whole[1]
    flip = next(time for time in figures.crossings(times, output, supply / 2)[0] if rise < time <= fall + 1e-6)
    trip = figures.span_values(times, refractory, flip - 0.05e-6, flip)[0]
    below = next(time for time in figures.crossings(times, refractory, supply)[1] if rise < time < flip)
    by_hand = capacitance * (supply - trip) / starved
    read = found["spike_width_us"] * 1e-6 - (below - rise)
    print(f"{copies} IREFR copies on {diode} diode gate: {starved * 1e9:.1f} nA, {capacitance * 1e15:.2f} fF on the "
          f"refractory node ({inverted * 1e15:.2f} fF of nFET gates, {depleted * 1e15:.2f} fF of pFET gates, "
          f"{junctions * 1e15:.2f} fF of junctions), from VDD to the trip at {trip:.3f} V in {by_hand * 1e6:.3f} us by hand, "
          f"{read * 1e6:.3f} us of the {found['spike_width_us']:.3f} us spike after the node falls below VDD")
    assert read == pytest.approx(by_hand, rel=0.25)


# Picoampere figures against a run at a tenth of the gmin, and the supply current at rest by hand

@pytest.fixture(scope="module")
def leak_runs(tmp_path_factory):
    deck = LEAK.read_text()
    short = deck.replace("tran 100u 500m 0 100u", "tran 100u 250m 0 100u").replace(
        "let stop_s = 0 * time + 500m\nwrdata leak_40pa.dat", "let stop_s = 0 * time + 250m\nwrdata leak_40pa.dat")
    assert short != deck
    folders = {}
    for name, options in (("base", OPTIONS), ("lower", OPTIONS.replace("gmin=1e-15", "gmin=1e-16"))):
        print(f"running the leak bench at sf, 85 C, 3.6 V with {options}")
        folders[name] = tmp_path_factory.mktemp(name)
        run_deck(folders[name], short, SF_HOT, options)
    return folders


def test_picoampere_figures_hold_at_a_lower_gmin(leak_runs):
    assert "gmin=1e-15" in OPTIONS
    base, lower = (dict(figures.leak(leak_runs[name])) for name in ("base", "lower"))
    print(f"gmin 1e-15: {base}, gmin 1e-16: {lower}")
    assert base["spikes_5pa"] == lower["spikes_5pa"] == 0
    assert base["rate_40pa_hz"] == pytest.approx(lower["rate_40pa_hz"], rel=0.005)
    assert base["quiescent_current_na"] == pytest.approx(lower["quiescent_current_na"], abs=0.01)


def test_quiescent_current_against_the_bias_by_hand(tmp_path):
    deck = LEAK.read_text().split("* 5 pA")[0] + ".endc\n.end\n"
    print("running the rest of the leak bench at tt")
    run_deck(tmp_path, deck)
    times, columns = figures.read_run(tmp_path / "leak_rest.dat", ["icell", "ireference"])
    total = [cell + reference for cell, reference in zip(columns["icell"], columns["ireference"])]
    found = 1e9 * figures.integral(times, total, times[-1] / 2, times[-1]) / (times[-1] / 2)

    # References, and the copy of IBIAS that feeds the pull-up's diode
    row = NEURON.bias_row()
    diode = sum(1 for _, drain, gate, source in row.devices() if gate == "IBIAS" and "IBIAS" in (drain, source))
    pullup = sum(1 for _, drain, gate, source in row.devices() if gate == "IBIAS" and "pullup" in (drain, source))
    by_hand = 1e9 * (2 * REFERENCE + LEAK_CURRENT + REFERENCE * pullup / diode)
    print(f"supply current at rest {found:.3f} nA, by hand {by_hand:.3f} nA")
    assert found == pytest.approx(by_hand, rel=0.05)
