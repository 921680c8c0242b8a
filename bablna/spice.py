# ngspice runs on the kit

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("typ", "typ", 27, 1.4),
    "slow_cold": ("wcs", "wcs", -40, 1.3),
    "slow_hot": ("wcs", "wcs", 85, 1.3),
    "fast_cold": ("bcs", "bcs", -40, 1.5),

    # crossings of the specified ranges, run by bablna.crossings
    "slow_cold_high": ("wcs", "wcs", -40, 1.5),
    "fast_hot_low": ("bcs", "bcs", 85, 1.3),
    "fast_hot_high": ("bcs", "bcs", 85, 1.5),
    "slow_devices_fast_passives_hot": ("bcs", "wcs", 85, 1.3),
    "slow_devices_fast_passives_cold": ("bcs", "wcs", -40, 1.3),
    "fast_devices_slow_passives_cold": ("wcs", "bcs", -40, 1.5),
    "fast_devices_slow_passives_hot": ("wcs", "bcs", 85, 1.5),
}


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 ngspice models under {pdk}")
    return models


def header(corner="tt"):
    """Model and corner lines for a deck."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    passive, hbt, temp, vdd = CORNERS[corner]
    models = kit_models() / "models"
    return "\n".join([
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def write_spiceinit(folder):
    """One thread, and the OSDI model that rppd needs."""
    osdi = kit_models() / "osdi" / "r3_cmc.osdi"
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")


def run(deck, outputs, keep=None):
    """Run a deck in a fresh folder; return the wrdata tables it wrote."""
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="bablna_"))
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    tables = {}
    for name in outputs:
        path = folder / name
        if not path.exists():
            raise RuntimeError(f"ngspice wrote no {name} in {folder}")
        tables[name] = np.atleast_2d(np.loadtxt(path))
    return tables, log
