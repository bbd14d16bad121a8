"""The floorplan's arithmetic: folding, ring skylines, the channel's order, and plans that the drawing keeps."""

import copy
import dataclasses
import math
from pathlib import Path

import pytest

from ingressdrive import circuit
from ingressdrive.layout import cells, floorplan as F, tech

ROOT = Path(__file__).resolve().parents[1]
HAND = circuit.read_sizes(ROOT / "tests/cases/sizes/ls18to33_hand.json")
SIZED = circuit.read_sizes(ROOT / "designs/ls18to33_c1p2/sizes.json")


def _device(total_um, fingers=1, name="M1"):
    return circuit.Device(name, "sky130_fd_pr__nfet_g5v0d10v5", "D", "G", "VSS", "VSS", total_um / fingers, 0.5,
                          fingers, "chain_n")


def _at_load(sizes, cload_pf):
    """The sized cell's chain scaled to another load: stage k of n by (cload / 1.2)^(k/n), in fingers of at
    most 4 um (a trial for the drawing, not a sizing)."""
    scaled = copy.deepcopy({key: value for key, value in sizes.items() if key != "sizing"})
    scaled["cload_pf"] = cload_pf
    stages = scaled["chain"]["stages"]
    for index, stage in enumerate(stages):
        factor = (cload_pf / 1.2) ** ((index + 1) / len(stages))
        for polarity in "np":
            total = stage[polarity]["w"] * stage[polarity]["nf"] * factor
            fingers = max(1, math.ceil(total / 4))
            stage[polarity].update(w=max(0.42, round(total / fingers, 2)), nf=fingers)
    return scaled


# folding

def test_a_device_within_the_height_keeps_one_finger_and_one_just_past_it_takes_two():
    assert F.fold(_device(2.0, 2), 2000) == dataclasses.replace(_device(2.0, 2), w=2.0, nf=1)
    folded = F.fold(_device(2.005), 2000)
    assert folded.nf == 2 and folded.w == 1.0  # 1.0025 um, the nearest 5 nm step


@pytest.mark.parametrize("total, height", [(15.0, 2143), (24.0, 3429), (8.0, 2667), (6.4, 2000), (1.34, 3000)])
def test_folding_keeps_the_total_width_within_the_grid(total, height):
    folded = F.fold(_device(total, 4), height)
    assert folded.nf == math.ceil(total * 1000 / height - 1e-9)
    assert folded.w * 1000 <= height + 2.5
    assert abs(folded.w * folded.nf - total) <= folded.nf * 0.0025 + 1e-9
    assert round(folded.w * 1000) % 5 == 0


def test_folding_never_goes_below_the_kits_least_width():
    folded = F.fold(_device(0.8), 420)  # two fingers would be 0.4 um
    assert (folded.nf, folded.w) == (1, 0.8)


# skylines

def test_the_skyline_takes_the_greater_height_in_either_order():
    spans = [(0, 1000, 500), (800, 2000, 900)]
    for order in (spans, spans[::-1]):
        assert F._skyline(order) == [(0, 800, 500), (800, 2000, 900)]


def test_a_dip_just_narrower_than_the_valley_is_filled_and_one_as_wide_is_kept():
    narrow = [(0, 1000, 900), (1000, 1000 + F.VALLEY - 5, 300), (1000 + F.VALLEY - 5, 5000, 700)]
    assert F._skyline(narrow) == [(0, 1000, 900), (1000, 5000, 700)]
    wide = [(0, 1000, 900), (1000, 1000 + F.VALLEY, 300), (1000 + F.VALLEY, 5000, 700)]
    assert F._skyline(wide) == wide


def test_a_gap_between_spans_takes_the_least_height():
    assert F._skyline([(0, 1000, 800), (4000, 5000, 600)]) == [(0, 1000, 800), (1000, 5000, 600)]


# spacing between rings

def _ring(polarity, thick, body):
    return F.Ring("r", polarity, thick, body, "bottom", [])


