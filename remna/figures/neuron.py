"""Figures of the neuron's benches, read back from the runs that the decks write."""

import sys
from pathlib import Path

from . import BenchError, read_columns, run

RUN_COLUMNS = ["spike", "supply", "stop_s"]

# Stop of a mismatch sample's rate run, which prints the rate alone
SAMPLE_STOP = 6.5e-3

# SPIKE held between these shares of the supply for longer than STALL_TIME has stalled on the midpoint of the
# spike loop, where a long time step of the trapezoidal rule can park the neuron. Its edges take nanoseconds.
STALL_BAND = (0.1, 0.9)
STALL_TIME = 10e-6

# Share of each gap between spikes left out at both ends when the low level is read, to keep the edges out.
# A gap with no point inside is a dip within a spike, and reads VDD/2 at least.
EDGE_SHARE = 0.02


def stall(times, values, supply):
    """Time from which SPIKE stays between 10% and 90% of the supply for longer than STALL_TIME, or None."""
    low, high = (share * supply for share in STALL_BAND)
    entered = None
    for time, value in zip(times, values):
        if not low < value < high:
            entered = None
        elif entered is None:
            entered = time
        elif time - entered > STALL_TIME:
            return entered
    return None


def check_stall(path, times, columns, name="spike"):
    """Fail a run whose SPIKE column stalls between the rails."""
    since = stall(times, columns[name], columns["supply"][0])
    if since is not None:
        raise BenchError(f"{path}: {name} stalls between the rails from {since:g} s")


def read_run(path, extra=()):
    """Times and columns of a run that reached the deck's stop and whose SPIKE never stalls."""
    path = Path(path)
    times, columns = read_columns(path, [*RUN_COLUMNS, *extra])
    stop = columns["stop_s"][0]
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{path} ends at {times[-1]:g} s, before the deck's stop at {stop:g} s")
    check_stall(path, times, columns)
    return times, columns


def crossings(times, values, level):
    """Rising and falling crossings of a level, each a time found by linear interpolation."""
    rising, falling = [], []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (before < level) == (after < level):
            continue
        time = times[index] + (level - before) * (times[index + 1] - times[index]) / (after - before)
        (rising if after >= level else falling).append(time)
    return rising, falling


def spikes(times, columns):
    """Rising edges of SPIKE through VDD/2, and each spike's (rise, fall) where the run holds its fall.

    A run that starts with SPIKE above VDD/2 starts inside its first spike, which rises at the run's start.
    """
    half = columns["supply"][0] / 2
    rising, falling = crossings(times, columns["spike"], half)
    if columns["spike"][0] >= half:
        rising.insert(0, times[0])
    whole = []
    for rise in rising:
        fall = next((time for time in falling if time > rise), None)
        if fall is not None:
            whole.append((rise, fall))
    return rising, whole


def rate_of(rising):
    """Spikes a second over the whole periods between the rising edges after the first, or None for fewer
    than two.

    The first spike is left out, because the bias nodes may still be settling from the operating point and
    stretch it.
    """
    edges = rising[1:]
    if len(edges) < 3:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0])


def span_values(times, values, start, stop):
    return [value for time, value in zip(times, values) if start <= time <= stop]


def integral(times, values, start, stop):
    """Integral of values from start to stop, read off their running trapezoidal sum at both ends.

    Under the trapezoidal rule a source's current rings from step to step, but its running sum over the
    simulator's own points is the charge, so the ends interpolate that sum and never the current.
    """
    if not times[0] <= start <= stop <= times[-1]:
        raise BenchError(f"the integral from {start:g} s to {stop:g} s lies outside the run to {times[-1]:g} s")
    running = [0.0]
    for index in range(len(times) - 1):
        running.append(running[-1] + (values[index] + values[index + 1]) / 2 * (times[index + 1] - times[index]))

    def at(time):
        index = next(place for place in range(1, len(times)) if times[place] >= time)
        share = (time - times[index - 1]) / (times[index] - times[index - 1])
        return running[index - 1] + share * (running[index] - running[index - 1])

    return at(stop) - at(start)


