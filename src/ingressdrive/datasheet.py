"""Datasheet of a level-shifter cell, generated from its sign-off run and from runs of its own."""

import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import bench, loads, raw, spec, symbol, verilog
from .optimise.judging import margin
from .values import Value, ValuesError, read as read_signoff_values, volts

ROOT = Path(__file__).resolve().parents[2]
CENTRAL = loads.cell_name(loads.CENTRAL)
TYPICAL = {"process": "tt", "temp": 27.0, "vdd": 1.8, "vddh": 3.3}
SPEC_RAMP = 10e-6  # s: the VDDH ramp of the specification and of the detector bench
FREQUENCY_HZ = 2e6  # the toggling rate of the power bench
TOLERANCE = 0.01  # a regenerated figure may differ from the committed one by this share
LIBRARY = "doc/library.md"
PLOTTED = ("tplh", "tphl", "trise", "tfall")

# Runs of the datasheet's own, by `signoff sim` on the extracted cell: (name, bench, sweep). The detector
# bench's VDDL ramp takes 1 ms, so it also gives the VDDH current while VDDL ramps with VDDH up. Its VDDH ramp
# takes SPEC_RAMP unless a run sets tramp, so the ramps at 85 C and 3.0 V start from the first sweep's runs there.
OWN_RUNS = (
    ("detector", "detector", ("temp=-40,27,85", "vdd=1.8", "vddh=3.0,3.6")),
    ("ramps", "detector", ("temp=85", "vdd=1.8", "vddh=3.0", "tramp=1m,10m")),
    ("dropout", "dropout", ("temp=-40,27,85", "vdd=1.62", "vddh=3.0,3.6")),
)


@dataclasses.dataclass(frozen=True)
class MismatchRamps:
    """A VDDH ramp limit set by mismatch runs of a note, which the datasheet states and does not repeat."""
    runs: str
    command: str  # as the datasheet's table of runs shows it
    sizes_sha: str  # the first 16 hex digits of the sha256 of the sizes those runs were of
    where: str
    samples: int
    limit: float  # s
    held_pct: float
    held_at: str
    failing: float  # s
    failed: int
    failed_pct: float
    failed_at: str
    failed_how: str


# The central cell's ramp limit under mismatch, by `signoff sim ... powerup --at tramp=` on the extracted cell.
# Its 80 runs a ramp are too many for every datasheet check, so their figures are kept here, and a cell of other
# sizes fails the datasheet until they are run again.
MISMATCH_RAMPS = {
    CENTRAL: MismatchRamps(
        runs='run P12 of the note "Power-up of ls18to33"',
        command="`signoff sim signoff/ls18to33.toml powerup --corner sf,fs --samples 40 --at temp=85 --at vdd=1.8 "
                "--at vddh=3.3 --at tramp=T` for T of 1m and 1.5m",
        sizes_sha="f9263fa3160235de",
        where="40 samples at sf and at fs, 85 C, 1.8 V / 3.3 V", samples=80,
        limit=1e-3, held_pct=2.124, held_at="sf, sample 20",
        failing=1.5e-3, failed=3, failed_pct=22.15, failed_at="sf, sample 25",
        failed_how="the detector armed only after OUT had followed VDDH to about 0.7 V"),
}

PINS = (
    ("IN", "input", "VDDL", "clock phase from the 1.8 V front-end, driven by a sky130_fd_sc_hd cell"),
    ("OUT", "output", "VDDH", "IN lifted to VDDH, in phase with IN"),
    ("VDDL", "supply", "VDDL", "low supply, 1.62 to 1.98 V"),
    ("VDDH", "supply", "VDDH", "high supply, 3.0 to 3.6 V"),
    ("VSS", "ground", "both", "common ground"),
)


class DatasheetError(RuntimeError):
    """An input that is missing or garbled, a run that failed, or a datasheet that differs from its regeneration."""


@dataclasses.dataclass(frozen=True)
class Summary:
    row: spec.Row
    least: Value
    greatest: Value
    worst: Value
    typical: Value | None
    count: int

    @property
    def margin(self):
        """The worst value's distance from the limit as a share of the limit; None for a pass-or-fail row."""
        return None if self.row.unit == "pass" else margin(self.row, self.worst.value)

    @property
    def met(self):
        return self.row.holds(self.worst.value)


# ---- inputs ---------------------------------------------------------------------------------------------------

def config_name(cell):
    return "ls18to33" if cell == CENTRAL else cell


def config_path(cell):
    return ROOT / "signoff" / f"{config_name(cell)}.toml"


def run_folder(cell):
    return ROOT / "build" / "signoff" / config_name(cell)


def lef_of(cell):
    """The LEF that the cell's configuration names."""
    path = config_path(cell)
    try:
        data = tomllib.loads(path.read_text())
        lef = data["cell"][0]["lef"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, IndexError) as error:
        raise DatasheetError(f"{path.relative_to(ROOT)}: no readable LEF of its cell ({error})") from None
    for name, value in data.get("vars", {}).items():
        lef = lef.replace(f"${name}", str(value))
    return ROOT / lef


