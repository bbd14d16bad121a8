"""The central cell's benches, run on its schematic by the project's own run builder (ingressdrive.bench),
and that builder's reading of printed figures.

Second opinion on the power bench (ingressdrive: architecture, section 6): at tt, 27 C, VDDL 1.8 V,
VDDH 3.3 V the average VDDH current toggling at 2 MHz lies between 1.0 and 1.6 times cload x VDDH x f,
which a factor of 2 or an average over half a period would leave. Design review of the plan, round 1,
finding 6: the point's .param lines come after the bench's defaults, so the figure follows VDDH.
"""

from pathlib import Path

import pytest

from ingressdrive import bench, circuit, netlist

ROOT = Path(__file__).resolve().parents[1]
POWER = ROOT / "benches/ls18to33/power.sp"
DELAY = ROOT / "benches/ls18to33/delay.sp"
SCHEMATIC = ROOT / "views/ls18to33_c1p2/ls18to33_c1p2.spice"
POWER_FIGURES = ["iavg_ua", "idle_high_na", "idle_low_na"]

CLOAD_F = 1.2e-12
F_HZ = 2e6


def power_at(folder, vddh, vdd=1.8):
    return bench.run(POWER, [SCHEMATIC], "tt", 27, {"vdd": vdd, "vddh": vddh, "cload": "1.2p"}, folder,
                     wanted=POWER_FIGURES)


def test_power_average_against_cload_vddh_f(tmp_path):
    figures = power_at(tmp_path, 3.3)
    cvf_ua = CLOAD_F * 3.3 * F_HZ * 1e6  # 1.2 pF x 3.3 V x 2 MHz = 7.92 uA
    assert cvf_ua == pytest.approx(7.92)
    ratio = figures["iavg_ua"] / cvf_ua
    assert 1.0 <= ratio <= 1.6, f"iavg_ua {figures['iavg_ua']} uA is {ratio:.3f} x cload x VDDH x f"


def test_power_average_follows_vddh(tmp_path):
    low = power_at(tmp_path / "vddh_3.0", 3.0)["iavg_ua"]
    high = power_at(tmp_path / "vddh_3.6", 3.6)["iavg_ua"]
    # cload x VDDH x f alone grows by 3.6 / 3.0 = 1.2 times
    assert high > 1.1 * low, f"iavg_ua {low} uA at VDDH 3.0 V, {high} uA at 3.6 V"


def test_missed_edge_is_a_figure_not_an_error(tmp_path):
    # at the contention point (fs, -40 C, VDDL 1.62 V, VDDH 3.6 V) a latch pull-down of 2 x 0.7 um cannot flip
    # the latch: the delay bench prints the half period as a lower bound and functional = 0, and its failed
    # measures are allowed
    sizes = circuit.read_sizes(ROOT / "tests/cases/sizes/ls18to33_hand.json")  # MP1 1.0 um
    sizes["latch"]["n"].update(w=0.7, nf=2)
    weak = netlist.write(circuit.ls18to33(sizes), tmp_path / "weak.spice")
    point = {"vdd": 1.62, "vddh": 3.6, "cload": "1.2p"}
    figures = bench.run(DELAY, [weak], "fs", -40, point, tmp_path / "run",
                        wanted=["tplh_ns", "tphl_ns", "skew_ns", "functional"], may_fail=["tout", "t10", "t90"])
    assert figures == {"tplh_ns": 10, "tphl_ns": 10, "skew_ns": 10, "functional": 0}
    with pytest.raises(bench.BenchError, match="measure"):
        bench.run(DELAY, [weak], "fs", -40, point, tmp_path / "strict",
                  wanted=["tplh_ns"])


def test_figures_read():
    text = "iavg_ua = 9.1211900000e+00\nivdd_avg =  -9.12e-06 from=  5.5e-07 to=  1.55e-06\nidle_low_na = 6.3e-02\n"
    assert bench.parse_figures(text, ["iavg_ua", "idle_low_na"]) == {"iavg_ua": 9.12119, "idle_low_na": 0.063}


