"""Crossing study tables."""

import argparse
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from datasheet import DatasheetError, load_config, margin, number, read_values, rst_table  # noqa: E402

CONFIG = "signoff/crossings.toml"
REFERENCE = "tt"
BENCHES = ("mirror_n", "mirror_p", "pair", "caparray", "transfer", "speechband")
BLOCKS = {"mirror_n": ("mirror_n",), "mirror_p": ("mirror_p",), "pair": ("pair",),
          "caparray": ("caparray",), "antibump": ("transfer", "speechband")}
SPEECHBAND_CORNERS = 4
RANKED_BENCH = "transfer"
LEAST_BENCH = "speechband"
DOC = ROOT / "doc" / "crossings.rst"
KEPT = ROOT / "doc" / "runs" / "crossings"
SIGNOFF_CONFIGS = ("signoff/primitives.toml", "signoff/antibump.toml")


class CrossingError(Exception):
    """A run or a file that the crossing tables cannot be written from."""


# Study

def conditions(corner):
    """Process, temperature, supply and passives of a [[corner]] entry, as the tables print them."""
    if corner.get("res", "typical") != corner.get("cap", "typical"):
        raise CrossingError(f"corner {corner['name']} has resistors and capacitors at different corners")
    return corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:.1f}", corner.get("res", "typical")


def study(config=CONFIG):
    """The reference and the crossings as {name: (process, temperature, supply, passives)} in run order, and the rows."""
    path = ROOT / config
    try:
        _, specs = load_config(path)
    except DatasheetError as error:
        raise CrossingError(str(error)) from None
    corners = {REFERENCE: ("tt", "27", "3.3", "typical")}
    for corner in tomllib.loads(path.read_text()).get("corner", []):
        corners[corner["name"]] = conditions(corner)
    if len(corners) < 2:
        raise CrossingError(f"{config} names no crossing")
    return corners, specs


def nominal(config=CONFIG):
    """The input common mode and output voltage that every crossing holds, as "vcm / vout"."""
    found = {(corner.get("params", {}).get("vcm"), corner.get("params", {}).get("vout"))
             for corner in tomllib.loads((ROOT / config).read_text()).get("corner", [])}
    if len(found) != 1 or None in next(iter(found), (None,)):
        raise CrossingError(f"the crossings of {config} do not all hold one vcm and one vout")
    vcm, vout = found.pop()
    return f"{vcm:g} / {vout:g}"


def figures(specs, bench):
    """The rows of a bench that a plain corner judges, grouped by figure: {figure: [rows]}."""
    found = {}
    for spec in specs:
        if spec.get("samples") or spec.get("stretch") or not spec.get("figure", "").startswith(f"{bench}."):
            continue
        found.setdefault(spec["figure"], []).append(spec)
    for figure, rows in found.items():
        if len({(row.get("min"), row.get("max"), row.get("unit", "")) for row in rows}) != 1:
            raise CrossingError(f"the rows of {figure} have different limits")
    if not found:
        raise CrossingError(f"no row of the specification judges bench {bench}")
    return found


def points(spec):
    """The conditions of a row as values.csv writes them after the corner, "" for the corner's own."""
    at = spec.get("at")
    if not at:
        return [""]
    if set(at) != {"vcm", "vout"}:
        raise CrossingError(f"row {spec['name']} sets {', '.join(sorted(at))}, which the tables do not know")
    return [f"vcm={vcm:g} vout={vout}" for vcm in at["vcm"] for vout in at["vout"]]


def relative_margin(spec, value):
    """Margin as a share of the window's half width, or of a lone limit."""
    low, high = spec.get("min"), spec.get("max")
    scale = (high - low) / 2 if low is not None and high is not None else abs(low if low is not None else high)
    return margin(spec, [value]) / scale


