"""Reader for ngspice binary raw files."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {name: array} for the first plot of a real binary raw file, with names in lower case."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no variable or point count") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")
    if points < 1:
        raise RawError(f"{path}: no points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
