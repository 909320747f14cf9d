"""Read ngspice's binary raw files."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name: array} for the one real plot in a binary raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split("\t")[2] for entry in lines[number + 1:] if entry.startswith("\t")]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header without variable and point counts") from None
    if "real" not in fields.get("Flags", ""):
        raise RawError(f"{path}: only real plots are read, this one is {fields.get('Flags')!r}")
    if len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} variables, expected {count}")
    body = data[marker + len(b"Binary:\n"):]
    size = count * points * 8
    if len(body) < size or points == 0:
        raise RawError(f"{path}: {len(body)} bytes of data, expected {size}")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, column].copy() for column, name in enumerate(names)}
