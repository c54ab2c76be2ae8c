"""Verilog-A model of the antibump cell, its fit and its bench figures."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from remna.figures import antibump as figures
from remna.figures import BenchError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fit_model  # noqa: E402

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
HAND = {"a": 2.4, "s": 64, "kappa": 0.6, "offset": 2e-3, "tail": 1.2, "supply": 2.0, "vbias": 0.7}
SWEEP = {"a": 2.3, "s": 48, "kappa": 0.55, "offset": 1.5e-3, "tail": 1.1, "supply": 2.2, "vbias": 0.65}
IBIAS = 10e-9
COLUMNS = ("vin", "icell", "cell_supply", "stage", "vbias", "ibias_in")


def compile_model(folder):
    """Compile models/antibump.va into the folder, as make models does."""
    done = subprocess.run(["openvaf", str(ROOT / "models" / "antibump.va"), "-o", str(folder / "antibump.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def run_deck(folder, text):
    """Run a deck with ngspice in the folder and return its log."""
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def by_hand(vin, temp, parameters=HAND):
    """Output current of eq. 3.43 behind the gain stage, worked out from the parameters."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    x = parameters["a"] * (vin - parameters["offset"])
    sech = 1 / math.cosh(parameters["kappa"] * x / (2 * thermal))
    return parameters["tail"] * IBIAS / (1 + parameters["s"] / 4 * sech ** 2)


