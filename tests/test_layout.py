"""The layout primitives and the central cell, measured in the GDS they write: every group's ring is closed and
of the right tap type, finger arrays give the W and L asked (gate = poly AND diff), the top cell labels its five
ports on metal."""

from pathlib import Path

import klayout.db as db
import pytest

from ingressdrive import circuit
from ingressdrive.layout import cells, floorplan, primitives as P, tech

ROOT = Path(__file__).resolve().parents[1]
HV_N, HV_P = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
LV_N, LV_P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def _device(name, model, d, g, s, w, l, nf):
    return circuit.Device(name, model, d, g, s, s, w, l, nf, "test")


def _written(layout, tmp_path):
    """layout as read back from the GDS it writes."""
    path = tmp_path / "t.gds"
    layout.write(str(path))
    back = db.Layout()
    back.read(str(path))
    return back


def _region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def _new():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


GROUPS = {
    "hv nmos pair (P-tap)": ("p", lambda ly: P.device_group(ly, "g", [
        _device("MN1", HV_N, "X", "IN", "VSS", 2.0, 0.5, 2), _device("MN2", HV_N, "Y", "INB", "VSS", 2.0, 0.5, 2)], True)),
    "cross-coupled pair (N-tap)": ("n", lambda ly: P.cross_coupled_pair(
        ly, "g", _device("MP1", HV_P, "X", "Y", "VDDH", 1.0, 0.5, 1), _device("MP2", HV_P, "Y", "X", "VDDH", 1.0, 0.5, 1))),
    "chain, N half (P-tap)": ("p", lambda ly: P.inverter_chain_half(ly, "g", [
        _device("MNC1", HV_N, "S1", "X", "VSS", 1.0, 0.5, 1), _device("MNC2", HV_N, "OUT", "S1", "VSS", 4.0, 0.5, 4)])),
    "chain, P half (N-tap)": ("n", lambda ly: P.inverter_chain_half(ly, "g", [
        _device("MPC1", HV_P, "S1", "X", "VDDH", 2.0, 0.5, 1), _device("MPC2", HV_P, "OUT", "S1", "VDDH", 4.0, 0.6, 8)],
        flip=True)),
    "detector, P half with a MOS capacitor (N-tap)": ("n", lambda ly: P.device_group(ly, "g", [
        _device("MDK", HV_P, "ABS", "ABSB", "VDDH", 0.42, 4.0, 1), _device("MDC", HV_P, "VDDH", "ABS", "VDDH", 4.0, 1.0, 2)],
        True, flip=True)),
    "thin nmos (P-tap)": ("p", lambda ly: P.device_group(ly, "g", [_device("MNI", LV_N, "INB", "IN", "VSS", 1.0, 0.15, 1)], False)),
    "thin pmos (N-tap)": ("n", lambda ly: P.device_group(ly, "g", [_device("MPI", LV_P, "INB", "IN", "VDDL", 2.0, 0.15, 2)],
                                                          False, flip=True)),
}


@pytest.mark.parametrize("case", GROUPS)
def test_each_group_sits_in_a_closed_ring_of_the_right_tap_type(case, tmp_path):
    kind, build = GROUPS[case]
    layout = _new()
    name = build(layout).cell.name
    layout = _written(layout, tmp_path)
    cell = layout.cell(name)
    tap = _region(layout, cell, tech.TAP)
    ring_polygon = next(tap.each())
    assert tap.count() == 1 and ring_polygon.holes() == 1  # one ring, closed all round
    hole = db.Region(db.Polygon(list(ring_polygon.each_point_hole(0))))
    assert (_region(layout, cell, tech.DIFF) - hole).is_empty()  # every device inside
    nsdm, psdm, nwell = (_region(layout, cell, spec) for spec in (tech.NSDM, tech.PSDM, tech.NWELL))
    if kind == "p":
        assert (tap - psdm).is_empty() and (tap & nsdm).is_empty() and (tap & nwell).is_empty()
    else:
        assert (tap - nsdm).is_empty() and (tap & psdm).is_empty() and (tap - nwell).is_empty()
    outer = tap.bbox()
    ring = P.RING
    sides = [db.Box(outer.left + ring, outer.bottom, outer.right - ring, outer.bottom + ring),
             db.Box(outer.left + ring, outer.top - ring, outer.right - ring, outer.top),
             db.Box(outer.left, outer.bottom + ring, outer.left + ring, outer.top - ring),
             db.Box(outer.right - ring, outer.bottom + ring, outer.right, outer.top - ring)]
    for spec in (tech.LI, tech.MET1):  # li1 and met1 over the whole ring
        assert (tap - _region(layout, cell, spec)).is_empty()
    for spec in (tech.LICON, tech.MCON):  # contacts on every side
        cuts = _region(layout, cell, spec) & tap
        assert all(not (cuts & db.Region(side)).is_empty() for side in sides), spec


