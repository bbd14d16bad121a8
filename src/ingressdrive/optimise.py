"""The sizing step of ls18to33: a seeded Optuna search over batches of ngspice runs, margin first."""

import concurrent.futures
import copy
import csv
import dataclasses
import json
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import bench, circuit, estimate, kit, netlist, ngspice, spec

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/ls18to33.toml"
LIMITS = "signoff/ls18to33.limits.toml"
BENCHES = {name: f"benches/ls18to33/{name}.sp" for name in ("delay", "power", "powerup", "fast")}
MAY_FAIL = {"delay": ("tout", "t10", "t90")}
DRIVER = "sky130_fd_sc_hd__buf_2"
TARGETS = {"delay_ns": 1.2, "skew_ns": 0.15, "transition_ns": 0.8, "iavg_cvf": 1.10, "area_um2": 200.0}
MARGIN = 0.4  # every binding row of a measured figure keeps this share of its limit at the inner points
AIM_ROWS = ("tplh", "tphl", "skew", "trise", "tfall", "iavg")
AREA_ROW = "area"  # its maximum, less MARGIN, caps a candidate's planned area
FLIP_MARGIN = 2.0
RESET_MARGIN = 1.5  # estimate.reset_margin: the hand sizes' 1.84 held every sample, 0.99 failed one
F_HZ = 2e6
ROUNDING = {"_ns": 3, "_na": 2, "_ua": 3, "_pct": 3, "functional": 0}


class SizingError(RuntimeError):
    """A sizing that cannot go on: a garbled input, an infeasible bound, a failed run, rounds spent."""


# ---- points -----------------------------------------------------------------------------------------------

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


_WHERE = re.compile(r"^(?P<process>\w+)(?P<rest>(?: \w+=[-\d.]+)*)(?: sample (?P<sample>\d+))?$")


def parse_where(text):
    """signoff's 'where' of a value ('fs temp=85 vdd=1.98 vddh=3.0 sample 16') as (process, {key: value}, seed)."""
    match = _WHERE.match(text.strip())
    if not match:
        raise SizingError(f"a point of signoff's values is garbled: {text!r}")
    values = {}
    for item in match["rest"].split():
        key, value = item.split("=")
        values[key] = float(value)
    sample = match["sample"]
    return match["process"], values, None if sample is None else int(sample)


# Figures of binding rows that a bench's post script prints: the sizing's runs call no post script.
NOT_PRINTED = ("delay.parser_gap_ps",)


def bench_rows(limits):
    """The names of the binding rows that the sizing's benches print."""
    return {row.name for row in limits.binding()
            if row.figure.split(".")[0] in BENCHES and row.figure not in NOT_PRINTED}


