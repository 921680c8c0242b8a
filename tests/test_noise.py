"""Noise figure tests"""

import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from bablna import noise
from bablna.rawfile import RawFileError


def write_noise_raw(path, frequency, inoise, kind):
    lines = [
        "Title: synthetic noise",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        "No. Variables: 2",
        f"No. Points: {len(frequency)}",
        "Variables:",
        "\t0\tfrequency\tfrequency",
        f"\t1\tinoise_spectrum\t{kind}",
        "Values:",
    ]
    for index, (f, value) in enumerate(zip(frequency, inoise)):
        lines += [f" {index}\t{f:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_attenuator_noise(spice):
    frequency, nf = noise.noise_figure(spice("attenuator_noise.sp") / "noise.raw", rs=50)
    nf_max = noise.nf_max_db(frequency, nf)
    nf_6 = noise.nf_at_db(frequency, nf, 6e9)
    print(f"  attenuator at 290 K: NF max {nf_max:.4f} dB, NF at 6 GHz {nf_6:.4f} dB")

    # Matched loss of 4 in power at 290 K gives F = 4
    assert nf_max == pytest.approx(10 * math.log10(4), abs=0.1)
    assert nf_6 == pytest.approx(10 * math.log10(4), abs=0.1)


@pytest.mark.parametrize("circuit_temp", [-40, 27, 85])
def test_source_resistor_at_290k(spice, circuit_temp):
    frequency, nf = noise.noise_figure(
        spice("source_noise.sp", circuit_temp=circuit_temp) / "noise.raw", rs=50)
    nf_max = noise.nf_max_db(frequency, nf)
    print(f"  source alone at {circuit_temp} C: NF max {nf_max:.5f} dB")
    assert abs(nf_max) < 0.01


def test_squared_density(tmp_path):
    frequency = np.linspace(3e9, 10e9, 8)
    factor = np.linspace(2, 3, 8)
    density = factor * 4 * Boltzmann * 290 * 50
    root = write_noise_raw(tmp_path / "root.raw", frequency, np.sqrt(density), "voltage-density")
    square = write_noise_raw(tmp_path / "square.raw", frequency, density, "voltage^2-density")
    for path in (root, square):
        _, nf = noise.noise_figure(path)
        print(f"  {path.name}: NF {nf[0]:.4f} to {nf[-1]:.4f} dB")
        assert np.allclose(nf, 10 * np.log10(factor), atol=1e-9)


def test_unknown_density_kind(tmp_path):
    path = write_noise_raw(tmp_path / "current.raw", [3e9, 10e9], [1e-12, 1e-12], "current-density")
    with pytest.raises(RawFileError, match="current-density"):
        noise.noise_figure(path)
    print("  a current density raises")


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_nf_max_picks_worst(order):
    frequency = np.array([3e9, 4e9, 6e9, 10e9])
    nf = np.array([5.2, 3.1, 2.5, 2.9])
    if order == "worst last":
        nf = nf[::-1]
    worst = noise.nf_max_db(frequency, nf)
    print(f"  {order}: NF {nf} -> max {worst}")
    assert worst == 5.2


def test_nf_at_interpolates():
    frequency = np.array([3e9, 5e9, 7e9, 10e9])
    nf = np.array([3.0, 4.0, 6.0, 5.0])
    value = noise.nf_at_db(frequency, nf, 6e9)
    print(f"  NF at 6 GHz between 4 and 6 dB: {value}")
    assert value == pytest.approx(5.0)
    for outside in (2.9e9, 10.1e9):
        with pytest.raises(ValueError, match="outside"):
            noise.nf_at_db(frequency, nf, outside)


def test_band_past_data():
    with pytest.raises(ValueError, match="does not cover"):
        noise.nf_max_db(np.array([4e9, 10e9]), np.array([3.0, 4.0]))
    with pytest.raises(ValueError, match="NaN"):
        noise.nf_max_db(np.array([3e9, 6e9, 10e9]), np.array([3.0, np.nan, 4.0]))
    print("  a band past the data and a NaN both raise")
