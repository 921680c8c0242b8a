"""Bench post scripts"""

import argparse
import math
import os
import sys
from pathlib import Path

from . import noise, sparams, twotone
from .rawfile import read_raw


class PostError(Exception):
    pass


def raw_path(arguments, default_name):
    if arguments.raw:
        return Path(arguments.raw)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set and no --raw file was given")
    return Path(folder) / default_name


def run_sparams(arguments):
    network = sparams.read_network(raw_path(arguments, "sparams.raw"), z0=arguments.z0)
    return {
        "s11_max_db": sparams.s11_max_db(network),
        "s21_min_db": sparams.s21_min_db(network),
        "k_min": sparams.k_min(network),
        "mu_min": sparams.mu_min(network),
        "s21_1ghz_db": sparams.s21_at_db(network, 1e9),
        "s21_2g4_db": sparams.s21_at_db(network, 2.4e9),
    }


def run_noise(arguments):
    frequency, nf_db = noise.noise_figure(raw_path(arguments, "noise.raw"), rs=arguments.rs)
    return {
        "nf_max_db": noise.nf_max_db(frequency, nf_db),
        "nf_6ghz_db": noise.nf_at_db(frequency, nf_db, 6e9),
    }


def run_twotone(arguments):
    raw = read_raw(raw_path(arguments, "twotone.raw"))
    plot = raw.plot_with(arguments.vector)
    result = twotone.measure(
        plot.vector("time"), plot.vector(arguments.vector), arguments.f1, arguments.f2,
        arguments.vemf, rs=arguments.rs, skip=arguments.skip)
    return {arguments.name: result.iip3_dbm}


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m bablna.post")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sparams", help="S11, S21, K, mu and out-of-band S21 from sparams.raw")
    command.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/sparams.raw)")
    command.add_argument("--z0", type=float, default=50.0, help="port impedance in ohm")
    command.set_defaults(run=run_sparams)

    command = commands.add_parser("noise", help="noise figure from noise.raw")
    command.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/noise.raw)")
    command.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    command.set_defaults(run=run_noise)

    command = commands.add_parser("twotone", help="IIP3 from a two-tone transient")
    command.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/twotone.raw)")
    command.add_argument("--vector", default="v(out)", help="output voltage vector")
    command.add_argument("--f1", type=float, required=True, help="first tone in Hz")
    command.add_argument("--f2", type=float, required=True, help="second tone in Hz")
    command.add_argument("--vemf", type=float, required=True, help="EMF amplitude of each tone in V")
    command.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    command.add_argument("--skip", type=float, default=0.0, help="start-up time to discard in s")
    command.add_argument("--name", default="iip3_dbm", help="figure name to print")
    command.set_defaults(run=run_twotone)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)

    # Compute every figure before printing any, so a failure prints none
    try:
        figures = arguments.run(arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise PostError(f"{name} is {value}")
    except Exception as error:
        print(f"bablna.post {arguments.command}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
