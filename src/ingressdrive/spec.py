"""Reads a block's locked limits file (signoff/NAME.limits.toml) into a Spec.

A Spec holds the file's kind and kit, its corners, its rows and the grid of PVT points at
which each row holds: a row's `at` (every combination of its values) over each of its
corners (all of the file's corners unless the row names some), the `at` values replacing
the corner's vdd, temp and params. The optimiser, the benches and the datasheet read the
limits through this module, so that they and signoff hold one set of limits.

This is the library's reader, not a validator of what signoff accepts: it refuses what the
library cannot use, each refusal a SpecError naming the file and the line.
"""

import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

from .kit import PROCESSES

KITS = ("sky130",)


class SpecError(ValueError):
    """A limits file that is missing, garbled, or holds what the library cannot use.

    path and line (1-based; None when the file could not be read) say where."""

    def __init__(self, path, line, what):
        self.path, self.line, self.what = str(path), line, what
        super().__init__(f"{path}:{line}: {what}" if line is not None else f"{path}: {what}")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    line: int


@dataclasses.dataclass(frozen=True)
class Point:
    """One PVT point: a corner with its vdd, temp and params (sorted (name, value) pairs) as a row sets them."""
    corner: str
    process: str
    temp: float
    vdd: float
    params: tuple

    def param(self, name):
        return dict(self.params)[name]


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    about: str
    at: dict  # {key: [values]}, each value list as written (a scalar becomes a list of one)
    samples: int  # 0: no mismatch run
    corners: tuple  # names of the corners the row holds at
    stretch: bool
    line: int
    extra: dict  # other keys of the row (reason, statistic, ...) as written

    def holds(self, value):
        """True when value meets both bounds."""
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclasses.dataclass(frozen=True)
class Bound:
    figure: str
    min: float | None
    max: float | None
    unit: str
    rows: tuple  # names of the rows that set it


@dataclasses.dataclass(frozen=True)
class Spec:
    path: str
    kind: str | None
    kit: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(name)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(name)

    def binding(self):
        return [row for row in self.rows if not row.stretch]

    def points(self, row):
        """The PVT points of one row (a Row or its name), in order: its corners as listed, then
        every combination of its `at` values in the order the keys are written."""
        row = row if isinstance(row, Row) else self.row(row)
        keys = list(row.at)
        found = []
        for name in row.corners:
            corner = self.corner(name)
            for values in itertools.product(*(row.at[key] for key in keys)):
                setting = {"vdd": corner.vdd, "temp": corner.temp, **corner.params, **dict(zip(keys, values))}
                vdd, temp = setting.pop("vdd"), setting.pop("temp")
                point = Point(corner.name, corner.process, temp, vdd, tuple(sorted(setting.items())))
                if point not in found:
                    found.append(point)
        return found

    def grid(self, rows=None):
        """The PVT points of the binding rows (or of the rows given), each once, in first-seen order."""
        found = {}
        for row in self.binding() if rows is None else rows:
            found.update(dict.fromkeys(self.points(row)))
        return list(found)

    def rows_of(self, figure, point=None, stretch=False):
        """The rows on a figure (binding ones only unless stretch), those that hold at point if given."""
        return [row for row in self.rows
                if row.figure == figure and (stretch or not row.stretch)
                and (point is None or point in self.points(row))]

    def bound(self, figure, point=None, stretch=False):
        """The bound on a figure: the greatest min and the least max of its rows (see rows_of)."""
        rows = self.rows_of(figure, point, stretch)
        if not rows:
            raise KeyError(f"{self.path} has no {'' if stretch else 'binding '}row on {figure}"
                           + (f" at {point}" if point is not None else ""))
        mins = [row.min for row in rows if row.min is not None]
        maxes = [row.max for row in rows if row.max is not None]
        return Bound(figure, max(mins) if mins else None, min(maxes) if maxes else None,
                     rows[0].unit, tuple(row.name for row in rows))


# Where things are written. tomllib gives no positions, so the lines are found in the text.

_HEADER = re.compile(r"^\s*\[\[?\s*([\w.\-\"']+)\s*\]\]?")


def _tables(text, kind):
    """[(header line, {key: line})] of each [[kind]] table, in order."""
    found = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        header = _HEADER.match(line)
        if header:
            current = {} if header[0].strip().startswith("[[") and header[1] == kind else None
            if current is not None:
                found.append((number, current))
            continue
        key = re.match(r"^\s*([\w\-]+)\s*=", line)
        if current is not None and key:
            current.setdefault(key[1], number)
    return found


