# ngspice raw file reader

import os

import numpy as np

REQUIRED_FIELDS = ("plotname", "flags", "no. variables", "no. points")
DATA_MARKERS = {"binary:": "binary", "values:": "ascii"}
MIN_POINTS = 2


class RawError(Exception):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = path
        self.reason = reason


def normalise(name):
    """Lowercase a vector name and strip its v(...), so V(CLK) becomes clk."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def split_header(path, content):
    """Return the header fields, the variable names, the data format and the data offset."""
    fields = {}
    names = []
    position = 0
    in_variables = False
    while position < len(content):
        end = content.find(b"\n", position)
        if end < 0:
            break
        line = content[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue

        # data block starts
        marker = line.strip().lower()
        if marker in DATA_MARKERS:
            return fields, names, DATA_MARKERS[marker], position

        # variable lines: index, name, type
        if in_variables and line[:1].isspace():
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise RawError(path, f"unreadable variable line '{line.strip()}'")
            names.append(parts[1])
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(path, f"unreadable header line '{line.strip()}'")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
        else:
            fields[key] = value.strip()

    raise RawError(path, "no Binary: or Values: line, the header is incomplete")


def header_count(path, fields, key):
    try:
        return int(fields[key])
    except ValueError:
        raise RawError(path, f"header field '{key}' is not a number: '{fields[key]}'") from None


def binary_table(path, data, points, variables):
    expected = points * variables * 8
    if len(data) < expected:
        raise RawError(path, f"data block truncated, {len(data)} of {expected} bytes")
    if len(data) > expected:
        raise RawError(path, f"{len(data) - expected} bytes after the data block, more than one plot")
    return np.frombuffer(data, dtype="<f8").reshape(points, variables)


def ascii_table(path, data, points, variables):
    tokens = data.decode("ascii", errors="replace").split()
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawError(path, f"data block truncated, {len(tokens)} of {expected} numbers")
    if len(tokens) > expected:
        raise RawError(path, f"{len(tokens) - expected} numbers after the data block, more than one plot")

    # each point is its index followed by one number per variable
    table = np.array(tokens).reshape(points, variables + 1)
    labels = table[:, 0] != np.arange(points).astype(str)
    if np.any(labels):
        point = int(np.argmax(labels))
        raise RawError(path, f"point {point} is labelled '{table[point, 0]}'")
    try:
        return table[:, 1:].astype(float)
    except ValueError as error:
        raise RawError(path, f"unreadable number ({error})") from None


def read(path):
    """Return (time, vectors) of a real transient raw file, vectors keyed by normalised name."""
    if not os.path.isfile(path):
        raise RawError(path, "no such file")
    with open(path, "rb") as handle:
        content = handle.read()

    # check the header
    fields, names, form, offset = split_header(path, content)
    for key in REQUIRED_FIELDS:
        if key not in fields:
            raise RawError(path, f"header has no '{key}' field")
    if not fields["plotname"].lower().startswith("transient"):
        raise RawError(path, f"plot '{fields['plotname']}' is not a transient analysis")
    if "complex" in fields["flags"].lower() or "real" not in fields["flags"].lower():
        raise RawError(path, f"flags '{fields['flags']}', only real data is read")
    variables = header_count(path, fields, "no. variables")
    points = header_count(path, fields, "no. points")
    if len(names) != variables:
        raise RawError(path, f"{len(names)} variables listed, header says {variables}")
    if not names or names[0].lower() != "time":
        raise RawError(path, "the first variable is not time")
    if points < MIN_POINTS:
        raise RawError(path, f"{points} points, at least {MIN_POINTS} needed")

    # read the data block
    data = content[offset:]
    if form == "binary":
        table = binary_table(path, data, points, variables)
    else:
        table = ascii_table(path, data, points, variables)
    if not np.all(np.isfinite(table)):
        raise RawError(path, "non-finite value in the data")

    time = table[:, 0].copy()
    if np.any(np.diff(time) < 0):
        raise RawError(path, "time runs backwards")

    # key the vectors by normalised name
    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        key = normalise(name)
        if key in vectors:
            raise RawError(path, f"two vectors are named '{key}'")
        vectors[key] = table[:, column].copy()
    return time, vectors