@pytest.mark.parametrize("first, second, space", [
    (("p", False, "VDDL"), ("p", True, "VDDH"), 2510),  # thin n-well to HV n-well: 0.18 + 2.0 (nwell.8) + 0.33
    (("n", True, "VSS"), ("p", True, "VDDH"), 760),  # MV P-tap to MV N-tap in its n-well (diff/tap.20)
    (("p", False, "VDDL"), ("n", True, "VSS"), 1065),  # thin n-well to the HV ring's marker (hvi.5)
    (("p", False, "VDDL"), ("n", False, "VSS"), 310),  # diff/tap.11 with the thin n-well's enclosure
    (("n", True, "VSS"), ("n", False, "VSS"), 370),  # thin to MV tap (diff/tap.22 + 23)
    (("n", True, "VSS"), ("n", True, "VSS"), 270),  # one implant: bridged
    (("p", False, "VDDL"), ("p", False, "VDDA"), 1630),  # thin n-wells of two nets (nwell.2a)
])
def test_the_space_between_two_rings_is_their_strictest_rule_in_either_order(first, second, space):
    assert F._gap(_ring(*first), _ring(*second)) == space
    assert F._gap(_ring(*second), _ring(*first)) == space


# the channel's order

def test_a_net_leaving_from_below_takes_the_lower_track_in_one_met2_column():
    exits = [("A", 0, "bottom"), ("A", 5000, "top"), ("B", 100, "top"), ("B", 3000, "bottom")]
    for order in (exits, exits[::-1]):
        track, _span = F.route(order, set())
        assert track["A"] < track["B"]


def test_crossed_columns_are_a_floorplan_error():
    exits = [("A", 0, "bottom"), ("B", 100, "top"), ("B", 5000, "bottom"), ("A", 5100, "top")]
    with pytest.raises(F.FloorplanError, match="cycle"):
        F.route(exits, set())


# plans

def test_a_second_thick_nmos_body_net_is_refused():
    cell = circuit.ls18to33(SIZED)
    odd = dataclasses.replace(cell.devices[2], name="MX", b="VDDL", s="VDDL")  # a thick NMOS off VSS
    with pytest.raises(F.FloorplanError, match="one thick-oxide ring"):
        F.plan(dataclasses.replace(cell, devices=cell.devices + [odd]))


CELLS = {"hand sizes": HAND, "sized": SIZED, "0.5 pF trial": _at_load(SIZED, 0.5), "5 pF trial": _at_load(SIZED, 5.0)}


@pytest.mark.parametrize("case", CELLS)
def test_the_drawn_cell_is_the_planned_one(case):
    cell = circuit.ls18to33(CELLS[case])
    plan = F.plan(cell)
    _layout, top, facts = cells.build(cell)
    assert top.bbox().width() == plan.box.width() and top.bbox().height() == plan.box.height()
    assert facts["area_um2"] == pytest.approx(plan.area_um2)
    placed = [device.name for ring in plan.rings for device in ring.devices]
    assert sorted(placed) == sorted(device.name for device in cell.devices)
    for ring in plan.rings:
        assert {(device.polarity, device.thick, device.b) for device in ring.devices} == {
            (ring.polarity, ring.thick, ring.body)}
        assert ring.row == ("top" if ring.polarity == "p" and ring.thick else "bottom")


def test_the_search_finds_the_least_area_of_every_row_height_from_1_to_6_um():
    cell = circuit.ls18to33(SIZED)
    unfolded = F.rings(cell)
    thick_bottom = [device for ring in unfolded if ring.row == "bottom" and ring.thick for device in ring.devices]
    top = [device for ring in unfolded if ring.row == "top" for device in ring.devices]
    thin = [device for ring in unfolded if not ring.thick for device in ring.devices]
    least = math.inf
    window = range(1000, 6001)
    for bottom_height in [h for h in F.heights(thick_bottom) if h in window]:
        for top_height in [h for h in F.heights(top) if h in window]:
            for thin_height in [h for h in F.heights(thin) if h < bottom_height] + [bottom_height]:
                rows = [dataclasses.replace(ring, devices=[F.fold(device, top_height if ring.row == "top" else
                                                                  bottom_height if ring.thick else thin_height)
                                                           for device in ring.devices]) for ring in unfolded]
                try:
                    found = F._arrange(cell, rows, (bottom_height, top_height, thin_height))
                except F.FloorplanError:
                    continue
                least = min(least, found.box.width() * found.box.height())
    assert F.plan(cell).box.width() * F.plan(cell).box.height() == least