ARRAYS = [("n", True, 2.0, 0.5, 2), ("p", True, 0.555, 0.6, 3), ("n", True, 4.005, 1.0, 8),
          ("n", False, 1.0, 0.15, 1), ("p", False, 0.42, 0.15, 4), ("p", True, 0.42, 0.5, 1)]


@pytest.mark.parametrize("polarity, thick, w, l, nf", ARRAYS)
def test_finger_arrays_give_the_w_and_l_asked(polarity, thick, w, l, nf, tmp_path):
    layout = _new()
    name = P.mos_array(layout, polarity, thick, w, l, nf).cell.name
    layout = _written(layout, tmp_path)
    cell = layout.cell(name)
    gates = sorted((_region(layout, cell, tech.POLY) & _region(layout, cell, tech.DIFF)).each(), key=lambda p: p.bbox().left)
    assert len(gates) == nf
    for gate in gates:
        assert gate.is_box() and (gate.bbox().width(), gate.bbox().height()) == (tech.nm(l), tech.nm(w))
    marker = (_region(layout, cell, tech.HVI) & _region(layout, cell, tech.DIFF)).area()
    assert marker == (_region(layout, cell, tech.DIFF).area() if thick else 0)


def test_a_mos_capacitor_has_every_column_in_its_ring_and_only_a_gate_exit(tmp_path):
    # a device whose drain is its source (MDC: drain, source and body on VDDH) is drawn with each column strapped
    # like a source into the ring; its gate alone leaves for the channel
    devices = [_device("MDK", HV_P, "ABS", "ABSB", "VDDH", 0.42, 4.0, 1),
               _device("MDC", HV_P, "VDDH", "ABS", "VDDH", 4.0, 1.0, 2)]
    layout = _new()
    group = P.device_group(layout, "g", devices, True, flip=True)
    assert sorted((label, key) for label, key, _x, _pad in group.info["exits"]) == [
        ("MDC", "g"), ("MDK", "d"), ("MDK", "g")]
    assert group.boxes("MDC.d") == [] and len(group.boxes("MDC.s", tech.MET1)) == 3  # three columns, nf 2
    ring = group.info["outer"] - group.info["inner"]
    rail = _region(layout, group.cell, tech.MET1).interacting(ring)  # the ring's met1 and all that touches it
    assert rail.count() == 1
    for box in group.boxes("MDC.s", tech.MET1) + group.boxes("MDK.s", tech.MET1):
        assert not (db.Region(box) & rail).is_empty()
    for box in group.boxes("MDK.d", tech.MET1):
        assert (db.Region(box) & rail).is_empty()


@pytest.mark.parametrize("flip", [False, True])
def test_with_a_source_rail_the_sources_leave_on_met2_and_the_ring_keeps_to_itself(flip, tmp_path):
    # every source column (MDC's every column) meets a met2 stub over the ring, and no source or drain metal
    # touches the ring's li1 or met1
    devices = [_device("MDK", HV_P, "ABS", "ABSB", "VDDH", 0.42, 4.0, 1),
               _device("MDC", HV_P, "VDDH", "ABS", "VDDH", 4.0, 1.0, 2),
               _device("MPC", HV_P, "OUT", "S2", "VDDH", 3.0, 0.5, 3)]
    layout = _new()
    group = P.device_group(layout, "g", devices, True, flip=flip, source_rail=True)
    layout = _written(layout, tmp_path)
    cell = layout.cell("g")
    ring = group.info["outer"] - group.info["inner"]
    met2 = _region(layout, cell, tech.MET2)
    stubs = met2.interacting(ring)
    vias = _region(layout, cell, tech.VIA)
    sources = [box for name in ("MDK", "MDC", "MPC") for box in group.boxes(f"{name}.s", tech.MET1)]
    assert len(sources) == 1 + 3 + 2
    assert stubs.count() == len(sources)
    for box in sources:
        via = vias.interacting(db.Region(box))
        assert via.count() == 1 and stubs.interacting(via).count() == 1
    for layer in (tech.LI, tech.MET1):
        assert (_region(layout, cell, layer).interacting(ring) - ring).is_empty(), layer


