"""The inner points of a sizing: the bench and PVT point of each run, chosen from a sweep by behaviour."""

import dataclasses

from .. import kit, spec, values
from .judging import MARGIN, margin, measured
from .limits import SizingError
from .runs import BENCHES


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    """A bench at one PVT point; seed names a mismatch sample (signoff's sample number), None for none."""
    bench: str
    process: str
    temp: float
    vdd: float
    vddh: float
    seed: int | None = None

    @property
    def key(self):
        text = f"{self.bench}_{self.process}_t{self.temp:g}_l{self.vdd:g}_h{self.vddh:g}"
        return text + (f"_s{self.seed}" if self.seed is not None else "")

    def as_dict(self):
        return {"bench": self.bench, "process": self.process, "temp": self.temp, "vdd": self.vdd,
                "vddh": self.vddh, "seed": self.seed}

    @classmethod
    def from_dict(cls, entry):
        try:
            seed = entry.get("seed")
            return cls(str(entry["bench"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]),
                       float(entry["vddh"]), None if seed is None else int(seed))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise SizingError(f"an inner point is garbled: {entry!r}") from None


# Figures of binding rows that a bench's post script prints: the sizing's runs call no post script.
NOT_PRINTED = ("delay.parser_gap_ps",)


def bench_rows(limits):
    """The names of the binding rows that the sizing's benches print."""
    return {row.name for row in limits.binding()
            if row.figure.split(".")[0] in BENCHES and row.figure not in NOT_PRINTED}


def read_values(path, rows):
    """[(row, process, {temp, vdd, vddh}, seed, value)] of the named rows in signoff's spec/values.csv, read whole
    by ingressdrive.values; a file without any of them, or any line that can't be read, fails."""
    try:
        entries = values.read(path)
    except values.ValuesError as error:
        raise SizingError(str(error)) from None
    found = [(entry.row, entry.process, entry.at, entry.sample, entry.value) for entry in entries if entry.row in rows]
    if not found:
        raise SizingError(f"{path}: none of the rows {', '.join(sorted(rows))}")
    return found


def worst_points(limits, values):
    """The inner set by behaviour: for each binding row run by a bench, the point (with its mismatch sample) where
    a sweep's figure is worst, and every point where it fails. values: read_values(). Returns sorted [Point]."""
    chosen, named = set(), bench_rows(limits)
    for row in limits.binding():
        bench_name = row.figure.split(".")[0]
        if row.name not in named:
            continue
        mine = [entry for entry in values if entry[0] == row.name]
        if not mine:
            raise SizingError(f"the sweep holds no value of row {row.name}")
        sign = 1 if row.max is not None else -1  # worst: the greatest under a max, the least over a min
        worst = max(mine, key=lambda entry: (sign * entry[4], _order(entry)))
        for name, process, where, seed, value in mine:
            if (name, process, where, seed, value) == worst or not row.holds(value):
                chosen.add(_point(bench_name, process, where, seed, limits, row))
    return sorted(chosen)


def failing_points(limits, values, keep_margin=False):
    """[(row name, Point, value)] of every value of a sweep that fails its binding row, or with keep_margin that
    keeps less than MARGIN of a measured row's limit."""
    found = []
    for name, process, where, seed, value in values:
        try:
            row = limits.row(name)
        except (KeyError, spec.SpecError):
            raise SizingError(f"the sweep holds row {name}, which the limits do not") from None
        if row.stretch or row.figure.split(".")[0] not in BENCHES:
            continue
        short = keep_margin and measured(row) and margin(row, value) < MARGIN
        if short or not row.holds(value):
            found.append((name, _point(row.figure.split(".")[0], process, where, seed, limits, row), value))
    return found


def worst_of_each_row(limits, found):
    """The point of each row's worst value among failing_points() [(row name, Point, value)], the earlier point
    on a tie."""
    chosen = {}
    for name, point, value in sorted(found, key=lambda entry: (entry[0], entry[1])):
        worse = value if limits.row(name).max is not None else -value
        if name not in chosen or worse > chosen[name][0]:
            chosen[name] = (worse, point)
    return sorted(point for _worse, point in chosen.values())


def _order(entry):
    """A fixed order among equal values: by process, then the point's numbers, then the sample."""
    _name, process, where, seed, _value = entry
    return (process, tuple(sorted(where.items())), -1 if seed is None else seed)


def _point(bench_name, process, where, seed, limits, row):
    corner = [c for c in limits.corners if c.process == process]
    if not corner:
        raise SizingError(f"row {row.name}: no corner of process {process}")
    params = dict(corner[0].params)
    return Point(bench_name, process, float(where.get("temp", corner[0].temp)), float(where.get("vdd", corner[0].vdd)),
                 float(where.get("vddh", params.get("vddh"))), seed)


def contention_point(limits):
    """The flip check's point: the slow-N/fast-P section (found by measured current), the coldest temperature and
    the least VDDL and greatest VDDH that the delay rows name."""
    row = limits.row("tplh")
    at = row.at
    return Point("delay", kit.slow_n_fast_p(), float(min(at["temp"])), float(min(at["vdd"])),
                 float(max(at["vddh"])))
