"""Draws a cell as its floorplan (layout.floorplan) places it, and writes its GDS: write(circuit, path)."""

from pathlib import Path

import klayout.db as db

from . import floorplan as F
from . import primitives as P
from . import tech

NM = tech.nm
FloorplanError = F.FloorplanError


def _channel_vias(cell, x, y0, y1):
    """A column of vias at x within the track y0..y1: their y range."""
    ys = P.spread(y0 + P.M1_VIA, y1 - P.M1_VIA, P.VIA, P.VIA_SPACE)
    for y in ys:
        P.draw(cell, tech.VIA, db.Box(x - P.VIA // 2, y, x + P.VIA // 2, y + P.VIA))
    return ys[0], ys[-1] + P.VIA


def _tracks(top, plan):
    """Each net's met1 track, and the met2 lines from its exits with their vias."""
    tracks = {net: P.draw(top, tech.MET1, box) for net, box in plan.tracks.items()}
    near = P.PAD + NM(tech.M2_SPACE)  # met2 lines closer than this (centre to centre) must merge
    for net, box in tracks.items():
        mine = sorted((x, side, pad) for name, x, side, pad in plan.exits if name == net)
        clusters = [[mine[0]]]
        for exit in mine[1:]:
            if exit[0] - clusters[-1][-1][0] < near:
                clusters[-1].append(exit)
            else:
                clusters.append([exit])
        for cluster in clusters:
            vias = []  # one via column per met2 line, unless two lines are too close for two columns
            for x, _side, _pad in cluster:
                if not vias or x - vias[-1] >= P.VIA + P.VIA_SPACE + 2 * P.M2_VIA:
                    vias.append(x)
            for x in vias:
                low, high = _channel_vias(top, x, box.bottom, box.top)
            for x, side, pad in cluster:
                if side == "bottom":
                    line = db.Box(x - P.PAD // 2, pad.bottom, x + P.PAD // 2, high + P.M2_VIA_1D)
                else:
                    line = db.Box(x - P.PAD // 2, low - P.M2_VIA_1D, x + P.PAD // 2, pad.top)
                P.draw(top, tech.MET2, line)
            if len(cluster) > 1:  # lines of one net closer than the met2 spacing
                P.draw(top, tech.MET2, db.Box(cluster[0][0] - P.PAD // 2, low - P.M2_VIA_1D,
                                              cluster[-1][0] + P.PAD // 2, high + P.M2_VIA_1D))
    for net, _x, _side, _pad in plan.exits:
        if net not in tracks:
            raise FloorplanError(f"net {net} has one exit and no track")
    return tracks


def _rails(top, plan):
    """A met1 rail along each row's outer edge for each ring net, and implant bridges between close rings of
    one tap type; returns {net: (layer, box)}, where each port's label goes.

    Where a net has thick-oxide rings in the row, their sources come out on met2 (guarded_group's
    source_rail) to a met2 rail over the met1 rail, which holds the label. The rings join it through one
    via under the label. Several vias, or a via away from the label, leave Magic's resistance network of
    the net one dense mesh among all its device terminals, which doubles the cost of every simulation."""
    labels = {}
    for row in ("bottom", "top"):
        members = sorted((ring for ring in plan.rings if ring.row == row), key=lambda ring: ring.outer().bbox().left)
        by_net = {}
        for ring in members:
            by_net.setdefault(ring.body, []).append(ring)
        for net, rings in by_net.items():
            outers = [ring.outer().bbox() for ring in rings]
            rail = _rail(row, outers)
            P.draw(top, tech.MET1, rail)
            thick = [box for ring, box in zip(rings, outers) if ring.thick]
            if not thick:
                labels.setdefault(net, (tech.MET1, rail))
                continue
            source = _rail(row, thick)
            P.draw(top, tech.MET2, source)
            P.via(top, source.center().x, source.center().y)
            labels.setdefault(net, (tech.MET2, source))
        for first, second in zip(members, members[1:]):
            a, b = first.outer().bbox(), second.outer().bbox()
            if first.tap == second.tap and b.left - a.right < NM(tech.SDM_SPACE) + 2 * P.SDM_ENCL:
                facing = [ring.outer() & db.Region(db.Box(a.right - P.RING, a.bottom, b.left + P.RING, a.top))
                          for ring in (first, second)]
                reach = min(region.bbox().top for region in facing) if row == "bottom" else \
                    max(region.bbox().bottom for region in facing)
                bridge = (db.Box(a.right, max(a.bottom, b.bottom) - P.SDM_ENCL, b.left, reach + P.SDM_ENCL)
                          if row == "bottom" else
                          db.Box(a.right, reach - P.SDM_ENCL, b.left, min(a.top, b.top) + P.SDM_ENCL))
                P.draw(top, tech.PSDM if first.tap == "p" else tech.NSDM, bridge)
    return labels


def _rail(row, outers):
    """The rail along the outer edges of rings (boxes) on a row's outside."""
    left, right = min(box.left for box in outers), max(box.right for box in outers)
    if row == "bottom":
        bottom = min(box.bottom for box in outers)
        return db.Box(left, bottom - F.RAIL_OUT, right, bottom + P.RING)
    upper = max(box.top for box in outers)
    return db.Box(left, upper - P.RING, right, upper + F.RAIL_OUT)


def _marker(top, plan):
    """The thick-oxide marker of the rings (as guarded_group draws it), with every gap between them narrower
    than its spacing rule filled, so that the marker is one piece across the channel where the rows meet."""
    marker = db.Region()
    for ring in plan.rings:
        if ring.thick:
            marker += ring.outer().sized(NM(tech.NWELL_MV_ENCL) if ring.tap == "n" else P.HVI_ENCL)
    half = NM(tech.HVI_SPACE) // 2
    P.draw(top, tech.HVI, marker.sized(half).sized(-half))


def build(circuit):
    """The laid-out cell: (layout, top cell, facts) for a Circuit of ls18to33's kind."""
    plan = F.plan(circuit)
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(circuit.name)
    for ring in plan.rings:
        group = P.device_group(layout, ring.name, ring.devices, ring.thick, ring.flip, ring.xs, ring.inner,
                               source_rail=ring.thick)
        if not (group.info["outer"] ^ ring.inner.sized(P.RING)).is_empty():
            raise FloorplanError(f"{ring.name}: the drawn ring is not the planned one")
        top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(0, ring.dy)))

    tracks = _tracks(top, plan)
    labels = _rails(top, plan)
    _marker(top, plan)
    ports = set(circuit.ports)
    for net in ("IN", "OUT"):
        if net in tracks and net in ports:
            labels.setdefault(net, (tech.MET1, tracks[net]))
    missing = [port for port in circuit.ports if port not in labels]
    if missing:
        raise FloorplanError(f"no metal to label for port(s) {', '.join(missing)}")
    for port in circuit.ports:
        layer, box = labels[port]
        label_layer = tech.MET1_LABEL if layer == tech.MET1 else tech.MET2_LABEL
        P.draw(top, label_layer, db.Text(port, db.Trans(box.center().x, box.center().y)))

    # lower-left corner to (0, 0), so that the LEF and the GDS share coordinates
    corner = top.bbox().p1
    top.transform(db.Trans(-corner.x, -corner.y))
    bbox = top.dbbox()
    if top.bbox() != plan.box.moved(-corner.x, -corner.y):
        raise FloorplanError(f"the drawn cell {top.bbox()} is not the planned {plan.box}")
    facts = {"width_um": bbox.width(), "height_um": bbox.height(), "area_um2": bbox.width() * bbox.height(),
             "tracks": {net: (box.center().y - corner.y) * tech.DBU for net, box in plan.tracks.items()},
             "row_heights_um": tuple(height * tech.DBU for height in plan.row_heights),
             "rings": {ring.name: [device.name for device in ring.devices] for ring in plan.rings}}
    return layout, top, facts


def write(circuit, path):
    """Lay out circuit and write its GDS (top cell circuit.name) to path; returns the path."""
    layout, _top, _facts = build(circuit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
