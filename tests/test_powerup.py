"""The powerup bench (benches/ls18to33/powerup.sp): its measurements on stand-ins, its numerics, a second
reading of its figures from the waveform, and the cell at one point of each order.

A stand-in is a cell named as the real one whose OUT is an ideal behavioural source and whose VDDH current is a
resistor: fine in a test, never in a signed-off cell. Run 1 (VDDH first) lasts 1.06 ms with VDDL absent until
1.02 ms; run 2 (VDDL first) lasts 60 us with VDDL up from 10 us. A stand-in's bump at 500 us is seen by run 1
alone; one at 35 us scaled by VDDL / 1.8 V by run 2 alone.
"""

import math
from pathlib import Path

import pytest

from ingressdrive import bench

ROOT = Path(__file__).resolve().parents[1]
POWERUP = ROOT / "benches/ls18to33/powerup.sp"
SCHEMATIC = ROOT / "views/ls18to33_c1p2/ls18to33_c1p2.spice"
FIGURES = ["out_peak_pct", "out_peak_hfirst_pct", "out_peak_lfirst_pct", "ivddh_off_na",
           "out_on_hfirst_pct", "out_on_lfirst_pct"]
POINT = {"vdd": 1.8, "vddh": 3.3, "cload": "1.2p"}


def standin(folder, hfirst, lfirst, leak_ohm=1e12, window_pulse_na=0.0):
    """OUT bumps to hfirst x VDDH from 500 to 502 us (run 1 only) and to lfirst x VDDH x VDDL / 1.8 V from 34 to 36 us (run 2 only:
    VDDL is 1.8 V then, and absent in run 1); VDDH feeds leak_ohm to VSS, and window_pulse_na more for 10 us from 0.95 ms (inside the averaging
    window of ivddh_off_na)."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "standin.spice"
    # The bumps are shaped by PWL sources, whose corners are breakpoints, so that the solver lands on their tops
    # however long its steps in the hold.
    bump = "pwl(0 0 {a} 0 {b} 1 {c} 1 {d} 0)"
    path.write_text(
        ".subckt ls18to33_c1p2 IN OUT VDDL VDDH VSS\n"
        f"VRUN1 run1 VSS {bump.format(a='499u', b='500u', c='502u', d='503u')}\n"
        f"VRUN2 run2 VSS {bump.format(a='33u', b='34u', c='36u', d='37u')}\n"
        f"BOUT OUT VSS V = v(VDDH)*({hfirst}*v(run1) + {lfirst}*v(VDDL)/1.8*v(run2))\n"
        f"RLEAK VDDH VSS {leak_ohm}\n"
        f"IPULSE VDDH VSS pwl(0 0 0.95m 0 0.9501m {window_pulse_na}n 0.96m {window_pulse_na}n 0.9601m 0)\n"
        "RIN IN VSS 1e9\n.ends\n")
    return path


def powerup(folder, netlist, process="tt", temp=27, point=POINT, deck=POWERUP):
    return bench.run(deck, [netlist], process, temp, point, folder / "run", wanted=FIGURES)


@pytest.mark.parametrize("hfirst, lfirst, peak", [
    (0.103, 0.05, 10.3),  # just past the 10% limit, in run 1 (VDDH first)
    (0.05, 0.103, 10.3),  # the same in run 2 (VDDL first): the highest is taken in either order
    (0.097, 0.05, 9.7),  # just inside
    (0.05, 0.097, 9.7),
])
def test_out_peak_is_the_highest_of_both_runs_as_a_share_of_vddh(hfirst, lfirst, peak, tmp_path):
    got = powerup(tmp_path, standin(tmp_path, hfirst, lfirst))
    assert got["out_peak_pct"] == pytest.approx(peak, abs=0.01)
    assert got["out_peak_hfirst_pct"] == pytest.approx(100 * hfirst, abs=0.01)
    assert got["out_peak_lfirst_pct"] == pytest.approx(100 * lfirst, abs=0.01)


def test_out_peak_follows_the_points_vddh(tmp_path):
    # the share is of the point's VDDH: the stand-in's OUT scales with VDDH, so the figure stays put at 3.6 V
    got = powerup(tmp_path, standin(tmp_path, 0.103, 0.05), point={"vdd": 1.8, "vddh": 3.6, "cload": "1.2p"})
    assert got["out_peak_pct"] == pytest.approx(10.3, abs=0.01)


@pytest.mark.parametrize("leak_na", [990, 1010])
def test_ivddh_off_reads_the_held_current_just_inside_and_past_1000_na(leak_na, tmp_path):
    got = powerup(tmp_path, standin(tmp_path, 0, 0, leak_ohm=3.3 / (leak_na * 1e-9)))
    assert got["ivddh_off_na"] == pytest.approx(leak_na, rel=1e-3)


def test_ivddh_off_is_an_average_over_the_last_100_us_of_the_hold(tmp_path):
    # 1000 nA more for 10 us of the 100 us window adds 100 nA to the average, not 1000 (a lone sample) or 0
    got = powerup(tmp_path, standin(tmp_path, 0, 0, leak_ohm=3.3 / 500e-9, window_pulse_na=1000))
    assert got["ivddh_off_na"] == pytest.approx(600, rel=2e-3)


def quiet_standin(folder, name, body):
    """A cell named as the real one holding the element lines body, its OUT and IN tied to VSS by 1 GOhm."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(f".subckt ls18to33_c1p2 IN OUT VDDL VDDH VSS\n{body}ROUT OUT VSS 1e9\nRIN IN VSS 1e9\n.ends\n")
    return path


