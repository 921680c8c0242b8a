"""Tables of signoff's figures, for the crossings, sweeps and the datasheet"""

import argparse
import collections
import csv
import itertools
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
COLUMNS = ["crossing", "bench", "row", "where", "value", "unit", "netlist", "limit", "status", "about"]
RESULT_COLUMNS = ["row", "corner", "limit", "unit", "worst", "worst_at", "samples", "mean", "sigma",
                  "status", "source", "about"]
SAMPLE = re.compile(r" sample \d+$")


class GatherError(Exception):
    pass


def read_config(config):
    """The [[bench]], [[spec]] and [[corner]] entries of a configuration, after those of the files it includes."""
    path = Path(config)
    try:
        with path.open("rb") as file:
            table = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GatherError(f"{path}: {error}") from None
    merged = read_config(ROOT / table["include"]) if "include" in table else {"bench": [], "spec": [], "corner": []}
    return {key: entries + table.get(key, []) for key, entries in merged.items()}


def bench_names(config):
    """Names of the [[bench]] entries of a configuration and of the files it includes."""
    return [bench["name"] for bench in read_config(config)["bench"]]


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


def write_csv(path, comments, columns, lines):
    """A CSV whose '# ' comment lines name its generator and sources above the header."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.writelines(f"# {comment}\n" for comment in comments)
        writer = csv.DictWriter(file, columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def write_table(path, lines, unjudged, notes=CROSSING_NOTES):
    comments = list(notes)
    if any(not line["row"] for line in lines):
        comments.append("a blank row and value mark a row that signoff measured nothing for; about names it")
    if unjudged:
        comments.append(f"no verdict, as signoff left no table.md: {' '.join(unjudged)}")
    write_csv(path, comments, COLUMNS, lines)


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
    """Lower and upper bound of a table.md limit such as 'at most -7' or 'at least -30, at most -24.5'."""
    match = re.fullmatch(r"at (most|least) (\S+)|at least (\S+), at most (\S+)", limit)
    if not match:
        raise GatherError(f"limit {limit!r} is not 'at most X', 'at least X' or 'at least X, at most Y'")
    try:
        if match.group(3) is not None:
            return float(match.group(3)), float(match.group(4))
        bound = float(match.group(2))
    except ValueError:
        raise GatherError(f"limit {limit!r} holds no number") from None
    return (None, bound) if match.group(1) == "most" else (bound, None)


def margin(value, low, high):
    """Distance of a value inside its nearer bound, negative outside it."""
    return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)


def source_of(entry):
    if "(model and transistors)" in entry["about"]:
        return "model against extracted"
    if entry["about"].endswith("(model)"):
        return "model"
    return "schematic" if entry["netlist"] == "schematic" else "extracted"


def row_name(about, config):
    """Name of the configuration's row that table.md shows by its words."""
    names = [row["name"] for row in config["spec"] if row.get("about", row["name"]) == about]
    if len(names) != 1:
        raise GatherError(f"{len(names)} rows of the configuration read {about!r}")
    return names[0]


# unit, words and source of the figures that signoff reports for a whole run
FIGURE_WORDS = {"area_um2": ("um2", "Area of the drawn cell", "layout"),
                "width_um": ("um", "Width of the drawn cell", "layout"),
                "height_um": ("um", "Height of the drawn cell", "layout"),
                "wiring_fF": ("fF", "Wiring capacitance of the extracted cell", "extracted")}


def run_figures(folder):
    """Figures of the whole run from signoff's report.json, such as the drawn cell's area, one line each."""
    path = Path(folder) / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GatherError(f"{path}: no figures ({error})") from None
    results = []
    for name, value in figures.items():
        if name.startswith("spec."):
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GatherError(f"{path}: {name} is {value!r}, no finite number")
        unit, words, source = FIGURE_WORDS.get(name.partition(".")[2], ("", name, "layout"))
        results.append({
            "row": name, "corner": "", "limit": "", "unit": unit, "worst": f"{value:.5g}", "worst_at": "",
            "samples": "", "mean": "", "sigma": "", "status": "", "source": source, "about": words})
    return results


