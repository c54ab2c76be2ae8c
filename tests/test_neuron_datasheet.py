"""Neuron datasheet against the run that it names."""

import csv
import hashlib
import json
import subprocess
import sys
from functools import partial
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import neuron_datasheet  # noqa: E402
from datasheet import DatasheetError, check_inputs, checked_run  # noqa: E402
from test_antibump_datasheet import Mismatch, read_values, same, simple_table  # noqa: E402
from test_classb_datasheet import Sheet, made_up_run, write  # noqa: E402

DATASHEET = ROOT / "doc" / "neuron.rst"
KEPT = ROOT / "doc" / "runs" / "neuron"
SHEET = Sheet("neuron", ("spec", "sigma", "other"))
BLOCKS = ("run", "checks", *SHEET.tables)


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, check=True).stdout


def committed():
    """Text of the datasheet, which must name the run kept in doc/runs/neuron/."""
    missing = [name for name in ("values.csv", "report.json") if not (KEPT / name).is_file()]
    if missing:
        pytest.fail(f"doc/runs/neuron/ has no {' and no '.join(missing)}, so doc/neuron.rst names no kept run")
    text = DATASHEET.read_text()
    assert SHEET.values_file(text) == KEPT / "values.csv"
    return text


def kept_report():
    return json.loads((KEPT / "report.json").read_text())


# The committed datasheet

def test_datasheet_holds_the_values_it_names():
    print("test: holding doc/neuron.rst to doc/runs/neuron/values.csv")
    committed()
    with (KEPT / "values.csv").open() as handle:
        count = sum(1 for _ in handle) - 1
    assert SHEET.check(DATASHEET) == count > 60


def test_each_generated_block_is_present_once():
    text = committed()
    for name in BLOCKS:
        assert SHEET.block(text, name).strip()
    assert "scripts/neuron_datasheet.py: begin range" not in text
    assert "scripts/classb_datasheet.py" not in text and "scripts/datasheet.py" not in text


def test_run_block_names_a_whole_run_after_extraction():
    text = committed()
    run = SHEET.block(text, "run")
    SHEET.run_named(text)
    report = kept_report()
    assert f"SIGNOFF {report['verdict']}" in run and f"(signoff {report['version']})" in run
    with (KEPT / "values.csv").open(newline="") as handle:
        assert {line["netlist"] for line in csv.DictReader(handle)} == {"layout"}
    assert "every figure simulated on the netlist extracted from the layout" in run
    for name in ("drc", "lvs", "pex", "lef"):
        print(f"{name}: {report['checks'][name]['status']}")
        assert report["checks"][name]["items"] and report["checks"][name]["status"] != "n/a"


def test_kept_run_matches_its_commit():
    commit, _ = SHEET.run_named(committed())
    check_inputs(kept_report(), commit)


def test_margins_against_the_values_file_by_hand():
    text = committed()
    values = read_values(KEPT / "values.csv")
    header, lines = simple_table(SHEET.block(text, "spec"), "spec")
    cells = next(dict(zip(header, line)) for line in lines if line[0] == "``rate_1na``")
    corners = header[3:-2]
    assert len(corners) == 6

    # Take the nearer of 450 Hz and 1100 Hz over the six corners
    rates = [values[("rate_1na", corner)] for corner in corners]
    hand = min(min(rate - 450, 1100 - rate) for rate in rates)
    print(f"rate_1na: {', '.join(f'{rate:.4g}' for rate in rates)} Hz, margin {hand:.4g} Hz")
    assert same(cells["Margin"], hand)

    # Hold the spread at -40 C to 3 %
    header, lines = simple_table(SHEET.block(text, "sigma"), "sigma")
    cells = next(dict(zip(header, line)) for line in lines if line[0] == "``rate_1na_spread_cold``")
    assert cells["Where"] == "tt temp=-40, sigma/mean of 100 samples"
    assert same(cells["Margin"], 0.03 - values[("rate_1na_spread_cold", cells["Where"])])


def test_datasheet_is_what_the_script_writes(tmp_path):
    print("test: writing the tables again from the kept run")
    assert SHEET.rewritten(DATASHEET, tmp_path) == committed()


def test_changed_figure_fails(tmp_path):
    committed()
    with pytest.raises(Mismatch, match="rate_1na at tt"):
        SHEET.check(SHEET.with_figure_doubled(DATASHEET, tmp_path, "rate_1na", "tt"))


def test_line_left_out_fails(tmp_path):
    committed()
    with pytest.raises(Mismatch, match="not shown once"):
        SHEET.check(SHEET.without_line(DATASHEET, tmp_path, "sigma", "rate_1na_spread_cold"))


