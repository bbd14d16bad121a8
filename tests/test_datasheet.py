"""The datasheet generator on made-up sign-off values, and its checks against a regenerated datasheet."""

import dataclasses
import json
import math
import re

import pytest

from ingressdrive import datasheet, loads, values as signoff_values
from ingressdrive.datasheet import DatasheetError
from ingressdrive.values import Value

CELL = "ls18to33_c1p2"
LIMITS = datasheet.limits_of(CELL)


def _where(point, sample=None):
    # as signoff writes it: vddh=3.0, vdd=1.62
    text = f"{point.process} temp={point.temp:g} vdd={point.vdd:g} vddh={float(point.param('vddh')):.1f}"
    return text + (f" sample {sample}" if sample else "")


def made_up_values(override=None):
    """A value of every row at every point and sample, each a little different; override {(row, where): value}."""
    override = override or {}
    found = []
    for number, row in enumerate(LIMITS.rows):
        if row.figure.startswith("$top."):
            found.append(Value(row.name, f"the bounding box of {CELL}", None, {}, None, 300.0))
            continue
        bound = row.max if row.max is not None else row.min
        for index, point in enumerate(LIMITS.points(row)):
            for sample in range(1, row.samples + 1) if row.samples else [None]:
                where = _where(point, sample)
                scale = 0.3 if row.max is not None else 1.05
                value = override.get((row.name, where), bound * (scale + 0.001 * index + 0.0001 * number))
                if row.unit == "pass":
                    value = 1.0
                at = {"temp": float(point.temp), "vdd": point.vdd, "vddh": float(point.param("vddh"))}
                found.append(Value(row.name, where, point.process, at, sample, value))
    return found


def csv_text(values):
    lines = [",".join(signoff_values.COLUMNS)]
    for value in values:
        row = LIMITS.row(value.row)
        lines.append(f"{value.row},{value.where},{value.value!r},{row.unit},layout")
    return "\n".join(lines) + "\n"


def made_up_sheet(values, report=None):
    own_point = ("tt", (("temp", 27.0), ("vdd", 1.8), ("vddh", 3.6)))
    hot_point = ("tt", (("temp", 85.0), ("vdd", 1.8), ("vddh", 3.0)))
    ramps = {("tt", (("temp", 85.0), ("tramp", tramp), ("vdd", 1.8), ("vddh", 3.0))):
             {"armed": float(tramp < 5e-3), "abs_hold_pct": 100.0 if tramp < 5e-3 else 5.0}
             for tramp in (1e-3, 10e-3)}
    own = {"detector": {own_point: {"armed": 1.0, "abs_hold_pct": 100.0, "lramp_ivddh_ua": 0.99},
                        hot_point: {"armed": 1.0, "abs_hold_pct": 99.0, "lramp_ivddh_ua": 0.5}},
           "ramps": ramps,
           "dropout": {own_point: {"drop_out_min_pct": 99.9, "drop_out_end_pct": 99.9, "back_out_pct": 100.0,
                                   "drop_ivddh_na": 4.0}}}
    powerup = {("fs", (("temp", -40.0), ("vdd", 1.62), ("vddh", 3.0))):
               {"out_peak_hfirst_pct": 0.97, "out_peak_lfirst_pct": 0.77, "ivddh_off_na": 0.04}}
    report = report or {"verdict": "OPEN", "checks": {"spec": {"status": "pass", "items": []},
                                                      "faults": {"status": "open", "items": [
                                                          {"name": "halve_latch_pulldown", "status": "fail"}]}},
                        "inputs": {"views/ls18to33_c1p2/ls18to33_c1p2.lef": "ab" * 32}}
    summaries = datasheet.summarise(LIMITS, values)
    seeds = {summary.row.name: list(range(1, 41)) for summary in summaries if summary.row.samples}
    return datasheet.Sheet(CELL, 1.2, "signoff/ls18to33.toml", "0123456789ab", report, LIMITS, summaries,
                           powerup, seeds, own, (20.0, 16.4))


def spec_row(text, name):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == name and len(cells) == 8:
            return cells
    raise AssertionError(f"no row {name}")


