"""Crossing study tables and the page written from them."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
COPY = {"name": "mirror_p_copy_error", "figure": "mirror_p.copy_error_pct", "min": -3, "max": 3, "unit": "%"}
RATIO = {"name": "ratio_pos_100mv", "figure": "transfer.ratio_pos_100mv", "min": 5}
RATIO_RANGE = RATIO | {"name": "ratio_pos_100mv_range", "at": {"vcm": [1.2, 1.7], "vout": [1.2, "vdd"]}}
SUPPLY = {"name": "supply_current", "figure": "transfer.supply_current_na", "max": 50, "unit": "nA"}
CORNERS = {"tt": "reference", "ss_m40c_3v0": "ss", "ff_85c_3v6": "ff", "fs_85c_3v6": "fs", "sf_85c_3v6": "sf"}

# Second simulation of one figure of the page
PLAIN_CORNER = ("fs_85c_3v0", "fs", 85, 3.0)
PLAIN_TOLERANCE = 0.01


def values_of(figures):
    return {(row, where): (value, unit) for row, where, value, unit in figures}


def copy_values(*numbers):
    return values_of(("mirror_p_copy_error", corner, value, "%") for corner, value in zip(CORNERS, numbers))


def kept_run():
    values = {bench: crossings.read_bench(crossings.KEPT / f"{bench}.csv") for bench in crossings.BENCHES}
    return values, *crossings.read_stamp(crossings.KEPT / "stamp")


# Worst line and least margin

@pytest.mark.parametrize("numbers, expected", [
    ((1.0, 2.9, -2.0, 0.5, 0.0), 1), ((1.0, -2.0, 2.9, 0.5, 0.0), 2), ((1.0, 2.0, -2.9, 0.5, 0.0), 2)])
def test_worst_line_is_the_one_nearest_a_limit_in_either_order(numbers, expected):
    lines, _ = crossings.table("mirror_p", [COPY], CORNERS, copy_values(*numbers))
    found = crossings.worst(lines, COPY["figure"])
    print(f"copy errors {numbers}: worst at {lines[found][0]}")
    assert found == expected


def test_worst_of_a_lone_minimum_is_the_least_value():
    for first, second in ((6.0, 9.0), (9.0, 6.0)):
        values = values_of([("ratio_pos_100mv", "tt", first, ""), ("ratio_pos_100mv", "ss_m40c_3v0", second, "")])
        lines, _ = crossings.table("transfer", [RATIO], {"tt": "", "ss_m40c_3v0": ""}, values)
        assert lines[crossings.worst(lines, RATIO["figure"])][2][RATIO["figure"]][0] == 6.0


def transfer_values(supply):
    figures = []
    for corner, current in zip(CORNERS, supply):
        figures.append(("supply_current", corner, current, "nA"))
        figures.append(("ratio_pos_100mv", corner, 12.0, ""))
    return values_of(figures)


@pytest.mark.parametrize("supply, expected", [
    ((30, 49, 31, 45, 48), ["ss_m40c_3v0", "sf_85c_3v6", "fs_85c_3v6"]),
    ((48, 45, 31, 49, 30), ["fs_85c_3v6", "tt", "ss_m40c_3v0"])])
def test_least_margin_corners_in_either_order(supply, expected):
    found = crossings.least(transfer_values(supply), [RATIO, SUPPLY], CORNERS, count=3)
    print(f"supply {supply}: least margin at {found}")
    assert found == expected


def test_least_compares_margins_as_shares_of_the_limits():
    # Supply 45 nA of 50 leaves 0.1 of the limit, a ratio of 5.6 against 5 leaves 0.12
    figures = [("supply_current", "tt", 45.0, "nA"), ("ratio_pos_100mv", "tt", 12.0, ""),
               ("supply_current", "ss_m40c_3v0", 30.0, "nA"), ("ratio_pos_100mv", "ss_m40c_3v0", 5.6, "")]
    corners = {"tt": "", "ss_m40c_3v0": ""}
    assert crossings.least(values_of(figures), [RATIO, SUPPLY], corners, count=1) == ["tt"]


def test_least_needs_enough_corners():
    with pytest.raises(CrossingError, match="fewer than 6"):
        crossings.least(transfer_values((30, 31, 32, 33, 34)), [RATIO, SUPPLY], CORNERS, count=6)


def test_relative_margin_by_hand():
    assert crossings.relative_margin(COPY, 2.7) == pytest.approx(0.1)
    assert crossings.relative_margin(COPY, -2.7) == pytest.approx(0.1)
    assert crossings.relative_margin(RATIO, 4.5) == pytest.approx(-0.1)
    assert crossings.relative_margin(SUPPLY, 55.0) == pytest.approx(-0.1)


# Limits

@pytest.mark.parametrize("value, status", [(2.999, "met"), (3.001, "misses mirror_p_copy_error"),
                                           (-2.999, "met"), (-3.001, "misses mirror_p_copy_error")])
def test_a_figure_just_past_a_limit_is_flagged(value, status):
    lines, rows = crossings.table("mirror_p", [COPY], CORNERS, copy_values(0.5, 0.5, value, 0.5, 0.5))
    text = crossings.bench_table(lines, rows)
    line = next(line for line in text.splitlines() if line.startswith("ff_85c_3v6"))
    print(line)
    assert line.rstrip().endswith(status)


def test_a_lone_minimum_just_below_is_flagged():
    values = values_of([("ratio_pos_100mv", "tt", 4.999, ""), ("ratio_pos_100mv", "ss_m40c_3v0", 5.001, "")])
    corners = {"tt": "", "ss_m40c_3v0": ""}
    lines, rows = crossings.table("transfer", [RATIO], corners, values)
    text = crossings.bench_table(lines, rows)
    assert "misses ratio_pos_100mv" in next(line for line in text.splitlines() if line.startswith("tt"))
    assert next(line for line in text.splitlines() if line.startswith("ss_m40c_3v0")).rstrip().endswith("met")


def test_range_points_get_lines_of_their_own():
    figures = []
    for corner in ("tt", "ss_m40c_3v0"):
        figures.append(("ratio_pos_100mv", corner, 9.0, ""))
        figures += [("ratio_pos_100mv_range", f"{corner} {point}", 8.0, "")
                    for point in crossings.points(RATIO_RANGE)]
    lines, _ = crossings.table("transfer", [RATIO, RATIO_RANGE], {"tt": "", "ss_m40c_3v0": ""}, values_of(figures))
    assert [(corner, point) for corner, point, _ in lines][:2] == [("tt", ""), ("tt", "vcm=1.2 vout=1.2")]
    assert len(lines) == 10


# Missing and garbled inputs

def test_a_missing_figure_fails():
    values = copy_values(0.5, 0.5, 0.5, 0.5, 0.5)
    del values[("mirror_p_copy_error", "fs_85c_3v6")]
    with pytest.raises(CrossingError, match="no figure mirror_p_copy_error at fs_85c_3v6"):
        crossings.table("mirror_p", [COPY], CORNERS, values)


def test_a_figure_at_an_unknown_corner_fails():
    values = copy_values(0.5, 0.5, 0.5, 0.5, 0.5) | values_of([("mirror_p_copy_error", "nokit_85c", 0.5, "%")])
    with pytest.raises(CrossingError, match="fit no line"):
        crossings.table("mirror_p", [COPY], CORNERS, values)


def test_a_figure_in_another_unit_fails():
    values = copy_values(0.5, 0.5, 0.5, 0.5, 0.5) | values_of([("mirror_p_copy_error", "tt", 0.5, "mV")])
    with pytest.raises(CrossingError, match="in 'mV'"):
        crossings.table("mirror_p", [COPY], CORNERS, values)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.read_bench(tmp_path / "values.csv")


@pytest.mark.parametrize("text, words", [
    (HEADER + "mirror_p_copy_error,tt,two,%,layout\n", "not a number"),
    (HEADER + "mirror_p_copy_error,tt,1.0,%\n", "fields"),
    ("row,where,value\n", "header"),
    (HEADER, "no figure")])
def test_a_garbled_values_file_fails(tmp_path, text, words):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CrossingError, match=words):
        crossings.read_bench(path)


@pytest.mark.parametrize("text, words", [("abc1234\n2026-12-23\n2\n", "2 changed files"),
                                         ("abc1234\n2026-12-23\n", "does not hold"),
                                         ("abc1234\n2026-12-23\nmany\n", "does not hold"),
                                         ("HEAD\n2026-12-23\n0\n", "does not hold"),
                                         ("abc1234\nyesterday\n0\n", "does not hold")])
def test_a_stamp_of_a_changed_or_garbled_tree_fails(tmp_path, text, words):
    (tmp_path / "stamp").write_text(text)
    with pytest.raises(CrossingError, match=words):
        crossings.read_stamp(tmp_path / "stamp")


def test_a_missing_stamp_or_configuration_fails(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.read_stamp(tmp_path / "stamp")
    with pytest.raises(CrossingError, match="missing"):
        crossings.study(str(tmp_path / "crossings.toml"))


def test_a_run_without_a_bench_fails(tmp_path):
    kept = crossings.KEPT
    for bench in crossings.BENCHES[:-1]:
        (tmp_path / bench / "spec").mkdir(parents=True)
        shutil.copyfile(kept / f"{bench}.csv", tmp_path / bench / "spec" / "values.csv")
    shutil.copyfile(kept / "stamp", tmp_path / "stamp")
    with pytest.raises(CrossingError, match="speechband"):
        crossings.write(tmp_path, doc=tmp_path / "crossings.rst", kept=tmp_path / "kept")
    assert not (tmp_path / "crossings.rst").exists()


def test_speechband_must_run_where_transfer_has_least_margin():
    kept, commit, date = kept_run()
    where = sorted({key[1] for key in kept["speechband"]})
    moved = {("square_2khz", "tt"): value for key, value in kept["speechband"].items() if key[1] == where[0]}
    kept["speechband"] = {key: value for key, value in kept["speechband"].items() if key[1] != where[0]} | moved
    with pytest.raises(CrossingError, match="least margin"):
        crossings.render(kept, commit, date)


@pytest.mark.parametrize("value, outcome", [
    (3.001, "1 line of the tables misses a row, the first of them mirror_p at fs_85c_3v6."),
    (2.999, "Every block meets every row of its bench at every crossing and range point.")])
def test_a_miss_reaches_the_page(value, outcome):
    values, commit, date = kept_run()
    values["mirror_p"][("mirror_p_copy_error", "fs_85c_3v6")] = (value, "%")
    text = crossings.render(values, commit, date)
    print(outcome if outcome in text else text[:1500])
    assert outcome in text
    assert ("misses mirror_p_copy_error" in text) == (value > 3)


def test_crossings_must_share_one_nominal_point(tmp_path):
    config = tmp_path / "crossings.toml"
    entry = '[[corner]]\nname = "{}"\nprocess = "tt"\nvdd = 3.0\ntemp = 85\nparams = {{vcm = {}, vout = 1.65}}\n'
    config.write_text(entry.format("tt_85c_3v0", 1.5) + entry.format("tt_85c_3v6", 1.5))
    assert crossings.nominal(config) == "1.5 / 1.65"
    config.write_text(entry.format("tt_85c_3v0", 1.5) + entry.format("tt_85c_3v6", 1.2))
    with pytest.raises(CrossingError, match="one vcm and one vout"):
        crossings.nominal(config)
    config.write_text('[[corner]]\nname = "tt_85c_3v0"\nprocess = "tt"\nvdd = 3.0\ntemp = 85\n')
    with pytest.raises(CrossingError, match="one vcm and one vout"):
        crossings.nominal(config)


def test_a_held_corner_must_be_the_study_crossing(tmp_path):
    corners, _ = crossings.study()
    config = tmp_path / "held.toml"
    config.write_text('[[corner]]\nname = "fs_85c_3v6"\nprocess = "fs"\nvdd = 3.6\ntemp = 85\n')
    assert crossings.held(corners, [config]) == {config: ["fs_85c_3v6"]}
    config.write_text('[[corner]]\nname = "fs_85c_3v6"\nprocess = "sf"\nvdd = 3.6\ntemp = 85\n')
    with pytest.raises(CrossingError, match="not the study's crossing"):
        crossings.held(corners, [config])


# The committed page

def test_the_page_is_written_from_the_kept_values():
    kept, commit, date = kept_run()
    print(f"crossings: the kept runs at {commit} of {date}")
    assert crossings.render(kept, commit, date) == crossings.DOC.read_text()


def test_every_crossing_of_every_block_is_on_the_page():
    corners, _ = crossings.study()
    text = crossings.DOC.read_text()
    for block in ("mirror_n", "mirror_p", "pair", "caparray", "antibump"):
        section = text.split(f"\n{block}\n", 1)[1].split("\n-", 1)[0]
        section = re.split(r"\n\S+\n-+\n", section)[0]
        missing = [corner for corner in corners if not re.search(rf"(?m)^{corner}\s", section)]
        print(f"{block}: {len(corners) - len(missing)} of {len(corners)} corners")
        assert not missing


def plain_copy_error(workdir, corner):
    """mirror_p's copy error from plain ngspice on the extracted cell, with the kit's library section."""
    name, process, temp, vdd = corner
    extracted = subprocess.run(["signoff", "extract", "signoff/crossings.toml", "mirror_p"], cwd=ROOT,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    bench = (ROOT / "benches" / "mirror_p.sp").read_text().splitlines()
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    deck = [f"* mirror_p at {name}, plain ngspice",
            f".lib {library / 'sky130.lib.spice'} {process}",
            f".temp {temp}",
            f".param vdd={vdd} vcm=1.5 vout=1.65 ibias=1e-8",
            f".include {ROOT / 'build' / 'extracted' / 'mirror_p.spice'}",
            *bench[1:]]
    (workdir / "plain.sp").write_text("\n".join(deck) + "\n")
    shutil.copyfile(library / "spinit", workdir / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=workdir, capture_output=True, text=True,
                         env=os.environ | {"HOME": str(workdir)})
    found = re.search(r"copy_error_pct = (\S+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found.group(1))


def test_one_figure_agrees_with_a_plain_ngspice_run(tmp_path):
    kept = crossings.read_bench(crossings.KEPT / "mirror_p.csv")
    table = kept[("mirror_p_copy_error", PLAIN_CORNER[0])][0]
    plain = plain_copy_error(tmp_path, PLAIN_CORNER)
    print(f"mirror_p at {PLAIN_CORNER[0]}: page {table:.5f} %, plain ngspice {plain:.5f} %")
    assert plain == pytest.approx(table, abs=PLAIN_TOLERANCE)

    # Swapped process, lost temperature or supply, or flipped sign would all show
    for other in ("sf_85c_3v0", "ff_85c_3v0", "fs_m40c_3v0", "fs_85c_3v6", "tt"):
        assert abs(kept[("mirror_p_copy_error", other)][0] - table) > 10 * PLAIN_TOLERANCE
    assert abs(-table - table) > 10 * PLAIN_TOLERANCE


def test_the_kept_runs_read_what_head_holds():
    commit, _ = crossings.read_stamp(crossings.KEPT / "stamp")
    inputs = ["signoff/crossings.toml", "signoff/primitives.limits.toml", "signoff/antibump.limits.toml",
              "remna/figures/__init__.py", "remna/figures/antibump.py", *(f"netlist/{cell}.spice" for cell in ("mirror_n", "mirror_p", "pair", "caparray", "antibump")),
              *(f"benches/{bench}.sp" for bench in ("mirror_n", "mirror_p", "pair", "caparray", "antibump_transfer", "antibump_speechband"))]
    changed = subprocess.run(["git", "diff", "--name-only", commit, "HEAD", "--", *inputs], cwd=ROOT,
                             capture_output=True, text=True)
    assert changed.returncode == 0, changed.stderr
    print(f"crossings: inputs changed since {commit}: {changed.stdout.split() or 'none'}")
    assert not changed.stdout.strip(), "run make crossings again: these inputs changed since the kept runs"
