"""Figures of the class-B mirror's benches on made-up runs."""

import math
import tomllib
from collections import namedtuple
from pathlib import Path

import pytest

from remna.figures import BenchError, read_columns, read_limits
from remna.figures import classb as figures

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "classb.limits.toml"
BENCHES = ("static", "rectify", "ring")

VREF = 1.65
RAMP = 10e-6
DELAY = 0.1
SINES = {"rectify_100pa_16hz.dat": (100e-12, 16.0), "rectify_10na_16hz.dat": (10e-9, 16.0),
         "rectify_100pa_160hz.dat": (100e-12, 160.0)}

# A level holds its current up to end, and its columns settle to these values at its last point
Level = namedtuple("Level", "current end vin iout isupply", defaults=(0.001, 0.0, 3e-9))
Point = namedtuple("Point", "time current index since fraction")


def timeline(levels, step):
    """Points of a run that holds each level up to its end and ramps to the next one in 10 us.

    A point halfway up each ramp carries the mean current and belongs to the level it ramps to.
    """
    points, begin = [], 0.0
    for index, level in enumerate(levels):
        first = begin
        if index:
            middle = (levels[index - 1].current + level.current) / 2
            points.append(Point(begin + RAMP / 2, middle, index, RAMP / 2, 0.0))
            first = begin + RAMP
        count = math.ceil((level.end - first) / step)
        for number in range(count + 1):
            time = first + (level.end - first) * number / count
            points.append(Point(time, level.current, index, time - begin, number / count))
        begin = level.end
    return points


def settling(point, final, extra):
    """A column that starts off by extra on each level and reaches final at its last point.

    The start level is flat, as the run begins at its operating point.
    """
    return final + (0.0 if point.index == 0 else extra * (1 - point.fraction))


