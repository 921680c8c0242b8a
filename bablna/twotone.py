"""IIP3 from a two-tone transient"""

from dataclasses import dataclass
from fractions import Fraction
from math import ceil, floor, gcd

import numpy as np
from scipy.interpolate import CubicSpline

# Resampled points per period of the higher tone, enough to keep its third harmonic below Nyquist
SAMPLES_PER_PERIOD = 16


@dataclass
class TwoTone:
    iip3_dbm: float
    pavail_dbm: float
    tones_hz: tuple
    products_hz: tuple
    fundamental_db: tuple
    im3_db: tuple
    window_s: float


def common_period(f1, f2):
    first = Fraction(repr(float(f1)))
    second = Fraction(repr(float(f2)))
    numerator = gcd(first.numerator * second.denominator, second.numerator * first.denominator)
    return float(Fraction(first.denominator * second.denominator, numerator))


def available_power_dbm(vemf, rs):
    return 10 * np.log10(vemf ** 2 / (8 * rs) / 1e-3)


def iip3_from_levels(pavail_dbm, fundamental_db, im3_db):
    return float(pavail_dbm + (min(fundamental_db) - max(im3_db)) / 2)


def spectrum_lines(time, voltage, frequencies, period, skip=0.0):
    time = np.asarray(time, dtype=float).real
    voltage = np.asarray(voltage).real
    if time.shape != voltage.shape or time.size < 4:
        raise ValueError("time and voltage must be vectors of one length, at least 4 points")
    if not np.all(np.isfinite(voltage)):
        raise ValueError("voltage holds non-finite values")

    # Take the last whole number of common periods after the skipped start
    usable = time[-1] - (time[0] + skip)
    count = floor(usable / period * (1 + 1e-9))
    if count < 1:
        raise ValueError(f"record of {usable:g} s holds no whole common period of {period:g} s")
    window = count * period
    begin = time[-1] - window

    # Drop repeated time points before fitting the spline
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, voltage = time[keep], voltage[keep]
    first = max(np.searchsorted(time, begin) - 2, 0)
    spline = CubicSpline(time[first:], voltage[first:])

    # Resample onto a uniform grid and transform without a window
    native = np.count_nonzero(time >= begin)
    samples = max(native, ceil(window * SAMPLES_PER_PERIOD * max(frequencies)))
    grid = begin + window * np.arange(samples) / samples
    spectrum = np.fft.rfft(spline(grid)) / samples

    amplitudes = []
    for frequency in frequencies:
        position = frequency * window
        index = round(position)
        if abs(position - index) > 1e-6 or not 0 < index < len(spectrum):
            raise ValueError(f"{frequency:g} Hz does not fall on a bin of the {window:g} s window")
        amplitudes.append(2 * abs(spectrum[index]))
    return amplitudes, window


def measure(time, voltage, f1, f2, vemf, rs=50.0, skip=0.0):
    low, high = sorted((float(f1), float(f2)))
    if low <= 0 or low == high:
        raise ValueError(f"tones {f1:g} and {f2:g} Hz must be positive and distinct")
    if 2 * low - high <= 0:
        raise ValueError(f"lower IM3 product 2*{low:g}-{high:g} Hz is not positive")
    if vemf <= 0 or rs <= 0:
        raise ValueError("EMF amplitude and source resistance must be positive")

    products = (2 * low - high, 2 * high - low)
    period = common_period(low, high)
    amplitudes, window = spectrum_lines(time, voltage, (low, high) + products, period, skip)
    if min(amplitudes) <= 0:
        raise ValueError("a tone or IM3 product is exactly zero")

    levels = [float(20 * np.log10(amplitude)) for amplitude in amplitudes]
    pavail = available_power_dbm(vemf, rs)
    return TwoTone(
        iip3_dbm=iip3_from_levels(pavail, levels[:2], levels[2:]),
        pavail_dbm=float(pavail),
        tones_hz=(low, high),
        products_hz=products,
        fundamental_db=tuple(levels[:2]),
        im3_db=tuple(levels[2:]),
        window_s=window,
    )


def iip3_dbm(time, voltage, f1, f2, vemf, rs=50.0, skip=0.0):
    return measure(time, voltage, f1, f2, vemf, rs, skip).iip3_dbm
