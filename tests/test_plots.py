"""Datasheet plot tests"""

import math
import shutil

import numpy as np
import pytest
from conftest import run_deck

from bablna import plots

# deck, the raw file it writes, and where a sign-off run keeps it
DECKS = [
    ("active_sp.sp", "sparams.raw", "sparams/{}/sparams.raw"),
    ("attenuator_sp.sp", "sparams.raw", "model/{}/model_sparams.raw"),
    ("source_noise.sp", "noise.raw", "noise/{}/noise.raw"),
    ("attenuator_noise.sp", "noise.raw", "model/{}/model_noise.raw"),
]
SIX_DB = 20 * math.log10(2)


@pytest.fixture(scope="module")
def made_up_spec(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    work = tmp_path_factory.mktemp("decks")
    spec = tmp_path_factory.mktemp("run") / "spec"

    # Run each deck once and file its raw file at every corner
    for deck, raw, place in DECKS:
        run_deck(deck, work)
        for corner in plots.CORNERS:
            target = spec / place.format(corner)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(work / raw, target)
    return spec


@pytest.fixture
def spec(made_up_spec, tmp_path):
    return shutil.copytree(made_up_spec, tmp_path / "spec")


def curves(axis, style):
    return [line for line in axis.lines if line.get_linestyle() == style and len(line.get_xdata()) > 2]


def plot(spec, tmp_path, capsys):
    status = plots.main(["--run", str(spec), "--out", str(tmp_path / "img")])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    return status, printed


def test_model_overlay(spec, tmp_path, capsys):
    missing = []
    figure = plots.sparameter_plot(spec, missing)
    upper, lower = figure.axes
    assert missing == []

    # transistors are the active two-port (S21 = 2, S11 = 0.5), the model the 6 dB attenuator
    solid, dashed = curves(upper, "-"), curves(upper, "--")
    assert len(solid) == len(dashed) == 4
    assert [line.get_color() for line in solid] == [line.get_color() for line in dashed]
    assert len({line.get_color() for line in solid}) == 4
    assert all(np.allclose(line.get_ydata(), SIX_DB, atol=0.01) for line in solid)
    assert all(np.allclose(line.get_ydata(), -SIX_DB, atol=0.01) for line in dashed)
    assert all(np.allclose(line.get_ydata(), -SIX_DB, atol=0.01) for line in curves(lower, "-"))
    assert "model (dashed)" in upper.get_title()

    # transistors are the source resistor alone (F = 1), the model the attenuator (F = 4)
    figure = plots.noise_plot(spec, missing)
    axis = figure.axes[0]
    assert all(np.allclose(line.get_ydata(), 0, atol=0.05) for line in curves(axis, "-"))
    assert all(np.allclose(line.get_ydata(), SIX_DB, atol=0.1) for line in curves(axis, "--"))
    assert len(curves(axis, "--")) == 4 and missing == []

    status, printed = plot(spec, tmp_path, capsys)
    assert status == 0
    assert "stand alone" not in printed.out
    for name in ("sparams.png", "noise.png"):
        assert 0 < (tmp_path / "img" / name).stat().st_size < 100_000


def test_without_model(spec, tmp_path, capsys):
    shutil.rmtree(spec / "model")
    status, printed = plot(spec, tmp_path, capsys)
    assert status == 0
    assert "no model_sparams.raw at tt, slow_cold, slow_hot, fast_cold" in printed.out
    assert "no model_noise.raw at tt, slow_cold, slow_hot, fast_cold" in printed.out

    figure = plots.sparameter_plot(spec, [])
    assert len(curves(figure.axes[0], "-")) == 4 and curves(figure.axes[0], "--") == []
    assert "model" not in figure.axes[0].get_title()


def test_model_at_some_corners(spec, tmp_path, capsys):
    shutil.rmtree(spec / "model" / "slow_hot")
    (spec / "model" / "tt" / "model_noise.raw").unlink()
    status, printed = plot(spec, tmp_path, capsys)
    assert status == 0
    assert "no model_sparams.raw at slow_hot in" in printed.out
    assert "no model_noise.raw at tt, slow_hot in" in printed.out
    assert len(curves(plots.sparameter_plot(spec, []).axes[0], "--")) == 3


@pytest.mark.parametrize("name, damage, reason", [
    ("model_sparams.raw", lambda blob: blob[:-5000], "truncated"),
    ("model_noise.raw", lambda blob: blob[:-8], "truncated"),
    ("model_sparams.raw", lambda blob: b"not a raw file\n", "garbled header"),
    ("model_noise.raw", lambda blob: b"", "empty file"),
])
def test_garbled_model(spec, tmp_path, capsys, name, damage, reason):
    path = spec / "model" / "slow_cold" / name
    path.write_bytes(damage(path.read_bytes()))
    status, printed = plot(spec, tmp_path, capsys)
    assert status == 1
    assert str(path) in printed.err and reason in printed.err


def test_missing_transistor_run(spec, tmp_path, capsys):
    (spec / "noise" / "fast_cold" / "noise.raw").unlink()
    status, printed = plot(spec, tmp_path, capsys)
    assert status == 1
    assert "noise/fast_cold/noise.raw" in printed.err


def test_oversized_image(spec, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(plots, "MAX_BYTES", 1000)
    status, printed = plot(spec, tmp_path, capsys)
    assert status == 1
    assert "over 1000" in printed.err
