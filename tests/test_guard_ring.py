"""The guard-ring check on rings drawn by the project's primitives, clean and broken one way at a time."""

from pathlib import Path

import klayout.db as db
import pytest

from ingressdrive import circuit
from ingressdrive.checks import guard_ring
from ingressdrive.layout import cells, primitives as P, tech

ROOT = Path(__file__).resolve().parents[1]
HV_N, HV_P = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"


def _device(name, model, d, g, s, w, l, nf):
    return circuit.Device(name, model, d, g, s, s, w, l, nf, "test")


def _nmos(layout, name):
    return P.device_group(layout, name, [_device("MN1", HV_N, "X", "IN", "VSS", 2.0, 0.5, 2),
                                         _device("MN2", HV_N, "Y", "INB", "VSS", 2.0, 0.5, 2)], True)


def _pmos(layout, name):
    return P.cross_coupled_pair(layout, name, _device("MP1", HV_P, "X", "Y", "VDDH", 1.0, 0.5, 1),
                                _device("MP2", HV_P, "Y", "X", "VDDH", 1.0, 0.5, 1))


def _new():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell("top")


def _region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def _placed(top, group, x=0):
    top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(x, 0)))
    return db.Trans(x, 0)


def _rail(layout, top, nets):
    """A met1 rail along the bottom of every ring in top, with a label for each of nets."""
    tap = _region(layout, top, tech.TAP).bbox()
    rail = db.Box(tap.left, tap.bottom - 500, tap.right, tap.bottom + P.RING)
    P.draw(top, tech.MET1, rail)
    for index, net in enumerate(nets):
        P.draw(top, tech.MET1_LABEL, db.Text(net, db.Trans(rail.left + 200 + 400 * index, tap.bottom - 250)))
    return tap


def _cut(layout, cell, spec, box):
    """Remove box from layer spec of cell (flat)."""
    shapes = cell.shapes(layout.layer(*spec))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


def _places(layout, cell, trans=db.Trans()):
    """The lower-left corners, as the check prints them, of the device islands of cell placed by trans."""
    islands = _region(layout, cell, tech.DIFF).overlapping(_region(layout, cell, tech.POLY)).transformed(trans)
    return {f"({island.bbox().left * tech.DBU:.3f}, {island.bbox().bottom * tech.DBU:.3f})" for island in islands.each()}


def _checked(layout, tmp_path, **options):
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return guard_ring.check(path, **options)


@pytest.mark.parametrize("build, supply", [(_nmos, "VSS"), (_pmos, "VDDH")])
def test_a_clean_group_passes(build, supply, tmp_path):
    layout, top = _new()
    _placed(top, build(layout, "g"))
    _rail(layout, top, [supply])
    assert _checked(layout, tmp_path) == ([], {"cell": "top", "devices": 2, "rings": 1})


def test_guard_rings_of_every_size_have_their_cuts_within_reach(tmp_path):
    # the ends of each row of cuts move by up to a pitch as the ring grows, so the inner edge is swept over more
    # than one licon and one mcon pitch each way
    scratch, _top = _new()
    inner = _region(scratch, _nmos(scratch, "g").cell, tech.TAP).bbox().enlarged(-P.RING, -P.RING)
    layout, top = _new()
    devices = [_device("MN1", HV_N, "X", "IN", "VSS", 2.0, 0.5, 2), _device("MN2", HV_N, "Y", "INB", "VSS", 2.0, 0.5, 2)]
    for step in range(0, 400, 10):
        larger = db.Box(inner.left, inner.bottom, inner.right + step, inner.top + step)
        group = P.device_group(layout, f"g{step}", devices, True, inner=larger)
        top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(0, 1000 * step)))
    failures, counts = _checked(layout, tmp_path)
    assert counts["rings"] == 40
    assert all(failure.endswith("ring on no labelled net, VSS expected") for failure in failures), failures  # no rails


