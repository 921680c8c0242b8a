# Bench runs at the range crossings

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

from bablna import spice

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "bablna.toml"
RESULTS = ROOT / "doc" / "crossings.csv"
BUILD = ROOT / "build" / "crossings"

CROSSINGS = (
    "slow_cold_high",
    "fast_hot_low",
    "fast_hot_high",
    "slow_devices_fast_passives_hot",
    "slow_devices_fast_passives_cold",
    "fast_devices_slow_passives_cold",
    "fast_devices_slow_passives_hot",
)

COLUMNS = ("crossing", "process", "vdd", "temp", "row", "figure", "value", "limit", "status", "note")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR_LINE = re.compile(
    r"(?im)^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation\(s\) aborted|undefined parameter"
    r"|unable to open input file|too (?:few|many) parameters|no such vector|failed!).*$")
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")

printing = threading.Lock()


def say(text):
    with printing:
        print(text, flush=True)


# Limits

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def value_name(self):
        return self.figure.split(".", 1)[1].lower()

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return ", ".join(parts)


def read_config(path):
    """The table of a signoff file, with the [[spec]] and [[bench]] rows of its includes after its own."""
    path = Path(path)
    with path.open("rb") as file:
        table = tomllib.load(file)
    include = table.get("include")
    if include:
        other = read_config(ROOT / include if not Path(include).is_absolute() else include)
        for key in ("spec", "bench"):
            table[key] = other.get(key, []) + table.get(key, [])
    return table


def limit_number(entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"row {entry.get('name')}: {key} = {value!r} is not a number")
    return float(value)


def parse_row(entry):
    name = entry.get("name", "")
    figure = entry.get("figure", "")
    if not re.fullmatch(r"\w+\.\w+", figure):
        raise ValueError(f"row {name}: figure {figure!r} is not BENCH.NAME")
    minimum, maximum = limit_number(entry, "min"), limit_number(entry, "max")
    if minimum is None and maximum is None:
        raise ValueError(f"row {name}: no min or max")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise ValueError(f"row {name}: min {minimum:g} is above max {maximum:g}")
    at = tuple(sorted((str(key), str(value)) for key, value in entry.get("at", {}).items()))
    return Row(name, figure, minimum, maximum, bool(entry.get("stretch", False)),
               tuple(entry.get("corners", ())), int(entry.get("samples", 0)), at)


def parse_rows(table):
    return [parse_row(entry) for entry in table.get("spec", [])]


# Judging a figure

def parse_figures(text):
    """{name in lower case: [values]} of the 'name = number' lines; a line whose value is no number gives nan."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            word = match[2]
            value = float(word) if NUMBER.fullmatch(word) else math.nan
            figures.setdefault(match[1].lower(), []).append(value)
    return figures


def worst(values, row):
    """The value furthest outside the row's limits, or nearest to them when every value is inside."""
    def shortfall(value):
        below = row.minimum - value if row.minimum is not None else -math.inf
        above = value - row.maximum if row.maximum is not None else -math.inf
        return max(below, above)

    return max(values, key=shortfall)


def within(value, row):
    low = row.minimum is None or value >= row.minimum
    high = row.maximum is None or value <= row.maximum
    return low and high


def judge(row, figures, failure=""):
    """(status, value, note) of one row from one run's figures."""
    if failure:
        return "no value", None, failure
    values = figures.get(row.value_name, [])
    if not values:
        return "no value", None, f"the run printed no {row.value_name}"
    if any(math.isnan(value) for value in values):
        return "no value", None, f"a {row.value_name} line holds no number"

    value = worst(values, row)
    met = within(value, row)
    if row.stretch:
        return "stretch", value, "stretch goal met" if met else "stretch goal not met"
    if row.corners:
        corners = " ".join(row.corners)
        return "informative", value, f"limit holds at {corners} only; {'inside' if met else 'outside'} it here"
    return ("met" if met else "missed"), value, ""


# Runs

@dataclasses.dataclass
class Run:
    crossing: str
    bench: str
    deck: Path
    post: str
    params: tuple = ()
    figures: dict = dataclasses.field(default_factory=dict)
    failure: str = ""
    notes: list = dataclasses.field(default_factory=list)
    seconds: float = 0.0

    @property
    def name(self):
        return "_".join([self.bench, *(f"{key}_{value}" for key, value in self.params)])

    @property
    def folder(self):
        return BUILD / self.crossing / self.name


def settings(crossing):
    passive, hbt, temp, vdd = spice.CORNERS[crossing]
    return f"hbt_{hbt} res_{passive} cap_{passive}", vdd, temp


def write_deck(run):
    text = run.deck.read_text()
    title, _, body = text.partition("\n")

    # Point includes at the project's files
    def absolute(match):
        path = Path(match[3])
        if not path.is_absolute():
            path = (run.deck.parent / path).resolve()
        return f"{match[1]}{match[2]}{path}{match[2]}"

    body = re.sub(r"(?im)^(\.inc\w*\s+)(['\"]?)([^'\"\s]+)\2", absolute, body)

    # Set each changed .param in place
    for key, value in run.params:
        pattern = re.compile(rf"(?im)^(\.param\s+{re.escape(key)})\s*=\s*\S+")
        body, count = pattern.subn(rf"\g<1>={value}", body)
        if count != 1:
            raise ValueError(f"{run.deck.name} has {count} lines .param {key}, not one")

    return f"{title}\n{spice.header(run.crossing)}\n{body}"


