# Datasheet curves from a sign-off run

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bablna import noise, rawfile, sparams  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "bablna" / "spec"
IMAGES = ROOT / "doc" / "img"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
LIMIT_STYLE = dict(color="black", linestyle=":", linewidth=1)


def band_shade(axis):
    axis.axvspan(3, 10, color="0.92", zorder=0)


def sparameter_plot():
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    for corner in CORNERS:
        network = sparams.read_network(RUN / "sparams" / corner / "sparams.raw")
        ghz = network.f / 1e9
        upper.plot(ghz, 20 * np.log10(abs(network.s[:, 1, 0])), label=corner)
        lower.plot(ghz, 20 * np.log10(abs(network.s[:, 0, 0])), label=corner)
    upper.axhline(13, **LIMIT_STYLE)
    lower.axhline(-7, **LIMIT_STYLE)
    upper.set_ylabel("S21 (dB)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("frequency (GHz)")
    upper.set_ylim(-10, 25)
    lower.set_ylim(-30, 0)
    for axis in (upper, lower):
        band_shade(axis)
        axis.set_xlim(0, 20)
        axis.grid(alpha=0.3)
    upper.legend(loc="lower center", ncol=4, fontsize=8)
    upper.set_title("bablna S-parameters, extracted core, sign-off corners")
    figure.tight_layout()
    return figure


def noise_plot():
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, figure_db = noise.noise_figure(RUN / "noise" / corner / "noise.raw")
        axis.plot(frequency / 1e9, figure_db, label=corner)
    axis.axhline(5.5, **LIMIT_STYLE)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 6)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", ncol=4, fontsize=8)
    axis.set_title("bablna noise figure, extracted core, sign-off corners")
    figure.tight_layout()
    return figure


def main():
    if not RUN.is_dir():
        print(f"no sign-off run in {RUN}; run 'make signoff' first", file=sys.stderr)
        return 1
    IMAGES.mkdir(parents=True, exist_ok=True)
    for name, make in (("sparams", sparameter_plot), ("noise", noise_plot)):
        try:
            figure = make()
        except (OSError, ValueError, rawfile.RawFileError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        path = IMAGES / f"{name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
