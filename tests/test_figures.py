"""Figures of the antibump benches on made-up sweeps."""

import math

import pytest

from remna.figures import antibump as figures
from remna.figures import BenchError

STEP = 0.0005


def sweep(curve, low=-0.12, high=0.12, step=STEP):
    """Sweep points from low to high, as ngspice rounds them, with the curve's current."""
    count = round((high - low) / step)
    xs = [low + index * step for index in range(count + 1)]
    return xs, [curve(x) for x in xs]


def write_transfer(folder, xs, current, supply=None, step=1e-4, back=True):
    """A transfer file as the ramp bench writes it, time first and the input beside the currents.

    With back, a rising curve is followed by the same points falling, as a ramp without lag.
    """
    supply = supply or [4e-8] * len(xs)
    if back:
        xs, current, supply = (values + values[-2::-1] for values in (list(xs), list(current), list(supply)))
    lines = [" time vin iout isupply"]
    lines += [f" {index * step:.12e} {x:.12e} {i:.12e} {s:.12e}"
              for index, (x, i, s) in enumerate(zip(xs, current, supply))]
    (folder / "transfer.dat").write_text("\n".join(lines) + "\n")


def ramp(curve, lag, low=-0.12, high=0.12, step=STEP):
    """Inputs up and back down, with a current that lags the input by lag volts on both ramps."""
    xs, _ = sweep(curve, low, high, step)
    down = xs[::-1][1:]
    return xs + down, [curve(x - lag) for x in xs] + [curve(x + lag) for x in down]


def square(vertex=0.0, floor=1e-9, gain=1e-6):
    return lambda v: floor + gain * (v - vertex) ** 2


def antibump(vertex=0.0, tail=1e-8, strength=32, slope=1 / 0.0104):
    """The antibump law with a gain stage ahead of it, as a curve that is not a parabola."""
    return lambda v: tail / (1 + strength / 4 / math.cosh(slope * (v - vertex) / 2) ** 2)


# Exponent fit
@pytest.mark.parametrize("power", [2, 3])
def test_exponent_of_a_power_law(power):
    xs, ys = sweep(lambda v: 1e-9 + 1e-6 * abs(v) ** power)
    for sign in (1, -1):
        found = figures.exponent(xs, ys, sign)
        print(f"power {power}, side {sign:+d}: exponent {found:.4f}")
        assert found == pytest.approx(power, abs=0.005)


def test_exponent_is_undefined_where_a_rise_is_not_positive():
    xs, ys = sweep(square(vertex=0.003))
    assert figures.exponent(xs, ys, 1) is None
    found = figures.exponent(xs, ys, -1)
    print(f"minimum at +3 mV: negative side exponent {found:.3f}")
    assert not 1.7 <= found <= 2.3


def test_minimum_at_3_mv_neither_crashes_nor_passes(tmp_path):
    xs, ys = sweep(square(vertex=0.003))
    write_transfer(tmp_path, xs, ys)
    found = dict(figures.transfer(tmp_path))
    print(found)
    assert found["min_position_mv"] == pytest.approx(3.0, abs=0.05)
    assert found["exponent_pos"] == figures.NO_EXPONENT
    assert not 1.7 <= found["exponent_pos"] <= 2.3
    assert not 1.7 <= found["exponent_neg"] <= 2.3
    assert found["exponent_pos_met"] == 0 and found["exponent_neg_met"] == 0


# Parabola at the minimum
@pytest.mark.parametrize("vertex", [0.0002, -0.0002, 0.0003, -0.0003])
@pytest.mark.parametrize("shape", [square, antibump])
def test_minimum_position(vertex, shape):
    xs, ys = sweep(shape(vertex=vertex))
    least = xs[min(range(len(ys)), key=ys.__getitem__)]
    found = figures.minimum_position(xs, ys)
    print(f"{shape.__name__}, vertex {vertex * 1000:+.2f} mV, least sample {least * 1000:+.2f} mV: "
          f"found {found * 1000:+.4f} mV")
    assert found == pytest.approx(vertex, abs=0.00005)


def test_least_sample_lies_on_both_sides_of_the_vertex():
    sides = set()
    for vertex in (0.0002, -0.0002, 0.0003, -0.0003):
        xs, ys = sweep(square(vertex=vertex))
        least = xs[min(range(len(ys)), key=ys.__getitem__)]
        sides.add(least > vertex)
    assert sides == {True, False}


