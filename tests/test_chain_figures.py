"""Figures of the chain bench on made-up runs."""

import math
import tomllib
from pathlib import Path

import pytest

from remna.figures import BenchError, read_limits
from remna.figures import chain as figures
from test_classb_figures import bound_cases
from test_neuron_figures import CORRUPTIONS, VDD, Spike, spike_shape, write_run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "chain.limits.toml"
FIGURES = ["spikes_zero", "spikes_blocked", "rate_sine_ratio"]

IDLE_STOP = 0.51
IDLE_FIRST = 0.02
START = [(0.0, -1e-9), (1e-3, -1e-9)]
RAMP = 10e-6

SINE_STOP = 0.62
FREQUENCY = 16.0
DELAY = 0.1
AMPLITUDE = 1e-9
CHARGE = 1.4e-12
STEADY_STOP = 0.04
STEADY_PERIOD = 4.4e-3
FIRST = 2e-3

# Mean rate of the sine-driven neuron: the rectified sine's mean over the charge per spike
SINE_RATE = AMPLITUDE / math.pi / CHARGE


# Made-up runs
def even_train(period, stop, first=FIRST):
    """Spikes a period apart from first until stop, less room for the last spike to fall."""
    count = math.floor((stop - first - 10e-6) / period) + 1
    return [Spike(first + number * period) for number in range(count)]


def sine_train(amplitude=AMPLITUDE, charge=CHARGE, stop=SINE_STOP):
    """Spikes where the charge of the rectified sine crosses each multiple of charge."""
    spikes, carried, omega = [], 0.0, 2 * math.pi * FREQUENCY
    begin = DELAY
    while begin < stop:
        needed = charge - carried
        half = 2 * amplitude / omega
        while needed <= half:
            time = begin + math.acos(1 - needed * omega / amplitude) / omega
            if time + 10e-6 >= stop:
                return spikes
            spikes.append(Spike(time))
            needed += charge
        carried = half - (needed - charge)
        begin += 1 / FREQUENCY
    return spikes


def stall(spikes, at, level=1.07, length=1e-3):
    """SPIKE held at level from at for length, on top of a train."""
    return spike_shape(spikes) + [(at - 1e-9, 0.0), (at, level), (at + length, level), (at + length + 1e-9, 0.0)]


def write_idle(folder, file, level, spikes=(), stop=IDLE_STOP, shape=None):
    current = START + [(START[-1][0] + RAMP, level), (stop, level)]
    write_run(folder / file, stop, {"spike": shape or spike_shape(spikes), "supply": VDD, "input_current": current,
                                    "stop_s": stop})


def write_sine(folder, spikes=None, stop=SINE_STOP, shape=None):
    spikes = sine_train() if spikes is None else spikes
    write_run(folder / figures.SINE_RUN, stop, {"spike": shape or spike_shape(spikes), "spike_steady": [(0.0, 0.0)],
                                                "supply": VDD, "frequency_hz": FREQUENCY, "delay_s": DELAY,
                                                "stop_s": stop})


def write_steady(folder, spikes=None, shape=None):
    spikes = even_train(STEADY_PERIOD, STEADY_STOP) if spikes is None else spikes
    write_run(folder / figures.STEADY_RUN, STEADY_STOP, {"spike": [(0.0, 0.0)], "spike_steady": shape or spike_shape(spikes),
                                                         "supply": VDD, "stop_s": STEADY_STOP})


def write_all(folder, zero=(), blocked=()):
    write_idle(folder, "chain_zero.dat", 0.0, zero)
    write_idle(folder, "chain_blocked.dat", -10e-9, blocked)
    write_sine(folder)
    write_steady(folder)


def read(folder):
    return dict(figures.chain(folder))


# Figures of a clean run
def test_figures_of_a_clean_run(tmp_path):
    write_all(tmp_path)
    found = read(tmp_path)
    expected = SINE_RATE * STEADY_PERIOD
    print(f"{found}, {len(sine_train())} spikes of the sine, ratio by hand {expected:.6f}")
    assert list(found) == FIGURES
    assert found["spikes_zero"] == found["spikes_blocked"] == 0
    assert found["rate_sine_ratio"] == pytest.approx(expected, rel=2e-4)


@pytest.mark.parametrize("first", [0.0973, 0.1001, 0.1152, 0.1156])
def test_window_reads_the_share_of_a_period_at_each_end(tmp_path, first):
    period = 1 / 300
    write_sine(tmp_path, even_train(period, SINE_STOP, first))
    write_steady(tmp_path)
    found = figures.sine_rate(tmp_path / figures.SINE_RUN)
    print(f"even train from {first * 1e3:g} ms every {period * 1e3:.4f} ms: {found:.9g} Hz")
    assert found == pytest.approx(1 / period, rel=1e-9)