def _top_line(text, key):
    for number, line in enumerate(text.splitlines(), 1):
        if _HEADER.match(line):
            break
        if re.match(rf"^\s*{re.escape(key)}\s*=", line):
            return number
    return 1


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class _Reader:
    def __init__(self, path, text):
        self.path, self.text = path, text

    def fail(self, line, what):
        raise SpecError(self.path, line, what)

    def table(self, kind, index, name):
        """(header line, {key: line}) of the index-th [[kind]] table, found by its name when it has one."""
        tables = _tables(self.text, kind)
        if isinstance(name, str):
            pattern = re.compile(rf"^\s*name\s*=\s*([\"']){re.escape(name)}\1\s*(#.*)?$")
            lines = self.text.splitlines()
            named = lambda table: "name" in table[1] and pattern.match(lines[table[1]["name"] - 1])
            if index < len(tables) and named(tables[index]):
                return tables[index]
            for table in tables:
                if named(table):
                    return table
        if index < len(tables):
            return tables[index]
        return 1, {}

    def line(self, kind, index, name, key=None):
        header, keys = self.table(kind, index, name)
        return keys.get(key, header)

    def entries(self, data, kind):
        entries = data.get(kind, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            self.fail(_top_line(self.text, kind), f"{kind} is not a list of [[{kind}]] tables")
        return entries

    def corner(self, index, entry):
        name = entry.get("name")
        where = lambda key=None: self.line("corner", index, name, key)
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                self.fail(where(), f"corner {name or index + 1} has no {key}")
        if not isinstance(name, str) or not name:
            self.fail(where("name"), f"corner {index + 1}: name {name!r} is not a word")
        if entry["process"] not in PROCESSES:
            self.fail(where("process"), f"corner {name}: process {entry['process']!r} is none of {' '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            if not _number(entry[key]):
                self.fail(where(key), f"corner {name}: {key} {entry[key]!r} is not a number")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            self.fail(where("params"), f"corner {name}: params is not a table")
        return Corner(name, entry["process"], entry["vdd"], entry["temp"], dict(params), where())

    def row(self, index, entry, corners):
        name = entry.get("name")
        where = lambda key=None: self.line("spec", index, name, key)
        label = f"row {name}" if isinstance(name, str) else f"row {index + 1}"
        if "name" not in entry:
            self.fail(where(), f"{label} has no name")
        if not isinstance(name, str) or not name:
            self.fail(where("name"), f"{label}: name {name!r} is not a word")
        if "figure" not in entry:
            self.fail(where(), f"{label} has no figure")
        if not isinstance(entry["figure"], str) or not entry["figure"]:
            self.fail(where("figure"), f"{label}: figure {entry['figure']!r} is not a name")
        if "min" not in entry and "max" not in entry:
            self.fail(where(), f"{label} has neither min nor max")
        for key in ("min", "max"):
            if key in entry and not _number(entry[key]):
                self.fail(where(key), f"{label}: {key} {entry[key]!r} is not a number")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            self.fail(where("at"), f"{label}: at is not a table")
        at = {key: list(value) if isinstance(value, list) else [value] for key, value in at.items()}
        for key, values in at.items():
            if not values:
                self.fail(where("at"), f"{label}: at {key} is an empty list")
            if key in ("vdd", "temp") and not all(_number(value) for value in values):
                self.fail(where("at"), f"{label}: at {key} {values!r} is not a number or list of numbers")
        samples = entry.get("samples", 0)
        if not isinstance(samples, int) or isinstance(samples, bool) or samples < 0:
            self.fail(where("samples"), f"{label}: samples {samples!r} is not a count")
        named = entry.get("corners", [corner.name for corner in corners])
        if not isinstance(named, list) or not named:
            self.fail(where("corners"), f"{label}: corners is not a list of corner names")
        known = [corner.name for corner in corners]
        for corner in named:
            if corner not in known:
                self.fail(where("corners"), f"{label}: corner {corner!r} is none of the file's ({' '.join(known)})")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            self.fail(where("stretch"), f"{label}: stretch {stretch!r} is not true or false")
        known_keys = {"name", "figure", "min", "max", "unit", "about", "at", "samples", "corners", "stretch"}
        return Row(name, entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                   entry.get("about", ""), at, samples, tuple(named), stretch, where(),
                   {key: value for key, value in entry.items() if key not in known_keys})

    def spec(self, data):
        kit = data.get("kit")
        if kit not in KITS:
            self.fail(_top_line(self.text, "kit"), f"kit {kit!r} is none of {' '.join(KITS)}")
        corners = [self.corner(index, entry) for index, entry in enumerate(self.entries(data, "corner"))]
        if not corners:
            self.fail(1, "no [[corner]]")
        rows = [self.row(index, entry, corners) for index, entry in enumerate(self.entries(data, "spec"))]
        for kind, items in (("corner", corners), ("row", rows)):
            seen = set()
            for item in items:
                if item.name in seen:
                    self.fail(item.line, f"a second {kind} named {item.name}")
                seen.add(item.name)
        return Spec(str(self.path), data.get("kind"), kit, tuple(corners), tuple(rows))


def read(path):
    """The Spec of a limits file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(path, None, f"can't be read: {getattr(error, 'strerror', None) or error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        match = re.search(r"at line (\d+)", str(error))
        line = int(match[1]) if match else max(1, len(text.splitlines()))
        raise SpecError(path, line, f"garbled TOML: {error}") from None
    return _Reader(path, text).spec(data)
