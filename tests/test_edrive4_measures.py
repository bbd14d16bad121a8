"""The electrode drive's measurements: overlaps, missed slots, dead time and arrival, on waveforms made here and on
raw files that ngspice writes from the PWL decks of tests/cases/edrive4 (VDDH 3.0 V, SEL on 1.8 V)."""

import json
import math
import shutil
from pathlib import Path

import pytest

from ingressdrive import edges, ngspice, post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/edrive4"
VDDH = 3.0
LOW, HIGH = 0.1 * VDDH, 0.9 * VDDH
SLOT = 1000.0


# waveforms and marks made here

def waves(*channels):
    """Times (ns) and the values of each channel given as PWL points [(ns, V)], on the union of their corners."""
    times = sorted({time for points in channels for time, _value in points})
    return times, [[_pwl(points, time) for time in times] for points in channels]


def _pwl(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v1 if time == t1 else v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def marks_of(slots, window=500.0):
    """Seq marks of 1 us slots [(channel, mode)] from 0 ns, their hand-overs and mode changes."""
    marks = {"end_ns": SLOT * len(slots), "window_ns": window, "handovers": [], "mode_changes": [],
             "slots": [{"start_ns": SLOT * n, "end_ns": SLOT * (n + 1), "channel": channel, "mass": channel + 1,
                        "mode": mode} for n, (channel, mode) in enumerate(slots)]}
    for before, after in zip(marks["slots"], marks["slots"][1:]):
        changed = before["mode"] != after["mode"]
        if changed:
            marks["mode_changes"].append({"at_ns": after["start_ns"], "from_mode": before["mode"],
                                          "to_mode": after["mode"]})
        if before["channel"] != after["channel"]:
            marks["handovers"].append({"at_ns": after["start_ns"], "from": before["channel"],
                                       "to": after["channel"], "mode_change": changed})
    return marks


def drive(first, handovers, end, extra=()):
    """E[3:0] as PWL points: channel first high from 0 ns, then at each (at, new, fall, rise, arrive) the old channel
    falls through 10% of VDDH at at + fall and the new one rises through 10% at at + rise and 90% at at + arrive
    (ns; None for an edge that never comes). extra: [(channel, [(ns, V)])] added to a channel's points."""
    points = [[(0.0, VDDH if channel == first else 0.0)] for channel in range(4)]
    old = first
    for at, new, fall, rise, arrive in handovers:
        if fall is not None:
            points[old] += [(at + fall - 2, VDDH), (at + fall, LOW), (at + fall + 1, 0.0)]
        if rise is not None:
            points[new] += [(at + rise - 1, 0.0), (at + rise, LOW)]
            if arrive is not None:
                points[new] += [(at + arrive, HIGH), (at + arrive + 1, VDDH)]
        old = new
    for channel, more in extra:
        points[channel] = sorted(points[channel] + more)
    for channel in points:
        channel.append((end, channel[-1][1]))
    return waves(*points)


def above_between(begin, end, level=1.0):
    """Points of a channel above 10% of VDDH from begin to end (ns) exactly."""
    return [(begin - 0.5, 0.0), (begin, LOW), (begin + 0.5, level), (end - 0.5, level), (end, LOW), (end + 0.5, 0.0)]


def seq(slots, handovers, extra=()):
    marks = marks_of(slots)
    times, channels = drive(slots[0][0], handovers, marks["end_ns"], extra)
    return edges.seq_figures(times, channels, marks, VDDH)


# intervals and overlaps

def test_the_intervals_above_a_level_have_interpolated_ends():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 1.0, 0.0, 0.5, 0.0, 0.8]
    assert edges.above(times, values, 0.25) == [(0.0, 1.75), (2.5, 3.5), (4.3125, 5.0)]
    assert edges.above(times, values, 1.0) == []