def test_spikes_before_the_window_do_not_count(tmp_path):
    write_sine(tmp_path)
    clean = figures.sine_rate(tmp_path / figures.SINE_RUN)
    burst = [Spike(0.05 + number * 0.2e-3) for number in range(10)]
    write_sine(tmp_path, burst + sine_train())
    found = figures.sine_rate(tmp_path / figures.SINE_RUN)
    print(f"{found:.9g} Hz with a burst in the zero hold, {clean:.9g} Hz without")
    assert found == pytest.approx(clean, rel=1e-9)


# Unequal values in both orders
@pytest.mark.parametrize("zero, blocked", [(2, 0), (0, 3)])
def test_each_idle_count_comes_from_its_own_run(tmp_path, zero, blocked):
    write_all(tmp_path, zero=even_train(0.1, IDLE_STOP, IDLE_FIRST)[:zero], blocked=even_train(0.1, IDLE_STOP, IDLE_FIRST)[:blocked])
    found = read(tmp_path)
    print(found)
    assert (found["spikes_zero"], found["spikes_blocked"]) == (zero, blocked)


@pytest.mark.parametrize("sine_period, steady_period", [(1 / 240, 1 / 200), (1 / 200, 1 / 240)])
def test_ratio_is_the_sine_rate_over_the_steady_rate(tmp_path, sine_period, steady_period):
    write_all(tmp_path)
    write_sine(tmp_path, even_train(sine_period, SINE_STOP))
    write_steady(tmp_path, even_train(steady_period, STEADY_STOP))
    found = read(tmp_path)["rate_sine_ratio"]
    print(f"sine {1 / sine_period:g} Hz, steady {1 / steady_period:g} Hz: ratio {found:.6g}")
    assert found == pytest.approx(steady_period / sine_period, rel=1e-9)


# Limits of every row
MARGIN = 1e-3


@pytest.mark.parametrize("row, figure, side, where", bound_cases(LIMITS, tomllib.loads(LIMITS.read_text())["spec"]))
def test_figure_just_inside_and_just_past_each_bound(tmp_path, row, figure, side, where):
    low, high = read_limits(LIMITS, row)
    bound = low if side == "min" else high
    outward = 1 if side == "max" else -1
    name = figure.split(".")[1]
    write_all(tmp_path)
    if name == "rate_sine_ratio":
        value = bound * (1 + (outward if where == "past" else -outward) * MARGIN)
        write_sine(tmp_path, even_train(STEADY_PERIOD / value, SINE_STOP))
    else:
        value = int(bound) + (outward if where == "past" else 0)
        file = "chain_zero.dat" if name == "spikes_zero" else "chain_blocked.dat"
        write_idle(tmp_path, file, 0.0 if name == "spikes_zero" else -10e-9, even_train(0.1, IDLE_STOP, IDLE_FIRST)[:value])
    found = read(tmp_path)[name]
    print(f"{row}: made {value:.6g} against {side} {bound:g}, read {found:.6g}")
    assert found == pytest.approx(value, rel=1e-6)
    assert (low <= found <= high) == (where == "inside")


def test_rows_cover_every_figure_that_the_bench_prints(tmp_path):
    write_all(tmp_path)
    printed = {f"chain.{name}" for name in read(tmp_path)}
    named = {row["figure"] for row in tomllib.loads(LIMITS.read_text())["spec"]}
    print(sorted(printed))
    assert printed == named


# Too few spikes
@pytest.mark.parametrize("count", [1, 2])
def test_sine_run_without_two_whole_periods_prints_no_ratio(tmp_path, capsys, count):
    write_all(tmp_path)
    start, _ = figures.window(FREQUENCY, DELAY)
    write_sine(tmp_path, [Spike(start - 1e-3 + number * 0.3) for number in range(count)])
    found = read(tmp_path)
    error = capsys.readouterr().err
    print(found, error)
    assert list(found) == ["spikes_zero", "spikes_blocked"]
    assert f"holds {count} spikes" in error


@pytest.mark.parametrize("count", [1, 3])
def test_steady_run_without_two_whole_periods_prints_no_ratio(tmp_path, capsys, count):
    write_all(tmp_path)
    write_steady(tmp_path, even_train(STEADY_PERIOD, STEADY_STOP)[:count])
    found = read(tmp_path)
    error = capsys.readouterr().err
    print(found, error)
    assert list(found) == ["spikes_zero", "spikes_blocked"]
    assert f"holds {count} spikes" in error


def test_sine_train_that_stops_before_the_window_ends_prints_no_ratio(tmp_path, capsys):
    write_all(tmp_path)
    _, stop = figures.window(FREQUENCY, DELAY)
    write_sine(tmp_path, [spike for spike in sine_train() if spike.rise < stop - 0.1])
    found = read(tmp_path)
    print(found, capsys.readouterr().err)
    assert "rate_sine_ratio" not in found


