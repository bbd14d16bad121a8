"""ingressdrive.estimate: the hand CV/I estimate of ls18to33_c1p2 (the note "Sizing of ls18to33_c1p2",
sections 2 to 4) against one ngspice run of the delay and power benches on the schematic, at tt, 27 C,
VDDL 1.8 V, VDDH 3.3 V, 1.2 pF; its contention bound against the note's 1.9 um; and the packaged kit
figures against one re-run of their generator's DC deck.

The window 0.75 to 1.6 for simulated / estimated catches a factor of 2 or an edge swapped with the
other: the note found the constant-current estimate 20 to 40 % fast, never slow.
"""

import dataclasses
import json
import math
from pathlib import Path

import pytest

from ingressdrive import bench, circuit, estimate, kitfigures, netlist

ROOT = Path(__file__).resolve().parents[1]
DELAY = ROOT / "benches/ls18to33/delay.sp"
POWER = ROOT / "benches/ls18to33/power.sp"
# the hand sizes of the cell before the sizing step (a case of the project): the note's estimate is of these
SIZES = circuit.read_sizes(ROOT / "tests/cases/sizes/ls18to33_hand.json")
CELL = circuit.ls18to33(SIZES)
FIGURES = estimate.load_figures()
CLOAD_PF = 1.2
ORDER_PS = 30  # below this simulated |tplh - tphl| the estimate's order is not asserted


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One run of each bench at the typical point (about 0.8 s each)."""
    folder = tmp_path_factory.mktemp("estimate")
    schematic = netlist.write(CELL, folder / "cell.spice")
    point = {"vdd": 1.8, "vddh": 3.3, "cload": "1.2p"}
    figures = bench.run(DELAY, [schematic], "tt", 27, point, folder / "delay",
                        wanted=["tplh_ns", "tphl_ns", "trise_ns", "tfall_ns", "functional"])
    figures |= bench.run(POWER, [schematic], "tt", 27, point, folder / "power", wanted=["iavg_ua"])
    return figures


def test_typical_point_is_the_simulated_one():
    typical = FIGURES["points"]["typical"]
    assert (typical["process"], typical["temp"], typical["vdd"], typical["vddh"]) == ("tt", 27, 1.8, 3.3)


def test_estimate_against_simulation(simulated):
    assert simulated["functional"] == 1
    estimated = estimate.delays(CELL, FIGURES, "typical", CLOAD_PF)
    estimated["iavg_ua"] = estimate.iavg_ua(CELL, FIGURES, "typical", CLOAD_PF)
    for name in ("tplh_ns", "tphl_ns", "trise_ns", "tfall_ns", "iavg_ua"):
        ratio = simulated[name] / estimated[name]
        print(f"{name}: simulated {simulated[name]:.4g}, estimated {estimated[name]:.4g}, ratio {ratio:.3f}")
        assert 0.75 <= ratio <= 1.6, f"{name}: simulated {simulated[name]}, estimated {estimated[name]}"


def test_estimate_orders_the_edges_as_simulation(simulated):
    difference_ps = (simulated["tphl_ns"] - simulated["tplh_ns"]) * 1e3
    if abs(difference_ps) <= ORDER_PS:
        pytest.skip(f"simulated tphl - tplh is {difference_ps:.0f} ps, within {ORDER_PS} ps: finer than the "
                    f"estimate resolves (its stage delays are 20 to 40 % fast), so the order is not asserted")
    estimated = estimate.delays(CELL, FIGURES, "typical", CLOAD_PF)
    assert (estimated["tphl_ns"] > estimated["tplh_ns"]) == (difference_ps > 0), (estimated, simulated)


def _with_pull_downs(mn1_um, mn2_um):
    """The cell with MN1 and MN2 of the given total widths (two fingers each)."""
    devices = [dataclasses.replace(device, w=round({"MN1": mn1_um, "MN2": mn2_um}[device.name] / 2, 6), nf=2)
               if device.name in ("MN1", "MN2") else device for device in CELL.devices]
    return dataclasses.replace(CELL, devices=devices)


def test_flip_bound_near_the_note():
    assert CELL.device("MP1").total_w == 1.0
    bound = estimate.flip_bound_um(CELL, FIGURES)
    assert 1.5 <= bound <= 2.5, bound  # the note, section 2: 1.9 um, simulated cliff 1.85 to 1.9 um
    assert estimate.flip_margin(CELL, FIGURES) == pytest.approx(4.0 / bound, abs=0.002)


@pytest.mark.parametrize("under_first", [True, False])
def test_flip_margin_across_the_bound_is_the_lesser_side(under_first):
    bound = estimate.flip_bound_um(CELL, FIGURES)
    under, over = round(bound - 0.05, 2), round(bound + 0.05, 2)
    assert estimate.flip_margin(_with_pull_downs(under, under), FIGURES) < 1
    assert estimate.flip_margin(_with_pull_downs(over, over), FIGURES) > 1
    # one side under, the other over: the lesser side is picked, whichever it is
    mixed = _with_pull_downs(under, over) if under_first else _with_pull_downs(over, under)
    assert estimate.flip_margin(mixed, FIGURES) == estimate.flip_margin(_with_pull_downs(under, under), FIGURES)


def test_node_caps_of_the_committed_sizes():
    caps = estimate.node_caps(CELL, FIGURES, "typical", CLOAD_PF)
    assert caps["OUT"] > CLOAD_PF * 1e3
    assert caps["S2"] > caps["S1"] > 0
    assert not set(caps) & {"IN", "VDDL", "VDDH", "VSS"}


def test_missing_or_garbled_figures_raise(tmp_path):
    with pytest.raises(estimate.EstimateError, match="can't be read"):
        estimate.load_figures(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"points": {"typical": ')
    with pytest.raises(estimate.EstimateError, match="not JSON"):
        estimate.load_figures(garbled)
    lacking = json.loads(json.dumps(FIGURES))
    del lacking["points"]["typical"]["gate_ff_per_um"]
    garbled.write_text(json.dumps(lacking))
    with pytest.raises(estimate.EstimateError, match="gate_ff_per_um"):
        estimate.load_figures(garbled)


@pytest.mark.parametrize("cload_pf", [0, -1.2, math.nan, math.inf])
def test_nonsensical_load_raises(cload_pf):
    with pytest.raises(estimate.EstimateError, match="cload_pf"):
        estimate.delays(CELL, FIGURES, "typical", cload_pf)
    with pytest.raises(estimate.EstimateError, match="cload_pf"):
        estimate.iavg_ua(CELL, FIGURES, "typical", cload_pf)


def test_unknown_point_raises():
    with pytest.raises(estimate.EstimateError, match="no point 'tt'"):
        estimate.delays(CELL, FIGURES, "tt", CLOAD_PF)


def test_packaged_figures_match_their_generator():
    # one DC run of the generator's deck at the typical point (well under a second)
    typical = FIGURES["points"]["typical"]
    point = {key: typical[key] for key in ("process", "temp", "vdd", "vddh")}
    for name, value in kitfigures.dc_figures(point).items():
        assert value == pytest.approx(typical[name], rel=0.01), name
