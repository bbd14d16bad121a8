"""The benches' own measurements, on stand-ins for the cell whose OUT is a piecewise-linear source with
known edges: the worst over a bench's edges or periods is picked in either order, and the settling band of
`functional` (10% of VDDH) is judged just inside and just past its limit. A stand-in is an ideal source, which
is fine in a test and never in a signed-off cell.

The delay bench's IN crosses 50% of VDDL about 0.1 ns after its pulse's 50% points (2, 12, 22, 32 ns), the
delay of the sky130_fd_sc_hd__buf_2 that drives it; a stand-in's edges are placed from the pulse's points, so
a delay reads a little below the stand-in's offset.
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


def delay_figures(tmp_path, rises, falls, extra=None):
    """rises, falls: [(offset ns, ramp ns)] for the bench's two rising (2, 22 ns) and two falling (12, 32 ns) edges."""
    if extra is None:
        points = edges([(2 + rises[0][0], rises[0][1], 0, VDDH), (12 + falls[0][0], falls[0][1], VDDH, 0),
                        (22 + rises[1][0], rises[1][1], 0, VDDH), (32 + falls[1][0], falls[1][1], VDDH, 0)])
    else:
        points = extra
    return bench.run(DELAY, [standin(tmp_path, points)], "tt", 27, POINT, tmp_path / "run",
                     wanted=["tplh_ns", "tphl_ns", "skew_ns", "trise_ns", "tfall_ns", "functional"],
                     may_fail=["tout", "t10", "t90"])


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_delay_bench_takes_the_worst_edge_in_either_order(order, tmp_path):
    rises, falls = [(1.0, 0.5), (1.5, 1.0)], [(2.0, 0.25), (1.2, 0.75)]
    if order == "worst first":
        rises, falls = rises[::-1], falls[::-1]
    got = delay_figures(tmp_path, rises, falls)
    # tplh from the 1.5 ns edge, tphl from the 2.0 ns edge, less the driver's delay (0 to 0.25 ns)
    assert 1.25 <= got["tplh_ns"] <= 1.5 and 1.75 <= got["tphl_ns"] <= 2.0
    assert got["skew_ns"] == pytest.approx(abs(got["tplh_ns"] - got["tphl_ns"]), abs=1e-6)
    assert got["trise_ns"] == pytest.approx(0.8 * 1.0, abs=0.01)   # 10-90% of the 1.0 ns ramp
    assert got["tfall_ns"] == pytest.approx(0.8 * 0.75, abs=0.01)
    assert got["functional"] == 1


def test_delay_bench_worst_edge_is_the_same_figure_either_way(tmp_path):
    one = delay_figures(tmp_path / "a", [(1.0, 0.5), (1.5, 1.0)], [(2.0, 0.25), (1.2, 0.75)])
    two = delay_figures(tmp_path / "b", [(1.5, 1.0), (1.0, 0.5)], [(1.2, 0.75), (2.0, 0.25)])
    assert one == pytest.approx(two, abs=2e-3)


@pytest.mark.parametrize("droop, functional", [(0.92, 1), (0.88, 0)])
def test_functional_band_just_inside_and_just_past(droop, functional, tmp_path):
    # OUT rises at 3 ns, then droops to droop x VDDH by 8 ns, before IN falls at 12 ns: within 10% of VDDH at
    # 0.92, outside it at 0.88; the falls and the second rise are clean
    points = [(0.0, 0.0), (2.75, 0.0), (3.25, VDDH), (5.0, VDDH), (8.0, droop * VDDH),
              (12.75, droop * VDDH), (13.25, 0.0), (22.75, 0.0), (23.25, VDDH), (32.75, VDDH), (33.25, 0.0)]
    got = delay_figures(tmp_path, None, None, extra=points)
    assert got["functional"] == functional


def test_delay_bench_stuck_output_is_a_miss(tmp_path):
    got = delay_figures(tmp_path, None, None, extra=[(0.0, 0.0), (40.0, 0.0)])
    assert got == {"tplh_ns": 10, "tphl_ns": 10, "skew_ns": 10, "trise_ns": 10, "tfall_ns": 10, "functional": 0}


def fast_figures(tmp_path, peaks, lows):
    """OUT follows the 50 MHz bench: in period k it rises at 3 + 20k ns to peaks[k] x VDDH and falls at 13 + 20k ns
    to lows[k] x VDDH, where it stays until the next rise. A measured period (a window from one IN rise to the
    next) holds the end of the previous low, so its trough is the lower of two neighbouring lows."""
    points, low = [(0.0, 0.0)], 0.0
    for k in range(6):
        rise, fall = 3 + 20 * k, 13 + 20 * k
        points += [(rise - 0.25, low * VDDH), (rise + 0.25, peaks[k] * VDDH),
                   (fall - 0.25, peaks[k] * VDDH), (fall + 0.25, lows[k] * VDDH)]
        low = lows[k]
    return bench.run(FAST, [standin(tmp_path, points)], "tt", 27, POINT, tmp_path / "run",
                     wanted=["rise_reach_pct", "fall_reach_pct"])


@pytest.mark.parametrize("order", ["worst early", "worst late"])
def test_fast_bench_takes_the_lowest_peak_and_highest_trough_in_either_order(order, tmp_path):
    # the last four periods are measured; the first two settle, and their worse levels do not count
    peaks = [0.5, 0.5, 1.0, 0.85, 0.95, 1.0]
    lows = [0.3, 0.05, 0.05, 0.12, 0.12, 0.0]  # measured troughs 0.05, 0.05, 0.12, 0.0
    if order == "worst late":
        peaks[2:], lows[1:] = peaks[2:][::-1], lows[1:][::-1]  # troughs 0.0, 0.12, 0.05, 0.05
    got = fast_figures(tmp_path, peaks, lows)
    assert got["rise_reach_pct"] == pytest.approx(85, abs=0.1)
    assert got["fall_reach_pct"] == pytest.approx(88, abs=0.1)