def point_deck(inputs, temp, drawn=False):
    """One model instance a differential input, each with its own bias and output probe."""
    card = " ".join(f"{name}={value}" for name, value in HAND.items())
    lines = ["* antibump model at fixed inputs", f".temp {temp}", f".model abm antibump {card}",
             "vcm cm 0 1.5", "vout hold 0 1.65"]
    for index, vin in enumerate(inputs):
        lines += [f"vdd{index} vdd{index} 0 3.3", f"iref{index} bias{index} 0 {IBIAS if drawn else -IBIAS}",
                  f"vp{index} inp{index} cm {vin / 2}", f"vn{index} inn{index} cm {-vin / 2}",
                  f"vsense{index} hold iout{index} 0",
                  f"n{index} vdd{index} 0 inp{index} inn{index} bias{index} iout{index} abm"]
    prints = " ".join(f"i(vsense{index}) i(vdd{index}) v(bias{index})" for index in range(len(inputs)))
    lines += [".control", "pre_osdi antibump.osdi", "op", f"print {prints}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    """A value that ngspice's print wrote as 'name = value'."""
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() == name:
            return float(words[1])
    raise AssertionError(f"{name} is not in the log")


@pytest.mark.parametrize("temp", [27, 85])
def test_compiled_model_agrees_with_the_equation_by_hand(tmp_path, temp):
    print(f"running the compiled model at 0, +50 and +100 mV, {temp} C")
    compile_model(tmp_path)
    inputs = (0.0, 0.05, 0.1)
    log = run_deck(tmp_path, point_deck(inputs, temp))
    for index, vin in enumerate(inputs):
        current = printed(log, f"i(vsense{index})")
        expected = by_hand(vin, temp)
        assert current == pytest.approx(expected, rel=0.01), f"{vin * 1000:g} mV"

        # Supply: the bias, the gain stage and the middle leg
        middle = HAND["tail"] * IBIAS - expected
        assert -printed(log, f"i(vdd{index})") == pytest.approx(HAND["supply"] * IBIAS + middle, rel=0.01)
        assert printed(log, f"v(bias{index})") == pytest.approx(HAND["vbias"], rel=1e-6)


def test_a_current_drawn_out_of_ibias_turns_the_model_off(tmp_path):
    compile_model(tmp_path)
    log = run_deck(tmp_path, point_deck((0.0, 0.1), 27, drawn=True))
    for index in range(2):
        assert abs(printed(log, f"i(vsense{index})")) < 1e-15
        assert abs(printed(log, f"i(vdd{index})")) < 1e-15


def test_hand_calculation_tells_the_faults_apart():
    # A factor of 2, a swapped input and a lost kappa each move a point by more than the 1% tolerance
    for vin in (0.05, 0.1):
        right = by_hand(vin, 27)
        assert abs(by_hand(vin, 27, {**HAND, "tail": 2 * HAND["tail"]}) / right - 1) > 0.5
        assert abs(by_hand(-vin, 27) / right - 1) > 0.01
        assert abs(by_hand(vin, 27, {**HAND, "kappa": 1.0}) / right - 1) > 0.05


def model_sweep(folder):
    """The model's own sweep, written as the model bench writes the cell's."""
    compile_model(folder)
    run_deck(folder, (ROOT / "tests" / "cases" / "antibump_model_sweep.sp").read_text())
    return folder


def test_fit_recovers_the_parameters_of_the_models_own_sweep(tmp_path):
    print("fitting the model's own sweep")
    fitted = fit_model.fit(model_sweep(tmp_path))
    for name, value in SWEEP.items():
        assert fitted[name] == pytest.approx(value, rel=0.02), name
    assert fitted["worst_pct"] < 0.1


def test_fit_writes_a_parameter_file_that_names_its_run(tmp_path):
    output = tmp_path / "antibump.mod"
    assert fit_model.main([str(model_sweep(tmp_path)), "--output", str(output), "--source", "a test run"]) == 0
    text = output.read_text()
    assert "Generated by scripts/fit_model.py" in text and "a test run" in text and str(tmp_path) in text
    card = next(line for line in text.splitlines() if line.startswith(".model"))
    values = dict(word.split("=") for word in card.split()[3:])
    assert float(values["kappa"]) == pytest.approx(SWEEP["kappa"], rel=0.02)


def write_sweep(folder, rows, temp="27"):
    """A model.dat of the given rows (vin, icell, ...), up and back down, and a deck with its temperature."""
    rows = list(rows)
    rows += rows[-2::-1]
    lines = [" time " + " ".join(COLUMNS)]
    lines += [f" {index * 2e-4:.9e} " + " ".join(f"{value:.9e}" for value in row) for index, row in enumerate(rows)]
    (folder / "model.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* made-up run\n.temp {temp}\n.end\n")


def curve_rows(sign=1, parameters=SWEEP, step_mv=1.0, gain_sign=1, ibias=IBIAS):
    """Rows of the equation from -150 mV to +150 mV, with the stage's output and the bias beside them."""
    count = round(150 / step_mv)
    for step in range(-count, count + 1):
        vin = step * step_mv / 1000
        current = sign * by_hand(vin, 27, parameters)
        yield vin, current, 3e-8, gain_sign * parameters["a"] * (vin - parameters["offset"]), 0.65, ibias


def test_fit_of_made_up_rows_matches_the_model_sweep(tmp_path):
    write_sweep(tmp_path, curve_rows())
    fitted = fit_model.fit(tmp_path)
    for name in ("a", "s", "kappa", "offset", "tail"):
        assert fitted[name] == pytest.approx(SWEEP[name], rel=1e-3), name


def fails(folder, capsys, says):
    assert fit_model.main([str(folder), "--output", str(folder / "out.mod")]) == 1
    assert says in capsys.readouterr().err
    assert not (folder / "out.mod").exists()


def test_fit_fails_on_a_missing_sweep(tmp_path, capsys):
    fails(tmp_path, capsys, "model.dat is missing")


def test_fit_fails_on_an_empty_sweep(tmp_path, capsys):
    (tmp_path / "model.dat").write_text(" time " + " ".join(COLUMNS) + "\n")
    fails(tmp_path, capsys, "too few to judge")


def test_fit_fails_on_a_negative_output(tmp_path, capsys):
    write_sweep(tmp_path, curve_rows(sign=-1))
    fails(tmp_path, capsys, "not positive")


@pytest.mark.parametrize("kappa, passes", [(0.99, True), (1.01, False)])
def test_fit_holds_kappa_to_one(tmp_path, capsys, kappa, passes):
    write_sweep(tmp_path, curve_rows(parameters={**SWEEP, "kappa": kappa}))
    if passes:
        assert fit_model.fit(tmp_path)["kappa"] == pytest.approx(kappa, rel=1e-3)
    else:
        fails(tmp_path, capsys, "lies outside 0 to 1")


def test_fit_fails_on_a_falling_stage_output(tmp_path, capsys):
    write_sweep(tmp_path, curve_rows(gain_sign=-1))
    fails(tmp_path, capsys, "slope is -2.3, not positive")


def test_fit_fails_without_a_bias_current(tmp_path, capsys):
    write_sweep(tmp_path, curve_rows(ibias=0.0))
    fails(tmp_path, capsys, "bias current")


@pytest.mark.parametrize("step_mv, passes", [(7.5, True), (10.0, False)])
def test_fit_needs_three_points_near_the_minimum(tmp_path, capsys, step_mv, passes):
    # With the minimum at 1.5 mV, steps of 7.5 mV leave three points within 10 mV of it, and 10 mV two
    write_sweep(tmp_path, curve_rows(step_mv=step_mv))
    if passes:
        assert fit_model.fit(tmp_path)["a"] == pytest.approx(SWEEP["a"], rel=1e-3)
    else:
        fails(tmp_path, capsys, "fewer than three points")


def test_fit_fails_on_two_temperatures(tmp_path, capsys):
    write_sweep(tmp_path, curve_rows())
    (tmp_path / "run.sp").write_text("* made-up run\n.temp 27\n.temp 85\n.end\n")
    fails(tmp_path, capsys, "2 .temp lines")


def test_fit_fails_without_the_runs_temperature(tmp_path, capsys):
    write_sweep(tmp_path, curve_rows())
    (tmp_path / "run.sp").write_text("* made-up run\n.end\n")
    fails(tmp_path, capsys, "0 .temp lines")


def test_fit_fails_on_a_garbled_temperature(tmp_path, capsys):
    write_sweep(tmp_path, curve_rows(), temp="warm")
    fails(tmp_path, capsys, "garbled .temp")


def test_fit_fails_on_a_missing_column(tmp_path, capsys):
    write_sweep(tmp_path, curve_rows())
    text = (tmp_path / "model.dat").read_text().replace(" stage ", " phase ", 1)
    (tmp_path / "model.dat").write_text(text)
    fails(tmp_path, capsys, "no column stage")


# Figures of the model bench

def write_pair(folder, cell, model, reach=150):
    """A model bench file of cell and model currents from -reach to +reach in mV, up and back down."""
    xs = [step / 1000 for step in range(-reach, reach + 1)]
    rows = [(x, cell(x), model(x)) for x in xs]
    rows += rows[-2::-1]
    lines = [" time vin icell imodel"]
    lines += [f" {index * 2e-4:.12e} {x:.12e} {c:.12e} {m:.12e}" for index, (x, c, m) in enumerate(rows)]
    (folder / "model.dat").write_text("\n".join(lines) + "\n")


def parabola(shift=0.0):
    return lambda x: 1e-9 + 4e-7 * (x - shift) ** 2


def model_figures(folder):
    return dict(figures.model(folder))


@pytest.mark.parametrize("place", [-0.08, 0.08])
def test_model_figures_take_the_worst_error_wherever_it_lies(tmp_path, place):
    cell = parabola()
    model = lambda x: cell(x) * (1.08 if abs(x - place) < 1e-9 else (1.03 if abs(x + place) < 1e-9 else 1.01))
    write_pair(tmp_path, cell, model)
    assert model_figures(tmp_path)["model_worst_error_pct"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("place", [-0.150, 0.150])
def test_model_figures_judge_the_ends_of_the_range(tmp_path, place):
    cell = parabola()
    write_pair(tmp_path, cell, lambda x: cell(x) * (1.2 if abs(x - place) < 1e-9 else 1.0), reach=152)
    assert model_figures(tmp_path)["model_worst_error_pct"] == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("place", [-0.151, 0.151])
def test_model_figures_leave_out_the_ramps_turn(tmp_path, place):
    cell = parabola()
    write_pair(tmp_path, cell, lambda x: cell(x) * (1.5 if abs(x - place) < 1e-9 else 1.01), reach=152)
    assert model_figures(tmp_path)["model_worst_error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_model_figures_fail_on_a_sweep_short_of_the_range(tmp_path):
    write_pair(tmp_path, parabola(), parabola(), reach=149)
    with pytest.raises(BenchError, match="does not reach"):
        figures.model(tmp_path)


def test_model_figures_count_a_low_model_as_an_error(tmp_path):
    cell = parabola()
    write_pair(tmp_path, cell, lambda x: 0.9 * cell(x))
    found = model_figures(tmp_path)
    assert found["model_worst_error_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found["model_ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_model_ratio_error_by_hand(tmp_path):
    # Cell: 1 nA + 0.4 uA/V^2 v^2 gives 5 at 100 mV; the model's 0.44 uA/V^2 gives 5.4, 8% more
    write_pair(tmp_path, parabola(), lambda x: 1e-9 + 4.4e-7 * x ** 2)
    assert model_figures(tmp_path)["model_ratio_error_pct"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("shift", [0.0005, -0.0005])
def test_model_min_offset_keeps_its_sense(tmp_path, shift):
    write_pair(tmp_path, parabola(), parabola(shift))
    assert model_figures(tmp_path)["model_min_offset_mv"] == pytest.approx(1000 * shift, abs=1e-6)


@pytest.mark.parametrize("negative", ["cell", "model"])
def test_model_figures_fail_on_a_negative_current(tmp_path, negative):
    below = lambda x: -parabola()(x)
    write_pair(tmp_path, below if negative == "cell" else parabola(), below if negative == "model" else parabola())
    with pytest.raises(BenchError, match=f"the {negative}'s output current"):
        figures.model(tmp_path)


def test_model_figures_fail_without_the_models_column(tmp_path):
    write_pair(tmp_path, parabola(), parabola())
    text = (tmp_path / "model.dat").read_text().replace("imodel", "iother", 1)
    (tmp_path / "model.dat").write_text(text)
    with pytest.raises(BenchError, match="no column imodel"):
        figures.model(tmp_path)


# Build

def test_a_verilog_a_syntax_error_fails_the_build(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "models").mkdir()
    source = ROOT / "models" / "antibump.va"
    copy = tmp_path / "models" / "antibump.va"
    built = tmp_path / "build" / "osdi" / "antibump.osdi"
    command = ["make", "-C", str(tmp_path), f"PYTHON={sys.executable}"]

    print("making the model from the intact source")
    shutil.copy(source, copy)
    done = subprocess.run(command + ["models"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert built.is_file()

    print("making it again from a broken source")
    broken = source.read_text().replace("real ibias, ib, u, sech2, isum;", "real ibias, ib, u sech2")
    assert broken != source.read_text()
    copy.write_text(broken)
    done = subprocess.run(command + ["models"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "could not compile" in done.stdout + done.stderr
    assert not built.exists()

    # The model is among the views
    planned = subprocess.run(command + ["-n", "-k", "views"], capture_output=True, text=True)
    assert "openvaf models/antibump.va -o build/osdi/antibump.osdi" in planned.stdout


# Plot

def test_plot_draws_the_three_temperatures(tmp_path):
    import plot_model
    for folder in ("tt", "tt_temp_-40", "tt_temp_85"):
        (tmp_path / folder).mkdir()
        write_pair(tmp_path / folder, parabola(), parabola(0.0002), reach=152)
    output = tmp_path / "model.png"
    assert plot_model.main([str(tmp_path), "--output", str(output), "--source", "made-up curves"]) == 0
    assert output.stat().st_size > 10000


def test_plot_fails_on_a_missing_run(tmp_path, capsys):
    import plot_model
    output = tmp_path / "model.png"
    assert plot_model.main([str(tmp_path), "--output", str(output), "--source", "nothing"]) == 1
    assert "model.dat is missing" in capsys.readouterr().err
    assert not output.exists()