def test_checked_run_takes_the_kept_run_and_fails_a_changed_input(tmp_path):
    committed()
    SHEET.check_kept_run(DATASHEET, tmp_path, "netlist/neuron.spice")


# Writer: a made-up run

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "cold"

[[spec]]
name = "rate"
figure = "rate.rate_1na_hz"
min = 450
max = 1100
unit = "Hz"

[[spec]]
name = "spikes"
figure = "leak.spikes_5pa"
max = 0

[[spec]]
name = "spread"
figure = "rate.rate_1na_hz"
samples = 100
statistic = "sigma/mean"
max = 0.03

[[spec]]
name = "spread_cold"
figure = "rate.rate_1na_hz"
samples = 100
statistic = "sigma/mean"
at = {temp = -40}
max = 0.03

[[spec]]
name = "area"
figure = "neuron.area_um2"
max = 3000
unit = "um2"
stretch = true
"""
VALUES = ["rate,tt,718.3,Hz,layout", "rate,cold,512.1,Hz,layout", "spikes,tt,0,,layout", "spikes,cold,0,,layout",
          'spread,"tt, sigma/mean of 100 samples",0.0217,,layout',
          'spread_cold,"tt temp=-40, sigma/mean of 100 samples",0.0233,,layout',
          "area,the bounding box of neuron,2500,um2,layout"]
AREA_MET = "stretch row area, met: 2500 um2 (at most 3000) at the bounding box of neuron"
NOT_MEASURED = "stretch row area, not measured: neuron has no layout yet"
ROWS = ("rate", "spikes", "spread", "spread_cold")

made_up = partial(made_up_run, lines=VALUES, notes=(AREA_MET,), sheet=SHEET, config=CONFIG)
written = partial(write, lines=VALUES, notes=(AREA_MET,), sheet=SHEET, config=CONFIG)


def schematic_run():
    """Values, items and notes of a run without a layout, each row met on the schematic."""
    items = [item for name in ROWS for item in (
        {"name": name, "status": "fail", "text": "neuron has no layout yet; met on the schematic"},
        {"name": f"{name}/schematic", "status": "pass", "text": "fine"})]
    lines = [line.replace(",layout", ",schematic") for line in VALUES if not line.startswith("area")]
    return {"lines": lines, "items": items, "notes": [NOT_MEASURED]}


def refused(tmp_path, run, config, datasheet, message):
    before = datasheet.read_text()
    with pytest.raises(DatasheetError, match=message):
        neuron_datasheet.write(run, datasheet, tmp_path / "kept", "abc1234", "2026-01-01", config=config)
    assert datasheet.read_text() == before and not (tmp_path / "kept").exists()


def test_write_after_extraction(tmp_path):
    print("test: writing the tables of a made-up run after extraction")
    text, tables = written(tmp_path)
    assert [(line["Row"], line["tt"], line["cold"], line["Margin"]) for line in tables["spec"]] == [
        ("``rate``", "718.3", "512.1", "62.1"), ("``spikes``", "0", "0", "0")]
    assert [(line["Where"], line["Value"], line["Margin"]) for line in tables["sigma"]] == [
        ("tt, sigma/mean of 100 samples", "0.0217", "0.0083"),
        ("tt temp=-40, sigma/mean of 100 samples", "0.0233", "0.0067")]
    assert {line["Status"] for line in tables["spec"] + tables["sigma"]} == {"met"}
    assert tables["other"] == [{"Row": "``area``", "Limit": "at most 3000", "Unit": "um2", "Value": "2500",
                                "Where": "the bounding box of neuron", "Margin": "500", "Status": "met (stretch)"}]
    assert "every figure simulated on the netlist extracted from the layout" in SHEET.block(text, "run")
    assert "begin range" not in text and "\nold\n" not in text


def test_write_on_a_schematic_run(tmp_path):
    print("test: writing the tables of a made-up run without a layout")
    text, tables = written(tmp_path, **schematic_run())
    assert {line["Status"] for line in tables["spec"] + tables["sigma"]} == {"met on the schematic"}
    assert tables["other"][0]["Value"] == "--" and tables["other"][0]["Status"] == "not measured (stretch)"
    assert "every figure simulated on the schematic netlist" in SHEET.block(text, "run")
    assert "spread/schematic" not in SHEET.block(text, "checks")


def test_range_block_without_a_range_row_is_refused(tmp_path):
    run, config, datasheet = made_up(tmp_path)
    datasheet.write_text(datasheet.read_text() + "".join(
        f"{neuron_datasheet.MARKER.format(end, 'range')}\n" for end in ("begin", "end")))
    refused(tmp_path, run, config, datasheet, "block range, but the configuration has no row for it")


def test_missed_spread_is_refused_as_met(tmp_path):
    run, config, datasheet = made_up(tmp_path, lines=[line.replace("0.0233", "0.031") for line in VALUES])
    refused(tmp_path, run, config, datasheet, "spread_cold is met in the report, but its margin is -0.001")


@pytest.mark.parametrize("lines, message", [
    ([line.replace("sigma/mean of 100", "sigma of 100", 1) for line in VALUES], "spread is not one figure"),
    ([line.replace("tt temp=-40,", "tt,") for line in VALUES], "spread_cold is not one figure"),
    ([line.replace('"tt, sigma', '"tt temp=-40, sigma') for line in VALUES], "spread is not one figure"),
    ([line.replace("of 100 samples", "of 50 samples") for line in VALUES], "not one figure over 100 samples"),
    ([*VALUES, 'spread,"tt temp=85, sigma/mean of 100 samples",0.02,,layout'], "spread is not one figure"),
    ([line for line in VALUES if not line.startswith("spread_cold")], "no figure of row spread_cold"),
])
def test_spread_that_does_not_fit_its_row_fails(tmp_path, lines, message):
    refused(tmp_path, *made_up(tmp_path, lines=lines), message)


def test_unknown_statistic_fails(tmp_path):
    run, config, datasheet = made_up(tmp_path, config=CONFIG.replace('"sigma/mean"\nat', '"mean"\nat'))
    refused(tmp_path, run, config, datasheet, "statistic 'mean', which no table can hold")


# Missing and garbled runs

def report_of(run):
    return json.loads((run / "report.json").read_text())


def rewrite_report(run, change):
    report = report_of(run)
    change(report)
    (run / "report.json").write_text(json.dumps(report))


@pytest.mark.parametrize("spoil, message", [
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda run: (run / "spec" / "values.csv").write_text(""), "header"),
    (lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"), "holds no figure"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("718.3", "seven")), "not a number"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("718.3", "nan")), "not finite"),
    (lambda run: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("512.1,Hz,", "512.1,Hz")), "fields"),
    (lambda run: (run / "report.json").unlink(), "report.json is missing"),
    (lambda run: (run / "report.json").write_text('{"verdict": "PASS", '), "is not JSON"),
    (lambda run: rewrite_report(run, lambda report: report.pop("verdict")), "has no verdict"),
    (lambda run: rewrite_report(run, lambda report: report["checks"].pop("spec")), "has no spec check"),
    (lambda run: rewrite_report(run, lambda report: report["checks"].pop("lvs")), "no lvs check"),
    (lambda run: rewrite_report(run, lambda report: report.update(not_run=["faults"])), "partial run"),
])
def test_missing_or_garbled_run_fails(tmp_path, spoil, message):
    run, config, datasheet = made_up(tmp_path)
    spoil(run)
    refused(tmp_path, run, config, datasheet, message)


def test_script_fails_on_a_run_folder_without_a_report(tmp_path, capsys):
    assert neuron_datasheet.main([str(tmp_path), "--datasheet", str(tmp_path / "neuron.rst"),
                                  "--kept", str(tmp_path / "kept")]) == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "kept").exists()


# Inputs of a run against its commit

def test_run_whose_inputs_differ_is_refused(tmp_path, capsys):
    print("test: holding a made-up run's netlist to the commit that last changed netlist/neuron.spice")
    commit = git("log", "-1", "--format=%h", "--", "netlist/neuron.spice").decode().strip()
    digest = hashlib.sha256(git("show", f"{commit}:netlist/neuron.spice")).hexdigest()
    run, _, datasheet = made_up(tmp_path)
    rewrite_report(run, lambda report: report.update(inputs={"netlist/neuron.spice": digest}))
    _, found, _ = checked_run(run, commit)
    assert found == commit

    # Refuse the same run with another digest, in the script too
    rewrite_report(run, lambda report: report.update(inputs={"netlist/neuron.spice": "0" * 64}))
    with pytest.raises(DatasheetError, match=f"another netlist/neuron.spice than the one at {commit}"):
        checked_run(run, commit)
    before = datasheet.read_text()
    assert neuron_datasheet.main([str(run), "--datasheet", str(datasheet), "--kept", str(tmp_path / "kept"),
                                  "--commit", commit]) == 1
    assert "another netlist/neuron.spice" in capsys.readouterr().err
    assert datasheet.read_text() == before and not (tmp_path / "kept").exists()


def test_run_reading_a_file_that_its_commit_lacks_is_refused(tmp_path):
    first = git("rev-list", "--max-parents=0", "HEAD").decode().split()[0]
    run, _, _ = made_up(tmp_path)
    rewrite_report(run, lambda report: report.update(inputs={"netlist/neuron.spice": "0" * 64}))
    with pytest.raises(DatasheetError, match="which commit .* does not hold"):
        checked_run(run, first)