def rate(folder):
    """Figures of the rate bench as (name, value) pairs; a sample's run prints its rate alone."""
    path = Path(folder) / "rate.dat"
    times, columns = read_run(path, ["icell"])
    rising, whole = spikes(times, columns)
    found = rate_of(rising)
    if found is None:
        print(f"figures: {path} holds {len(rising)} spikes, fewer than two whole periods, so no figure",
              file=sys.stderr)
        return []
    results = [("rate_1na_hz", found)]
    if columns["stop_s"][0] <= SAMPLE_STOP * (1 + 1e-9):
        return results

    # Width and levels of each spike after the first whose fall the run holds
    supply = columns["supply"][0]
    whole = [(rise, fall) for rise, fall in whole if rise > rising[0]]
    peaks = [max(span_values(times, columns["spike"], rise, fall)) for rise, fall in whole]
    gaps = []
    for (_, fall), (rise, _) in zip(whole, whole[1:]):
        edge = EDGE_SHARE * (rise - fall)
        inside = span_values(times, columns["spike"], fall + edge, rise - edge)
        gaps.append(max(inside or [supply / 2, *span_values(times, columns["spike"], fall, rise)]))
    results.append(("spike_width_us", 1e6 * max(fall - rise for rise, fall in whole)))
    results.append(("spike_high_margin_v", supply - min(peaks)))
    if gaps:
        results.append(("spike_low_v", max(gaps)))

    # Charge over whole periods from the middle of the gap after the second spike to the middle of the last,
    # so that no spike's burst of current is cut at either end
    start, stop = (rising[1] + rising[2]) / 2, (rising[-2] + rising[-1]) / 2
    charge = integral(times, columns["icell"], start, stop)
    results.append(("charge_per_spike_pc", 1e12 * charge / (len(rising) - 3)))
    return results


RATIO_RUNS = {"10na": "ratio_10na.dat", "1na": "ratio_1na.dat", "100pa": "ratio_100pa.dat"}


def ratio(folder):
    """Figures of the ratio bench as (name, value) pairs, each printed only where both rates exist."""
    rates = {}
    for name, file in RATIO_RUNS.items():
        path = Path(folder) / file
        times, columns = read_run(path)
        rising, _ = spikes(times, columns)
        rates[name] = rate_of(rising)
        if rates[name] is None:
            print(f"figures: {path} holds {len(rising)} spikes, fewer than two whole periods", file=sys.stderr)
    results = []
    for figure, upper, lower in (("ratio_10na_1na", "10na", "1na"), ("ratio_1na_100pa", "1na", "100pa")):
        if rates[upper] is not None and rates[lower] is not None:
            results.append((figure, rates[upper] / rates[lower]))
    return results


def leak(folder):
    """Figures of the leak bench as (name, value) pairs: the supply current at rest over the second half of
    its run, the spikes at 5 pA and the rate at 40 pA.

    A spike in the first half of the rest run is the bias settling from the operating point, but one in the
    second half spoils the mean.
    """
    path = Path(folder) / "leak_rest.dat"
    times, columns = read_run(path, ["icell", "ireference"])
    start, stop = times[-1] / 2, times[-1]
    rising, whole = spikes(times, columns)
    late = [rise for rise in rising if rise >= start] + [rise for rise, fall in whole if fall >= start > rise]
    if late or columns["spike"][-1] >= columns["supply"][0] / 2:
        raise BenchError(f"{path} spikes {len(rising)} times with no input, {len(late)} of them in the second half")
    total = [cell + reference for cell, reference in zip(columns["icell"], columns["ireference"])]
    results = [("quiescent_current_na", 1e9 * integral(times, total, start, stop) / (stop - start))]
    times, columns = read_run(Path(folder) / "leak_5pa.dat")
    rising, _ = spikes(times, columns)
    results.append(("spikes_5pa", len(rising)))
    path = Path(folder) / "leak_40pa.dat"
    times, columns = read_run(path)
    rising, _ = spikes(times, columns)
    found = rate_of(rising)
    if found is None:
        print(f"figures: {path} holds {len(rising)} spikes, fewer than two whole periods", file=sys.stderr)
    else:
        results.append(("rate_40pa_hz", found))
    return results


BENCHES = {"rate": rate, "ratio": ratio, "leak": leak}


def main(argv=None):
    return run(BENCHES, "remna.figures.neuron", argv)


if __name__ == "__main__":
    sys.exit(main())
