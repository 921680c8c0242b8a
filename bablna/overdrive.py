# Gain compression and collector-emitter headroom from a level sweep

import os
import re
import sys
from pathlib import Path

import numpy as np

from bablna import function, rawfile

SMALL_DBM = -40
LEVELS_DBM = (-30.5, -28.5, -26.5, -24.5, -22.5, -20.5, -18.5)
RATED_DBM = -24.5
VCE_LIMIT_V = 1.5
WINDOW_S = 2e-9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
# A tone compressed by 5 dB still holds about 45 % of the output power, and a
# tone that the run did not carry holds none
TONE_SHARE = 0.1
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0}


def tone_frequency(text):
    """Frequency in Hz from a SPICE number such as 3g, 10G or 6e9."""
    match = re.fullmatch(r"\s*([0-9.]+(?:e[+-]?[0-9]+)?)(t|g|meg|k|)(?:hz)?\s*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a tone frequency")
    frequency = float(match.group(1)) * SCALES[match.group(2)]
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"{text!r} is not a tone frequency")
    return frequency


def emf_amplitude(pin_dbm, source_ohm=SOURCE_OHM):
    """EMF amplitude whose available power into a matched load is pin_dbm."""
    return float(np.sqrt(8 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10)))


def tone_gain_db(time, voltage, frequency, pin_dbm):
    """Gain of the tone over the last window, refused where the tone is not most of the output."""
    amplitude = function.tone_amplitudes(time, voltage, (frequency,), WINDOW_S)[0]
    time = np.asarray(time, dtype=float)
    window = np.asarray(voltage, dtype=float)[time >= time[-1] - WINDOW_S]
    if amplitude**2 / 2 < TONE_SHARE * np.var(window):
        raise ValueError(f"the output holds no {frequency / 1e9:g} GHz tone at {pin_dbm:g} dBm")
    return float(function.transducer_gain_db(amplitude, emf_amplitude(pin_dbm), SOURCE_OHM, LOAD_OHM))


def compression_point(levels, compression, vce):
    """Input level where the compression first reaches 1 dB, and the highest Vce up to it.

    Both are interpolated linearly between the two sweep levels around the crossing.
    """
    levels = np.asarray(levels, dtype=float)
    compression = np.asarray(compression, dtype=float)
    vce = np.asarray(vce, dtype=float)
    if not (levels.size == compression.size == vce.size) or levels.size < 2:
        raise ValueError("levels, compression and Vce must be equal vectors of two or more")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    above = np.nonzero(compression >= 1.0)[0]
    if above.size == 0:
        raise ValueError(f"the gain never drops by 1 dB up to {levels[-1]:g} dBm")
    k = above[0]
    if k == 0:
        raise ValueError(f"the gain is already 1 dB down at {levels[0]:g} dBm")
    share = (1.0 - compression[k - 1]) / (compression[k] - compression[k - 1])
    p1db = levels[k - 1] + share * (levels[k] - levels[k - 1])
    vce_at = vce[k - 1] + share * (vce[k] - vce[k - 1])
    return float(p1db), float(max(np.max(vce[:k]), vce_at))


def first_crossing(levels, values, limit):
    """Level where values first reach limit, interpolated, or None if they never do."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    above = np.nonzero(values >= limit)[0]
    if above.size == 0:
        return None
    k = above[0]
    if k == 0:
        return float(levels[0])
    share = (limit - values[k - 1]) / (values[k] - values[k - 1])
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def highest_up_to(levels, values, level):
    """Largest of values at the sweep levels up to and including level."""
    kept = [value for at, value in zip(levels, values, strict=True) if at <= level]
    if not kept:
        raise ValueError(f"no sweep level at or below {level:g} dBm")
    return float(max(kept))


def read_run(folder, level):
    path = Path(folder) / f"overdrive_{level}.raw"
    plot = rawfile.read_raw(path).plot_with("vout")
    return plot["time"], plot["vout"], function.vce_vectors(plot)


def sweep(folder, frequency):
    """Small-signal gain, then the compression and highest Vce at each sweep level."""
    time, voltage, _ = read_run(folder, SMALL_DBM)
    small = tone_gain_db(time, voltage, frequency, SMALL_DBM)
    compression, peaks = [], []
    for level in LEVELS_DBM:
        time, voltage, vectors = read_run(folder, level)
        compression.append(small - tone_gain_db(time, voltage, frequency, level))
        peaks.append(function.highest_vce(vectors))
    return small, compression, peaks


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    tone = os.environ.get("SIGNOFF_FTONE")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if not tone:
        print("SIGNOFF_FTONE is not set, so the run has no tone (give the row at = {ftone = ...})",
              file=sys.stderr)
        return 2

    try:
        frequency = tone_frequency(tone)
        small, compression, peaks = sweep(folder, frequency)
        vce = [peak for _, peak in peaks]
        p1db, vce_p1db = compression_point(LEVELS_DBM, compression, vce)
    except (OSError, ValueError) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1

    # Print the sweep
    print(f"{frequency / 1e9:g} GHz: small-signal gain {small:.2f} dB")
    for level, drop, (device, peak) in zip(LEVELS_DBM, compression, peaks):
        print(f"  {level} dBm: compression {drop:.2f} dB, highest Vce {peak:.3f} V in {device}")
    print(f"  1 dB compression at {p1db:.2f} dBm, highest Vce up to it {vce_p1db:.3f} V")
    limit_level = first_crossing(LEVELS_DBM, vce, VCE_LIMIT_V)
    if limit_level is None:
        print(f"  highest Vce stays under {VCE_LIMIT_V} V up to {LEVELS_DBM[-1]} dBm")
    else:
        print(f"  highest Vce reaches {VCE_LIMIT_V} V at {limit_level:.2f} dBm")

    figures = {
        "p1db_dbm": p1db,
        "vce_p1db_v": vce_p1db,
        "vce_max_v": highest_up_to(LEVELS_DBM, vce, RATED_DBM),
    }
    if not all(np.isfinite(value) for value in figures.values()):
        print("overdrive: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
