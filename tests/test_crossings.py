"""The crossings study: its scaled wiring, its points, its verdicts and its failures."""

import dataclasses
import shutil
from pathlib import Path

import pytest

from ingressdrive import crossings as X, kit, optimise, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/crossings"
LIMITS = spec.read(ROOT / X.LIMITS)


# scaled wiring

def test_each_resistor_and_capacitor_is_scaled_by_exactly_its_factor_and_nothing_else_changes():
    text = (CASES / "wiring.spice").read_text()
    scaled = X.scale_wiring(text, 1.15, 0.85)
    before, after = text.splitlines(), scaled.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old.startswith("Rw0"):
            assert float(new.split()[3]) == pytest.approx(588.539 * 1.15, rel=1e-6) and new.split()[:3] == old.split()[:3]
        elif old.startswith("Cw0"):
            assert float(new.split()[3]) == pytest.approx(7.27708e-16 * 0.85, rel=1e-6)
            assert new.split()[:3] == old.split()[:3]
        elif not old.startswith(("R", "C")):
            assert new == old
    assert X.scale_wiring(text, 1.0, 1.0).splitlines()[4:8] == before[4:8]


@pytest.mark.parametrize("line", ["Rw9 A B 12x", "Cw9 A 1e-15", "Rw9 A B 5 tc1=0.1", "C"])
def test_a_garbled_resistor_or_capacitor_is_refused(line):
    text = (CASES / "wiring.spice").read_text().replace(".ends tiny", line + "\n.ends tiny")
    with pytest.raises(X.CrossingsError, match="not a resistor or capacitor"):
        X.scale_wiring(text, 1.15, 1.15)


# points and runs

def _values(order):
    values = optimise.read_values(CASES / "values.csv", {"tplh", "tphl", "skew"})
    return values if order == "as written" else values[::-1]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_each_process_takes_its_worst_delay_of_either_edge_and_its_worst_skew(order):
    worst = X.worst_points(_values(order))
    assert worst["ff"] == {"delay": (85.0, 1.62, 3.0), "skew": (85.0, 1.98, 3.0)}
    assert worst["ss"]["delay"] == (85.0, 1.62, 3.0)


def test_equal_values_take_the_earlier_point():
    values = [("tplh", "ff", {"temp": 85.0, "vdd": 1.98, "vddh": 3.0}, None, 1.5),
              ("tplh", "ff", {"temp": -40.0, "vdd": 1.62, "vddh": 3.0}, None, 1.5)]
    for order in (values, values[::-1]):
        assert X.worst_points(order)["ff"]["delay"] == (-40.0, 1.62, 3.0)


def test_the_study_holds_every_crossing_the_issue_names_and_runs_each_condition_once():
    runs = X.crossings(X.worst_points(_values("as written")))
    keys = [crossing.key for crossing in runs]
    assert len(keys) == len(set(keys))
    conditions = {(c.process, c.temp, c.vdd, c.vddh, c.r, c.c, c.rescap) for c in runs}
    assert {("ss", -40, 1.62, 3.0, 1.0, 1.0, None), ("ss", -40, 1.62, 3.6, 1.0, 1.0, None),
            ("ff", 85, 1.62, 3.0, 1.0, 1.0, None)} <= conditions
    assert ("ff", 85.0, 1.62, 3.0, 1.15, 1.15, None) in conditions and ("ss", 85.0, 1.62, 3.0, 0.85, 0.85, None) in conditions
    for process in ("fs", "sf"):
        assert {(process, 85.0, 1.98, 3.0, factor, factor, None) for factor in (0.85, 1.0, 1.15)} <= conditions
    assert ("ff", 85.0, 1.62, 3.0, 1.0, 1.0, "hh") in conditions and ("ss", 85.0, 1.62, 3.0, 1.0, 1.0, "ll") in conditions


def test_a_sign_off_run_without_a_process_is_refused():
    values = [entry for entry in _values("as written") if entry[1] != "sf"]
    with pytest.raises(X.CrossingsError, match="process sf"):
        X.crossings(X.worst_points(values))


@pytest.mark.parametrize("figure, value, met", [("tplh_ns", 5.0, True), ("tplh_ns", 5.001, False),
                                                ("skew_ns", 1.001, False), ("trise_ns", 2.001, False),
                                                ("functional", 0, False)])
def test_a_figure_just_past_its_row_is_a_miss(figure, value, met):
    figures = {"tplh_ns": 2.0, "tphl_ns": 1.9, "skew_ns": 0.1, "trise_ns": 1.0, "tfall_ns": 1.0, "functional": 1}
    judged = X.judge({**figures, figure: value}, LIMITS)
    assert judged[figure][2] == met
    assert judged["tphl_ns"][1] == pytest.approx(1 - 1.9 / 5)


def test_a_run_that_fails_is_an_error_naming_the_crossing(tmp_path):
    crossing = X.Crossing("broken", "tt", 27, 1.8, 3.3)
    with pytest.raises(X.CrossingsError, match="crossing broken .*failed"):
        X.run(crossing, "* no cell here\n", "", tmp_path)


def test_the_command_fails_when_one_crossing_fails_and_leaves_the_note(monkeypatch, tmp_path):
    note = tmp_path / "note.md"
    note.write_text(f"# note\n{X.BEGIN}\nold\n{X.END}\n")
    monkeypatch.setattr(X, "extracted", lambda folder: ("cell", "driver"))
    figures = {"tplh_ns": 2.0, "tphl_ns": 1.9, "skew_ns": 0.1, "trise_ns": 1.0, "tfall_ns": 1.0, "functional": 1}

    def run(crossing, cell_text, driver_text, folder):
        if crossing.rescap == "ll":
            raise X.CrossingsError(f"crossing {crossing.name} failed: ngspice stopped")
        return figures

    monkeypatch.setattr(X, "run", run)
    study = X.study
    monkeypatch.setattr(X, "study", lambda workers: study(workers, tmp_path / "work", CASES / "values.csv", note))
    assert X.main(["ls18to33", "-j", "2"]) == 1
    assert "old" in note.read_text()


def test_a_missing_sign_off_run_is_a_clear_error(tmp_path):
    with pytest.raises(X.CrossingsError, match="missing"):
        X.read_values(tmp_path / "values.csv")


def test_a_note_without_its_markers_is_refused(tmp_path):
    note = tmp_path / "note.md"
    note.write_text("# note\n")
    with pytest.raises(X.CrossingsError, match="needs one line"):
        X.write_note(note, "table\n")


# the kit's res/cap corners

def test_a_res_cap_corner_swaps_only_the_resistor_and_capacitor_files_in_place():
    typical, high = kit.model_lines("ff"), kit.model_lines("ff", rescap="hh")
    changed = [(a, b) for a, b in zip(typical, high) if a != b]
    assert len(typical) == len(high) and len(changed) == 4
    assert all("_nom" in a or "typical" in a for a, _b in changed)
    assert all("_high" in b or "res_high__cap_high" in b for _a, b in changed)
    with pytest.raises(kit.KitError, match="res/cap corner"):
        kit.model_lines("ff", rescap="nokit")
