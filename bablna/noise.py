"""Noise figure from ngspice noise analysis"""

import numpy as np
from scipy.constants import Boltzmann

from .rawfile import RawFile, RawFileError, read_raw
from .sparams import SIGNAL_BAND, band_mask

T0 = 290.0


def noise_figure(source, rs=50.0):
    raw = source if isinstance(source, RawFile) else read_raw(source)
    plot = raw.plot_with("inoise_spectrum")
    frequency = plot.vector("frequency").real
    inoise = plot.vector("inoise_spectrum").real

    # Square the density unless the deck set sqrnoise
    kind = plot.kind("inoise_spectrum")
    if kind == "voltage-density":
        density = inoise ** 2
    elif kind == "voltage^2-density":
        density = inoise
    else:
        raise RawFileError(f"{raw.path}: inoise_spectrum is '{kind}', not a voltage density")

    if len(frequency) == 0:
        raise RawFileError(f"{raw.path}: noise plot has no points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise RawFileError(f"{raw.path}: frequencies are not increasing")
    if rs <= 0:
        raise ValueError(f"source resistance {rs} ohm must be positive")

    factor = density / (4 * Boltzmann * T0 * rs)
    return frequency, 10 * np.log10(factor)


def nf_max_db(frequency, nf_db, band=SIGNAL_BAND):
    selected = np.asarray(nf_db)[band_mask(np.asarray(frequency), band)]
    if np.any(np.isnan(selected)):
        raise ValueError(f"NaN noise figure in the band {band[0]:g} to {band[1]:g} Hz")
    return float(np.max(selected))


def nf_at_db(frequency, nf_db, at):
    frequency = np.asarray(frequency)
    if frequency.size == 0 or not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz is outside the noise data")
    value = float(np.interp(at, frequency, nf_db))
    if np.isnan(value):
        raise ValueError(f"NaN noise figure at {at:g} Hz")
    return value
