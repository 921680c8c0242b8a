"""Post script tests"""

import math
import shutil
import struct

import pytest
from conftest import run_post


def post(*arguments, folder=None):
    return run_post("bablna.post", *arguments, folder=folder)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_sparams_figures(spice):
    result = post("sparams", folder=spice("active_sp.sp"))
    assert result.returncode == 0
    values = figures(result)
    assert list(values) == ["s11_max_db", "s21_min_db", "k_min", "mu_min", "s21_1ghz_db", "s21_2g4_db"]
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert values["s21_min_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert values["k_min"] == pytest.approx(0.6531, abs=1e-4)
    assert values["mu_min"] == pytest.approx(0.7692, abs=1e-4)

    # S21 is 2 and S12 0.2, so the out-of-band figures read the forward port
    assert values["s21_1ghz_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert values["s21_2g4_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_sparams_missing_file(tmp_path):
    result = post("sparams", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == "" and "sparams.raw" in result.stderr


def test_sparams_without_folder():
    result = post("sparams")
    assert result.returncode != 0
    assert result.stdout == "" and "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("cut", [8, 5000])
def test_sparams_truncated_file(spice, cut):
    folder = spice("active_sp.sp")
    path = folder / "sparams.raw"
    path.write_bytes(path.read_bytes()[:-cut])
    result = post("sparams", folder=folder)
    assert result.returncode != 0
    assert result.stdout == "" and "truncated" in result.stderr


def test_sparams_wrong_file(spice):
    folder = spice("attenuator_noise.sp")
    shutil.copy(folder / "noise.raw", folder / "sparams.raw")
    result = post("sparams", folder=folder)
    assert result.returncode != 0
    assert result.stdout == "" and "s_2_1" in result.stderr


def test_sparams_nan_in_band(spice):
    # Overwrite the real part of s_1_1 at 6 GHz (point 59) with NaN
    folder = spice("attenuator_sp.sp")
    path = folder / "sparams.raw"
    blob = bytearray(path.read_bytes())
    start = blob.index(b"Binary:\n") + 8
    offset = start + (59 * 19 + 1) * 2 * 8
    blob[offset:offset + 8] = struct.pack("<d", math.nan)
    path.write_bytes(bytes(blob))
    result = post("sparams", folder=folder)
    assert result.returncode != 0
    assert result.stdout == "" and "NaN" in result.stderr


def test_sparams_short_sweep(spice):
    # The raw_forms sweep stops at 11 GHz, short of the 30 GHz stability band
    folder = spice("raw_forms.sp")
    shutil.copy(folder / "single.raw", folder / "sparams.raw")
    result = post("sparams", folder=folder)
    assert result.returncode != 0
    assert result.stdout == "" and "does not cover" in result.stderr


def test_noise_figures(spice):
    folder = spice("attenuator_noise.sp")
    result = post("noise", folder=folder)
    assert result.returncode == 0
    values = figures(result)
    assert list(values) == ["nf_max_db", "nf_6ghz_db"]
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(4), abs=0.01)
    assert values["nf_6ghz_db"] == pytest.approx(10 * math.log10(4), abs=0.01)

    # Twice the source resistance halves F
    values = figures(post("noise", "--rs", "100", folder=folder))
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_noise_missing_file(tmp_path):
    result = post("noise", folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == "" and "noise.raw" in result.stderr


def test_twotone_figure(spice):
    folder = spice("cubic_twotone.sp", a3=-80, vemf=0.1)
    result = post("twotone", "--f1", "5.1e9", "--f2", "5e9", "--vemf", "0.1", folder=folder)
    assert result.returncode == 0
    hand = 10 * math.log10(abs(4 - 2.25 * 80 * 0.05 ** 2) / (1.5 * 80 * 50) / 1e-3)
    assert figures(result)["iip3_dbm"] == pytest.approx(hand, abs=0.2)


def test_twotone_figure_named(spice):
    folder = spice("cubic_twotone.sp", a3=-80, vemf=0.1)
    result = post("twotone", "--f1", "5.1e9", "--f2", "5e9", "--vemf", "0.1", "--name", "iip3_low_dbm",
                  folder=folder)
    assert result.returncode == 0
    assert list(figures(result)) == ["iip3_low_dbm"]
