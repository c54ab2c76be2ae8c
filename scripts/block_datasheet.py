"""Block datasheet tables."""

import argparse
import itertools
import re
import shutil
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import (ROOT, DatasheetError, checked_run, limit_text, load_config, margin, number,  # noqa: E402
                       read_report, read_values, replace_block, rst_table, status_of, statuses)

CHECKS = ("lock", "drc", "lvs", "pex", "lef", "rebuilt", "spec", "faults")
TABLES = ("spec", "range", "sigma", "other")
STATISTICS = ("sigma", "sigma/mean")

# What values.csv's netlist column says, in the datasheet's words
NETLIST_WORDS = {"layout": "the netlist extracted from the layout", "schematic": "the schematic netlist"}


# Tables

def table_of(spec):
    """The table that holds a row: spec at the corners, range at its points, sigma over samples, or other."""
    at = spec.get("at", {})
    statistic = spec.get("statistic")
    if statistic in STATISTICS:
        return "sigma"
    if statistic is not None:
        raise DatasheetError(f"row {spec['name']} has the statistic '{statistic}', which no table can hold")
    if any(isinstance(value, list) for value in at.values()):
        return "range"
    if at or "samples" in spec or spec.get("figure", "").endswith(".area_um2"):
        return "other"
    return "spec"


def points(spec):
    """Points of a range row, written as values.csv writes them after the corner."""
    at = {name.lower(): value if isinstance(value, list) else [value]
          for name, value in sorted(spec.get("at", {}).items())}
    return [" ".join(f"{name}={value}" for name, value in zip(at, combination))
            for combination in itertools.product(*at.values())]


def over_samples(spec):
    """Pattern of values.csv's where for the one figure of a row over mismatch samples, its own point included."""
    point = points(spec)[0]
    return re.compile(rf"\S+{re.escape(' ' + point) if point else ''}, "
                      rf"{re.escape(spec['statistic'])} of {spec.get('samples')} samples")


def least_of(margins):
    return None if None in margins else min(margins)


def tables(specs, corners, values, found):
    """Lines of every table with the figures that each placed, keyed by table."""
    used = set()
    result = {name: [] for name in TABLES}

    def take(name, where):
        if (name, where) not in values:
            raise DatasheetError(f"the values hold no figure of row {name} at {where}")
        used.add((name, where))
        return values[(name, where)][0]

    for spec in specs:
        name, table, unit = spec["name"], table_of(spec), spec.get("unit", "")
        keys = [key for key in values if key[0] == name]
        word = found.get(name, "")

        # Allow no figure only for a stretch row that signoff says it could not measure
        if not keys:
            if table == "other" and word.startswith("not measured"):
                result["other"].append((spec, None, None, None, word))
                continue
            raise DatasheetError(f"the values hold no figure of row {name}")
        if word.startswith("not measured"):
            raise DatasheetError(f"row {name} is {word} in the report, but the values hold {len(keys)} figures of it")
        for key in keys:
            if values[key][1] != unit:
                raise DatasheetError(f"row {name} at {key[1]} is in '{values[key][1]}', the row in '{unit}'")

        # Place a line a row and a column a corner
        if table == "spec":
            cells = {corner: take(name, corner) for corner in corners}
            least = margin(spec, list(cells.values()))
            result["spec"].append((spec, cells, least, status_of(spec, least, found)))

        # Place a line a point of the reference and output range and a column a corner
        elif table == "range":
            lines = []
            for point in points(spec):
                cells = {corner: take(name, f"{corner} {point}") for corner in corners}
                lines.append((point, cells, margin(spec, list(cells.values()))))
            status = status_of(spec, least_of([line[2] for line in lines]), found)
            result["range"] += [(spec, point, cells, least, status) for point, cells, least in lines]

        # Take the one figure over the mismatch samples, at the row's own point
        elif table == "sigma":
            where = [key[1] for key in keys]
            if len(where) != 1 or not over_samples(spec).fullmatch(where[0]):
                raise DatasheetError(f"row {name} is not one figure over {spec.get('samples')} samples: {where}")
            value = take(name, where[0])
            least = margin(spec, [value])
            result["sigma"].append((spec, where[0], value, least, status_of(spec, least, found)))

        # Place the area and any other row, a line a figure
        else:
            for key in keys:
                value = take(*key)
                least = margin(spec, [value])
                result["other"].append((spec, key[1], value, least, status_of(spec, least, found)))

    left = sorted(set(values) - used)
    if left:
        raise DatasheetError(f"{len(left)} figures fit no table, such as {left[0][0]} at {left[0][1]}")
    return result


def figure(value):
    return "--" if value is None else number(value)


def corner_block(lines, corners):
    header = ["Row", "Limit", "Unit", *corners, "Margin", "Status"]
    return rst_table(header, [[f"``{spec['name']}``", limit_text(spec), spec.get("unit", ""),
                               *[number(cells[corner]) for corner in corners], figure(least), status]
                              for spec, cells, least, status in lines])


def range_block(lines, corners):
    header = ["Row", "Point", "Limit", "Unit", *corners, "Margin", "Status"]
    return rst_table(header, [[f"``{spec['name']}``", point, limit_text(spec), spec.get("unit", ""),
                               *[number(cells[corner]) for corner in corners], figure(least), status]
                              for spec, point, cells, least, status in lines])


