"""Model testbench runs"""

import re
import shutil
import subprocess
import time
from pathlib import Path

from . import netlist
from .rawfile import read_raw
from .spice import ROOT, write_spiceinit

DECKS = ROOT / "model"

# Nets of the core that the fit probes, and the marker that proves which core ran
CORE_NETS = ("b1", "bias1", "servo_out", "c1", "b2", "nb", "e2a", "e2b", "c2", "b3", "c3", "e3", "rf_out",
             "vcc", "vss")
CORE_PORTS = {"b1": "xlna.b1", "bias1": "xlna.bias1", "c2": "xlna.c2", "c3": "xlna.c3", "rf_out": "rf_out",
              "iref": "iref", "vcc": "vcc", "vss": "vss"}
TOP_PORTS = {"rf_in": "rf_in", "rf_out": "rf_out", "iref": "iref", "vcc": "vcc", "vss": "vss"}
MARKER = "extracted_marker"

# Resistors and capacitors copied across their own voltage, each group by the
# two nets it joins, current counted from the first net to the second
GROUPS = {
    "rl1": ("core", "vcc", "c1", ("rppd",)),
    "rf1": ("core", "servo_out", "bias1", ("rppd",)),
    "cf": ("core", "b1", "c1", ("cap_cmim",)),
    "cc2": ("core", "c1", "b2", ("cap_cmim", "c")),
    "rf2": ("core", "b2", "nb", ("rppd",)),
    "re2a": ("core", "e2a", "vss", ("rppd",)),
    "re2b": ("core", "e2b", "vss", ("rppd",)),
    "cc3": ("core", "c2", "b3", ("cap_cmim", "c")),
    "rb3": ("core", "b3", "vcc", ("rppd",)),
    "rpd": ("core", "e3", "vss", ("rppd",)),
    "cout": ("core", "e3", "rf_out", ("cap_cmim", "c")),
    "rdb": ("top", "bias1", "ndb", ("rppd",)),
    "cdb": ("top", "ndb", "vss", ("cap_cmim",)),
    "rs3": ("top", "c2", "nl3", ("rppd",)),
    "rl3": ("top", "vcc", "vcc_l3", ("rppd",)),
    "cl3": ("top", "vcc_l3", "vss", ("cap_cmim",)),
    "rc3": ("top", "vcc", "c3", ("rppd",)),
    "cdc3": ("top", "c3", "vss", ("cap_cmim",)),
    "cdamp": ("top", "vcc", "vdamp", ("cap_cmim",)),
    "rdamp": ("top", "vdamp", "vss", ("rppd",)),
}

# A singular matrix or a failed dynamic gmin stepping that true gmin stepping
# then solves is no failure, so neither is listed
FAILURES = re.compile(r"^\s*error|timestep too small|iteration limit|transient op|"
                      r"source stepping failed|no such vector",
                      re.IGNORECASE | re.MULTILINE)


class ModelError(Exception):
    pass


def deck_node(level, net):
    """Name of a core or top-level net as seen from a testbench that instantiates xlna."""
    net = net.lower()
    if level == "core":
        return CORE_PORTS.get(net, f"xlna.xcore.{net}")
    return TOP_PORTS.get(net, f"xlna.{net}")


def voltage(level, net):
    return f"v({deck_node(level, net)})"


def read_core(netlist_path):
    text = Path(netlist_path).read_text()
    core = netlist.flat_subckt(text, "lna_core")
    return text, core


def missing_nets(core):
    nets = core.nets()
    return [net for net in CORE_NETS if net not in nets]


def mark_core(text):
    """The netlist with an inert marker resistor inside lna_core."""
    pattern = re.compile(r"(?ims)^(\.subckt\s+lna_core\b.*?)(^\.ends\b)")
    marked, count = pattern.subn(
        lambda m: m.group(1) + f"r{MARKER} {MARKER} vss 1k\n" + m.group(2), text, count=1)
    if count != 1:
        raise ModelError("the netlist holds no lna_core subcircuit to mark")
    return marked


def group_devices(core, top):
    found = {}
    for name, (level, first, second, models) in GROUPS.items():
        subckt = core if level == "core" else top
        devices = subckt.between(first, second, models)
        if not any(d.model.lower() != "c" for d in devices):
            raise ModelError(f"no {'/'.join(models)} device joins {first} and {second} "
                             f"in the {'extracted core' if level == 'core' else 'top level'} ({name})")
        found[name] = devices
    return found