def read_values(path, rows):
    """[(row, process, {temp, vdd, vddh}, seed, value)] of the named rows in signoff's spec/values.csv; a file
    without any of them, or a garbled line of one, fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: can't be read: {error.strerror}") from None
    table = list(csv.DictReader(text.splitlines()))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise SizingError(f"{path}: not signoff's values (row, where, value)")
    found = []
    for entry in table:
        if entry["row"] not in rows:
            continue
        process, values, seed = parse_where(entry["where"])
        try:
            value = float(entry["value"])
        except ValueError:
            raise SizingError(f"{path}: row {entry['row']} at {entry['where']} has no number: {entry['value']!r}")
        found.append((entry["row"], process, values, seed, value))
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


# ---- candidates ---------------------------------------------------------------------------------------------

# searched sizes (um), stage count and taper, on their grids
SPACE = {
    "latch_n_w": (2.0, 8.0, 0.1),
    "latch_p_w": (0.42, 2.0, 0.02),
    "out_n_w": (8.0, 48.0, 0.5),
    "out_p_w": (16.0, 96.0, 1.0),
    "stages": (2, 4, 1),
    "taper": (2.5, 6.0, 0.25),
    "reset_w": (0.42, 2.0, 0.02),
    "sense_w": (0.5, 2.0, 0.1),
}
FINGER_W = 4.0  # um: a chain device's nominal finger, which the floorplan refolds to its row


def _grid(value, step):
    return round(round(value / step) * step, 6)


def _w(total, fingers):
    """One finger's width for a total, on the 10 nm grid, at least the kit's minimum."""
    return max(0.42, round(math.floor(total / fingers * 100 + 1e-9) / 100, 2))


def _stage(total):
    fingers = max(1, math.ceil(total / FINGER_W - 1e-9))
    return {"w": _w(total, fingers), "l": 0.5, "nf": fingers}


def candidate(base, params):
    """A sizes dict: base with the searched sizes of params put in. The chain hangs on X with an odd number of
    stages and on Y with an even one, so that OUT stays in phase with IN."""
    sizes = copy.deepcopy(base)
    for key in SPACE:
        if key not in params:
            raise SizingError(f"candidate without {key}")
    sizes["latch"]["n"] = {"w": _w(params["latch_n_w"], 2), "l": 0.5, "nf": 2}
    sizes["latch"]["p"] = {"w": _w(params["latch_p_w"], 1), "l": 0.5, "nf": 1}
    count, taper = int(params["stages"]), params["taper"]
    stages = []
    for index in range(count):
        scale = taper ** (count - 1 - index)
        stages.append({"n": _stage(params["out_n_w"] / scale), "p": _stage(params["out_p_w"] / scale)})
    sizes["chain"] = {"from": "X" if count % 2 else "Y", "stages": stages}
    sizes["detect"]["reset"] = {"w": _w(params["reset_w"], 1), "l": 0.5, "nf": 1}
    sizes["detect"]["sense"] = {"w": _w(params["sense_w"], 1), "l": sizes["detect"]["sense"]["l"], "nf": 1}
    return sizes


def params_of(sizes):
    """The searched sizes of a sizes dict (the inverse of candidate, on the grid)."""
    stages = sizes["chain"]["stages"]
    last, before = stages[-1], stages[-2]
    out_n = last["n"]["w"] * last["n"]["nf"]
    found = {"latch_n_w": sizes["latch"]["n"]["w"] * sizes["latch"]["n"]["nf"],
             "latch_p_w": sizes["latch"]["p"]["w"] * sizes["latch"]["p"]["nf"],
             "out_n_w": out_n, "out_p_w": last["p"]["w"] * last["p"]["nf"], "stages": len(stages),
             "taper": out_n / (before["n"]["w"] * before["n"]["nf"]),
             "reset_w": sizes["detect"]["reset"]["w"], "sense_w": sizes["detect"]["sense"]["w"]}
    return {key: min(max(_grid(value, SPACE[key][2]), SPACE[key][0]), SPACE[key][1]) for key, value in found.items()}


def planned_area(sizes):
    """The cell's area in um^2 from its sizes, by the floorplan's arithmetic (no drawing)."""
    from .layout import floorplan
    return round(floorplan.plan(circuit.ls18to33(sizes)).area_um2, 3)


def area_cap(limits):
    """The greatest planned area a candidate may have: the area row's maximum less MARGIN."""
    try:
        row = limits.row(AREA_ROW)
    except (KeyError, spec.SpecError):
        raise SizingError(f"the limits hold no row {AREA_ROW}, which caps a candidate's area") from None
    if row.max is None:
        raise SizingError(f"row {AREA_ROW} has no maximum to cap a candidate's area")
    return round(row.max * (1 - MARGIN), 3)


def flip_ok_by_estimate(sizes, figures):
    """The estimate's verdict before any run: the latch pull-downs are at least FLIP_MARGIN times the width below
    which the latch cannot flip at the contention point, and the detector's reset out-pulls the latch PMOS on Y
    there by RESET_MARGIN."""
    cell = circuit.ls18to33(sizes)
    return (estimate.flip_margin(cell, figures) >= FLIP_MARGIN
            and estimate.reset_margin(cell, figures) >= RESET_MARGIN)