def test_the_typical_column_is_the_value_at_tt_27_c_1v8_3v3(tmp_path):
    where = "tt temp=27 vdd=1.8 vddh=3.3"
    path = tmp_path / "values.csv"
    path.write_text(csv_text(made_up_values({("tplh", where): 1.4679})))
    line = next(line for line in path.read_text().splitlines() if line.startswith(f"tplh,{where},"))
    assert line.split(",")[2] == "1.4679"
    values = datasheet.read_values(path)
    text = datasheet.render(made_up_sheet(values), {"delay": "d.svg", "powerup": "p.svg"})
    assert spec_row(text, "tplh")[3] == "1.468"
    typical = [value for value in values if value.row == "tplh" and value.where == where]
    assert len(typical) == 1 and datasheet.summarise(LIMITS, values)[0].typical == typical[0]


@pytest.mark.parametrize("first, second", [(1.2, 2.5), (2.5, 1.2)])
def test_min_and_max_pick_their_points_whatever_the_order(first, second):
    # two values of tplh far from the rest, given in both orders; a min row (swing) picks its least as worst
    a, b = "ss temp=85 vdd=1.62 vddh=3.0", "ff temp=-40 vdd=1.98 vddh=3.6"
    values = made_up_values({("tplh", a): first, ("tplh", b): second, ("tplh", "tt temp=27 vdd=1.8 vddh=3.3"): 1.8,
                             ("swing_rise_50mhz", a): first * 40, ("swing_rise_50mhz", b): second * 40})
    rest = [value for value in values if value.row == "tplh" and value.where not in (a, b)]
    for value in rest:
        assert 1.2 < value.value < 2.5
    summary = {entry.row.name: entry for entry in datasheet.summarise(LIMITS, values)}
    tplh = summary["tplh"]
    assert tplh.greatest.value == 2.5 and tplh.greatest.where == (a if first == 2.5 else b)
    assert tplh.least.value == 1.2 and tplh.least.where == (b if first == 2.5 else a)
    assert tplh.worst == tplh.greatest
    swing = summary["swing_rise_50mhz"]
    assert swing.worst == swing.least and swing.worst.value == pytest.approx(48)


def test_margin_of_trise_and_iavg_over_cvf_by_hand():
    # trise at most 2 ns, worst 1.04 ns: (2 - 1.04) / 2 = 48.0 %. iavg at tt, 27 C, 1.8 / 3.3 V 10.0 uA against
    # 1.2 pF x 3.3 V x 2 MHz = 7.92 uA: 1.263 times
    values = made_up_values({("trise", "ss temp=85 vdd=1.62 vddh=3.0"): 1.04,
                             ("iavg", "tt temp=27 vdd=1.8 vddh=3.3"): 10.0})
    text = datasheet.render(made_up_sheet(values), {"delay": "d.svg", "powerup": "p.svg"})
    row = spec_row(text, "trise")
    assert row[4] == "1.04" and row[5] == "ss, 85 C, 1.62 V / 3.0 V" and row[6] == "48.0 %"
    assert "10 uA, 1.263 times cload x VDDH x f (7.92 uA at 3.3 V and 2 MHz)" in text


def test_a_row_past_its_limit_is_not_met():
    values = made_up_values({("tfall", "ss temp=85 vdd=1.62 vddh=3.0"): 2.004})
    row = spec_row(datasheet.render(made_up_sheet(values), {"delay": "d", "powerup": "p"}), "tfall")
    assert row[7] == "NOT MET" and row[6] == "-0.2 %"
    values = made_up_values({("tfall", "ss temp=85 vdd=1.62 vddh=3.0"): 1.999})
    assert spec_row(datasheet.render(made_up_sheet(values), {"delay": "d", "powerup": "p"}), "tfall")[7] == "met"


def test_the_verdict_line_names_what_is_open():
    text = datasheet.render(made_up_sheet(made_up_values()), {"delay": "d", "powerup": "p"})
    assert "Verdict of that run: SIGNOFF OPEN, open: faults (halve_latch_pulldown)." in text


def test_the_ramp_limit_follows_the_runs():
    text = datasheet.render(made_up_sheet(made_up_values()), {"delay": "d", "powerup": "p"})
    assert "| 10 us | 1 | 1 of 1 | 99 % |" in text and "| 10 ms | 1 | 0 of 1 | 5 % |" in text
    assert "VDDH must ramp to its level within 1 ms" in text