def replica_lines(groups):
    lines = []
    for name, devices in groups.items():
        level, first, second, _ = GROUPS[name]
        lines.append(f"* {name}: {' '.join(d.name for d in devices)}")
        lines.append(f"b_{name} rep_{name} 0 v = {voltage(level, first)} - {voltage(level, second)}")
        lines.append(f"v_{name} rep_{name} rep_{name}_a 0")
        for index, device in enumerate(devices):
            # Keep each device's orientation; a third terminal goes to ground
            ends = [f"rep_{name}_a" if n.lower() == first else "0" for n in device.nodes[:2]]
            rest = ["0"] * (len(device.nodes) - 2)
            if device.model.lower() == "c":
                lines.append(f"c_{name}_{index} {' '.join(ends)} {device.params['value']}")
            else:
                params = " ".join(f"{k}={v}" for k, v in device.params.items())
                lines.append(f"x_{name}_{index} {' '.join(ends + rest)} {device.model} {params}")
    return "\n".join(lines) + "\n"


def iref_at(temp_c):
    """The bench's PTAT reference, 200 uA at 27 C."""
    return 200e-6 * (temp_c + 273.15) / 300.15


def prepare(folder, header, netlist_path, temp_c):
    """Fill a run folder with the includes that the deck templates read."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, core = read_core(netlist_path)
    missing = missing_nets(core)
    if missing:
        raise ModelError(f"the extracted core has no net {', '.join(missing)}, which the fit probes")
    top = netlist.read_subckt((ROOT / "ip" / "lna.sp").read_text(), "lna")
    groups = group_devices(core, top)

    if not (folder / "header.spice").exists() or not (folder / "header.spice").samefile(header):
        shutil.copyfile(header, folder / "header.spice")
    (folder / "core.spice").write_text(mark_core(text))
    (folder / "top.spice").write_text(f".include {ROOT / 'ip' / 'lna.sp'}\n")
    (folder / "corner.spice").write_text(f".param iref0={iref_at(temp_c):.6e}\n")
    (folder / "replicas.spice").write_text(replica_lines(groups))
    write_spiceinit(folder)
    return groups


def set_params(text, params, name):
    """The deck text with each named .param set to a new value."""
    for key, value in params.items():
        pattern = re.compile(rf"(?m)^(\.param\b.*?\b{re.escape(key)})\s*=\s*[^\s]+")
        text, count = pattern.subn(lambda m: f"{m.group(1)}={value}", text)
        if count != 1:
            raise ModelError(f"{name} has no single .param {key}")
    return text


# A run folder must hold no file named like one of ip/, because ngspice looks
# for an .include in the working folder first (a deck named bias.sp there
# would stand in for ip/bias.sp).
def run_deck(folder, template, outputs, marked=(), source=DECKS, params=None):
    """Copy a deck template into the folder, run it, and return its raw files by name.

    params sets .param lines of the template by name. Each raw file named in
    marked must hold the marker node of the extracted core.
    """
    folder = Path(folder)
    deck = folder / template
    if params:
        deck.write_text(set_params((Path(source) / template).read_text(), params, template))
    else:
        shutil.copyfile(Path(source) / template, deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(f"model: ngspice {template}, {time.monotonic() - started:.1f} s", flush=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    problems = [m.group(0).strip() for m in FAILURES.finditer(log)]
    if result.returncode != 0 or problems:
        raise ModelError(f"ngspice failed on {template} (exit {result.returncode}): "
                         f"{'; '.join(problems[:3]) or 'no message'}; see {folder / (deck.stem + '.log')}")
    if marked and "redefinition of .subckt lna_core, ignored" not in log.lower():
        raise ModelError(f"{template}: the log does not show the schematic lna_core set aside")
    raws = {}
    for name in outputs:
        path = folder / name
        if not path.exists():
            raise ModelError(f"{template} wrote no {name}")
        raws[name] = read_raw(path)
    for name in marked:
        for plot in raws[name].plots:
            if not plot.has(f"v(xlna.xcore.{MARKER})"):
                raise ModelError(f"{template}: the marked extracted core did not run "
                                 f"(no v(xlna.xcore.{MARKER}) in {name})")
    return raws
