"""ingressdrive.spec: the locked limits files read whole, and each refusal naming its file and line."""

import dataclasses
import itertools
from pathlib import Path

import pytest

from ingressdrive import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/spec"


def test_ls18to33_gives_135_points():
    limits = spec.read(ROOT / "signoff/ls18to33.limits.toml")
    assert (limits.kind, limits.kit) == ("analog", "sky130")
    assert [corner.process for corner in limits.corners] == ["tt", "ss", "ff", "sf", "fs"]
    grid = limits.grid()
    assert len(grid) == 135
    expected = {(process, temp, vdd, vddh) for process, temp, vdd, vddh in itertools.product(
        ("tt", "ss", "ff", "sf", "fs"), (-40, 27, 85), (1.62, 1.8, 1.98), (3.0, 3.3, 3.6))}
    assert {(p.process, p.temp, p.vdd, p.param("vddh")) for p in grid} == expected
    assert {p.param("cload") for p in grid} == {"1.2p"}
    assert len(limits.points("tplh")) == 135
    # the stretch area row (no `at`) is left out of the binding grid
    assert all(not row.stretch for row in limits.binding())
    assert "area" not in [row.name for row in limits.binding()]


def test_ls18to33_bounds():
    limits = spec.read(ROOT / "signoff/ls18to33.limits.toml")
    expected = {"delay.tplh_ns": (None, 5, "ns"), "delay.tphl_ns": (None, 5, "ns"),
                "delay.skew_ns": (None, 1, "ns"), "delay.trise_ns": (None, 2, "ns"),
                "delay.tfall_ns": (None, 2, "ns"), "power.idle_high_na": (None, 1000, "nA"),
                "power.idle_low_na": (None, 1000, "nA"), "power.iavg_ua": (None, 20, "uA"),
                "delay.functional": (1, None, "pass"), "delay.parser_gap_ps": (None, 10, "ps")}
    for figure, (low, high, unit) in expected.items():
        bound = limits.bound(figure)
        assert (bound.min, bound.max, bound.unit) == (low, high, unit), figure
    functional = limits.row("functional")
    assert (functional.samples, functional.corners) == (40, ("ss",))
    points = limits.points(functional)
    assert len(points) == 9
    assert {(p.process, p.vdd) for p in points} == {("ss", 1.62)}
    assert set(points) <= set(limits.grid())
    # stretch rows are printed, not binding: asked for by name only
    with pytest.raises(KeyError):
        limits.bound("fast.rise_reach_pct")
    assert limits.bound("fast.rise_reach_pct", stretch=True).min == 90
    assert limits.bound("$top.area_um2", stretch=True).max == 600
    assert limits.row("tplh").holds(5) and not limits.row("tplh").holds(5.001)
    assert limits.row("functional").holds(1) and not limits.row("functional").holds(0)


def test_edrive4_gives_40_points():
    limits = spec.read(ROOT / "signoff/edrive4.limits.toml")
    grid = limits.grid()
    assert len(grid) == 40
    assert {(p.temp, p.vdd, p.param("vddh")) for p in grid} == set(
        itertools.product((-40, 85), (1.62, 1.98), (3.0, 3.6)))
    mismatch = limits.row("dead_time_mismatch")
    assert mismatch.samples == 20 and len(limits.points(mismatch)) == 4
    bound = limits.bound("seq.dead_ns")
    assert (bound.min, bound.max, bound.rows) == (0, None, ("dead_time", "dead_time_mismatch"))
    assert limits.bound("seq.arrive_ns").max == 500


def test_small_grid_dedupes_and_bounds_by_point():
    limits = spec.read(CASES / "small.limits.toml")
    grid = limits.grid()
    # 2 corners x 2 temp x 2 vddh from `delay`; `delay_fs_cold` adds none; `works` adds tt at 1.62 V
    assert len(grid) == 9 and len(set(grid)) == 9
    assert grid[-1] == spec.Point("tt", "tt", 27, 1.62, (("cload", "1.2p"), ("vddh", 3.3)))
    assert len(limits.grid([limits.row("area")])) == 2  # a row with no `at`: its corners as written
    cold_fs = spec.Point("fs", "fs", -40, 1.8, (("cload", "1.2p"), ("vddh", 3.6)))
    hot_fs = spec.Point("fs", "fs", 85, 1.8, (("cload", "1.2p"), ("vddh", 3.6)))
    assert (limits.bound("delay.tplh_ns", cold_fs).min, limits.bound("delay.tplh_ns", cold_fs).max) == (0.1, 4)
    assert (limits.bound("delay.tplh_ns", hot_fs).min, limits.bound("delay.tplh_ns", hot_fs).max) == (None, 5)
    assert limits.row("works").samples == 3 and limits.row("delay").samples == 0


@pytest.mark.parametrize("order", [1, -1])
def test_bound_takes_tightest_in_either_order(order):
    limits = spec.read(CASES / "small.limits.toml")
    limits = dataclasses.replace(limits, rows=limits.rows[::order])
    bound = limits.bound("delay.tplh_ns")
    assert (bound.min, bound.max) == (0.1, 4)


# (case file, line named, words the message must hold)
REFUSED = [
    ("row_neither_min_nor_max.toml", 15, "row unit_only has neither min nor max"),
    ("row_no_figure.toml", 15, "row no_figure has no figure"),
    ("row_no_name.toml", 15, "row 2 has no name"),
    ("row_bound_not_number.toml", 18, "max '5' is not a number"),
    ("row_name_twice.toml", 15, "a second row named tplh"),
    ("row_unknown_corner.toml", 19, "corner 'sf' is none of the file's"),
    ("row_empty_at.toml", 19, "at temp is an empty list"),
    ("row_bad_samples.toml", 19, "samples -40 is not a count"),
    ("corner_no_vdd.toml", 10, "corner ss has no vdd"),
    ("corner_no_temp.toml", 10, "corner ss has no temp"),
    ("corner_no_process.toml", 10, "corner ss has no process"),
    ("corner_bad_process.toml", 12, "process 'tf' is none of tt ss ff sf fs"),
    ("corner_vdd_not_number.toml", 7, "vdd '1.8' is not a number"),
    ("nokit.toml", 2, "kit 'nokit' is none of sky130"),
    ("garbled.toml", 13, "garbled TOML"),
]


@pytest.mark.parametrize("name, line, words", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused_with_file_and_line(name, line, words):
    path = CASES / name
    with pytest.raises(spec.SpecError) as caught:
        spec.read(path)
    assert (caught.value.path, caught.value.line) == (str(path), line)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_missing_file_is_refused():
    path = CASES / "no_such.limits.toml"
    with pytest.raises(spec.SpecError) as caught:
        spec.read(path)
    # a file that can't be read has no line to name
    assert (caught.value.path, caught.value.line) == (str(path), None)
    assert str(caught.value) == f"{path}: can't be read: No such file or directory"
