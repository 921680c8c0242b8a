"""Overdrive testbench measurement tests"""

import numpy as np
import pytest
from conftest import printed_figures, run_post

from bablna import overdrive


def post(folder):
    return run_post("bablna.overdrive", folder=folder)


figures = printed_figures


def test_emf_of_known_powers():
    # 0 dBm into 50 ohm is 0.632 V EMF, -30 dBm is 20 mV
    assert overdrive.emf_amplitude(0) == pytest.approx(0.63246, rel=1e-4)
    assert overdrive.emf_amplitude(-30) == pytest.approx(0.02, rel=1e-4)


def test_tone_gain_of_a_sine():
    time = np.linspace(0, 4e-9, 8001)
    emf = overdrive.emf_amplitude(-24)
    voltage = 0.25 * emf * np.sin(2 * np.pi * 6e9 * time)
    assert overdrive.tone_gain_db(time, voltage, 6e9, -24) == pytest.approx(-6.0206, abs=0.01)


def test_compression_point_interpolates():
    levels = [-30, -28, -26, -24]
    compression = [0.2, 0.6, 1.4, 2.5]
    vce = [1.0, 1.1, 1.3, 1.6]
    p1db, peak = overdrive.compression_point(levels, compression, vce)
    assert p1db == pytest.approx(-27.0)
    assert peak == pytest.approx(1.2)


def test_compression_point_keeps_an_earlier_peak():
    # the highest Vce below the crossing counts, even where it falls later
    p1db, peak = overdrive.compression_point([-30, -28, -26], [0.5, 0.9, 1.1], [1.45, 1.2, 1.3])
    assert p1db == pytest.approx(-27.0)
    assert peak == pytest.approx(1.45)


def test_compression_point_refuses_what_it_cannot_place():
    with pytest.raises(ValueError):
        overdrive.compression_point([-30, -28], [0.1, 0.5], [1.0, 1.0])
    with pytest.raises(ValueError):
        overdrive.compression_point([-30, -28], [1.2, 1.5], [1.0, 1.0])
    with pytest.raises(ValueError):
        overdrive.compression_point([-28, -30], [0.5, 1.5], [1.0, 1.0])
    with pytest.raises(ValueError):
        overdrive.compression_point([-30], [1.5], [1.0])


def test_attenuator_run(spice):
    result = post(spice("overdrive_attenuator.sp"))
    assert result.returncode == 0
    values = figures(result)
    for tone in ("3g", "6g", "10g"):
        assert values[f"p1db_{tone}_dbm"] == pytest.approx(-26.5, abs=0.05)
    assert values["p1db_min_dbm"] == pytest.approx(-26.5, abs=0.05)
    assert values["vce_p1db_v"] == pytest.approx(1.335, abs=2e-3)
    assert values["vce_max_v"] == pytest.approx(1.355, abs=2e-3)
    assert "small-signal gain -6.02 dB" in result.stdout


def test_attenuator_run_lowest_tone_either_way(spice):
    # 10 GHz compresses first, then 3 and 6 GHz do
    early = figures(post(spice("overdrive_attenuator.sp", slope10="0.5")))
    assert early["p1db_10g_dbm"] == pytest.approx(-28.5, abs=0.05)
    assert early["p1db_min_dbm"] == pytest.approx(-28.5, abs=0.05)
    late = figures(post(spice("overdrive_attenuator.sp", slope="0.5", slope10="0.25")))
    assert late["p1db_3g_dbm"] == pytest.approx(-28.5, abs=0.05)
    assert late["p1db_min_dbm"] == pytest.approx(-28.5, abs=0.05)


def test_attenuator_run_swapped_probes(spice):
    values = figures(post(spice("overdrive_attenuator.sp", vlow="1.6")))
    assert values["vce_max_v"] == pytest.approx(1.7, abs=2e-3)
    assert values["vce_p1db_v"] == pytest.approx(1.7, abs=2e-3)


def test_no_compression_fails(spice):
    result = post(spice("overdrive_attenuator.sp", slope="0", slope10="0"))
    assert result.returncode != 0 and "p1db_min_dbm" not in result.stdout


def test_missing_and_truncated_raw(spice, tmp_path):
    missing = post(tmp_path)
    assert missing.returncode != 0 and "vce_max_v" not in missing.stdout

    folder = spice("overdrive_attenuator.sp")
    (folder / "overdrive_6g_-24.5.raw").unlink()
    absent = post(folder)
    assert absent.returncode != 0 and "p1db_min_dbm" not in absent.stdout

    folder = spice("overdrive_attenuator.sp")
    raw = folder / "overdrive_10g_-21.5.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    truncated = post(folder)
    assert truncated.returncode != 0 and "vce_max_v" not in truncated.stdout