# ---- one batch of trials ---------------------------------------------------------------------------------------

def _round_figure(name, value):
    for suffix, digits in ROUNDING.items():
        if name.endswith(suffix):
            return round(value, digits)
    return round(value, 6)


def cload_of(sizes):
    """The cell's load in pF from its sizes (cload_pf): a finite number above zero, or a SizingError."""
    value = sizes.get("cload_pf") if isinstance(sizes, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"cload_pf = {value!r} is no load: a number of pF above zero is needed")
    return float(value)


def _deck(bench_text, point, cells_path, title, cload_pf):
    """One run of a bench at point on the cells in cells_path, built by ingressdrive.bench as signoff builds it."""
    params = {"vdd": point.vdd, "vddh": point.vddh, "cload": f"{cload_pf:g}p"}
    return bench.deck(bench_text, point.process, f"{point.temp:g}", params, title=f"{title} {point.key}",
                      cells=cells_path, seed=point.seed)


class Runner:
    """spicelib's SimRunner with the ngspice simulator: one runner a worker, each in its own folder with a
    one-thread .spiceinit; run(jobs) runs [(name, deck text, may_fail)] and returns {name: figures}."""

    def __init__(self, folder, workers):
        import logging
        from spicelib import SimRunner
        from spicelib.simulators.ngspice_simulator import NGspiceSimulator
        # spicelib logs a missing raw file for every run (the benches write none); failures are found below
        logging.getLogger("spicelib").setLevel(logging.CRITICAL)
        self.folder = Path(folder).resolve()
        self.workers = []
        for index in range(workers):
            place = self.folder / f"worker{index}"
            place.mkdir(parents=True, exist_ok=True)
            (place / ".spiceinit").write_text("".join(line + "\n" for line in bench.SPICEINIT))
            # no time limit (spicelib asks for a number; infinity is none): a run's length is bounded by its
            # deck's steps, not by seconds
            self.workers.append(SimRunner(simulator=NGspiceSimulator, parallel_sims=1, output_folder=place,
                                          cwd=place, timeout=math.inf))

    def run(self, jobs):
        tasks = []
        for index, (name, text, may_fail) in enumerate(jobs):
            runner = self.workers[index % len(self.workers)]
            deck = runner.output_folder / f"{name}.sp"
            deck.write_text(text)
            runner.run(deck, run_filename=f"{name}_run.sp", exe_log=True, wait_resource=True)
            tasks.append((name, runner.output_folder / f"{name}_run.log", runner.output_folder / f"{name}_run.exe.log",
                          may_fail))
        for runner in self.workers:
            runner.wait_completion()
        results = {}
        for name, log, exe_log, may_fail in tasks:
            try:
                text = log.read_text()
            except OSError:
                raise SizingError(f"run {name}: ngspice wrote no log ({log})") from None
            extra = exe_log.read_text() if exe_log.exists() else ""
            errors = ngspice.error_lines(text + "\n" + extra, bench.allowed(may_fail))
            if errors:
                raise SizingError(f"run {name} failed: {errors[0]}; see {log}")
            try:
                found = ngspice.figures(text)
            except ngspice.NgspiceError as error:
                raise SizingError(f"run {name}: {error}; see {log}") from None
            results[name] = {key: _round_figure(key, value) for key, value in found.items()}
        return results


