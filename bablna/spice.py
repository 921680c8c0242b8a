# ngspice runs on the kit

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 ngspice models under {pdk}")
    return models


def typical_header():
    """Typical models at 27 C and 1.4 V, for the hand-sizing decks."""
    models = kit_models() / "models"
    return "\n".join([
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        ".temp 27",
        ".param vdd=1.4",
    ])


OSDI_MODELS = ("r3_cmc.osdi", "psp103.osdi")


def write_spiceinit(folder):
    """One thread, and the OSDI models that rppd and the kit's MOS devices need."""
    lines = ["set num_threads=1"] + [f"osdi '{kit_models() / 'osdi' / name}'" for name in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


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
