"""Runs of a batch of candidates: drawn, extracted and simulated at the inner points through spicelib."""

import concurrent.futures
import copy
import math
import subprocess
from pathlib import Path

from .. import bench, circuit, loads, netlist, ngspice
from .judging import judge
from .limits import CONFIG, LIMITS, ROOT, SizingError, cload_of


BENCHES = {name: f"benches/ls18to33/{name}.sp" for name in ("delay", "power", "powerup", "fast")}
MAY_FAIL = {"delay": ("tout", "t10", "t90")}
DRIVER = "sky130_fd_sc_hd__buf_2"
ROUNDING = {"_ns": 3, "_na": 2, "_ua": 3, "_pct": 3, "functional": 0}


def _round_figure(name, value):
    for suffix, digits in ROUNDING.items():
        if name.endswith(suffix):
            return round(value, digits)
    return round(value, 6)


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
    from ..layout import cells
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
    cell = batch[0][1]["cell"] if batch else None
    jobs, texts = [], {name: loads.bench_path(name, cell).read_text() for name in BENCHES} if batch else {}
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