def limits_of(cell):
    """The limits that the cell's configuration includes."""
    path = config_path(cell)
    try:
        include = tomllib.loads(path.read_text())["include"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{path.relative_to(ROOT)}: no readable include of the limits ({error})") from None
    try:
        return spec.read(ROOT / include)
    except spec.SpecError as error:
        raise DatasheetError(str(error)) from None


def read_values(path):
    """Every value of signoff's spec/values.csv (ingressdrive.values); a missing file or an unread line fails."""
    if not Path(path).exists():
        raise DatasheetError(f"{path}: no values of a sign-off run (run `signoff run` first)")
    try:
        return read_signoff_values(path)
    except ValuesError as error:
        raise DatasheetError(str(error)) from None


def read_report(path):
    """signoff's report.json, which must hold a verdict and the spec check."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path}: no report of a sign-off run (run `signoff run` first)") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict or checks")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the run has no spec check, so it made no figures of the specification")
    return report


def expected_count(limits, row):
    if row.figure.startswith("$top."):
        return 1
    return len(limits.points(row)) * max(row.samples, 1)


def _is_typical(value):
    return (value.process == TYPICAL["process"] and value.sample is None
            and all(abs(value.at.get(key, math.nan) - TYPICAL[key]) < 1e-9 for key in ("temp", "vdd", "vddh")))


def summarise(limits, values):
    """A Summary of every row of the limits; a row without values, or with another count than its points and
    samples give, fails."""
    out = []
    for row in limits.rows:
        found = [value for value in values if value.row == row.name]
        if not found:
            raise DatasheetError(f"the sign-off values hold no value of row {row.name}")
        if len(found) != expected_count(limits, row):
            raise DatasheetError(f"row {row.name} has {len(found)} values, its points and samples give "
                                 f"{expected_count(limits, row)}")
        least = min(found, key=lambda value: value.value)
        greatest = max(found, key=lambda value: value.value)
        worst = greatest if row.max is not None else least
        typical = [value for value in found if _is_typical(value)]
        out.append(Summary(row, least, greatest, worst, typical[0] if typical else None, len(found)))
    return out


def folder_of(value):
    """The run folder signoff names after a point: 'ss temp=85 vdd=1.62 vddh=3.0 sample 3' gives
    ss_temp_85_vdd_1.62_vddh_3.0_sample_3."""
    return value.where.replace("=", "_").replace(" ", "_")


def point_of_folder(name):
    """(process, {key: value}) of a run folder's name, as signoff sim names it (tt_temp_27.0_vdd_1.8_vddh_3.6)."""
    parts = name.split("_")
    if len(parts) < 3 or len(parts) % 2 != 1:
        raise DatasheetError(f"run folder {name!r} does not name a point")
    at = {}
    for key, value in zip(parts[1::2], parts[2::2]):
        at[key] = _number(value, name)
    return parts[0], at


def _number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text[-1:] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None


def read_logs(folder, wanted):
    """{(process, at): figures} of every run folder under folder (run.log as ngspice printed it), mismatch
    samples left out."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name) \
        if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folder}: no runs")
    out = {}
    for path in runs:
        try:
            text = (path / "run.log").read_text()
            figures = bench.parse_figures(text, wanted)
        except OSError:
            raise DatasheetError(f"{path}: no run.log") from None
        except bench.BenchError as error:
            raise DatasheetError(f"{path / 'run.log'}: {error}") from None
        process, at = point_of_folder(path.name)
        out[(process, tuple(sorted(at.items())))] = figures
    return out


def seeds_of(folder, summary):
    """The seeds of a mismatch row's runs, from the decks signoff wrote."""
    bench_name = summary.row.figure.split(".")[0]
    seeds = set()
    for path in sorted((Path(folder) / "spec" / bench_name).glob("*_sample_*")):
        match = re.search(r"^\.option seed=(\d+)", (path / "run.sp").read_text() if (path / "run.sp").exists()
                          else "", re.M)
        if not match:
            raise DatasheetError(f"{path}: no '.option seed=' in its run.sp")
        seeds.add(int(match[1]))
    if not seeds:
        raise DatasheetError(f"{folder}: no mismatch runs of the bench {bench_name}")
    return sorted(seeds)


def sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def commit():
    """The commit of the work tree, with a mark when tracked files differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short=12", "HEAD")
    if head.returncode != 0:
        raise DatasheetError(f"git can't name the commit: {head.stderr.strip()}")
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


# ---- runs of its own ------------------------------------------------------------------------------------------

def characterise(cell, folder, jobs=2):
    """The runs of OWN_RUNS, each by `signoff sim` into folder/NAME."""
    folder = Path(folder)
    for name, bench_name, sweep in OWN_RUNS:
        out = folder / name
        command = ["signoff", "sim", str(config_path(cell).relative_to(ROOT)), bench_name, "--samples", "0",
                   "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
        for setting in sweep:
            command += ["--at", setting]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            raise DatasheetError(f"{' '.join(command)} failed (exit {done.returncode}): "
                                 f"{(done.stdout + done.stderr).strip()[-800:]}")


def own_figures(folder):
    folder = Path(folder)
    wanted = {"detector": ("armed", "abs_hold_pct", "lramp_ivddh_ua"),
              "ramps": ("armed", "abs_hold_pct"),
              "dropout": ("drop_out_min_pct", "drop_out_end_pct", "back_out_pct", "drop_ivddh_na")}
    return {name: read_logs(folder / name / "spec" / bench_name, wanted[name])
            for name, bench_name, _ in OWN_RUNS}


# ---- text -----------------------------------------------------------------------------------------------------

def fmt(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{max(digits - 1, 0)}e}"
    return text


def point_text(process, at, sample=None):
    parts = [process]
    if "temp" in at:
        parts.append(f"{at['temp']:g} C")
    if "vdd" in at and "vddh" in at:
        parts.append(f"{volts(at['vdd'])} V / {volts(at['vddh'])} V")
    for key in sorted(set(at) - {"temp", "vdd", "vddh"}):
        parts.append(f"{key} {_engineering(at[key])}s" if key == "tramp" else f"{key} {at[key]:g}")
    if sample is not None:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def _engineering(seconds):
    for unit, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9)):
        if seconds >= scale * 0.999:
            return f"{seconds / scale:g} {unit}"
    return f"{seconds:g} "


def value_point(value):
    return "layout" if value.process is None else point_text(value.process, value.at, value.sample)


def limit_text(row):
    return f"at most {fmt(row.max)}" if row.max is not None else f"at least {fmt(row.min)}"


def unit_text(row):
    return {"um2": "um^2", "pass": ""}.get(row.unit, row.unit)


def spec_table(summaries):
    lines = ["| row | limit | min | typical | max | worst at | margin | status |",
             "|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        row, unit = summary.row, unit_text(summary.row)
        unit = f" {unit}" if unit else ""
        typical = "-" if summary.typical is None else fmt(summary.typical.value)
        margin = "-" if summary.margin is None else f"{100 * summary.margin:.1f} %"
        status = ("met" if summary.met else "NOT MET") + (" (stretch)" if row.stretch else "")
        lines.append(f"| {row.name} | {limit_text(row)}{unit} | {fmt(summary.least.value)} | {typical} | "
                     f"{fmt(summary.greatest.value)} | {value_point(summary.worst)} | {margin} | {status} |")
    return lines


def conditions(limits):
    processes = [corner.process for corner in limits.corners]
    keys = {"temp": set(), "vdd": set(), "vddh": set()}
    for row in limits.binding():
        for point in limits.points(row):
            keys["temp"].add(point.temp)
            keys["vdd"].add(point.vdd)
            keys["vddh"].add(point.param("vddh"))
    return processes, {key: sorted(values) for key, values in keys.items()}


def verdict_text(report):
    open_items = []
    for name, check in report["checks"].items():
        if check.get("status") in ("fail", "open"):
            failing = [item["name"] for item in check.get("items", []) if item.get("status") == "fail"]
            open_items.append(f"{name} ({', '.join(failing)})" if failing else name)
    text = f"SIGNOFF {report['verdict']}"
    return text + (f", open: {'; '.join(open_items)}" if open_items else "")


@dataclasses.dataclass
class Sheet:
    cell: str
    load_pf: float
    config: str
    commit: str
    report: dict
    limits: spec.Spec
    summaries: list
    powerup: dict  # {(process, at): figures} of the sign-off run's powerup runs
    seeds: dict  # {row name: [seeds]}
    own: dict  # OWN_RUNS' figures
    lef_size: tuple  # (width, height) in um
    mismatch_ramps: MismatchRamps | None = None


def lef_size(path):
    try:
        text = Path(path).read_text()
    except OSError:
        raise DatasheetError(f"{path}: no LEF (run `make`)") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no SIZE line")
    return float(match[1]), float(match[2])


def gather(cell, folder=None, own=None):
    """Everything the datasheet says, read from the sign-off run (folder) and the own runs (own)."""
    folder = Path(folder) if folder else run_folder(cell)
    own = Path(own) if own else ROOT / "build" / "datasheet" / cell / "runs"
    limits = limits_of(cell)
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    summaries = summarise(limits, values)
    powerup = read_logs(folder / "spec" / "powerup", ("out_peak_hfirst_pct", "out_peak_lfirst_pct",
                                                      "ivddh_off_na"))
    seeds = {summary.row.name: seeds_of(folder, summary) for summary in summaries if summary.row.samples}
    return Sheet(cell, loads.load_of(cell), str(config_path(cell).relative_to(ROOT)), commit(), report, limits,
                 summaries, powerup, seeds, own_figures(own), lef_size(lef_of(cell)), mismatch_ramps_of(cell))


def mismatch_ramps_of(cell):
    """The cell's entry of MISMATCH_RAMPS, when its sizes are still those the runs were of; None for no entry."""
    recorded = MISMATCH_RAMPS.get(cell)
    if recorded is None:
        return None
    sizes = ROOT / "designs" / cell / "sizes.json"
    if not sizes.exists() or sha(sizes)[:16] != recorded.sizes_sha:
        raise DatasheetError(f"{sizes.relative_to(ROOT)} is not the sizes that the ramps under mismatch "
                             f"({recorded.runs}) used: run them again and bring MISMATCH_RAMPS up to date")
    return recorded


def _summary(sheet, name):
    return next(summary for summary in sheet.summaries if summary.row.name == name)


def _worst_of(runs, figure, greatest=True):
    """(value, point) of the greatest or least figure over runs; of equal values, the first run by its point."""
    items = sorted(((key, figures[figure]) for key, figures in runs.items()), key=lambda item: item[0])
    pick = max if greatest else min
    key, value = pick(items, key=lambda item: item[1])
    return value, point_text(key[0], dict(key[1]))


def powerup_lines(sheet):
    powerup_out = _summary(sheet, "powerup_out")
    mismatch = _summary(sheet, "powerup_out_mismatch")
    ivddh = _summary(sheet, "powerup_ivddh")
    hfirst, hfirst_at = _worst_of(sheet.powerup, "out_peak_hfirst_pct")
    lfirst, lfirst_at = _worst_of(sheet.powerup, "out_peak_lfirst_pct")
    ramps = sheet.own["ramps"]
    detector, dropout = sheet.own["detector"], sheet.own["dropout"]
    by_ramp = {SPEC_RAMP: [(process, figures) for (process, at), figures in detector.items()
                           if dict(at)["temp"] == 85 and abs(dict(at)["vddh"] - 3.0) < 1e-9]}
    for (process, at), figures in ramps.items():
        by_ramp.setdefault(dict(at)["tramp"], []).append((process, figures))
    lramp, lramp_at = _worst_of(detector, "lramp_ivddh_ua")
    lramp_least, _ = _worst_of(detector, "lramp_ivddh_ua", greatest=False)
    held = sum(1 for figures in dropout.values() if figures["drop_out_min_pct"] > 90)
    drop_min, drop_min_at = _worst_of(dropout, "drop_out_min_pct", greatest=False)
    drop_i, drop_i_at = _worst_of(dropout, "drop_ivddh_na")
    back, back_at = _worst_of(dropout, "back_out_pct", greatest=False)
    points = powerup_out.count
    lines = [
        "The cell powers up with OUT low in either supply order while IN is low. While VDDL is absent a "
        "detector in the VDDH domain holds the latch with OUT low; it arms by capacitive coupling while VDDH "
        "ramps, so it has a limit on how slowly VDDH may ramp.",
        "",
        "| case | figure | value | where |",
        "|---|---|---|---|",
        f"| VDDH first (10 us ramp), VDDL absent for a 1.01 ms hold, then VDDL in 10 us | highest OUT, share of "
        f"VDDH, {points} points | {fmt(hfirst)} % | {hfirst_at} |",
        f"| VDDL first, then VDDH (10 us ramps) | highest OUT, share of VDDH, {points} points | {fmt(lfirst)} % | "
        f"{lfirst_at} |",
        f"| either order, under mismatch | highest OUT, {mismatch.count} runs | {fmt(mismatch.worst.value)} % | "
        f"{value_point(mismatch.worst)} |",
        f"| end of the hold, VDDL absent | VDDH current, {ivddh.count} points | {fmt(ivddh.worst.value)} nA | "
        f"{value_point(ivddh.worst)} |",
        f"| VDDL ramping over 1 ms with VDDH up, IN low | VDDH current averaged over the ramp, {len(detector)} "
        f"points (no row) | {fmt(lramp_least)} to {fmt(lramp)} uA | greatest at {lramp_at} |",
        "",
        f"The rows powerup_out and powerup_out_mismatch allow OUT at most {fmt(powerup_out.row.max)} % of VDDH, "
        f"and powerup_ivddh at most {fmt(ivddh.row.max)} nA. The worst of both orders, "
        f"{fmt(powerup_out.worst.value)} %, is at {value_point(powerup_out.worst)}, where the plot below is drawn.",
        "",
        "VDDH ramp rates. The specification's ramps take 10 us. Slower VDDH ramps were run on the detector bench "
        "at 85 C, where leakage works hardest against the coupling, with VDDL 1.8 V and VDDH 3.0 V:",
        "",
        "| VDDH ramp | points | armed at | least ABS at the end of the hold, share of VDDH |",
        "|---|---|---|---|",
    ]
    for tramp in sorted(by_ramp):
        runs = sorted(by_ramp[tramp])
        armed = sum(1 for _, figures in runs if figures["armed"] > 0.5)
        least = min(figures["abs_hold_pct"] for _, figures in runs)
        lines.append(f"| {_engineering(tramp)}s | {len(runs)} | {armed} of {len(runs)} | {fmt(least)} % |")
    armed_all = [tramp for tramp, runs in by_ramp.items() if all(f["armed"] > 0.5 for _, f in runs)]
    failing = [tramp for tramp, runs in by_ramp.items() if not all(f["armed"] > 0.5 for _, f in runs)]
    lines.append("")
    recorded = sheet.mismatch_ramps
    if recorded and any(tramp <= recorded.limit + 1e-9 for tramp in failing):
        raise DatasheetError(f"the detector stayed unarmed at a ramp of {_engineering(min(failing))}s, within the "
                             f"limit of {_engineering(recorded.limit)}s from {recorded.runs}")
    miss = ("The 10 ms case stands as a listed miss of the project "
            "(tests/misses: test_a_10_ms_vddh_ramp_at_85_c_arms_the_detector).")
    if recorded:
        text = (f"VDDH must ramp to its level within {_engineering(recorded.limit)}s. The limit is set under "
                f"mismatch, by {recorded.where} ({recorded.runs}), which this datasheet does not repeat. With "
                f"{_engineering(recorded.limit)}s ramps every sample held OUT at or below "
                f"{fmt(recorded.held_pct)} % of VDDH ({recorded.held_at}). With {_engineering(recorded.failing)}s "
                f"ramps {recorded.failed} of the {recorded.samples} samples went past the row, up to "
                f"{fmt(recorded.failed_pct)} % ({recorded.failed_at}), because {recorded.failed_how}.")
        if failing:
            text += (f" With {_engineering(min(failing))}s ramps the detector stayed unarmed at some points of the "
                     f"table above, and OUT then rests on the latch's own balance. {miss}")
        lines.append(text)
    elif failing:
        slow = min(failing)
        limit = max((tramp for tramp in armed_all if tramp < slow), default=None)
        lines.append(
            (f"VDDH must ramp to its level within {_engineering(limit)}s; " if limit else "")
            + f"at {_engineering(slow)}s the detector stayed unarmed at some points, and OUT then rests on the "
            f"latch's own balance. {miss}")
    else:
        lines.append(f"The detector armed at every ramp run, up to {_engineering(max(armed_all))}s.")
    lines += [
        "",
        f"VDDL dropout with IN high (no row). VDDL falls to 0 V in 10 us, stays absent for 1 ms and returns, "
        f"with VDDH up. OUT stays above 90 % of VDDH through the dropout at {held} of {len(dropout)} points "
        f"(least OUT {fmt(drop_min)} % of VDDH, at {drop_min_at})."
        + (" The detector does not arm when IN and INB fall together, so the latch keeps its state on leakage, "
           "and a load that must not stay high while VDDL is absent needs a detector of its own."
           if held == len(dropout) else "")
        + f" VDDH draws at most {fmt(drop_i)} nA over the last 100 us of the dropout ({drop_i_at}), and 20 us "
        f"after VDDL returns OUT is at {fmt(back)} % of VDDH or more ({back_at}).",
    ]
    return lines


def render(sheet, plots):
    processes, ranges = conditions(sheet.limits)
    area = _summary(sheet, "area")
    iavg = _summary(sheet, "iavg")
    vddh = iavg.typical.at["vddh"] if iavg.typical else TYPICAL["vddh"]
    cvf_ua = sheet.load_pf * 1e-12 * vddh * FREQUENCY_HZ * 1e6
    runs_of_own = "\n".join(
        f"| {name} | `signoff sim {sheet.config} {bench_name} --samples 0 "
        + " ".join(f"--at {setting}" for setting in sweep) + "` |"
        for name, bench_name, sweep in OWN_RUNS)
    lines = [
        f"# {sheet.cell}: 1.8-to-3.3 V level shifter into {sheet.load_pf:g} pF",
        "",
        f"Generated by `python -m ingressdrive datasheet {sheet.cell}` (`make datasheet`) from the sign-off run "
        f"`signoff run {sheet.config}` and the runs listed at the end, on commit {sheet.commit}. Do not edit.",
        "",
        f"Verdict of that run: {verdict_text(sheet.report)}. Only SIGNOFF PASS is signed off.",
        "",
        f"{sheet.cell} lifts a clock phase of a 1.8 V front-end to a 3.3 V supply, for thick-oxide switches "
        f"and electrode drivers, and drives {sheet.load_pf:g} pF. A cross-coupled latch of g5v0d10v5 devices "
        "is set by a thin-oxide input stage on VDDL, and a tapered chain of inverters drives OUT in phase with "
        "IN. A detector in the VDDH domain holds OUT low while VDDL is absent. All figures below are of the "
        "cell after Magic R and C extraction, driven by a sky130_fd_sc_hd__buf_2 on VDDL.",
        "",
        "## Pins",
        "",
        "| pin | direction | domain | description |",
        "|---|---|---|---|",
        *(f"| {name} | {direction} | {domain} | {about} |" for name, direction, domain, about in PINS),
        "",
        "## Operating conditions",
        "",
        "| condition | values |",
        "|---|---|",
        f"| process corners | {', '.join(processes)} (the kit's combined library) |",
        f"| temperature | {', '.join(f'{value:g}' for value in ranges['temp'])} C |",
        f"| VDDL | {', '.join(volts(value) for value in ranges['vdd'])} V |",
        f"| VDDH | {', '.join(volts(value) for value in ranges['vddh'])} V |",
        f"| load (cload) | {sheet.load_pf:g} pF |",
        "| IN driven by | sky130_fd_sc_hd__buf_2 on VDDL |",
        "",
        "## Specification",
        "",
        "The table gives each row's least and greatest value over its points after extraction (for most rows "
        f"the {max(summary.count for summary in sheet.summaries if not summary.row.samples)} points of the "
        "corners, temperatures and both supplies), its value at the typical point (tt, 27 C, 1.8 V / 3.3 V) "
        "and the point of its worst value. The margin is the worst value's distance from the limit, as a share "
        "of the limit. Stretch rows gate nothing.",
        "",
        *spec_table(sheet.summaries),
        "",
        f"At the typical point iavg is {fmt(iavg.typical.value) if iavg.typical else '-'} uA, "
        f"{fmt(iavg.typical.value / cvf_ua) if iavg.typical else '-'} times cload x VDDH x f "
        f"({fmt(cvf_ua)} uA at {volts(vddh)} V and 2 MHz).",
        "",
        "## Mismatch",
        "",
        "| row | corners | points | samples a point | seeds | worst | worst at |",
        "|---|---|---|---|---|---|---|",
    ]
    for summary in sheet.summaries:
        if not summary.row.samples:
            continue
        seeds = sheet.seeds[summary.row.name]
        seeds_text = (f"{seeds[0]} to {seeds[-1]}" if seeds == list(range(seeds[0], seeds[-1] + 1))
                      else ", ".join(map(str, seeds)))
        unit = unit_text(summary.row)
        lines.append(f"| {summary.row.name} | {', '.join(summary.row.corners)} | "
                     f"{summary.count // summary.row.samples} | {summary.row.samples} | {seeds_text} | "
                     f"{fmt(summary.worst.value)}{' ' + unit if unit else ''} | {value_point(summary.worst)} |")
    lines += [
        "",
        "The kit's mismatch models are switched on, and every sample must hold the row's limit.",
        "",
        "## Delays and transitions against temperature",
        "",
        f"![Delays and transitions of {sheet.cell} against temperature]({plots['delay']})",
        "",
        "Each line is a process corner at 1.8 V / 3.3 V; its band spans the nine pairs of supplies.",
        "",
        "## Power-up",
        "",
        *powerup_lines(sheet),
        "",
        f"![OUT through power-up of {sheet.cell} at {value_point(_summary(sheet, 'powerup_out').worst)}]"
        f"({plots['powerup']})",
        "",
        "## Area",
        "",
        "| figure | value |",
        "|---|---|",
        f"| area, guard rings included | {fmt(area.worst.value)} um^2 |",
        f"| width x height (LEF) | {fmt(sheet.lef_size[0])} um x {fmt(sheet.lef_size[1])} um |",
        "",
        "## Runs",
        "",
        "| run | command |",
        "|---|---|",
        f"| sign-off | `signoff run {sheet.config}` |",
        runs_of_own,
        *([f"| ramps under mismatch | {sheet.mismatch_ramps.command} ({sheet.mismatch_ramps.runs}, not repeated) |"]
          if sheet.mismatch_ramps else []),
        "",
        "Inputs of the sign-off run, as it recorded them:",
        "",
        "| file | sha256 |",
        "|---|---|",
        *(f"| {path} | {digest[:16]} |" for path, digest in sorted(sheet.report.get("inputs", {}).items())
          if not path.endswith(".gds")),
        "",
    ]
    return "\n".join(lines)


# ---- plots ----------------------------------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams.update({"svg.hashsalt": "ingressdrive", "svg.fonttype": "none", "font.size": 8})
    import matplotlib.pyplot as pyplot
    return pyplot


def delay_plot(sheet, values, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(2, 2, figsize=(7, 4.6), sharex=True)
    for axis, name in zip(axes.flat, PLOTTED):
        row = sheet.limits.row(name)
        mine = [value for value in values if value.row == name and value.sample is None]
        for process in [corner.process for corner in sheet.limits.corners]:
            temps = sorted({value.at["temp"] for value in mine if value.process == process})
            at_typical, low, high = [], [], []
            for temp in temps:
                here = [value for value in mine if value.process == process and value.at["temp"] == temp]
                typical = [value.value for value in here
                           if abs(value.at["vdd"] - 1.8) < 1e-9 and abs(value.at["vddh"] - 3.3) < 1e-9]
                at_typical.append(typical[0] if typical else math.nan)
                low.append(min(value.value for value in here))
                high.append(max(value.value for value in here))
            line, = axis.plot(temps, at_typical, marker="o", markersize=3, label=process)
            axis.fill_between(temps, low, high, color=line.get_color(), alpha=0.12, linewidth=0)
        axis.set_title(f"{name} (limit {fmt(row.max)} {row.unit})")
        axis.set_ylabel(row.unit)
        axis.grid(True, linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("temperature (C)")
    axes[0][0].legend(ncol=5, fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Date": None})
    pyplot.close(figure)


def powerup_plot(sheet, folder, path):
    """Both supplies and OUT (as a share of VDDH, against the row's 10 %) in either order at the worst point,
    up to the moment IN is raised 10 us after the last ramp."""
    worst = _summary(sheet, "powerup_out").worst
    limit = _summary(sheet, "powerup_out").row.max
    run = Path(folder) / "spec" / "powerup" / folder_of(worst)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(2, 2, figsize=(7, 3.8), sharex="col", height_ratios=(1, 1.2))
    for column, order, title in ((0, "hfirst", "VDDH first"), (1, "lfirst", "VDDL first")):
        try:
            wave = raw.vectors(run / f"powerup_{order}.raw", ("v(out)", "v(vddh)", "v(vddl)"))
        except (OSError, raw.RawError) as error:
            raise DatasheetError(f"{run}: no waveform of power-up ({error}); the powerup bench writes it") from None
        high, low = max(wave["v(vddh)"]), max(wave["v(vddl)"])
        ramped = max(time for time, vh, vl in zip(wave["time"], wave["v(vddh)"], wave["v(vddl)"])
                     if vh < 0.999 * high or vl < 0.999 * low)
        shown = [index for index, time in enumerate(wave["time"]) if time <= ramped + 9e-6]
        time_us = [wave["time"][index] * 1e6 for index in shown]
        supplies, out = axes[0][column], axes[1][column]
        supplies.plot(time_us, [wave["v(vddh)"][index] for index in shown], label="VDDH", linewidth=0.9)
        supplies.plot(time_us, [wave["v(vddl)"][index] for index in shown], label="VDDL", linewidth=0.9)
        supplies.set_title(f"{title}, {value_point(worst)}")
        supplies.set_ylabel("V")
        out.plot(time_us, [100 * wave["v(out)"][index] / high for index in shown], color="tab:green",
                 linewidth=1.0, label="OUT")
        out.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit {limit:g} %")
        out.set_ylabel("OUT, % of VDDH")
        out.set_xlabel("time (us)")
        for axis in (supplies, out):
            axis.grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=7, loc="center right")
    axes[1][0].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(path, metadata={"Date": None})
    pyplot.close(figure)


# ---- writing and checking -------------------------------------------------------------------------------------

def write(cell, out, folder=None, own=None):
    """Writes out/datasheet.md and its two plots; on any failure nothing is written."""
    folder = Path(folder) if folder else run_folder(cell)
    sheet = gather(cell, folder, own)
    values = read_values(folder / "spec" / "values.csv")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plots = {"delay": "datasheet-delay.svg", "powerup": "datasheet-powerup.svg"}
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        scratch = Path(scratch)
        delay_plot(sheet, values, scratch / plots["delay"])
        powerup_plot(sheet, folder, scratch / plots["powerup"])
        (scratch / "datasheet.md").write_text(render(sheet, plots))
        for name in ("datasheet.md", *plots.values()):
            os.replace(scratch / name, out / name)
    return out / "datasheet.md"


_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")
_COMMIT = re.compile(r"on commit [0-9a-f]{7,40}( with uncommitted changes)?")


def differences(committed, regenerated, tolerance=TOLERANCE):
    """The lines where two datasheets differ: text other than numbers, or a number by more than tolerance of
    the larger; the commit they name aside."""
    old, new = committed.splitlines(), regenerated.splitlines()
    out = []
    if len(old) != len(new):
        out.append(f"{len(old)} lines against {len(new)}")
    for number, (before, after) in enumerate(zip(old, new), 1):
        before, after = _COMMIT.sub("on commit C", before), _COMMIT.sub("on commit C", after)
        if _NUMBER.sub("#", before) != _NUMBER.sub("#", after):
            out.append(f"line {number}: {before!r} against {after!r}")
            continue
        for a, b in zip(_NUMBER.findall(before), _NUMBER.findall(after)):
            x, y = float(a), float(b)
            if abs(x - y) > tolerance * max(abs(x), abs(y)):
                out.append(f"line {number}: {a} against {b}")
    return out


def check(cell, folder=None, own=None, out=None):
    """Regenerates the datasheet into build/ and fails when it differs from the committed one."""
    out = Path(out) if out else ROOT / "build" / "datasheet" / cell / "sheet"
    written = write(cell, out, folder, own)
    committed = ROOT / "views" / cell / "datasheet.md"
    try:
        text = committed.read_text()
    except OSError:
        raise DatasheetError(f"{committed.relative_to(ROOT)}: no committed datasheet") from None
    found = differences(text, written.read_text())
    if found:
        raise DatasheetError(f"{committed.relative_to(ROOT)} differs from its regeneration from this run "
                             f"({written}):\n  " + "\n  ".join(found[:20]))


def inputs_of(text):
    """{path: sha256 prefix} of a datasheet's table of inputs."""
    found = dict(re.findall(r"^\| (\S+) \| ([0-9a-f]{16}) \|$", text, re.M))
    if not found:
        raise DatasheetError("the datasheet lists no inputs")
    return found


def check_inputs(cell):
    """Fails when a file that the datasheet's sign-off run read is now another: a datasheet of a cell that CI
    does not sign off is then stale. GDS files are left out, since they carry the time they were written."""
    committed = ROOT / "views" / cell / "datasheet.md"
    try:
        text = committed.read_text()
    except OSError:
        raise DatasheetError(f"{committed.relative_to(ROOT)}: no committed datasheet") from None
    stale = []
    for path, digest in inputs_of(text).items():
        if not (ROOT / path).exists():
            stale.append(f"{path} is missing (build it with `make CELL={cell}`)")
        elif sha(ROOT / path)[:16] != digest:
            stale.append(f"{path} has changed since the run")
    if stale:
        raise DatasheetError(f"{committed.relative_to(ROOT)} is stale: " + "; ".join(stale))


def check_views(cell):
    """Fails, naming the file, when a view of a recorded cell differs from what its sign-off run read or from its
    regeneration: the schematic and LEF against the run's inputs, the symbol from the committed schematic, and
    the Verilog model from the delays and pulses files it names, the delays giving the datasheet's tplh and
    tphl."""
    folder = ROOT / "views" / cell
    try:
        recorded = inputs_of((folder / "datasheet.md").read_text())
    except OSError:
        raise DatasheetError(f"views/{cell}/datasheet.md: no committed datasheet") from None
    wrong = []

    # schematic and LEF
    for suffix in ("spice", "lef"):
        view, built = folder / f"{cell}.{suffix}", f"build/views/{cell}/{cell}.{suffix}"
        if not view.exists():
            wrong.append(f"views/{cell}/{cell}.{suffix} is missing (make views CELL={cell})")
        elif built not in recorded:
            wrong.append(f"views/{cell}/datasheet.md lists no {built} among its run's inputs")
        elif sha(view)[:16] != recorded[built]:
            wrong.append(f"views/{cell}/{cell}.{suffix} differs from the {built} that the sign-off run read")

    # symbol
    netlist, out = f"views/{cell}/{cell}.spice", f"views/{cell}/{cell}.sym"
    try:
        if (ROOT / out).read_text() != symbol.written(netlist, out, ROOT):
            wrong.append(f"{out} differs from its regeneration (make views CELL={cell})")
    except OSError:
        wrong.append(f"{out} or {netlist} is missing (make views CELL={cell})")
    except symbol.SymbolError as error:
        wrong.append(f"{out}: {error}")

    # model, its delays and its pulse widths
    out = f"views/{cell}/{cell}.v"
    try:
        lines = (ROOT / out).read_text()
        named = re.match(r"// Generated by `python -m ingressdrive\.verilog --cell (\S+) --values (\S+) "
                         r"--pulses (\S+) --out (\S+)`", lines)
        delays, widths = f"designs/{cell}/delays.csv", f"designs/{cell}/pulses.csv"
        if not named or named.groups() != (cell, delays, widths, out):
            wrong.append(f"{out} does not name its cell, {delays}, {widths} and itself on its first line")
        else:
            found = verilog.read(ROOT / delays)
            if lines != verilog.model(found, delays, verilog.read_pulses(ROOT / widths), widths, out, cell):
                wrong.append(f"{out} differs from its regeneration from {delays} and {widths} "
                             f"(make verilog CELL={cell})")
            wrong += _delays_against_sheet(cell, delays, found)
    except OSError:
        wrong.append(f"{out} is missing (make verilog CELL={cell})")
    except verilog.ValuesError as error:
        wrong.append(str(error))
    if wrong:
        raise DatasheetError("; ".join(wrong))


def _delays_against_sheet(cell, delays, found):
    """The rows of the datasheet's specification table that the delays file does not give (min, typical, max)."""
    text = (ROOT / "views" / cell / "datasheet.md").read_text()
    wrong = []
    for row in verilog.ROWS:
        line = re.search(rf"^\| {row} \| [^|]+ \| (\S+) \| (\S+) \| (\S+) \|", text, re.M)
        values = found[row]
        mine = (fmt(min(values.values())), fmt(values[verilog.TYPICAL]), fmt(max(values.values())))
        if not line or line.groups() != mine:
            sheet = line.groups() if line else "no row"
            wrong.append(f"{delays} gives {row} {' / '.join(mine)} ns (least / typical / greatest), the datasheet "
                         f"{' / '.join(sheet) if line else sheet}")
    return wrong


# ---- the library page -----------------------------------------------------------------------------------------

LIBRARY_ROWS = ("tplh", "tphl", "skew", "trise", "tfall", "iavg", "area")


def read_sheet(text, name="datasheet"):
    """(verdict, {row: (worst, unit)}) from a datasheet's verdict line and specification table."""
    verdict = re.search(r"^Verdict of that run: (SIGNOFF \w+)", text, re.M)
    if not verdict:
        raise DatasheetError(f"{name}: no verdict line")
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] in LIBRARY_ROWS and cells[1].startswith(("at most", "at least")):
            unit = cells[1].split()[-1]
            try:
                rows[cells[0]] = (float(cells[4]), unit)
            except ValueError:
                raise DatasheetError(f"{name}: row {cells[0]} has no number as its max: {cells[4]!r}") from None
    missing = [row for row in LIBRARY_ROWS if row not in rows]
    if missing:
        raise DatasheetError(f"{name}: no row {', '.join(missing)} in its specification table")
    return verdict[1], rows


def library(cells):
    lines = [
        "# The ls18to33 library",
        "",
        "Generated by `python -m ingressdrive datasheet --library` from the committed datasheets (views/CELL/"
        "datasheet.md). Do not edit.",
        "",
        "Every cell is the same circuit sized for its load by the sizing step and drawn in the same floorplan. "
        "The figures are the worst over the 135 points of each cell's own sign-off run after extraction, and "
        "each cell's datasheet names its run.",
        "",
        "| cell | load | tplh | tphl | skew | trise | tfall | iavg | area | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in sorted(cells, key=loads.load_of):
        path = ROOT / "views" / cell / "datasheet.md"
        try:
            text = path.read_text()
        except OSError:
            raise DatasheetError(f"{path.relative_to(ROOT)}: no datasheet") from None
        verdict, rows = read_sheet(text, str(path.relative_to(ROOT)))
        shown = " | ".join(f"{fmt(rows[name][0])} {rows[name][1]}" for name in LIBRARY_ROWS)
        lines.append(f"| [{cell}](../views/{cell}/datasheet.md) | {loads.load_of(cell):g} pF | {shown} | "
                     f"{verdict} |")
    lines += ["", "Only SIGNOFF PASS is signed off. CI runs the sign-off of ls18to33_c1p2 alone and regenerates "
              "its datasheet from that run; the other cells' datasheets come from their recorded runs, and CI "
              "checks that the files those runs read are unchanged and that the cells' committed views agree with "
              "those runs and with their regeneration.", "",
              "Each cell's views are committed under views/CELL/:", "",
              "| cell | " + " | ".join(name for name, _suffix in VIEWS) + " |",
              "|---|" + "---|" * len(VIEWS)]
    for cell in sorted(cells, key=loads.load_of):
        links = []
        for _name, suffix in VIEWS:
            file = f"{cell}.{suffix}" if suffix != "md" else "datasheet.md"
            if not (ROOT / "views" / cell / file).exists():
                raise DatasheetError(f"views/{cell}/{file} is missing")
            links.append(f"[{file}](../views/{cell}/{file})")
        lines.append(f"| {cell} | " + " | ".join(links) + " |")
    lines.append("")
    return "\n".join(lines)


VIEWS = (("schematic", "spice"), ("LEF", "lef"), ("xschem symbol", "sym"), ("Verilog model", "v"),
         ("datasheet", "md"))


def cells_with_sheets():
    return sorted(path.parent.name for path in (ROOT / "views").glob("*/datasheet.md"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive datasheet")
    parser.add_argument("cells", nargs="*", help="cells, such as ls18to33_c1p2")
    parser.add_argument("--check", action="store_true",
                        help="regenerate into build/ and fail when the committed datasheet differs by more than 1 %%")
    parser.add_argument("--inputs", action="store_true",
                        help="fail when a file that the datasheet's run read has changed since")
    parser.add_argument("--views", action="store_true",
                        help="fail when a recorded cell's committed views differ from its run or regeneration")
    parser.add_argument("--library", action="store_true", help=f"write {LIBRARY} (with --check: compare)")
    parser.add_argument("--skip-runs", action="store_true", help="reuse the own runs under build/datasheet/CELL")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            loads.load_of(cell)
            if args.inputs or args.views:
                if args.inputs:
                    check_inputs(cell)
                    print(f"{cell}: the datasheet's inputs are unchanged")
                if args.views:
                    check_views(cell)
                    print(f"{cell}: the committed views agree with the sign-off run and their regeneration")
                continue
            own = ROOT / "build" / "datasheet" / cell / "runs"
            if not args.skip_runs:
                characterise(cell, own, args.jobs)
            if args.check:
                check(cell, own=own)
                print(f"{cell}: views/{cell}/datasheet.md agrees with this run within {100 * TOLERANCE:g} %")
            else:
                print(f"wrote {write(cell, ROOT / 'views' / cell, own=own).relative_to(ROOT)}")
        if args.library:
            text = library(cells_with_sheets())
            if args.check:
                if (ROOT / LIBRARY).read_text() != text:
                    raise DatasheetError(f"{LIBRARY} differs from the committed datasheets (make datasheet)")
                print(f"{LIBRARY} agrees with the committed datasheets")
            else:
                (ROOT / LIBRARY).write_text(text)
                print(f"wrote {LIBRARY}")
    except (DatasheetError, loads.LoadError) as error:
        print(f"ingressdrive datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
