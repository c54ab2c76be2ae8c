"""Figures of the class-B mirror's benches, read back from the runs that the decks write."""

import math
import sys
from pathlib import Path

from . import BenchError, mean_over, read_columns, run

# Start of every deck: 1 nA drawn out of IIN, then zero until the stimulus
START_CURRENT = -1e-9
START_SWING = 0.050
START_OUTPUT = 2e-12

# Levels of the static bench after its zero hold, in A
STAIRCASE = (-10e-9, -1e-9, -100e-12, 100e-12, 1e-9, 10e-9)
SAMPLE_STAIRCASE = (10e-9,)
STATIC_FIGURES = ("gain_10na", "gain_100pa", "blocked_10na_pa", "zero_output_pa", "input_swing_mv",
                  "supply_current_na")

# Ring steps as (from, to) in A
RING_STEPS = {"ring_40pa_pct": (20e-12, 40e-12), "ring_100pa_pct": (50e-12, 100e-12)}

# Sines of the rectify bench: figure and file
SINES = (("mean_ratio_100pa", "rectify_100pa_16hz.dat"), ("mean_ratio_10na", "rectify_10na_16hz.dat"),
         ("mean_ratio_100pa_160hz", "rectify_100pa_160hz.dat"))

# Printed in place of every figure of a run whose start is off, so that each row fails
FAILED_RATIO = 0.0
FAILED_MAGNITUDE = 1e6

# A level of the input current lasts this long at least; shorter spans are the ramps between levels
LEVEL_LEAST = 1e-3

RUN_COLUMNS = ["vin", "vreference", "iin", "iout", "stop_s"]


def levels(times, current):
    """Spans of constant input current as (current, first index, last index), in time order."""
    found, first = [], 0
    for index in range(1, len(times) + 1):
        if index < len(times) and same(current[index], current[first]):
            continue
        if times[index - 1] - times[first] >= LEVEL_LEAST:
            found.append((current[first], first, index - 1))
        first = index
    return found


def same(one, other):
    return math.isclose(one, other, rel_tol=1e-6, abs_tol=1e-18)


def same_currents(found, wanted):
    return len(found) == len(wanted) and all(same(one, other) for one, other in zip(found, wanted))


def failed(name):
    return FAILED_RATIO if name.startswith(("gain", "mean_ratio")) else FAILED_MAGNITUDE


def read_run(path, extra=()):
    """Times and columns of a run that reached the deck's stop."""
    path = Path(path)
    times, columns = read_columns(path, [*RUN_COLUMNS, *extra])
    stop = columns["stop_s"][0]
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{path} ends at {times[-1]:g} s, before the deck's stop at {stop:g} s")
    return times, columns


def start_of(path, columns, found):
    """The zero hold's place in the levels, and what is off at the start or None.

    The start is judged at t = 0 and at the end of the zero hold, and a run whose start is off
    is judged before its levels, so that a deck started from zero input still prints failing values.
    """
    hold = next((place for place, level in enumerate(found[:2]) if same(level[0], 0.0)), None)
    if hold is None:
        raise BenchError(f"{path} holds no zero input at its start")
    for index in (0, found[hold][2]):
        swing = columns["vin"][index] - columns["vreference"][index]
        output = columns["iout"][index]
        if abs(swing) > START_SWING or abs(output) > START_OUTPUT:
            return hold, (f"{path.name}: the start is off: V(IIN) is {1000 * swing:+.1f} mV from vref and IOUT "
                          f"is {1e12 * output:.3g} pA")
    if hold != 1 or not same(found[0][0], START_CURRENT):
        raise BenchError(f"{path} does not start with {START_CURRENT * 1e9:g} nA and then zero at IIN")
    return hold, None


