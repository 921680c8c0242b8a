"""Crossing sweep tests"""

import math

import pytest

from bablna import crossings
from bablna.crossings import Row, judge, parse_figures

LIMITS = """
[[spec]]
name = "s21"
figure = "sparams.s21_min_db"
min = 13

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 15
corners = ["tt"]

[[spec]]
name = "startup_dc_block"
figure = "startup.settle_error_pct"
max = 2
at = {cac = "22p"}

[[spec]]
name = "s11_stretch"
figure = "sparams.s11_max_db"
max = -10
stretch = true
"""


def write_config(folder):
    (folder / "limits.toml").write_text(LIMITS)
    own = folder / "own.toml"
    own.write_text(f'include = "{folder / "limits.toml"}"\n\n'
                   '[[bench]]\nname = "sparams"\ndeck = "benches/sparams.sp"\n\n'
                   '[[spec]]\nname = "bias"\nfigure = "startup.ic1_error_pct"\nmin = -10\nmax = 10\n')
    return own


def test_rows_from_config_and_include(tmp_path):
    table = crossings.read_config(write_config(tmp_path))
    rows = {row.name: row for row in crossings.parse_rows(table)}
    print(f"  rows: {', '.join(rows)}")
    assert list(rows) == ["s21", "power", "startup_dc_block", "s11_stretch", "bias"]
    assert [bench["name"] for bench in table["bench"]] == ["sparams"]
    assert rows["s21"].minimum == 13 and rows["s21"].maximum is None
    assert rows["s21"].bench == "sparams" and rows["s21"].value_name == "s21_min_db"
    assert rows["power"].corners == ("tt",)
    assert rows["startup_dc_block"].at == (("cac", "22p"),)
    assert rows["s11_stretch"].stretch
    assert (rows["bias"].minimum, rows["bias"].maximum) == (-10, 10)
    assert rows["bias"].limit == ">= -10, <= 10"


def test_project_rows():
    rows = crossings.parse_rows(crossings.read_config(crossings.CONFIG))
    names = [row.name for row in rows]
    print(f"  {len(rows)} rows in the project's files")
    assert "startup_dc_block" in names and "s11" in names


@pytest.mark.parametrize("entry", [
    {"name": "bare", "figure": "sparams.s21_min_db"},
    {"name": "word", "figure": "sparams.s21_min_db", "min": "13"},
    {"name": "flag", "figure": "sparams.s21_min_db", "max": True},
    {"name": "nodot", "figure": "s21_min_db", "min": 13},
    {"name": "upside", "figure": "sparams.s21_min_db", "min": 3, "max": 1},
])
def test_bad_rows(entry):
    with pytest.raises(ValueError) as error:
        crossings.parse_row(entry)
    print(f"  {entry['name']}: {error.value}")


@pytest.mark.parametrize("row, value, status", [
    (Row("low", "b.x", minimum=13), 13.5, "met"),
    (Row("low", "b.x", minimum=13), 13.0, "met"),
    (Row("low", "b.x", minimum=13), 12.9, "missed"),
    (Row("high", "b.x", maximum=-7), -7.5, "met"),
    (Row("high", "b.x", maximum=-7), -6.9, "missed"),
    (Row("both", "b.x", minimum=-10, maximum=10), 0.0, "met"),
    (Row("both", "b.x", minimum=-10, maximum=10), -10.5, "missed"),
    (Row("both", "b.x", minimum=-10, maximum=10), 10.5, "missed"),
    (Row("tt", "b.x", maximum=15, corners=("tt",)), 16.0, "informative"),
    (Row("tt", "b.x", maximum=15, corners=("tt",)), 14.0, "informative"),
    (Row("goal", "b.x", maximum=-10, stretch=True), -8.0, "stretch"),
])
def test_status(row, value, status):
    found, judged, note = judge(row, {"x": [value]})
    print(f"  {row.name} {row.limit}: {value} is {found} {note}".rstrip())
    assert found == status and judged == value


@pytest.mark.parametrize("row, values, expected, status", [
    (Row("low", "b.x", minimum=13), [14.0, 12.0], 12.0, "missed"),
    (Row("low", "b.x", minimum=13), [15.0, 14.0], 14.0, "met"),
    (Row("high", "b.x", maximum=2), [0.5, 3.0], 3.0, "missed"),
    (Row("high", "b.x", maximum=2), [0.5, 1.5], 1.5, "met"),
    (Row("both", "b.x", minimum=-10, maximum=10), [-11.0, 12.0], 12.0, "missed"),
    (Row("both", "b.x", minimum=-10, maximum=10), [-9.0, 8.0], -9.0, "met"),
])
def test_worst_in_either_order(row, values, expected, status):
    for order in (values, values[::-1]):
        found, judged, _ = judge(row, {"x": order})
        print(f"  {row.name} {row.limit}: {order} gives {judged} {found}")
        assert (found, judged) == (status, expected)


def test_missing_figure():
    status, value, note = judge(Row("low", "b.x", minimum=13), {"y": [20.0]})
    print(f"  {status}: {note}")
    assert status == "no value" and value is None and "x" in note


def test_failed_run():
    status, value, note = judge(Row("low", "b.x", minimum=13), {"x": [20.0]}, "ngspice exited with 1")
    print(f"  {status}: {note}")
    assert status == "no value" and value is None and note == "ngspice exited with 1"


def test_figure_lines():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "supply_w            =  1.115680e-02 from=  3.000000e-07 to=  4.000000e-07",
        "supply_mw = 11.305",
        "tone 3 GHz: gain 16.47 dB",
        "Gain_Min_DB = -2",
        "twice = 1",
        "twice = .5",
    ])
    figures = parse_figures(text)
    print(f"  {figures}")
    assert figures == {"supply_w": [1.11568e-2], "supply_mw": [11.305], "gain_min_db": [-2.0], "twice": [1.0, 0.5]}


@pytest.mark.parametrize("line", ["x = ", "x = 1.2.3", "x = nan", "x = 12dB", "x = -"])
def test_garbled_line(line):
    figures = parse_figures(f"x = 14\n{line}\n")
    status, value, note = judge(Row("low", "b.x", minimum=13), figures)
    print(f"  {line!r}: {status}, {note}")
    assert math.isnan(figures["x"][-1])
    assert status == "no value" and value is None


@pytest.mark.parametrize("log, reason", [
    ("Doing analysis at TEMP = 85.000000\nsupply_mw = 11\n", ""),
    ("Doing analysis at TEMP = 85.000000\nError: no such vector v(out)\n", "ngspice: Error"),
    ("Doing analysis at TEMP = 85.000000\ndoAnalyses: TRAN:  Timestep too small\n", "ngspice: doAnalyses"),
    ("meas tran early find v(x) at=5u failed!\nDoing analysis at TEMP = 85.000000\n", "ngspice: meas"),
    ("supply_mw = 11\n", "ngspice ran no analysis"),
    ("Doing analysis at TEMP = 27.000000\n", "ngspice ran at"),
])
def test_log_check(log, reason):
    found = crossings.check_log(log, 85)
    print(f"  {found or 'clean'}")
    assert found.startswith(reason) and bool(found) == bool(reason)