@pytest.mark.parametrize("vertex", [-0.1195, 0.1195])
def test_minimum_on_the_sweeps_end_fails(vertex):
    xs, ys = sweep(square(vertex=vertex))
    with pytest.raises(BenchError, match="end"):
        figures.minimum_position(xs, ys)


def test_flat_bottom_fails():
    xs, ys = sweep(lambda v: 1e-9)
    with pytest.raises(BenchError):
        figures.minimum_position(xs, ys)


# Judged points against the sweep's ends
def test_sweep_that_ends_exactly_at_a_judged_point_fails(tmp_path):
    xs, ys = sweep(square(), low=-0.1, high=0.1)
    assert xs[-1] == pytest.approx(0.1)
    write_transfer(tmp_path, xs, ys)
    with pytest.raises(BenchError, match="100 mV"):
        figures.transfer(tmp_path)


def test_point_past_the_sweep_fails():
    xs, ys = sweep(square(), low=-0.05, high=0.05)
    with pytest.raises(BenchError):
        figures.at(xs, ys, 0.1)


def test_interpolation_between_samples():
    xs, ys = sweep(lambda v: 2 * v + 1)
    assert figures.at(xs, ys, 0.01234) == pytest.approx(1.02468)
    assert figures.at(xs, ys, -0.1) == pytest.approx(0.8)


# Transfer figures against a hand calculation
def test_transfer_figures_of_a_square_law(tmp_path):
    floor, gain = 1e-9, 1e-6
    xs, ys = sweep(square(floor=floor, gain=gain))
    write_transfer(tmp_path, xs, ys)
    found = dict(figures.transfer(tmp_path))
    print(found)
    hand = (floor + gain * 0.1 ** 2) / floor
    assert found["ratio_pos_100mv"] == pytest.approx(hand, rel=1e-9)
    assert found["ratio_neg_100mv"] == pytest.approx(hand, rel=1e-9)
    assert found["ratio_pos_neg_50mv"] == pytest.approx(1.0, rel=1e-9)
    assert found["exponent_pos"] == pytest.approx(2.0, abs=1e-6)
    assert found["symmetry_50mv_met"] == 1


@pytest.mark.parametrize("lag", [None, 0.0002, -0.0002])
def test_ratio_sides_are_not_swapped(tmp_path, lag):
    def curve(v):
        return 1e-9 + 1e-6 * v * v + (1e-7 * v if v > 0 else 0)
    if lag is None:
        write_transfer(tmp_path, *sweep(curve))
    else:
        write_transfer(tmp_path, *ramp(curve, lag), back=False)
    found = dict(figures.transfer(tmp_path))
    assert found["ratio_pos_100mv"] > found["ratio_neg_100mv"]
    assert found["ratio_pos_neg_50mv"] > 1


@pytest.mark.parametrize("order", ["early", "late"])
def test_supply_current_is_the_greatest(tmp_path, order):
    xs, ys = sweep(square())
    supply = [40e-9] * len(xs)
    supply[10 if order == "early" else -10] = 47e-9
    supply[-10 if order == "early" else 10] = 45e-9
    write_transfer(tmp_path, xs, ys, supply)
    assert dict(figures.transfer(tmp_path))["supply_current_na"] == pytest.approx(47.0)


@pytest.mark.parametrize("ratio, met", [(1.0999, 1), (1.1001, 0), (1 / 1.0999, 1), (0.9090, 0)])
def test_symmetry_yield_flag_at_the_limits(tmp_path, ratio, met):
    # A step on the positive side only, placed past the fit range so the exponents stay
    def curve(v):
        return square()(v) * (ratio if v > 0.04 else 1)
    xs, ys = sweep(curve)
    write_transfer(tmp_path, xs, ys)
    found = dict(figures.transfer(tmp_path))
    assert found["ratio_pos_neg_50mv"] == pytest.approx(ratio, rel=1e-9)
    assert found["symmetry_50mv_met"] == met


@pytest.mark.parametrize("value, met", [(1.69, 0), (1.71, 1), (2.29, 1), (2.31, 0), (None, 0)])
def test_exponent_yield_flag_at_the_limits(value, met):
    assert int(figures.within(value, "exponent_pos")) == met


