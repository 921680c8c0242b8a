"""Two-tone IIP3 tests"""

import math

import numpy as np
import pytest

from bablna import twotone
from bablna.rawfile import read_raw

A1 = 4.0
A3 = 80.0
RS = 50.0
TONES = (5e9, 5.1e9)


def hand_iip3_dbm(a1, a3, vemf, rs=RS):
    # Each tone reaches x at vemf/2. The fundamental is a1*A + 9/4*a3*A^3 and
    # each IM3 product 3/4*a3*A^3, so IIP3 = |a1 + 9/4*a3*A^2| / (3/2*|a3|*rs)
    amplitude = vemf / 2
    watts = abs(a1 + 2.25 * a3 * amplitude ** 2) / (1.5 * abs(a3) * rs)
    return 10 * math.log10(watts / 1e-3)


def run_cubic(spice, a3, vemf):
    raw = read_raw(spice("cubic_twotone.sp", a1=A1, a3=a3, vemf=vemf) / "twotone.raw")
    return raw["time"], raw["v(out)"]


@pytest.mark.parametrize("a3, vemf", [(A3, 0.1), (-A3, 0.1), (-A3, 0.2)])
def test_cubic_both_orders(spice, a3, vemf):
    time, out = run_cubic(spice, a3, vemf)
    hand = hand_iip3_dbm(A1, a3, vemf)
    forward = twotone.measure(time, out, TONES[0], TONES[1], vemf, RS)
    reverse = twotone.measure(time, out, TONES[1], TONES[0], vemf, RS)
    print(f"  a3 {a3:+g}, EMF {vemf} V: IIP3 {forward.iip3_dbm:.4f} dBm, reversed tones "
          f"{reverse.iip3_dbm:.4f} dBm, hand {hand:.4f} dBm (Pavail {forward.pavail_dbm:.2f} dBm)")
    assert forward.iip3_dbm == pytest.approx(hand, abs=0.2)
    assert reverse.iip3_dbm == pytest.approx(hand, abs=0.2)
    assert reverse.iip3_dbm == pytest.approx(forward.iip3_dbm, abs=1e-9)


def test_hand_values_tell_cases_apart():
    # Each case must sit more than twice the 0.2 dB tolerance from the others
    values = {
        "a3 +80, 0.1 V": hand_iip3_dbm(A1, A3, 0.1),
        "a3 -80, 0.1 V": hand_iip3_dbm(A1, -A3, 0.1),
        "a3 -80, 0.2 V": hand_iip3_dbm(A1, -A3, 0.2),
    }
    print("  hand IIP3: " + ", ".join(f"{k} {v:.3f} dBm" for k, v in values.items()))
    numbers = sorted(values.values())
    assert min(np.diff(numbers)) > 0.4

    # Tone level stays well below the intercept, 14 dB or more
    pavail = twotone.available_power_dbm(0.1, RS)
    assert hand_iip3_dbm(A1, A3, 0.1) - pavail > 14


def test_wrong_emf_is_caught(spice):
    # Run at 0.2 V but tell the code 0.1 V: Pavail is 6 dB low, so IIP3 is too
    time, out = run_cubic(spice, -A3, 0.2)
    hand = hand_iip3_dbm(A1, -A3, 0.2)
    told = twotone.iip3_dbm(time, out, *TONES, vemf=0.1, rs=RS)
    print(f"  told half the EMF: IIP3 {told:.3f} dBm against hand {hand:.3f} dBm")
    assert told - hand == pytest.approx(-20 * math.log10(2), abs=0.2)


def synthetic(fundamentals, products, duration=20e-9, points=40001):
    time = np.linspace(0, duration, points)
    low, high = TONES
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    wave = sum(a * np.cos(2 * np.pi * f * time + 0.1 * k)
               for k, (a, f) in enumerate(zip(fundamentals + products, frequencies)))
    return time, wave


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_product_and_tone(order):
    fundamentals = (0.8, 1.0)
    products = (0.03, 0.01)
    if order == "worst last":
        fundamentals, products = fundamentals[::-1], products[::-1]
    time, wave = synthetic(fundamentals, products)

    # Worst pairs the weaker tone with the stronger product
    pavail = twotone.available_power_dbm(0.1, RS)
    expected = pavail + (20 * math.log10(0.8) - 20 * math.log10(0.03)) / 2
    for tones in (TONES, TONES[::-1]):
        result = twotone.measure(time, wave, *tones, vemf=0.1, rs=RS)
        print(f"  {order}, tones {tones[0] / 1e9:g}/{tones[1] / 1e9:g} GHz: "
              f"fundamentals {np.round(result.fundamental_db, 3)} dB, "
              f"IM3 {np.round(result.im3_db, 3)} dB -> IIP3 {result.iip3_dbm:.4f} dBm "
              f"(expected {expected:.4f})")
        assert result.iip3_dbm == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_iip3_from_levels(order):
    fundamentals = [-10.0, -12.0]
    products = [-50.0, -44.0]
    if order == "worst last":
        fundamentals, products = fundamentals[::-1], products[::-1]
    value = twotone.iip3_from_levels(-20.0, fundamentals, products)
    print(f"  {order}: fundamentals {fundamentals}, IM3 {products} -> {value}")
    assert value == pytest.approx(-20 + (-12 + 44) / 2)


def test_window_and_resampling():
    # Uneven time steps and a start-up that must be skipped
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, 25e-9], rng.uniform(0, 25e-9, 30000))))
    low, high = TONES
    wave = np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time) \
        + 0.01 * np.cos(2 * np.pi * (2 * low - high) * time) \
        + 0.01 * np.cos(2 * np.pi * (2 * high - low) * time)
    wave[time < 3e-9] += 0.5
    result = twotone.measure(time, wave, low, high, vemf=0.1, rs=RS, skip=3e-9)
    expected = twotone.available_power_dbm(0.1, RS) + 20
    print(f"  window {result.window_s * 1e9:g} ns, IIP3 {result.iip3_dbm:.5f} dBm, "
          f"expected {expected:.5f}")
    assert result.window_s == pytest.approx(20e-9)
    assert result.iip3_dbm == pytest.approx(expected, abs=1e-3)


def test_bad_inputs():
    time, wave = synthetic((1.0, 1.0), (0.01, 0.01))
    cases = {
        "equal tones": dict(f1=5e9, f2=5e9),
        "no lower product": dict(f1=1e9, f2=3e9),
        "window too short": dict(f1=5e9, f2=5.0000001e9),
    }
    for name, tones in cases.items():
        with pytest.raises(ValueError) as caught:
            twotone.measure(time, wave, tones["f1"], tones["f2"], vemf=0.1, rs=RS)
        print(f"  {name}: raised '{caught.value}'")
    with pytest.raises(ValueError, match="zero"):
        twotone.measure(time, np.cos(2 * np.pi * 5e9 * time) * 0, *TONES, vemf=0.1, rs=RS)