def held_only_standin(folder, vddh):
    """VDDH feeds 1000 nA only while VDDL is absent and VDDH is within 1% of its full value, that is in the hold."""
    return quiet_standin(folder, "held.spice", f"BHELD VDDH VSS I = 1u * (v(VDDH) > {0.99 * vddh}) * (v(VDDL) < 0.01)\n")


@pytest.mark.parametrize("tramp, thold", [("1m", "1.01m"), ("10u", "2m")])
def test_the_hold_window_follows_the_ramp_and_the_hold(tramp, thold, tmp_path):
    # with a 1 ms ramp the window of a fixed 0.915 to 1.015 ms would lie mostly in the ramp and read about 250 nA
    got = powerup(tmp_path, held_only_standin(tmp_path, 3.3), point=POINT | {"tramp": tramp, "thold": thold})
    assert got["ivddh_off_na"] == pytest.approx(1000, rel=2e-3)


def test_a_run_that_prints_no_peak_or_has_no_cell_fails(tmp_path):
    # the bench with its closing print removed: out_peak_pct is missing, and the run fails rather than reading 0
    text = POWERUP.read_text()
    assert text.count("print out_peak_lfirst_pct out_on_lfirst_pct out_peak_pct") == 1
    deck = tmp_path / "powerup_no_print.sp"
    deck.write_text(text.replace("print out_peak_lfirst_pct out_on_lfirst_pct out_peak_pct", ""))
    with pytest.raises(bench.BenchError, match="out_peak_pct"):
        powerup(tmp_path / "no_print", standin(tmp_path, 0.05, 0.05), deck=deck)
    # a netlist that does not define the cell
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ls18to33_c1p3 IN OUT VDDL VDDH VSS\nRIN IN VSS 1e9\n.ends\n")
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        powerup(tmp_path / "no_cell", garbled)


def test_the_cell_holds_out_low_in_either_order_and_wakes(tmp_path):
    # sf, 27 C, 1.62 V, 3.0 V: the point where extraction of the landed cell (no detector) saw OUT reach 100%
    got = powerup(tmp_path, SCHEMATIC, "sf", 27, {"vdd": 1.62, "vddh": 3.0, "cload": "1.2p"})
    assert got["out_peak_pct"] < 2
    assert 0 <= got["ivddh_off_na"] < 100
    assert got["out_on_hfirst_pct"] > 99 and got["out_on_lfirst_pct"] > 99