def _extract(sizes, folder):
    """Writes the candidate's schematic and layout in folder, extracts it with `signoff extract`, and returns
    (extracted netlist, schematic, area in um^2)."""
    from .layout import cells
    folder.mkdir(parents=True, exist_ok=True)
    cell = circuit.ls18to33(sizes)
    schematic = netlist.write(cell, folder / "cell.spice")
    layout, _top, facts = cells.build(cell)
    layout.write(str(folder / "cell.gds"))
    config = folder / "trial.toml"
    relative = folder.resolve().relative_to(ROOT)
    config.write_text("\n".join([
        f'include = "{LIMITS}"', 'name = "trial"', "[[cell]]", f'name = "{cell.name}"',
        f'layout = "{relative}/cell.gds"', f'schematic = "{relative}/cell.spice"',
        'ports = "IN OUT VDDL VDDH VSS"', 'parasitics = "rc"', ""]))
    done = subprocess.run(["signoff", "extract", str(relative / "trial.toml"), cell.name, "-j", "1",
                           "--out", str(relative / "signoff"), "--to", str(relative / "extracted")],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    extracted = folder / "extracted" / f"{cell.name}.spice"
    if done.returncode != 0 or not extracted.exists():
        raise SizingError(f"signoff extract of {folder} failed (exit {done.returncode}): "
                          f"{(done.stdout + done.stderr).strip()[-600:]}")
    return extracted, schematic, round(facts["area_um2"], 3)


def driver_netlist(folder):
    """The driving buffer as signoff simulates it, extracted from the kit's layout by `signoff extract` once."""
    path = Path(folder) / "driver" / f"{DRIVER}.spice"
    if not path.exists():
        relative = Path(folder).resolve().relative_to(ROOT)
        done = subprocess.run(["signoff", "extract", CONFIG, DRIVER, "-j", "1", "--out", str(relative / "driver_so"),
                               "--to", str(relative / "driver")], cwd=ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        if done.returncode != 0 or not path.exists():
            raise SizingError(f"signoff extract of {DRIVER} failed: {(done.stdout + done.stderr).strip()[-600:]}")
    return path


def _halved(sizes):
    weak = copy.deepcopy(sizes)
    weak["latch"]["n"]["w"] = max(0.42, round(weak["latch"]["n"]["w"] / 2, 2))
    return weak


def evaluate(batch, inner, flip_point, folder, runner, extract_workers, limits):
    """Figures, constraints and objective of each candidate of batch [(number, sizes, planned area)]: the inner
    points on the extracted candidate, and the flip check on the schematic with the latch pull-downs halved."""
    folder = Path(folder).resolve()
    driver = driver_netlist(folder)
    places = [folder / f"trial{number:04d}" for number, _s, _a in batch]
    with concurrent.futures.ThreadPoolExecutor(max_workers=extract_workers) as pool:
        drawn = list(pool.map(lambda item: _extract(item[0][1], item[1]), zip(batch, places)))
    jobs, texts = [], {name: (ROOT / path).read_text() for name, path in BENCHES.items()}
    for (number, sizes, _planned), place, (extracted, _schematic, _area) in zip(batch, places, drawn):
        cells_file = place / "cells.spice"
        cells_file.write_text(extracted.read_text() + "\n" + driver.read_text())
        for point in inner:
            jobs.append((f"t{number:04d}_{point.key}",
                         _deck(texts[point.bench], point, cells_file, point.bench, cload_of(sizes)),
                         MAY_FAIL.get(point.bench, ())))
        weak = netlist.write(circuit.ls18to33(_halved(sizes)), place / "halved.spice")
        weak_cells = place / "halved_cells.spice"
        weak_cells.write_text(weak.read_text() + "\n" + driver.read_text())
        jobs.append((f"t{number:04d}_flip", _deck(texts["delay"], flip_point, weak_cells, "flip", cload_of(sizes)),
                     MAY_FAIL["delay"]))
    figures = runner.run(jobs)
    outcomes = []
    for (number, sizes, planned), (_e, _s, area) in zip(batch, drawn):
        per_point = {point: figures[f"t{number:04d}_{point.key}"] for point in inner}
        flip = figures[f"t{number:04d}_flip"]
        outcome = judge(per_point, flip, area, limits, cload_of(sizes))
        outcome["planned_area_um2"] = planned
        outcomes.append(outcome)
    return outcomes


def margin(row, value):
    """value's margin to row as a share of its limit: (max - value) / max, or (value - min) / min, the lesser
    where a row has both bounds."""
    found = []
    if row.max is not None:
        found.append((row.max - value) / abs(row.max))
    if row.min is not None:
        found.append((value - row.min) / abs(row.min))
    return min(found)


def measured(row):
    """A row of a measured figure, which must keep MARGIN; a pass-or-fail row must only hold."""
    return row.unit != "pass"


def objective_rows(limits):
    """Fails unless the limits hold every row that the aims and the area cap are taken from."""
    for name in AIM_ROWS:
        try:
            limits.row(name)
        except (KeyError, spec.SpecError):
            raise SizingError(f"the limits hold no row {name}, which the sizing's objective needs") from None
    return area_cap(limits)


def judge(per_point, flip, area, limits, cload_pf):
    """{constraints, margins, least_margin, objective, aims, ratios, halved_tplh_ns} of one candidate from its
    runs. A constraint is met at or below 0: a measured row's margin at least MARGIN, a pass-or-fail row held,
    the halved latch switching. margins holds each row's least margin over the inner points."""
    margins, rows = {}, {}
    for point, found in per_point.items():
        for row in limits.binding():
            bench_name, figure = row.figure.split(".")
            if bench_name != point.bench or figure not in found:
                continue
            rows[row.name] = row
            margins[row.name] = min(margins.get(row.name, math.inf), round(margin(row, found[figure]), 6))
    missing = [name for name in AIM_ROWS if name not in margins]
    if missing:
        raise SizingError(f"the inner set gives no figure of row {', '.join(missing)}")
    constraints = {}
    for name, value in margins.items():
        if measured(rows[name]):
            constraints[name] = round(MARGIN - value, 6)
        else:
            constraints[name] = 0.0 if value >= 0 else 1.0
    constraints["flip_margin"] = 0.0 if flip.get("functional") == 1 else 1.0

    worst = {}
    for point, found in per_point.items():
        for figure, value in found.items():
            worst[figure] = max(worst.get(figure, -math.inf), value)
        if "iavg_ua" in found:
            cvf = cload_pf * 1e-12 * point.vddh * F_HZ * 1e6
            worst["iavg_cvf"] = max(worst.get("iavg_cvf", -math.inf), round(found["iavg_ua"] / cvf, 4))
    aims = {"delay_ns": max(worst["tplh_ns"], worst["tphl_ns"]), "skew_ns": worst["skew_ns"],
            "transition_ns": max(worst["trise_ns"], worst["tfall_ns"]), "iavg_cvf": worst["iavg_cvf"],
            "area_um2": area}
    ratios = {name: round(value / TARGETS[name], 4) for name, value in aims.items()}
    least = min(value for name, value in margins.items() if measured(rows[name]))
    held = all(constraints[name] <= 0 for name in constraints if name not in rows or not measured(rows[name]))
    return {"constraints": constraints, "margins": margins, "least_margin": least, "held": held,
            "objective": max(ratios.values()), "aims": aims, "ratios": ratios,
            "halved_tplh_ns": flip.get("tplh_ns")}


def feasible(outcome):
    return bool(outcome["constraints"]) and all(value <= 0 for value in outcome["constraints"].values())


def best(trials):
    """(number, outcome) of the chosen trial among [(number, outcome)]: the feasible one of least objective;
    when none is feasible, the simulated one of largest least margin, those whose pass-or-fail rows and flip
    check hold first. The earlier wins a tie. None when no trial was simulated."""
    chosen = [(outcome["objective"], number, outcome) for number, outcome in trials if feasible(outcome)]
    if chosen:
        _objective, number, outcome = min(chosen, key=lambda item: (item[0], item[1]))
        return number, outcome
    simulated = [(number, outcome) for number, outcome in trials if "least_margin" in outcome]
    if not simulated:
        return None
    return max(simulated, key=lambda item: (item[1]["held"], item[1]["least_margin"], -item[0]))


# ---- the loop -----------------------------------------------------------------------------------------------------

def read_limits(path=None):
    """The locked specification as a spec.Spec; a missing or garbled file is a SizingError."""
    try:
        return spec.read(Path(path) if path else ROOT / LIMITS)
    except spec.SpecError as error:
        raise SizingError(f"the limits can't be used: {error}") from None


def search(base, inner, seed, trials, batch_size, folder, workers, progress=print, limits_path=None):
    """Runs the seeded search and returns (best sizes, {number: outcome}, [(number, params)])."""
    import optuna
    if batch_size < 1 or trials < batch_size or trials % batch_size:
        raise SizingError(f"{trials} trials is not a whole number of batches of {batch_size}")
    if not inner:
        raise SizingError("the inner set is empty")
    cload_of(base)
    limits = read_limits(limits_path)
    cap = objective_rows(limits)
    figures = estimate.load_figures()
    flip_point = contention_point(limits)
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=max(batch_size, 8))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(params_of(base))
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runner = Runner(folder / "runs", workers)
    outcomes, asked, start = {}, [], time.monotonic()
    for first in range(0, trials, batch_size):
        batch, handles = [], []
        for _ in range(batch_size):
            trial = study.ask()
            params = {}
            for key, (low, high, step) in SPACE.items():
                if isinstance(step, int):
                    params[key] = trial.suggest_int(key, low, high, step=step)
                else:
                    params[key] = _grid(trial.suggest_float(key, low, high, step=step), step)
            sizes = candidate(base, params)
            handles.append(trial)
            asked.append((trial.number, params))
            batch.append((trial.number, sizes))

        # the estimate's rules and the planned area reject a candidate before it is drawn
        to_run, rejected = [], {}
        for number, sizes in batch:
            if not flip_ok_by_estimate(sizes, figures):
                rejected[number] = {"constraints": {"estimate": 1.0}, "objective": 99.0, "aims": {}, "ratios": {}}
                continue
            area = planned_area(sizes)
            if area > cap:
                rejected[number] = {"constraints": {"area_cap": round(area / cap - 1, 6)}, "objective": 99.0,
                                    "aims": {}, "ratios": {}, "planned_area_um2": area}
                continue
            to_run.append((number, sizes, area))
        results = dict(zip([number for number, _s, _a in to_run],
                           evaluate(to_run, inner, flip_point, folder, runner, workers, limits))) if to_run else {}
        for trial, (number, _sizes) in zip(handles, batch):
            outcome = results.get(number) or rejected[number]
            for key in sorted(outcome["constraints"]):
                trial.set_constraint(key, outcome["constraints"][key])
            study.tell(trial, outcome["objective"])
            outcomes[number] = outcome
        progress(f"trial {number + 1} of {trials}: best so far {_shown(best(list(outcomes.items())))}, "
                 f"{time.monotonic() - start:.0f} s")
    _write_trials(folder / "trials.csv", asked, outcomes)
    counts = rejections(outcomes)
    progress(f"rejected unsimulated: {counts['estimate']} by the estimate's rules, {counts['area']} over the area "
             f"cap of {cap:g} um^2, of {trials} trials")
    found = best(list(outcomes.items()))
    if found is None:
        raise SizingError(f"no trial of {trials} was simulated: every one was rejected before drawing")
    chosen = dict(asked)[found[0]]
    return candidate(base, chosen), outcomes, asked


def _shown(found):
    if found is None:
        return "none simulated"
    number, outcome = found
    text = f"#{number}, objective {outcome['objective']:.3f}"
    return text if feasible(outcome) else f"{text}, none feasible, least margin {outcome['least_margin']:.3f}"


def rejections(outcomes):
    """{"estimate": n, "area": n}: the trials rejected unsimulated by the estimate's rules and by the area cap."""
    return {"estimate": sum("estimate" in outcome["constraints"] for outcome in outcomes.values()),
            "area": sum("area_cap" in outcome["constraints"] for outcome in outcomes.values())}


def _write_trials(path, asked, outcomes):
    """Every trial's sizes, feasibility, least margin, objective, figures against the aims, planned and drawn area,
    and the halved cell's tplh, for the sizing note."""
    names = list(SPACE) + ["feasible", "rejected", "least_margin", "objective", *TARGETS, "planned_area_um2",
                           "halved_tplh_ns"]
    lines = [",".join(["trial"] + names)]
    for number, params in asked:
        found = outcomes[number]
        why = next((key for key in ("estimate", "area_cap") if key in found["constraints"]), "")
        row = [str(number)] + [f"{params[key]:g}" for key in SPACE]
        row += [str(int(feasible(found))), why, _text(found.get("least_margin")), f"{found['objective']:g}"]
        row += [_text(found["aims"].get(name)) for name in TARGETS]
        row += [_text(found.get("planned_area_um2")), _text(found.get("halved_tplh_ns"))]
        lines.append(",".join(row))
    Path(path).write_text("\n".join(lines) + "\n")


def _text(value):
    return "" if value is None else f"{value:g}"


def result(chosen, base, inner, seed, trials, batch_size, number, outcome, rounds, rejected):
    """The sizes file's text: the chosen sizes, and how they were found (enough to replay the search)."""
    out = {key: copy.deepcopy(value) for key, value in chosen.items() if key != "sizing"}
    out["about"] = ("Generated by `make size` (ingressdrive.optimise); do not edit. Sizes in um: w is one finger's "
                    "width, l the gate length, nf the fingers. `make` replays the search from sizing (base, inner "
                    "set, seed, batch, trials) and signoff compares the result with this file byte for byte.")
    out["sizing"] = {"seed": seed, "batch": batch_size, "trials": trials, "best_trial": number,
                     "feasible": feasible(outcome), "least_margin": outcome["least_margin"],
                     "margins": outcome["margins"], "objective": outcome["objective"], "ratios": outcome["ratios"],
                     "aims": outcome["aims"], "halved_tplh_ns": outcome["halved_tplh_ns"], "rejected": rejected,
                     "inner": [point.as_dict() for point in inner], "rounds": rounds,
                     "base": {key: value for key, value in base.items() if key != "sizing"}}
    return json.dumps(out, indent=1) + "\n"


def read_sizing(path):
    """(base, inner, seed, trials, batch, rounds) of a sizes file written by result()."""
    try:
        data = json.loads(Path(path).read_text())
        how = data["sizing"]
        return (how["base"], [Point.from_dict(entry) for entry in how["inner"]], int(how["seed"]),
                int(how["trials"]), int(how["batch"]), how["rounds"])
    except OSError as error:
        raise SizingError(f"{path}: can't be read: {error.strerror}") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: no replayable sizing ({type(error).__name__}: {error})") from None


def replay(committed, out, folder, workers, progress=print):
    """Repeats the committed search (its base, inner set, seed, batch and trial count) and writes its sizes file
    to out; no sweep (in CI the sign-off run is the sweep)."""
    base, inner, seed, trials, batch_size, rounds = read_sizing(committed)
    start = time.monotonic()
    chosen, outcomes, _asked = search(base, inner, seed, trials, batch_size, folder, workers, progress)
    progress(f"sizing replay (benchmark): {trials} trials at {len(inner)} inner points in "
             f"{time.monotonic() - start:.0f} s on {workers} workers")
    number, outcome = best(list(outcomes.items()))
    text = result(chosen, base, inner, seed, trials, batch_size, number, outcome, rounds, rejections(outcomes))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    _prune(folder)
    return out


def _prune(folder):
    """Removes the trials' drawings, extractions and runs once a search has ended, keeping trials.csv: a
    replay's folder would otherwise hold a hundred megabytes, which signoff copies for each planted fault."""
    for place in Path(folder).iterdir():
        if place.is_dir():
            shutil.rmtree(place)


# ---- make size: search, full sweep, rounds -------------------------------------------------------------------

def sweep(sizes, folder, workers):
    """Simulates sizes at every point of every row and the Monte Carlo after extraction, by `signoff sim` on a
    configuration that names the candidate's schematic and layout; returns read_values() of its values."""
    from .layout import cells
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cell = circuit.ls18to33(sizes)
    netlist.write(cell, folder / "cell.spice")
    cells.write(cell, folder / "cell.gds")
    relative = folder.resolve().relative_to(ROOT)
    benches = "".join(f'[[bench]]\nname = "{name}"\ndeck = "{path}"\n' +
                      (f"may_fail = {list(MAY_FAIL[name])!r}\n".replace("'", '"') if name in MAY_FAIL else "") + "\n"
                      for name, path in BENCHES.items())
    (folder / "sweep.toml").write_text("\n".join([
        f'include = "{LIMITS}"', 'name = "sweep"', "[[cell]]", f'name = "{cell.name}"',
        f'layout = "{relative}/cell.gds"', f'schematic = "{relative}/cell.spice"', 'ports = "IN OUT VDDL VDDH VSS"',
        'parasitics = "rc"', "", benches]))
    done = subprocess.run(["signoff", "sim", str(relative / "sweep.toml"), *BENCHES, "-j", str(workers),
                           "--out", str(relative / "signoff")], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    values = folder / "signoff" / "spec" / "values.csv"
    if not values.exists():
        raise SizingError(f"signoff sim of {folder} gave no values (exit {done.returncode}); see {folder / 'sweep.log'}")
    return read_values(values, bench_rows(read_limits()))


def size(start, out, folder, workers, seed=1, trials=32, batch_size=4, rounds=3, progress=print, limits_path=None):
    """make size: sweeps the starting sizes to choose the inner set by behaviour, then searches, sweeps the result
    and adds each failing point (or mismatch sample, with its seed) to the inner set, for at most rounds rounds;
    writes out only when a sweep finds nothing failing."""
    limits = read_limits(limits_path)
    objective_rows(limits)
    base = {key: value for key, value in start.items() if key != "sizing"}
    cload_of(base)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)  # no round or sweep of an earlier run is left to be mistaken for this one's
    progress("sweep of the starting sizes")
    inner = worst_points(limits, sweep(base, folder / "sweep0", workers))
    history = []
    for number in range(1, rounds + 1):
        progress(f"round {number}: {len(inner)} inner points")
        chosen, outcomes, _asked = search(base, inner, seed, trials, batch_size, folder / f"round{number}", workers,
                                          progress, limits_path)
        trial, outcome = best(list(outcomes.items()))
        values = sweep(chosen, folder / f"sweep{number}", workers)
        short, failing = failing_points(limits, values, keep_margin=True), failing_points(limits, values)
        history.append({"round": number, "inner": len(inner), "best_trial": trial, "feasible": feasible(outcome),
                        "objective": outcome["objective"],
                        "short": sorted({f"{name} at {point.key}" for name, point, _v in short}),
                        "failed": sorted({f"{name} at {point.key}" for name, point, _v in failing})})
        # a result short of margin in its sweep is kept only after the last round, and only if it meets the limits
        if not short or (number == rounds and not failing):
            text = result(chosen, base, inner, seed, trials, batch_size, trial, outcome, history,
                          rejections(outcomes))
            Path(out).write_text(text)
            return Path(out)
        inner = sorted(set(inner) | set(worst_of_each_row(limits, short)))
    raise SizingError(f"{rounds} rounds spent and rows still fail: "
                      + "; ".join(f"{entry['round']}: {', '.join(entry['failed'][:6])}" for entry in history))
