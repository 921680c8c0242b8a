# Gain compression and collector-emitter headroom at the rated maximum input

import os
import sys
from pathlib import Path

import numpy as np

from bablna import function, rawfile

TONES = {"3g": 3e9, "6g": 6e9, "10g": 10e9}
SMALL_DBM = -40
RATED_DBM = -24
WINDOW_S = 2e-9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0


def emf_amplitude(pin_dbm, source_ohm=SOURCE_OHM):
    """EMF amplitude whose available power into a matched load is pin_dbm."""
    return float(np.sqrt(8 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10)))


def tone_gain_db(time, voltage, frequency, pin_dbm):
    amplitude = function.tone_amplitudes(time, voltage, (frequency,), WINDOW_S)[0]
    return float(function.transducer_gain_db(amplitude, emf_amplitude(pin_dbm), SOURCE_OHM, LOAD_OHM))


def largest_compression(small, rated):
    """Largest drop from the small-signal gain over the tones, with its tone."""
    if not small or set(small) != set(rated):
        raise ValueError("small-signal and rated runs must cover the same tones")
    drops = {tone: small[tone] - rated[tone] for tone in small}
    tone = max(drops, key=drops.get)
    return tone, drops[tone]


def read_run(folder, tone, level):
    path = Path(folder) / f"overdrive_{tone}_{level}.raw"
    plot = rawfile.read_raw(path).plot_with("v(rf_out)")
    vectors = {name: plot[name] for name in plot.names if function.is_vce(name)}
    return plot["time"], plot["v(rf_out)"], vectors


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    small, rated, peaks = {}, {}, {}
    try:
        for tone, frequency in TONES.items():
            time, voltage, _ = read_run(folder, tone, SMALL_DBM)
            small[tone] = tone_gain_db(time, voltage, frequency, SMALL_DBM)
            time, voltage, vectors = read_run(folder, tone, RATED_DBM)
            rated[tone] = tone_gain_db(time, voltage, frequency, RATED_DBM)
            peaks[tone] = function.highest_vce(vectors)
            print(f"{tone}: gain {small[tone]:.2f} dB at {SMALL_DBM} dBm, {rated[tone]:.2f} dB at "
                  f"{RATED_DBM} dBm, highest Vce {peaks[tone][1]:.3f} V in {peaks[tone][0]}")
        tone, compression = largest_compression(small, rated)
    except (OSError, ValueError) as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1

    vce = max(peak for _, peak in peaks.values())
    if not np.isfinite(compression) or not np.isfinite(vce):
        print("overdrive: a figure is not finite", file=sys.stderr)
        return 1
    print(f"largest compression at {tone}")
    print(f"compression_max_db = {compression:.4f}")
    print(f"vce_max_v = {vce:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
