"""Figures of the neuron's benches on made-up runs."""

import bisect
import math
import tomllib
from collections import namedtuple
from pathlib import Path

import pytest

from remna.figures import BenchError, read_limits
from remna.figures import neuron as figures
from test_classb_figures import bound_cases

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "neuron.limits.toml"
BENCHES = ("rate", "ratio", "leak")

VDD = 3.3
EDGE = 50e-9
BUMP = 2e-6
WIDTH = 5e-6
FIRST = 0.2e-3
BASE = 2e-9
CHARGE = 10e-12
PERIOD = 1.25e-3
POINTS = 400

RATE_STOP = 8e-3
RATIO_STOPS = {"10na": 1e-3, "1na": 8e-3, "100pa": 60e-3}
RATIO_RATES = {"10na": 8000.0, "1na": 800.0, "100pa": 80.0}
REST_STOP = 20e-3
LEAK_STOP = 0.5
LEAK_FIRST = 0.05
LEAK_RATE = 8.0
REFERENCE = 1.5e-9

# The rest run's ICELL settles to 2 nA by a quarter of the run and climbs to 4 nA at its end
REST_CELL = [(0.0, 20e-9), (REST_STOP / 4, 2e-9), (REST_STOP / 2, 2e-9), (REST_STOP, 4e-9)]
REST_CELL_MEAN = 3e-9

Spike = namedtuple("Spike", "rise width peak", defaults=(WIDTH, VDD))

# Spike of a bias still settling from the operating point
STARTUP = Spike(1e-3, 20e-6)


# Made-up runs
def train(period, stop, first=FIRST, width=WIDTH, count=None):
    """Spikes a period apart from first, as many as fall before stop unless count is given."""
    if count is None:
        count = math.floor((stop - first - width - EDGE) / period) + 1
    return [Spike(first + number * period, width) for number in range(count)]


def spike_shape(spikes, bumps=()):
    """Corners of SPIKE, whose edges of EDGE cross VDD/2 exactly at each rise and fall, with bumps as (time, level)."""
    corners = [(0.0, 0.0)]
    for spike in spikes:
        share = VDD / 2 / spike.peak
        fall = spike.rise + spike.width
        corners += [(spike.rise - share * EDGE, 0.0), (spike.rise + (1 - share) * EDGE, spike.peak),
                    (fall - (1 - share) * EDGE, spike.peak), (fall + share * EDGE, 0.0)]
    for time, level in bumps:
        corners += [(time - BUMP, 0.0), (time, level), (time + BUMP, 0.0)]
    return sorted(corners)


def cell_current(spikes, charge=CHARGE, base=BASE):
    """Corners of ICELL: base, plus a pulse that holds exactly charge from each rise to its fall."""
    corners = [(0.0, base)]
    for spike in spikes:
        pulse = charge / (spike.width - EDGE)
        fall = spike.rise + spike.width
        corners += [(spike.rise, base), (spike.rise + EDGE, base + pulse), (fall - EDGE, base + pulse),
                    (fall, base)]
    return corners


def gap_middles(spikes):
    return [(spike.rise + spike.width + after.rise) / 2 for spike, after in zip(spikes, spikes[1:])]


def sampled(corners, times):
    """Values of the line through corners at rising times, held past the last corner."""
    values, index = [], 0
    for time in times:
        while index + 1 < len(corners) and corners[index + 1][0] <= time:
            index += 1
        (left, low), (right, high) = corners[index], corners[min(index + 1, len(corners) - 1)]
        values.append(low if right <= left else low + (high - low) * (time - left) / (right - left))
    return values


def write_run(path, stop, columns, points=POINTS):
    """A run on a grid and at every corner up to stop, each column a line through its corners or a constant."""
    shapes = {name: shape for name, shape in columns.items() if isinstance(shape, list)}
    corners = sorted({time for shape in shapes.values() for time, _ in shape if 0 <= time <= stop})
    near = 1e-9 * stop

    def clear(time):
        index = bisect.bisect_left(corners, time)
        return all(abs(time - corners[other]) > near for other in (index - 1, index) if 0 <= other < len(corners))

    grid = [stop * number / points for number in range(points + 1)]
    times = sorted(corners + [time for time in grid if clear(time)])
    values = [sampled(shape, times) if name in shapes else [shape] * len(times) for name, shape in columns.items()]
    lines = [" time " + " ".join(columns)]
    lines += [" " + " ".join(f"{value:.15e}" for value in row) for row in zip(times, *values)]
    path.write_text("\n".join(lines) + "\n")