def test_a_capacitor_off_its_rings_net_is_refused():
    with pytest.raises(P.LayoutError, match="not on its ring's net"):
        P.device_group(_new(), "g", [circuit.Device("MC", HV_N, "VDDH", "ABS", "VDDH", "VSS", 1.0, 1.0, 1, "t")], True)


def test_an_array_below_the_kits_minimum_is_refused():
    with pytest.raises(P.LayoutError):
        P.mos_array(_new(), "n", True, 1.0, 0.4, 1)  # thick oxide under l 0.5 um
    with pytest.raises(P.LayoutError):
        P.mos_array(_new(), "p", False, 0.3, 0.15, 1)


@pytest.fixture(scope="module")
def central(tmp_path_factory):
    cell = circuit.build("ls18to33", ROOT / "designs/ls18to33_c1p2/sizes.json")
    path = cells.write(cell, tmp_path_factory.mktemp("gds") / f"{cell.name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return cell, layout


def test_the_top_cell_labels_its_five_ports_on_metal(central):
    cell, layout = central
    top = layout.cell(cell.name)
    assert top is not None and layout.top_cell().name == cell.name
    found = {}
    for label, drawn in ((tech.MET1_LABEL, tech.MET1), (tech.MET1_PIN, tech.MET1),
                         (tech.MET2_LABEL, tech.MET2), (tech.MET2_PIN, tech.MET2)):
        metal = _region(layout, top, drawn)
        for shape in top.shapes(layout.layer(*label)).each(db.Shapes.STexts):
            spot = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).count() == 1, shape.text.string
            found[shape.text.string] = label
    assert set(found) == {"IN", "OUT", "VDDL", "VDDH", "VSS"} == set(cell.ports)


@pytest.mark.parametrize("net", ["VSS", "VDDH"])
def test_each_supply_joins_its_rings_at_one_via_under_its_label(net, central):
    # the met2 source rail of a thick-oxide row meets the met1 of its rings through exactly one via, and that
    # via lies under the port's label on the rail
    cell, layout = central
    top = layout.cell(cell.name)
    texts = {shape.text.string: shape.text.trans.disp for shape in
             top.shapes(layout.layer(*tech.MET2_LABEL)).each(db.Shapes.STexts)}
    spot = texts[net]
    dot = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
    rail = _region(layout, top, tech.MET2).interacting(dot)
    assert rail.count() == 1
    rings = _region(layout, top, tech.MET1).interacting(dot)  # the met1 rail and the rings' met1 it touches
    assert rings.count() == 1
    joins = [via for via in _region(layout, top, tech.VIA).each()
             if not rail.interacting(db.Region(via)).is_empty() and not rings.interacting(db.Region(via)).is_empty()]
    assert len(joins) == 1 and joins[0].bbox().contains(spot)


def test_the_top_cell_holds_every_gate_of_the_schematic(central):
    cell, layout = central
    top = layout.cell(cell.name)
    drawn = floorplan.folded(cell).devices
    gates = list((_region(layout, top, tech.POLY) & _region(layout, top, tech.DIFF)).each())
    assert len(gates) == sum(device.nf for device in drawn)
    assert sum(gate.area() for gate in gates) == sum(device.nf * tech.nm(device.w) * tech.nm(device.l) for device in drawn)


@pytest.mark.parametrize("w, nf", [(1.0, 1), (2.0, 2), (4.0, 8), (0.42, 3)])
def test_the_netlists_junction_areas_are_the_drawn_ones(w, nf, tmp_path):
    # ad + as of one finger, times the fingers, is the drawn diffusion less its gates; the drain's share is the
    # odd columns: one inner column a finger pair, or the far outer column for an odd count
    layout = _new()
    name = P.mos_array(layout, "n", True, w, 0.5, nf).cell.name
    layout = _written(layout, tmp_path)
    cell = layout.cell(name)
    diff, poly = _region(layout, cell, tech.DIFF), _region(layout, cell, tech.POLY)
    drawn_um2 = (diff - poly).area() * tech.DBU ** 2
    ad, as_, pd, ps = P.junctions(w, nf)
    assert (ad + as_) * nf == pytest.approx(drawn_um2, rel=1e-9)
    columns = sorted((diff - poly).each(), key=lambda polygon: polygon.bbox().left)
    assert len(columns) == nf + 1
    drain_um2 = sum(polygon.area() for polygon in columns[1::2]) * tech.DBU ** 2
    assert ad * nf == pytest.approx(drain_um2, rel=1e-9)
    assert pd * nf == pytest.approx(sum(polygon.perimeter() for polygon in columns[1::2]) * tech.DBU, rel=1e-9)
