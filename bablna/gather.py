"""Tables of signoff's figures, for the crossings, sweeps and the datasheet"""

import argparse
import collections
import csv
import itertools
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
COLUMNS = ["crossing", "bench", "row", "where", "value", "unit", "netlist", "limit", "status", "about"]
RESULT_COLUMNS = ["row", "corner", "limit", "unit", "worst", "worst_at", "samples", "mean", "sigma",
                  "status", "source", "about"]
SAMPLE = re.compile(r" sample \d+$")


class GatherError(Exception):
    pass


def bench_names(config):
    """Names of the [[bench]] entries of a configuration and of the files it includes."""
    with Path(config).open("rb") as file:
        table = tomllib.load(file)
    names = []
    if "include" in table:
        names += bench_names(ROOT / table["include"])
    return names + [bench["name"] for bench in table.get("bench", [])]


def read_values(path):
    """Lines of a sim's values.csv, in signoff's order."""
    if not path.is_file():
        raise GatherError(f"{path}: missing")
    with path.open(newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUE_HEADER:
        raise GatherError(f"{path}: the header is not {','.join(VALUE_HEADER)}")

    # Check each line
    entries = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUE_HEADER):
            raise GatherError(f"{path}:{number}: {len(line)} fields, not {len(VALUE_HEADER)}")
        entry = dict(zip(VALUE_HEADER, line))
        if not entry["row"] or not entry["where"]:
            raise GatherError(f"{path}:{number}: no row name or no place")
        try:
            value = float(entry["value"])
        except ValueError:
            raise GatherError(f"{path}:{number}: {entry['value']!r} is no number") from None
        if not math.isfinite(value):
            raise GatherError(f"{path}:{number}: {entry['value']!r} is no finite number")
        entries.append(entry)
    return entries