def corner_results(lines, config=None):
    """One line a row and corner: the worst value, the mean and sigma of mismatch samples, and signoff's verdict.

    A row that signoff measured nothing for keeps its place as one line
    without a corner, named from the configuration.
    """
    groups = {}
    for line in lines:
        if line["row"]:
            key = line["row"], SAMPLE.sub("", line["where"])
        elif config is None:
            raise GatherError(f"the row {line['about']!r} was not measured, and no configuration names it")
        else:
            key = row_name(line["about"], config), None
        groups.setdefault(key, []).append(line)

    # Pick each corner's worst by the limit's side
    results = []
    for (row, corner), group in groups.items():
        if corner is None:
            line = group[0]
            results.append({
                "row": row, "corner": "", "limit": line["limit"], "unit": line["unit"], "worst": "",
                "worst_at": "", "samples": "", "mean": "", "sigma": "", "status": line["status"],
                "source": source_of(line), "about": line["about"]})
            continue
        low, high = limit_bounds(group[0]["limit"])
        values = [float(line["value"]) for line in group]
        worst = min(values, key=lambda value: margin(value, low, high))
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
        "worst is the least value under a lower limit, the greatest under an upper one, "
        "and under both the one with the least room to its nearer bound; "
        "mean and sigma are over the mismatch samples of that corner; status is signoff's verdict on the row over every corner",
        "a line without a corner is a row that signoff measured nothing for, or, without a status, "
        "a figure of the whole run from its report.json",
    ]
    write_csv(path, comments, RESULT_COLUMNS, results)


FIGURE_COLUMNS = ["bench", "figure", "corner", "at", "value", "samples", "least", "greatest", "mean", "sigma",
                  "rows", "source"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"(.*?)_?sample_(\d+)$")


def printed_figures(path):
    """Each figure that a run's log prints as 'name = number', with its values as printed, in print order."""
    if not path.is_file():
        raise GatherError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise GatherError(f"{path}:{number}: {match[1]} = {match[2]!r} is no number") from None
        if not math.isfinite(value):
            raise GatherError(f"{path}:{number}: {match[1]} = {match[2]!r} is no finite number")
        figures.setdefault(match[1], []).append((value, match[2]))
    return figures


def run_place(name, corners, keys):
    """Corner, settings and sample of a run folder named as signoff names them (tt, tt_sample_3, tt_cac_22p)."""
    rest, sample = name, None
    match = SAMPLE_FOLDER.fullmatch(name)
    if match:
        rest, sample = match[1], int(match[2])
    corner = max((corner for corner in corners if rest == corner or rest.startswith(f"{corner}_")),
                 key=len, default=None)
    if corner is None:
        raise GatherError(f"run folder {name}: no corner of the configuration")

    # Split the rest into the settings that the rows' at tables name
    settings = []
    rest = rest[len(corner) + 1:]
    while rest:
        key = max((key for key in keys if rest.startswith(f"{key}_")), key=len, default=None)
        if key is None:
            raise GatherError(f"run folder {name}: {rest!r} names no setting of the configuration")
        rest = rest[len(key) + 1:]
        ends = [rest.find(f"_{other}_") for other in keys]
        end = min((end for end in ends if end > 0), default=len(rest))
        settings.append(f"{key}={rest[:end]}")
        rest = rest[end + 1:]
    return corner, " ".join(settings), sample


def where_of(corner, at, sample):
    return " ".join(part for part in (corner, at, f"sample {sample}" if sample else "") if part)


def read_runs(folder, config):
    """Every figure that every run of a sign-off run printed, by bench, figure and run."""
    corners = [corner["name"] for corner in config["corner"]]
    keys = sorted({key for row in config["spec"] for key in row.get("at", {})} | {"temp", "vdd"})
    runs = []
    for bench in config["bench"]:
        bench_folder = folder / "spec" / bench["name"]
        names = sorted(path.name for path in bench_folder.iterdir() if path.is_dir()) if bench_folder.is_dir() else []
        if not names:
            raise GatherError(f"{bench_folder}: no runs")
        for name in names:
            corner, at, sample = run_place(name, corners, keys)
            # signoff logs a command testbench's output as command.log
            log = bench_folder / name / "run.log"
            if "command" in bench and not log.is_file():
                log = bench_folder / name / "command.log"
            figures = printed_figures(log)
            if "post" in bench:
                for figure, values in printed_figures(bench_folder / name / "post.log").items():
                    figures.setdefault(figure, []).extend(values)
            runs.append({"bench": bench["name"], "corner": corner, "at": at, "sample": sample,
                         "where": where_of(corner, at, sample), "figures": figures})

    # Keep the configuration's corner order, then settings and samples
    runs.sort(key=lambda run: (corners.index(run["corner"]), run["at"], run["sample"] or 0))
    return runs


