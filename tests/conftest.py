"""Shared test helpers"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bablna.modelrun import set_params  # noqa: E402


def copy_deck(name, folder, **params):
    text = (CASES / name).read_text().replace("$ROOT", str(ROOT))
    text = set_params(text, params, name)
    deck = folder / name
    deck.write_text(text)
    return deck


def run_deck(name, folder, **params):
    deck = copy_deck(name, folder, **params)
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    print(f"\n  running ngspice -b {name} {settings}".rstrip())
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)

    # ngspice exits 0 on many errors, so read the log as well
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}):\n{log[-2000:]}")
    return folder


def run_post(module, *arguments, folder=None, variables=None):
    """Run a bench's post script on a folder as signoff does, and echo what it printed.

    variables holds further SIGNOFF_ settings, such as a row's at parameters.
    """
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment.update(variables or {})
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(f"  python3 -m {' '.join([module, *arguments])}: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"    {line}")
    return result


def printed_figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


@pytest.fixture
def spice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return lambda name, **params: run_deck(name, tmp_path, **params)
