"""Bench post scripts and their shared readers."""

import math
import os
import sys
import tomllib
from pathlib import Path


class BenchError(Exception):
    """A sweep that cannot be judged."""


def read_columns(path, names):
    """Columns of an ngspice wrdata file with vector names, scale first, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    columns = {name: [] for name in [header[0], *names]}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is garbled: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not finite: {' '.join(words)}")
        row = dict(zip(header, values))
        for name in columns:
            columns[name].append(row[name])
    scale = columns.pop(header[0])
    if len(scale) < 5:
        raise BenchError(f"{path} holds {len(scale)} points, too few to judge")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{path} does not rise steadily in {header[0]}")
    return scale, columns


def read_curve(path, names):
    """A quasi-static curve against its input column vin, as (vin, {name: values}).

    The input rises steadily to one peak and falls back through the same points. Each column is the
    mean of its two ramps at every input, which cancels the lag of a slow ramp to first order.
    """
    _, columns = read_columns(path, ["vin", *names])
    vin = columns.pop("vin")
    peak = max(range(len(vin)), key=vin.__getitem__)
    rising, falling = vin[:peak + 1], vin[peak:][::-1]
    if len(rising) < 5 or any(later <= earlier for earlier, later in zip(rising, rising[1:])):
        raise BenchError(f"{path} does not rise steadily in vin up to its peak at {vin[peak] * 1000:g} mV")
    step = (rising[-1] - rising[0]) / (len(rising) - 1)
    if len(falling) != len(rising) or any(abs(down - up) > 1e-6 * step for up, down in zip(rising, falling)):
        raise BenchError(f"{path} does not fall back in vin through the points of its rise "
                         f"({len(rising)} points up, {len(falling)} down)")
    return rising, {name: [(up + down) / 2 for up, down in zip(values[:peak + 1], values[peak:][::-1])]
                    for name, values in columns.items()}


def at(xs, ys, x):
    """y at x by linear interpolation, where x lies at least one step inside both ends of the sweep."""
    if not xs[1] <= x <= xs[-2]:
        raise BenchError(f"the judged point {x * 1000:g} mV lies outside the sweep from {xs[0] * 1000:g} mV "
                         f"to {xs[-1] * 1000:g} mV, or on its first or last step")
    high = next(index for index, value in enumerate(xs) if value >= x)
    if xs[high] == x:
        return ys[high]
    low = high - 1
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def mean_over(times, ys, start, stop):
    """Time average of y from start to stop, by the trapezoidal rule over the simulator's steps."""
    if not times[0] <= start < stop <= times[-1] * (1 + 1e-9):
        raise BenchError(f"the average from {start:g} s to {stop:g} s lies outside the run to {times[-1]:g} s")
    total = 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right <= left:
            continue
        span = times[index + 1] - times[index]
        y_left = ys[index] + (ys[index + 1] - ys[index]) * (left - times[index]) / span
        y_right = ys[index] + (ys[index + 1] - ys[index]) * (right - times[index]) / span
        total += (y_left + y_right) / 2 * (right - left)
    return total / (stop - start)


def judged_span(xs, columns, span):
    """The points of a curve within +-span, which it must reach on both sides."""
    reach = 1e-6 * (xs[1] - xs[0])
    if xs[0] > -span + reach or xs[-1] < span - reach:
        raise BenchError(f"the curve from {xs[0] * 1000:g} mV to {xs[-1] * 1000:g} mV does not reach "
                         f"+-{span * 1000:g} mV")
    inside = [index for index, x in enumerate(xs) if abs(x) <= span + reach]
    return [xs[index] for index in inside], {name: [values[index] for index in inside]
                                             for name, values in columns.items()}


def read_limits(path, row):
    """Bounds of a row of a limits file."""
    rows = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
    spec = rows[row]
    return spec.get("min", -math.inf), spec.get("max", math.inf)


def run(benches, program, argv=None):
    """Print one bench's figures as name = number and return the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in benches:
        print(f"usage: python -m {program} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = benches[argv[0]](folder)
    except BenchError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
