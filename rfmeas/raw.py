import os

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, complex_data, names, kinds, data):
        self.title = title
        self.name = name
        self.complex = complex_data
        self.names = names
        self.kinds = kinds
        self.data = data

    @property
    def scale(self):
        return self.data[self.names[0]]

    def has(self, name):
        return _lookup(self.names, name) is not None

    def vector(self, name):
        key = _lookup(self.names, name)
        if key is None:
            raise RawError(f"plot '{self.name}' has no vector {name} "
                           f"(it holds {', '.join(self.names)})")
        return self.data[key]


def _aliases(name):
    name = name.strip().lower()
    found = {name}
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        found.add(name[2:-1])
    elif name.startswith("i(") and name.endswith(")"):
        found.add(name[2:-1] + "#branch")
    elif name.endswith("#branch"):
        found.add(f"i({name[:-7]})")
    elif "(" not in name:
        found.add(f"v({name})")
    return found


def _lookup(names, name):
    wanted = _aliases(name)
    for key in names:
        if key in wanted:
            return key
    return None


def read(path):
    """Every plot of an ngspice raw file, binary or ascii."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    if not blob:
        raise RawError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    return plots


def _header_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: file ends inside a line (truncated)")
    try:
        line = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawError(f"{path}: unreadable bytes near offset {position} (garbled)") from None
    return line, end + 1


def _read_plot(blob, position, path):
    fields = {}
    while True:
        line, position = _header_line(blob, position, path)
        if not line.strip() and not fields:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line '{line[:60]}' is not 'Key: value' (garbled)")
        key = key.strip().lower()
        if key == "variables":
            break
        fields[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: header lacks '{key}' (garbled)")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: variable or point count is not an integer (garbled)") from None
    if count < 1 or points < 0:
        raise RawError(f"{path}: {count} variables and {points} points (garbled)")

    flags = fields["flags"].lower().split()
    unknown = set(flags) - {"real", "complex"}
    if unknown or ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: flags '{fields['flags']}' are not supported")
    complex_data = "complex" in flags

    names, kinds = [], []
    for index in range(count):
        line, position = _header_line(blob, position, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"{path}: variable line '{line[:60]}' is malformed (garbled)")
        names.append(parts[1].lower())
        kinds.append(parts[2].lower())
    if len(set(names)) != len(names):
        raise RawError(f"{path}: repeated vector names")

    line, position = _header_line(blob, position, path)
    marker = line.strip().lower()
    if marker == "binary:":
        values, position = _binary(blob, position, count, points, complex_data, path)
    elif marker == "values:":
        values, position = _ascii(blob, position, count, points, complex_data, path)
    else:
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:40]}' (garbled)")

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: plot '{fields['plotname']}' holds non-finite values")
    data = {name: values[:, index] for index, name in enumerate(names)}
    if complex_data:
        data[names[0]] = data[names[0]].real
    plot = Plot(fields.get("title", ""), fields["plotname"], complex_data, names, kinds, data)
    return plot, position


def _binary(blob, position, count, points, complex_data, path):
    width = 2 if complex_data else 1
    size = points * count * width * 8
    if position + size > len(blob):
        raise RawError(f"{path}: binary data holds {len(blob) - position} bytes where "
                       f"{points} points need {size} (truncated)")
    kind = "<c16" if complex_data else "<f8"
    values = np.frombuffer(blob, dtype=kind, count=points * count, offset=position)
    values = values.reshape(points, count)
    position += size
    following = blob[position:position + 6]
    if following.strip() and not following.startswith(b"Title:"):
        raise RawError(f"{path}: unexpected bytes after the data of a plot (garbled)")
    return np.array(values), position


def _ascii(blob, position, count, points, complex_data, path):
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for index in range(count):
            line, position = _next_value_line(blob, position, path, point)
            parts = line.split()
            if index == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawError(f"{path}: point {point} begins with '{line[:60]}' (garbled)")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"{path}: value line '{line[:60]}' is malformed (garbled)")
                text = parts[0]
            values[point, index] = _number(text, complex_data, path)
    return values, position


def _next_value_line(blob, position, path, point):
    while True:
        if position >= len(blob):
            raise RawError(f"{path}: ascii data ends at point {point} (truncated)")
        line, position = _header_line(blob, position, path)
        if line.strip():
            return line, position


def _number(text, complex_data, path):
    try:
        if complex_data:
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: '{text[:40]}' is not a number (garbled)") from None


def plots_in(directory, filename):
    path = os.path.join(directory, filename)
    plots = read(path)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots
