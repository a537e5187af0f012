# ============================================================================
# rawfile.py : reader of ngspice raw waveform files
# ============================================================================

import numpy as np


class RawFileError(Exception):
    pass


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: truncated header")
    try:
        line = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header") from None
    return line.rstrip("\r"), end + 1


def _count(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no '{key}'")
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: garbled '{key}': {header[key]!r}") from None
    if value < 1:
        raise RawFileError(f"{path}: '{key}' is {value}")
    return value


def _parse_header(data, path):
    header = {}
    names = []
    position = 0
    while True:
        line, position = _next_line(data, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key = key.strip()

        if key in ("Binary", "Values"):
            if "Variables" not in header:
                raise RawFileError(f"{path}: no variable list before data")
            return header, names, key, position

        header[key] = value.strip()
        if key != "Variables":
            continue

        # Variable list
        count = _count(header, "No. Variables", path)
        for index in range(count):
            line, position = _next_line(data, position, path)
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(index):
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            name = fields[1].lower()
            if name in names:
                raise RawFileError(f"{path}: vector {name} appears twice")
            names.append(name)


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def _check_tail(tail, path):
    tail = tail.lstrip()
    if tail and not tail.startswith(b"Title:"):
        raise RawFileError(f"{path}: garbled data after the last point")


def _binary(data, position, points, variables, path):
    size = points * variables * 8
    if len(data) - position < size:
        raise RawFileError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
    _check_tail(data[position + size:], path)
    values = np.frombuffer(data, dtype="<f8", count=points * variables, offset=position)
    return values.reshape(points, variables)


def _ascii(data, position, points, variables, path):
    # A second plot may follow in the same file, so stop at its title.
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end
    tokens = data[position:end].split()
    size = points * (variables + 1)
    if len(tokens) < size:
        raise RawFileError(f"{path}: truncated, {len(tokens)} of {size} data fields")
    if len(tokens) > size:
        raise RawFileError(f"{path}: garbled data, {len(tokens)} fields where {size} were expected")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, variables + 1)
    except ValueError:
        raise RawFileError(f"{path}: garbled number in data") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawFileError(f"{path}: garbled point numbering")
    return table[:, 1:]


# ----------------------------------------------------------------------------
# Public interface
# ----------------------------------------------------------------------------

def read(path, names=None):
    """Return the first plot of a real ngspice raw file as a dict of arrays.

    With names, only those vectors are returned, under the names asked for.
    """
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")

    header, variable_names, kind, position = _parse_header(data, path)
    flags = header.get("Flags", "").lower().split()
    if "real" not in flags:
        raise RawFileError(f"{path}: only real data is read (flags {header.get('Flags')!r})")
    points = _count(header, "No. Points", path)
    variables = len(variable_names)

    if kind == "Binary":
        table = _binary(data, position, points, variables, path)
    else:
        table = _ascii(data, position, points, variables, path)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds a value that is not finite")

    vectors = {name: table[:, index].copy() for index, name in enumerate(variable_names)}
    if "time" in vectors and np.any(np.diff(vectors["time"]) < 0):
        raise RawFileError(f"{path}: garbled data, time runs backwards")
    if names is None:
        return vectors
    return select(vectors, names, path)


def select(vectors, names, source=None):
    """Pick vectors by plain name, also matching the v(...) and i(...) forms."""
    picked = {}
    for name in names:
        key = find(vectors, name)
        if key is None:
            prefix = f"{source}: " if source else ""
            raise RawFileError(f"{prefix}no vector '{name}'")
        picked[name] = vectors[key]
    return picked


def find(vectors, name):
    name = name.lower()
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return key
    return None