@pytest.mark.parametrize("swap", [False, True])
def test_two_channels_above_the_level_for_one_ps_make_one_overlap(swap):
    times = [0.0, 5.0, 10.0, 10.001, 15.0, 20.0]
    leaving, arriving = [VDDH, VDDH, 1.0, LOW, 0.0, 0.0], [0.0, 0.0, LOW, 1.0, VDDH, VDDH]
    channels = [arriving, leaving] if swap else [leaving, arriving]
    found = edges.overlaps(times, channels, LOW)
    assert len(found) == 1 and found[0] == pytest.approx((10.0, 10.001), abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_two_channels_that_only_touch_the_level_make_no_overlap(swap):
    times = [0.0, 5.0, 10.0, 10.001, 15.0, 20.0]
    leaving, arriving = [VDDH, VDDH, LOW, 0.0, 0.0, 0.0], [0.0, 0.0, LOW, 1.0, VDDH, VDDH]
    assert edges.overlaps(times, [arriving, leaving] if swap else [leaving, arriving], LOW) == []


def test_three_channels_above_together_make_one_overlap():
    times, channels = waves(above_between(10, 30), above_between(20, 40), above_between(25, 50), [(0, 0), (60, 0)])
    assert edges.overlaps(times, channels, LOW) == [(20, 40)]


def test_one_channel_alone_makes_no_overlap():
    times, channels = waves(above_between(10, 30), [(0, 0), (60, 0)], above_between(30, 50))
    assert edges.overlaps(times, channels, LOW) == []


@pytest.mark.parametrize("times, values, says", [
    ([0.0, 1.0], [0.0], "hold no waveform"), ([0.0], [0.0], "hold no waveform"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "time goes back"), ([0.0, 1.0], [0.0, math.nan], "not a finite number")])
def test_a_malformed_waveform_fails(times, values, says):
    with pytest.raises(edges.EdgeError, match=says):
        edges.above(times, values, 0.5)
    with pytest.raises(edges.EdgeError, match=says):
        edges.overlaps(times, [values, values], 0.5)


# the replay's figures

def test_a_clean_replay_gives_its_hand_figures():
    found = seq([(0, 4), (1, 4), (2, 4)], [(1000, 1, 12, 20, 50), (2000, 2, 12, 17, 120)])
    assert found == pytest.approx({"overlaps_m4": 0, "missed_slots": 0, "dead_ns": 5, "arrive_ns": 120})


def test_the_dead_time_of_a_hand_over_by_hand():
    # E0 falls through 10% at 1012.0 ns, E1 rises through it at 1019.5 ns
    found = seq([(0, 4), (1, 4)], [(1000, 1, 12, 19.5, 50)])
    assert found["dead_ns"] == pytest.approx(7.5)


def test_an_old_channel_that_never_falls_gives_a_negative_dead_time():
    # the old channel's fall is taken as the slot's end (2000 ns), the new one rises at 1020 ns
    found = seq([(0, 4), (1, 4)], [(1000, 1, None, 20, 50)])
    assert found["dead_ns"] == pytest.approx(-980)
    assert found["overlaps_m4"] == 1 and found["missed_slots"] == 1


def test_a_new_channel_already_above_at_the_hand_over_gives_a_negative_dead_time():
    found = seq([(0, 4), (1, 4)], [(1000, 1, 12, 20, 50)], extra=[(1, above_between(900, 1010))])
    assert found["dead_ns"] == pytest.approx(-12)


@pytest.mark.parametrize("arrive, missed", [(500.001, 1), (499.999, 0)])
def test_a_channel_that_reaches_90_percent_past_the_window_misses_its_slot(arrive, missed):
    found = seq([(0, 4), (1, 4)], [(1000, 1, 12, 20, arrive)])
    assert found["missed_slots"] == missed
    assert found["arrive_ns"] == pytest.approx(arrive)


def test_a_channel_not_selected_that_rises_through_10_percent_misses_the_slot():
    glitch = [(1700, 0.0), (1701, 2 * LOW), (1702, 0.0)]
    assert seq([(0, 4), (1, 4)], [(1000, 1, 12, 20, 50)], extra=[(3, glitch)])["missed_slots"] == 1


def test_a_channel_not_selected_that_stays_above_10_percent_misses_the_slot():
    # E3 rises through 10% of VDDH in slot 0 and is still above it at the end of slot 1's window (1500 ns)
    found = seq([(0, 4), (1, 4)], [(1000, 1, 12, 20, 50)], extra=[(3, above_between(800, 1600))])
    assert found["missed_slots"] == 2


@pytest.mark.parametrize("swap", [False, True])
def test_arrival_is_the_greatest_over_the_slots_and_dead_time_the_least_over_the_hand_overs(swap):
    handovers = [(1000, 1, 12, 20, 50), (2000, 2, 12, 17, 120)]
    if swap:
        handovers = [(1000, 1, 12, 17, 120), (2000, 2, 12, 20, 50)]
    found = seq([(0, 4), (1, 4), (2, 4)], handovers)
    assert (found["dead_ns"], found["arrive_ns"]) == pytest.approx((5, 120))


def test_a_channel_that_never_rises_gives_failing_figures_and_no_error():
    found = seq([(0, 4), (1, 4)], [(1000, 1, 12, None, None)])
    assert found["missed_slots"] == 1
    assert found["arrive_ns"] == pytest.approx(SLOT) and found["arrive_ns"] > 500
    assert found["dead_ns"] == pytest.approx(2000 - 1012)


@pytest.mark.parametrize("begin, end, counted", [(2499.999, 2510, 1), (2500.001, 2510, 0),
                                                 (1490, 1500.001, 1), (1490, 1499.999, 0)])
def test_an_overlap_just_inside_and_just_past_a_mode_change_window(begin, end, counted):
    # 4-mass to 1-mass at 2000 ns, so the window is 1500 to 2500 ns
    found = seq([(0, 4), (1, 4), (2, 1), (2, 1)], [(1000, 1, 12, 20, 50), (2000, 2, 12, 20, 50)],
                extra=[(3, above_between(begin, end))])
    assert found["overlaps_switch"] == counted
    assert found["overlaps_m4" if begin < 2000 else "overlaps_m1"] == 1


@pytest.mark.parametrize("begin, end, modes", [(1990, 2005, (1, 0)), (2001, 2011, (0, 1))])
def test_an_overlap_counts_in_the_mode_of_the_slot_it_begins_in(begin, end, modes):
    # E3 overlaps E1, which falls through 10% of VDDH at 2012 ns, after the change to 2-mass mode at 2000 ns
    found = seq([(0, 4), (1, 4), (0, 2)], [(1000, 1, 12, 20, 50), (2000, 0, 12, 20, 50)],
                extra=[(3, above_between(begin, end))])
    assert (found["overlaps_m4"], found["overlaps_m2"]) == modes and "overlaps_m1" not in found


def test_a_hand_over_at_no_slot_start_or_marks_past_the_waveform_fail():
    marks = marks_of([(0, 4), (1, 4)])
    times, channels = drive(0, [(1000, 1, 12, 20, 50)], marks["end_ns"])
    moved = {**marks, "handovers": [{**marks["handovers"][0], "at_ns": 1500.0}]}
    with pytest.raises(edges.EdgeError, match="no slot starts"):
        edges.seq_figures(times, channels, moved, VDDH)
    with pytest.raises(edges.EdgeError, match="not over"):
        edges.seq_figures(times[:-1], [values[:-1] for values in channels], marks, VDDH)


# the sweep's figures

def sweep_steps(*arrivals, stray=()):
    """Steps of 2 us, channel 0 to 1 to 2 at 500 and 530 ns into each, and E2 (then E0, in turn) reaching 90%
    at each arrival after the last change (None for never). stray: E3's points."""
    steps, points = [], [[(0.0, VDDH)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0), *stray]]
    high = 0
    for n, arrive in enumerate(arrivals):
        start = 2000.0 * n
        new = 2 if high == 0 else 0
        steps.append({"start_ns": start, "end_ns": start + 2000, "first_ns": start + 500, "last_ns": start + 530,
                      "from": high, "via": 1, "to": new, "spacing_ns": 30.0})
        points[high] += [(start + 540, VDDH), (start + 542, LOW), (start + 543, 0.0)]
        if arrive is not None:
            points[new] += [(start + 544, 0.0), (start + 545, LOW), (start + 530 + arrive, HIGH),
                            (start + 531 + arrive, VDDH)]
        high = new
    for channel in points:
        channel.append((2000.0 * len(arrivals), channel[-1][1]))
    times, channels = waves(*points)
    return times, channels, steps


