"""The candidates of a search and the seeded search itself, asked and told in fixed batches."""

import copy
import math
import shutil
import time
from pathlib import Path

from .. import circuit, estimate, loads
from . import runs
from .judging import TARGETS, best, feasible, objective_rows
from .limits import SizingError, cload_of, limits_of
from .points import contention_point


FLIP_MARGIN = 2.0
RESET_MARGIN = 1.5  # estimate.reset_margin: the hand sizes' 1.84 held every sample, 0.99 failed one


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


def space(load):
    """SPACE at a load (pF): the output stage's widths scale with the load from their 1.2 pF ranges, and the
    chain may take one more stage for each factor of 4 of load above 1.2 pF."""
    scale = load / loads.CENTRAL
    found = dict(SPACE)
    for key in ("out_n_w", "out_p_w"):
        low, high, step = SPACE[key]
        found[key] = (max(step, _grid(low * scale, step)), _grid(high * scale, step), step)
    low, high, step = SPACE["stages"]
    found["stages"] = (low, high + max(0, round(math.log(scale) / math.log(4))), step)
    return found


def starting_sizes(base, load):
    """A start for another load: base with its load and name changed and stage k of n of its chain scaled by
    (load / base's load)^(k / n), the widths kept on the grid."""
    sizes = copy.deepcopy({key: value for key, value in base.items() if key != "sizing"})
    ratio = load / cload_of(base)
    sizes["cload_pf"] = loads.parse(load)
    sizes["cell"] = loads.cell_name(load)
    stages = sizes["chain"]["stages"]
    for index, stage in enumerate(stages):
        factor = ratio ** ((index + 1) / len(stages))
        for polarity in "np":
            stage[polarity] = _stage(stage[polarity]["w"] * stage[polarity]["nf"] * factor)
    return sizes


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


def params_of(sizes, bounds=SPACE):
    """The searched sizes of a sizes dict (the inverse of candidate, on the grid of bounds)."""
    stages = sizes["chain"]["stages"]
    last, before = stages[-1], stages[-2]
    out_n = last["n"]["w"] * last["n"]["nf"]
    found = {"latch_n_w": sizes["latch"]["n"]["w"] * sizes["latch"]["n"]["nf"],
             "latch_p_w": sizes["latch"]["p"]["w"] * sizes["latch"]["p"]["nf"],
             "out_n_w": out_n, "out_p_w": last["p"]["w"] * last["p"]["nf"], "stages": len(stages),
             "taper": out_n / (before["n"]["w"] * before["n"]["nf"]),
             "reset_w": sizes["detect"]["reset"]["w"], "sense_w": sizes["detect"]["sense"]["w"]}
    return {key: min(max(_grid(value, bounds[key][2]), bounds[key][0]), bounds[key][1]) for key, value in found.items()}


def planned_area(sizes):
    """The cell's area in um^2 from its sizes, by the floorplan's arithmetic (no drawing)."""
    from ..layout import floorplan
    return round(floorplan.plan(circuit.ls18to33(sizes)).area_um2, 3)


def flip_ok_by_estimate(sizes, figures):
    """The estimate's verdict before any run: the latch pull-downs are at least FLIP_MARGIN times the width below
    which the latch cannot flip at the contention point, and the detector's reset out-pulls the latch PMOS on Y
    there by RESET_MARGIN."""
    cell = circuit.ls18to33(sizes)
    return (estimate.flip_margin(cell, figures) >= FLIP_MARGIN
            and estimate.reset_margin(cell, figures) >= RESET_MARGIN)


def search(base, inner, seed, trials, batch_size, folder, workers, progress=print, limits_path=None):
    """Runs the seeded search and returns (best sizes, {number: outcome}, [(number, params)])."""
    import optuna
    if batch_size < 1 or trials < batch_size or trials % batch_size:
        raise SizingError(f"{trials} trials is not a whole number of batches of {batch_size}")
    if not inner:
        raise SizingError("the inner set is empty")
    _path, limits = limits_of(base, limits_path)
    cap = objective_rows(limits)
    bounds = space(cload_of(base))
    figures = estimate.load_figures()
    flip_point = contention_point(limits)
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=max(batch_size, 8))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(params_of(base, bounds))
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runner = runs.Runner(folder / "runs", workers)
    outcomes, asked, start = {}, [], time.monotonic()
    for first in range(0, trials, batch_size):
        batch, handles = [], []
        for _ in range(batch_size):
            trial = study.ask()
            params = {}
            for key, (low, high, step) in bounds.items():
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
                           runs.evaluate(to_run, inner, flip_point, folder, runner, workers, limits))) if to_run else {}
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