def single_block(lines):
    header = ["Row", "Limit", "Unit", "Value", "Where", "Margin", "Status"]
    return rst_table(header, [[f"``{spec['name']}``", limit_text(spec), spec.get("unit", ""), figure(value),
                               where or "--", figure(least), status]
                              for spec, where, value, least, status in lines])


def checks_block(report, rows):
    """Every check of the report and its items, apart from the rows' own items of spec, which the tables show."""
    names = [*CHECKS, *[name for name in report["checks"] if name not in CHECKS]]
    lines = []
    for name in names:
        check = report["checks"].get(name)
        if check is None or "status" not in check:
            raise DatasheetError(f"the report has no {name} check with a status")
        items = [item for item in check.get("items", [])
                 if name != "spec" or item["name"].removesuffix("/schematic") not in rows]
        if not items:
            lines.append([name, check["status"], "--", "--", "; ".join(check.get("notes", [])) or "--"])
        for index, item in enumerate(items):
            result = item["status"] + ", pending" * bool(item.get("pending"))
            lines.append([name, "" if index else check["status"], item["name"], result, item["text"]])
    return rst_table(["Check", "Status", "Item", "Result", "What signoff printed"], lines)


def run_block(script, source, report, values, kept):
    counts = Counter(value[2] for value in values.values())
    unknown = sorted(set(counts) - set(NETLIST_WORDS))
    if unknown:
        raise DatasheetError(f"the values name the netlist {', '.join(unknown)}, which the datasheet cannot word")
    if len(counts) == 1:
        simulated = f"every figure simulated on {NETLIST_WORDS[next(iter(counts))]}"
    else:
        simulated = "its figures simulated " + " and ".join(
            f"{count} on {NETLIST_WORDS[word]}" for word, count in sorted(counts.items()))
    shown = kept.relative_to(ROOT) if kept.is_relative_to(ROOT) else kept
    return (f"The tables below are written by ``{script}`` from ``{source}`` "
            f"(signoff {report['version']}), which ended in ``SIGNOFF {report['verdict']}`` with {simulated}, "
            f"and its values and report are kept as ``{shown / 'values.csv'}`` and ``{shown / 'report.json'}``.")


# Datasheet

def keep(source, target):
    """Copy a run's file with its time, which dates a kept run that is not yet committed."""
    if target.exists() and target.samefile(source):
        return
    shutil.copy2(source, target)


@dataclass(frozen=True)
class Block:
    """A cell whose datasheet doc/NAME.rst takes its tables from one run of signoff/NAME.toml."""

    name: str
    title: str

    @property
    def script(self):
        return f"scripts/{self.name}_datasheet.py"

    @property
    def config(self):
        return f"signoff/{self.name}.toml"

    @property
    def marker(self):
        return f".. generated by {self.script}: {{}} {{}}"

    def write(self, run_folder, datasheet, kept, commit, date, config=None, values_file=None):
        """Tables of the datasheet and the kept copies of the run's values and report."""
        config = config or self.config
        run_folder, kept = Path(run_folder), Path(kept).resolve()
        values_file = Path(values_file) if values_file else run_folder / "spec" / "values.csv"
        corners, specs = load_config(ROOT / config)
        values = read_values(values_file, netlist=True)
        report = read_report(run_folder / "report.json")
        result = tables(specs, corners, values, statuses(report))

        source = f"signoff run {config} at commit {commit} on {date}"
        text = Path(datasheet).read_text()
        blocks = {"run": run_block(self.script, source, report, values, kept),
                  "checks": checks_block(report, {spec["name"] for spec in specs})}
        writers = {"spec": lambda lines: corner_block(lines, corners),
                   "range": lambda lines: range_block(lines, corners), "sigma": single_block, "other": single_block}

        # Write a table only where the configuration has rows for it, because an empty table is no table
        for name in TABLES:
            if result[name]:
                blocks[name] = writers[name](result[name])
            elif self.marker.format("begin", name) in text:
                raise DatasheetError(f"the datasheet has a block {name}, but the configuration has no row for it")
        for name, body in blocks.items():
            text = replace_block(text, name, body, self.marker)

        kept.mkdir(parents=True, exist_ok=True)
        keep(values_file, kept / "values.csv")
        keep(run_folder / "report.json", kept / "report.json")
        Path(datasheet).write_text(text)
        print(f"{self.name} datasheet: wrote {datasheet} from {len(values)} figures")

    def main(self, argv=None):
        parser = argparse.ArgumentParser(description=f"Write the {self.title} datasheet's tables from one run.")
        parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff" / self.name),
                            help=f"the folder of a whole signoff run of {self.config}")
        parser.add_argument("--values", help="the run's values.csv, by default RUN/spec/values.csv "
                                             "(a kept run holds it beside report.json)")
        parser.add_argument("--datasheet", default=str(ROOT / "doc" / f"{self.name}.rst"))
        parser.add_argument("--kept", default=str(ROOT / "doc/runs" / self.name),
                            help="folder for the copies of the run's values.csv and report.json")
        parser.add_argument("--commit", default="HEAD", help="the commit that the run was made at")
        options = parser.parse_args(argv)
        try:
            _, commit, date = checked_run(options.run, options.commit)
            print(f"{self.name} datasheet: run {options.run} at commit {commit} on {date}")
            self.write(options.run, options.datasheet, options.kept, commit, date, values_file=options.values)
        except DatasheetError as error:
            print(f"{self.name} datasheet: {error}", file=sys.stderr)
            return 1
        return 0
