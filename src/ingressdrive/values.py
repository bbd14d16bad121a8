"""signoff's spec/values.csv of a sign-off run, read whole: every value at its point."""

import csv
import dataclasses
import math
import re
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
AREA = "the bounding box of "  # where signoff puts a row on the layout's area


class ValuesError(ValueError):
    """A values file that is missing, or any line of it that can't be read."""


_WHERE = re.compile(r"^(?P<process>\w+)(?P<rest>(?: \w+=[-\d.]+)*)(?: sample (?P<sample>\d+))?$")


def parse_where(text):
    """signoff's 'where' of a value ('fs temp=85 vdd=1.98 vddh=3.0 sample 16') as (process, {key: value}, seed)."""
    match = _WHERE.match(text.strip())
    if not match:
        raise ValuesError(f"a point of signoff's values is garbled: {text!r}")
    at = {}
    for item in match["rest"].split():
        key, value = item.split("=")
        at[key] = float(value)
    sample = match["sample"]
    return match["process"], at, None if sample is None else int(sample)


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    process: str | None  # None for a row on the layout
    at: dict
    sample: int | None
    value: float
    unit: str = ""


def volts(value):
    """A supply as signoff writes it in a point: 3.0, 1.8, 1.62."""
    return f"{value:.1f}" if abs(round(value, 1) - value) < 1e-9 else f"{value:g}"


def read(path):
    """Every Value of the file in its order. A missing file, another first line, or a line without five
    fields, a finite number or a readable point fails, so that a truncated or garbled file never gives a
    narrower range."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValuesError(f"{path} can't be read: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise ValuesError(f"{path} is not signoff's values: its first line is not {','.join(COLUMNS)}")

    found = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(COLUMNS):
            raise ValuesError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, _netlist = fields
        try:
            figure = float(value)
        except ValueError:
            raise ValuesError(f"{path}, line {number}: the value {value!r} is no number") from None
        if not math.isfinite(figure):
            raise ValuesError(f"{path}, line {number}: the value {value!r} is not finite")
        if where.startswith(AREA):
            found.append(Value(row, where, None, {}, None, figure, unit))
            continue
        try:
            process, at, sample = parse_where(where)
        except ValuesError:
            raise ValuesError(f"{path}, line {number}: {row} at {where!r}, which is garbled") from None
        found.append(Value(row, where, process, at, sample, figure, unit))
    return found