def test_the_central_ramp_limit_is_the_one_under_mismatch():
    sheet = dataclasses.replace(made_up_sheet(made_up_values()),
                                mismatch_ramps=datasheet.mismatch_ramps_of(CELL))
    text = datasheet.render(sheet, {"delay": "d", "powerup": "p"})
    assert ("VDDH must ramp to its level within 1 ms. The limit is set under mismatch, by 40 samples at sf and at "
            'fs, 85 C, 1.8 V / 3.3 V (run P12 of the note "Power-up of ls18to33")') in text
    assert "With 1.5 ms ramps 3 of the 80 samples went past the row, up to 22.15 % (sf, sample 25)" in text
    assert "With 10 ms ramps the detector stayed unarmed at some points of the table above" in text
    assert re.search(r'^\| ramps under mismatch \| `signoff sim .* \(run P12 of the note "Power-up of '
                     r'ls18to33", not repeated\) \|$', text, re.M)


def test_the_recorded_cells_keep_the_limit_of_their_own_runs():
    # their committed datasheets come from their own runs, which have no mismatch ramps
    text = datasheet.render(made_up_sheet(made_up_values()), {"delay": "d", "powerup": "p"})
    for cell in ("ls18to33_c0p5", "ls18to33_c5p0"):
        assert datasheet.mismatch_ramps_of(cell) is None
        committed = (datasheet.ROOT / "views" / cell / "datasheet.md").read_text()
        sentence = next(line for line in committed.splitlines() if line.startswith("VDDH must ramp"))
        assert sentence in text.splitlines()
        assert "ramps under mismatch" not in committed


def test_mismatch_ramps_of_other_sizes_or_an_unarmed_ramp_within_their_limit_fail(tmp_path, monkeypatch):
    recorded = datasheet.mismatch_ramps_of(CELL)
    sheet = made_up_sheet(made_up_values())
    ramps = {key: {"armed": 0.0, "abs_hold_pct": 5.0} for key in sheet.own["ramps"]}
    unarmed = dataclasses.replace(sheet, own=sheet.own | {"ramps": ramps}, mismatch_ramps=recorded)
    with pytest.raises(DatasheetError, match="unarmed at a ramp of 1 ms"):
        datasheet.render(unarmed, {"delay": "d", "powerup": "p"})
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "designs" / CELL).mkdir(parents=True)
    (tmp_path / "designs" / CELL / "sizes.json").write_text("{}\n")
    with pytest.raises(DatasheetError, match="run them again"):
        datasheet.mismatch_ramps_of(CELL)


def _run_folder(tmp_path, values_text, report):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values_text)
    (folder / "report.json").write_text(json.dumps(report))
    return folder


GOOD_REPORT = {"verdict": "PASS", "checks": {"spec": {"status": "pass", "items": []}}, "inputs": {}}


@pytest.mark.parametrize("case", ["missing row", "unparsed line", "no spec check", "short row", "no number"])
def test_garbled_inputs_fail_and_write_nothing(case, tmp_path):
    values = made_up_values()
    report = dict(GOOD_REPORT)
    text = csv_text(values)
    if case == "missing row":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("tfall,")) + "\n"
    elif case == "unparsed line":
        text += "tplh,somewhere odd,1.0,ns,layout\n"
    elif case == "no spec check":
        report = {"verdict": "OPEN", "checks": {"drc": {"status": "pass"}}, "inputs": {}}
    elif case == "short row":
        text = text.replace("\ntphl,tt temp=27 vdd=1.8 vddh=3.3,", "\n", 1)
    elif case == "no number":
        text = text.replace(",ns,layout\n", ",nan,ns,layout\n", 1)
    folder = _run_folder(tmp_path, text, report)
    out = tmp_path / "out"
    with pytest.raises(DatasheetError):
        datasheet.write(CELL, out, folder, tmp_path / "own")
    assert not (out / "datasheet.md").exists()


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="run `signoff run` first"):
        datasheet.write(CELL, tmp_path / "out", tmp_path / "nothing", tmp_path / "own")


