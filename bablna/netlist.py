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


def read_subckt(text, name):
    """The named subcircuit of a netlist text, with its devices."""
    inside = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {inside.name}")
            if len(words) > 1 and words[1].lower() == name.lower():
                ports = tuple(w for w in words[2:] if "=" not in w)
                inside = Subckt(words[1], ports, [])
            else:
                inside = Subckt(words[1], (), None)
        elif keyword == ".ends":
            if inside is not None and inside.devices is not None:
                return inside
            inside = None
        elif inside is not None and inside.devices is not None and not keyword.startswith("."):
            inside.devices.append(parse_device(line))
    raise NetlistError(f"no complete .subckt {name} in the netlist")


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text, units=True):
    """A SPICE number such as 1.86e-15, 36u or 1.5k, with trailing unit letters only where units is set."""
    pattern = r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?" + ("[a-z]*" if units else "")
    match = re.fullmatch(pattern, text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SI.get(match[2], 1.0)