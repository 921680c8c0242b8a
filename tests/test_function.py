"""Function testbench measurement tests"""

import numpy as np
import pytest
from conftest import printed_figures, run_post

from bablna import function


def post(folder):
    return run_post("bablna.function", folder=folder)


figures = printed_figures


def three_tones(amplitudes, points=20000, stop=10e-9):
    # uneven steps, as a transient gives them
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()
    voltage = sum(a * np.sin(2 * np.pi * f * time + 0.3 * k)
                  for k, (a, f) in enumerate(zip(amplitudes, function.TONES_HZ)))
    return time, voltage


def test_tone_amplitudes_known():
    time, voltage = three_tones([1.0, 0.5, 0.25])
    found = function.tone_amplitudes(time, voltage, function.TONES_HZ, 5e-9)
    print(f"  amplitudes {found}")
    assert found == pytest.approx([1.0, 0.5, 0.25], rel=2e-3)


def test_gain_of_a_matched_through_is_zero():
    # a matched through delivers half the EMF
    gain = function.transducer_gain_db(0.5, 1.0, 50, 50)
    print(f"  through {gain:.4f} dB")
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert function.transducer_gain_db(1.0, 1.0, 50, 50) == pytest.approx(6.0206, abs=1e-3)


def test_worst_gain_both_orders():
    assert function.worst_gain([12.0, 15.0, 17.0]) == 12.0
    assert function.worst_gain([17.0, 15.0, 12.0]) == 12.0
    with pytest.raises(ValueError):
        function.worst_gain([])


def test_highest_vce_both_orders():
    low, high = np.array([0.8, 1.0]), np.array([1.1, 1.4])
    assert function.highest_vce({"vce_a": high, "vce_b": low}) == ("vce_a", 1.4)
    assert function.highest_vce({"vce_a": low, "vce_b": high}) == ("vce_b", 1.4)
    with pytest.raises(ValueError):
        function.highest_vce({"v(out)": high})


def test_lowest_vce_both_orders():
    low, high = np.array([0.8, 0.5]), np.array([1.1, 1.4])
    assert function.lowest_vce({"vce_a": high, "vce_b": low}) == ("vce_b", 0.5)
    assert function.lowest_vce({"vce_a": low, "vce_b": high}) == ("vce_a", 0.5)
    with pytest.raises(ValueError):
        function.lowest_vce({"v(out)": low})


def test_window_must_hold_whole_periods():
    time, voltage = three_tones([1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        function.tone_amplitudes(time, voltage, (3.3e9,), 5e-9)
    with pytest.raises(ValueError):
        function.tone_amplitudes(time, voltage, function.TONES_HZ, 20e-9)


def test_attenuator_run(spice):
    result = post(spice("tones_attenuator.sp"))
    assert result.returncode == 0
    values = figures(result)
    assert values["gain_min_db"] == pytest.approx(-6.0206, abs=0.02)
    assert values["vce_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert values["vce_min_v"] == pytest.approx(0.8, abs=1e-3)


def test_attenuator_run_double_emf(spice):
    # an EMF twice what the code assumes reads 6 dB high
    result = post(spice("tones_attenuator.sp", emf="12.65m"))
    assert figures(result)["gain_min_db"] == pytest.approx(0.0, abs=0.02)


def test_missing_and_truncated_raw(spice, tmp_path):
    missing = post(tmp_path)
    assert missing.returncode != 0 and missing.stdout == ""

    folder = spice("tones_attenuator.sp")
    raw = folder / "function.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    truncated = post(folder)
    assert truncated.returncode != 0 and "gain_min_db" not in truncated.stdout
