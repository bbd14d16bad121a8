"""Places and routes the primitives into a cell and writes its GDS: write(circuit, path).

Floorplan (architecture, section 5). Guard groups stand in two rows: NMOS groups in P-tap rings along the
bottom (sources down, onto the VSS rail), PMOS groups in N-tap rings along the top (mirrored: sources up, onto
their supply rail). Groups are paired in columns by the stem of their name (input_n under input_p, detect_n
under detect_p, latch_n under latch_p, chain_n under chain_p), and within a column each NMOS sits under its PMOS
partner, so that their met2 exits line up. The thin-oxide column (the VDDL input stage, with its PMOS in its own
n-well) comes first, at the left end, then the thick-oxide columns in the order their groups first appear in
the circuit, under one HVI, their PMOS rings sharing one HV n-well.

Every gate and drain leaves its ring on met2 (vertical) into the channel between the rows, where each net runs
on its own met1 track (horizontal). Tracks are assigned left-edge first under the constraint that where an NMOS
exit and a PMOS exit of different nets stand in one met2 column, the NMOS net's track lies below.
"""

from pathlib import Path

import klayout.db as db

from . import primitives as P
from . import tech

NM = tech.nm
TRACK_SPACE = 200  # nm between tracks (met1 spacing is 140)
CHANNEL_MARGIN = 200  # nm from a ring's met1 to the nearest track
RAIL_OUT = 210  # nm a rail reaches beyond its ring's outer edge (a rail is 0.5 um wide)
RING_GAP = NM(tech.DIFFTAP_SPACE)  # between two rings in a row
OUTPUT_TRACK = 600  # nm: the output's met1 track (a via pad is 260)


class FloorplanError(ValueError):
    """A circuit this floorplan cannot place or route."""


def _stem(group):
    for suffix in ("_n", "_p"):
        if group.endswith(suffix):
            return group[: -len(suffix)]
    return group


def _columns(circuit):
    """[(stem, thick, nmos devices, pmos devices)], thin-oxide columns first."""
    columns = {}
    for group, devices in circuit.groups().items():
        kinds = {(device.polarity, device.thick) for device in devices}
        if len(kinds) != 1:
            raise FloorplanError(f"group {group} mixes polarities or oxides: {sorted(kinds)}")
        polarity, thick = kinds.pop()
        entry = columns.setdefault(_stem(group), {"thick": thick, "n": [], "p": [], "groups": {}})
        if entry["thick"] != thick:
            raise FloorplanError(f"column {_stem(group)} mixes thin and thick oxide")
        if entry[polarity]:
            raise FloorplanError(f"column {_stem(group)} has two {polarity.upper()}MOS groups")
        entry[polarity] = devices
        entry["groups"][polarity] = group
    ordered = sorted(columns.items(), key=lambda item: item[1]["thick"])  # stable: thin first
    return [(stem, entry["thick"], entry["n"], entry["p"], entry["groups"]) for stem, entry in ordered]


def _group(layout, name, devices, thick, flip, xs, inner):
    if len(devices) == 2 and devices[0].polarity == "p" and devices[0].d == devices[1].g and devices[1].d == devices[0].g:
        return P.cross_coupled_pair(layout, name, devices[0], devices[1], thick, flip, xs, inner)
    if len(devices) > 1 and all(after.g == before.d for before, after in zip(devices, devices[1:])):
        return P.inverter_chain_half(layout, name, devices, thick, flip, xs, inner)
    return P.device_group(layout, name, devices, thick, flip, xs, inner)