def write_rate(folder, spikes=None, stop=RATE_STOP, bumps=(), charge=CHARGE):
    spikes = train(PERIOD, stop) if spikes is None else spikes
    write_run(folder / "rate.dat", stop, {"spike": spike_shape(spikes, bumps), "icell": cell_current(spikes, charge),
                                          "supply": VDD, "stop_s": stop})


def write_ratio(folder, rates=None, counts=None):
    rates = {**RATIO_RATES, **(rates or {})}
    for name, file in figures.RATIO_RUNS.items():
        stop = RATIO_STOPS[name]
        spikes = train(1 / rates[name], stop, count=(counts or {}).get(name))
        write_run(folder / file, stop, {"spike": spike_shape(spikes), "supply": VDD, "stop_s": stop})


def write_leak(folder, rest=(), below=(), above=None, reference=REFERENCE):
    above = train(1 / LEAK_RATE, LEAK_STOP, first=LEAK_FIRST) if above is None else above
    write_run(folder / "leak_rest.dat", REST_STOP, {"spike": spike_shape(rest), "supply": VDD, "icell": REST_CELL,
                                                    "ireference": reference, "stop_s": REST_STOP})
    for file, spikes in (("leak_5pa.dat", below), ("leak_40pa.dat", above)):
        write_run(folder / file, LEAK_STOP, {"spike": spike_shape(spikes), "supply": VDD, "stop_s": LEAK_STOP})


WRITERS = {"rate": write_rate, "ratio": write_ratio, "leak": write_leak}


def read(bench, folder):
    return dict(figures.BENCHES[bench](folder))


