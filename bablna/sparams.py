"""Two-port S-parameter figures"""

import numpy as np
import skrf

from .rawfile import RawFile, RawFileError, read_raw

SIGNAL_BAND = (3e9, 10e9)
STABILITY_BAND = (0.1e9, 30e9)

# Relative slack on the band edges, since swept frequencies carry rounding
EDGE_TOLERANCE = 1e-6


def read_network(source, z0=50.0):
    raw = source if isinstance(source, RawFile) else read_raw(source)
    plot = raw.plot_with("s_2_1")
    frequency = plot.vector("frequency").real

    # Place s_i_j at row i, column j (ngspice's s_2_1 is the forward gain)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = plot.vector(f"s_{row + 1}_{column + 1}")

    if len(frequency) == 0:
        raise RawFileError(f"{raw.path}: S-parameter plot has no points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise RawFileError(f"{raw.path}: frequencies are not increasing")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)


def band_mask(frequency, band):
    low, high = band
    if not low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")

    # Refuse a sweep that stops short of the band, since the figure would cover less than it says
    if frequency.size == 0 or frequency.min() > low * (1 + EDGE_TOLERANCE) \
            or frequency.max() < high * (1 - EDGE_TOLERANCE):
        span = f"{frequency.min():g} to {frequency.max():g} Hz" if frequency.size else "no points"
        raise ValueError(f"sweep ({span}) does not cover the band {low:g} to {high:g} Hz")

    mask = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if not mask.any():
        raise ValueError(f"no frequency point in the band {low:g} to {high:g} Hz")
    return mask


def in_band(network, values, band):
    selected = np.asarray(values)[band_mask(network.f, band)]
    if np.any(np.isnan(selected)):
        raise ValueError(f"NaN values in the band {band[0]:g} to {band[1]:g} Hz")
    return selected


def mu(network):
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def db(values):
    # skrf's s_db turns NaN into -100 dB, which would pass as a good match
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def s11_max_db(network, band=SIGNAL_BAND):
    return float(np.max(in_band(network, db(network.s[:, 0, 0]), band)))


def s21_min_db(network, band=SIGNAL_BAND):
    return float(np.min(in_band(network, db(network.s[:, 1, 0]), band)))


def s21_at_db(network, at):
    frequency = network.f

    # Refuse a frequency that the sweep does not reach, since np.interp would hold the end value
    if frequency.size == 0 or at < frequency[0] * (1 - EDGE_TOLERANCE) or at > frequency[-1] * (1 + EDGE_TOLERANCE):
        span = f"{frequency[0]:g} to {frequency[-1]:g} Hz" if frequency.size else "no points"
        raise ValueError(f"{at:g} Hz is outside the sweep ({span})")

    # Interpolate in dB between the neighbouring points
    value = float(np.interp(at, frequency, db(network.s[:, 1, 0])))
    if not np.isfinite(value):
        raise ValueError(f"S21 at {at:g} Hz is {value}")
    return value


def k_min(network, band=STABILITY_BAND):
    return float(np.min(in_band(network, network.stability, band)))


def mu_min(network, band=STABILITY_BAND):
    return float(np.min(in_band(network, mu(network), band)))