def check_rows(runs, lines, config, source):
    """Check that each value in values.csv is among those its run printed, so both readings agree."""
    figures = {row["name"]: row["figure"].partition(".") for row in config["spec"]}
    printed = {(run["bench"], run["where"]): run["figures"] for run in runs}
    for line in lines:
        if not line["row"] or line["row"] not in figures:
            continue
        bench, _, figure = figures[line["row"]]
        if not any(run["bench"] == bench for run in runs):
            continue
        if (bench, line["where"]) not in printed:
            raise GatherError(f"{source}: values.csv has {line['row']} at {line['where']}, "
                              f"but spec/{bench} has no run there")
        values = printed[bench, line["where"]].get(figure, [])
        if not any(math.isclose(float(line["value"]), value, rel_tol=1e-4, abs_tol=1e-12) for value, _ in values):
            printed_text = " ".join(text for _, text in values) or "nothing"
            raise GatherError(f"{source}: {line['row']} is {line['value']} at {line['where']} in values.csv, "
                              f"but spec/{bench} printed {figure} = {printed_text} there")


def figure_sources(lines, config):
    """Sources of the measured rows, by figure (BENCH.NAME) and by bench."""
    figures = {row["name"]: row["figure"] for row in config["spec"]}
    sources = {}
    for line in lines:
        figure = figures.get(line["row"])
        if figure is None:
            continue
        for key in (figure, figure.partition(".")[0]):
            sources.setdefault(key, set()).add(source_of(line))
    return sources


def pick_source(sources, figure, bench):
    # A row's own source first, then the bench's, where a model among its rows makes every figure the
    # model's, except those the model testbench names as the transistors' own
    for found in (sources.get(f"{bench}.{figure}"), sources.get(bench)):
        if found and len(found) == 1:
            return next(iter(found))
        if found and "model" in found:
            return "extracted" if "transistors" in figure else "model"
    raise GatherError(f"{bench}.{figure}: no measured row of bench {bench} gives its source")


def figure_results(runs, lines, config):
    """One line a printed figure, corner and setting: the plain run's value and the mismatch samples' spread."""
    sources = figure_sources(lines, config)
    rows = collections.defaultdict(list)
    for row in config["spec"]:
        rows[row["figure"]].append(row["name"])
    groups = {}
    for run in runs:
        for figure, values in run["figures"].items():
            group = groups.setdefault((run["bench"], figure, run["corner"], run["at"]), {"plain": None, "samples": []})
            if run["sample"] is None:
                group["plain"] = values
            else:
                group["samples"].append(values)

    results = []
    for (bench, figure, corner, at), group in groups.items():
        plain, samples = group["plain"], group["samples"]
        spread = [entry for values in samples for entry in values]
        single = bool(samples) and all(len(values) == 1 for values in samples)
        numbers = [value for value, _ in spread]
        results.append({
            "bench": bench, "figure": figure, "corner": corner, "at": at,
            "value": " ".join(text for _, text in plain) if plain else "",
            "samples": len(samples) if samples else "",
            "least": min(spread)[1] if spread else "",
            "greatest": max(spread)[1] if spread else "",
            "mean": f"{statistics.fmean(numbers):.5g}" if single else "",
            "sigma": f"{statistics.stdev(numbers):.4g}" if single and len(numbers) > 1 else "",
            "rows": " ".join(rows.get(f"{bench}.{figure}", [])),
            "source": pick_source(sources, figure, bench)})

    # Order by bench and corner as configured, figures as first printed
    benches = [bench["name"] for bench in config["bench"]]
    corners = [corner["name"] for corner in config["corner"]]
    first = {}
    for run in runs:
        for figure in run["figures"]:
            first.setdefault((run["bench"], figure), len(first))
    results.sort(key=lambda line: (benches.index(line["bench"]), first[line["bench"], line["figure"]],
                                   corners.index(line["corner"]), line["at"]))
    return results