def table_cells(line):
    line = line.strip()
    if len(line) < 2 or not line.startswith("|") or not line.endswith("|"):
        raise ValueError
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """Rows of a sim's table.md, in signoff's order."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        header = table_cells(lines[0])
        rule = table_cells(lines[1])
        rows = [table_cells(line) for line in lines[2:]]
    except (IndexError, ValueError):
        raise GatherError(f"{path}: not a markdown table") from None
    if header != TABLE_HEADER or rule != ["---"] * len(TABLE_HEADER):
        raise GatherError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    for number, cells in enumerate(rows, 3):
        if len(cells) != len(TABLE_HEADER):
            raise GatherError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
    return [dict(zip(TABLE_HEADER, cells)) for cells in rows]


def same_figure(entry, row):
    try:
        worst = float(row["Worst"])
    except ValueError:
        return False
    return (entry["where"] == row["Where"] and entry["unit"] == row["Unit"]
            and math.isclose(float(entry["value"]), worst, rel_tol=1e-4, abs_tol=1e-12))


def join(values, table, source):
    """values.csv lines with the limit and status of their table.md row.

    Both files list the rows in the same order, and values.csv leaves out
    the rows that signoff measured nothing for. Each pair is checked on the
    table's worst value, so a misaligned pair stops the join.
    """
    groups = [(name, list(lines)) for name, lines in itertools.groupby(values, key=lambda entry: entry["row"])]
    names = [name for name, _ in groups]
    if len(set(names)) != len(names):
        raise GatherError(f"{source}: values.csv splits the lines of one row")
    measured = [row for row in table if row["Worst"]]
    if len(measured) != len(groups):
        raise GatherError(f"{source}: table.md has {len(measured)} measured rows and values.csv {len(groups)}")

    # Pair table rows with their values
    joined = []
    pending = iter(groups)
    for row in table:
        verdict = {"limit": row["Limit"], "status": row["Status"], "about": row["Row"]}
        if not row["Worst"]:
            joined.append({"row": "", "where": "", "value": "", "unit": row["Unit"], "netlist": ""} | verdict)
            continue
        name, entries = next(pending)
        if not any(same_figure(entry, row) for entry in entries):
            raise GatherError(f"{source}: the worst {row['Worst']} {row['Unit']} at {row['Where']} "
                              f"in table.md is not among the values of {name}")
        joined += [entry | verdict for entry in entries]
    return joined


def gather(folders):
    """CSV lines of every sim folder, and the folders that gave values without a verdict."""
    lines, unjudged = [], []
    for folder in map(Path, folders):
        place = {"crossing": folder.parent.name, "bench": folder.name}
        source = f"{place['crossing']}/{place['bench']}"
        values = read_values(folder / "spec" / "values.csv")

        # Take the verdicts where signoff wrote them
        table_path = folder / "spec" / "table.md"
        if table_path.is_file():
            entries = join(values, read_table(table_path), source)
        else:
            entries = [entry | {"limit": "", "status": "", "about": ""} for entry in values]
            unjudged.append(source)
        lines += [place | entry for entry in entries]
    return lines, unjudged


SOURCES = ("row, where, value, unit and netlist come from each sim's spec/values.csv, "
           "and limit, status and about from its spec/table.md")
CROSSING_NOTES = [
    "generated by make crossings",
    SOURCES,
    "signoff sim --corner judges every row at the crossing, also the rows that the lock keeps to tt",
]


def sweep_notes(generator, parameter):
    return [
        f"generated by {generator}",
        SOURCES,
        f"each sim is one corner at one value of {parameter}, so its status is signoff's verdict on that point alone",
    ]


def write_table(path, lines, unjudged, notes=CROSSING_NOTES):
    comments = list(notes)
    if any(not line["row"] for line in lines):
        comments.append("a blank row and value mark a row that signoff measured nothing for; about names it")
    if unjudged:
        comments.append(f"no verdict, as signoff left no table.md: {' '.join(unjudged)}")

    # Write comments, then the table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.writelines(f"# {comment}\n" for comment in comments)
        writer = csv.DictWriter(file, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def print_summary(path, lines, folders):
    print(f"{len(lines)} lines from {len(folders)} sims written to {path}")
    for status, count in collections.Counter(line["status"] or "no verdict" for line in lines).items():
        print(f"  {count:4d} {status}")
    for line in lines:
        if not line["status"].startswith("met"):
            figure = f"{line['value']} {line['unit']}".strip() or "no value"
            print(f"  {line['crossing']} {line['row'] or line['about']}: {line['status'] or 'no verdict'}, "
                  f"{figure} (limit {line['limit'] or 'unknown'})")


def limit_bounds(limit):
    """Lower and upper bound of a table.md limit such as 'at most -7'."""
    match = re.fullmatch(r"at (most|least) (\S+)", limit)
    if not match:
        raise GatherError(f"limit {limit!r} is not 'at most X' or 'at least X'")
    try:
        bound = float(match.group(2))
    except ValueError:
        raise GatherError(f"limit {limit!r} holds no number") from None
    return (None, bound) if match.group(1) == "most" else (bound, None)


def source_of(entry):
    if "(model and transistors)" in entry["about"]:
        return "model against extracted"
    if entry["about"].endswith("(model)"):
        return "model"
    return "schematic" if entry["netlist"] == "schematic" else "extracted"


def corner_results(lines):
    """One line a row and corner: the worst value, the mean and sigma of mismatch samples, and signoff's verdict."""
    groups = {}
    for line in lines:
        if line["row"]:
            groups.setdefault((line["row"], SAMPLE.sub("", line["where"])), []).append(line)

    # Pick each corner's worst by the limit's side
    results = []
    for (row, corner), group in groups.items():
        low, _ = limit_bounds(group[0]["limit"])
        values = [float(line["value"]) for line in group]
        worst = min(values) if low is not None else max(values)
        place = group[values.index(worst)]["where"]
        sampled = len(group) > 1
        results.append({
            "row": row, "corner": corner, "limit": group[0]["limit"], "unit": group[0]["unit"],
            "worst": f"{worst:.5g}", "worst_at": place if place != corner else "",
            "samples": len(group) if sampled else "",
            "mean": f"{sum(values) / len(values):.4g}" if sampled else "",
            "sigma": f"{statistics.stdev(values):.4g}" if sampled else "",
            "status": group[0]["status"], "source": source_of(group[0]), "about": group[0]["about"]})
    return results


