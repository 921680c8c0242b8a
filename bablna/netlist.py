"""Subcircuit devices by net"""

import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict = field(default_factory=dict)
    line: str = ""

    def joins(self, first, second):
        return {n.lower() for n in self.nodes[:2]} == {first.lower(), second.lower()}


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list

    def between(self, first, second, models):
        """Every device of the given models whose two main terminals are the two nets."""
        models = {m.lower() for m in models}
        return [d for d in self.devices if d.model.lower() in models and d.joins(first, second)]

    def nets(self):
        return {n.lower() for d in self.devices for n in d.nodes} | {p.lower() for p in self.ports}


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_device(line):
    tokens = line.split()
    name = tokens[0]
    kind = name[0].lower()
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(token)
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"subcircuit call without nodes: {line!r}")
        return Device(name, tuple(positional[:-1]), positional[-1], params, line)
    if kind in "rcl":
        if len(positional) < 3:
            raise NetlistError(f"two-terminal element without a value: {line!r}")
        return Device(name, tuple(positional[:2]), kind, {"value": positional[2], **params}, line)
    return Device(name, tuple(positional), kind, params, line)


def read_subckts(text):
    """Every complete subcircuit of a netlist text, by its name in lower case."""
    found, inside = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {inside.name}")
            if len(words) < 2:
                raise NetlistError(f"a .subckt without a name: {line!r}")
            ports = tuple(w for w in words[2:] if "=" not in w)
            inside = Subckt(words[1], ports, [])
        elif keyword == ".ends":
            # ngspice keeps the first of two definitions, so this does too
            if inside is not None:
                found.setdefault(inside.name.lower(), inside)
            inside = None
        elif inside is not None and not keyword.startswith("."):
            inside.devices.append(parse_device(line))
    return found


def read_subckt(text, name):
    """The named subcircuit of a netlist text, with its devices."""
    subckt = read_subckts(text).get(name.lower())
    if subckt is None:
        raise NetlistError(f"no complete .subckt {name} in the netlist")
    return subckt


def flat_subckt(text, name):
    """The named subcircuit with every call of a subcircuit of the same text expanded.

    Expanded devices and inner nets are named as ngspice names them, the
    instance and the local name joined by a dot, so the extracted core (flat)
    and the schematic core (one subcircuit a block) read alike.
    """
    subckts = read_subckts(text)
    top = subckts.get(name.lower())
    if top is None:
        raise NetlistError(f"no complete .subckt {name} in the netlist")

    def expand(subckt, prefix, nets, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nested more than 20 deep below {name}")
        devices = []
        for device in subckt.devices:
            nodes = tuple(nets.get(n.lower(), f"{prefix}{n.lower()}") for n in device.nodes)
            called = subckts.get(device.model.lower()) if device.name[0].lower() == "x" else None
            if called is None:
                if device.name[0].lower() not in "xrcl":
                    raise NetlistError(f"cannot flatten device {device.name} of {subckt.name}")
                devices.append(Device(prefix + device.name, nodes, device.model, device.params, device.line))
                continue
            if len(nodes) != len(called.ports):
                raise NetlistError(f"{device.name} gives {len(nodes)} nodes to {called.name} "
                                   f"of {len(called.ports)} ports")
            inner = dict(zip((p.lower() for p in called.ports), nodes))
            devices += expand(called, f"{prefix}{device.name.lower()}.", inner, depth + 1)
        return devices

    ports = {p.lower(): p.lower() for p in top.ports}
    return Subckt(top.name, top.ports, expand(top, "", ports, 0))


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text, units=True):
    """A SPICE number such as 1.86e-15, 36u or 1.5k, with trailing unit letters only where units is set."""
    pattern = r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?" + ("[a-z]*" if units else "")
    match = re.fullmatch(pattern, text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SI.get(match[2], 1.0)