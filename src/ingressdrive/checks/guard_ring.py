"""Guard rings of the thick-oxide devices in a GDS, judged from its layers and labels alone."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from ingressdrive.layout import tech

# guard_ring() leaves up to 0.34 um from tap to cut; a side bare of cuts round the narrowest thick device leaves 0.64 um
REACH = 0.5

SUPPLIES = {"NMOS": "VSS", "PMOS": "VDDH"}
RING_TYPE = {"NMOS": "a P-tap", "PMOS": "an N-tap"}
LAYERS = {"diff": tech.DIFF, "tap": tech.TAP, "poly": tech.POLY, "hvi": tech.HVI, "nwell": tech.NWELL,
          "nsdm": tech.NSDM, "psdm": tech.PSDM, "licon": tech.LICON, "li": tech.LI, "mcon": tech.MCON,
          "met1": tech.MET1, "via": tech.VIA, "met2": tech.MET2}
STACK = ["tap", "licon", "li", "mcon", "met1", "via", "met2"]
LABELS = [(tech.MET1_LABEL, "met1"), (tech.MET1_PIN, "met1"), (tech.MET2_LABEL, "met2"), (tech.MET2_PIN, "met2")]


def check(path, top=None, supplies=None):
    """(failures, counts) for the GDS at path: one message a failure, and counts {"cell", "devices", "rings"},
    which is None when the file cannot be checked. supplies maps NMOS and PMOS to the net of their rings."""
    supplies = {**SUPPLIES, **(supplies or {})}
    layout, cell, problem = _read(Path(path), top)
    if problem:
        return [problem], None
    dbu = layout.dbu
    regions = {}
    for name, spec in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(*spec))
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    # Tap that meets only at a corner is kept apart, so that such a ring has no hole.
    regions["tap"] = regions["tap"].merged(True, 0)

    # Devices and the rings round them
    islands = regions["diff"].overlapping(regions["poly"]).overlapping(regions["hvi"])
    taps = list(regions["tap"].each())
    holes = []
    for number, tap in enumerate(taps):
        for hole in range(tap.holes()):
            outline = db.Polygon(list(tap.each_point_hole(hole)))
            holes.append(((number, hole), db.Region(outline), outline.area()))
    failures, rings = [], {}
    devices = sorted(islands.each(), key=lambda island: (island.bbox().left, island.bbox().bottom))
    for island in devices:
        area = db.Region(island)
        kind = _kind(area, regions)
        name = f"thick {kind or 'device'} at {_place(island.bbox().p1, dbu)} um"
        if kind is None:
            failures.append(f"{name}: neither NMOS (under NSDM, outside NWELL) nor PMOS (under PSDM, inside NWELL)")
            continue
        holding = [(size, key) for key, inner, size in holes
                   if island.bbox().inside(inner.bbox()) and (area - inner).is_empty()]
        if not holding:
            failures.append(f"{name}: in no closed tap ring")
            continue
        _size, key = min(holding)
        rings.setdefault((key, kind), []).append(name)
        ring = db.Region(taps[key[0]])
        if area.interacting(ring).count() or area.separation_check(ring, round(tech.DIFF_MV_TAP_SPACE / dbu)).count():
            failures.append(f"{name}: ring's inner edge closer than {tech.DIFF_MV_TAP_SPACE} um (diff/tap.15b)")

    if not devices:
        failures.append(f"{cell.name}: no thick-oxide device (DIFF crossed by POLY under HVI)")

    # Each ring once, named by its devices
    nets = _nets(layout, cell)
    for (key, kind), names in rings.items():
        name = names[0] + (f" and {len(names) - 1} more in its ring" if len(names) > 1 else "")
        ring = db.Region(taps[key[0]])
        for fault in _ring_faults(ring, kind, regions, dbu) + _supply_faults(ring, supplies[kind], nets):
            failures.append(f"{name}: {fault}")
    return failures, {"cell": cell.name, "devices": len(devices), "rings": len({key for key, _kind in rings})}


def _read(path, top):
    """(layout, top cell flattened, None), or (None, None, what makes the file unusable)."""
    if not path.is_file():
        return None, None, f"{path}: no such file"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, None, f"{path}: not a readable layout ({str(error).splitlines()[0]})"
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            return None, None, f"{path}: no cell {top}"
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            found = ", ".join(cell.name for cell in tops) or "none"
            return None, None, f"{path}: one top cell expected, found {found}"
        cell = tops[0]
    cell.flatten(True)
    return layout, cell, None


def _kind(area, regions):
    if (area - regions["nsdm"]).is_empty() and (area & regions["nwell"]).is_empty():
        return "NMOS"
    if (area - regions["psdm"]).is_empty() and (area - regions["nwell"]).is_empty():
        return "PMOS"
    return None


def _place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _ring_faults(ring, kind, regions, dbu):
    faults = []

    # Tap type
    if kind == "NMOS":
        wrong = [("not all under PSDM", not (ring - regions["psdm"]).is_empty()),
                 ("partly under NSDM", not (ring & regions["nsdm"]).is_empty()),
                 ("partly in NWELL", not (ring & regions["nwell"]).is_empty())]
    else:
        wrong = [("not all under NSDM", not (ring - regions["nsdm"]).is_empty()),
                 ("partly under PSDM", not (ring & regions["psdm"]).is_empty()),
                 ("not all in NWELL", not (ring - regions["nwell"]).is_empty())]
    wrong = [reason for reason, found in wrong if found]
    if wrong:
        faults.append(f"ring is not {RING_TYPE[kind]} ({', '.join(wrong)})")
    elif kind == "PMOS":
        enclosure = tech.NWELL_MV_ENCL
        if regions["nwell"].enclosing_check(ring, round(enclosure / dbu)).count():
            faults.append(f"ring enclosed by NWELL by less than {enclosure} um (diff/tap.19)")

    # Metal and cuts all round
    for layer in ("li", "met1"):
        bare = ring - regions[layer]
        if not bare.is_empty():
            faults.append(f"{layer.upper()} leaves its ring bare at {_place(bare.bbox().center(), dbu)} um")
    # The reach is a 32-gon inside its circle, so the check errs strict, by 0.5% at most.
    reach = round(REACH / dbu)
    angles = [2 * math.pi * k / 32 for k in range(32)]
    disc = db.Polygon([db.Point(round(reach * math.cos(angle)), round(reach * math.sin(angle))) for angle in angles])
    for layer in ("licon", "mcon"):
        far = ring - regions[layer].inside(ring).minkowski_sum(disc)
        if not far.is_empty():
            worst = max(far.each(), key=lambda piece: piece.area()).bbox().center()
            faults.append(f"ring has no {layer.upper()} within {REACH} um of {_place(worst, dbu)} um")
    return faults


def _nets(layout, cell):
    """The extracted connectivity from tap to met2, and the label texts of each net by cluster id."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in STACK}
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    labels = {}
    for spec, metal in LABELS:
        index = layout.find_layer(db.LayerInfo(*spec))
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            net = extractor.probe_net(layers[metal], shape.text.trans.disp)
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(shape.text.string)
    return extractor, layers["tap"], labels


