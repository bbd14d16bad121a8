"""The electrode drive's power-up, dropout, idle and detector benches on the schematic: numerics at a quarter of
the step, windows that follow the ramps and the hold, and the detector's and the block's currents by hand."""

import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ingressdrive import bench, kit, ngspice, post

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/edrive4"
BLOCK = ROOT / "views/edrive4/edrive4.spice"
CELL = ROOT / "views/ls18to33_c1p2/ls18to33_c1p2.spice"
SIZES = ROOT / "designs/edrive4/sizes.json"
# where the pull-up's lag was measured at power-up (design review, turn 5, finding T5-2)
COLD_SF = ("sf", -40, {"vdd": 1.62, "vddh": 3.0, "cload": "1.2p"})
# the detector's greatest static current, and the block's greatest leakage
FAST_COLD = ("ff", -40, {"vdd": 1.62, "vddh": 3.6, "cload": "1.2p"})
FAST_HOT = ("ff", 85, {"vdd": 1.98, "vddh": 3.6, "cload": "1.2p"})


def figures(deck, point, folder, cells=(BLOCK,), seed=None):
    """The deck's figures and its post script's, at point (process, temp, params), for a mismatch sample when
    seed is given."""
    process, temp, params = point
    found = bench.run(deck, list(cells), process, temp, params, folder, seed=seed)
    name = Path(deck).stem
    if name == "powerup":
        found.update(post.powerup(folder, params["vddh"]))
    elif name == "dropout":
        found.update(post.dropout(folder, params["vddh"]))
    return found


def edited(deck, folder, *swaps):
    """A copy of deck in folder with each (old, new) line swapped; every old line must be there."""
    text = bench.read_bench(deck)
    for old, new in swaps:
        assert re.search(rf"^{re.escape(old)}$", text, re.M), f"{deck.name} has no line {old!r}"
        text = re.sub(rf"^{re.escape(old)}$", new, text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    path.write_text(text)
    return path


# numerics at a quarter of the step

QUARTER = ((".param tstep=5u", ".param tstep=1.25u"),
           ("option reltol=1e-4 trtol=1 klu", "option reltol=2.5e-5 trtol=1 klu"))
# figures far below their limit agree within 1% of the limit; counts agree exactly
SCALE = {"e_peak_pct": 10.0, "ivddh_off_na": 1000.0}


@pytest.mark.parametrize("name", ["powerup", "dropout"])
def test_a_quarter_of_the_step_agrees_within_1_percent(name, tmp_path):
    deck = BENCHES / f"{name}.sp"
    fine = edited(deck, tmp_path / "deck", *QUARTER)
    with ThreadPoolExecutor(2) as pool:
        coarse, close = pool.map(lambda pair: figures(pair[0], COLD_SF, tmp_path / pair[1]),
                                 [(deck, "coarse"), (fine, "fine")])
    assert coarse.keys() == close.keys()
    if name == "powerup":
        assert coarse["hfirst_grant_pct"] > 95  # the grant logic has settled when RST releases
    else:
        assert coarse["return_grant_pct"] > 95
    for key, value in coarse.items():
        if key == "overlaps":
            assert value == close[key] == 0
        elif key in SCALE:
            assert value == pytest.approx(close[key], rel=0.01, abs=0.01 * SCALE[key]), key
        elif key.endswith(("_pct", "_v", "_us")):
            assert value == pytest.approx(close[key], rel=0.01), key


# windows

def test_the_power_up_follows_its_ramp_and_hold(tmp_path):
    point = (*COLD_SF[:2], {**COLD_SF[2], "tramp": "20u", "thold": "1.5m"})
    found = figures(BENCHES / "powerup.sp", point, tmp_path)
    assert found["hfirst_second_up_us"] == pytest.approx(20 + 20 + 1500)  # VDDH's ramp and the hold
    assert found["lfirst_second_up_us"] == pytest.approx(20 + 20 + 20)  # VDDL's ramp and 20 us
    assert found["hfirst_end_us"] == pytest.approx(1540 + 3 * (20 + 20))  # then up, down and down
    assert 0 < found["hfirst_release_v"] < COLD_SF[2]["vdd"]
    assert found["overlaps"] == 0


def test_the_dropout_window_lies_inside_the_absence_and_follows_it(tmp_path):
    point = (*COLD_SF[:2], {**COLD_SF[2], "tramp": "20u", "tabsent": "0.5m"})
    found = figures(BENCHES / "dropout.sp", point, tmp_path)
    assert (found["fall_us"], found["zero_us"], found["return_us"], found["back_us"]) == pytest.approx(
        (10, 30, 530, 550))
    assert found["zero_us"] < found["window_us"] < found["return_us"]
    assert found["return_us"] - found["window_us"] == pytest.approx(100)
    assert found["e_peak_pct"] < 10 and found["overlaps"] == 0


# second opinions

def test_the_detectors_static_current_by_hand_from_its_pull_up(tmp_path):
    # Five equal devices in series with one gate act as one device five times as long, so the stack carries a
    # fifth of one device's saturation current at |Vgs| = |Vds| = VDDH (the body effect of the lower devices
    # is left out).
    pullup = json.loads(SIZES.read_text())["detector"]["pullup"]
    process, temp, params = FAST_COLD
    probe = "\n".join([
        "* one pull-up device, saturated", *kit.model_lines(process), f".temp {temp}",
        f"vh vh 0 {params['vddh']}",
        f"xp 0 0 vh vh {kit.PFET_HV} w={pullup['w']} l={pullup['l']}",
        ".control", "set num_threads=1", "op", "let one_na = -i(vh)*1e9", "print one_na", ".endc", ".end"]) + "\n"
    one = ngspice.figures(ngspice.run(probe, tmp_path / "probe"), ["one_na"])["one_na"]
    hand = one / pullup["count"]
    found = figures(BENCHES / "detector.sp", FAST_COLD, tmp_path / "bench")
    assert 0.7 < found["ivddh_static_na"] / hand < 1.4
    assert found["ivddh_static_na"] <= 600


def test_the_blocks_idle_current_by_hand_from_its_channels_and_detector(tmp_path):
    # one channel held high and three low, each as the central cell idles, and the detector's stack
    with ThreadPoolExecutor(3) as pool:
        cell, detector, idle = pool.map(lambda args: figures(*args), [
            (ROOT / "benches/ls18to33/power.sp", FAST_HOT, tmp_path / "cell", (CELL,)),
            (BENCHES / "detector.sp", FAST_HOT, tmp_path / "detector"),
            (BENCHES / "idle.sp", FAST_HOT, tmp_path / "idle")])
    hand = cell["idle_high_na"] + 3 * cell["idle_low_na"] + detector["ivddh_static_na"]
    assert idle["ivddh_na"] == pytest.approx(hand, rel=0.1)
    assert idle["e0_pct"] > 99 and max(idle["e1_pct"], idle["e2_pct"], idle["e3_pct"]) < 1


# slow ramps

@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses): until VDDH reaches about 0.85 V the detector's "
                                       "pull-up barely conducts, so on a 10 ms ramp a latch that powers up high by "
                                       "mismatch lifts its E with VDDH until RST takes hold")
def test_a_10_ms_vddh_ramp_at_85_c_holds_every_electrode_low_under_mismatch(tmp_path):
    # sample 4 of run S1 of the note "Electrode drive edrive4"
    point = ("sf", 85, {"vdd": 1.8, "vddh": 3.3, "cload": "1.2p", "tramp": "10m", "tstep": "20u"})
    found = figures(BENCHES / "powerup.sp", point, tmp_path, seed=4)
    assert found["e_peak_hfirst_pct"] <= 10
