"""Reader for ngspice raw files, binary or ASCII."""
import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array} of the last plot in the file."""
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise RawError(f"{path} is empty")
    plots, at = [], 0
    while at < len(data):
        header, names, at, kind, points, complex_ = _header(data, at, path)
        width = len(names)
        if kind == "binary":
            itemsize = 16 if complex_ else 8
            size = points * width * itemsize
            if at + size > len(data):
                raise RawError(f"{path}: binary data cut short ({len(data) - at} of {size} bytes)")
            values = np.frombuffer(data[at:at + size], dtype=np.complex128 if complex_ else np.float64)
            values = values.reshape(points, width)
            at += size
        else:
            values, at = _ascii_values(data, at, points, width, complex_, path)
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        while at < len(data) and data[at:at + 1] in (b"\n", b"\r"):
            at += 1
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots[-1]


def _header(data, at, path):
    names, kind, points, complex_, variables = [], None, None, False, None
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[at:end].decode(errors="replace").strip()
        at = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_ = "complex" in value.lower()
        elif key == "no. variables":
            variables = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if variables is None:
                raise RawError(f"{path}: Variables before No. Variables")
            for _ in range(variables):
                end = data.find(b"\n", at)
                words = data[at:end].decode(errors="replace").split()
                at = end + 1
                if len(words) < 2:
                    raise RawError(f"{path}: garbled variable line")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            kind = key
            break
    if points is None or not names:
        raise RawError(f"{path}: header lacks points or variables")
    return None, names, at, kind, points, complex_


def _ascii_values(data, at, points, width, complex_, path):
    text = data[at:].decode(errors="replace").split("\n")
    values = np.zeros((points, width), dtype=complex if complex_ else float)
    row, column, used = -1, 0, 0
    for line in text:
        used += len(line) + 1
        words = line.split()
        if not words:
            if row == points - 1 and column == width:
                break
            continue
        if column == width or row < 0:
            row, column = row + 1, 0
            words = words[1:]
        if row >= points:
            break
        for word in words:
            number = complex(*map(float, word.split(","))) if complex_ else float(word)
            values[row, column] = number
            column += 1
        if row == points - 1 and column == width:
            break
    if row != points - 1 or column != width:
        raise RawError(f"{path}: ASCII data cut short")
    return values, at + used
