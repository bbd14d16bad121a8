"""The sizing step (ingressdrive.optimise): its choice of best, its inner set by behaviour, its reading of signoff's
values, its errors, and the same sizes with one worker and with two.

Most tests stand a fake evaluation in for the runs (monkeypatch), so that the loop's logic is tested in seconds;
test_same_bytes_with_one_worker_and_two runs the real loop (drawing, `signoff extract`, ngspice through spicelib)
on a small search.
"""

import copy
import json
import shutil
from pathlib import Path

import pytest

from ingressdrive import circuit, optimise

ROOT = Path(__file__).resolve().parents[1]
SIZES = circuit.read_sizes(ROOT / "designs/ls18to33/sizes.json")
BASE = {key: value for key, value in SIZES.items() if key != "sizing"}
LIMITS = optimise.read_limits()


def outcome(objective, feasible=True):
    return {"constraints": {"tplh": -0.5 if feasible else 0.2}, "objective": objective, "aims": {}, "ratios": {}}


@pytest.mark.parametrize("order", ["better last", "better first"])
def test_best_is_the_feasible_trial_of_least_objective_in_either_order(order):
    trials = [(0, outcome(2.0)), (1, outcome(1.5)), (2, outcome(1.0, feasible=False))]
    if order == "better first":
        trials = trials[::-1]
    number, chosen = optimise.best(trials)
    assert number == 1 and chosen["objective"] == 1.5


def test_best_takes_the_earlier_trial_on_a_tie_and_none_when_nothing_is_feasible():
    assert optimise.best([(3, outcome(1.2)), (2, outcome(1.2))])[0] == 2
    assert optimise.best([(0, outcome(1.0, feasible=False))]) is None
    assert optimise.best([]) is None


def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},ns,layout\n" for r, w, v in rows))
    return path


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_the_inner_set_takes_each_rows_worst_point_in_either_order(order, tmp_path):
    rows = [("tplh", "ss temp=85 vdd=1.62 vddh=3.0", 1.60), ("tplh", "tt temp=27 vdd=1.8 vddh=3.3", 0.90)]
    if order == "worst last":
        rows = rows[::-1]
    values = optimise.read_values(values_csv(tmp_path, rows), {"tplh"})
    chosen = [p for p in optimise.worst_points(_only(LIMITS, "tplh"), values)]
    assert chosen == [optimise.Point("delay", "ss", 85.0, 1.62, 3.0)]


def test_a_failing_point_joins_the_inner_set_with_its_seed(tmp_path):
    # functional is a min row (at least 1): the sample at 0 is both worst and failing; tplh at 5.1 ns fails too
    rows = [("functional", "ss temp=85 vdd=1.62 vddh=3.0 sample 7", 0), ("functional", "ss temp=-40 vdd=1.62 vddh=3.0 sample 2", 1),
            ("tplh", "fs temp=-40 vdd=1.62 vddh=3.6", 5.1), ("tplh", "ss temp=85 vdd=1.62 vddh=3.0", 1.6)]
    values = optimise.read_values(values_csv(tmp_path, rows), {"functional", "tplh"})
    failing = optimise.failing_points(LIMITS, values)
    assert sorted((name, point.key) for name, point, _v in failing) == [
        ("functional", "delay_ss_t85_l1.62_h3_s7"), ("tplh", "delay_fs_t-40_l1.62_h3.6")]