def _supply_faults(ring, supply, nets):
    extractor, tap, labels = nets
    piece = next(ring.decompose_trapezoids_to_region().each())
    points = list(piece.each_point_hull())
    inside = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
    net = extractor.probe_net(tap, inside)
    names = sorted(labels.get(net.cluster_id, set())) if net is not None else []
    if not names:
        return [f"ring on no labelled net, {supply} expected"]
    if names != [supply]:
        return [f"ring on {' and '.join(names)}, {supply} expected"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.checks.guard_ring")
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--top", help="the cell to check (default the file's one top cell)")
    parser.add_argument("--nmos-supply", default=SUPPLIES["NMOS"], help="net of the P-tap rings")
    parser.add_argument("--pmos-supply", default=SUPPLIES["PMOS"], help="net of the N-tap rings")
    args = parser.parse_args(argv)
    status = 0
    for path in args.files:
        failures, counts = check(path, args.top, {"NMOS": args.nmos_supply, "PMOS": args.pmos_supply})
        for failure in failures:
            print(failure if counts is None else f"{path}: {failure}")
        if counts is None:
            status = 2
            continue
        devices, rings = counts["devices"], counts["rings"]
        verdict = f"{len(failures)} failure{'s' * (len(failures) != 1)}" if failures else "pass"
        print(f"guard rings of {counts['cell']}: {devices} thick-oxide device{'s' * (devices != 1)} "
              f"in {rings} ring{'s' * (rings != 1)}: {verdict}")
        if failures:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