def _route(exits, ports, wide):
    """Tracks for the channel: exits [(net, x, side)] with side "n" (from below) or "p" (from above); wide
    {net: track height} for nets drawn wider than a via pad. Returns ({net: track}, [track heights],
    {net: (left, right)})."""
    pins = {}
    for net, x, side in exits:
        pins.setdefault(net, []).append((x, side))
    reach = P.VIA // 2 + P.M1_VIA_1D  # a track runs this far beyond its outermost via
    nets = [net for net, found in pins.items() if len(found) > 1 or net in ports]
    span = {net: (min(x for x, _s in pins[net]) - reach, max(x for x, _s in pins[net]) + reach) for net in nets}
    below = {net: set() for net in nets}  # nets whose track must lie below this one's
    for a in nets:
        for b in nets:
            if a != b and any(abs(xa - xb) < P.PAD + NM(tech.M2_SPACE)
                              for xa, sa in pins[a] if sa == "n" for xb, sb in pins[b] if sb == "p"):
                below[b].add(a)
    track, heights, left = {}, [], sorted(nets, key=lambda net: span[net][0])
    while left:
        done, right, height = set(track), None, 0
        for net in list(left):
            if below[net] <= done and (right is None or span[net][0] >= right + TRACK_SPACE):
                track[net], right = len(heights), span[net][1]
                height = max(height, wide.get(net, P.PAD))
                left.remove(net)
        if right is None:
            raise FloorplanError(f"the channel cannot order the tracks of {', '.join(left)} (a cycle of exits)")
        heights.append(height)
    return track, heights, span


