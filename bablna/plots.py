# Datasheet curves from a sign-off run

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

from bablna import noise, rawfile, sparams  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "bablna" / "spec"
IMAGES = ROOT / "doc" / "img"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
COLOURS = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green", "tab:red")))
LIMIT_STYLE = dict(color="black", linestyle=":", linewidth=1)
MODEL_STYLE = dict(linestyle="--", linewidth=1.2)
MAX_BYTES = 100_000


class PlotError(Exception):
    pass


def model_file(run, corner, name, missing):
    path = run / "model" / corner / name
    if path.exists():
        return path
    missing.append(corner)
    return None


def band_shade(axis):
    axis.axvspan(3, 10, color="0.92", zorder=0)


def corner_legend(axis, with_model, location):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    if with_model:
        handles += [Line2D([], [], color="black", label="transistors"),
                    Line2D([], [], color="black", label="model", **MODEL_STYLE)]
    axis.legend(handles=handles, loc=location, ncol=3 if with_model else 4, fontsize=8)


def sparameter_plot(run, missing):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    drawn = False
    for corner in CORNERS:
        network = sparams.read_network(run / "sparams" / corner / "sparams.raw")
        upper.plot(network.f / 1e9, sparams.db(network.s[:, 1, 0]), color=COLOURS[corner])
        lower.plot(network.f / 1e9, sparams.db(network.s[:, 0, 0]), color=COLOURS[corner])

        # Overlay the model where its run left a file
        path = model_file(run, corner, "model_sparams.raw", missing)
        if path:
            model = sparams.read_network(path)
            upper.plot(model.f / 1e9, sparams.db(model.s[:, 1, 0]), color=COLOURS[corner], **MODEL_STYLE)
            lower.plot(model.f / 1e9, sparams.db(model.s[:, 0, 0]), color=COLOURS[corner], **MODEL_STYLE)
            drawn = True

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
    corner_legend(upper, drawn, "lower center")
    upper.set_title("bablna S-parameters, extracted core" + (" (solid) and model (dashed)" if drawn else ""))
    figure.tight_layout()
    return figure


def noise_plot(run, missing):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    drawn = False
    for corner in CORNERS:
        frequency, figure_db = noise.noise_figure(run / "noise" / corner / "noise.raw")
        axis.plot(frequency / 1e9, figure_db, color=COLOURS[corner])

        # Overlay the model where its run left a file
        path = model_file(run, corner, "model_noise.raw", missing)
        if path:
            frequency, figure_db = noise.noise_figure(path)
            axis.plot(frequency / 1e9, figure_db, color=COLOURS[corner], **MODEL_STYLE)
            drawn = True

    axis.axhline(5.5, **LIMIT_STYLE)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 6)
    axis.grid(alpha=0.3)
    corner_legend(axis, drawn, "lower right")
    axis.set_title("bablna noise figure, extracted core" + (" (solid) and model (dashed)" if drawn else ""))
    figure.tight_layout()
    return figure


def save(figure, path):
    # Reduce to a 64-colour palette, since the full-colour PNG of the S-parameter plot comes near the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bablna.plots")
    parser.add_argument("--run", type=Path, default=RUN, help="a sign-off run's spec folder")
    parser.add_argument("--out", type=Path, default=IMAGES, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    if not arguments.run.is_dir():
        print(f"no sign-off run in {arguments.run}; run 'make signoff' first", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Draw each plot, then name the corners that had no model curve
    for name, make, model_name in (("sparams", sparameter_plot, "model_sparams.raw"),
                                   ("noise", noise_plot, "model_noise.raw")):
        missing = []
        try:
            figure = make(arguments.run, missing)
            path = arguments.out / f"{name}.png"
            size = save(figure, path)
        except (OSError, ValueError, rawfile.RawFileError, PlotError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            return 1
        finally:
            plt.close("all")
        print(f"wrote {path} ({size // 1000} kB)")
        if missing:
            print(f"  no {model_name} at {', '.join(missing)} in {arguments.run / 'model'}, "
                  f"so the transistor curves stand alone there")
    return 0


if __name__ == "__main__":
    sys.exit(main())
