"""Overdrive testbench measurement tests"""

import numpy as np
import pytest
from conftest import printed_figures, run_post

from bablna import overdrive


def post(folder, tone=None):
    variables = {} if tone is None else {"SIGNOFF_FTONE": tone}
    return run_post("bablna.overdrive", folder=folder, variables=variables)


def attenuator(spice, tone, **params):
    return post(spice("overdrive_attenuator.sp", ftone=tone, **params), tone)


figures = printed_figures


def test_emf_of_known_powers():
    # 0 dBm into 50 ohm is 0.632 V EMF, -30 dBm is 20 mV
    assert overdrive.emf_amplitude(0) == pytest.approx(0.63246, rel=1e-4)
    assert overdrive.emf_amplitude(-30) == pytest.approx(0.02, rel=1e-4)


def test_tone_frequency_forms():
    assert overdrive.tone_frequency("3g") == pytest.approx(3e9)
    assert overdrive.tone_frequency("10G") == pytest.approx(10e9)
    assert overdrive.tone_frequency("6e9") == pytest.approx(6e9)
    assert overdrive.tone_frequency("500meg") == pytest.approx(0.5e9)
    for garbled in ("", "g", "three", "-3g", "3x", "0g"):
        with pytest.raises(ValueError):
            overdrive.tone_frequency(garbled)


def test_tone_gain_of_a_sine():
    time = np.linspace(0, 4e-9, 8001)
    emf = overdrive.emf_amplitude(-24)
    voltage = 0.25 * emf * np.sin(2 * np.pi * 6e9 * time)
    assert overdrive.tone_gain_db(time, voltage, 6e9, -24) == pytest.approx(-6.0206, abs=0.01)


def test_tone_gain_refuses_another_tone():
    time = np.linspace(0, 4e-9, 8001)
    voltage = 0.1 * np.sin(2 * np.pi * 6e9 * time)
    with pytest.raises(ValueError):
        overdrive.tone_gain_db(time, voltage, 3e9, -24)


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


def test_highest_up_to_the_rated_level_both_orders():
    levels = [-30.5, -27.5, -24.5, -21.5]
    assert overdrive.highest_up_to(levels, [1.2, 1.3, 1.1, 1.6], -24.5) == pytest.approx(1.3)
    assert overdrive.highest_up_to(levels, [1.3, 1.2, 1.25, 1.6], -24.5) == pytest.approx(1.3)
    assert overdrive.highest_up_to(levels, [1.1, 1.2, 1.4, 1.6], -24.5) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        overdrive.highest_up_to(levels, [1.1, 1.2, 1.4, 1.6], -40)
    with pytest.raises(ValueError):
        overdrive.highest_up_to(levels, [1.1, 1.2], -24.5)


def test_first_crossing():
    assert overdrive.first_crossing([-30, -27, -24], [1.2, 1.4, 1.6], 1.5) == pytest.approx(-25.5)
    assert overdrive.first_crossing([-30, -27, -24], [1.6, 1.4, 1.2], 1.5) == pytest.approx(-30)
    assert overdrive.first_crossing([-30, -27, -24], [1.2, 1.3, 1.4], 1.5) is None


@pytest.mark.parametrize("tone", ["3g", "6g", "10g"])
def test_attenuator_run(spice, tone):
    result = attenuator(spice, tone)
    assert result.returncode == 0
    values = figures(result)
    assert values["p1db_dbm"] == pytest.approx(-26.5, abs=0.05)
    assert values["vce_p1db_v"] == pytest.approx(1.335, abs=2e-3)
    assert values["vce_max_v"] == pytest.approx(1.355, abs=2e-3)
    assert "small-signal gain -6.02 dB" in result.stdout


def test_attenuator_run_steeper_compression(spice):
    # twice the slope reaches 1 dB at -28.5 dBm, where vhigh peaks at 1.315 V
    values = figures(attenuator(spice, "10g", slope="0.5"))
    assert values["p1db_dbm"] == pytest.approx(-28.5, abs=0.05)
    assert values["vce_p1db_v"] == pytest.approx(1.315, abs=2e-3)


def test_attenuator_run_swapped_probes(spice):
    values = figures(attenuator(spice, "6g", vlow="1.6"))
    assert values["vce_max_v"] == pytest.approx(1.7, abs=2e-3)
    assert values["vce_p1db_v"] == pytest.approx(1.7, abs=2e-3)


def test_no_compression_fails(spice):
    result = attenuator(spice, "3g", slope="0")
    assert result.returncode != 0 and "p1db_dbm" not in result.stdout


def test_expansion_fails(spice):
    # a gain that rises with level never compresses
    result = attenuator(spice, "6g", slope="-0.25")
    assert result.returncode != 0 and "p1db_dbm" not in result.stdout


def test_missing_or_wrong_tone(spice):
    folder = spice("overdrive_attenuator.sp", ftone="6g")
    missing = post(folder)
    assert missing.returncode != 0 and "p1db_dbm" not in missing.stdout
    garbled = post(folder, "six")
    assert garbled.returncode != 0 and "p1db_dbm" not in garbled.stdout

    # a tone that the run did not carry has no gain to compress
    wrong = post(folder, "3g")
    assert wrong.returncode != 0 and "p1db_dbm" not in wrong.stdout


def test_missing_and_truncated_raw(spice, tmp_path):
    missing = post(tmp_path, "6g")
    assert missing.returncode != 0 and "vce_max_v" not in missing.stdout

    folder = spice("overdrive_attenuator.sp", ftone="6g")
    (folder / "overdrive_-24.5.raw").unlink()
    absent = post(folder, "6g")
    assert absent.returncode != 0 and "p1db_dbm" not in absent.stdout

    folder = spice("overdrive_attenuator.sp", ftone="6g")
    raw = folder / "overdrive_-22.5.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    truncated = post(folder, "6g")
    assert truncated.returncode != 0 and "vce_max_v" not in truncated.stdout
