"""ngspice raw file reader"""

import numpy as np


class RawFileError(Exception):
    pass


def _header_value(lines, key, path):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1].strip()
    raise RawFileError(f"{path}: no '{key}' line in the raw file header")


def read(path):
    """Return the first plot of a binary raw file as {name: array}."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: not a binary ngspice raw file (no 'Binary:' section)")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: raw file header is not text") from None

    flags = _header_value(lines, "Flags", path)
    if "complex" in flags:
        raise RawFileError(f"{path}: complex plots are not read here")
    try:
        count = int(_header_value(lines, "No. Variables", path))
        points = int(_header_value(lines, "No. Points", path))
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None

    # variable names follow the Variables line, one a line
    try:
        start = lines.index("Variables:") + 1
    except ValueError:
        raise RawFileError(f"{path}: no 'Variables:' section") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        # ngspice wraps some device vectors as i(@...) or v(@...)
        name = fields[1]
        if name[:3] in ("i(@", "v(@") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} announced")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected:
        raise RawFileError(f"{path}: truncated, {len(body)} of {expected} bytes of data")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
