"""Reader for ngspice raw files written with filetype=binary (real analyses)."""

import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """Return {vector name: numpy array} of the last plot in an ngspice binary raw file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error}") from error

    plots = []
    position = 0
    while position < len(blob):
        marker = blob.find(b"Binary:\n", position)
        if marker < 0:
            break
        header = blob[position:marker].decode("latin-1")
        names, points, flags = _parse_header(header, path)
        if "complex" in flags:
            raise RawFileError(f"{path}: complex data is not read here")
        start = marker + len(b"Binary:\n")
        size = 8 * len(names) * points
        if start + size > len(blob):
            raise RawFileError(f"{path}: data cut short ({len(blob) - start} of {size} bytes)")
        data = np.frombuffer(blob, dtype="<f8", count=len(names) * points, offset=start)
        plots.append(dict(zip(names, data.reshape(points, len(names)).T.copy())))
        position = start + size

    if not plots:
        raise RawFileError(f"{path}: no binary plot found")
    return plots[-1]


def _parse_header(header, path):
    lines = header.splitlines()
    fields = {}
    names = []
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            for entry in lines[index + 1:]:
                parts = entry.split()
                if len(parts) < 3:
                    break
                names.append(parts[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header has no usable variable or point count") from error
    if count != len(names) or count == 0:
        raise RawFileError(f"{path}: header lists {len(names)} variables, expects {count}")
    if points == 0:
        raise RawFileError(f"{path}: no points")
    return names, points, fields.get("flags", "")
