"""Fit of the antibump model's parameters."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from remna.figures import BenchError, judged_span, read_curve
from remna.figures.antibump import MODEL_SPAN

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
STAGE_SPAN = 0.010
COLUMNS = ["icell", "cell_supply", "stage", "vbias", "ibias_in"]


class FitError(Exception):
    """A sweep that cannot be fitted."""


def antibump(vin, tail, strength, slope, offset):
    """Eq. 3.43 with the gain stage folded in: slope is kappa A / (2 UT) in 1/V."""
    return tail / (1 + strength / 4 / numpy.cosh(slope * (vin - offset)) ** 2)


def fit_curve(vin, current):
    """Tail, strength, slope and offset of the least-squares fit of log current, by Levenberg-Marquardt."""
    least = int(numpy.argmin(current))
    tail = 1.02 * current.max()
    strength = 4 * (tail / current[least] - 1)
    offset = vin[least]

    # Start from the best slope on a coarse grid
    def residual(guess):
        tail, strength, slope, offset = math.exp(guess[0]), math.exp(guess[1]), math.exp(guess[2]), guess[3]
        return numpy.log(antibump(vin, tail, strength, slope, offset)) - numpy.log(current)

    grid = [[math.log(tail), math.log(strength), math.log(slope), offset] for slope in numpy.geomspace(1, 200, 60)]
    guess = numpy.array(min(grid, key=lambda point: float(numpy.sum(residual(point) ** 2))))

    # Refine all four together
    damping = 1e-3
    cost = float(numpy.sum(residual(guess) ** 2))
    for _ in range(200):
        errors = residual(guess)
        jacobian = numpy.empty((len(vin), 4))
        for index in range(4):
            step = numpy.zeros(4)
            step[index] = 1e-7
            jacobian[:, index] = (residual(guess + step) - errors) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        while True:
            change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -gradient)
            trial = guess + change
            trial_cost = float(numpy.sum(residual(trial) ** 2))
            if trial_cost < cost:
                guess, cost, damping = trial, trial_cost, max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                break
        if damping > 1e12 or numpy.max(numpy.abs(change)) < 1e-12:
            break
    return math.exp(guess[0]), math.exp(guess[1]), math.exp(guess[2]), float(guess[3])


def temperature(folder):
    """Temperature in C of the run, from the .temp line of its deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise FitError(f"{deck} is missing, so the run's temperature is unknown")
    found = re.findall(r"(?mi)^\.temp\s+(\S+)", deck.read_text())
    if len(found) != 1:
        raise FitError(f"{deck} holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise FitError(f"{deck} has a garbled .temp line: {found[0]}") from None


def fit(folder):
    """Parameters of the model, as a dict, from the model bench's run folder."""
    folder = Path(folder)
    try:
        xs, columns = judged_span(*read_curve(folder / "model.dat", COLUMNS), MODEL_SPAN)
    except BenchError as error:
        raise FitError(str(error)) from None
    vin = numpy.array(xs)
    current, supply, stage, vbias, reference = (numpy.array(columns[name]) for name in COLUMNS)
    if current.min() <= 0:
        raise FitError(f"the cell's output current in {folder / 'model.dat'} falls to {current.min():g} A, "
                       f"not positive")
    if reference.min() <= 0:
        raise FitError(f"the bias current in {folder / 'model.dat'} falls to {reference.min():g} A, not positive")

    # Antibump curve
    tail, strength, slope, offset = fit_curve(vin, current)

    # Gain of the stage around the minimum
    near = numpy.abs(vin - offset) <= STAGE_SPAN
    if near.sum() < 3:
        raise FitError(f"fewer than three points lie within {STAGE_SPAN * 1000:g} mV of the minimum")
    gain = float(numpy.polyfit(vin[near], stage[near], 1)[0])
    if gain <= 0:
        raise FitError(f"the gain stage's slope is {gain:g}, not positive")
    thermal = BOLTZMANN_OVER_CHARGE * (temperature(folder) + 273.15)
    kappa = 2 * thermal * slope / gain
    if not 0 < kappa <= 1:
        raise FitError(f"the fitted kappa of {kappa:g} lies outside 0 to 1")

    # Bias and supply per unit of IBIAS
    ibias = float(reference.mean())
    middle = tail - current
    fitted = antibump(vin, tail, strength, slope, offset)
    return {
        "a": gain,
        "s": strength,
        "kappa": kappa,
        "offset": offset,
        "tail": tail / ibias,
        "supply": float(numpy.mean(supply - middle)) / ibias,
        "vbias": float(vbias.mean()),
        "rms_pct": 100 * float(numpy.sqrt(numpy.mean((fitted / current - 1) ** 2))),
        "worst_pct": 100 * float(numpy.max(numpy.abs(fitted / current - 1))),
    }


def commit():
    """The commit of the project's tree, marked where it has changes."""
    done = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def parameter_file(parameters, folder, source):
    """Text of the committed parameter file."""
    names = ("a", "s", "kappa", "offset", "tail", "supply", "vbias")
    card = " ".join(f"{name}={parameters[name]:.6g}" for name in names)
    return (f"* antibump_model: parameters of models/antibump.va fitted to the extracted cell\n"
            f"* Generated by scripts/fit_model.py, do not edit. Fitted to {folder}\n"
            f"* ({source}), where the fit's log error is {parameters['rms_pct']:.3g} % rms and "
            f"{parameters['worst_pct']:.3g} % at worst.\n"
            f".model antibump_model antibump {card}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the antibump model to a run of the model bench.")
    parser.add_argument("folder", help="run folder of benches/antibump_model.sp, holding model.dat and run.sp")
    parser.add_argument("--output", default=str(ROOT / "models" / "antibump.mod"))
    parser.add_argument("--source", help="the run's command and commit, for the file's header")
    options = parser.parse_args(argv)

    print(f"fit_model: fitting {options.folder}")
    try:
        parameters = fit(options.folder)
    except FitError as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"fit_model: {name} = {value:.6g}")
    source = options.source or f"commit {commit()}"
    Path(options.output).write_text(parameter_file(parameters, options.folder, source))
    print(f"fit_model: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
