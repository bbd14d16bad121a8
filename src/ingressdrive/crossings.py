"""Crossings study of ls18to33: the delay bench on the extracted cell where its ranges cross."""

import argparse
import concurrent.futures
import csv
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

from . import bench, ngspice, optimise, spec
from .values import volts

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/ls18to33.toml"
LIMITS = "signoff/ls18to33.limits.toml"
BENCH = "benches/ls18to33/delay.sp"
CELL = "ls18to33_c1p2"
VALUES = "build/signoff/ls18to33/spec/values.csv"
NOTE = "doc/crossings-ls18to33.md"
WORK = "build/crossings"
FIGURES = ("tplh_ns", "tphl_ns", "skew_ns", "trise_ns", "tfall_ns", "functional")
# The extracted netlist does not say which layer a resistor is drawn in, so every resistor takes the wider of
# the kit's metal and local-interconnect spreads (rm1 0.139 and 0.111 against 0.125 ohm/sq, rl1 15 %).
WIRING = 0.15
STEP = 0.10  # the wiring capacitance step of the sensitivity runs
BEGIN = "<!-- crossings table: written by `python -m ingressdrive crossings ls18to33`; do not edit -->"
END = "<!-- end of the crossings table -->"


class CrossingsError(RuntimeError):
    """A study that cannot run or whose run failed: a missing input, a garbled netlist line, a failed run."""


@dataclasses.dataclass(frozen=True)
class Crossing:
    """One run: the transistor corner and the point, the wiring's R and C factors, and a res/cap section."""
    name: str
    process: str
    temp: float
    vdd: float
    vddh: float
    r: float = 1.0
    c: float = 1.0
    rescap: str | None = None

    @property
    def conditions(self):
        text = f"{self.process}, {self.temp:g} C, {volts(self.vdd)} / {volts(self.vddh)} V"
        scaled = [f"{name} x {factor:g}" for name, factor in (("R", self.r), ("C", self.c)) if factor != 1.0]
        if scaled:
            text += ", wiring " + " and ".join(scaled)
        if self.rescap:
            text += f", res/cap {self.rescap}"
        return text

    @property
    def key(self):
        text = f"{self.process}_t{self.temp:g}_l{self.vdd:g}_h{self.vddh:g}_r{self.r:g}_c{self.c:g}"
        return text + (f"_{self.rescap}" if self.rescap else "")


# ---- wiring ---------------------------------------------------------------------------------------------------

_ELEMENT = re.compile(r"^(?P<name>[RC]\S*)\s+(?P<a>\S+)\s+(?P<b>\S+)\s+(?P<value>\S+)\s*$", re.I)


def scale_wiring(text, r_factor, c_factor):
    """The netlist text with every resistor's value times r_factor and every capacitor's times c_factor, each
    other line as it was. An R or C line that is not 'NAME NODE NODE VALUE' with a number fails."""
    out = []
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        if not line[:1] in ("R", "r", "C", "c"):
            out.append(line)
            continue
        match = _ELEMENT.match(line.rstrip("\n"))
        try:
            value = float(match["value"]) if match else None
        except ValueError:
            value = None
        if value is None:
            raise CrossingsError(f"line {number}: not a resistor or capacitor with a value: {line.strip()!r}")
        factor = r_factor if line[0] in "Rr" else c_factor
        ending = "\n" if line.endswith("\n") else ""
        out.append(f"{match['name']} {match['a']} {match['b']} {value * factor:.12g}{ending}")
    return "".join(out)


# ---- where the sign-off run is worst --------------------------------------------------------------------------

def worst_points(values):
    """{process: {"delay": (temp, vdd, vddh), "skew": (...)}}: for each process, the point of the greatest
    tplh or tphl and of the greatest skew among signoff's values [(row, process, where, seed, value)], the
    earlier point on a tie."""
    found = {}
    for row, process, where, seed, value in sorted(values, key=lambda entry: (entry[1], sorted(entry[2].items()))):
        kind = "delay" if row in ("tplh", "tphl") else "skew" if row == "skew" else None
        if kind is None or seed is not None:
            continue
        point = (where["temp"], where["vdd"], where["vddh"])
        best = found.setdefault(process, {}).get(kind)
        if best is None or value > best[1]:
            found[process][kind] = (point, value)
    return {process: {kind: entry[0] for kind, entry in kinds.items()} for process, kinds in found.items()}


def read_values(path):
    """signoff's values of the delay rows, as optimise.read_values; a missing file says how to make it."""
    if not Path(path).exists():
        raise CrossingsError(f"{path} is missing: the study takes its points from a sign-off run "
                             f"(`signoff run {CONFIG}` or `make test`)")
    try:
        return optimise.read_values(path, {"tplh", "tphl", "skew"})
    except optimise.SizingError as error:
        raise CrossingsError(str(error)) from None