def static(folder):
    """Figures of the static bench as (name, value) pairs."""
    path = Path(folder) / "static.dat"
    times, columns = read_run(path, ["isupply"])
    found = levels(times, columns["iin"])
    hold, fault = start_of(path, columns, found)
    steps = [current for current, _, _ in found[hold + 1:]]
    names = ["gain_10na"] if same_currents(steps, SAMPLE_STAIRCASE) else list(STATIC_FIGURES)
    if fault:
        print(f"figures: {fault}", file=sys.stderr)
        return [(name, failed(name)) for name in names]
    if len(names) > 1 and not same_currents(steps, STAIRCASE):
        raise BenchError(f"{path} holds the input levels {[f'{step:g}' for step in steps]} A after its start, "
                         f"neither the staircase nor the sample's step")

    # Settled values at the end of each level, the zero hold's among them
    ends = [end for _, _, end in found[hold:]]

    def output(current):
        return columns["iout"][next(end for level, _, end in found[hold:] if same(level, current))]

    figures = {"gain_10na": output(10e-9) / 10e-9}
    if len(names) > 1:
        figures.update({
            "gain_100pa": output(100e-12) / 100e-12,
            "blocked_10na_pa": 1e12 * output(-10e-9),
            "zero_output_pa": 1e12 * output(0.0),
            "input_swing_mv": 1000 * max(abs(columns["vin"][end] - columns["vreference"][end])
                                         for end in ends),
            "supply_current_na": 1e9 * columns["isupply"][found[hold][2]],
        })
    return [(name, figures[name]) for name in names]


def rectify(folder):
    """Figures of the rectify bench as (name, value) pairs."""
    results = []
    for name, file in SINES:
        path = Path(folder) / file
        times, columns = read_run(path, ["amplitude_a", "frequency_hz", "delay_s"])
        amplitude, frequency, delay = (columns[key][0] for key in ("amplitude_a", "frequency_hz", "delay_s"))
        if amplitude <= 0 or frequency <= 0:
            raise BenchError(f"{path}: the sine's amplitude {amplitude:g} A or frequency {frequency:g} Hz "
                             f"is not positive")
        period = 1 / frequency
        largest = max(later - earlier for earlier, later in zip(times, times[1:]))
        if largest > period / 100 * (1 + 1e-6):
            raise BenchError(f"{path}: the transient took a step of {largest:g} s, longer than a hundredth "
                             f"of the period")

        found = levels(times, columns["iin"])
        hold, fault = start_of(path, columns, found)
        if fault:
            print(f"figures: {fault}", file=sys.stderr)
            results.append((name, failed(name)))
            continue
        if times[found[hold][2]] < delay - period / 100:
            raise BenchError(f"{path}: the zero hold ends at {times[found[hold][2]]:g} s, before the sine "
                             f"at {delay:g} s")

        # Two whole periods after two periods of settling
        mean = mean_over(times, columns["iout"], delay + 2 * period, delay + 4 * period)
        results.append((name, mean / (amplitude / math.pi)))
    return results


def ring_of(values, settled):
    """The largest excursion past the settled value against the first one, in percent.

    The first excursion starts where V(IIN) first leaves the settled value by a quarter of its
    largest distance, and ends where it crosses back. A first move of under a quarter of the largest
    is taken as part of the step and not as the first excursion.
    """
    deviations = [value - settled for value in values]
    largest = max(abs(deviation) for deviation in deviations)
    if largest <= 0:
        raise BenchError("V(IIN) does not move after the step")
    leave = next(index for index, deviation in enumerate(deviations) if abs(deviation) >= largest / 4)
    sense = math.copysign(1.0, deviations[leave])
    back = next((index for index in range(leave, len(deviations)) if sense * deviations[index] <= 0),
                len(deviations))
    first = max(sense * deviation for deviation in deviations[leave:back])
    reverse = max([0.0] + [-sense * deviation for deviation in deviations[back:]])
    return 100 * reverse / first


def ring(folder):
    """Figures of the ring bench as (name, value) pairs."""
    path = Path(folder) / "ring.dat"
    times, columns = read_run(path)
    found = levels(times, columns["iin"])
    hold, fault = start_of(path, columns, found)
    if fault:
        print(f"figures: {fault}", file=sys.stderr)
        return [(name, failed(name)) for name in RING_STEPS]
    wanted = [current for step in RING_STEPS.values() for current in step]
    if not same_currents([current for current, _, _ in found[hold + 1:]], wanted):
        raise BenchError(f"{path} holds the input levels {[f'{current:g}' for current, _, _ in found]} A, "
                         f"not the start and {[f'{current:g}' for current in wanted]}")

    # Each judged level from the sample before its step to its settled end
    results = []
    for name, (_, after) in RING_STEPS.items():
        _, first, last = next(level for level in found[hold + 1:] if same(level[0], after))
        values = columns["vin"][first - 1:last + 1]
        results.append((name, ring_of(values, values[-1])))
    return results


BENCHES = {"static": static, "rectify": rectify, "ring": ring}


def main(argv=None):
    return run(BENCHES, "remna.figures.classb", argv)


if __name__ == "__main__":
    sys.exit(main())