def check_log(log, temp):
    """Reasons that a log's figures can't be trusted."""
    errors = [line.strip() for line in ERROR_LINE.findall(log)]
    if errors:
        return f"ngspice: {errors[0][:160]}"
    temperatures = {float(value) for value in ANALYSIS_TEMP.findall(log)}
    if not temperatures:
        return "ngspice ran no analysis"
    if any(abs(found - temp) > 0.01 for found in temperatures):
        return f"ngspice ran at {sorted(temperatures)} C, not {temp:g} C"
    return ""


def simulate(run):
    started = time.monotonic()
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    _, _, temp = settings(run.crossing)
    try:
        run.failure = run_bench(run, temp)
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        run.failure = str(error)
    run.seconds = time.monotonic() - started
    outcome = f"failed: {run.failure}" if run.failure else "done"
    say(f"  {run.crossing} {run.name}: {outcome} ({run.seconds:.0f} s)")
    return run


def run_bench(run, temp):
    spice.write_spiceinit(run.folder)
    (run.folder / "deck.sp").write_text(write_deck(run))

    # Simulate
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run.folder / "ngspice.log").write_text(log)
    failure = check_log(log, temp)
    if result.returncode != 0:
        failure = "; ".join([f"ngspice exited with {result.returncode}", failure])
    if failure:
        return failure
    if "Transient op" in log:
        run.notes.append("operating point only from ngspice's transient fallback")
    run.figures = parse_figures(result.stdout)

    # Post-process
    if run.post:
        environment = dict(os.environ, SIGNOFF_DIR=str(run.folder), OPENBLAS_NUM_THREADS="1")
        result = subprocess.run(shlex.split(run.post), cwd=ROOT, env=environment, capture_output=True, text=True)
        (run.folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            last = (result.stderr.strip().splitlines() or ["no message"])[-1]
            return f"{run.post} exited with {result.returncode}: {last}"
        for name, values in parse_figures(result.stdout).items():
            run.figures.setdefault(name, []).extend(values)
    return ""


def plan(benches, rows):
    """Every run in a fixed order: each bench at each crossing, then again at each row's own settings."""
    runs = []
    for crossing in CROSSINGS:
        for bench in benches:
            variants = [()] + sorted({row.at for row in rows if row.bench == bench["name"] and row.at})
            for params in variants:
                runs.append(Run(crossing, bench["name"], ROOT / bench["deck"], bench.get("post", ""), params))
    return runs


# Report

def format_value(value):
    return "" if value is None else f"{value:.4g}"


def records(runs, rows):
    found = {(run.crossing, run.bench, run.params): run for run in runs}
    for crossing in CROSSINGS:
        process, vdd, temp = settings(crossing)
        for row in rows:
            run = found[(crossing, row.bench, row.at)]
            status, value, note = judge(row, run.figures, run.failure)
            note = "; ".join(filter(None, [note, *run.notes]))
            yield dict(crossing=crossing, process=process, vdd=f"{vdd:g}", temp=f"{temp:g}", row=row.name,
                       figure=row.figure, value=format_value(value), limit=row.limit, status=status, note=note)


def write_results(lines, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write("# generated by python3 -m bablna.crossings\n")
        writer = csv.DictWriter(file, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def print_table(lines, rows):
    names = list(dict.fromkeys(row.name for row in rows))
    width = max(len(name) for name in CROSSINGS)
    marks = {"met": "", "missed": " !", "no value": "", "informative": " i", "stretch": " s"}
    print()
    print(" " * width + "".join(f" {name[:14]:>14}" for name in names))
    for crossing in CROSSINGS:
        cells = {line["row"]: line for line in lines if line["crossing"] == crossing}
        text = "".join(f" {(cells[name]['value'] or '--') + marks[cells[name]['status']]:>14}" for name in names)
        print(f"{crossing:<{width}}{text}")
    print("! missed, i informative (tt-only limit), s stretch, -- no value")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bablna.crossings")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (1 to 4)")
    arguments = parser.parse_args(argv)
    jobs = min(max(arguments.jobs, 1), 4)

    # Read benches and rows
    table = read_config(CONFIG)
    benches = table.get("bench", [])
    names = {bench["name"] for bench in benches}
    rows, skipped = [], []
    for row in parse_rows(table):
        if row.bench not in names:
            skipped.append(f"{row.name} ({row.figure}): no bench {row.bench} among the decks")
        elif row.samples:
            skipped.append(f"{row.name} ({row.figure}): draws {row.samples} mismatch samples, and the crossings run none")
        else:
            rows.append(row)
    for text in skipped:
        print(f"skipped row {text}")

    # Run every bench at every crossing
    runs = plan(benches, rows)
    print(f"{len(runs)} runs at {len(CROSSINGS)} crossings, {jobs} at once, in {BUILD.relative_to(ROOT)}")
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(simulate, runs))
    minutes = (time.monotonic() - started) / 60

    # Judge and record
    lines = list(records(runs, rows))
    write_results(lines, RESULTS)
    print_table(lines, rows)
    print()
    missed = [line for line in lines if line["status"] == "missed"]
    empty = [line for line in lines if line["status"] == "no value"]
    for line in missed:
        print(f"missed: {line['crossing']} {line['row']} {line['figure']} = {line['value']} (limit {line['limit']})")
    for line in empty:
        print(f"no value: {line['crossing']} {line['row']} {line['figure']}: {line['note']}")
    print(f"{len(lines)} figures: {len(missed)} missed, {len(empty)} without a value; "
          f"written to {RESULTS.relative_to(ROOT)}; sweep took {minutes:.1f} min")
    return 1 if missed or empty else 0


if __name__ == "__main__":
    sys.exit(main())