@pytest.mark.parametrize("arrivals", [(60, 70), (70, 60)])
def test_the_sweep_arrival_is_the_greatest_over_the_steps(arrivals):
    times, channels, steps = sweep_steps(*arrivals)
    assert edges.sweep_figures(times, channels, steps, VDDH) == pytest.approx({"overlaps": 0, "arrive_ns": 70})


def test_a_sweep_channel_that_never_rises_gives_the_remaining_length_of_its_step():
    times, channels, steps = sweep_steps(60, None)
    assert edges.sweep_figures(times, channels, steps, VDDH)["arrive_ns"] == pytest.approx(2000 - 530)


def test_sweep_overlaps_count_over_the_whole_run():
    times, channels, steps = sweep_steps(60, 70, stray=above_between(100, 200) + above_between(3000, 3100))
    assert edges.sweep_figures(times, channels, steps, VDDH)["overlaps"] == 2


# the post script on ngspice runs

FIGURES = {
    "seq_clean": {"overlaps_m4": 0, "overlaps_m1": 0, "overlaps_switch": 0, "missed_slots": 0, "dead_ns": 5,
                  "arrive_ns": 120},
    "seq_faults": {"overlaps_m4": 1, "overlaps_m1": 2, "overlaps_switch": 1, "missed_slots": 2, "dead_ns": -7,
                   "arrive_ns": 520},
    "sweep": {"overlaps": 1, "arrive_ns": 70}}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folders = {}
    for name in FIGURES:
        folders[name] = tmp_path_factory.mktemp(name)
        ngspice.run((CASES / f"{name}.sp").read_text(), folders[name], post.DECK)
    return folders


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def post_args(bench, folder, marks=None, vddh="3.0"):
    marks = marks or CASES / f"{bench}_marks.json"
    return [bench, "--dir", str(folder), "--marks", str(marks), "--vdd", "1.8", "--vddh", vddh]


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_the_post_script_prints_the_hand_figures(name, runs, capsys):
    bench = name.split("_")[0]
    assert post.main(post_args(bench, runs[name])) == 0
    found = printed(capsys.readouterr().out)
    assert list(found) == list(FIGURES[name])
    assert found == pytest.approx(FIGURES[name], abs=1e-6)


