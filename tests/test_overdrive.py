"""Overdrive testbench measurement tests"""

import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

from bablna import overdrive


def post(folder):
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "bablna.overdrive"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(f"  python3 -m bablna.overdrive: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"    {line}")
    return result


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_emf_of_known_powers():
    # 0 dBm into 50 ohm is 0.632 V EMF, -30 dBm is 20 mV
    assert overdrive.emf_amplitude(0) == pytest.approx(0.63246, rel=1e-4)
    assert overdrive.emf_amplitude(-30) == pytest.approx(0.02, rel=1e-4)


def test_largest_compression_both_orders():
    small = {"3g": 17.0, "10g": 18.0}
    rated = {"3g": 15.5, "10g": 17.8}
    assert overdrive.largest_compression(small, rated) == ("3g", pytest.approx(1.5))
    small = {"10g": 17.0, "3g": 18.0}
    rated = {"10g": 15.5, "3g": 17.8}
    assert overdrive.largest_compression(small, rated) == ("10g", pytest.approx(1.5))

    # expansion reads negative, not as compression
    assert overdrive.largest_compression({"6g": 10.0}, {"6g": 10.5})[1] == pytest.approx(-0.5)


def test_runs_must_pair():
    with pytest.raises(ValueError):
        overdrive.largest_compression({"3g": 1.0}, {"6g": 1.0})
    with pytest.raises(ValueError):
        overdrive.largest_compression({}, {})


def test_tone_gain_of_a_sine():
    time = np.linspace(0, 4e-9, 8001)
    emf = overdrive.emf_amplitude(-24)
    voltage = 0.25 * emf * np.sin(2 * np.pi * 6e9 * time)
    assert overdrive.tone_gain_db(time, voltage, 6e9, -24) == pytest.approx(-6.0206, abs=0.01)


def test_attenuator_run(spice):
    result = post(spice("overdrive_attenuator.sp"))
    assert result.returncode == 0
    values = figures(result)
    assert values["compression_max_db"] == pytest.approx(1.0, abs=0.02)
    assert values["vce_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert "6.02 dB at -40 dBm" in result.stdout


def test_attenuator_run_picks_the_worst_tone(spice):
    # a further 3 dB drop at 10 GHz alone is the largest compression
    result = post(spice("overdrive_attenuator.sp", comp2="0.7079"))
    assert figures(result)["compression_max_db"] == pytest.approx(4.0, abs=0.03)
    assert "largest compression at 10g" in result.stdout


def test_attenuator_run_swapped_probes(spice):
    result = post(spice("overdrive_attenuator.sp", vlow="1.2", vhigh="0.9"))
    assert figures(result)["vce_max_v"] == pytest.approx(1.3, abs=1e-3)


def test_missing_and_truncated_raw(spice, tmp_path):
    missing = post(tmp_path)
    assert missing.returncode != 0 and "vce_max_v" not in missing.stdout

    folder = spice("overdrive_attenuator.sp")
    (folder / "overdrive_6g_-24.raw").unlink()
    absent = post(folder)
    assert absent.returncode != 0 and "compression_max_db" not in absent.stdout

    folder = spice("overdrive_attenuator.sp")
    raw = folder / "overdrive_10g_-24.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    truncated = post(folder)
    assert truncated.returncode != 0 and "vce_max_v" not in truncated.stdout
