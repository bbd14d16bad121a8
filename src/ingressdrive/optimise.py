"""The sizing step of ls18to33: a seeded Optuna search over batches of ngspice runs through spicelib, with the
candidate drawn and extracted in the loop, and the re-check of its result at every point of every row.

A trial is one set of sizes. It is written as a schematic and a layout by the project's own netlist writer and
primitives, extracted by `signoff extract` (Magic R and C, a few seconds), and simulated on the project's own
benches at the inner set of points: each a bench at one PVT point, with a mismatch seed where a mismatch sample
failed or was worst. The runs of a batch of trials go to spicelib's SimRunner with the ngspice simulator, one
runner a worker, each in its own folder with a one-thread .spiceinit. Each run is built as signoff builds it:
the kit's models (the mismatch section and a seed for a sample), the temperature, the cells, the bench, then the
point's .param lines after the bench.

Every binding row of the locked specification is a hard constraint at the inner points (a delay row with a
margin of 10%), as is a latch flip margin of at least 2 at the contention point: the candidate with its latch
pull-downs halved must still switch there (its schematic, on the delay bench). Before any run, the estimate
(ingressdrive.estimate) rejects a candidate whose latch cannot flip with that margin, or whose detector reset
MDR cannot out-pull the latch PMOS on Y by 1.5 at the contention point. Within them the objective is the
largest ratio of a figure to its target (note "Sizing of ls18to33_c1p2", section 8): delay 1.2 ns, skew
0.15 ns, transitions 0.8 ns, average VDDH current 1.10 x cload x VDDH x f, area 300 um^2.

Same sizes on every run: trials are asked and told in batches of a fixed size, whatever the number of workers;
figures are rounded (1 ps, 0.01 nA, 0.001 uA, 0.001 %) and sizes put on a 10 nm grid before Optuna sees them;
the best trial is the feasible one of least objective, the earlier on a tie. The result holds the inner set,
the seed, the batch size and the trial count, from which `replay` repeats the loop.
"""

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
TARGETS = {"delay_ns": 1.2, "skew_ns": 0.15, "transition_ns": 0.8, "iavg_cvf": 1.10, "area_um2": 300.0}
DELAY_MARGIN = 0.9  # a delay row's limit, times this, at the inner points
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


# Figures of binding rows that no bench prints yet (each stands on signoff/pending): the sizing cannot weigh them.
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


def failing_points(limits, values):
    """[(row name, Point, value)] of every value of a sweep that fails its binding row."""
    found = []
    for name, process, where, seed, value in values:
        try:
            row = limits.row(name)
        except (KeyError, spec.SpecError):
            raise SizingError(f"the sweep holds row {name}, which the limits do not") from None
        if row.stretch or row.figure.split(".")[0] not in BENCHES:
            continue
        if not row.holds(value):
            found.append((name, _point(row.figure.split(".")[0], process, where, seed, limits, row), value))
    return found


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

# The searched sizes, each on a grid (um): the latch pull-downs' total width (two fingers), the latch PMOS, the
# last chain stage's total N and P widths (4 and 8 fingers), the taper from stage to stage, and two devices of the
# VDDL-absent detector: its reset on Y and its sense devices.
SPACE = {
    "latch_n_w": (2.0, 8.0, 0.1),
    "latch_p_w": (0.42, 2.0, 0.02),
    "out_n_w": (8.0, 24.0, 0.5),
    "out_p_w": (16.0, 48.0, 1.0),
    "taper": (3.0, 6.0, 0.25),
    "reset_w": (0.42, 2.0, 0.02),
    "sense_w": (0.5, 2.0, 0.1),
}


def _grid(value, step):
    return round(round(value / step) * step, 6)


def _w(total, fingers):
    """One finger's width for a total, on the 10 nm grid, at least the kit's minimum."""
    return max(0.42, round(math.floor(total / fingers * 100 + 1e-9) / 100, 2))


