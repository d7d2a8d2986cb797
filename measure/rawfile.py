"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np


class RawFileError(Exception):
    """A raw file is missing, truncated or not in the ngspice format."""


KNOWN_FLAGS = {"real", "complex", "padded"}
IGNORED_KEYS = {"title", "date", "command", "option", "dimensions"}


class RawPlot:
    """One plot of a raw file, with its vectors looked up by name."""

    def __init__(self, path, plotname, flags, names, data):
        self.path = path
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self._vectors = dict(zip((name.lower() for name in names), data))

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawFileError(f"{self.path}: no vector {name!r} in plot {self.plotname!r}, "
                               f"which holds {', '.join(self.names)}")
        return self._vectors[key]

    def _key(self, name):
        # A node can be asked for as "hold" or "v(hold)", whichever way the deck wrote it.
        key = name.strip().lower()
        if key.startswith("v(") and key.endswith(")"):
            candidates = [key, key[2:-1]]
        else:
            candidates = [key, f"v({key})"]
        return next((c for c in candidates if c in self._vectors), None)


def read_plots(path):
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def read_raw(path, plotname=None):
    plots = read_plots(path)
    if plotname is not None:
        plots = [plot for plot in plots if plot.plotname.lower() == plotname.lower()]
        if not plots:
            raise RawFileError(f"{path}: no plot named {plotname!r}")
    if len(plots) > 1:
        raise RawFileError(f"{path}: {len(plots)} plots in one file, name the one to read")
    return plots[0]


def _next_line(path, content, position):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a Binary: or Values: section")
    return content[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(path, header, key):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}' line")
    text = header[key]
    if not text.isdigit() or int(text) == 0:
        raise RawFileError(f"{path}: '{key}' is {text!r}, not a positive count")
    return int(text)


def _read_plot(path, content, position):
    # HEADER
    header = {}
    while True:
        line, position = _next_line(path, content, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        if key in ("binary", "values", "variables"):
            break
        if key not in IGNORED_KEYS | {"plotname", "flags", "no. variables", "no. points"}:
            raise RawFileError(f"{path}: unknown header line {line[:60]!r}")
        header[key] = value.strip()

    plotname = header.get("plotname", "")
    flags = header.get("flags", "").lower().split()
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if not flags or unknown:
        raise RawFileError(f"{path}: unsupported flags {header.get('flags', '')!r}")
    complex_data = "complex" in flags
    variables = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if key != "variables":
        raise RawFileError(f"{path}: no Variables: section before the data")

    # VARIABLES
    names = []
    for index in range(variables):
        line, position = _next_line(path, content, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: variable {index} is garbled: {line[:60]!r}")
        names.append(fields[1])
    line, position = _next_line(path, content, position)
    section = line.strip().lower()
    if section not in ("binary:", "values:"):
        raise RawFileError(f"{path}: expected Binary: or Values: after {variables} variables, "
                           f"found {line[:60]!r}")

    # DATA
    width = 2 if complex_data else 1
    if section == "binary:":
        size = points * variables * width * 8
        if len(content) - position < size:
            raise RawFileError(f"{path}: truncated, {len(content) - position} data bytes "
                               f"of {size} for {points} points")
        values = np.frombuffer(content, dtype="<f8", count=points * variables * width, offset=position)
        position += size
    else:
        values, position = _read_values(path, content, position, points, variables, complex_data)
    values = values.reshape(points, variables * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    data = [values[:, column].copy() for column in range(variables)]
    return RawPlot(path, plotname, flags, names, data), position


def _read_values(path, content, position, points, variables, complex_data):
    # An ASCII plot ends at the next header or at the end of the file.
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    text = content[position:end].decode("latin-1")
    if text.strip() and not text.endswith("\n"):
        raise RawFileError(f"{path}: truncated inside the last value")
    tokens = text.split()
    per_point = variables + 1
    if len(tokens) < points * per_point:
        complete = len(tokens) // per_point
        raise RawFileError(f"{path}: truncated, {complete} complete points of {points}")
    if len(tokens) > points * per_point:
        raise RawFileError(f"{path}: {len(tokens) - points * per_point} values beyond {points} points")

    rows = [tokens[start:start + per_point] for start in range(0, len(tokens), per_point)]
    values = []
    for index, row in enumerate(rows):
        if row[0] != str(index):
            raise RawFileError(f"{path}: point {index} is numbered {row[0]!r}")
        for token in row[1:]:
            try:
                parts = [float(part) for part in token.split(",")]
            except ValueError:
                raise RawFileError(f"{path}: point {index} holds {token!r}, not a number") from None
            if len(parts) != (2 if complex_data else 1):
                raise RawFileError(f"{path}: point {index} holds {token!r}, wrong for its flags")
            values.extend(parts)
    return np.array(values), end
