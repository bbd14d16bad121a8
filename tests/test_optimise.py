"""The sizing step: its objective and choice of best, inner set, reading of values, errors and replay."""

import copy
import json
import shutil
from pathlib import Path

import pytest

from ingressdrive import circuit, optimise

ROOT = Path(__file__).resolve().parents[1]
SIZES = circuit.read_sizes(ROOT / "designs/ls18to33_c1p2/sizes.json")
BASE = {key: value for key, value in SIZES.items() if key != "sizing"}
LIMITS = optimise.read_limits()


def outcome(objective, feasible=True, least=0.5):
    return {"constraints": {"tplh": -0.5 if feasible else 0.2}, "objective": objective, "aims": {}, "ratios": {},
            "margins": {"tplh": least}, "least_margin": least, "held": True, "halved_tplh_ns": 3.0}


@pytest.mark.parametrize("order", ["better last", "better first"])
def test_best_is_the_feasible_trial_of_least_objective_in_either_order(order):
    trials = [(0, outcome(2.0)), (1, outcome(1.5)), (2, outcome(1.0, feasible=False))]
    if order == "better first":
        trials = trials[::-1]
    number, chosen = optimise.best(trials)
    assert number == 1 and chosen["objective"] == 1.5


def test_best_takes_the_earlier_trial_on_a_tie_and_none_when_nothing_was_simulated():
    assert optimise.best([(3, outcome(1.2)), (2, outcome(1.2))])[0] == 2
    rejected = {"constraints": {"estimate": 1.0}, "objective": 99.0, "aims": {}, "ratios": {}}
    assert optimise.best([(0, rejected)]) is None
    assert optimise.best([]) is None


# the margin-first objective on the runs' figures

INNER3 = [optimise.Point("delay", "ss", 85.0, 1.62, 3.0), optimise.Point("power", "sf", 85.0, 1.62, 3.6),
          optimise.Point("powerup", "fs", 85.0, 1.98, 3.0)]
FLIPS = {"functional": 1, "tplh_ns": 3.5}


def runs(**changed):
    """Figures at INNER3 of a candidate with at least 45% margin on every row, with changed figures put in."""
    figures = [{"tplh_ns": 1.8, "tphl_ns": 1.9, "skew_ns": 0.3, "trise_ns": 1.0, "tfall_ns": 0.9, "functional": 1},
               {"iavg_ua": 10.0, "idle_high_na": 10.0, "idle_low_na": 5.0},
               {"out_peak_pct": 1.0, "ivddh_off_na": 3.0}]
    for found in figures:
        found.update({key: value for key, value in changed.items() if key in found})
    return dict(zip(INNER3, figures))


def judged(area=300.0, flip=FLIPS, **changed):
    return optimise.judge(runs(**changed), flip, area, LIMITS, 1.2)


@pytest.mark.parametrize("trise, feasible", [(1.2, True), (1.212, False)])
def test_a_row_is_feasible_at_40_percent_margin_and_not_one_percent_past_it(trise, feasible):
    found = judged(trise_ns=trise)
    assert optimise.feasible(found) == feasible
    assert found["margins"]["trise"] == pytest.approx(1 - trise / 2)


@pytest.mark.parametrize("name, figure, limit", [
    ("tplh", "tplh_ns", 5), ("tphl", "tphl_ns", 5), ("skew", "skew_ns", 1), ("tfall", "tfall_ns", 2),
    ("idle_high", "idle_high_na", 1000), ("idle_low", "idle_low_na", 1000), ("iavg", "iavg_ua", 20),
    ("powerup_out", "out_peak_pct", 10), ("powerup_ivddh", "ivddh_off_na", 1000)])
def test_every_measured_row_keeps_40_percent(name, figure, limit):
    assert optimise.feasible(judged(**{figure: 0.6 * limit}))
    short = judged(**{figure: 0.61 * limit})
    assert not optimise.feasible(short) and short["constraints"][name] > 0


def test_a_pass_or_fail_row_and_the_flip_check_must_hold():
    assert not optimise.feasible(judged(functional=0))
    assert not optimise.feasible(judged(flip={"functional": 0, "tplh_ns": 5.0}))
    assert judged(flip={"functional": 1, "tplh_ns": 4.2})["halved_tplh_ns"] == 4.2


@pytest.mark.parametrize("order", ["floor kept first", "floor kept last"])
def test_the_trial_keeping_the_floor_beats_one_with_better_aims_that_misses_it_by_one_percent(order):
    kept = judged(trise_ns=1.2, skew_ns=0.5)  # transitions at exactly 60% of 2 ns, skew ratio 3.33
    missed = judged(trise_ns=1.22, skew_ns=0.1)  # 39% margin, every aim better
    assert missed["objective"] < kept["objective"]
    trials = [(0, kept), (1, missed)] if order == "floor kept first" else [(0, missed), (1, kept)]
    number, chosen = optimise.best(trials)
    assert chosen is kept and number == (0 if order == "floor kept first" else 1)