def candidate(base, params):
    """A sizes dict: base with the searched sizes of params put in."""
    sizes = copy.deepcopy(base)
    for key in SPACE:
        if key not in params:
            raise SizingError(f"candidate without {key}")
    sizes["latch"]["n"] = {"w": _w(params["latch_n_w"], 2), "l": 0.5, "nf": 2}
    sizes["latch"]["p"] = {"w": _w(params["latch_p_w"], 1), "l": 0.5, "nf": 1}
    taper = params["taper"]
    stages = []
    for k, (nf_n, nf_p) in enumerate(((1, 1), (2, 2), (4, 8))):
        scale = taper ** (2 - k)
        stages.append({"n": {"w": _w(params["out_n_w"] / scale, nf_n), "l": 0.5, "nf": nf_n},
                       "p": {"w": _w(params["out_p_w"] / scale, nf_p), "l": 0.5, "nf": nf_p}})
    sizes["chain"] = {"from": "X", "stages": stages}
    sizes["detect"]["reset"] = {"w": _w(params["reset_w"], 1), "l": 0.5, "nf": 1}
    sizes["detect"]["sense"] = {"w": _w(params["sense_w"], 1), "l": sizes["detect"]["sense"]["l"], "nf": 1}
    return sizes


def params_of(sizes):
    """The searched sizes of a sizes dict (the inverse of candidate, on the grid)."""
    stages = sizes["chain"]["stages"]
    last, middle = stages[-1], stages[-2]
    out_n = last["n"]["w"] * last["n"]["nf"]
    found = {"latch_n_w": sizes["latch"]["n"]["w"] * sizes["latch"]["n"]["nf"],
             "latch_p_w": sizes["latch"]["p"]["w"] * sizes["latch"]["p"]["nf"],
             "out_n_w": out_n, "out_p_w": last["p"]["w"] * last["p"]["nf"],
             "taper": out_n / (middle["n"]["w"] * middle["n"]["nf"]),
             "reset_w": sizes["detect"]["reset"]["w"], "sense_w": sizes["detect"]["sense"]["w"]}
    return {key: min(max(_grid(value, SPACE[key][2]), SPACE[key][0]), SPACE[key][1]) for key, value in found.items()}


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
    """Figures, constraints and objective of each candidate of batch [(number, sizes)]: the inner points on the
    extracted candidate, and the flip check on the schematic with the latch pull-downs halved."""
    folder = Path(folder).resolve()
    driver = driver_netlist(folder)
    places = [folder / f"trial{number:04d}" for number, _s in batch]
    with concurrent.futures.ThreadPoolExecutor(max_workers=extract_workers) as pool:
        drawn = list(pool.map(lambda item: _extract(item[0][1], item[1]), zip(batch, places)))
    jobs, texts = [], {name: (ROOT / path).read_text() for name, path in BENCHES.items()}
    for (number, sizes), place, (extracted, _schematic, _area) in zip(batch, places, drawn):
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
    for (number, sizes), (_e, _s, area) in zip(batch, drawn):
        per_point = {point: figures[f"t{number:04d}_{point.key}"] for point in inner}
        flip = figures[f"t{number:04d}_flip"]
        outcomes.append(judge(per_point, flip, area, limits, cload_of(sizes)))
    return outcomes


def judge(per_point, flip, area, limits, cload_pf):
    """{constraints: {name: value <= 0 when met}, objective, figures} of one candidate from its runs."""
    constraints, worst = {}, {}
    for point, found in per_point.items():
        for row in limits.binding():
            bench_name, figure = row.figure.split(".")
            if bench_name != point.bench or figure not in found:
                continue
            value = found[figure]
            if row.max is not None:
                limit = row.max * (DELAY_MARGIN if figure.endswith("_ns") else 1.0)
                slack = (value - limit) / abs(limit)
            else:
                slack = (row.min - value) / abs(row.min)
            constraints[row.name] = max(constraints.get(row.name, -math.inf), round(slack, 6))
        for figure, value in found.items():
            worst[figure] = max(worst.get(figure, -math.inf), value)
        if "iavg_ua" in found:
            cvf = cload_pf * 1e-12 * point.vddh * F_HZ * 1e6
            worst["iavg_cvf"] = max(worst.get("iavg_cvf", -math.inf), round(found["iavg_ua"] / cvf, 4))
    constraints["flip_margin"] = 0.0 if flip.get("functional") == 1 else 1.0
    needed = ("tplh_ns", "tphl_ns", "skew_ns", "trise_ns", "tfall_ns", "iavg_cvf")
    missing = [name for name in needed if name not in worst]
    if missing:
        raise SizingError(f"the inner set gives no {', '.join(missing)}")
    aims = {"delay_ns": max(worst["tplh_ns"], worst["tphl_ns"]), "skew_ns": worst["skew_ns"],
            "transition_ns": max(worst["trise_ns"], worst["tfall_ns"]), "iavg_cvf": worst["iavg_cvf"],
            "area_um2": area}
    ratios = {name: round(value / TARGETS[name], 4) for name, value in aims.items()}
    return {"constraints": constraints, "objective": max(ratios.values()), "aims": aims, "ratios": ratios}