def limit_words(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


# Tables

def table(bench, specs, corners, values):
    """Lines of one bench's table, each (corner, point, {figure: (value, margin)}), and the figures' rows.

    Every figure must have a value at every line where its rows apply. A value that fits no line fails.
    """
    rows = figures(specs, bench)
    used, lines = set(), {}
    for figure, group in rows.items():
        for spec in group:
            for corner in corners:
                for point in points(spec):
                    where = f"{corner} {point}".strip()
                    if (spec["name"], where) not in values:
                        raise CrossingError(f"{bench} has no figure {spec['name']} at {where}: the run failed or was not made")
                    value, unit = values[(spec["name"], where)]
                    if unit != spec.get("unit", ""):
                        raise CrossingError(f"{spec['name']} at {where} is in '{unit}', the row in '{spec.get('unit', '')}'")
                    used.add((spec["name"], where))
                    lines.setdefault((corner, point), {})[figure] = (value, margin(spec, [value]))
    left = sorted(set(values) - used)
    if left:
        raise CrossingError(f"{bench}: {len(left)} figures fit no line, such as {left[0][0]} at {left[0][1]}")
    order = {corner: index for index, corner in enumerate(corners)}
    ordered = sorted(lines.items(), key=lambda item: (order[item[0][0]], item[0][1] != "", item[0][1]))
    return [(corner, point, cells) for (corner, point), cells in ordered], {figure: group[0] for figure, group in rows.items()}


def worst(lines, figure):
    """Index of the line with the least margin of a figure; the first of equals."""
    held = [(cells[figure][1], index) for index, (_, _, cells) in enumerate(lines) if figure in cells]
    if not held:
        raise CrossingError(f"no line holds {figure}")
    return min(held)[1]


def least(values, specs, corners, bench=RANKED_BENCH, count=SPEECHBAND_CORNERS):
    """The corners whose least relative margin over every figure and point of a bench is smallest, fewest first."""
    lines, rows = table(bench, specs, corners, values)
    ranked = {}
    for corner, _, cells in lines:
        for figure, (value, _) in cells.items():
            share = relative_margin(rows[figure], value)
            ranked[corner] = min(share, ranked.get(corner, share))
    if len(ranked) < count:
        raise CrossingError(f"{bench} holds {len(ranked)} corners, fewer than {count}")
    order = list(corners)
    return sorted(ranked, key=lambda corner: (ranked[corner], order.index(corner)))[:count]


def point_words(point, corner_params):
    if not point:
        return corner_params
    vcm, vout = (part.split("=", 1)[1] for part in point.split())
    return f"{vcm} / {'VDD' if vout == 'vdd' else vout}"


def bench_table(lines, rows, nominal_point=""):
    """A reStructuredText table of one bench: each value with its margin, the worst of each figure starred, misses named."""
    ranged = any(where for _, where, _ in lines)
    header = ["Crossing"] + (["vcm / IOUT (V)"] if ranged else [])
    limits = ["limit"] + ([""] if ranged else [])
    for figure, spec in rows.items():
        header.append(figure.split(".", 1)[1] + (f" ({spec['unit']})" if spec.get("unit") else ""))
        limits.append(limit_words(spec))
    header.append("Status")
    limits.append("")
    starred = {figure: worst(lines, figure) for figure in rows}
    out = [limits]
    for index, (corner, where, cells) in enumerate(lines):
        line = [corner] + ([point_words(where, nominal_point)] if ranged else [])
        missed = []
        for figure in rows:
            if figure not in cells:
                line.append("")
                continue
            value, distance = cells[figure]
            line.append(f"{number(value)} ({number(distance)})" + (" *" if starred[figure] == index else ""))
            if distance < 0:
                missed.append(rows[figure]["name"])
        line.append("misses " + ", ".join(missed) if missed else "met")
        out.append(line)
    return rst_table(header, out)


def summary(tables):
    """One line a figure: its worst line, value, limit and margin."""
    out = []
    for block, bench, lines, rows in tables:
        for figure, spec in rows.items():
            corner, point, cells = lines[worst(lines, figure)]
            value, distance = cells[figure]
            where = corner + (f" at {point_words(point, '')}" if point else "")
            out.append([block, f"{figure.split('.', 1)[1]}", where, number(value), limit_words(spec), number(distance)])
    return rst_table(["Block", "Figure", "Worst crossing", "Value", "Limit", "Margin"], out)


def held(corners, configs=SIGNOFF_CONFIGS):
    """Crossings that a sign-off configuration adds to the locked corners, as {config: [names]}."""
    found = {}
    for config in configs:
        for corner in tomllib.loads((ROOT / config).read_text()).get("corner", []):
            name = corner["name"]
            if corners.get(name) != conditions(corner):
                raise CrossingError(f"{config} holds corner {name}, which is not the study's crossing of that name")
            found.setdefault(config, []).append(name)
    return found


def render(values, commit, date, config=CONFIG):
    """The whole of doc/crossings.rst from the values of each bench."""
    corners, specs = study(config)
    missing = [bench for bench in BENCHES if bench not in values]
    if missing:
        raise CrossingError(f"there are no values of bench {', '.join(missing)}")

    # Speech band at the least-margin crossings of transfer only
    ranked = least(values[RANKED_BENCH], specs, corners)
    where = {bench: corners for bench in BENCHES}
    where[LEAST_BENCH] = {corner: words for corner, words in corners.items() if corner in ranked}
    tables = []
    for block, benches in BLOCKS.items():
        for bench in benches:
            try:
                lines, rows = table(bench, specs, where[bench], values[bench])
            except CrossingError as error:
                if bench != LEAST_BENCH:
                    raise
                raise CrossingError(f"{error}; {bench} must run at the corners where {RANKED_BENCH} has the least margin, "
                                    f"{', '.join(ranked)}") from None
            tables.append((block, bench, lines, rows))

    misses = [(block, corner, point) for block, _, lines, _ in tables for corner, point, cells in lines
              if any(distance < 0 for _, distance in cells.values())]
    if misses:
        outcome = (f"{len(misses)} line{'s' * (len(misses) > 1)} of the tables miss{'es' * (len(misses) == 1)} a row, "
                   f"the first of them {misses[0][0]} at {misses[0][1]}" + f" ({misses[0][2]})" * bool(misses[0][2]) + ".")
    else:
        outcome = "Every block meets every row of its bench at every crossing and range point."
    kept = held(corners)
    holding = "; ".join(f"{', '.join(f'``{name}``' for name in names)} in ``{config}``" for config, names in kept.items())
    crossing_lines = [[name, *words] for name, words in corners.items()]
    text = [
        "Crossing study",
        "==============",
        "",
        "The specification's six locked corners pair each process with one temperature and one supply. "
        f"This study runs the shortest bench of every block on its extracted netlist at the reference corner and at {len(corners) - 1} crossings, "
        "each process at both ends of the temperature and supply ranges. "
        "At ss the resistors and capacitors are low and at ff they are high, which is the opposite of the locked corners. "
        "The antibump's ``transfer`` bench also runs at the four ends of its ranges at every crossing, with ``vcm`` at 1.2 V and 1.7 V and ``IOUT`` at 1.2 V and at VDD. "
        f"Its ``speechband`` bench runs at the {SPEECHBAND_CORNERS} crossings where ``transfer`` has the least margin. "
        "For that choice each margin is taken as a share of the row's half window, or of its limit where it has only one. "
        "Mismatch is not sampled.",
        "",
        outcome,
        "",
        f"The study gates nothing, but a crossing close to a limit or once missed is held in CI as a corner of the block's sign-off configuration. Held now: {holding or 'none'}.",
        "",
        "Runs",
        "----",
        "",
        f"The tables below come from ``make crossings`` at commit ``{commit}`` on {date}. "
        f"It runs ``signoff sim {config} BENCH --corner ... --samples 0`` for each bench, and then ``scripts/crossings.py``, which writes this page. "
        "The values files of the runs are kept in ``doc/runs/crossings/``. "
        "``tests/test_crossings.py`` fails when this page differs from them, and compares ``mirror_p``'s copy error at ``fs_85c_3v0`` with a plain ngspice run of the same deck and extracted cell. "
        "To repeat the study after a change, run ``make crossings`` on a committed tree and commit the page and the values.",
        "",
        rst_table(["Crossing", "Process", "Temperature (C)", "Supply (V)", "Passives"], crossing_lines),
        "",
        "Worst crossings",
        "---------------",
        "",
        "Each line gives the crossing at which a figure has the least margin, in the figure's unit.",
        "",
        summary(tables),
        "",
    ]
    for block, bench, lines, rows in tables:
        title = block if bench in (block, RANKED_BENCH) else f"{block} {bench}"
        text += [title, "-" * len(title), "",
                 f"Bench ``{bench}``. Each value is followed by its margin in parentheses, and an asterisk marks the worst line of each figure.", "",
                 bench_table(lines, rows, nominal(config)), ""]
    return "\n".join(text)


# Runs

def read_bench(path):
    try:
        return read_values(path)
    except DatasheetError as error:
        raise CrossingError(str(error)) from None


def read_stamp(path):
    """Commit, date and count of changed files of the tree that the runs were made from."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 3 or not words[2].isdigit():
        raise CrossingError(f"{path} does not hold a commit, a date and a count of changed files")
    commit, date, changed = words
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit) or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date):
        raise CrossingError(f"{path} does not hold a commit, a date and a count of changed files")
    if int(changed):
        raise CrossingError(f"the runs were made on a tree with {changed} changed files outside doc/, which no commit holds")
    return commit, date


def write(run, doc=DOC, kept=KEPT):
    run = Path(run)
    commit, date = read_stamp(run / "stamp")
    values = {bench: read_bench(run / bench / "spec" / "values.csv") for bench in BENCHES}
    text = render(values, commit, date)
    kept.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        shutil.copyfile(run / bench / "spec" / "values.csv", kept / f"{bench}.csv")
    shutil.copyfile(run / "stamp", kept / "stamp")
    Path(doc).write_text(text)
    print(f"crossings: wrote {doc} from the runs at {commit}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Corners and tables of the crossing study.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners", help="print the reference and the crossings, with commas between them")
    ranked = commands.add_parser("least", help=f"print the {SPEECHBAND_CORNERS} corners where transfer has the least margin")
    ranked.add_argument("values")
    written = commands.add_parser("write", help="write doc/crossings.rst from a folder of runs")
    written.add_argument("run")
    args = parser.parse_args(argv)
    try:
        corners, specs = study()
        if args.command == "corners":
            print(",".join(corners))
        elif args.command == "least":
            print(",".join(least(read_bench(args.values), specs, corners)))
        else:
            write(args.run)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