def write_run(path, names, rows):
    lines = [" time " + " ".join(names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Static staircase
def static_levels(sample=False):
    """Levels of the static deck, settling to values of a good cell."""
    start = [Level(-1e-9, 1e-3, 0.002, 0.0, 2.9e-9), Level(0.0, 100e-3, 0.001, 0.3e-12, 3.1e-9)]
    if sample:
        return start + [Level(10e-9, 120e-3, 0.012, 9.98e-9)]
    return start + [Level(-10e-9, 125e-3, -0.020, 0.5e-12), Level(-1e-9, 135e-3, -0.010, 0.2e-12),
                    Level(-100e-12, 145e-3, -0.003, 0.1e-12), Level(100e-12, 175e-3, 0.003, 99e-12),
                    Level(1e-9, 185e-3, 0.008, 1.01e-9), Level(10e-9, 195e-3, 0.015, 10.05e-9)]


STATIC_FIGURES = {"gain_10na": 1.005, "gain_100pa": 0.99, "blocked_10na_pa": 0.5, "zero_output_pa": 0.3,
                  "input_swing_mv": 20.0, "supply_current_na": 3.1}


def write_static(folder, levels=None, vref=VREF, step=100e-6):
    levels = levels or static_levels()
    stop = levels[-1].end

    def row(point):
        level = levels[point.index]
        return (point.time, vref + settling(point, level.vin, 0.015), vref, point.current,
                settling(point, level.iout, 0.3 * abs(level.iout) + 4e-12),
                settling(point, level.isupply, 1e-9), stop)

    write_run(folder / "static.dat", ["vin", "vreference", "iin", "iout", "isupply", "stop_s"],
              map(row, timeline(levels, step)))


def replaced(levels, current, **values):
    """Levels with the values of the one at current after the start replaced."""
    return levels[:1] + [level._replace(**values) if level.current == current else level for level in levels[1:]]


# Rectify sines
def rectify_levels(delay=DELAY):
    """Start and zero hold ahead of each sine."""
    return [Level(-1e-9, 1e-3, 0.002, 0.0), Level(0.0, delay, 0.001, 0.2e-12)]


def write_rectify(folder, levels=None, gains=None, output=None, step_share=1 / 400, written=None):
    """The three sine runs with IOUT the rectified input times its figure's gain.

    With output, IOUT is output(periods since the delay, IIN) instead.
    """
    levels = levels or rectify_levels()
    delay = levels[-1].end
    for name, file in figures.SINES:
        amplitude, frequency = SINES[file]
        period = 1 / frequency
        stop = DELAY + 4 * period
        gain = (gains or {}).get(name, 1.0)
        columns = {"amplitude_a": amplitude, "frequency_hz": frequency, "delay_s": DELAY, "stop_s": stop}
        columns.update(written or {})

        def row(point):
            if point.index < len(levels):
                level = levels[point.index]
                vin = settling(point, level.vin, 0.015)
                current = point.current
                iout = settling(point, level.iout, 4e-12)
            else:
                current = amplitude * math.sin(2 * math.pi * frequency * (point.time - delay))
                vin = 0.001 + 0.01 * current / amplitude
                iout = output((point.time - delay) * frequency, current) if output else gain * max(0.0, current)
            return (point.time, VREF + vin, VREF, current, iout, *columns.values())

        points = timeline([*levels, Level(math.nan, stop)], step_share * period)
        write_run(folder / file, ["vin", "vreference", "iin", "iout", *columns], map(row, points))


# Ring steps
def ring_levels():
    return [Level(-1e-9, 1e-3, 0.002, 0.0), Level(0.0, 100e-3, 0.001, 0.2e-12), Level(20e-12, 150e-3, 0.0012),
            Level(40e-12, 200e-3, 0.0014), Level(50e-12, 250e-3, 0.0015), Level(100e-12, 300e-3, 0.0018)]


def damped(final, amplitude, decay, frequency):
    """V(IIN) less vref after a step, as a damped cosine about its final value."""
    return lambda since: final + amplitude * math.exp(-decay * since) * math.cos(2 * math.pi * frequency * since)


def held(final, first, back):
    """V(IIN) less vref that sits first off its final value, then back past it, then settles."""
    return lambda since: final + (first if since < 3e-3 else -back if since < 6e-3 else 0.0)


GOOD_RING = {40e-12: damped(0.0014, 0.004, 1200.0, 250.0), 100e-12: damped(0.0018, 0.006, 1200.0, 250.0)}


def write_ring(folder, levels=None, shapes=None, step=50e-6):
    """The ring run, V(IIN) at each step after the start following shapes[current](time since the step)."""
    levels = levels or ring_levels()
    shapes = {**GOOD_RING, **(shapes or {})}
    stop = levels[-1].end

    def row(point):
        level = levels[point.index]
        shape = shapes.get(level.current) if point.index > 1 else None
        vin = shape(point.since) if shape else settling(point, level.vin, 0.004)
        return (point.time, VREF + vin, VREF, point.current, settling(point, level.iout, 4e-12), stop)

    write_run(folder / "ring.dat", ["vin", "vreference", "iin", "iout", "stop_s"], map(row, timeline(levels, step)))


# Benches by name
def sample_levels():
    return static_levels(sample=True)


def write_sample(folder, levels=None):
    write_static(folder, levels or sample_levels())


WRITERS = {"static": write_static, "sample": write_sample, "rectify": write_rectify, "ring": write_ring}
LEVELS = {"static": static_levels, "sample": sample_levels, "rectify": rectify_levels, "ring": ring_levels}
FILES = {"static": "static.dat", "sample": "static.dat", "rectify": figures.SINES[0][1], "ring": "ring.dat"}


def read(bench, folder):
    return dict(figures.BENCHES["static" if bench == "sample" else bench](folder))


def bench_rows():
    """Rows of the limits file on the three benches, without the Monte Carlo statistics."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return [row for row in rows if row["figure"].split(".")[0] in BENCHES and "statistic" not in row]


def rows_of(bench, name):
    return [read_limits(LIMITS, row["name"]) for row in bench_rows()
            if row["figure"] == f"{'static' if bench == 'sample' else bench}.{name}"]


def within_rows(bench, name, value):
    return all(low <= value <= high for low, high in rows_of(bench, name))


# Static figures
def test_static_figures_come_from_the_last_point_of_each_level(tmp_path):
    write_static(tmp_path)
    found = read("static", tmp_path)
    print(found)
    assert list(found) == list(STATIC_FIGURES)
    assert found == pytest.approx(STATIC_FIGURES, rel=1e-9)


def test_early_points_of_each_level_are_off(tmp_path):
    write_static(tmp_path)
    _, columns = read_columns(tmp_path / "static.dat", ["iin", "iout"])
    top = [iout for iin, iout in zip(columns["iin"], columns["iout"]) if iin == 10e-9]
    print(f"IOUT at 10 nA: first {top[0]:.4g} A, mean {sum(top) / len(top):.4g} A, last {top[-1]:.4g} A")
    assert top[-1] == pytest.approx(10.05e-9)
    assert top[0] > 1.2 * top[-1] and sum(top) / len(top) > 1.1 * top[-1]


def test_mismatch_sample_gives_the_gain_at_10_na_alone(tmp_path):
    write_sample(tmp_path)
    found = read("sample", tmp_path)
    print(found)
    assert found == pytest.approx({"gain_10na": 0.998}, rel=1e-9)


@pytest.mark.parametrize("vref", [1.5, 1.8])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", ["early", "late"])
def test_input_swing_is_the_greatest_distance_from_vref(tmp_path, vref, sign, order):
    largest, other = sign * 0.031, -sign * 0.027
    early, late = (largest, other) if order == "early" else (other, largest)
    levels = replaced(replaced(static_levels(), -10e-9, vin=early), 10e-9, vin=late)
    write_static(tmp_path, levels, vref=vref)
    found = read("static", tmp_path)["input_swing_mv"]
    print(f"vref {vref} V, -10 nA at {1000 * early:+.0f} mV, +10 nA at {1000 * late:+.0f} mV: swing {found:.4f} mV")
    assert found == pytest.approx(31.0, rel=1e-6)


def test_level_a_hair_off_its_current_is_still_read(tmp_path):
    levels = static_levels()
    levels[-1] = levels[-1]._replace(current=10e-9 * (1 + 1e-8))
    write_static(tmp_path, levels)
    found = read("static", tmp_path)
    print(found)
    assert found == pytest.approx(STATIC_FIGURES, rel=1e-6)


# Limits of every row
MARGIN = 1e-3
STATIC_KNOBS = {"gain_10na": (10e-9, "iout", 10e-9), "gain_100pa": (100e-12, "iout", 100e-12),
                "blocked_10na_pa": (-10e-9, "iout", 1e-12), "zero_output_pa": (0.0, "iout", 1e-12),
                "input_swing_mv": (10e-9, "vin", 1e-3), "supply_current_na": (0.0, "isupply", 1e-9)}
RING_STEPS = {"ring_40pa_pct": 40e-12, "ring_100pa_pct": 100e-12}


def figure_at(folder, figure, value):
    """The figure read back from a run made so that it reads value."""
    bench, name = figure.split(".")
    if bench == "static":
        current, column, scale = STATIC_KNOBS[name]
        write_static(folder, replaced(static_levels(), current, **{column: value * scale}))
    elif bench == "rectify":
        write_rectify(folder, gains={name: value})
    else:
        write_ring(folder, shapes={RING_STEPS[name]: held(0.0015, 0.004, 0.004 * value / 100)})
    return read(bench, folder)[name]


def bound_cases(limits=LIMITS, rows=None):
    """A case just inside and one just past each finite bound of the rows, by default the benches' rows here."""
    cases = []
    for row in bench_rows() if rows is None else rows:
        for side, bound in zip(("min", "max"), read_limits(limits, row["name"])):
            if math.isfinite(bound):
                cases += [pytest.param(row["name"], row["figure"], side, where, id=f"{row['name']}-{side}-{where}")
                          for where in ("inside", "past")]
    return cases


@pytest.mark.parametrize("row, figure, side, where", bound_cases())
def test_figure_just_inside_and_just_past_each_bound(tmp_path, row, figure, side, where):
    low, high = read_limits(LIMITS, row)
    bound = low if side == "min" else high
    outward = 1 if side == "max" else -1
    value = bound + (outward if where == "past" else -outward) * MARGIN * abs(bound)
    found = figure_at(tmp_path, figure, value)
    print(f"{row}: made {value:.6g} against {side} {bound:g}, read {found:.6g}")
    assert (low <= found <= high) == (where == "inside")


def test_rows_cover_every_figure_that_the_benches_print(tmp_path):
    write_static(tmp_path)
    write_rectify(tmp_path)
    write_ring(tmp_path)
    printed = {f"{bench}.{name}" for bench in BENCHES for name in read(bench, tmp_path)}
    named = {row["figure"] for row in tomllib.loads(LIMITS.read_text())["spec"]
             if row["figure"].split(".")[0] in BENCHES}
    print(sorted(printed))
    assert printed == named == {row["figure"] for row in bench_rows()}


# Ring against a hand calculation
@pytest.mark.parametrize("name", RING_STEPS)
@pytest.mark.parametrize("share", [0.05, 0.1])
def test_ring_of_a_damped_cosine(tmp_path, name, share):
    frequency = 1000.0
    decay = share * 2 * math.pi * frequency
    write_ring(tmp_path, shapes={RING_STEPS[name]: damped(0.0015, 0.005, decay, frequency)}, step=10e-6)
    found = read("ring", tmp_path)[name]
    hand = 100 * math.exp(-decay * math.pi / (2 * math.pi * frequency))
    print(f"{name}: decay {decay:.1f} /s at {frequency:g} Hz: ring {found:.3f} %, hand {hand:.3f} %")
    assert found == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_of_an_exponential_approach_is_zero(tmp_path, sign):
    approach = {current: lambda since: 0.0015 + sign * 0.005 * math.exp(-since / 2e-3)
                for current in RING_STEPS.values()}
    write_ring(tmp_path, shapes=approach)
    found = read("ring", tmp_path)
    print(found)
    assert found == {name: 0.0 for name in RING_STEPS}


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("order", ["largest first", "largest last"])
def test_ring_of_takes_the_largest_reverse_excursion(sense, order):
    backs = [-0.5, -0.2, -0.3] if order == "largest first" else [-0.3, -0.2, -0.5]
    deviations = [0.1, 0.6, 1.0, 0.7, backs[0], 0.4, backs[1], 0.2, backs[2], 0.0]
    values = [VREF + sense * 0.004 * deviation for deviation in deviations]
    found = figures.ring_of(values, values[-1])
    print(f"sense {sense:+d}, {order}: ring {found:.4f} %")
    assert found == pytest.approx(50.0, rel=1e-6)


def test_ring_of_a_swing_that_grows_after_the_first_excursion():
    deviations = [0.0, 3.0, 5.0, 3.0, -2.0, -8.0, -4.0, 0.0, 1.0, 0.0]
    found = figures.ring_of([VREF + 0.001 * deviation for deviation in deviations], VREF)
    print(f"first excursion +5 mV, then -8 mV: ring {found:.1f} %")
    assert found == pytest.approx(160.0, rel=1e-6)


# Rectify against a hand calculation
@pytest.mark.parametrize("gain", [1.0, 1.2])
def test_mean_ratio_of_a_rectified_sine(tmp_path, gain):
    write_rectify(tmp_path, gains={name: gain for name, _ in figures.SINES})
    found = read("rectify", tmp_path)
    print(found)
    assert list(found) == [name for name, _ in figures.SINES]
    assert found == pytest.approx({name: gain for name, _ in figures.SINES}, rel=0.002)


def test_settling_periods_leave_the_mean_ratio(tmp_path):
    def unsettled(periods, current):
        if periods < 1.99:
            return 3 * max(0.0, current) + 50e-12
        return max(0.0, current)

    write_rectify(tmp_path)
    clean = read("rectify", tmp_path)
    write_rectify(tmp_path, output=unsettled)
    found = read("rectify", tmp_path)
    print(f"clean {clean}, settling {found}")
    assert found == pytest.approx(clean, rel=1e-9)


@pytest.mark.parametrize("share, passes", [(1 / 100, True), (1 / 95, False), (1 / 50, False)])
def test_transient_step_limit(tmp_path, share, passes):
    write_rectify(tmp_path, step_share=share)
    if passes:
        found = read("rectify", tmp_path)
        print(f"step of {share:.4f} period: {found}")
        assert found == pytest.approx({name: 1.0 for name, _ in figures.SINES}, rel=0.005)
    else:
        with pytest.raises(BenchError, match="hundredth"):
            read("rectify", tmp_path)


def test_one_long_step_fails(tmp_path):
    write_rectify(tmp_path)
    path = tmp_path / FILES["rectify"]
    lines = path.read_text().splitlines()
    middle = len(lines) * 3 // 4
    path.write_text("\n".join(lines[:middle] + lines[middle + 4:]) + "\n")
    with pytest.raises(BenchError, match="hundredth"):
        read("rectify", tmp_path)


@pytest.mark.parametrize("column, value", [("amplitude_a", 0.0), ("amplitude_a", -100e-12), ("frequency_hz", 0.0),
                                           ("frequency_hz", -16.0)])
def test_sine_that_is_not_positive_fails(tmp_path, column, value):
    write_rectify(tmp_path, written={column: value})
    with pytest.raises(BenchError, match="not positive"):
        read("rectify", tmp_path)


# Start of every run
FAILED = {"gain": figures.FAILED_RATIO, "mean": figures.FAILED_RATIO}


@pytest.mark.parametrize("bench", ["static", "sample", "rectify", "ring"])
@pytest.mark.parametrize("where", ["start", "hold"])
@pytest.mark.parametrize("column, value, passes", [
    ("vin", 0.051, False), ("vin", -0.051, False), ("iout", 2.1e-12, False), ("iout", -2.1e-12, False),
    ("vin", 0.049, True), ("vin", -0.049, True), ("iout", 1.9e-12, True), ("iout", -1.9e-12, True)])
def test_start_that_is_off_fails_every_figure(tmp_path, bench, where, column, value, passes):
    levels = LEVELS[bench]()
    index = 0 if where == "start" else 1
    levels[index] = levels[index]._replace(**{column: value})
    WRITERS[bench](tmp_path, levels=levels)
    found = read(bench, tmp_path)
    print(f"{bench}, {column} {value:g} at {where}: {found}")
    for name, figure in found.items():
        failed = FAILED.get(name.split("_")[0], figures.FAILED_MAGNITUDE)
        assert (figure == failed) != passes
        assert within_rows(bench, name, figure) == passes


@pytest.mark.parametrize("bench", ["static", "sample", "rectify", "ring"])
def test_run_from_zero_input_with_its_start_off_fails_every_figure(tmp_path, bench):
    levels = LEVELS[bench]()[1:]
    levels[0] = levels[0]._replace(vin=0.051)
    WRITERS[bench](tmp_path, levels=levels)
    found = read(bench, tmp_path)
    print(found)
    assert all(not within_rows(bench, name, figure) for name, figure in found.items())


# Runs that cannot be judged
def drop_column(path, column):
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(column)
    path.write_text("".join(" " + " ".join(row[:index] + row[index + 1:]) + "\n" for row in rows))


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def cut_end(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")


CORRUPTIONS = {
    "missing": (lambda path: path.unlink(), "missing"),
    "empty": (lambda path: path.write_text(""), "empty"),
    "garbled": (lambda path: edit_line(path, 6, lambda line: line.replace("e-", "x-", 1)), "garbled"),
    "short": (lambda path: edit_line(path, 6, lambda line: line.rsplit(" ", 1)[0]), "values"),
    "no-iout": (lambda path: drop_column(path, "iout"), "no column iout"),
    "no-stop": (lambda path: drop_column(path, "stop_s"), "no column stop_s"),
    "early": (cut_end, "before the deck's stop"),
}


@pytest.mark.parametrize("bench", ["static", "rectify", "ring"])
@pytest.mark.parametrize("corruption", CORRUPTIONS)
def test_broken_file_fails(tmp_path, bench, corruption):
    change, words = CORRUPTIONS[corruption]
    WRITERS[bench](tmp_path)
    change(tmp_path / FILES[bench])
    with pytest.raises(BenchError, match=words) as error:
        read(bench, tmp_path)
    print(error.value)


@pytest.mark.parametrize("bench, column", [("static", "isupply"), ("rectify", "delay_s"),
                                           ("rectify", "amplitude_a"), ("ring", "vreference")])
def test_missing_column_fails(tmp_path, bench, column):
    WRITERS[bench](tmp_path)
    drop_column(tmp_path / FILES[bench], column)
    with pytest.raises(BenchError, match=f"no column {column}"):
        read(bench, tmp_path)


@pytest.mark.parametrize("bench", ["static", "sample", "rectify", "ring"])
@pytest.mark.parametrize("start", ["2na-out", "no-start", "no-hold"])
def test_run_without_the_start_fails(tmp_path, bench, start):
    levels = LEVELS[bench]()
    if start == "2na-out":
        levels[0] = levels[0]._replace(current=-2e-9)
    else:
        del levels[0 if start == "no-start" else 1]
    WRITERS[bench](tmp_path, levels=levels)
    with pytest.raises(BenchError, match="start") as error:
        read(bench, tmp_path)
    print(error.value)


@pytest.mark.parametrize("bench, current, other", [
    ("static", -10e-9, -5e-9), ("static", 100e-12, 200e-12), ("sample", 10e-9, 1e-9), ("ring", 40e-12, 30e-12),
    ("ring", 100e-12, 50e-12)])
def test_staircase_with_other_levels_fails(tmp_path, bench, current, other):
    levels = [level._replace(current=other) if level.current == current else level for level in LEVELS[bench]()]
    WRITERS[bench](tmp_path, levels=levels)
    with pytest.raises(BenchError, match="levels") as error:
        read(bench, tmp_path)
    print(error.value)


def test_staircase_with_a_level_too_many_fails(tmp_path):
    write_static(tmp_path, static_levels() + [Level(20e-9, 205e-3)])
    with pytest.raises(BenchError, match="neither the staircase"):
        read("static", tmp_path)


def test_sine_that_starts_ahead_of_its_delay_fails(tmp_path):
    write_rectify(tmp_path, levels=rectify_levels(DELAY - 0.02))
    with pytest.raises(BenchError, match="sine"):
        read("rectify", tmp_path)


def test_ring_step_that_leaves_vin_still_fails(tmp_path):
    write_ring(tmp_path, shapes={40e-12: lambda since: 0.0014})
    with pytest.raises(BenchError, match="does not move"):
        read("ring", tmp_path)


# Command line
def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    write_static(tmp_path)
    edit_line(tmp_path / "static.dat", 9, lambda line: line.replace("e", "?", 1))
    assert figures.main(["static", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "garbled" in error


@pytest.mark.parametrize("bench", BENCHES)
def test_main_prints_name_equals_number(tmp_path, capsys, bench):
    WRITERS[bench](tmp_path)
    expected = read(bench, tmp_path)
    capsys.readouterr()
    assert figures.main([bench, str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    printed = dict(line.split(" = ") for line in lines)
    assert list(printed) == list(expected)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(expected, rel=1e-5)
