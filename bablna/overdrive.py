# Gain compression and collector-emitter headroom from a level sweep

import os
import sys
from pathlib import Path

import numpy as np

from bablna import function, rawfile

TONES = {"3g": 3e9, "6g": 6e9, "10g": 10e9}
SMALL_DBM = -40
LEVELS_DBM = (-30.5, -27.5, -24.5, -21.5, -18.5)
RATED_DBM = -24.5
WINDOW_S = 2e-9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0


def emf_amplitude(pin_dbm, source_ohm=SOURCE_OHM):
    """EMF amplitude whose available power into a matched load is pin_dbm."""
    return float(np.sqrt(8 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10)))


def tone_gain_db(time, voltage, frequency, pin_dbm):
    amplitude = function.tone_amplitudes(time, voltage, (frequency,), WINDOW_S)[0]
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


def read_run(folder, tone, level):
    path = Path(folder) / f"overdrive_{tone}_{level}.raw"
    plot = rawfile.read_raw(path).plot_with("vout")
    return plot["time"], plot["vout"], function.vce_vectors(plot)


def sweep(folder, tone):
    """Compression and highest Vce at each sweep level of one tone."""
    frequency = TONES[tone]
    time, voltage, _ = read_run(folder, tone, SMALL_DBM)
    small = tone_gain_db(time, voltage, frequency, SMALL_DBM)
    compression, peaks = [], []
    for level in LEVELS_DBM:
        time, voltage, vectors = read_run(folder, tone, level)
        compression.append(small - tone_gain_db(time, voltage, frequency, level))
        peaks.append(function.highest_vce(vectors))
    return small, compression, peaks


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    points, rated_vce = {}, []
    try:
        for tone in TONES:
            small, compression, peaks = sweep(folder, tone)
            vce = [peak for _, peak in peaks]
            points[tone] = compression_point(LEVELS_DBM, compression, vce)
            rated_vce += [peak for level, (_, peak) in zip(LEVELS_DBM, peaks) if level <= RATED_DBM]
            print(f"{tone}: small-signal gain {small:.2f} dB")
            for level, drop, (device, peak) in zip(LEVELS_DBM, compression, peaks):
                print(f"  {level} dBm: compression {drop:.2f} dB, highest Vce {peak:.3f} V in {device}")
            print(f"  1 dB compression at {points[tone][0]:.2f} dBm, highest Vce up to it {points[tone][1]:.3f} V")
    except (OSError, ValueError) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1

    figures = {f"p1db_{tone}_dbm": point[0] for tone, point in points.items()}
    figures["p1db_min_dbm"] = min(point[0] for point in points.values())
    figures["vce_p1db_v"] = max(point[1] for point in points.values())
    figures["vce_max_v"] = max(rated_vce)
    if not all(np.isfinite(value) for value in figures.values()):
        print("overdrive: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