@pytest.mark.parametrize("order", ["better first", "better last"])
def test_two_feasible_trials_are_ranked_by_their_worst_aim(order):
    slow = judged(tphl_ns=2.4)  # delay ratio 2.0
    quick = judged(tphl_ns=2.0, skew_ns=0.2)  # delay ratio 1.667, skew ratio 1.333
    trials = [(0, quick), (1, slow)] if order == "better first" else [(0, slow), (1, quick)]
    assert optimise.best(trials)[1] is quick
    assert quick["objective"] == pytest.approx(2.0 / 1.2, abs=1e-4)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_with_none_feasible_the_largest_least_margin_wins(order):
    near = judged(trise_ns=1.3)  # least margin 0.35
    far = judged(trise_ns=1.5, skew_ns=0.1)  # least margin 0.25, better aims
    broken = judged(trise_ns=1.0, flip={"functional": 0, "tplh_ns": 6.0})  # every margin kept, the latch stuck
    trials = [(0, near), (1, far), (2, broken)] if order == "larger first" else [(0, broken), (1, far), (2, near)]
    number, chosen = optimise.best(trials)
    assert chosen is near and not optimise.feasible(chosen)
    assert chosen["least_margin"] == pytest.approx(0.35)


def test_the_aims_take_area_and_the_current_against_cload_vddh_f():
    found = judged(area=250.0, iavg_ua=9.504)  # 9.504 uA at 3.6 V into 1.2 pF at 2 MHz is 1.1 x CVf
    assert found["ratios"]["area_um2"] == pytest.approx(250 / 200)
    assert found["aims"]["iavg_cvf"] == pytest.approx(1.1)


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


HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, says", [
    (HEADER + "tplh,ss temp=85 vdd=1.62 vddh=3.0,1.2x,ns,layout\n", "no number"),
    (HEADER + "tplh,somewhere odd,1.2,ns,layout\n", "garbled"),
    (HEADER + "idle_low,ss temp=85 vdd=1.62 vddh=3.0,1.2,nA,layout\n", "none of the rows"),
    # a garbled line of a row not asked for fails too: the file is read whole
    (HEADER + "tplh,ss temp=85 vdd=1.62 vddh=3.0,1.2,ns,layout\nidle_low,ss temp=85,fast,nA,layout\n",
     "no number"),
    ("row,where,value\ntplh,ss temp=85 vdd=1.62 vddh=3.0,1.2\n", "not signoff's values"),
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
        return [outcomes_by_latch(sizes["latch"]["n"]["w"] * 2) for _number, sizes, _area in batch]
    return evaluate


@pytest.fixture
def no_runs(monkeypatch):
    monkeypatch.setattr(optimise.runs, "Runner", lambda folder, workers: None)
    monkeypatch.setattr(optimise.searching, "flip_ok_by_estimate", lambda sizes, figures: True)


INNER = [optimise.Point("delay", "ss", 85.0, 1.62, 3.0)]


def test_a_search_that_simulates_nothing_is_a_clear_error_and_writes_nothing(no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise.searching, "flip_ok_by_estimate", lambda sizes, figures: False)
    monkeypatch.setattr(optimise.runs, "evaluate", lambda *a: pytest.fail("a rejected trial was run"))
    monkeypatch.setattr(optimise.sweeping, "sweep", lambda sizes, folder, workers, limits_path=None: [])
    monkeypatch.setattr(optimise.points, "worst_points", lambda limits, values: INNER)
    out = tmp_path / "sizes.json"
    with pytest.raises(optimise.SizingError, match="no trial of 8 was simulated"):
        optimise.size(BASE, out, tmp_path / "work", 1, trials=8, batch_size=4)
    assert not out.exists()


def test_with_none_feasible_the_record_says_so_and_keeps_the_largest_least_margin(no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise.runs, "evaluate",
                        fake_evaluate(lambda w: outcome(1.0, feasible=False, least=round(0.1 + w / 100, 4))))
    monkeypatch.setattr(optimise.sweeping, "sweep", lambda sizes, folder, workers, limits_path=None: [])
    monkeypatch.setattr(optimise.points, "worst_points", lambda limits, values: INNER)
    out = tmp_path / "sizes.json"
    optimise.size(BASE, out, tmp_path / "work", 1, trials=8, batch_size=4, rounds=1)
    record = json.loads(out.read_text())
    assert record["sizing"]["feasible"] is False
    widths = [line.split(",")[1] for line in (tmp_path / "work/round1/trials.csv").read_text().splitlines()[1:]
              if ",0,," in line]
    assert record["sizing"]["least_margin"] == round(0.1 + max(map(float, widths)) / 100, 4)