def quarter_step_deck(folder):
    """The bench at a quarter of its steps: 1.25 us in the hold, and each ramp in four segments."""
    text = POWERUP.read_text()
    quarters = {".param tstep=5u": ".param tstep=1.25u"}
    for level in ("vdd", "vddh"):
        corners = " ".join(f"{{{k}*tramp/4}} {{{k}*{level}/4}}" for k in range(1, 5))
        quarters[f"pwl(0 0 {{tramp}} {{{level}}})"] = f"pwl(0 0 {corners})"
    for old, new in quarters.items():
        assert text.count(old) == 1, f"the bench no longer holds {old!r}"
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "powerup_quarter.sp"
    deck.write_text(text)
    return deck


def test_a_quarter_of_the_step_agrees_within_1_percent(tmp_path):
    # design review, turn 2, finding T2-1: the figures are the cell's, not the solver's. Each ramp is one segment,
    # so its quarter is four, whose corners cut the solver's step, and the hold's 5 us becomes 1.25 us. The point,
    # fs, 85 C, 1.98 V, 3.0 V, here on the schematic, is where the sign-off run of the note "Power-up of ls18to33"
    # found the highest powerup_out after extraction
    point = {"vdd": 1.98, "vddh": 3.0, "cload": "1.2p"}
    coarse = powerup(tmp_path / "5us", SCHEMATIC, "fs", 85, point)
    fine = powerup(tmp_path / "1.25us", SCHEMATIC, "fs", 85, point, deck=quarter_step_deck(tmp_path))
    for name in FIGURES:
        assert fine[name] == pytest.approx(coarse[name], rel=0.01), name


def test_a_50_ns_step_throughout_agrees_within_1_percent(tmp_path):
    # The former reference of the quarter-step test, kept: a 50 ns step everywhere refines OUT's bump early in
    # the VDDH ramp, which comes before the quarter deck's first corner
    point = {"vdd": 1.98, "vddh": 3.0, "cload": "1.2p"}
    text = POWERUP.read_text()
    assert text.count(".param tstep=5u") == 1
    deck = tmp_path / "deck" / "powerup_50ns.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(text.replace(".param tstep=5u", ".param tstep=50n"))
    coarse = powerup(tmp_path / "5us", SCHEMATIC, "fs", 85, point)
    fine = powerup(tmp_path / "50ns", SCHEMATIC, "fs", 85, point, deck=deck)
    for name in FIGURES:
        assert fine[name] == pytest.approx(coarse[name], rel=0.01), name


def read_columns(path):
    """wrdata's columns with wr_singlescale and wr_vecnames: {name: [values]}."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def window_average(time, values, start, end):
    """The trapezoidal average of sampled values from start to end, the points cut at the window's ends."""
    area = 0.0
    for (ta, va), (tb, vb) in zip(zip(time, values), zip(time[1:], values[1:])):
        low, high = max(ta, start), min(tb, end)
        if high > low:
            slope = (vb - va) / (tb - ta)
            area += (high - low) * (va + slope * (low - ta) + va + slope * (high - ta)) / 2
    return area / (end - start)