def write_results(path, results, folder, run):
    comments = [
        "generated by make results from a sign-off run's spec/values.csv and spec/table.md",
        f"run: {run}",
        f"read from: {folder}",
        "worst is the least value under a lower limit and the greatest under an upper one; "
        "mean and sigma are over the mismatch samples of that corner; status is signoff's verdict on the row over every corner",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.writelines(f"# {comment}\n" for comment in comments)
        writer = csv.DictWriter(file, RESULT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(results)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value such as 10p, 0.5n or 1e-11, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise GatherError(f"{text!r} is no SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def sweep_point(line, parameter):
    """Corner and swept value of a line, from its sim folder's name CORNER_PARAMETER_VALUE.

    A measured line's place must say the same, so a misnamed folder stops the sweep.
    """
    corner, separator, step = line["crossing"].partition(f"_{parameter}_")
    if not separator or not corner or not step:
        raise GatherError(f"{line['crossing']}: the folder is not named CORNER_{parameter}_VALUE")
    if line["where"]:
        words = line["where"].split()
        settings = [word.partition("=")[2] for word in words[1:] if word.startswith(f"{parameter}=")]
        if words[0] != corner or len(settings) != 1 \
                or not math.isclose(spice_number(settings[0]), spice_number(step), rel_tol=1e-9, abs_tol=1e-30):
            raise GatherError(f"{line['crossing']}: signoff ran it at {line['where']}")
    return corner, step


def sweep_limit(lines, parameter):
    """Corners, each step in rising order with its failed lines, and the largest step below the first failure.

    A line fails unless signoff met it with a value, so a run that measured
    nothing counts against its step. Every step must hold every corner.
    """
    points = collections.defaultdict(list)
    for line in lines:
        points[sweep_point(line, parameter)].append(line)
    corners = list(dict.fromkeys(corner for corner, _ in points))
    steps = sorted({step for _, step in points}, key=spice_number)
    if len({spice_number(step) for step in steps}) != len(steps):
        raise GatherError(f"two folders name the same {parameter}: {' '.join(steps)}")
    for step in steps:
        missing = [corner for corner in corners if (corner, step) not in points]
        if missing:
            raise GatherError(f"{parameter}={step} was not run at {' '.join(missing)}")

    # Walk up the steps to the first that fails anywhere
    failures = []
    for step in steps:
        failed = [(corner, line) for corner in corners for line in points[(corner, step)]
                  if not (line["status"].startswith("met") and line["value"])]
        failures.append((step, failed))
    limit = None
    for step, failed in failures:
        if failed:
            break
        limit = step
    return corners, failures, limit


def print_sweep(parameter, corners, failures, limit):
    print(f"{parameter} at {', '.join(corners)}:")
    for step, failed in failures:
        if not failed:
            print(f"  {step:>8}  met at every corner")
        for corner, line in failed:
            figure = f"{line['value']} {line['unit']}".strip() or "no value"
            print(f"  {step:>8}  {corner} {line['row'] or line['about']}: {line['status'] or 'no verdict'}, {figure}")

    # Name the limit and where the next step fails
    steps = [step for step, _ in failures]
    if limit is None:
        print(f"no {parameter} is met at every corner: the lowest, {steps[0]}, already fails")
    elif limit == steps[-1]:
        print(f"largest {parameter} met at every corner: {limit}, the top of the sweep")
    else:
        step, failed = failures[steps.index(limit) + 1]
        where = ", ".join(dict.fromkeys(corner for corner, _ in failed))
        print(f"largest {parameter} met at every corner: {limit} (the next step, {step}, fails at {where})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bablna.gather")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("benches", help="print the bench names of a configuration")
    command.add_argument("config")
    command = commands.add_parser("table", help="gather sim folders (.../CROSSING/BENCH) into one CSV")
    command.add_argument("csv")
    command.add_argument("folders", nargs="+")
    command = commands.add_parser("results", help="one line a row and corner from a sign-off run's folder")
    command.add_argument("csv")
    command.add_argument("folder", help="the run's folder, which holds spec/values.csv and spec/table.md")
    command.add_argument("--run", required=True, help="the run's name, for the table's header")
    command = commands.add_parser("sweep", help="gather one sim folder a point (.../CORNER_PARAMETER_VALUE/BENCH) "
                                  "into one CSV and print the largest value met at every corner")
    command.add_argument("csv")
    command.add_argument("parameter")
    command.add_argument("folders", nargs="+")
    command.add_argument("--generator", required=True, help="what made the CSV, for its first line")
    arguments = parser.parse_args(argv)

    if arguments.command == "benches":
        print(" ".join(bench_names(arguments.config)))
        return 0

    if arguments.command == "results":
        folder = Path(arguments.folder)
        try:
            lines = join(read_values(folder / "spec" / "values.csv"), read_table(folder / "spec" / "table.md"), folder)
            results = corner_results(lines)
        except GatherError as error:
            print(f"gather: {error}", file=sys.stderr)
            return 1
        write_results(arguments.csv, results, folder, arguments.run)
        print(f"{len(results)} lines written to {arguments.csv}")
        for line in results:
            if not line["status"].startswith("met"):
                print(f"  {line['row']} at {line['corner']}: {line['status']}, {line['worst']} {line['unit']}")
        return 0

    try:
        lines, unjudged = gather(arguments.folders)
        if arguments.command == "sweep":
            corners, failures, limit = sweep_limit(lines, arguments.parameter)
    except GatherError as error:
        print(f"gather: {error}", file=sys.stderr)
        return 1

    if arguments.command == "table":
        write_table(arguments.csv, lines, unjudged)
        print_summary(arguments.csv, lines, arguments.folders)
        return 0
    write_table(arguments.csv, lines, unjudged, sweep_notes(arguments.generator, arguments.parameter))
    print(f"{len(lines)} lines from {len(arguments.folders)} sims written to {arguments.csv}")
    print_sweep(arguments.parameter, corners, failures, limit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
