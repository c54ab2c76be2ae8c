"""Figures of the class-B mirror driving the neuron, read back from the runs that the deck writes."""

import bisect
import math
import sys
from pathlib import Path

from . import BenchError, run
from .neuron import check_stall, rate_of, read_run, spikes

# Idle runs: file, current held at the class-B mirror's IIN after the start, and figure
IDLE_RUNS = (("chain_zero.dat", 0.0, "spikes_zero"), ("chain_blocked.dat", -10e-9, "spikes_blocked"))
IDLE_SPAN = 0.5

# The bias nodes settle from the operating point before the idle span, and may fire the neuron once there
IDLE_SETTLE = 10e-3

# The sine run's window opens at the sine's first peak and lasts whole periods
SINE_RUN = "chain_sine.dat"
STEADY_RUN = "chain_steady.dat"
COUNTED_PERIODS = 8

def same_current(value, wanted):
    return math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-18)


def train(path, times, columns, name):
    """Rising edges of one neuron's SPIKE column, after checking that it never stalls between the rails."""
    check_stall(path, times, columns, name)
    rising, _ = spikes(times, {"spike": columns[name], "supply": columns["supply"]})
    return rising


def idle_count(path, level):
    """Spikes over the last idle span of an idle run, which must hold its level at IIN over that span and
    start it at least IDLE_SETTLE after the run's start. A spike high at the span's start counts."""
    times, columns = read_run(path, ["input_current"])
    held = len(times)
    while held > 0 and same_current(columns["input_current"][held - 1], level):
        held -= 1
    if held == len(times) or times[-1] - times[held] < IDLE_SPAN * (1 - 1e-9):
        since = times[min(held, len(times) - 1)]
        raise BenchError(f"{path} holds {level:g} A at IIN from {since:g} s to {times[-1]:g} s, "
                         f"not for {IDLE_SPAN:g} s")
    start = times[-1] - IDLE_SPAN
    if start < IDLE_SETTLE * (1 - 1e-9):
        raise BenchError(f"{path} ends at {times[-1]:g} s, too early for {IDLE_SETTLE:g} s of settling before "
                         f"its last {IDLE_SPAN:g} s")
    rising = train(path, times, columns, "spike")
    high = next(value for time, value in zip(times, columns["spike"]) if time >= start) >= columns["supply"][0] / 2
    return sum(1 for rise in rising if rise >= start) + (1 if high else 0)


def window(frequency, delay):
    """Start and stop of the counted window, from the sine's first peak over whole periods."""
    start = delay + 0.25 / frequency
    return start, start + COUNTED_PERIODS / frequency


def count_between(rising, start, stop):
    """Spikes from start to stop, or None without two whole periods inside and a spike beyond each end.

    Each end is read as its share of the period between the spikes around it, so the count is fractional.
    """
    inside = [rise for rise in rising if start <= rise <= stop]
    if len(inside) < 3 or rising[0] > start or rising[-1] <= stop:
        return None

    def position(time):
        index = bisect.bisect_right(rising, time) - 1
        return index + (time - rising[index]) / (rising[index + 1] - rising[index])

    return position(stop) - position(start)


def sine_rate(path):
    """Spikes a second of the sine-driven neuron over the counted window, or None."""
    times, columns = read_run(path, ["spike_steady", "frequency_hz", "delay_s"])
    frequency, delay = columns["frequency_hz"][0], columns["delay_s"][0]
    if frequency <= 0 or delay < 0:
        raise BenchError(f"{path}: the sine's frequency {frequency:g} Hz or delay {delay:g} s is out of range")
    start, stop = window(frequency, delay)
    if stop > times[-1]:
        raise BenchError(f"{path} ends at {times[-1]:g} s, before the counted window's end at {stop:g} s")
    rising = train(path, times, columns, "spike")
    count = count_between(rising, start, stop)
    if count is None:
        print(f"figures: {path} holds {len(rising)} spikes, not two whole periods with a spike beyond each end "
              f"of the window from {start:g} s to {stop:g} s", file=sys.stderr)
        return None
    return count / (stop - start)


def steady_rate(path):
    """Spikes a second of the second neuron over whole periods after its first spike, or None."""
    times, columns = read_run(path, ["spike_steady"])
    rising = train(path, times, columns, "spike_steady")
    found = rate_of(rising)
    if found is None:
        print(f"figures: {path} holds {len(rising)} spikes, fewer than two whole periods", file=sys.stderr)
    return found


def chain(folder):
    """Figures of the chain bench as (name, value) pairs; the ratio is printed only where both rates exist."""
    results = [(name, idle_count(Path(folder) / file, level)) for file, level, name in IDLE_RUNS]
    sine, steady = sine_rate(Path(folder) / SINE_RUN), steady_rate(Path(folder) / STEADY_RUN)
    if sine is not None and steady is not None:
        results.append(("rate_sine_ratio", sine / steady))
    return results


BENCHES = {"chain": chain}


def main(argv=None):
    return run(BENCHES, "remna.figures.chain", argv)


if __name__ == "__main__":
    sys.exit(main())