def gather_figures(folder, config_path):
    folder = Path(folder)
    config = read_config(config_path)
    lines = join(read_values(folder / "spec" / "values.csv"), read_table(folder / "spec" / "table.md"), folder)
    runs = read_runs(folder, config)
    check_rows(runs, lines, config, folder)
    return figure_results(runs, lines, config)


def write_figures(path, results, folder, run):
    comments = [
        "generated by make results from the run.log and post.log of every run of a sign-off run",
        f"run: {run}",
        f"read from: {folder}",
        "value is what the run without mismatch printed, each value when it printed the figure more than once; "
        "samples, least and greatest are over the mismatch samples at that corner, and mean and sigma where "
        "each sample printed one value; rows names the rows that judge the figure, and a blank marks one "
        "that only the datasheet reads",
    ]
    write_csv(path, comments, FIGURE_COLUMNS, results)


# reStructuredText tables for the datasheet, from the CSVs of make results

ROW_SOURCES = re.compile(r"\s*\((?:model and )?transistors\)$|\s*\(model\)$")
RST_SPECIAL = re.compile(r"([\\*`|_])")

# (bench, figure, words, unit, scale from the printed unit) of the datasheet's figure table
DATASHEET_FIGURES = [
    ("startup", "supply_mw", "Supply power with iref's share, settled after start-up", "mW", 1.0),
    ("startup", "iref_pin_v", "iref pin voltage against vss", "V", 1.0),
    ("startup", "ic1", "Q1 collector current", "mA", 1e3),
    ("startup", "ic2", "Q2 collector current", "mA", 1e3),
    ("startup", "ic1_deviation_pct", "Q1 current against 4.5 times iref", "%", 1.0),
    ("startup", "ic2_deviation_pct", "Q2 current against 30 times iref", "%", 1.0),
    ("servo_loop", "loop_crossing_hz", "Servo loop crossing, 10 pF DC block", "MHz", 1e-6, "cac=10p"),
    ("servo_loop", "loop_crossing_hz", "Servo loop crossing, 22 pF DC block", "MHz", 1e-6, "cac=22p"),
    ("servo_loop", "loop_dc_db", "Servo loop gain at 100 kHz", "dB", 1.0, "cac=10p"),
    ("servo_loop", "step_settle_ns", "Servo settling to 2 % after a 1 uA step at bias1, 10 pF DC block", "ns", 1.0,
     "cac=10p"),
    ("servo_loop", "step_overshoot_pct", "Servo overshoot after that step", "%", 1.0, "cac=10p"),
    ("sparams", "s21_2g4_db", "S21 at 2.4 GHz", "dB", 1.0),
    ("sparams", "s21_1ghz_db", "S21 at 1 GHz", "dB", 1.0),
    ("twotone", "iip3_low_dbm", "IIP3 from -40 dBm tones at 5.35 and 5.45 GHz", "dBm", 1.0),
    ("twotone", "iip3_dbm", "IIP3 at -30 dBm per tone, which the row iip3_transistors judges", "dBm", 1.0),
]
MODEL_FIGURES = [
    ("model", "iip3_dbm", "Model IIP3, 5.40 and 5.41 GHz at -40 dBm per tone", "dBm", 1.0),
    ("model", "iip3_100mhz_dbm", "Model IIP3, 5.35 and 5.45 GHz at -40 dBm per tone", "dBm", 1.0),
    ("model", "iip3_transistors_dbm", "Transistors' IIP3, 5.35 and 5.45 GHz at -40 dBm per tone", "dBm", 1.0),
    ("model", "s21_model_db", "Model S21 at 6 GHz", "dB", 1.0),
    ("model", "s21_transistors_db", "Transistors' S21 at 6 GHz", "dB", 1.0),
    ("model", "nf_model_db", "Model noise figure at 6 GHz", "dB", 1.0),
    ("model", "nf_transistors_db", "Transistors' noise figure at 6 GHz", "dB", 1.0),
    ("model", "s11_vector_error_max", "Largest model S11 vector error, 3 to 10 GHz", "", 1.0),
    ("model", "s11_error_max_db", "Largest model S11 error in dB, 3 to 10 GHz", "dB", 1.0),
    ("model", "compression_3ghz_db", "Model gain compression at -30.5 dBm, 3 GHz", "dB", 1.0),
    ("model", "compression_6ghz_db", "Model gain compression at -30.5 dBm, 6 GHz", "dB", 1.0),
    ("model", "compression_10ghz_db", "Model gain compression at -30.5 dBm, 10 GHz", "dB", 1.0),
    ("model", "gm1_ms", "gm1", "mS", 1.0),
    ("model", "cpi1_ff", "Cpi1", "fF", 1.0),
    ("model", "cbc_ff", "CBC (Cmu1 + CF)", "fF", 1.0),
    ("model", "cl_ff", "CL at c1", "fF", 1.0),
    ("model", "ceq_ff", "Ceq, equation (2a)", "fF", 1.0),
    ("model", "req_ohm", "Req, equation (2b)", "ohm", 1.0),
    ("model", "iq3_ma", "Follower quiescent current", "mA", 1.0),
]
SELECTIONS = {"datasheet": DATASHEET_FIGURES, "model": MODEL_FIGURES}