def test_figures_agree_with_a_reading_of_the_waveform(tmp_path):
    # the deck also writes run 1's waveform; its peak and the trapezoidal average of the VDDH current over
    # 0.915 to 1.015 ms are read here from the points themselves
    folder = tmp_path / "wave"
    folder.mkdir()
    text = POWERUP.read_text()
    marker = "let out_peak_hfirst_pct"
    assert text.count(marker) == 1
    deck = folder / "powerup_wave.sp"
    deck.write_text(text.replace(marker, "set wr_singlescale\nset wr_vecnames\nwrdata run1.txt v(out) v(vddh) i(vh)\n"
                                 + marker))
    got = powerup(folder, SCHEMATIC, "sf", 27, {"vdd": 1.62, "vddh": 3.0, "cload": "1.2p"}, deck=deck)
    wave = read_columns(folder / "run" / "run1.txt")
    time, out, vddh, ivh = wave["time"], wave["v(out)"], wave["v(vddh)"], wave["i(vh)"]
    tw = 1.04e-3
    peak = max(v for t, v in zip(time, out) if t <= tw)
    assert got["out_peak_hfirst_pct"] == pytest.approx(100 * peak / max(vddh), rel=1e-6)
    average = window_average(time, ivh, 0.915e-3, 1.015e-3)
    assert not math.isclose(average, 0.0)
    assert got["ivddh_off_na"] == pytest.approx(-average * 1e9, rel=0.01)


DROPOUT = ROOT / "benches/ls18to33/dropout.sp"
DETECTOR = ROOT / "benches/ls18to33/detector.sp"


def test_dropout_bench_reads_the_lowest_out_the_end_and_the_return(tmp_path):
    # OUT dips to 40% of VDDH from 500 to 502 us of the dropout, is back to 100% by its end, and VDDH feeds 500 nA
    tmp_path.mkdir(exist_ok=True)
    cell = tmp_path / "standin.spice"
    cell.write_text(".subckt ls18to33_c1p2 IN OUT VDDL VDDH VSS\n"
                    "BOUT OUT VSS V = v(VDDH)*(1 - 0.6*pwl(time, 0, 0, 499u, 0, 500u, 1, 502u, 1, 503u, 0, 1, 0))\n"
                    f"RLEAK VDDH VSS {3.3 / 500e-9}\nRIN IN VSS 1e9\n.ends\n")
    got = bench.run(DROPOUT, [cell], "tt", 27, POINT, tmp_path / "run",
                    wanted=["drop_out_min_pct", "drop_out_end_pct", "back_out_pct", "drop_ivddh_na"])
    assert got["drop_out_min_pct"] == pytest.approx(40, abs=0.01)
    assert got["drop_out_end_pct"] == pytest.approx(100, abs=0.01)
    assert got["back_out_pct"] == pytest.approx(100, abs=0.01)
    assert got["drop_ivddh_na"] == pytest.approx(500, rel=1e-3)


def detector_standin(folder, abs_expression):
    """A cell whose inner nodes ABS and ABSB follow abs_expression (a B-source voltage) and its complement."""
    return quiet_standin(folder, "standin.spice", f"BABS ABS VSS V = {abs_expression}\nBABSB ABSB VSS V = v(VDDH) - v(ABS)\n")


def test_detector_bench_reads_the_vddl_where_abs_falls_through_half_of_vddh(tmp_path):
    # ABS = VDDH x (1 - VDDL / 1.62 V), floored at 0: it crosses half of VDDH when VDDL is 0.81 V
    cell = detector_standin(tmp_path, "v(VDDH)*max(1 - v(VDDL)/1.62, 0)")
    got = bench.run(DETECTOR, [cell], "tt", 27, POINT, tmp_path / "run",
                    wanted=["armed", "vddl_release_v", "abs_hold_pct", "abs_1v_pct", "absb_1v_pct"])
    assert got["armed"] == 1 and got["abs_hold_pct"] == pytest.approx(100, abs=0.01)
    assert got["vddl_release_v"] == pytest.approx(0.81, abs=0.005)
    assert got["abs_1v_pct"] == pytest.approx(100, abs=0.01) and got["absb_1v_pct"] == pytest.approx(0, abs=0.01)


