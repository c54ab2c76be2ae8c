"""Figures of the antibump benches, read back from the sweeps that the decks write."""

import math
import sys
from pathlib import Path

from . import BenchError, at, judged_span, mean_over, read_columns, read_curve, read_limits, run

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "antibump.limits.toml"

# Judged inputs in V
RATIO_POINT = 0.100
SYMMETRY_POINT = 0.050
FIT_FIRST = 0.002
FIT_LAST = 0.030
FIT_STEP = 0.0005
MODEL_SPAN = 0.150

# Printed in place of an exponent whose fit is undefined, so that the row fails
NO_EXPONENT = 0.0


def minimum_position(xs, ys):
    """Input at the least output, from a least-squares parabola through the five samples around the least one."""
    least = min(range(len(ys)), key=lambda index: ys[index])
    if not 2 <= least <= len(ys) - 3:
        raise BenchError(f"the least output lies at {xs[least] * 1000:g} mV, on the sweep's end")
    window = range(least - 2, least + 3)
    steps = [xs[index + 1] - xs[index] for index in range(least - 2, least + 2)]
    step = sum(steps) / len(steps)
    if max(steps) - min(steps) > 1e-6 * step:
        raise BenchError(f"the sweep's steps around {xs[least] * 1000:g} mV are uneven")

    # Fit y = c + b k + a (k^2 - 2) over k = -2..2, whose terms are orthogonal
    ks = [-2, -1, 0, 1, 2]
    slope = sum(k * ys[index] for k, index in zip(ks, window)) / 10
    curve = sum((k * k - 2) * ys[index] for k, index in zip(ks, window)) / 14
    if curve <= 0:
        raise BenchError(f"the output does not curve upwards around {xs[least] * 1000:g} mV")
    return xs[least] - step * slope / (2 * curve)


def exponent(xs, ys, sign):
    """Least-squares slope of ln(I(v) - I(0)) against ln|v| from 2 mV to 30 mV on one side.

    Returns None where a rise on that side is not positive.
    """
    zero = at(xs, ys, 0.0)
    count = round((FIT_LAST - FIT_FIRST) / FIT_STEP)
    points = []
    for index in range(count + 1):
        magnitude = FIT_FIRST + index * FIT_STEP
        rise = at(xs, ys, sign * magnitude) - zero
        if rise <= 0:
            return None
        points.append((math.log(magnitude), math.log(rise)))
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def limits(row):
    """Bounds of a row of the antibump specification."""
    return read_limits(LIMITS, row)


def within(value, row):
    low, high = limits(row)
    return value is not None and low <= value <= high


def transfer(folder):
    """Figures of the transfer bench as (name, value) pairs."""
    xs, columns = read_curve(Path(folder) / "transfer.dat", ["iout", "isupply"])
    current = columns["iout"]
    zero = at(xs, current, 0.0)
    if zero <= 0:
        raise BenchError(f"the output current at 0 mV is {zero:g} A, not positive")
    ratio_pos = at(xs, current, RATIO_POINT) / zero
    ratio_neg = at(xs, current, -RATIO_POINT) / zero
    symmetry = at(xs, current, SYMMETRY_POINT) / at(xs, current, -SYMMETRY_POINT)
    exponent_pos = exponent(xs, current, 1)
    exponent_neg = exponent(xs, current, -1)
    return [
        ("min_position_mv", 1000 * minimum_position(xs, current)),
        ("ratio_pos_100mv", ratio_pos),
        ("ratio_neg_100mv", ratio_neg),
        ("ratio_pos_neg_50mv", symmetry),
        ("exponent_pos", NO_EXPONENT if exponent_pos is None else exponent_pos),
        ("exponent_neg", NO_EXPONENT if exponent_neg is None else exponent_neg),
        ("supply_current_na", 1e9 * max(columns["isupply"])),
        ("symmetry_50mv_met", int(within(symmetry, "symmetry_50mv"))),
        ("exponent_pos_met", int(within(exponent_pos, "exponent_pos"))),
        ("exponent_neg_met", int(within(exponent_neg, "exponent_neg"))),
    ]


def quasi_static_rise(xs, ys, amplitude, points=720):
    """Mean rise over I(0) that the DC curve gives for a sine of the amplitude."""
    zero = at(xs, ys, 0.0)
    samples = [at(xs, ys, amplitude * math.sin(2 * math.pi * (index + 0.5) / points)) for index in range(points)]
    return sum(samples) / points - zero


def speechband(folder):
    """Figures of the speech-band bench as (name, value) pairs."""
    folder = Path(folder)
    xs, dc = read_curve(folder / "speechband_dc.dat", ["iout"])
    times, tran = read_columns(folder / "speechband_tran.dat", ["iout", "amplitude_v", "frequency_hz"])
    amplitude, frequency = tran["amplitude_v"][0], tran["frequency_hz"][0]
    if amplitude <= 0 or frequency <= 0:
        raise BenchError(f"the sine's amplitude {amplitude:g} V or frequency {frequency:g} Hz is not positive")
    period = 1 / frequency
    largest = max(later - earlier for earlier, later in zip(times, times[1:]))
    if largest > min(25e-6, period / 100) * (1 + 1e-6):
        raise BenchError(f"the transient took a step of {largest:g} s, longer than 25 us or a hundredth "
                         f"of the period")
    expected = quasi_static_rise(xs, dc["iout"], amplitude)
    if expected <= 0:
        raise BenchError(f"the DC curve gives a mean rise of {expected:g} A, not positive")
    rise = mean_over(times, tran["iout"], 4 * period, 8 * period) - at(xs, dc["iout"], 0.0)
    return [("square_ratio_2khz", rise / expected)]


def model(folder):
    """Figures of the model bench, the compiled model against the cell, as (name, value) pairs."""
    xs, columns = read_curve(Path(folder) / "model.dat", ["icell", "imodel"])
    xs, columns = judged_span(xs, columns, MODEL_SPAN)
    cell, fitted = columns["icell"], columns["imodel"]
    for name, values in (("cell", cell), ("model", fitted)):
        least = min(values)
        if least <= 0:
            raise BenchError(f"the {name}'s output current falls to {least:g} A, not positive")
    worst = max(abs(one - other) / other for one, other in zip(fitted, cell))
    ratio_cell = at(xs, cell, RATIO_POINT) / at(xs, cell, 0.0)
    ratio_model = at(xs, fitted, RATIO_POINT) / at(xs, fitted, 0.0)
    return [
        ("model_worst_error_pct", 100 * worst),
        ("model_ratio_error_pct", 100 * (ratio_model - ratio_cell) / ratio_cell),
        ("model_min_offset_mv", 1000 * (minimum_position(xs, fitted) - minimum_position(xs, cell))),
    ]


BENCHES = {"transfer": transfer, "speechband": speechband, "model": model}


def main(argv=None):
    return run(BENCHES, "remna.figures.antibump", argv)


if __name__ == "__main__":
    sys.exit(main())
