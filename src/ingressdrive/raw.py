"""Reader of ngspice raw files, binary and ascii, real data."""

import array
import sys
from pathlib import Path


class RawError(ValueError):
    """A raw file that is missing, cut short, garbled, or not of real data."""


def read(path):
    """The plots of a raw file as [{"title", "plotname", "vectors": {name: [values]}}], in the file's order.
    Vector names are as ngspice writes them (time, v(in), i(vh)), in lower case."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: can't be read: {error.strerror}") from None
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: holds no plot")
    return plots


def vectors(path, names, plot=-1):
    """{name: [values]} of the named vectors (and time) of one plot, the last by default; an absent one fails."""
    found = read(path)[plot]["vectors"]
    missing = [name for name in ("time", *names) if name.lower() not in found]
    if missing:
        raise RawError(f"{path}: no vector {', '.join(missing)} (has {', '.join(found)})")
    return {name: found[name.lower()] for name in ("time", *names)}


def _line(data, offset, path):
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{path}: the header ends in the middle of a line")
    try:
        return data[offset:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: the header holds bytes that are not text") from None


def _plot(data, offset, path):
    header, names = {}, []
    while True:
        line, offset = _line(data, offset, path)
        key, _sep, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _index in range(count):
                line, offset = _line(data, offset, path)
                words = line.split()
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawError(f"{path}: variable line {line!r} is garbled")
                names.append(words[1].lower())
            continue
        if not _sep:
            raise RawError(f"{path}: header line {line!r} is garbled")
        header[key] = value.strip()
    flags = header.get("flags", "").lower().split()
    if "real" not in flags:
        raise RawError(f"{path}: only real data is read, not flags {header.get('flags')!r}")
    points = _count(header, "no. points", path)
    if not names or len(names) != _count(header, "no. variables", path):
        raise RawError(f"{path}: the header names {len(names)} variables")
    if key == "binary":
        values, offset = _binary(data, offset, len(names), points, path)
    else:
        values, offset = _ascii(data, offset, len(names), points, path)
    columns = {name: values[index::len(names)] for index, name in enumerate(names)}
    return {"title": header.get("title", ""), "plotname": header.get("plotname", ""), "vectors": columns}, offset


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header has no whole number '{key}'") from None
    if value < 0:
        raise RawError(f"{path}: '{key}' is {value}")
    return value


def _binary(data, offset, width, points, path):
    size = 8 * width * points
    if len(data) - offset < size:
        raise RawError(f"{path}: {points} points of {width} doubles need {size} bytes, "
                       f"{len(data) - offset} are left: the file is cut short")
    values = array.array("d")
    values.frombytes(data[offset:offset + size])
    if sys.byteorder != "little":
        values.byteswap()
    return list(values), offset + size


def _ascii(data, offset, width, points, path):
    values = []
    for point in range(points):
        for index in range(width):
            line, offset = _data_line(data, offset, point, points, path)
            words = line.split()
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: point {point} starts with {line!r}")
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"{path}: point {point}, variable {index}: {line!r} is garbled")
            try:
                values.append(float(words[0]))
            except ValueError:
                raise RawError(f"{path}: point {point}, variable {index}: {words[0]!r} is not a number") from None
    while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r"):
        offset += 1
    return values, offset


def _data_line(data, offset, point, points, path):
    """The next line that is not blank, and the offset after it."""
    while offset < len(data):
        end = data.find(b"\n", offset)
        end = len(data) if end < 0 else end
        line = data[offset:end].decode("ascii", "replace").strip()
        offset = end + 1
        if line:
            return line, offset
    raise RawError(f"{path}: the data end at point {point} of {points}: the file is cut short")