def _channel_vias(cell, x, y0, y1):
    """A column of vias at x within the track y0..y1 (met1 below, met2 above already drawn): their y range."""
    ys = P.spread(y0 + P.M1_VIA, y1 - P.M1_VIA, P.VIA, P.VIA_SPACE)
    for y in ys:
        P.draw(cell, tech.VIA, db.Box(x - P.VIA // 2, y, x + P.VIA // 2, y + P.VIA))
    return ys[0], ys[-1] + P.VIA


def build(circuit):
    """The laid-out cell: (layout, top cell, facts) for a Circuit of ls18to33's kind."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(circuit.name)
    columns = _columns(circuit)
    ports = set(circuit.ports)

    # 1. Array slots in each column (NMOS i under PMOS i) and the ring each group needs, found in a scratch layout.
    plans = []
    for stem, thick, nmos, pmos, groups in columns:
        widths = []
        for index in range(max(len(nmos), len(pmos))):
            widths.append(max(P.array_length(d.w, d.l, d.nf) for d in (nmos[index:index + 1] + pmos[index:index + 1])))
        xs = P.slots(widths, thick)
        need = {}
        scratch = db.Layout()
        scratch.dbu = tech.DBU
        for polarity, devices in (("n", nmos), ("p", pmos)):
            if devices:
                placed = [xs[index] for index in range(len(devices))]
                need[polarity] = _group(scratch, "scratch", devices, thick, polarity == "p", placed, None).info["inner"]
        plans.append({"stem": stem, "thick": thick, "n": nmos, "p": pmos, "xs": xs, "need": need, "groups": groups})
    n_top = max(plan["need"]["n"].top for plan in plans if "n" in plan["need"])
    p_bottom = min(plan["need"]["p"].bottom for plan in plans if "p" in plan["need"])

    # 2. Rings: one height a row, one width a column; x from left to right.
    cursor, last = 0, None
    for plan in plans:
        boxes = list(plan["need"].values())
        x0, x1 = min(box.left for box in boxes), max(box.right for box in boxes)
        if last is None:
            left = 0
        elif last["thick"] == plan["thick"]:
            left = cursor + RING_GAP
        else:
            left = _thin_to_thick(last, cursor)
        plan["dx"] = left + P.RING - x0
        plan["inner_x"] = (x0, x1)
        cursor = left + (x1 - x0) + 2 * P.RING
        last = plan
    # N row: inner bottom at -RING_SPACE in group coordinates, so outer bottom at 0 when dy = RING_SPACE + RING.
    n_dy = P.RING_SPACE + P.RING
    n_outer_top = n_dy + n_top + P.RING
    facts = {"n_outer_top": n_outer_top}

    # 3. Build the NMOS groups; gather every exit.
    exits, placed = [], []
    for plan in plans:
        if plan["n"]:
            inner = db.Box(plan["inner_x"][0], -P.RING_SPACE, plan["inner_x"][1], n_top)
            name = plan["groups"]["n"]
            group = _group(layout, name, plan["n"], plan["thick"], False, plan["xs"][:len(plan["n"])], inner)
            trans = db.Trans(plan["dx"], n_dy)
            top.insert(db.CellInstArray(group.cell.cell_index(), trans))
            placed.append((plan, "n", group, trans))
    devices = {device.name: device for device in circuit.devices}
    for plan, side, group, trans in placed:
        for label, key, x, pad in group.info["exits"]:
            exits.append((getattr(devices[label], key), x + trans.disp.x, side, pad.transformed(trans)))

    # PMOS exits are known before the P row's height is: place the P row at 0 first, then shift it up.
    p_groups = []
    for plan in plans:
        if plan["p"]:
            inner = db.Box(plan["inner_x"][0], p_bottom, plan["inner_x"][1], P.RING_SPACE)
            name = plan["groups"]["p"]
            group = _group(layout, name, plan["p"], plan["thick"], True, plan["xs"][:len(plan["p"])], inner)
            p_groups.append((plan, group))
    p_exits = []
    for plan, group in p_groups:
        for label, key, x, pad in group.info["exits"]:
            p_exits.append((getattr(devices[label], key), x + plan["dx"], "p", pad.moved(plan["dx"], 0)))

    # 4. The channel.
    wide = {device.d: OUTPUT_TRACK for device in circuit.devices
            if device.d in ports and device.d != device.s}  # the output (not a capacitor's supply)
    track, heights, span = _route([(net, x, side) for net, x, side, _p in exits + p_exits], ports, wide)
    y = n_outer_top + CHANNEL_MARGIN
    centres = []
    for height in heights:
        centres.append(y + height // 2)
        y += height + TRACK_SPACE
    channel_top = y - TRACK_SPACE + CHANNEL_MARGIN
    thick_p = any(plan["thick"] for plan, _g in p_groups)
    p_outer_bottom = max(channel_top,
                         n_outer_top + NM(tech.MV_NWELL_DIFF_PTAP_SPACE if thick_p else tech.PTAP_NWELL_SPACE + tech.NWELL_LV_ENCL))
    p_dy = p_outer_bottom - (p_bottom - P.RING)
    for plan, group in p_groups:
        trans = db.Trans(plan["dx"], p_dy)
        top.insert(db.CellInstArray(group.cell.cell_index(), trans))
        placed.append((plan, "p", group, trans))
    exits += [(net, x, side, pad.moved(0, p_dy)) for net, x, side, pad in p_exits]

    tracks = {}
    for net, index in track.items():
        height = heights[index]
        box = db.Box(span[net][0], centres[index] - height // 2, span[net][1], centres[index] + height // 2)
        tracks[net] = P.draw(top, tech.MET1, box)
    near = P.PAD + NM(tech.M2_SPACE)  # met2 lines closer than this (centre to centre) must merge
    for net, box in tracks.items():
        mine = sorted((x, side, pad) for name, x, side, pad in exits if name == net)
        clusters = [[mine[0]]]
        for exit in mine[1:]:
            if exit[0] - clusters[-1][-1][0] < near:
                clusters[-1].append(exit)
            else:
                clusters.append([exit])
        for cluster in clusters:
            vias = []  # one via column per met2 line, unless two lines are too close for two columns
            for x, side, pad in cluster:
                if not vias or x - vias[-1] >= P.VIA + P.VIA_SPACE + 2 * P.M2_VIA:
                    vias.append(x)
            for x in vias:
                low, high = _channel_vias(top, x, box.bottom, box.top)
            for x, side, pad in cluster:
                if side == "n":
                    line = db.Box(x - P.PAD // 2, pad.bottom, x + P.PAD // 2, high + P.M2_VIA_1D)
                else:
                    line = db.Box(x - P.PAD // 2, low - P.M2_VIA_1D, x + P.PAD // 2, pad.top)
                P.draw(top, tech.MET2, line)
            if len(cluster) > 1:  # join the lines of one net that stand closer than met2 spacing
                P.draw(top, tech.MET2, db.Box(cluster[0][0] - P.PAD // 2, low - P.M2_VIA_1D,
                                              cluster[-1][0] + P.PAD // 2, high + P.M2_VIA_1D))
    for net, x, side, pad in exits:
        if net not in tracks:
            raise FloorplanError(f"net {net} has one exit and no track")

    # 5. Rails, wells, markers, implant bridges.
    labels = {}
    rows = {"n": [(plan, group, trans) for plan, side, group, trans in placed if side == "n"],
            "p": [(plan, group, trans) for plan, side, group, trans in placed if side == "p"]}
    for side, members in rows.items():
        members.sort(key=lambda item: item[2].disp.x)
        by_net = {}
        for plan, group, trans in members:
            supply = {device.b for device in plan[side]}
            if len(supply) != 1:
                raise FloorplanError(f"{plan['groups'][side]}: bodies on {sorted(supply)}, one ring net expected")
            by_net.setdefault(supply.pop(), []).append(group.info["outer"].transformed(trans))
        for net, outers in by_net.items():
            left, right = min(box.left for box in outers), max(box.right for box in outers)
            if side == "n":
                bottom = min(box.bottom for box in outers)
                rail = db.Box(left, bottom - RAIL_OUT, right, bottom + P.RING)
            else:
                topmost = max(box.top for box in outers)
                rail = db.Box(left, topmost - P.RING, right, topmost + RAIL_OUT)
            labels.setdefault(net, (tech.MET1, P.draw(top, tech.MET1, rail)))
        for (_p1, g1, t1), (_p2, g2, t2) in zip(members, members[1:]):
            a, b = g1.info["outer"].transformed(t1), g2.info["outer"].transformed(t2)
            if b.left - a.right < NM(tech.SDM_SPACE) + 2 * P.SDM_ENCL and g1.info["thick"] == g2.info["thick"]:
                bridge = db.Box(a.right, max(a.bottom, b.bottom) - P.SDM_ENCL, b.left, min(a.top, b.top) + P.SDM_ENCL)
                P.draw(top, tech.PSDM if side == "n" else tech.NSDM, bridge)
    thick_n = [g.info["outer"].transformed(t) for plan, g, t in rows["n"] if plan["thick"]]
    thick_p = [g.info["outer"].transformed(t) for plan, g, t in rows["p"] if plan["thick"]]
    well = None
    if thick_p:
        well = db.Box()
        for box in thick_p:
            well += P.grown(box, NM(tech.NWELL_MV_ENCL))
        P.draw(top, tech.NWELL, well)
    if thick_n or thick_p:
        hvi = db.Box()
        for box in thick_n:
            hvi += P.grown(box, P.HVI_ENCL)
        if well is not None:
            hvi += well
        P.draw(top, tech.HVI, hvi)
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
    # The cell's lower-left corner goes to (0, 0), so that the LEF and the GDS share coordinates.
    corner = top.bbox().p1
    top.transform(db.Trans(-corner.x, -corner.y))
    bbox = top.dbbox()
    facts.update({"width_um": bbox.width(), "height_um": bbox.height(), "area_um2": bbox.width() * bbox.height(),
                  "tracks": {net: index for net, index in track.items()}})
    return layout, top, facts


def _thin_to_thick(thin, cursor):
    """Outer left edge of the first thick-oxide column after a thin-oxide one whose rings end at cursor."""
    lv_well = cursor + (P.NM(tech.NWELL_LV_ENCL) if thin["p"] else 0)  # the thin PMOS ring's n-well edge
    return max(lv_well + NM(tech.NWELL_HV_SPACE) + NM(tech.NWELL_MV_ENCL),  # nwell.8, HV ring in its n-well
               lv_well + NM(tech.HVI_NWELL_SPACE) + P.HVI_ENCL,  # hvi.5
               lv_well + NM(tech.MVDIFF_LVNWELL_SPACE),  # MV P-tap to a thin n-well
               cursor + NM(tech.HVI_LVDIFF_SPACE) + P.HVI_ENCL,  # diff/tap.23 + 22
               cursor + NM(tech.DIFF_LV_MV_SPACE),  # the same, as Magic checks it
               cursor + NM(tech.MV_NWELL_DIFF_PTAP_SPACE))  # MV N-tap to the thin P-tap ring


def write(circuit, path):
    """Lay out circuit and write its GDS (top cell circuit.name) to path; returns the path."""
    layout, _top, _facts = build(circuit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
