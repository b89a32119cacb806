# ngspice raw file reader

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or garbled."""


def read(path):
    """Return a dict of named vectors from one real ngspice raw file (binary or ASCII)."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()

    # Split header and data
    header_end = -1
    for marker in (b"Binary:\n", b"Values:\n"):
        position = data.find(marker)
        if position >= 0:
            header_end = position
            break
    if header_end < 0:
        raise RawFileError(f"{path}: no Binary: or Values: section")
    binary = data[header_end:].startswith(b"Binary:")
    body = data[header_end + len(b"Binary:\n"):]
    header = data[:header_end].decode("ascii", errors="replace").splitlines()

    # Read the header fields
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variable names for {count} variables")
    if points < 2:
        raise RawFileError(f"{path}: only {points} points")

    # Read the values
    if binary:
        expected = points * count * 8
        if len(body) < expected:
            raise RawFileError(f"{path}: truncated, {len(body)} of {expected} data bytes")
        values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    else:
        try:
            numbers = [float(item.split()[-1]) for item in body.decode("ascii").split("\n") if item.strip()]
        except (ValueError, IndexError, UnicodeDecodeError) as error:
            raise RawFileError(f"{path}: unreadable ASCII values") from error
        if len(numbers) < points * count:
            raise RawFileError(f"{path}: truncated, {len(numbers)} of {points * count} values")
        values = np.array(numbers[:points * count]).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: values that are not finite")

    vectors = {name.lower(): values[:, index].copy() for index, name in enumerate(names)}
    time = vectors.get("time")
    if time is not None and np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return vectors