def rst_text(text):
    return RST_SPECIAL.sub(r"\\\1", text)


def read_generated(path, columns):
    """The '# key: value' comments and the lines of a CSV that make results wrote."""
    path = Path(path)
    if not path.is_file():
        raise GatherError(f"{path}: missing")
    text = path.read_text().splitlines()
    notes = {}
    for comment in (line[1:].strip() for line in text if line.startswith("#")):
        key, separator, value = comment.partition(": ")
        if separator and key in ("run", "read from"):
            notes[key] = value
    if set(notes) != {"run", "read from"}:
        raise GatherError(f"{path}: no '# run:' or no '# read from:' comment")
    reader = csv.reader(line for line in text if not line.startswith("#"))
    header = next(reader, None)
    if header != columns:
        raise GatherError(f"{path}: the header is not {','.join(columns)}")
    lines = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(columns):
            raise GatherError(f"{path}: line {number} has {len(fields)} fields, not {len(columns)}")
        lines.append(dict(zip(columns, fields)))
    if not lines:
        raise GatherError(f"{path}: no lines")
    return notes, lines


def checked_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GatherError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise GatherError(f"{where}: {text!r} is no finite number")
    return value


def list_table(title, header, rows, indent="   "):
    """A list-table; a cell given as a tuple of paragraphs holds a blank line between them."""
    lines = [f".. list-table:: {title}", f"{indent}:header-rows: 1", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            paragraphs = cell if isinstance(cell, tuple) else (cell,)
            lead = f"{indent}* - " if index == 0 else f"{indent}  - "
            lines.append((lead + paragraphs[0]).rstrip())
            for paragraph in paragraphs[1:]:
                lines += ["", f"{indent}    {paragraph}"]
    return lines + [""]


def row_words(about):
    """The first sentence of a row's words, without the source that the table gives in its own column."""
    words = about.split(". ")[0].rstrip(".")
    return rst_text(ROW_SOURCES.sub("", words))


def mismatch_cell(line, where):
    sample = re.search(r"sample \d+$", line["worst_at"])
    at = f" at {sample[0]}" if sample else ""
    for key in ("mean", "sigma"):
        checked_number(line[key], f"{where} {key}")
    return f"{line['worst']}{at}, mean {line['mean']} and sigma {line['sigma']} over {line['samples']} samples"


def results_rst(paths, corners):
    """The datasheet's table of every row at every corner, from the results CSVs."""
    runs, folders, table, figures = [], [], {}, []
    for index, path in enumerate(paths):
        notes, lines = read_generated(path, RESULT_COLUMNS)
        runs.append(notes["run"])
        folders.append(notes["read from"])
        for number, line in enumerate(lines, 2):
            where = f"{path}: line {number}"
            if not line["row"]:
                raise GatherError(f"{where}: no row name")

            # A line without a corner is a row not measured, or a figure of the run
            if not line["corner"]:
                if line["status"]:
                    if line["worst"]:
                        raise GatherError(f"{where}: {line['row']} has a value but no corner")
                    key = (index, line["row"], "")
                    if key in table:
                        raise GatherError(f"{where}: {line['row']} appears twice")
                    table[key] = {"line": line, "cells": {}}
                else:
                    value = checked_number(line["worst"], where)
                    figures.append(((f"``{line['row']}``", rst_text(line["about"])),
                                    f"{value:.5g} {line['unit']}".strip(), line["source"]))
                continue

            # Place the value under its corner, one table line a row and setting
            corner, _, setting = line["corner"].partition(" ")
            if corner not in corners:
                raise GatherError(f"{where}: {corner} is no corner of the configuration")
            checked_number(line["worst"], where)
            entry = table.setdefault((index, line["row"], setting), {"line": line, "cells": {}})
            if corner in entry["cells"]:
                raise GatherError(f"{where}: {line['row']} at {line['corner']} appears twice")
            if (entry["line"]["status"], entry["line"]["source"]) != (line["status"], line["source"]):
                raise GatherError(f"{where}: {line['row']} has another status or source than at another corner")
            entry["cells"][corner] = mismatch_cell(line, where) if line["samples"] else line["worst"]

    rows = []
    for (index, row, setting), entry in table.items():
        line = entry["line"]
        name = f"``{row}``" + (f" ({Path(folders[index]).name})" if index else "")
        name += f" at {setting}" if setting else ""
        limit = f"{line['limit']} {line['unit']}".strip()
        rows.append([(name, row_words(line["about"])), limit]
                    + [entry["cells"].get(corner, "") for corner in corners] + [line["status"], line["source"]])

    # Name the run, then the tables
    if len(set(runs)) == 1:
        names = " and ".join(f"``{folder}``" for folder in folders)
        text = [f"The rows come from the {runs[0]}, read from {names}.", ""]
    else:
        text = [" ".join(f"The rows read from ``{folder}`` come from the {run}."
                         for folder, run in zip(folders, runs)), ""]
    text += list_table("Every row at every corner", ["Row", "Limit"] + corners + ["Status", "Source"], rows)
    if figures:
        text += list_table("Figures of the drawn cell", ["Figure", "Value", "Source"], [list(f) for f in figures])
    sources = " and ".join(f"``{Path(path).as_posix()}``" for path in paths)
    return "\n".join([f".. generated by make results from {sources}", ""] + text)


def figure_number(text, scale, where):
    return f"{checked_number(text, where) * scale:.4g}"


def figures_rst(path, corners, selection=DATASHEET_FIGURES):
    """The datasheet's table of chosen printed figures at every corner, from the figures CSV."""
    notes, lines = read_generated(path, FIGURE_COLUMNS)
    found = {}
    for line in lines:
        found[line["bench"], line["figure"], line["corner"], line["at"]] = line

    # An entry may name the setting of the runs it reads (cac=10p), after its scale
    rows = []
    for bench, figure, words, unit, scale, *setting in selection:
        at = setting[0] if setting else ""
        cells, sources = [], set()
        for corner in corners:
            line = found.get((bench, figure, corner, at))
            where = f"{path}: {bench}.{figure} at {' '.join(part for part in (corner, at) if part)}"
            if line is None or not line["value"]:
                raise GatherError(f"{where}: not printed")
            cell = figure_number(single_value(line["value"], where), scale, where)
            if line["samples"]:
                least = figure_number(line["least"], scale, where)
                greatest = figure_number(line["greatest"], scale, where)
                cell += f" ({least} to {greatest} over {line['samples']} samples"
                if line["mean"] and line["sigma"]:
                    mean = figure_number(line["mean"], scale, where)
                    sigma = figure_number(line["sigma"], abs(scale), where)
                    cell += f", mean {mean}, sigma {sigma}"
                cell += ")"
            cells.append(cell)
            sources.add(line["source"])
        rows.append([rst_text(words), unit] + cells + [bench, " and ".join(sorted(sources))])

    text = [f".. generated by make results from ``{Path(path).as_posix()}``", "",
            f"The figures come from the {notes['run']}, read from ``{notes['read from']}``. "
            "Where mismatch samples ran at a corner, their range follows the value.", ""]
    text += list_table("Printed figures at every corner", ["Figure", "Unit"] + corners + ["Testbench", "Source"],
                       rows)
    return "\n".join(text)


def single_value(text, where):
    """One figure from a testbench's prints of it. A figure that a meas and an echo
    both print differs only in its printed digits, so prints within 1e-5 of each
    other count as one."""
    words = text.split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise GatherError(f"{where}: not a number ({text})") from None
    if not values or any(abs(v - values[0]) > 1e-5 * abs(values[0]) for v in values[1:]):
        raise GatherError(f"{where}: printed more than once ({text})")
    return words[0]


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def spice_number(text):
    """A SPICE value such as 10p, 0.5n or 1e-11, as a float; units after the scale are refused."""
    try:
        return netlist.si_value(text, units=False)
    except netlist.NetlistError as error:
        raise GatherError(str(error)) from None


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
    command.add_argument("folder", help="the run's folder, which holds spec/values.csv, spec/table.md "
                         "and report.json")
    command.add_argument("--config", required=True, help="the configuration that the run judged")
    command.add_argument("--run", required=True, help="the run's name, for the table's header")
    command = commands.add_parser("figures", help="every figure that a sign-off run printed, "
                                  "one line a figure, corner and setting")
    command.add_argument("csv")
    command.add_argument("folder", help="the run's folder, which holds spec/values.csv and spec/BENCH/RUN/")
    command.add_argument("--config", required=True, help="the configuration that the run judged")
    command.add_argument("--run", required=True, help="the run's name, for the table's header")
    command = commands.add_parser("results-rst", help="the datasheet's table of every row at every corner, "
                                  "from the CSVs of gather results")
    command.add_argument("rst")
    command.add_argument("results", nargs="+")
    command.add_argument("--config", required=True, help="the configuration whose corners make the columns")
    command = commands.add_parser("figures-rst", help="the datasheet's table of chosen printed figures, "
                                  "from the CSV of gather figures")
    command.add_argument("rst")
    command.add_argument("figures")
    command.add_argument("--config", required=True, help="the configuration whose corners make the columns")
    command.add_argument("--selection", choices=sorted(SELECTIONS), default="datasheet",
                         help="which figures the table holds")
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
            results = corner_results(lines, read_config(arguments.config)) + run_figures(folder)
        except GatherError as error:
            print(f"gather: {error}", file=sys.stderr)
            return 1
        write_results(arguments.csv, results, folder, arguments.run)
        print(f"{len(results)} lines written to {arguments.csv}")
        for line in results:
            if not line["status"]:
                print(f"  {line['row']}: {line['worst']} {line['unit']}")
            elif not line["status"].startswith("met"):
                print(f"  {line['row']} at {line['corner'] or 'no corner'}: {line['status']}, "
                      f"{line['worst'] or 'no value'} {line['unit']}")
        return 0

    if arguments.command == "figures":
        try:
            results = gather_figures(arguments.folder, arguments.config)
        except GatherError as error:
            print(f"gather: {error}", file=sys.stderr)
            return 1
        write_figures(arguments.csv, results, arguments.folder, arguments.run)
        unjudged = sorted({f"{line['bench']}.{line['figure']}" for line in results if not line["rows"]})
        print(f"{len(results)} lines written to {arguments.csv}")
        print(f"  {len(unjudged)} figures that no row judges: {' '.join(unjudged)}")
        return 0

    if arguments.command in ("results-rst", "figures-rst"):
        try:
            corners = [corner["name"] for corner in read_config(arguments.config)["corner"]]
            if arguments.command == "results-rst":
                text = results_rst(arguments.results, corners)
            else:
                text = figures_rst(arguments.figures, corners, SELECTIONS[arguments.selection])
        except GatherError as error:
            print(f"gather: {error}", file=sys.stderr)
            return 1
        write_text(arguments.rst, text)
        print(f"{arguments.rst} written")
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
