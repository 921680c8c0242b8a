# Tone gain and collector-emitter range

import os
import sys
from pathlib import Path

import numpy as np

from bablna import rawfile

TONES_HZ = (3e9, 6e9, 10e9)
TONE_EMF_V = 6.325e-3
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
WINDOW_S = 5e-9


def tone_amplitudes(time, voltage, frequencies, window):
    """Amplitude of each tone over the last window of a transient, by exact projection."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size:
        raise ValueError("time and voltage must be equal, non-trivial vectors")
    start = time[-1] - window
    if start < time[0]:
        raise ValueError(f"the run is shorter than the {window * 1e9:g} ns window")
    for frequency in frequencies:
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"{frequency / 1e9:g} GHz has no whole number of periods in the window")

    # resample uniformly, 20 points in the fastest period at least
    points = int(np.ceil(window * max(frequencies) * 20)) * 4
    grid = start + np.arange(points) * window / points
    samples = np.interp(grid, time, voltage)
    amplitudes = []
    for frequency in frequencies:
        phasor = np.exp(-2j * np.pi * frequency * grid)
        amplitudes.append(2 * abs(np.mean(samples * phasor)))
    return np.array(amplitudes)


def transducer_gain_db(output_amplitude, emf_amplitude, source_ohm, load_ohm):
    """Power into the load over the source's available power."""
    delivered = output_amplitude**2 / (2 * load_ohm)
    available = emf_amplitude**2 / (8 * source_ohm)
    return 10 * np.log10(delivered / available)


def worst_gain(gains):
    if len(gains) == 0:
        raise ValueError("no tone gains")
    return float(np.min(gains))


def is_vce(name):
    """A vce_ vector, which ngspice may write as v(vce_...)."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.startswith("vce_")


def vce_vectors(plot):
    """The vce_ vectors of a raw-file plot, by name."""
    return {name: plot[name] for name in plot.names if is_vce(name)}


def extreme_vce(vectors, pick):
    """The vce_ vector whose extreme over time is picked, by max or min, with that value."""
    names = [name for name in vectors if is_vce(name)]
    if not names:
        raise ValueError("no vce_ vectors in the run")
    reduce = np.max if pick is max else np.min
    extremes = {name: float(reduce(vectors[name])) for name in names}
    worst = pick(extremes, key=extremes.get)
    return worst, extremes[worst]


def highest_vce(vectors):
    """Largest collector-emitter voltage over time among the vce_ vectors."""
    return extreme_vce(vectors, max)


def lowest_vce(vectors):
    """Smallest collector-emitter voltage over time among the vce_ vectors."""
    return extreme_vce(vectors, min)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / "function.raw"
    try:
        run = rawfile.read_raw(path)
        plot = run.plot_with("vout")
        amplitudes = tone_amplitudes(plot["time"], plot["vout"], TONES_HZ, WINDOW_S)
        gains = transducer_gain_db(amplitudes, TONE_EMF_V, SOURCE_OHM, LOAD_OHM)
        vectors = vce_vectors(plot)
        device, vce = highest_vce(vectors)
        low_device, low_vce = lowest_vce(vectors)
    except (OSError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for frequency, gain in zip(TONES_HZ, gains):
        print(f"tone {frequency / 1e9:g} GHz: gain {gain:.2f} dB")
    print(f"highest Vce in {device}, lowest in {low_device}")
    if not np.all(np.isfinite(gains)) or not np.isfinite(vce) or not np.isfinite(low_vce):
        print("function: a figure is not finite", file=sys.stderr)
        return 1
    print(f"gain_min_db = {worst_gain(gains):.4f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vce_min_v = {low_vce:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