@pytest.mark.parametrize("text, says", [
    ("iavg_ua = 9.1x\n", "not a number"),
    ("iavg_ua = nan\n", "not a finite number"),
    ("idle_low_na = 1\n", "iavg_ua"),
    ("", "iavg_ua"),
    ("iavg_ua = 9\niavg_ua = 10\n", "more than once"),
])
def test_figures_missing_or_garbled_fail(text, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.parse_figures(text, ["iavg_ua"])


def test_failed_run_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("broken bench\nXDUT a b c d e no_such_cell\n.control\ntran 1n 10n\nprint x_ns\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run(broken, [SCHEMATIC], "tt", 27, {"vdd": 1.8}, tmp_path / "run", wanted=["x_ns"])


FAST = ROOT / "benches/ls18to33/fast.sp"


def test_fast_bench_full_swing_and_a_slow_output(tmp_path):
    # the hand sizes (a case of the project, output stage N 16 um, P 32 um): at 1.2 pF OUT reaches both rails
    # within each 10 ns half period (rise and fall about 1 ns); at 30 pF it cannot: the figures drop below 90%
    schematic = netlist.write(circuit.ls18to33(circuit.read_sizes(ROOT / "tests/cases/sizes/ls18to33_hand.json")),
                              tmp_path / "hand.spice")
    point = {"vdd": 1.8, "vddh": 3.3, "cload": "1.2p"}
    full = bench.run(FAST, [schematic], "tt", 27, point, tmp_path / "full", wanted=["rise_reach_pct", "fall_reach_pct"])
    assert full["rise_reach_pct"] > 99 and full["fall_reach_pct"] > 99
    slow = bench.run(FAST, [schematic], "tt", 27, point | {"cload": "30p"}, tmp_path / "slow",
                     wanted=["rise_reach_pct", "fall_reach_pct"])
    assert slow["rise_reach_pct"] < 90 and slow["fall_reach_pct"] < 90


def quartered(deck, folder, old, new):
    """A copy of deck with its one maximum-step line old replaced by new (a quarter of the step)."""
    text = deck.read_text()
    assert text.count(old) == 1, f"{deck.name} no longer holds {old!r}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{deck.stem}_quarter.sp"
    path.write_text(text.replace(old, new))
    return path


# ss, 85 C, 1.62 V / 3.0 V: the worst delays and rise time of the sign-off run
SLOW_POINT = ("ss", 85, {"vdd": 1.62, "vddh": 3.0, "cload": "1.2p"})
DELAY_FIGURES = ["tplh_ns", "tphl_ns", "skew_ns", "trise_ns", "tfall_ns", "functional"]


def test_delay_bench_at_a_quarter_of_its_step(tmp_path):
    process, temp, point = SLOW_POINT
    coarse = bench.run(DELAY, [SCHEMATIC], process, temp, point, tmp_path / "100ps", wanted=DELAY_FIGURES)
    deck = quartered(DELAY, tmp_path, "tran 50p 22n 0 100p", "tran 50p 22n 0 25p")
    fine = bench.run(deck, [SCHEMATIC], process, temp, point, tmp_path / "25ps", wanted=DELAY_FIGURES)
    for name in ("tplh_ns", "tphl_ns"):
        assert abs(coarse[name] - fine[name]) <= 1.5e-3, name
    for name in ("tplh_ns", "tphl_ns", "trise_ns", "tfall_ns"):
        assert coarse[name] == pytest.approx(fine[name], rel=0.01), name
    assert coarse["functional"] == fine["functional"] == 1


def test_power_bench_at_a_quarter_of_its_step(tmp_path):
    process, temp, point = SLOW_POINT
    coarse = bench.run(POWER, [SCHEMATIC], process, temp, point, tmp_path / "20ns", wanted=POWER_FIGURES)
    deck = quartered(POWER, tmp_path, "tran 100p 550n 0 20n", "tran 100p 550n 0 5n")
    fine = bench.run(deck, [SCHEMATIC], process, temp, point, tmp_path / "5ns", wanted=POWER_FIGURES)
    assert coarse["iavg_ua"] == pytest.approx(fine["iavg_ua"], rel=0.01)


def test_fast_bench_at_a_quarter_of_its_step(tmp_path):
    # 30 pF, so that OUT does not reach its rails and the figures depend on the waveform
    process, temp, point = SLOW_POINT
    point = point | {"cload": "30p"}
    wanted = ["rise_reach_pct", "fall_reach_pct"]
    coarse = bench.run(FAST, [SCHEMATIC], process, temp, point, tmp_path / "200ps", wanted=wanted)
    deck = quartered(FAST, tmp_path, "tran 50p 62n 0 200p", "tran 50p 62n 0 50p")
    fine = bench.run(deck, [SCHEMATIC], process, temp, point, tmp_path / "50ps", wanted=wanted)
    assert coarse["rise_reach_pct"] < 90
    for name in wanted:
        assert coarse[name] == pytest.approx(fine[name], rel=0.01), name
