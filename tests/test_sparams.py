"""S-parameter figure tests"""

import math

import numpy as np
import pytest
import skrf

from bablna import sparams


def network(frequencies, s11, s21, s12=0.1, s22=0.2):
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)


def test_through(spice):
    nw = sparams.read_network(spice("through.sp") / "sparams.raw")
    s21 = sparams.s21_min_db(nw)
    s11 = sparams.s11_max_db(nw)
    print(f"  through: S21 min {s21:.5f} dB, S11 max {s11:.1f} dB")
    assert abs(s21) < 0.01
    assert s11 < -40


def test_attenuator(spice):
    nw = sparams.read_network(spice("attenuator_sp.sp") / "sparams.raw")
    s21 = sparams.s21_min_db(nw)
    k = sparams.k_min(nw)
    print(f"  attenuator: S21 min {s21:.4f} dB, K min {k:.4f}, S11 max {sparams.s11_max_db(nw):.1f} dB")

    # voltage ratio 1/2 both ways, matched: K = (1 + 1/16) / (2/4)
    assert s21 == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert k == pytest.approx(2.125, abs=0.01)
    assert np.allclose(nw.s[:, 0, 1], 0.5) and np.allclose(nw.s[:, 1, 0], 0.5)

    # the datasheet's out-of-band points, both on the 100 MHz grid
    for at in (1e9, 2.4e9):
        assert sparams.s21_at_db(nw, at) == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_active_two_port(spice):
    nw = sparams.read_network(spice("active_sp.sp") / "sparams.raw")

    # deck sets S11 = S22 = 0.5, S12 = 0.2, S21 = 2, so delta = 0.25 - 0.4 = -0.15
    # K = (1 - 0.25 - 0.25 + 0.0225) / (2 * 0.4), mu = 0.75 / (|0.5 - 0.075| + 0.4)
    k_hand = 0.5225 / 0.8
    mu_hand = 0.75 / 0.975
    k = sparams.k_min(nw)
    mu = sparams.mu_min(nw)
    s21 = sparams.s21_min_db(nw)
    print(f"  active: K {k:.6f} (hand {k_hand:.6f}), mu {mu:.6f} (hand {mu_hand:.6f}), "
          f"S21 {s21:.4f} dB")
    assert k == pytest.approx(k_hand, rel=0.01)
    assert mu == pytest.approx(mu_hand, rel=0.01)
    assert mu < 1

    # S21 and S12 differ here, so a transposed matrix would fail
    assert s21 == pytest.approx(20 * math.log10(2), abs=0.01)
    assert np.allclose(nw.s[:, 0, 1], 0.2)


def test_coil_q(spice):
    nw = sparams.read_network(spice("coil_sp.sp") / "sparams.raw")

    # Take the series impedance from Y12 of the two-port
    impedance = -1 / nw.y[:, 0, 1]
    quality = impedance.imag / impedance.real
    inductance = impedance.imag / (2 * np.pi * nw.f)
    values = {}
    for frequency in (3e9, 5.5e9, 10e9, 30e9):
        index = int(np.argmin(np.abs(nw.f - frequency)))
        assert nw.f[index] == pytest.approx(frequency)
        values[frequency] = quality[index]
        print(f"  coil at {frequency / 1e9:g} GHz: Q {quality[index]:.3f}, "
              f"L {inductance[index] * 1e9:.4f} nH")

    for frequency in (3e9, 5.5e9, 10e9):
        assert values[frequency] == pytest.approx(5.0, rel=0.10)
    assert values[30e9] >= values[10e9]


SIGNAL = [3e9, 6e9, 10e9]
STABILITY = [0.1e9, 6e9, 30e9]


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_picks(order):
    flip = (lambda values: values) if order == "worst first" else (lambda values: values[::-1])

    # S11 -3, -10, -20 dB and S21 5, 12, 15 dB across the band
    nw = network(SIGNAL, s11=flip(10 ** (np.array([-3, -10, -20]) / 20)),
                 s21=flip(10 ** (np.array([5, 12, 15]) / 20)))
    s11 = sparams.s11_max_db(nw)
    s21 = sparams.s21_min_db(nw)
    print(f"  {order}: S11 max {s11:.3f} dB, S21 min {s21:.3f} dB")
    assert s11 == pytest.approx(-3)
    assert s21 == pytest.approx(5)

    # The least stable point has the highest S21
    nw = network(STABILITY, s11=0.3, s21=flip([8.0, 2.0, 1.0]), s12=0.1, s22=0.3)
    k_all = nw.stability
    mu_all = sparams.mu(nw)
    k = sparams.k_min(nw)
    mu = sparams.mu_min(nw)
    print(f"  {order}: K {np.round(k_all, 4)} -> {k:.4f}, mu {np.round(mu_all, 4)} -> {mu:.4f}")
    assert k == pytest.approx(k_all.min()) and k == pytest.approx(k_all[0 if order == "worst first" else -1])
    assert mu == pytest.approx(mu_all.min()) and mu == pytest.approx(mu_all[0 if order == "worst first" else -1])
    assert len(set(np.round(k_all, 6))) == 3 and len(set(np.round(mu_all, 6))) == 3