def test_the_area_cap_rejects_a_candidate_unsimulated_and_counts_it(no_runs, monkeypatch, tmp_path):
    simulated = []

    def evaluate(batch, *args):
        simulated.extend(number for number, _sizes, _area in batch)
        return [outcome(1.0) for _item in batch]

    monkeypatch.setattr(optimise.runs, "evaluate", evaluate)
    monkeypatch.setattr(optimise.searching, "planned_area", lambda sizes: 360.001 if sizes["latch"]["n"]["w"] > 2.0 else 360)
    lines = []
    _chosen, outcomes, asked = optimise.search(BASE, INNER, 1, 8, 4, tmp_path / "work", 1, progress=lines.append)
    wide = {number for number, params in asked if optimise._w(params["latch_n_w"], 2) > 2.0}
    assert wide and set(simulated) == {number for number, _p in asked} - wide
    assert optimise.rejections(outcomes) == {"estimate": 0, "area": len(wide)}
    assert f"{len(wide)} over the area cap of 360 um^2" in lines[-1]


def test_a_limits_file_without_a_row_the_objective_needs_fails_clearly(no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise.sweeping, "sweep", lambda *a: pytest.fail("a run was started"))
    text = (ROOT / optimise.LIMITS).read_text()
    for name in ("iavg", "area"):
        block = text.split("[[spec]]")
        kept = [part for part in block if f'name = "{name}"' not in part]
        path = tmp_path / f"without_{name}.toml"
        path.write_text("[[spec]]".join(kept))
        with pytest.raises(optimise.SizingError, match=f"no row {name}"):
            optimise.size(BASE, tmp_path / "sizes.json", tmp_path / "work", 1, limits_path=path)
    assert not (tmp_path / "sizes.json").exists()


def test_rounds_add_failing_points_and_end_in_an_error_naming_the_rows(no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise.runs, "evaluate", fake_evaluate(lambda w: outcome(1.0 / w)))
    monkeypatch.setattr(optimise.points, "worst_points", lambda limits, values: INNER)
    seen = []
    failing = optimise.Point("delay", "fs", -40.0, 1.62, 3.6)

    def sweep(sizes, folder, workers, limits_path=None):
        return ["sweep"]

    def failing_points(limits, values, keep_margin=False):
        return [("tphl", failing, 5.2)]

    def search(base, inner, *args, **kwargs):
        seen.append(list(inner))
        return base, {0: outcome(1.0)}, [(0, {})]

    monkeypatch.setattr(optimise.sweeping, "sweep", sweep)
    monkeypatch.setattr(optimise.points, "failing_points", failing_points)
    monkeypatch.setattr(optimise.searching, "search", search)
    out = tmp_path / "sizes.json"
    with pytest.raises(optimise.SizingError, match=r"2 rounds spent.*tphl at delay_fs_t-40_l1.62_h3.6"):
        optimise.size(BASE, out, tmp_path / "work", 1, rounds=2)
    assert seen[0] == INNER and failing in seen[1]
    assert not out.exists()


def test_a_point_short_of_margin_joins_the_inner_set_and_the_last_round_keeps_a_result_within_the_limits(
        no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise.points, "worst_points", lambda limits, values: INNER)
    seen = []
    short = optimise.Point("delay", "ss", -40.0, 1.98, 3.0)

    def failing_points(limits, values, keep_margin=False):
        return [("trise", short, 1.3)] if keep_margin else []  # 35% margin, within the 2 ns row

    def search(base, inner, *args, **kwargs):
        seen.append(list(inner))
        return base, {0: outcome(1.0)}, [(0, {})]

    monkeypatch.setattr(optimise.sweeping, "sweep", lambda sizes, folder, workers, limits_path=None: ["sweep"])
    monkeypatch.setattr(optimise.points, "failing_points", failing_points)
    monkeypatch.setattr(optimise.searching, "search", search)
    out = tmp_path / "sizes.json"
    optimise.size(BASE, out, tmp_path / "work", 1, rounds=2)
    assert short not in seen[0] and short in seen[1]
    rounds = json.loads(out.read_text())["sizing"]["rounds"]
    assert [entry["short"] for entry in rounds] == [["trise at delay_ss_t-40_l1.98_h3"]] * 2
    assert [entry["failed"] for entry in rounds] == [[], []]


