"""The benches' own measurements, on stand-ins for the cell whose OUT is a piecewise-linear source with
known edges: a figure taken from each edge, skew with either edge the later, the lowest peak and highest
trough of the fast bench's periods in either order, and the settling band of `functional` (10% of VDDH) just
inside and just past its limit. A stand-in is an ideal source, fine in a test and never in a signed-off cell.

The delay bench's IN crosses 50% of VDDL about 0.1 ns after its pulse's 50% points (2 and 12 ns), the delay
of the sky130_fd_sc_hd__buf_2 that drives it, so a delay reads a little below the stand-in's offset.
"""

from pathlib import Path

import pytest

from ingressdrive import bench

ROOT = Path(__file__).resolve().parents[1]
DELAY, FAST = ROOT / "benches/ls18to33/delay.sp", ROOT / "benches/ls18to33/fast.sp"
POINT = {"vdd": 1.8, "vddh": 3.3, "cload": "1.2p"}
VDDH = 3.3


def standin(tmp_path, points):
    """A cell named as the real one whose OUT follows points [(ns, volts)]."""
    pwl = " ".join(f"{t:.4f}n {v:.4f}" for t, v in points)
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "standin.spice"
    path.write_text(f".subckt ls18to33_c1p2 IN OUT VDDL VDDH VSS\nVOUT OUT VSS pwl({pwl})\nRIN IN VSS 1e9\n.ends\n")
    return path


def edges(levels_and_times):
    """Linear ramps: [(t50 ns, ramp ns, from V, to V)] -> pwl points; holds the level in between."""
    points = [(0.0, 0.0)]
    for t50, ramp, start, end in levels_and_times:
        points += [(t50 - ramp / 2, start), (t50 + ramp / 2, end)]
    return points


def delay_figures(tmp_path, rise=None, fall=None, points=None):
    """rise, fall: (offset ns, ramp ns) of OUT after the bench's rising (2 ns) and falling (12 ns) IN edge."""
    if points is None:
        points = edges([(2 + rise[0], rise[1], 0, VDDH), (12 + fall[0], fall[1], VDDH, 0)])
    return bench.run(DELAY, [standin(tmp_path, points)], "tt", 27, POINT, tmp_path / "run",
                     wanted=["tplh_ns", "tphl_ns", "skew_ns", "trise_ns", "tfall_ns", "functional"],
                     may_fail=["tout", "t10", "t90"])


@pytest.mark.parametrize("rise, fall", [((1.5, 1.0), (2.0, 0.75)), ((2.0, 0.75), (1.5, 1.0))],
                         ids=["fall later", "rise later"])
def test_delay_bench_reads_each_edge_and_skew_either_way(rise, fall, tmp_path):
    got = delay_figures(tmp_path, rise, fall)
    # the offsets less the driver's delay (0 to 0.25 ns)
    assert rise[0] - 0.25 <= got["tplh_ns"] <= rise[0] and fall[0] - 0.25 <= got["tphl_ns"] <= fall[0]
    assert got["skew_ns"] == pytest.approx(abs(got["tplh_ns"] - got["tphl_ns"]), abs=1e-6)
    assert got["skew_ns"] == pytest.approx(0.5, abs=0.05)  # the driver is a little faster on one edge
    assert got["trise_ns"] == pytest.approx(0.8 * rise[1], abs=0.01)  # 10-90% of the ramp
    assert got["tfall_ns"] == pytest.approx(0.8 * fall[1], abs=0.01)
    assert got["functional"] == 1


@pytest.mark.parametrize("droop, functional", [(0.92, 1), (0.88, 0)])
def test_functional_band_just_inside_and_just_past(droop, functional, tmp_path):
    # OUT rises at 3 ns, then droops to droop x VDDH by 8 ns, before IN falls at 12 ns: within 10% of VDDH at
    # 0.92, outside it at 0.88; the fall is clean
    points = [(0.0, 0.0), (2.75, 0.0), (3.25, VDDH), (5.0, VDDH), (8.0, droop * VDDH),
              (12.75, droop * VDDH), (13.25, 0.0), (22.0, 0.0)]
    assert delay_figures(tmp_path, points=points)["functional"] == functional


@pytest.mark.parametrize("level, functional", [(0.08, 1), (0.12, 0)])
def test_functional_band_after_the_last_edge(level, functional, tmp_path):
    # after the falling edge OUT creeps up to level x VDDH by the end of the run
    points = [(0.0, 0.0), (2.75, 0.0), (3.25, VDDH), (12.75, VDDH), (13.25, 0.0), (16.0, 0.0), (21.5, level * VDDH)]
    assert delay_figures(tmp_path, points=points)["functional"] == functional


def test_delay_bench_stuck_output_is_a_miss(tmp_path):
    got = delay_figures(tmp_path, points=[(0.0, 0.0), (40.0, 0.0)])
    assert got == {"tplh_ns": 10, "tphl_ns": 10, "skew_ns": 10, "trise_ns": 10, "tfall_ns": 10, "functional": 0}


def fast_figures(tmp_path, peaks, lows):
    """OUT follows the 50 MHz bench: in period k it rises at 3 + 20k ns to peaks[k] x VDDH and falls at 13 + 20k ns
    to lows[k] x VDDH, where it stays until the next rise. A measured period (a window from one IN rise to the
    next) holds the end of the previous low, so its trough is the lower of two neighbouring lows."""
    points, low = [(0.0, 0.0)], 0.0
    for k in range(3):
        rise, fall = 3 + 20 * k, 13 + 20 * k
        points += [(rise - 0.25, low * VDDH), (rise + 0.25, peaks[k] * VDDH),
                   (fall - 0.25, peaks[k] * VDDH), (fall + 0.25, lows[k] * VDDH)]
        low = lows[k]
    return bench.run(FAST, [standin(tmp_path, points)], "tt", 27, POINT, tmp_path / "run",
                     wanted=["rise_reach_pct", "fall_reach_pct"])


@pytest.mark.parametrize("order", ["worst early", "worst late"])
def test_fast_bench_takes_the_lowest_peak_and_highest_trough_in_either_order(order, tmp_path):
    # the second and third periods are measured; the first settles, and its worse levels do not count
    peaks = [0.5, 0.85, 0.95]
    lows = [0.3, 0.12, 0.0]  # measured troughs: the windows hold lows 0 and 1, then 1 and 2
    if order == "worst late":
        peaks, lows = [0.5, 0.95, 0.85], [0.0, 0.15, 0.12]
    got = fast_figures(tmp_path, peaks, lows)
    assert got["rise_reach_pct"] == pytest.approx(85, abs=0.1)
    assert got["fall_reach_pct"] == pytest.approx(88, abs=0.1)