def test_limits_are_the_specifications():
    assert figures.limits("symmetry_50mv") == (0.9091, 1.1)
    assert figures.limits("exponent_neg") == (1.7, 2.3)
    with pytest.raises(KeyError):
        figures.limits("nokit_row")


# Missing or garbled sweeps
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        figures.transfer(tmp_path)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (" time vin iout\n 0 0 1e-9\n", "no column isupply"),
    (" time vin iout isupply\n 0 0 1e-9 nan\n", "not finite"),
    (" time vin iout isupply\n 0 0 1e-9\n", "values"),
    (" time vin iout isupply\n 0 0 1e-9 x4\n", "garbled"),
    (" time vin iout isupply\n 0 0 1e-9 4e-8\n", "too few"),
])
def test_garbled_sweep_fails(tmp_path, text, words):
    (tmp_path / "transfer.dat").write_text(text)
    with pytest.raises(BenchError, match=words):
        figures.transfer(tmp_path)


def test_sweep_out_of_order_fails(tmp_path):
    xs, ys = sweep(square())
    xs[100], xs[101] = xs[101], xs[100]
    write_transfer(tmp_path, xs, ys)
    with pytest.raises(BenchError, match="rise"):
        figures.transfer(tmp_path)


# Ramps up and back down
def test_ramp_lag_cancels_at_the_minimum(tmp_path):
    lag = 0.0002
    xs, ys = ramp(square(vertex=0.0003), lag)
    write_transfer(tmp_path, xs, ys, back=False)
    found = dict(figures.transfer(tmp_path))
    up = figures.minimum_position(xs[:481], ys[:481])
    print(f"lag {lag * 1000:.2f} mV: rising ramp alone {up * 1000:+.4f} mV, both ramps "
          f"{found['min_position_mv']:+.4f} mV")
    assert up == pytest.approx(0.0005, abs=0.00005)
    assert found["min_position_mv"] == pytest.approx(0.3, abs=0.0001)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_ramp_supply_is_the_greatest_of_the_mean(tmp_path, order):
    xs, ys = ramp(square(), 0.0)
    supply = [40e-9] * len(xs)
    supply[100 if order == "rising" else -101] = 46e-9
    supply[-101 if order == "rising" else 100] = 48e-9
    write_transfer(tmp_path, xs, ys, supply, back=False)
    assert dict(figures.transfer(tmp_path))["supply_current_na"] == pytest.approx(47.0)


def test_ramp_without_its_input_column_fails(tmp_path):
    (tmp_path / "transfer.dat").write_text(" time iout isupply\n" + "".join(
        f" {index:e} 1e-9 4e-8\n" for index in range(10)))
    with pytest.raises(BenchError, match="no column vin"):
        figures.transfer(tmp_path)


def test_curve_that_only_rises_fails(tmp_path):
    xs, ys = sweep(square())
    write_transfer(tmp_path, xs, ys, back=False)
    with pytest.raises(BenchError, match="481 points up, 1 down"):
        figures.transfer(tmp_path)


@pytest.mark.parametrize("points, passes", [(5, True), (4, False)])
def test_ramp_needs_five_points_up(tmp_path, points, passes):
    xs = [0.001 * index for index in range(points)]
    path = tmp_path / "transfer.dat"
    write_transfer(tmp_path, xs, [1e-9 + x for x in xs])
    if passes:
        found, columns = figures.read_curve(path, ["iout"])
        assert found == pytest.approx(xs) and columns["iout"] == pytest.approx([1e-9 + x for x in xs])
    else:
        with pytest.raises(BenchError, match="rise steadily in vin"):
            figures.read_curve(path, ["iout"])


def test_ramp_that_falls_first_fails(tmp_path):
    xs, ys = ramp(square(), 0.0)
    write_transfer(tmp_path, [-x for x in xs], ys, back=False)
    with pytest.raises(BenchError, match="rise steadily in vin"):
        figures.transfer(tmp_path)


def test_ramp_that_turns_twice_fails(tmp_path):
    xs, ys = ramp(square(), 0.0)
    xs, ys = xs + xs[1:], ys + ys[1:]
    write_transfer(tmp_path, xs, ys, back=False)
    with pytest.raises(BenchError, match="fall back"):
        figures.transfer(tmp_path)


def test_ramp_that_falls_short_fails(tmp_path):
    xs, ys = ramp(square(), 0.0)
    write_transfer(tmp_path, xs[:-1], ys[:-1], back=False)
    with pytest.raises(BenchError, match="481 points up, 480 down"):
        figures.transfer(tmp_path)


