"""Judging a candidate: its margins to the limits, its ratios to the aims, and the best of a search."""

import math

from .. import spec
from .limits import SizingError


TARGETS = {"delay_ns": 1.2, "skew_ns": 0.15, "transition_ns": 0.8, "iavg_cvf": 1.10, "area_um2": 200.0}
MARGIN = 0.4  # every binding row of a measured figure keeps this share of its limit at the inner points
AIM_ROWS = ("tplh", "tphl", "skew", "trise", "tfall", "iavg")
AREA_ROW = "area"  # its maximum, less MARGIN, caps a candidate's planned area
F_HZ = 2e6


def area_cap(limits):
    """The greatest planned area a candidate may have: the area row's maximum less MARGIN."""
    try:
        row = limits.row(AREA_ROW)
    except (KeyError, spec.SpecError):
        raise SizingError(f"the limits hold no row {AREA_ROW}, which caps a candidate's area") from None
    if row.max is None:
        raise SizingError(f"row {AREA_ROW} has no maximum to cap a candidate's area")
    return round(row.max * (1 - MARGIN), 3)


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