def best(trials):
    """The feasible trial of least objective, the earlier on a tie; trials: [(number, outcome)]."""
    feasible = [(outcome["objective"], number, outcome) for number, outcome in trials
                if all(value <= 0 for value in outcome["constraints"].values())]
    if not feasible:
        return None
    objective, number, outcome = min(feasible, key=lambda item: (item[0], item[1]))
    return number, outcome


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
            params = {key: _grid(trial.suggest_float(key, low, high, step=step), step)
                      for key, (low, high, step) in SPACE.items()}
            sizes = candidate(base, params)
            handles.append(trial)
            asked.append((trial.number, params))
            batch.append((trial.number, sizes))
        # a candidate the estimate rejects (its flip or its reset margin) is not simulated
        to_run = [(number, sizes) for number, sizes in batch if flip_ok_by_estimate(sizes, figures)]
        results = dict(zip([n for n, _s in to_run],
                           evaluate(to_run, inner, flip_point, folder, runner, workers, limits))) if to_run else {}
        for trial, (number, _sizes) in zip(handles, batch):
            outcome = results.get(number)
            if outcome is None:
                outcome = {"constraints": {"flip_estimate": 1.0}, "objective": 99.0, "aims": {}, "ratios": {}}
            for key in sorted(outcome["constraints"]):
                trial.set_constraint(key, outcome["constraints"][key])
            study.tell(trial, outcome["objective"])
            outcomes[number] = outcome
        found = best(list(outcomes.items()))
        shown = f"trial {number + 1} of {trials}: best so far " + (
            f"#{found[0]}, objective {found[1]['objective']:.3f}" if found else "none feasible")
        progress(f"{shown}, {time.monotonic() - start:.0f} s")
    _write_trials(folder / "trials.csv", asked, outcomes)
    found = best(list(outcomes.items()))
    if found is None:
        raise SizingError(f"no trial of {trials} meets every row at the inner points")
    chosen = dict(asked)[found[0]]
    return candidate(base, chosen), outcomes, asked


def _write_trials(path, asked, outcomes):
    """Every trial's sizes, feasibility, objective and figures against the targets, for the sizing note's front."""
    names = list(SPACE) + ["feasible", "objective"] + [f"{name}" for name in TARGETS]
    lines = [",".join(["trial"] + names)]
    for number, params in asked:
        found = outcomes[number]
        feasible = all(value <= 0 for value in found["constraints"].values())
        row = [str(number)] + [f"{params[key]:g}" for key in SPACE] + [str(int(feasible)), f"{found['objective']:g}"]
        row += [f"{found['aims'][name]:g}" if name in found["aims"] else "" for name in TARGETS]
        lines.append(",".join(row))
    Path(path).write_text("\n".join(lines) + "\n")


def result(chosen, base, inner, seed, trials, batch_size, number, outcome, rounds):
    """The sizes file's text: the chosen sizes, and how they were found (enough to replay the search)."""
    out = {key: copy.deepcopy(value) for key, value in chosen.items() if key != "sizing"}
    out["about"] = ("Generated by `make size` (ingressdrive.optimise); do not edit. Sizes in um: w is one finger's "
                    "width, l the gate length, nf the fingers. `make` replays the search from sizing (base, inner "
                    "set, seed, batch, trials) and signoff compares the result with this file byte for byte.")
    out["sizing"] = {"seed": seed, "batch": batch_size, "trials": trials, "best_trial": number,
                     "objective": outcome["objective"], "ratios": outcome["ratios"], "aims": outcome["aims"],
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
    text = result(chosen, base, inner, seed, trials, batch_size, number, outcome, rounds)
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
        failing = failing_points(limits, sweep(chosen, folder / f"sweep{number}", workers))
        history.append({"round": number, "inner": len(inner), "best_trial": trial, "objective": outcome["objective"],
                        "failed": sorted({f"{name} at {point.key}" for name, point, _v in failing})})
        if not failing:
            text = result(chosen, base, inner, seed, trials, batch_size, trial, outcome, history)
            Path(out).write_text(text)
            return Path(out)
        inner = sorted(set(inner) | {point for _name, point, _value in failing})
    raise SizingError(f"{rounds} rounds spent and rows still fail: "
                      + "; ".join(f"{entry['round']}: {', '.join(entry['failed'][:6])}" for entry in history))