@pytest.mark.parametrize("shift, passes", [(0.5e-6, True), (2e-6, False)])
def test_ramp_down_must_meet_the_points_up(tmp_path, shift, passes):
    xs, ys = ramp(square(), 0.0)
    xs = xs[:481] + [x + shift * STEP for x in xs[481:]]
    write_transfer(tmp_path, xs, ys, back=False)
    if passes:
        assert dict(figures.transfer(tmp_path))["ratio_pos_100mv"] > 1
    else:
        with pytest.raises(BenchError, match="fall back"):
            figures.transfer(tmp_path)


def test_main_fails_on_a_garbled_sweep(tmp_path, capsys):
    (tmp_path / "transfer.dat").write_text(" time vin iout isupply\n 0 0 1e-9 ?\n")
    assert figures.main(["transfer", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err
    assert figures.main(["nokit", str(tmp_path)]) == 2


def test_main_prints_name_equals_number(tmp_path, capsys):
    xs, ys = sweep(square())
    write_transfer(tmp_path, xs, ys)
    assert figures.main(["transfer", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 10
    for line in lines:
        name, value = line.split(" = ")
        float(value)


# Speech band
def write_speechband_dc(folder, xs, ys, step=1e-4):
    (folder / "speechband_dc.dat").write_text(" time vin iout\n" + "".join(
        f" {index * step:.12e} {x:.12e} {y:.12e}\n" for index, (x, y) in enumerate(zip(xs, ys))))


def write_speechband(folder, curve, amplitude=0.015, frequency=2000.0, lag=0.0, step=None, periods=8):
    xs, ys = ramp(curve, 0.0, low=-0.02, high=0.02)
    write_speechband_dc(folder, xs, ys)
    period = 1 / frequency
    step = step or period / 200
    count = round(periods * period / step)
    lines = [" time iout amplitude_v frequency_hz"]
    for index in range(count + 1):
        time = index * step
        current = curve(amplitude * math.sin(2 * math.pi * frequency * (time - lag)))
        lines.append(f" {time:.12e} {current:.12e} {amplitude:.6e} {frequency:.6e}")
    (folder / "speechband_tran.dat").write_text("\n".join(lines) + "\n")


def test_quasi_static_rise_of_a_square_law():
    xs, ys = sweep(square(gain=1e-6), low=-0.02, high=0.02)
    assert figures.quasi_static_rise(xs, ys, 0.015) == pytest.approx(1e-6 * 0.015 ** 2 / 2, rel=1e-3)


def test_mean_over_uneven_steps():
    times = [0, 0.1, 0.35, 0.5, 1.0]
    assert figures.mean_over(times, [2 * t for t in times], 0.0, 1.0) == pytest.approx(1.0)
    assert figures.mean_over(times, [2 * t for t in times], 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(BenchError):
        figures.mean_over(times, times, 0.5, 1.5)


def test_speechband_of_a_following_output(tmp_path):
    write_speechband(tmp_path, square(), lag=1e-5)
    found = dict(figures.speechband(tmp_path))
    print(found)
    assert found["square_ratio_2khz"] == pytest.approx(1.0, abs=0.005)


def test_speechband_of_a_halved_rise(tmp_path):
    write_speechband(tmp_path, square(gain=1e-6))
    write_speechband_dc(tmp_path, *ramp(square(gain=2e-6), 0.0, low=-0.02, high=0.02))
    assert dict(figures.speechband(tmp_path))["square_ratio_2khz"] == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("step, passes", [(25e-6, True), (25.1e-6, False), (50e-6, False)])
def test_speechband_step_limit(tmp_path, step, passes):
    write_speechband(tmp_path, square(), frequency=200.0, step=step)
    if passes:
        assert dict(figures.speechband(tmp_path))["square_ratio_2khz"] == pytest.approx(1.0, abs=0.01)
    else:
        with pytest.raises(BenchError, match="step"):
            figures.speechband(tmp_path)


def test_speechband_too_short_fails(tmp_path):
    write_speechband(tmp_path, square(), periods=6)
    with pytest.raises(BenchError, match="outside"):
        figures.speechband(tmp_path)


def test_speechband_missing_run_fails(tmp_path):
    write_speechband(tmp_path, square())
    (tmp_path / "speechband_tran.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        figures.speechband(tmp_path)