def test_thin_oxide_devices_need_no_ring(tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    _rail(layout, top, ["VSS"])
    thin = P.mos_array(layout, "n", False, 1.0, 0.15, 1)
    top.insert(db.CellInstArray(thin.cell.cell_index(), db.Trans(top.bbox().right + 3000, 0)))
    assert _checked(layout, tmp_path) == ([], {"cell": "top", "devices": 2, "rings": 1})


@pytest.mark.parametrize("opening", ["5 nm gap", "corner"])
def test_a_ring_cut_by_a_5_nm_gap_or_held_by_a_corner_fails(opening, tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    tap = _rail(layout, top, ["VSS"])
    top.flatten(True)
    middle, half = tap.center().x, tap.bottom + P.RING // 2
    if opening == "5 nm gap":
        _cut(layout, top, tech.TAP, db.Box(middle, tap.bottom - 10, middle + 5, tap.bottom + P.RING + 10))
    else:  # the two ends of the bottom side touch at one point
        _cut(layout, top, tech.TAP, db.Box(middle, tap.bottom - 10, middle + 100, half))
        _cut(layout, top, tech.TAP, db.Box(middle - 100, half, middle, tap.bottom + P.RING + 10))
    failures, counts = _checked(layout, tmp_path)
    assert len(failures) == 2 and all("in no closed tap ring" in failure for failure in failures), failures
    assert counts["rings"] == 0


def test_a_ring_with_a_side_removed_fails(tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    tap = _rail(layout, top, ["VSS"])
    top.flatten(True)
    side = db.Box(tap.left - 10, tap.bottom - 10, tap.left + P.RING, tap.top + 10)
    for spec in (tech.TAP, tech.LICON, tech.LI, tech.MCON, tech.MET1):
        _cut(layout, top, spec, side)
    failures, _counts = _checked(layout, tmp_path)
    assert len(failures) == 2 and all("in no closed tap ring" in failure for failure in failures), failures


@pytest.mark.parametrize("build, implant, other, expected", [
    (_nmos, tech.PSDM, tech.NSDM, "ring is not a P-tap"),
    (_pmos, tech.NSDM, tech.PSDM, "ring is not an N-tap")])
def test_a_ring_of_the_wrong_tap_type_fails(build, implant, other, expected, tmp_path):
    layout, top = _new()
    _placed(top, build(layout, "g"))
    _rail(layout, top, ["VSS" if build is _nmos else "VDDH"])
    layout.cell("g_ring").move(layout.layer(*implant), layout.layer(*other))
    failures, _counts = _checked(layout, tmp_path)
    assert len(failures) == 1 and expected in failures[0], failures


def test_a_device_outside_every_ring_fails(tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    _rail(layout, top, ["VSS"])
    loose = P.mos_array(layout, "n", True, 1.0, 0.5, 1)
    trans = db.Trans(top.bbox().right + 3000, 0)
    top.insert(db.CellInstArray(loose.cell.cell_index(), trans))
    failures, counts = _checked(layout, tmp_path)
    (place,) = _places(layout, loose.cell, trans)
    assert failures == [f"thick NMOS at {place} um: in no closed tap ring"]
    assert counts["devices"] == 3


@pytest.mark.parametrize("fault", ["gap", "type"])
@pytest.mark.parametrize("bad_first", [True, False])
def test_of_two_rings_the_bad_one_is_named_in_either_order(fault, bad_first, tmp_path):
    layout, top = _new()
    good, bad = _nmos(layout, "good"), _nmos(layout, "bad")
    width = _region(layout, good.cell, tech.TAP).bbox().width() + 2000
    ring = layout.cell("bad_ring")
    if fault == "gap":
        tap = _region(layout, ring, tech.TAP).bbox()
        middle = tap.center().x
        _cut(layout, ring, tech.TAP, db.Box(middle, tap.bottom - 10, middle + 5, tap.bottom + P.RING + 10))
    else:
        ring.move(layout.layer(*tech.PSDM), layout.layer(*tech.NSDM))
    order = [(bad, width), (good, 0)] if bad_first else [(good, 0), (bad, width)]
    trans = {group.cell.name: _placed(top, group, x) for group, x in order}
    _rail(layout, top, ["VSS"])
    failures, _counts = _checked(layout, tmp_path)
    named = {place for place in _places(layout, bad.cell, trans["bad"]) | _places(layout, good.cell, trans["good"])
             if any(place in failure for failure in failures)}
    assert failures and named and named <= _places(layout, bad.cell, trans["bad"]), failures


@pytest.mark.parametrize("inner_kind, outer_kind, expected", [("p", "n", []), ("n", "p", ["ring is not a P-tap"])])
def test_of_nested_rings_the_innermost_is_judged(inner_kind, outer_kind, expected, tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    if inner_kind == "n":
        layout.cell("g_ring").move(layout.layer(*tech.PSDM), layout.layer(*tech.NSDM))
    tap = _rail(layout, top, ["VSS"])
    outer = P.guard_ring(layout, outer_kind, tap.enlarged(1000, 1000), True, nwell=False)
    top.insert(db.CellInstArray(outer.cell.cell_index(), db.Trans()))
    failures, counts = _checked(layout, tmp_path)
    assert len(failures) == len(expected) and all(part in failure for part, failure in zip(expected, failures)), failures
    assert counts["rings"] == 1


@pytest.mark.parametrize("nets, expected", [
    (["VDDL"], "ring on VDDL, VSS expected"),
    ([], "ring on no labelled net, VSS expected"),
    (["VSS", "VDDL"], "ring on VDDL and VSS, VSS expected")])
def test_a_ring_on_another_net_fails(nets, expected, tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    _rail(layout, top, nets)
    failures, _counts = _checked(layout, tmp_path)
    assert len(failures) == 1 and failures[0].endswith(expected), failures


def test_the_supplies_can_be_named(tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    _rail(layout, top, ["GND"])
    assert _checked(layout, tmp_path, supplies={"NMOS": "GND"})[0] == []


@pytest.mark.parametrize("spec, name", [(tech.LICON, "LICON"), (tech.MCON, "MCON")])
def test_a_ring_with_no_contacts_along_one_side_fails(spec, name, tmp_path):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    tap = _rail(layout, top, ["VSS"])
    top.flatten(True)
    side = db.Box(tap.left, tap.bottom, tap.left + P.RING, tap.top)
    shapes = top.shapes(layout.layer(*spec))
    for shape in [shape for shape in shapes.each() if side.contains(shape.bbox().center())]:
        shapes.erase(shape)
    failures, _counts = _checked(layout, tmp_path)
    assert len(failures) == 1 and f"ring has no {name} within {guard_ring.REACH} um" in failures[0], failures


def test_a_ring_too_close_to_its_device_fails(tmp_path):
    layout, top = _new()
    array = P.mos_array(layout, "n", True, 1.0, 0.5, 1, standalone=False)
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    inner = P.grown(array.info["diff"], P.RING_SPACE - 70)
    ring = P.guard_ring(layout, "p", inner, True)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    P.draw(top, tech.HVI, P.grown(inner, P.RING + P.HVI_ENCL))
    _rail(layout, top, ["VSS"])
    failures, _counts = _checked(layout, tmp_path)
    assert len(failures) == 1 and "inner edge closer than 0.37 um" in failures[0], failures


def test_an_n_tap_ring_short_of_its_n_well_fails(tmp_path):
    layout, top = _new()
    array = P.mos_array(layout, "p", True, 1.0, 0.5, 1, standalone=False)
    top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    inner = P.grown(array.info["diff"], P.RING_SPACE)
    ring = P.guard_ring(layout, "n", inner, True, nwell=False)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    well = P.grown(inner, P.RING + P.NM(tech.NWELL_MV_ENCL) - 100)
    P.draw(top, tech.NWELL, well)
    P.draw(top, tech.HVI, well)
    _rail(layout, top, ["VDDH"])
    failures, _counts = _checked(layout, tmp_path)
    assert len(failures) == 1 and "enclosed by NWELL by less than 0.33 um" in failures[0], failures


def test_a_gds_without_the_layers_fails(tmp_path):
    layout, top = _new()
    P.draw(top, tech.MET1, db.Box(0, 0, 1000, 1000))
    failures, counts = _checked(layout, tmp_path)
    assert failures == ["top: no thick-oxide device (DIFF crossed by POLY under HVI)"] and counts["devices"] == 0


def test_a_missing_file_fails(tmp_path):
    failures, counts = guard_ring.check(tmp_path / "absent.gds")
    assert counts is None and "no such file" in failures[0]


def test_garbage_in_a_gds_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    failures, counts = guard_ring.check(path)
    assert counts is None and len(failures) == 1


def test_the_command_line_prints_a_line_a_file_and_exits_by_the_worst(tmp_path, capsys):
    layout, top = _new()
    _placed(top, _nmos(layout, "g"))
    _rail(layout, top, ["VSS"])
    clean = tmp_path / "clean.gds"
    layout.write(str(clean))
    layout.cell("g_ring").move(layout.layer(*tech.PSDM), layout.layer(*tech.NSDM))
    bad = tmp_path / "bad.gds"
    layout.write(str(bad))
    assert guard_ring.main([str(clean)]) == 0
    assert capsys.readouterr().out == "guard rings of top: 2 thick-oxide devices in 1 ring: pass\n"
    assert guard_ring.main([str(clean), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "guard rings of top: 2 thick-oxide devices in 1 ring: 1 failure"
    assert lines[1].startswith(f"{bad}: thick NMOS at ")
    assert guard_ring.main([str(clean), str(tmp_path / "absent.gds")]) == 2


def test_the_central_cell_passes(tmp_path):
    cell = circuit.build("ls18to33", ROOT / "designs/ls18to33_c1p2/sizes.json")
    path = cells.write(cell, tmp_path / "c.gds")
    failures, counts = guard_ring.check(path)
    assert failures == [] and counts["devices"] > 0