def test_mu_formula():
    # S11 = 0.5j, S22 = 0.3, S12 = 0.1, S21 = 2: delta = 0.15j - 0.2
    nw = network([1e9], s11=0.5j, s21=2.0, s12=0.1, s22=0.3)
    delta = 0.15j - 0.2
    hand = (1 - 0.25) / (abs(0.3 - delta * (-0.5j)) + 0.2)
    print(f"  mu {sparams.mu(nw)[0]:.6f}, hand {hand:.6f}")
    assert sparams.mu(nw)[0] == pytest.approx(hand, rel=1e-9)


def test_bands_outside_the_sweep():
    nw = network(SIGNAL, s11=0.1, s21=2.0)
    with pytest.raises(ValueError, match="no frequency point"):
        sparams.s11_max_db(nw, band=(4e9, 5e9))
    with pytest.raises(ValueError, match="does not cover"):
        sparams.k_min(nw)
    with pytest.raises(ValueError, match="does not cover"):
        sparams.s21_min_db(nw, band=(3e9, 12e9))
    print("  empty band and a band past the sweep both raise")


@pytest.mark.parametrize("figure", ["s11_max_db", "s21_min_db", "k_min", "mu_min"])
def test_nan_in_band(figure):
    nw = network(STABILITY, s11=[0.1, np.nan, 0.1], s21=[2.0, np.nan, 2.0])
    with pytest.raises(ValueError, match="NaN"):
        getattr(sparams, figure)(nw, band=(0.1e9, 30e9))
    print(f"  {figure}: NaN inside the band raises")


def shunt_c_db(frequency, capacitance=3.1831e-12):
    # S21 = 2 / (2 + jwCZ0) between matched ports
    x = 2 * np.pi * frequency * capacitance * 50
    return 10 * math.log10(4 / (4 + x ** 2))


def test_s21_at_on_and_between_points(spice):
    folder = spice("shunt_c_sp.sp")
    nw = sparams.read_network(folder / "coarse.raw")
    at_1ghz = sparams.s21_at_db(nw, 1e9)
    at_2g4 = sparams.s21_at_db(nw, 2.4e9)

    # 1 GHz is a point of the 0.5 GHz grid, 2.4 GHz lies between 2 and 2.5 GHz
    between = shunt_c_db(2e9) + 0.8 * (shunt_c_db(2.5e9) - shunt_c_db(2e9))
    print(f"  shunt C: {at_1ghz:.4f} dB at 1 GHz (hand {shunt_c_db(1e9):.4f}), "
          f"{at_2g4:.4f} dB at 2.4 GHz (interpolated by hand {between:.4f}, exact {shunt_c_db(2.4e9):.4f})")
    assert at_1ghz == pytest.approx(shunt_c_db(1e9), abs=0.005)
    assert at_2g4 == pytest.approx(between, abs=0.005)
    assert at_2g4 == pytest.approx(shunt_c_db(2.4e9), abs=0.05)


def test_s21_at_reads_the_forward_gain():
    # S21 falls 10 dB a GHz and S12 stays at +20 dB, so a swapped port or a lost square shows
    frequencies = [0.5e9, 1e9, 2e9, 3e9]
    nw = network(frequencies, s11=0.1, s21=10 ** (np.array([-2, -7, -17, -27]) / 20), s12=10.0)
    at_1ghz = sparams.s21_at_db(nw, 1e9)
    at_2g4 = sparams.s21_at_db(nw, 2.4e9)
    print(f"  S21 {at_1ghz:.3f} dB at 1 GHz, {at_2g4:.3f} dB at 2.4 GHz")
    assert at_1ghz == pytest.approx(-7, abs=1e-9)
    assert at_2g4 == pytest.approx(-21, abs=1e-9)


@pytest.mark.parametrize("at", [1e9, 2.4e9, 11e9])
def test_s21_at_outside_the_sweep(spice, at):
    nw = sparams.read_network(spice("shunt_c_sp.sp") / "high.raw")
    with pytest.raises(ValueError, match="outside the sweep"):
        sparams.s21_at_db(nw, at)
    print(f"  {at:g} Hz against a 3 to 10 GHz sweep raises")


def test_s21_at_zero_gain():
    nw = network([0.5e9, 1e9, 3e9], s11=0.1, s21=[0.5, 0.0, 0.5])
    with pytest.raises(ValueError, match="at 1e\\+09 Hz is -inf"):
        sparams.s21_at_db(nw, 1e9)