def crossings(worst):
    """The study's runs, from worst_points()."""
    for process in ("ff", "ss", "fs", "sf"):
        if not {"delay", "skew"} <= set(worst.get(process, {})):
            raise CrossingsError(f"the sign-off run holds no delay or skew of process {process}")
    runs = [Crossing("slow and cold", "ss", -40, 1.62, 3.0), Crossing("slow and cold", "ss", -40, 1.62, 3.6),
            Crossing("fast and hot, low supplies", "ff", 85, 1.62, 3.0)]
    ways = {"ff": (1 + WIRING,), "ss": (1 - WIRING,), "fs": (1 + WIRING, 1 - WIRING), "sf": (1 + WIRING, 1 - WIRING)}
    for process, factors in ways.items():
        points = list(dict.fromkeys((worst[process]["delay"], worst[process]["skew"])))
        for point in points:
            kinds = [kind for kind in ("delay", "skew") if worst[process][kind] == point]
            label = f"{process}, worst {' and '.join(kinds)}"
            runs.append(Crossing(f"{label}, typical wiring", process, *point))
            for factor in factors:
                way = "high" if factor > 1 else "low"
                runs.append(Crossing(f"{label}, wiring {way}", process, *point, r=factor, c=factor))
    for process, section in (("ff", "hh"), ("ss", "ll")):
        runs.append(Crossing(f"{process}, worst delay, kit res/cap {'high' if section == 'hh' else 'low'}",
                             process, *worst[process]["delay"], rescap=section))
    for factor in (1 - STEP, 1 + STEP):
        runs.append(Crossing(f"ss, worst delay, wiring C x {factor:g}", "ss", *worst["ss"]["delay"], c=factor))
    runs.append(Crossing("typical, typical wiring", "tt", 27, 1.8, 3.3))
    for factor in (1 - STEP, 1 + STEP):
        runs.append(Crossing(f"typical, wiring C x {factor:g}", "tt", 27, 1.8, 3.3, c=factor))

    # one run for each set of conditions, under every name that asked for it
    merged = {}
    for crossing in runs:
        if crossing.key in merged:
            crossing = dataclasses.replace(crossing, name=f"{merged[crossing.key].name}; {crossing.name}")
        merged[crossing.key] = crossing
    return list(merged.values())


# ---- runs ---------------------------------------------------------------------------------------------------