@pytest.mark.parametrize("text, says", [
    ("row,where,value\ntplh,ss temp=85 vdd=1.62 vddh=3.0,1.2x\n", "no number"),
    ("row,where,value\ntplh,somewhere odd,1.2\n", "garbled"),
    ("row,where,value\nidle_low,ss temp=85 vdd=1.62 vddh=3.0,1.2\n", "none of the rows"),
    ("nothing useful\n", "not signoff's values"),
])
def test_garbled_values_fail(text, says, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(optimise.SizingError, match=says):
        optimise.read_values(path, {"tplh"})


def test_missing_values_fail(tmp_path):
    with pytest.raises(optimise.SizingError, match="can't be read"):
        optimise.read_values(tmp_path / "absent.csv", {"tplh"})


def test_a_candidate_is_on_the_grid_and_round_trips():
    params = optimise.params_of(BASE)
    again = optimise.params_of(optimise.candidate(BASE, params))
    assert again == params
    sizes = optimise.candidate(BASE, params)
    for stage in sizes["chain"]["stages"]:
        for half in ("n", "p"):
            assert round(stage[half]["w"] * 100) == pytest.approx(stage[half]["w"] * 100) and stage[half]["w"] >= 0.42
    with pytest.raises(optimise.SizingError, match="without taper"):
        optimise.candidate(BASE, {key: value for key, value in params.items() if key != "taper"})


def fake_evaluate(outcomes_by_latch):
    """An evaluate() that returns outcomes from the latch pull-down width, without running anything."""
    def evaluate(batch, inner, flip_point, folder, runner, workers, limits):
        return [outcomes_by_latch(sizes["latch"]["n"]["w"] * 2) for _number, sizes in batch]
    return evaluate


@pytest.fixture
def no_runs(monkeypatch):
    monkeypatch.setattr(optimise, "Runner", lambda folder, workers: None)
    monkeypatch.setattr(optimise, "flip_ok_by_estimate", lambda sizes, figures: True)


INNER = [optimise.Point("delay", "ss", 85.0, 1.62, 3.0)]


def test_an_infeasible_bound_is_a_clear_error_and_writes_nothing(no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise, "evaluate", fake_evaluate(lambda w: outcome(1.0, feasible=False)))
    monkeypatch.setattr(optimise, "sweep", lambda sizes, folder, workers: [])
    monkeypatch.setattr(optimise, "worst_points", lambda limits, values: INNER)
    out = tmp_path / "sizes.json"
    with pytest.raises(optimise.SizingError, match="no trial of 8 meets every row"):
        optimise.size(BASE, out, tmp_path / "work", 1, trials=8, batch_size=4)
    assert not out.exists()


def test_rounds_add_failing_points_and_end_in_an_error_naming_the_rows(no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise, "evaluate", fake_evaluate(lambda w: outcome(1.0 / w)))
    monkeypatch.setattr(optimise, "worst_points", lambda limits, values: INNER)
    seen = []
    failing = optimise.Point("delay", "fs", -40.0, 1.62, 3.6)

    def sweep(sizes, folder, workers):
        return ["sweep"]

    def failing_points(limits, values):
        return [("tphl", failing, 5.2)]

    def search(base, inner, *args, **kwargs):
        seen.append(list(inner))
        return base, {0: outcome(1.0)}, [(0, {})]

    monkeypatch.setattr(optimise, "sweep", sweep)
    monkeypatch.setattr(optimise, "failing_points", failing_points)
    monkeypatch.setattr(optimise, "search", search)
    out = tmp_path / "sizes.json"
    with pytest.raises(optimise.SizingError, match=r"2 rounds spent.*tphl at delay_fs_t-40_l1.62_h3.6"):
        optimise.size(BASE, out, tmp_path / "work", 1, rounds=2)
    assert seen[0] == INNER and failing in seen[1]
    assert not out.exists()


@pytest.mark.parametrize("load", [-1.2, 0, float("nan"), "1.2p", None])
def test_a_nonsensical_load_is_a_clear_error_before_any_run(load, no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise, "sweep", lambda *a: pytest.fail("a run was started"))
    sizes = copy.deepcopy(BASE)
    sizes["cload_pf"] = load
    with pytest.raises(optimise.SizingError, match="is no load"):
        optimise.size(sizes, tmp_path / "sizes.json", tmp_path / "work", 1)
    assert not (tmp_path / "sizes.json").exists()


@pytest.mark.parametrize("text, says", [(None, "can't be used"), ("kind = [\n", "can't be used")])
def test_a_missing_or_garbled_limits_file_is_a_clear_error(text, says, no_runs, tmp_path):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(optimise.SizingError, match=says):
        optimise.size(BASE, tmp_path / "sizes.json", tmp_path / "work", 1, limits_path=path)
    assert not (tmp_path / "sizes.json").exists()


def test_same_bytes_with_one_worker_and_two(tmp_path):
    # a small real search: one batch of four trials at two inner points, drawn, extracted and simulated
    inner = [optimise.Point("delay", "ss", 85.0, 1.62, 3.0), optimise.Point("power", "fs", 85.0, 1.62, 3.6)]
    texts = []
    for workers in (1, 2):
        work = ROOT / "build" / "test-optimise" / f"w{workers}"
        if work.exists():
            shutil.rmtree(work)
        chosen, outcomes, _asked = optimise.search(BASE, inner, 7, 4, 4, work, workers, progress=lambda line: None)
        number, found = optimise.best(list(outcomes.items()))
        texts.append(optimise.result(chosen, BASE, inner, 7, 4, 4, number, found, []))
    assert texts[0] == texts[1]
    assert json.loads(texts[0])["sizing"]["trials"] == 4


def _only(limits, name):
    """limits with one binding row."""
    class One:
        corners = limits.corners

        def binding(self):
            return [limits.row(name)]

        def row(self, other):
            return limits.row(other)
    return One()


@pytest.mark.parametrize("reset_w, accepted", [(0.82, True), (0.80, False)])
def test_the_estimate_rejects_a_reset_just_past_its_margin(reset_w, accepted):
    # MP2 1.0 um: MDR 0.82 um gives a reset margin of 1.51, 0.80 um gives 1.47, against 1.5
    sizes = copy.deepcopy(BASE)
    sizes["latch"]["p"].update(w=1.0, nf=1)
    sizes["detect"]["reset"].update(w=reset_w, nf=1)
    figures = optimise.estimate.load_figures()
    margin = optimise.estimate.reset_margin(circuit.ls18to33(sizes), figures)
    assert (margin >= optimise.RESET_MARGIN) == accepted
    assert optimise.flip_ok_by_estimate(sizes, figures) == accepted


@pytest.mark.parametrize("latch_n_w, accepted", [(2.0, True), (1.85, False)])
def test_the_estimate_rejects_a_latch_just_past_its_flip_margin(latch_n_w, accepted):
    # MP1 1.0 um: the flip bound is 1.896 um, so two fingers of 2.0 um (4.0 um) give 2.11 and of 1.85 um 1.95
    sizes = copy.deepcopy(BASE)
    sizes["latch"]["p"].update(w=1.0, nf=1)
    sizes["latch"]["n"].update(w=latch_n_w, nf=2)
    sizes["detect"]["reset"].update(w=1.0, nf=1)
    assert optimise.flip_ok_by_estimate(sizes, optimise.estimate.load_figures()) == accepted


def test_the_optimisers_deck_puts_the_points_params_after_the_bench():
    # design review of the plan, round 1, finding 6: ngspice keeps the last .param, so the point's come last
    text = (ROOT / "benches/ls18to33/power.sp").read_text()
    deck = optimise._deck(text, optimise.Point("power", "tt", 27.0, 1.62, 3.6, 5), Path("/x/cells.spice"), "t", 1.2)
    lines = deck.splitlines()
    bench_default = lines.index(".param vdd=1.8 vddh=3.3 cload=1.2p")
    assert lines.index(".param vddh=3.6") > bench_default and lines.index(".param vdd=1.62") > bench_default
    assert ".option seed=5" in lines and ".include /x/cells.spice" in lines and ".param MC_MM_SWITCH=1" in lines


def test_the_planted_fault_halves_the_committed_latch_pulldown():
    # the committed patch is what its generator writes from the committed sizes, and halves latch.n.w alone
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("make_fault", ROOT / "tests/faults/make_halve_latch_pulldown.py")
    maker = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(maker)
    committed = (ROOT / "tests/faults/halve_latch_pulldown.patch").read_text()
    assert committed == maker.patch_text(), "re-run tests/faults/make_halve_latch_pulldown.py after make size"
    assert committed.splitlines()[0].startswith("Deliberate test bug")
    text = (ROOT / "designs/ls18to33/sizes.json").read_text()
    before, after = json.loads(text), json.loads(maker.halved(text))
    assert after["latch"]["n"]["w"] == round(before["latch"]["n"]["w"] / 2, 2)
    after["latch"]["n"]["w"] = before["latch"]["n"]["w"]
    assert after == before