def bench_rows():
    """Rows of the limits file on the three benches, without the Monte Carlo statistics."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return [row for row in rows if row["figure"].split(".")[0] in BENCHES and "statistic" not in row]


# Figures of a clean train
def test_rate_figures_of_a_clean_train(tmp_path):
    write_rate(tmp_path)
    found = read("rate", tmp_path)
    print(found)
    assert list(found) == ["rate_1na_hz", "spike_width_us", "spike_high_margin_v", "spike_low_v",
                           "charge_per_spike_pc"]
    assert found["rate_1na_hz"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert found["spike_width_us"] == pytest.approx(1e6 * WIDTH, rel=1e-6)
    assert found["spike_high_margin_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["spike_low_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["charge_per_spike_pc"] == pytest.approx(1e12 * (BASE * PERIOD + CHARGE), rel=1e-6)


@pytest.mark.parametrize("period, first", [(1.0e-3, 0.1e-3), (2.1e-3, 0.7e-3)])
def test_rate_is_taken_over_whole_periods_after_the_first_spike(tmp_path, period, first):
    spikes = train(period, RATE_STOP, first=first)
    write_rate(tmp_path, spikes)
    found = read("rate", tmp_path)
    hand = (len(spikes) - 1) / (spikes[-1].rise - spikes[0].rise)
    print(f"{len(spikes)} spikes from {first * 1e3:g} ms, period {period * 1e3:g} ms: {found}")
    assert found["rate_1na_hz"] == pytest.approx(hand, rel=1e-6)
    assert found["charge_per_spike_pc"] == pytest.approx(1e12 * (BASE * period + CHARGE), rel=1e-6)


def test_spike_low_is_the_highest_bump_between_spikes(tmp_path):
    spikes = train(PERIOD, RATE_STOP)
    levels = [0.02, 0.06, 0.03, 0.05, 0.01, 0.04]
    write_rate(tmp_path, spikes, bumps=list(zip(gap_middles(spikes), levels)))
    found = read("rate", tmp_path)["spike_low_v"]
    print(f"bumps {levels} V: spike low {found:.6g} V")
    assert found == pytest.approx(0.06, rel=1e-6)


@pytest.mark.parametrize("share, expected", [(figures.EDGE_SHARE / 2, 0.05), (1 - figures.EDGE_SHARE / 2, 0.05),
                                             (figures.EDGE_SHARE * 1.5, 1.0), (1 - figures.EDGE_SHARE * 1.5, 1.0)])
def test_spike_low_leaves_out_the_ends_of_each_gap(tmp_path, share, expected):
    spikes = train(PERIOD, RATE_STOP)
    fall, rise = spikes[2].rise + spikes[2].width, spikes[3].rise
    bumps = [(middle, 0.05) for middle in gap_middles(spikes)] + [(fall + share * (rise - fall), 1.0)]
    write_rate(tmp_path, spikes, bumps=sorted(bumps))
    found = read("rate", tmp_path)["spike_low_v"]
    print(f"1 V bump at {share:.0%} of a gap: spike low {found:.6g} V")
    assert found == pytest.approx(expected, rel=1e-6)


def test_spike_cut_by_the_end_of_the_run_counts_only_in_the_rate(tmp_path):
    spikes = train(PERIOD, RATE_STOP)
    spikes[-1] = spikes[-1]._replace(width=30e-6)
    write_rate(tmp_path, spikes, stop=spikes[-1].rise + 2e-6)
    found = read("rate", tmp_path)
    print(found)
    assert found["rate_1na_hz"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert found["spike_width_us"] == pytest.approx(1e6 * WIDTH, rel=1e-6)
    assert found["charge_per_spike_pc"] == pytest.approx(1e12 * (BASE * PERIOD + CHARGE), rel=1e-6)


# Greatest and least in both orders
@pytest.mark.parametrize("where", [1, -1])
def test_spike_width_is_the_longest_spike(tmp_path, where):
    spikes = train(PERIOD, RATE_STOP)
    spikes[where] = spikes[where]._replace(width=12e-6)
    write_rate(tmp_path, spikes)
    found = read("rate", tmp_path)
    print(f"12 us spike at {where}: {found}")
    assert found["spike_width_us"] == pytest.approx(12.0, rel=1e-6)
    assert found["charge_per_spike_pc"] == pytest.approx(1e12 * (BASE * PERIOD + CHARGE), rel=1e-6)


@pytest.mark.parametrize("where", [1, -1])
def test_spike_high_margin_is_taken_from_the_least_peak(tmp_path, where):
    spikes = [spike._replace(peak=VDD - 0.01) for spike in train(PERIOD, RATE_STOP)]
    spikes[where] = spikes[where]._replace(peak=VDD - 0.06)
    write_rate(tmp_path, spikes)
    found = read("rate", tmp_path)
    print(f"peak {VDD - 0.06:g} V at {where}: {found}")
    assert found["spike_high_margin_v"] == pytest.approx(0.06, rel=1e-6)
    assert found["spike_width_us"] == pytest.approx(1e6 * WIDTH, rel=1e-6)


@pytest.mark.parametrize("where", [1, -1])
def test_spike_low_is_taken_from_the_highest_gap(tmp_path, where):
    spikes = train(PERIOD, RATE_STOP)
    levels = [0.03] * (len(spikes) - 1)
    levels[where] = 0.08
    write_rate(tmp_path, spikes, bumps=list(zip(gap_middles(spikes), levels)))
    found = read("rate", tmp_path)["spike_low_v"]
    print(f"bumps {levels} V: spike low {found:.6g} V")
    assert found == pytest.approx(0.08, rel=1e-6)


def test_first_spike_is_left_out_of_every_figure(tmp_path):
    spikes = train(PERIOD, RATE_STOP)
    spikes[0] = spikes[0]._replace(width=150e-6, peak=VDD - 0.2)
    spikes[1:] = [spike._replace(rise=spike.rise + 0.3e-3) for spike in spikes[1:]]
    write_rate(tmp_path, spikes, bumps=[((spikes[0].rise + spikes[0].width + spikes[1].rise) / 2, 0.5)])
    found = read("rate", tmp_path)
    print(f"long, low first spike and a bump after it: {found}")
    assert found["rate_1na_hz"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert found["spike_width_us"] == pytest.approx(1e6 * WIDTH, rel=1e-6)
    assert found["spike_high_margin_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["spike_low_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["charge_per_spike_pc"] == pytest.approx(1e12 * (BASE * PERIOD + CHARGE), rel=1e-6)


def test_run_that_starts_inside_a_spike_takes_it_as_the_first(tmp_path):
    spikes = train(PERIOD, RATE_STOP, count=3)
    shape = [(0.0, VDD), (40e-6, VDD), (40e-6 + EDGE, 0.0), *spike_shape(spikes)[1:]]
    write_run(tmp_path / "rate.dat", RATE_STOP, {"spike": shape, "icell": cell_current(spikes), "supply": VDD,
                                                 "stop_s": RATE_STOP})
    found = read("rate", tmp_path)
    print(f"SPIKE high at the start: {found}")
    assert found["rate_1na_hz"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert found["spike_width_us"] == pytest.approx(1e6 * WIDTH, rel=1e-6)


# Stalls between the rails
def stalled_shape(start, hold, level=1.0):
    """SPIKE at rest, then held at level from start for hold, then at rest again."""
    return [(0.0, 0.0), (start - EDGE, 0.0), (start, level), (start + hold, level), (start + hold + EDGE, 0.0)]


@pytest.mark.parametrize("hold, fails", [(figures.STALL_TIME * 0.9, False), (figures.STALL_TIME * 1.1, True)])
def test_spike_held_between_the_rails_fails_every_run(tmp_path, hold, fails):
    shape = stalled_shape(0.3, hold)
    write_leak(tmp_path)
    write_run(tmp_path / "leak_5pa.dat", LEAK_STOP, {"spike": shape, "supply": VDD, "stop_s": LEAK_STOP})
    if fails:
        with pytest.raises(BenchError, match="stalls between the rails from 0.3 s"):
            read("leak", tmp_path)
    else:
        found = read("leak", tmp_path)
        print(f"held {hold * 1e6:.1f} us at 1 V: {found}")
        assert found["spikes_5pa"] == 0


@pytest.mark.parametrize("level", [0.1 * VDD + 0.01, 0.9 * VDD - 0.01])
def test_stall_is_seen_at_both_ends_of_the_band(tmp_path, level):
    spikes = train(PERIOD, RATE_STOP)
    shape = sorted(spike_shape(spikes) + stalled_shape(spikes[1].rise + WIDTH + 0.2e-3, 50e-6, level)[1:-1])
    write_run(tmp_path / "rate.dat", RATE_STOP, {"spike": shape, "icell": cell_current(spikes), "supply": VDD,
                                                 "stop_s": RATE_STOP})
    with pytest.raises(BenchError, match="stalls"):
        read("rate", tmp_path)


def test_level_just_below_the_band_is_no_stall(tmp_path):
    spikes = train(PERIOD, RATE_STOP)
    level = 0.1 * VDD - 0.01
    shape = sorted(spike_shape(spikes) + stalled_shape(spikes[1].rise + WIDTH + 0.2e-3, 50e-6, level)[1:-1])
    write_run(tmp_path / "rate.dat", RATE_STOP, {"spike": shape, "icell": cell_current(spikes), "supply": VDD,
                                                 "stop_s": RATE_STOP})
    found = read("rate", tmp_path)
    print(f"held 50 us at {level:.3f} V between spikes: {found}")
    assert found["spike_low_v"] == pytest.approx(level, rel=1e-6)


# Limits of every row
MARGIN = 1e-3
COUNTS = {"spikes_5pa"}


def rate_run(folder, value, name):
    spikes = train(PERIOD, RATE_STOP)
    if name == "rate_1na_hz":
        write_rate(folder, train(1 / value, RATE_STOP))
    elif name == "spike_width_us":
        write_rate(folder, train(PERIOD, RATE_STOP, width=1e-6 * value))
    elif name == "spike_high_margin_v":
        write_rate(folder, [spike._replace(peak=VDD - value) for spike in spikes])
    elif name == "spike_low_v":
        write_rate(folder, spikes, bumps=[(gap_middles(spikes)[2], value)])
    else:
        write_rate(folder, spikes, charge=1e-12 * value - BASE * PERIOD)


def ratio_run(folder, value, name):
    if name == "ratio_10na_1na":
        write_ratio(folder, {"10na": value * RATIO_RATES["1na"]})
    else:
        write_ratio(folder, {"100pa": RATIO_RATES["1na"] / value})


def leak_run(folder, value, name):
    if name == "quiescent_current_na":
        write_leak(folder, reference=1e-9 * value - REST_CELL_MEAN)
    elif name == "spikes_5pa":
        write_leak(folder, below=train(0.1, LEAK_STOP, first=LEAK_FIRST, count=value))
    else:
        write_leak(folder, above=[STARTUP, *train(1 / value, LEAK_STOP, first=LEAK_FIRST)])


KNOBS = {"rate": rate_run, "ratio": ratio_run, "leak": leak_run}


@pytest.mark.parametrize("row, figure, side, where", bound_cases(LIMITS, bench_rows()))
def test_figure_just_inside_and_just_past_each_bound(tmp_path, row, figure, side, where):
    low, high = read_limits(LIMITS, row)
    bound = low if side == "min" else high
    outward = 1 if side == "max" else -1
    bench, name = figure.split(".")
    if name in COUNTS:
        value = int(bound) + (outward if where == "past" else 0)
    else:
        value = bound + (outward if where == "past" else -outward) * MARGIN * abs(bound)
    KNOBS[bench](tmp_path, value, name)
    found = read(bench, tmp_path)[name]
    print(f"{row}: made {value:.6g} against {side} {bound:g}, read {found:.6g}")
    assert found == pytest.approx(value, rel=1e-6)
    assert (low <= found <= high) == (where == "inside")


def test_rows_cover_every_figure_that_the_benches_print(tmp_path):
    for write in WRITERS.values():
        write(tmp_path)
    printed = {f"{bench}.{name}" for bench in BENCHES for name in read(bench, tmp_path)}
    named = {row["figure"] for row in bench_rows()}
    print(sorted(printed))
    assert printed == named


# Ratio and leak figures
def test_ratio_figures_divide_the_rates(tmp_path):
    write_ratio(tmp_path, {"10na": 8400.0, "100pa": 70.0})
    found = read("ratio", tmp_path)
    print(found)
    assert found == pytest.approx({"ratio_10na_1na": 10.5, "ratio_1na_100pa": 800 / 70}, rel=1e-6)


def test_quiescent_current_is_the_mean_over_the_second_half(tmp_path):
    write_leak(tmp_path)
    found = read("leak", tmp_path)
    print(found)
    assert list(found) == ["quiescent_current_na", "spikes_5pa", "rate_40pa_hz"]
    assert found["quiescent_current_na"] == pytest.approx(1e9 * (REST_CELL_MEAN + REFERENCE), rel=1e-6)
    assert found["rate_40pa_hz"] == pytest.approx(LEAK_RATE, rel=1e-6)


@pytest.mark.parametrize("count", [0, 1, 3])
def test_spikes_5pa_counts_the_rising_edges(tmp_path, count):
    write_leak(tmp_path, below=train(0.1, LEAK_STOP, first=LEAK_FIRST, count=count))
    found = read("leak", tmp_path)["spikes_5pa"]
    print(f"{count} spikes made, {found} counted")
    assert found == count


@pytest.mark.parametrize("first", [REST_STOP * 0.6, REST_STOP / 2 - WIDTH / 2, REST_STOP - WIDTH / 2])
def test_rest_run_with_a_spike_in_its_second_half_fails(tmp_path, first):
    write_leak(tmp_path, rest=train(5e-3, REST_STOP, first=first, count=1))
    with pytest.raises(BenchError, match="spikes 1 times") as error:
        read("leak", tmp_path)
    print(error.value)


def test_rest_run_with_a_spike_in_its_first_half_reads_the_mean(tmp_path):
    write_leak(tmp_path, rest=train(5e-3, REST_STOP, first=REST_STOP / 2 - WIDTH - EDGE, count=1))
    found = read("leak", tmp_path)
    print(found)
    assert found["quiescent_current_na"] == pytest.approx(1e9 * (REST_CELL_MEAN + REFERENCE), rel=1e-6)


# Too few spikes and mismatch samples
@pytest.mark.parametrize("count", [1, 2, 3])
def test_rate_run_without_two_whole_periods_prints_nothing(tmp_path, capsys, count):
    write_rate(tmp_path, train(PERIOD, RATE_STOP, count=count))
    assert figures.rate(tmp_path) == []
    error = capsys.readouterr().err
    print(error)
    assert f"holds {count} spikes" in error


@pytest.mark.parametrize("run, count, expected", [
    ("10na", 1, ["ratio_1na_100pa"]), ("1na", 3, []), ("100pa", 3, ["ratio_10na_1na"])])
def test_ratio_leaves_out_a_figure_without_its_rate(tmp_path, run, count, expected):
    write_ratio(tmp_path, counts={run: count})
    found = read("ratio", tmp_path)
    print(f"{count} spikes at {run}: {found}")
    assert list(found) == expected


@pytest.mark.parametrize("count", [1, 2, 3])
def test_leak_leaves_out_the_rate_without_two_whole_periods(tmp_path, count):
    write_leak(tmp_path, above=train(1 / LEAK_RATE, LEAK_STOP, first=LEAK_FIRST, count=count))
    found = read("leak", tmp_path)
    print(found)
    assert list(found) == ["quiescent_current_na", "spikes_5pa"]


@pytest.mark.parametrize("stop, names", [
    (figures.SAMPLE_STOP, ["rate_1na_hz"]), (5e-3, ["rate_1na_hz"]),
    (8e-3, ["rate_1na_hz", "spike_width_us", "spike_high_margin_v", "spike_low_v", "charge_per_spike_pc"])])
def test_mismatch_sample_prints_the_rate_alone(tmp_path, stop, names):
    write_rate(tmp_path, train(PERIOD, stop), stop=stop)
    found = read("rate", tmp_path)
    print(f"stop {stop * 1e3:g} ms: {found}")
    assert list(found) == names
    assert found["rate_1na_hz"] == pytest.approx(1 / PERIOD, rel=1e-6)


def test_dip_through_half_the_supply_inside_a_spike(tmp_path):
    spikes = train(PERIOD, RATE_STOP)
    corners = spike_shape(spikes)
    start = spikes[1].rise + 1e-6
    corners += [(start, VDD), (start + 1e-6, 1.6), (start + 1e-6 + 10e-9, VDD)]
    write_run(tmp_path / "rate.dat", RATE_STOP, {"spike": sorted(corners), "icell": cell_current(spikes),
                                                 "supply": VDD, "stop_s": RATE_STOP})
    found = dict(figures.rate(tmp_path))
    print(found)
    assert found["spike_low_v"] >= VDD / 2


# Runs that cannot be judged
FILES = {"rate.dat": "rate", **{file: "ratio" for file in figures.RATIO_RUNS.values()},
         "leak_rest.dat": "leak", "leak_5pa.dat": "leak", "leak_40pa.dat": "leak"}


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number].split())
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, column):
    rows = [line.split() for line in path.read_text().splitlines()]
    index = rows[0].index(column)
    path.write_text("".join(" " + " ".join(row[:index] + row[index + 1:]) + "\n" for row in rows))


def cut_end(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")


CORRUPTIONS = {
    "missing": (lambda path: path.unlink(), "missing"),
    "empty": (lambda path: path.write_text(""), "empty"),
    "garbled": (lambda path: edit_line(path, 3, lambda words: " ".join([words[0], "high", *words[2:]])), "garbled"),
    "short": (lambda path: edit_line(path, 3, lambda words: " ".join(words[:-1])), "values"),
    "no-supply": (lambda path: drop_column(path, "supply"), "no column supply"),
    "early": (cut_end, "before the deck's stop"),
}


@pytest.mark.parametrize("file", FILES)
@pytest.mark.parametrize("corruption", CORRUPTIONS)
def test_broken_file_fails(tmp_path, capsys, file, corruption):
    change, words = CORRUPTIONS[corruption]
    bench = FILES[file]
    WRITERS[bench](tmp_path)
    change(tmp_path / file)
    with pytest.raises(BenchError, match=words):
        read(bench, tmp_path)
    assert figures.main([bench, str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("figures: ") and file in error


# Command line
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


@pytest.mark.parametrize("argv", [[], ["spike"], ["rate", ".", "extra"]])
def test_main_refuses_a_wrong_command_line(capsys, argv):
    assert figures.main(argv) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("usage:")