@pytest.mark.parametrize("trise, short", [(1.2, False), (1.21, True), (2.1, True)])
def test_a_sweeps_value_past_60_percent_of_its_limit_is_short(trise, short, tmp_path):
    values = optimise.read_values(values_csv(tmp_path, [("trise", "ss temp=85 vdd=1.62 vddh=3.0", trise)]),
                                  {"trise"})
    assert bool(optimise.failing_points(LIMITS, values, keep_margin=True)) == short
    assert bool(optimise.failing_points(LIMITS, values)) == (trise > 2)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_the_worst_short_point_of_each_row_is_taken_in_either_order(order):
    low, high = optimise.Point("delay", "ss", 85.0, 1.62, 3.0), optimise.Point("delay", "ss", -40.0, 1.62, 3.0)
    found = [("trise", low, 1.3), ("trise", high, 1.5), ("functional", low, 0)]
    if order == "worst last":
        found = found[::-1]
    assert optimise.worst_of_each_row(LIMITS, found) == sorted([high, low])
    assert optimise.worst_of_each_row(LIMITS, [("trise", low, 1.3), ("trise", high, 1.3)]) == [high]


@pytest.mark.parametrize("load", [-1.2, 0, float("nan"), "1.2p", None])
def test_a_nonsensical_load_is_a_clear_error_before_any_run(load, no_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(optimise.sweeping, "sweep", lambda *a: pytest.fail("a run was started"))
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


@pytest.mark.parametrize("load", [1.2, 5.0])
def test_same_bytes_with_one_worker_and_two(load):
    # a small real search: one batch of four trials at two inner points, drawn, extracted and simulated
    base = BASE if load == 1.2 else optimise.starting_sizes(BASE, load)
    inner = [optimise.Point("delay", "ss", 85.0, 1.62, 3.0), optimise.Point("power", "fs", 85.0, 1.62, 3.6)]
    texts = []
    for workers in (1, 2):
        work = ROOT / "build" / "test-optimise" / f"c{load:g}_w{workers}"
        if work.exists():
            shutil.rmtree(work)
        chosen, outcomes, _asked = optimise.search(base, inner, 7, 4, 4, work, workers, progress=lambda line: None)
        number, found = optimise.best(list(outcomes.items()))
        texts.append(optimise.result(chosen, base, inner, 7, 4, 4, number, found, [], optimise.rejections(outcomes)))
    assert texts[0] == texts[1]
    assert json.loads(texts[0])["sizing"]["trials"] == 4 and json.loads(texts[0])["cload_pf"] == load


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
    # MP2 1.0 um: MDR 0.82 um gives a reset margin of 1.51, 0.80 um gives 1.47, against 1.5 (the latch's flip
    # margin 2.11, with 4.0 um of pull-down)
    sizes = copy.deepcopy(BASE)
    sizes["latch"]["p"].update(w=1.0, nf=1)
    sizes["latch"]["n"].update(w=2.0, nf=2)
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
    text = (ROOT / "designs/ls18to33_c1p2/sizes.json").read_text()
    before, after = json.loads(text), json.loads(maker.halved(text))
    assert after["latch"]["n"]["w"] == round(before["latch"]["n"]["w"] / 2, 2)
    after["latch"]["n"]["w"] = before["latch"]["n"]["w"]
    assert after == before


def _three_times_wider_output(sizes):
    wide = copy.deepcopy(sizes)
    for polarity in "np":
        wide["chain"]["stages"][-1][polarity]["nf"] *= 3
    return wide


@pytest.mark.parametrize("case", ["hand sizes", "sized", "3x wider output stage"])
def test_the_planned_area_is_within_10_percent_of_the_drawn_one(case):
    from ingressdrive.layout import cells
    hand = circuit.read_sizes(ROOT / "tests/cases/sizes/ls18to33_hand.json")
    sizes = {"hand sizes": hand, "sized": BASE, "3x wider output stage": _three_times_wider_output(BASE)}[case]
    _layout, _top, facts = cells.build(circuit.ls18to33(sizes))
    assert optimise.planned_area(sizes) == pytest.approx(facts["area_um2"], rel=0.10)


@pytest.mark.parametrize("stages, node", [(2, "Y"), (3, "X"), (4, "Y")])
def test_the_chain_hangs_on_the_node_that_keeps_out_in_phase(stages, node):
    params = {**optimise.params_of(BASE), "stages": stages, "out_n_w": 20.0, "out_p_w": 40.0, "taper": 4.0}
    sizes = optimise.candidate(BASE, params)
    cell = circuit.ls18to33(sizes)
    assert sizes["chain"]["from"] == node and len(sizes["chain"]["stages"]) == stages
    assert cell.device("MNC1").g == node and cell.device(f"MPC{stages}").d == "OUT"
    assert cell.device(f"MPC{stages}").total_w == pytest.approx(40.0, abs=0.05)
    assert cell.device(f"MNC{stages - 1}").total_w == pytest.approx(5.0, abs=0.05)
    assert optimise.params_of(sizes) == params