# Runs that cannot be judged
@pytest.mark.parametrize("file", ["chain_zero.dat", "chain_blocked.dat", figures.SINE_RUN, figures.STEADY_RUN])
def test_spike_stalled_between_the_rails_fails(tmp_path, file):
    write_all(tmp_path)
    at = 0.3 if file != figures.STEADY_RUN else 0.02
    if file == figures.SINE_RUN:
        write_sine(tmp_path, shape=sorted(stall([spike for spike in sine_train() if not at - 2e-3 < spike.rise < at + 2e-3], at)))
    elif file == figures.STEADY_RUN:
        write_steady(tmp_path, shape=sorted(stall(even_train(STEADY_PERIOD, at - 1e-3), at)))
    else:
        write_idle(tmp_path, file, 0.0 if file == "chain_zero.dat" else -10e-9, shape=sorted(stall([], at)))
    with pytest.raises(BenchError, match="stalls") as error:
        read(tmp_path)
    print(error.value)


@pytest.mark.parametrize("file", ["chain_zero.dat", "chain_blocked.dat"])
def test_spike_before_the_idle_span_does_not_count(tmp_path, file):
    start = IDLE_STOP - figures.IDLE_SPAN
    early, late = Spike(start - 20e-6 - 10e-6), Spike(start + 1e-6)
    write_all(tmp_path)
    write_idle(tmp_path, file, 0.0 if file == "chain_zero.dat" else -10e-9, [early])
    name = "spikes_zero" if file == "chain_zero.dat" else "spikes_blocked"
    assert read(tmp_path)[name] == 0
    write_idle(tmp_path, file, 0.0 if file == "chain_zero.dat" else -10e-9, [early, late])
    found = read(tmp_path)
    print(f"spikes at {early.rise * 1e3:.3f} ms and {late.rise * 1e3:.3f} ms, span from {start * 1e3:g} ms: {found}")
    assert found[name] == 1


@pytest.mark.parametrize("file", ["chain_zero.dat", "chain_blocked.dat"])
def test_spike_high_at_the_span_start_counts(tmp_path, file):
    start = IDLE_STOP - figures.IDLE_SPAN
    write_all(tmp_path)
    write_idle(tmp_path, file, 0.0 if file == "chain_zero.dat" else -10e-9, [Spike(start - 5e-6, 20e-6)])
    found = read(tmp_path)
    print(found)
    assert found["spikes_zero" if file == "chain_zero.dat" else "spikes_blocked"] == 1


def test_idle_run_too_short_to_settle_fails(tmp_path):
    write_all(tmp_path)
    stop = figures.IDLE_SPAN + figures.IDLE_SETTLE * 0.9
    write_idle(tmp_path, "chain_zero.dat", 0.0, stop=stop)
    with pytest.raises(BenchError, match="too early") as error:
        read(tmp_path)
    print(error.value)


@pytest.mark.parametrize("file, level, stop", [("chain_zero.dat", 0.0, 0.4), ("chain_blocked.dat", -10e-9, 0.4),
                                               ("chain_zero.dat", -10e-9, IDLE_STOP),
                                               ("chain_blocked.dat", 0.0, IDLE_STOP)])
def test_idle_run_without_its_level_for_half_a_second_fails(tmp_path, file, level, stop):
    write_all(tmp_path)
    write_idle(tmp_path, file, level, stop=stop)
    with pytest.raises(BenchError, match="not for 0.5 s") as error:
        read(tmp_path)
    print(error.value)


def test_sine_run_that_ends_inside_the_window_fails(tmp_path):
    write_all(tmp_path)
    write_sine(tmp_path, stop=0.5)
    with pytest.raises(BenchError, match="before the counted window's end") as error:
        read(tmp_path)
    print(error.value)


FILES = ["chain_zero.dat", "chain_blocked.dat", figures.SINE_RUN, figures.STEADY_RUN]


@pytest.mark.parametrize("file", FILES)
@pytest.mark.parametrize("corruption", CORRUPTIONS)
def test_broken_file_fails(tmp_path, capsys, file, corruption):
    change, words = CORRUPTIONS[corruption]
    write_all(tmp_path)
    change(tmp_path / file)
    with pytest.raises(BenchError, match=words):
        read(tmp_path)
    assert figures.main(["chain", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("figures: ") and file in error


# Command line
def test_main_prints_name_equals_number(tmp_path, capsys):
    write_all(tmp_path, zero=even_train(0.1, IDLE_STOP, IDLE_FIRST)[:1])
    expected = read(tmp_path)
    capsys.readouterr()
    assert figures.main(["chain", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    printed = dict(line.split(" = ") for line in lines)
    assert list(printed) == FIGURES
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("argv", [[], ["rate"], ["chain", ".", "extra"]])
def test_main_refuses_a_wrong_command_line(capsys, argv):
    assert figures.main(argv) == 2
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("usage:")