def test_detector_bench_says_when_abs_is_not_high_at_the_end_of_the_hold(tmp_path):
    # ABS at 49% of VDDH through the hold: not armed, and no release voltage is printed
    cell = detector_standin(tmp_path, "0.49*v(VDDH)")
    got = bench.run(DETECTOR, [cell], "tt", 27, POINT, tmp_path / "run", wanted=["armed", "abs_hold_pct"])
    assert got == {"armed": 0, "abs_hold_pct": pytest.approx(49, abs=0.01)}
    with pytest.raises(bench.BenchError, match="vddl_release_v"):
        bench.run(DETECTOR, [cell], "tt", 27, POINT, tmp_path / "again", wanted=["vddl_release_v"])


def test_the_detector_arms_and_lets_go_below_the_least_vddl(tmp_path):
    # fs, -40 C, VDDH 3.6 V: the sense devices are weakest against the keeper (note "Power-up of ls18to33")
    got = bench.run(DETECTOR, [SCHEMATIC], "fs", -40, {"vdd": 1.62, "vddh": 3.6, "cload": "1.2p"}, tmp_path / "run",
                    wanted=["armed", "vddl_release_v", "abs_on_pct"])
    assert got["armed"] == 1
    assert got["vddl_release_v"] < 1.62 - 0.15
    assert got["abs_on_pct"] < 1


@pytest.mark.parametrize("peak_ua, average_ua", [(2.02, 1.01), (1.98, 0.99)])
def test_detector_bench_averages_the_vddh_current_over_the_vddl_ramp(peak_ua, average_ua, tmp_path):
    # VDDH feeds peak_ua x VDDL / vdd: it grows linearly over the 1 ms ramp of VDDL, so its average over the ramp
    # is half the peak; the 20 us after the ramp, at the full peak, lie outside the window
    cell = quiet_standin(tmp_path, "lramp.spice", "BABS ABS VSS V = v(VDDH)*max(1 - v(VDDL)/1.62, 0)\n"
                         f"BABSB ABSB VSS V = v(VDDH) - v(ABS)\nBLR VDDH VSS I = {peak_ua}u * v(VDDL) / 1.8\n")
    got = bench.run(DETECTOR, [cell], "tt", 27, POINT, tmp_path / "run", wanted=["lramp_ivddh_ua"])
    assert got["lramp_ivddh_ua"] == pytest.approx(average_ua, rel=2e-3)


def test_the_vddl_ramp_current_agrees_with_a_reading_of_the_waveform(tmp_path):
    # the cell on the schematic at tt, 27 C, VDDH 3.6 V: the trapezoidal average of -i(vh) over the VDDL ramp
    # (110 us to 1.11 ms), read from the written points
    folder = tmp_path / "wave"
    folder.mkdir()
    text = DETECTOR.read_text()
    marker = "print lramp_ivddh_ua"
    assert text.count(marker) == 1
    deck = folder / "detector_wave.sp"
    deck.write_text(text.replace(marker, marker + "\nset wr_singlescale\nset wr_vecnames\nwrdata lramp.txt i(vh)"))
    got = bench.run(deck, [SCHEMATIC], "tt", 27, {"vdd": 1.8, "vddh": 3.6, "cload": "1.2p"}, folder / "run",
                    wanted=["lramp_ivddh_ua"])
    wave = read_columns(folder / "run" / "lramp.txt")
    assert got["lramp_ivddh_ua"] > 0.1
    assert got["lramp_ivddh_ua"] == pytest.approx(-window_average(wave["time"], wave["i(vh)"], 110e-6, 1.11e-3) * 1e6,
                                                  rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses): a 10 ms VDDH ramp at 85 C leaves the detector "
                                       "unarmed; MDC's coupling current (3 to 4 pA) is then below the sense devices' leakage")
def test_a_10_ms_vddh_ramp_at_85_c_arms_the_detector(tmp_path):
    got = bench.run(DETECTOR, [SCHEMATIC], "tt", 85, {"vdd": 1.62, "vddh": 3.0, "cload": "1.2p", "tramp": "10m"},
                    tmp_path / "run", wanted=["armed"])
    assert got["armed"] == 1
