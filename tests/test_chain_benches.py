"""Chain bench in plain ngspice against the class-B mirror's output charge by hand."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from remna.figures import chain as figures
from test_neuron_benches import LEAK_CURRENT, run_deck

ROOT = Path(__file__).resolve().parents[1]
CLASSB = ROOT / "netlist" / "classb.spice"
DECK = ROOT / "benches" / "chain.sp"
OPTIONS = tomllib.loads((ROOT / "signoff" / "chain.toml").read_text())["spice"]["options"]

STEADY = 1e-9 / math.pi
SINE_DATA = "wrdata chain_sine.dat spike spike_steady supply frequency_hz delay_s stop_s"

# One of the bench's eight periods, which keeps the test short
PERIODS = 1
SHORT_STOP = "185m"


def short_deck(start, stop):
    """The bench's sine and steady runs with the class-B mirror's netlist and vref, the sine cut to one period
    of its window, which also print the charge that IOUT draws from the neuron over the window."""
    title, rest = DECK.read_text().split("\n", 1)
    head, control = rest.split(".control\n", 1)
    settings, runs = control.split("* No input\n", 1)
    runs = runs[runs.index("* Sine"):]
    assert runs.count(SINE_DATA) == 1 and runs.count("620m") == 3
    runs = runs.replace("620m", SHORT_STOP).replace(SINE_DATA, "\n".join([
        SINE_DATA,
        f"meas tran drawn integ i(vrectified) from={start!r} to={stop!r}",
        'echo "output charge: $&drawn"']))
    return "\n".join([title, ".param vref=1.65", f".include {CLASSB}", head + ".control\n" + settings + runs])


# Sine ratio against the output charge less the leak, in spikes of the steady neuron's charge
def test_sine_ratio_against_the_output_charge(tmp_path):
    start, _ = figures.window(16, 0.1)
    stop = start + PERIODS / 16
    print(f"running the chain bench's sine over {PERIODS} of its periods at tt with the output charge from {start:g} s "
          f"to {stop:g} s")
    output = run_deck(tmp_path, short_deck(start, stop), options=OPTIONS)
    charge = -float(re.search(r"output charge: (\S+)", output).group(1))
    times, columns = figures.read_run(tmp_path / figures.SINE_RUN, ["spike_steady"])
    counted = figures.count_between(figures.train(tmp_path, times, columns, "spike"), start, stop)
    steady = figures.steady_rate(tmp_path / figures.STEADY_RUN)
    found = counted / (stop - start) / steady

    # Charge a spike from the steady neuron, then the spikes that the output charge less the leak buys
    window = stop - start
    per_spike = (STEADY - LEAK_CURRENT) / steady
    by_hand = (charge - LEAK_CURRENT * window) / per_spike / window / steady
    print(f"output charge {charge * 1e12:.2f} pC ({charge / window / STEADY:.4f} of 1 nA / pi over the window), "
          f"{per_spike * 1e12:.3f} pC a spike: {counted:.2f} spikes counted, {by_hand * steady * window:.2f} by hand, "
          f"ratio {found:.4f} against {by_hand:.4f}")
    assert 0.95 < charge / window / STEADY < 1.1

    # The hand count keeps the leak on throughout and a spike's charge fixed. A leak counted the wrong way
    # would land 6 % away and a count of whole spikes up to 6 %, while an inverted ratio, 0.3 % off 1 here,
    # is left to the reader's tests of both orders
    assert found == pytest.approx(by_hand, rel=0.01)
