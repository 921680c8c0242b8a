"""ngspice raw file reader"""

import re
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class MissingVectorError(RawFileError):
    pass


HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):\s*(.*)$")


class Plot:
    def __init__(self, title, name, variables, kinds, data):
        self.title = title
        self.name = name
        self.names = list(variables)
        self.kinds = dict(zip((v.lower() for v in variables), kinds))
        self.data = data
        self.points = data.shape[0]
        self.is_complex = np.iscomplexobj(data)

    def has(self, name):
        return name.lower() in self.kinds

    def kind(self, name):
        self._column(name)
        return self.kinds[name.lower()]

    def vector(self, name):
        return self.data[:, self._column(name)].copy()

    __getitem__ = vector

    def _column(self, name):
        lowered = [v.lower() for v in self.names]
        if name.lower() not in lowered:
            raise MissingVectorError(
                f"plot '{self.name}' has no vector '{name}' (it has: {', '.join(self.names)})")
        return lowered.index(name.lower())


class RawFile:
    def __init__(self, path, plots):
        self.path = Path(path)
        self.plots = plots

    def plot(self, name):
        matches = [p for p in self.plots if p.name.lower() == name.lower()]
        if not matches:
            found = ", ".join(f"'{p.name}'" for p in self.plots)
            raise MissingVectorError(f"{self.path}: no plot '{name}' (found {found})")
        return matches[0]

    def plot_with(self, name):
        matches = [p for p in self.plots if p.has(name)]
        if not matches:
            found = sorted({v for p in self.plots for v in p.names})
            raise MissingVectorError(
                f"{self.path}: no vector '{name}' in any plot (found: {', '.join(found)})")
        if len(matches) > 1:
            raise RawFileError(
                f"{self.path}: vector '{name}' is in {len(matches)} plots, select one with plot()")
        return matches[0]

    def vector(self, name):
        return self.plot_with(name).vector(name)

    __getitem__ = vector


def read_raw(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not blob.strip():
        raise RawFileError(f"{path}: empty file")

    # Read plots back to back until only whitespace is left
    plots = []
    offset = 0
    while True:
        plot, offset = read_plot(blob, offset, path)
        plots.append(plot)
        rest = blob[offset:]
        if not rest.strip():
            break
        if not rest.lstrip().startswith(b"Title:"):
            raise RawFileError(
                f"{path}: {len(rest)} bytes after plot '{plot.name}' do not start a new plot")
        offset += len(rest) - len(rest.lstrip())
    return RawFile(path, plots)


def read_plot(blob, offset, path):
    fields = {}
    variables = []
    kinds = []

    # Parse header lines up to the data marker
    while True:
        line, offset = next_line(blob, offset, path)
        if line in ("Binary:", "Values:"):
            break
        if line.strip() == "Variables:":
            count = header_int(fields, "no. variables", path)
            for index in range(count):
                entry, offset = next_line(blob, offset, path)
                tokens = entry.split()
                if len(tokens) < 3 or tokens[0] != str(index):
                    raise RawFileError(f"{path}: bad variable line {entry!r}")
                variables.append(tokens[1])
                kinds.append(tokens[2])
            continue
        match = HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        fields[match[1].strip().lower()] = match[2].strip()

    # Check the header is complete
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key}' line")
    count = header_int(fields, "no. variables", path)
    points = header_int(fields, "no. points", path)
    if count < 1 or len(variables) != count:
        raise RawFileError(f"{path}: header lists {len(variables)} of {count} variables")
    flags = fields["flags"].lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded plots are not supported")
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags '{fields['flags']}'")

    if line == "Binary:":
        data, offset = read_binary(blob, offset, points, count, is_complex, path)
    else:
        data, offset = read_ascii(blob, offset, points, count, is_complex, path)

    plot = Plot(fields.get("title", ""), fields["plotname"], variables, kinds, data)
    return plot, offset


def next_line(blob, offset, path):
    end = blob.find(b"\n", offset)
    if end < 0:
        if offset >= len(blob):
            raise RawFileError(f"{path}: file ends inside a header")
        end = len(blob)
    return blob[offset:end].decode("utf-8", "replace").rstrip("\r"), end + 1


def header_int(fields, key, path):
    try:
        return int(fields[key])
    except KeyError:
        raise RawFileError(f"{path}: header has no '{key}' line") from None
    except ValueError:
        raise RawFileError(f"{path}: bad '{key}' value {fields[key]!r}") from None


def read_binary(blob, offset, points, count, is_complex, path):
    width = 2 if is_complex else 1
    values = points * count * width
    available = (len(blob) - offset) // 8
    if available < values:
        whole = available // (count * width)
        raise RawFileError(
            f"{path}: truncated, holds {whole} of {points} points")
    raw = np.frombuffer(blob, dtype="<f8", count=values, offset=offset)
    raw = raw.reshape(points, count, width)
    data = raw[..., 0] + 1j * raw[..., 1] if is_complex else raw[..., 0].copy()
    return data, offset + values * 8


def read_ascii(blob, offset, points, count, is_complex, path):
    dtype = complex if is_complex else float
    data = np.empty((points, count), dtype=dtype)

    # Read each point as its index, then one value a line
    for point in range(points):
        for column in range(count):
            line, offset = next_value_line(blob, offset, path, point, points)
            tokens = line.split()
            if column == 0:
                if len(tokens) != 2 or tokens[0] != str(point):
                    raise RawFileError(f"{path}: bad value line {line[:60]!r} at point {point}")
                tokens = tokens[1:]
            elif len(tokens) != 1 or not line[:1].isspace():
                raise RawFileError(f"{path}: bad value line {line[:60]!r} at point {point}")
            data[point, column] = parse_value(tokens[0], is_complex, path)
    return data, offset


def next_value_line(blob, offset, path, point, points):
    while offset < len(blob):
        line, offset = next_line(blob, offset, path)
        if line.strip():
            if HEADER_LINE.match(line):
                break
            return line, offset
    raise RawFileError(f"{path}: truncated, holds {point} of {points} points")


def parse_value(token, is_complex, path):
    try:
        if is_complex:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawFileError(f"{path}: bad value {token!r}") from None