def extracted(folder):
    """The cell as `signoff extract` gives it, and the driving buffer as signoff simulates it."""
    folder = Path(folder)
    relative = folder.resolve().relative_to(ROOT)
    done = subprocess.run(["signoff", "extract", CONFIG, CELL, "-j", "1", "--out", str(relative / "signoff"),
                           "--to", str(relative / "extracted")], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    cell = folder / "extracted" / f"{CELL}.spice"
    if done.returncode != 0 or not cell.exists():
        raise CrossingsError(f"signoff extract of {CELL} failed (exit {done.returncode}): "
                             f"{(done.stdout + done.stderr).strip()[-600:]}")
    try:
        driver = optimise.driver_netlist(folder)
    except optimise.SizingError as error:
        raise CrossingsError(str(error)) from None
    return cell.read_text(), driver.read_text()


def run(crossing, cell_text, driver_text, folder, cload="1.2p"):
    """The delay bench's figures at one crossing, one ngspice run in its own folder."""
    folder = Path(folder) / crossing.key
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(scale_wiring(cell_text, crossing.r, crossing.c) + "\n" + driver_text)
    params = {"vdd": crossing.vdd, "vddh": crossing.vddh, "cload": cload}
    text = bench.deck((ROOT / BENCH).read_text(), crossing.process, f"{crossing.temp:g}", params,
                      title=f"crossing {crossing.key}", cells="cells.spice", rescap=crossing.rescap)
    try:
        output = ngspice.run(text, folder, "run.sp", init=bench.SPICEINIT,
                             allow=bench.allowed(optimise.MAY_FAIL["delay"]))
        (folder / "run.log").write_text(output)
        return bench.parse_figures(output, FIGURES)
    except (ngspice.NgspiceError, bench.BenchError) as error:
        raise CrossingsError(f"crossing {crossing.name} ({crossing.conditions}) failed: {error}") from None


def judge(figures, limits):
    """{figure: (value, margin or None, met)} against the delay rows of the limits; margin as a share of the
    limit, None for a pass-or-fail row."""
    out = {}
    for figure in FIGURES:
        rows = limits.rows_of(f"delay.{figure}")
        if not rows:
            raise CrossingsError(f"the limits hold no row on delay.{figure}")
        value = figures[figure]
        met = all(row.holds(value) for row in rows)
        margins = [optimise.margin(row, value) for row in rows if optimise.measured(row)]
        out[figure] = (value, min(margins) if margins else None, met)
    return out


# ---- the note's table -----------------------------------------------------------------------------------------

def table(results, limits):
    """Markdown of [(crossing, figures)]: a row a crossing, each figure with its margin."""
    heads = []
    for figure in FIGURES:
        row = limits.rows_of(f"delay.{figure}")[0]
        bound = f"at most {row.max:g}" if row.max is not None else f"at least {row.min:g}"
        heads.append(f"{row.name} ({bound}{' ' + row.unit if row.unit != 'pass' else ''})")
    lines = ["| crossing | conditions | " + " | ".join(heads) + " | every row |",
             "|---|---|" + "---|" * len(FIGURES) + "---|"]
    for crossing, figures in results:
        judged = judge(figures, limits)
        cells = []
        for figure in FIGURES:
            value, margin, _met = judged[figure]
            cells.append(f"{value:g}" if margin is None else f"{value:.3f} ({margin * 100:.0f} %)")
        verdict = "met" if all(met for _v, _m, met in judged.values()) else "**missed**"
        lines.append(f"| {crossing.name} | {crossing.conditions} | " + " | ".join(cells) + f" | {verdict} |")
    return "\n".join(lines) + "\n"


def sensitivity(results):
    """Lines giving tplh, tphl and skew per 10 % of wiring capacitance, from the runs at C x 0.9 and x 1.1."""
    by_key = {crossing.key: figures for crossing, figures in results}
    lines = []
    for crossing, _figures in results:
        if crossing.c != 1 + STEP or crossing.r != 1.0:
            continue
        low = dataclasses.replace(crossing, c=1 - STEP)
        if low.key not in by_key:
            continue
        high, below = by_key[crossing.key], by_key[low.key]
        where = dataclasses.replace(crossing, c=1.0).conditions
        steps = {name: (high[f"{name}_ns"] - below[f"{name}_ns"]) / 2 * 1e3 for name in ("tplh", "tphl", "skew")}
        lines.append(f"| {where} | " + " | ".join(f"{value:+.1f} ps" for value in steps.values()) + " |")
    if not lines:
        raise CrossingsError("no pair of runs at wiring C x 0.9 and x 1.1")
    return ("| point | tplh per +10 % C | tphl per +10 % C | skew per +10 % C |\n|---|---|---|---|\n"
            + "\n".join(lines) + "\n")


def write_note(note, text):
    """Puts text between the note's BEGIN and END lines; a note without them fails."""
    note = Path(note)
    try:
        body = note.read_text()
    except OSError as error:
        raise CrossingsError(f"{note}: can't be read: {error.strerror}") from None
    if body.count(BEGIN) != 1 or body.count(END) != 1 or body.index(BEGIN) > body.index(END):
        raise CrossingsError(f"{note}: needs one line {BEGIN!r} and one {END!r} after it")
    head, rest = body.split(BEGIN)
    _old, tail = rest.split(END)
    note.write_text(head + BEGIN + "\n" + text + END + tail)


# ---- the command ----------------------------------------------------------------------------------------------

def study(workers, folder=WORK, values=VALUES, note=NOTE, progress=print):
    """Runs every crossing and writes the table into the note; returns the names of the crossings that miss a
    row."""
    limits = spec.read(ROOT / LIMITS)
    folder = ROOT / folder
    folder.mkdir(parents=True, exist_ok=True)
    runs = crossings(worst_points(read_values(ROOT / values)))
    cell_text, driver_text = extracted(folder)
    progress(f"{len(runs)} crossings on {workers} workers")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        figures = list(pool.map(lambda crossing: run(crossing, cell_text, driver_text, folder / "runs"), runs))
    results = list(zip(runs, figures))
    with open(folder / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "conditions", *FIGURES])
        for crossing, found in results:
            writer.writerow([crossing.name, crossing.conditions, *(found[name] for name in FIGURES)])
    write_note(ROOT / note, table(results, limits) + "\nWiring capacitance, runs at C x 0.9 and x 1.1 (R as "
               "extracted), the change per 10 %:\n\n" + sensitivity(results))
    return [crossing.name for crossing, found in results
            if not all(met for _v, _m, met in judge(found, limits).values())]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive crossings")
    parser.add_argument("design", choices=["ls18to33"])
    parser.add_argument("-j", type=int, default=2, help="runs at once")
    args = parser.parse_args(argv)
    try:
        missed = study(max(1, args.j))
    except (CrossingsError, spec.SpecError, OSError) as error:
        print(f"ingressdrive crossings: {error}", file=sys.stderr)
        return 1
    if missed:
        print(f"ingressdrive crossings: {len(missed)} crossings miss a row: {'; '.join(missed)}", file=sys.stderr)
        return 1
    print(f"every crossing meets every row of the delay bench; table in {NOTE}")
    return 0
