import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of one ngspice raw file (binary or ascii, real or complex), by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            kind = line
            break
        if line.startswith("Variables:"):
            count = _count(header, path)
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    count = _count(header, path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no point count") from error
    complex_data = "complex" in header.get("Flags", "")
    width = 2 if complex_data else 1

    if kind == "Binary:":
        need = points * count * width * 8
        block = data[position:position + need]
        if len(block) != need or points == 0:
            raise RawError(f"{path}: {len(block)} bytes of data, {need} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
    else:
        table = _ascii(data[position:].decode("ascii", "replace"), points, count, width, path)

    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, path):
    try:
        return int(header["No. Variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable count") from error


def _ascii(text, points, count, width, path):
    numbers = []
    tokens = text.split()
    index = 0
    for point in range(points):
        if index >= len(tokens) or tokens[index] != str(point):
            raise RawError(f"{path}: point {point} missing")
        index += 1
        for _ in range(count):
            if index >= len(tokens):
                raise RawError(f"{path}: data ends at point {point}")
            parts = tokens[index].split(",")
            if len(parts) != width:
                raise RawError(f"{path}: bad value {tokens[index]}")
            try:
                numbers.extend(float(part) for part in parts)
            except ValueError as error:
                raise RawError(f"{path}: bad value {tokens[index]}") from error
            index += 1
    if points == 0:
        raise RawError(f"{path}: no points")
    return np.array(numbers).reshape(points, count * width)
