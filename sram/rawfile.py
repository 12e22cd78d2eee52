"""Reader for ngspice raw files (binary or ascii, real transient data)."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array}; names are lower case, e.g. 'time', 'v(clk)'."""
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "-1"))
            if count <= 0:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: no point count") from error
    width = len(names)
    if width == 0 or points <= 0:
        raise RawFileError(f"{path}: empty plot")

    if kind == "Binary":
        needed = points * width * 8
        if len(data) - position < needed:
            raise RawFileError(f"{path}: {len(data) - position} bytes of data, {needed} expected")
        table = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
        table = table.reshape(points, width)
    else:
        tokens = data[position:].split()
        if len(tokens) < points * (width + 1):
            raise RawFileError(f"{path}: ascii data cut short")
        try:
            values = [float(token) for index, token in enumerate(tokens[: points * (width + 1)])
                      if index % (width + 1) != 0]
        except ValueError as error:
            raise RawFileError(f"{path}: garbled ascii value") from error
        table = np.array(values).reshape(points, width)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(waves, name):
    """Look up a node as v(name) or a plain name; a missing one raises."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise RawFileError(f"vector {name} is not in the raw file")