def test_values_csv_round_trip(tmp_path):
    values = made_up_values()
    path = tmp_path / "values.csv"
    path.write_text(csv_text(values))
    read = datasheet.read_values(path)
    assert len(read) == len(values)
    assert [(value.row, value.where, value.value) for value in read] == \
        [(value.row, value.where, value.value) for value in values]


@pytest.mark.parametrize("name, process, at", [
    ("tt_temp_27.0_vdd_1.8_vddh_3.6", "tt", {"temp": 27.0, "vdd": 1.8, "vddh": 3.6}),
    ("ss_temp_85.0_tramp_10m_vdd_1.8_vddh_3.0", "ss", {"temp": 85.0, "tramp": 0.01, "vdd": 1.8, "vddh": 3.0}),
    ("fs_temp_-40_vdd_1.62_vddh_3.0_sample_7", "fs", {"temp": -40.0, "vdd": 1.62, "vddh": 3.0, "sample": 7.0}),
])
def test_run_folders_name_their_points(name, process, at):
    assert datasheet.point_of_folder(name) == (process, pytest.approx(at))


@pytest.mark.parametrize("name", ["tt", "tt_temp", "tt_temp_hot_vdd_1.8"])
def test_a_garbled_run_folder_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.point_of_folder(name)


def test_folder_of_a_value_is_signoffs():
    value = Value("functional", "ss temp=-40 vdd=1.62 vddh=3.0 sample 1", "ss", {}, 1, 1.0)
    assert datasheet.folder_of(value) == "ss_temp_-40_vdd_1.62_vddh_3.0_sample_1"


def test_logs_without_a_figure_or_no_runs_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no runs"):
        datasheet.read_logs(tmp_path / "none", ("armed",))
    run = tmp_path / "runs" / "tt_temp_27.0_vdd_1.8_vddh_3.3"
    run.mkdir(parents=True)
    (run / "run.log").write_text("abs_hold_pct = 100\n")
    with pytest.raises(DatasheetError, match="armed"):
        datasheet.read_logs(tmp_path / "runs", ("armed",))
    (run / "run.log").write_text("armed = 1\n")
    assert datasheet.read_logs(tmp_path / "runs", ("armed",)) == {
        ("tt", (("temp", 27.0), ("vdd", 1.8), ("vddh", 3.3))): {"armed": 1.0}}


def test_seeds_are_read_from_the_decks_and_a_deck_without_one_fails(tmp_path):
    summary = next(entry for entry in datasheet.summarise(LIMITS, made_up_values()) if entry.row.name == "functional")
    for seed in (1, 2, 3):
        run = tmp_path / "spec" / "delay" / f"ss_temp_-40_vdd_1.62_vddh_3.0_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* run\n.option seed={seed} \n.end\n")
    assert datasheet.seeds_of(tmp_path, summary) == [1, 2, 3]
    (run / "run.sp").write_text("* run\n.end\n")
    with pytest.raises(DatasheetError, match="seed"):
        datasheet.seeds_of(tmp_path, summary)


# ---- comparison with the committed datasheet ------------------------------------------------------------------

SHEET = "Generated on commit 0123456789ab. Do not edit.\n| tplh | at most 5 ns | 1.2 | 1.468 | 2.007 | ss |\n"


@pytest.mark.parametrize("after, same", [
    ("2.026", True),  # 0.95 % more
    ("1.988", True),  # 0.95 % less
    ("2.028", False),  # 1.05 % more
    ("1.986", False),  # 1.05 % less
])
def test_a_figure_may_move_by_1_percent(after, same):
    regenerated = SHEET.replace("2.007", after)
    assert (datasheet.differences(SHEET, regenerated) == []) is same
    assert (datasheet.differences(regenerated, SHEET) == []) is same


def test_the_commit_named_aside_and_other_text_not():
    other = SHEET.replace("0123456789ab", "fedcba987654 with uncommitted changes")
    assert datasheet.differences(SHEET, other) == []
    assert datasheet.differences(SHEET, SHEET.replace("| ss |", "| ff |"))
    assert datasheet.differences(SHEET, SHEET + "one more line\n")