def test_the_post_script_reads_the_default_marks_file_from_the_cwd(runs, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    args = ["seq", "--dir", str(runs["seq_clean"]), "--vdd", "1.8", "--vddh", "3.0"]
    assert post.main(args) == 1
    assert "benches/edrive4/seq_marks.json: can't be read" in capsys.readouterr().err
    (tmp_path / "benches/edrive4").mkdir(parents=True)
    shutil.copy(CASES / "seq_marks.json", tmp_path / "benches/edrive4")
    assert post.main(args) == 0
    assert printed(capsys.readouterr().out) == pytest.approx(FIGURES["seq_clean"], abs=1e-6)


def _marks(edit):
    marks = json.loads((CASES / "seq_marks.json").read_text())
    edit(marks)
    return json.dumps(marks)


BAD_MARKS = {
    "marks not json": "{\"slots\": [",
    "slot without a channel": _marks(lambda marks: marks["slots"][1].pop("channel")),
    "channel 4": _marks(lambda marks: marks["slots"][1].update(channel=4, mass=5)),
    "hand-over off a slot start": _marks(lambda marks: marks["handovers"][0].update(at_ns=1500.0)),
    "hand-over missing": _marks(lambda marks: marks["handovers"].pop(1)),
    "mode change missing": _marks(lambda marks: marks.update(mode_changes=[])),
    "window not a number": _marks(lambda marks: marks.update(window_ns="500")),
    "slots out of order": _marks(lambda marks: marks["slots"].reverse()),
    "marks past the run": _marks(lambda marks: [marks.update(end_ns=6000.0), marks["slots"][-1].update(end_ns=6000.0)])}
BAD_VDDH = {"vddh not a number": "3.3V", "vddh negative": "-3.0", "vddh zero": "0"}


@pytest.mark.parametrize("damage", ["no raw file", "raw file cut short", "no v(e3)", "no vddh", "marks of another run",
                                    "no marks file", "no deck", "deck without VSEL3", *BAD_VDDH, *BAD_MARKS])
def test_the_seq_post_script_fails_loudly(damage, runs, tmp_path, capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDH"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    shutil.copytree(runs["seq_clean"], folder)
    marks = tmp_path / "seq_marks.json"
    marks.write_text(BAD_MARKS.get(damage, (CASES / "seq_marks.json").read_text()))
    args = post_args("seq", folder, marks, BAD_VDDH.get(damage, "3.0"))
    if damage == "no raw file":
        (folder / "seq.raw").unlink()
    elif damage == "raw file cut short":
        data = (folder / "seq.raw").read_bytes()
        (folder / "seq.raw").write_bytes(data[:len(data) // 2])
    elif damage == "no v(e3)":
        shutil.copy(folder / "no_e3.raw", folder / "seq.raw")
    elif damage == "no vddh":
        args = args[:-2]
    elif damage == "marks of another run":
        shutil.copy(runs["sweep"] / post.DECK, folder / post.DECK)
    elif damage == "no deck":
        (folder / post.DECK).unlink()
    elif damage == "deck without VSEL3":
        text = (folder / post.DECK).read_text()
        (folder / post.DECK).write_text("\n".join(line for line in text.splitlines() if not line.startswith("VSEL3")))
    elif damage == "no marks file":
        marks.unlink()
    assert post.main(args) == 1
    assert "ingressdrive.post seq:" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["no raw file", "marks not json", "no steps", "spacing disagrees", "no vddh"])
def test_the_sweep_post_script_fails_loudly(damage, runs, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDH", raising=False)
    folder = tmp_path / "run"
    shutil.copytree(runs["sweep"], folder)
    marks = json.loads((CASES / "sweep_marks.json").read_text())
    path = tmp_path / "sweep_marks.json"
    args = post_args("sweep", folder, path)
    if damage == "no raw file":
        (folder / "sweep.raw").unlink()
    elif damage == "no steps":
        marks["steps"] = []
    elif damage == "spacing disagrees":
        marks["steps"][1]["spacing_ns"] = 20.0
    elif damage == "no vddh":
        args = args[:-2]
    path.write_text("steps = []\n" if damage == "marks not json" else json.dumps(marks))
    assert post.main(args) == 1
    assert "ingressdrive.post sweep:" in capsys.readouterr().err


# power-up and dropout: E[3:0] as PWL points in us, written to raw files by ngspice

DROPOUT_TIMES = {"fall_us": 10, "zero_us": 20, "return_us": 100, "back_us": 110, "end_us": 120}
POWERUP_TIMES = {"hfirst_second_up_us": 50, "hfirst_end_us": 100, "lfirst_second_up_us": 30, "lfirst_end_us": 100}


def electrodes_raw(folder, name, channels, end_us):
    """Writes name (a raw file of v(e0) to v(e3)) in folder from {channel: [(us, V)]}; other channels rest at 0 V."""
    lines = [f"{name}: E[3:0] made by the measurement tests"]
    for index in range(4):
        points = channels.get(index, [(0, 0.0)])
        words = " ".join(f"{time}u {value}" for time, value in points)
        lines.append(f"VE{index} e{index} 0 pwl({words})")
    lines += [".control", f"tran 0.01u {end_us}u 0 0.05u", f"write {name} v(e0) v(e1) v(e2) v(e3)", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run("\n".join(lines) + "\n", folder, f"{name}.sp")


def log_of(folder, times):
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in times.items()))


def dropout_run(folder, channels, times=DROPOUT_TIMES):
    electrodes_raw(folder, "dropout.raw", channels, times["end_us"])
    log_of(folder, times)
    return post.dropout(folder, VDDH)


def powerup_run(folder, hfirst, lfirst, times=POWERUP_TIMES):
    electrodes_raw(folder, "powerup_hfirst.raw", hfirst, times["hfirst_end_us"])
    electrodes_raw(folder, "powerup_lfirst.raw", lfirst, times["lfirst_end_us"])
    log_of(folder, times)
    return post.powerup(folder, VDDH)


# channel 0 high until VDDL falls, then released within 5 us
RELEASED = [(0, VDDH), (12, VDDH), (17, 0.0)]


def bump(start, stop, level=2.0):
    """A channel at level from start to stop (us), with 0.01 us edges."""
    return [(0, 0.0), (start, 0.0), (round(start + 0.01, 4), level), (round(stop - 0.01, 4), level), (stop, 0.0)]


@pytest.mark.parametrize("held, inside", [(0.299, True), (0.301, False)])
def test_an_electrode_held_just_inside_and_just_past_10_percent_in_the_absence(held, inside, tmp_path):
    got = dropout_run(tmp_path, {0: [(0, VDDH), (12, VDDH), (17, held)]})
    assert got["e_peak_pct"] == pytest.approx(100 * held / VDDH, abs=1e-6)
    assert (got["e_peak_pct"] <= 10) is inside


@pytest.mark.parametrize("start, stop, counted", [(25, 29.9, False), (30.1, 40, True), (90, 99.9, True),
                                                  (100.1, 105, False)])
def test_the_release_window_starts_10_us_after_vddl_reaches_0_v_and_ends_with_the_absence(start, stop, counted,
                                                                                          tmp_path):
    got = dropout_run(tmp_path, {0: RELEASED, 2: bump(start, stop)})
    assert got["e_peak_pct"] == pytest.approx(100 * 2.0 / VDDH if counted else 0.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_the_release_figure_is_the_highest_of_the_electrodes(swap, tmp_path):
    low, high = (3, 1) if swap else (1, 3)
    got = dropout_run(tmp_path, {0: RELEASED, low: bump(40, 50, 1.0), high: bump(60, 70, 2.0)})
    assert got["e_peak_pct"] == pytest.approx(100 * 2.0 / VDDH, abs=1e-6)


@pytest.mark.parametrize("start, stop, count", [(5, 6, 0), (9.9, 10.5, 1), (50, 50.01, 1), (113.9, 114.5, 1),
                                                (114.1, 115, 0)])
def test_dropout_overlaps_count_from_the_fall_to_4_us_after_vddl_is_back(start, stop, count, tmp_path):
    # channel 0 is high to 12 us, so the overlaps before then are with channel 0; later ones pair E1 and E2
    channels = {0: RELEASED, 1: bump(start, stop, 1.0)}
    if start > 12:
        channels[2] = bump(start, stop, 1.0)
    assert dropout_run(tmp_path, channels)["overlaps"] == count


DROPOUT_DAMAGE = ["no raw file", "raw file cut short", "no v(e3)", "no log", "log without back_us",
                  "times out of order", "log value garbled", "run shorter than the log"]


@pytest.mark.parametrize("damage", DROPOUT_DAMAGE)
def test_the_dropout_post_script_fails_loudly(damage, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDH", raising=False)
    dropout_run(tmp_path, {0: RELEASED})
    times = dict(DROPOUT_TIMES)
    raw_file = tmp_path / "dropout.raw"
    if damage == "no raw file":
        raw_file.unlink()
    elif damage == "raw file cut short":
        raw_file.write_bytes(raw_file.read_bytes()[:len(raw_file.read_bytes()) // 2])
    elif damage == "no v(e3)":
        raw_file.write_bytes(raw_file.read_bytes().replace(b"v(e3)", b"v(x3)"))
    elif damage == "no log":
        (tmp_path / "run.log").unlink()
    elif damage == "log without back_us":
        times.pop("back_us")
    elif damage == "times out of order":
        times["return_us"] = 25
    elif damage == "run shorter than the log":
        times["end_us"] = 130
    if damage not in ("no log", "no raw file", "raw file cut short", "no v(e3)"):
        log_of(tmp_path, times)
    if damage == "log value garbled":
        (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text().replace("fall_us = 10", "fall_us = 1O"))
    assert post.main(["dropout", "--dir", str(tmp_path), "--vdd", "1.8", "--vddh", "3.0"]) == 1
    assert "ingressdrive.post dropout:" in capsys.readouterr().err


def test_power_up_overlaps_add_over_both_orders(tmp_path):
    overlap = {1: bump(60, 61, 1.0), 2: bump(60.5, 62, 1.0)}
    assert powerup_run(tmp_path / "one", overlap, {})["overlaps"] == 1
    assert powerup_run(tmp_path / "two", overlap, overlap)["overlaps"] == 2


@pytest.mark.parametrize("channel, start, counted", [(0, 40, True), (0, 60, False), (1, 60, True), (3, 80, True)])
def test_the_highest_power_up_electrode_counts_channel_0_only_while_vddl_is_absent(channel, start, counted,
                                                                                    tmp_path):
    got = powerup_run(tmp_path, {channel: bump(start, start + 5, 1.5)}, {})
    assert got["e_peak_hfirst_pct"] == pytest.approx(50.0 if counted else 0.0, abs=1e-6)
    assert got["e_peak_lfirst_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_the_highest_power_up_electrode_is_the_greatest_of_each_order(swap, tmp_path):
    first, second = ({1: bump(20, 30, 1.0)}, {2: bump(20, 30, 2.0)})
    hfirst, lfirst = (second, first) if swap else (first, second)
    got = powerup_run(tmp_path, {**hfirst, 3: bump(70, 80, 0.5)}, lfirst)
    assert got["e_peak_hfirst_pct"] == pytest.approx(100 * (2.0 if swap else 1.0) / VDDH, abs=1e-6)
    assert got["e_peak_lfirst_pct"] == pytest.approx(100 * (1.0 if swap else 2.0) / VDDH, abs=1e-6)


@pytest.mark.parametrize("damage", ["no lfirst raw", "log without lfirst_end_us", "second supply after the end"])
def test_the_powerup_post_script_fails_loudly(damage, tmp_path, capsys):
    powerup_run(tmp_path, {}, {})
    times = dict(POWERUP_TIMES)
    if damage == "no lfirst raw":
        (tmp_path / "powerup_lfirst.raw").unlink()
    elif damage == "log without lfirst_end_us":
        times.pop("lfirst_end_us")
    else:
        times["hfirst_second_up_us"] = 120
    log_of(tmp_path, times)
    assert post.main(["powerup", "--dir", str(tmp_path), "--vdd", "1.8", "--vddh", "3.0"]) == 1
    assert "ingressdrive.post powerup:" in capsys.readouterr().err