def test_a_stale_input_is_found(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "views" / CELL).mkdir(parents=True)
    (tmp_path / "a.sp").write_text("deck\n")
    digest = datasheet.sha(tmp_path / "a.sp")[:16]
    (tmp_path / "views" / CELL / "datasheet.md").write_text(f"| file | sha256 |\n|---|---|\n| a.sp | {digest} |\n")
    datasheet.check_inputs(CELL)
    (tmp_path / "a.sp").write_text("deck, changed\n")
    with pytest.raises(DatasheetError, match="a.sp has changed"):
        datasheet.check_inputs(CELL)
    (tmp_path / "a.sp").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.check_inputs(CELL)


# ---- the library page -----------------------------------------------------------------------------------------

def test_library_rows_come_from_each_datasheet_in_order_of_load(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    for cell, tplh in (("ls18to33_c5p0", 4.6), ("ls18to33_c0p5", 4.1)):
        values = made_up_values({("tplh", "ss temp=85 vdd=1.62 vddh=3.0"): tplh})
        (tmp_path / "views" / cell).mkdir(parents=True)
        text = datasheet.render(made_up_sheet(values), {"delay": "d", "powerup": "p"})
        (tmp_path / "views" / cell / "datasheet.md").write_text(text)
        for suffix in ("spice", "lef", "sym", "v"):
            (tmp_path / "views" / cell / f"{cell}.{suffix}").write_text("")
    page = datasheet.library(["ls18to33_c5p0", "ls18to33_c0p5"])
    rows = [line for line in page.splitlines() if line.startswith("| [ls18to33")]
    assert [row.split("]")[0] for row in rows] == ["| [ls18to33_c0p5", "| [ls18to33_c5p0"]
    assert "| 4.1 ns |" in rows[0] and "| 4.6 ns |" in rows[1] and rows[0].endswith("| SIGNOFF OPEN |")
    views = [line for line in page.splitlines() if line.startswith("| ls18to33")]
    assert [row.split(" | ")[0] for row in views] == ["| ls18to33_c0p5", "| ls18to33_c5p0"]
    assert "[ls18to33_c5p0.v](../views/ls18to33_c5p0/ls18to33_c5p0.v)" in views[1]

    # a cell without one of its views fails the page
    (tmp_path / "views" / "ls18to33_c5p0" / "ls18to33_c5p0.sym").unlink()
    with pytest.raises(DatasheetError, match="views/ls18to33_c5p0/ls18to33_c5p0.sym is missing"):
        datasheet.library(["ls18to33_c5p0", "ls18to33_c0p5"])


def test_a_datasheet_without_its_rows_or_verdict_fails_the_library():
    text = datasheet.render(made_up_sheet(made_up_values()), {"delay": "d", "powerup": "p"})
    datasheet.read_sheet(text)
    with pytest.raises(DatasheetError, match="verdict"):
        datasheet.read_sheet(text.replace("Verdict of that run", "Verdict"))
    with pytest.raises(DatasheetError, match="skew"):
        datasheet.read_sheet(re.sub(r"^\| skew \|.*$", "", text, flags=re.M))


def test_the_pins_are_the_lefs():
    lef = (datasheet.ROOT / "views" / CELL / f"{CELL}.lef").read_text()
    assert sorted(re.findall(r"^\s*PIN (\S+)", lef, re.M)) == sorted(name for name, *_ in datasheet.PINS)


def test_every_cell_with_a_datasheet_is_named_by_its_load():
    for cell in datasheet.cells_with_sheets():
        assert math.isfinite(loads.load_of(cell))


@pytest.mark.parametrize("first, second", [(1.275, 0.401), (0.401, 1.275)])
def test_the_own_runs_worst_is_picked_whatever_the_order(first, second):
    a = ("ff", (("temp", -40.0), ("vdd", 1.8), ("vddh", 3.6)))
    b = ("ss", (("temp", 85.0), ("vdd", 1.8), ("vddh", 3.0)))
    runs = {a: {"lramp_ivddh_ua": first}, b: {"lramp_ivddh_ua": second}}
    greatest, at = datasheet._worst_of(runs, "lramp_ivddh_ua")
    least, least_at = datasheet._worst_of(runs, "lramp_ivddh_ua", greatest=False)
    assert greatest == 1.275 and at == ("ff, -40 C, 1.8 V / 3.6 V" if first > second else "ss, 85 C, 1.8 V / 3.0 V")
    assert least == 0.401 and least_at != at
