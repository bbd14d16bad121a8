"""The layout primitives: each returns a klayout.db cell and its named terminal shapes (a Prim).

All geometry is in integer database units of 1 nm on the 5 nm grid; rule values come from tech.py.

A finger array is drawn with its diffusion from y = 0 (the source side) to y = w, the gate fingers vertical,
sources and drains in alternate columns (source first), the gates joined on top by a poly bar with a contact on
each finger, an li1 bar and a met1 bar. Each drain column carries li1, mcon and a met1 strap ending in a via to a
met2 pad; the gate's met1 bar ends in a via to a met2 pad over the first (source) column. Cell code runs met2
from these pads, away from the source side, to its routing channel. Source columns carry li1 and met1 straps
that a guard group extends into its ring, which is the source rail (VSS for NMOS, the supply for PMOS).
"""

import dataclasses

import klayout.db as db

from . import tech

NM = tech.nm

# Rule values in nm, the names as in tech.py.
LICON = NM(tech.LICON_SIZE)
LICON_SPACE = NM(tech.LICON_SPACE)
LICON_GATE = NM(tech.LICON_GATE_SPACE)
LICON_DIFF_1D = NM(tech.LICON_DIFF_ENCL_1D)
LICON_TAP_1D = NM(tech.LICON_TAP_ENCL_1D)
LICON_POLY = NM(tech.LICON_POLY_ENCL)
LICON_POLY_1D = NM(tech.LICON_POLY_ENCL_1D)
LI_1D = NM(tech.LI_LICON_ENCL_1D)
LI_SPACE = NM(tech.LI_SPACE)
MCON = NM(tech.MCON_SIZE)
MCON_SPACE = NM(tech.MCON_SPACE)
M1_MCON = NM(tech.M1_MCON_ENCL)
M1_MCON_1D = NM(tech.M1_MCON_ENCL_1D)
M1_SPACE = NM(tech.M1_SPACE)
VIA = NM(tech.VIA_SIZE)
VIA_SPACE = NM(tech.VIA_SPACE)
M1_VIA = NM(tech.M1_VIA_ENCL)
M1_VIA_1D = NM(tech.M1_VIA_ENCL_1D)
M2_VIA = NM(tech.M2_VIA_ENCL)
M2_VIA_1D = NM(tech.M2_VIA_ENCL_1D)
PAD = NM(tech.VIA_PAD)  # 260
POLY_END = NM(tech.POLY_GATE_EXT)
POLY_TAP = NM(tech.POLY_TAP_SPACE)
NPC_ENCL = NM(tech.NPC_PC_ENCL)
SDM_ENCL = NM(tech.SDM_DIFF_ENCL)
HVI_ENCL = NM(tech.HVI_DIFF_ENCL)
HVNTM_ENCL = NM(tech.HVNTM_DIFF_ENCL)
RING = NM(tech.TAP_RING_WIDTH)  # 290
RING_SPACE = NM(tech.DIFF_MV_TAP_SPACE)  # 370: any diffusion to its ring's tap
M1_AREA = round(tech.M1_AREA / tech.DBU ** 2)

END = LICON_GATE + LICON + LICON_DIFF_1D  # 285: diffusion beyond the outer gates (poly.7 asks 250)
COLUMN = 2 * LICON_GATE + LICON  # 280: diffusion between two gates


class LayoutError(ValueError):
    """A size or placement that the primitives cannot draw within the rules."""


def _held_by_construction():
    """The rules that the fixed dimensions above keep for any w, l and nf, stated once here so that a change of
    a dimension or a rule value that breaks one fails at import rather than in DRC."""
    w_min = NM(tech.MOS_W_MIN)
    implant_ring = RING + 2 * SDM_ENCL
    kept = {
        "poly.2 (gate to gate)": COLUMN >= NM(tech.POLY_SPACE),
        "poly.7 (diffusion beyond a gate)": END >= NM(tech.DIFF_GATE_EXT),
        "diff/tap.14 (MV diffusion width)": w_min >= NM(tech.DIFF_MV_WIDTH) and RING >= NM(tech.DIFF_WIDTH),
        "li.1, m1.1, m2.1 (widths)": LICON >= NM(tech.LI_WIDTH) and PAD >= max(NM(tech.M1_WIDTH), NM(tech.M2_WIDTH)),
        "m2.6 (a via pad's area)": PAD * (VIA + 2 * M2_VIA_1D) >= round(tech.M2_AREA / tech.DBU ** 2),
        "li.6 (a column's area)": LICON * (LICON + 2 * LI_1D) >= round(tech.LI_AREA / tech.DBU ** 2),
        "npc.1 (width)": LICON + 2 * NPC_ENCL >= NM(tech.NPC_WIDTH),
        "npc.2 (two arrays' npc)":
            2 * (END - (LICON - NM(tech.POLY_WIDTH)) // 2 - NPC_ENCL) + NM(tech.DIFFTAP_SPACE) >= NM(tech.NPC_SPACE),
        "poly.4 (the contact bar above the diffusion)": NM(tech.PC_DIFF_SPACE) - LICON_POLY >= NM(tech.POLY_DIFF_SPACE),
        "nwell.1 (a ring's n-well)": 2 * (RING + NM(tech.NWELL_LV_ENCL)) >= NM(tech.NWELL_WIDTH),
        "nwell.2a (thin to thick n-well)": NM(tech.NWELL_HV_SPACE) >= NM(tech.NWELL_SPACE),
        "nsdm.2, psdm.2 (a ring's implant)": implant_ring >= NM(tech.SDM_WIDTH),
        "nsd.10b, psd.10b (tap area)": 4 * RING * RING >= round(tech.TAP_AREA / tech.DBU ** 2),
        "hvntm.3 + hvntm.4 (tip implant inside the P-tap ring)": RING_SPACE >= HVNTM_ENCL + NM(tech.HVNTM_PTAP_SPACE),
        "hvntm.1 (width)": w_min + 2 * HVNTM_ENCL >= NM(tech.HVNTM_WIDTH),
        "hvntm.2 (two rings' tip implants)": 2 * (RING_SPACE - HVNTM_ENCL + RING) + NM(tech.DIFFTAP_SPACE) >= NM(tech.HVNTM_SPACE),
        "hvi.1 (width)": w_min + 2 * HVI_ENCL >= NM(tech.HVI_WIDTH),
        "diff/tap.9 (thin N-diffusion to an n-well outside its P-tap ring)":
            RING_SPACE + RING + NM(tech.PTAP_NWELL_SPACE) >= NM(tech.LV_NDIFF_NWELL_SPACE),
    }
    broken = [rule for rule, held in kept.items() if not held]
    if broken:
        raise LayoutError(f"the drawing's fixed dimensions break {', '.join(broken)}")


_held_by_construction()


@dataclasses.dataclass
class Prim:
    """A drawn primitive: its cell, its terminal shapes {name: [(layer, box)]} in the cell's coordinates, and
    facts the cell code needs (sizes, exits, the box its contents need clear around them)."""
    cell: db.Cell
    terminals: dict
    info: dict = dataclasses.field(default_factory=dict)

    def boxes(self, name, layer=None):
        return [box for on, box in self.terminals.get(name, []) if layer is None or on == layer]


def _snap(value):
    """Down to the 5 nm grid (value in nm)."""
    return (value // 5) * 5


def draw(cell, layer, box):
    """Insert a box (or region) on a (layer, datatype) of cell's layout; returns the box."""
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(box)
    return box


def via(cell, x, y):
    """One met1-met2 via centred on (x, y), nm."""
    return draw(cell, tech.VIA, db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def grown(box, dx, dy=None):
    return db.Box(box.left - dx, box.bottom - (dx if dy is None else dy), box.right + dx, box.top + (dx if dy is None else dy))


def spread(start, stop, size, space):
    """Starts of as many cuts of size as fit between start and stop at the given spacing, centred, on the grid."""
    if stop - start < size:
        return []
    count = (stop - start - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + _snap((stop - start - span) // 2)
    return [first + index * (size + space) for index in range(count)]


def cut_array(cell, layer, area, size, space):
    """Square cuts of size filling area (a box already shrunk by the enclosures); returns the cut boxes."""
    cuts = []
    for x in spread(area.left, area.right, size, space):
        for y in spread(area.bottom, area.top, size, space):
            cuts.append(draw(cell, layer, db.Box(x, y, x + size, y + size)))
    return cuts


# ---- via stacks ----------------------------------------------------------------------------------------------

# (cut layer, size, spacing, enclosure by the plate below (least, one direction), by the plate above)
_CUTS = {
    ("poly", "li"): (tech.LICON, LICON, LICON_SPACE, (LICON_POLY, LICON_POLY_1D), (0, LI_1D)),
    ("diff", "li"): (tech.LICON, LICON, LICON_SPACE, (NM(tech.LICON_DIFF_ENCL), LICON_DIFF_1D), (0, LI_1D)),
    ("tap", "li"): (tech.LICON, LICON, LICON_SPACE, (NM(tech.LICON_DIFF_ENCL), LICON_TAP_1D), (0, LI_1D)),
    ("li", "met1"): (tech.MCON, MCON, MCON_SPACE, (0, 0), (M1_MCON, M1_MCON_1D)),
    ("met1", "met2"): (tech.VIA, VIA, VIA_SPACE, (M1_VIA, M1_VIA_1D), (M2_VIA, M2_VIA_1D)),
}
_PLATES = {"poly": tech.POLY, "diff": tech.DIFF, "tap": tech.TAP, "li": tech.LI, "met1": tech.MET1, "met2": tech.MET2}
_ORDER = ["li", "met1", "met2"]


def draw_via_stack(cell, bottom, top, box):
    """Plates of every layer from bottom to top over box, joined by as many cuts as fit with each rule's
    enclosure (the one-direction enclosure taken along the box's longer side). Returns {layer: [boxes]}."""
    path = [bottom] + _ORDER[_ORDER.index("li") if bottom in ("poly", "diff", "tap") else _ORDER.index(bottom) + 1:]
    path = path[:path.index(top) + 1]
    if len(path) < 2:
        raise LayoutError(f"no via stack from {bottom} to {top}")
    shapes = {}
    for layer in path:
        shapes.setdefault(_PLATES[layer], []).append(draw(cell, _PLATES[layer], box))
    wide = box.width() >= box.height()
    for lower, upper in zip(path, path[1:]):
        layer, size, space, below, above = _CUTS[(lower, upper)]
        least = max(below[0], above[0])
        along = max(below[1], above[1], least)
        area = grown(box, -(along if wide else least), -(least if wide else along))
        cuts = cut_array(cell, layer, area, size, space)
        if not cuts:
            raise LayoutError(f"a {box.width()} x {box.height()} nm stack holds no {lower}-{upper} cut")
        shapes.setdefault(layer, []).extend(cuts)
    return shapes


def via_stack(layout, bottom, top, width, height, name=None):
    """A via stack as its own cell: plates width x height um from bottom (poly, diff, tap, li, met1) to top."""
    cell = layout.create_cell(name or f"stack_{bottom}_{top}_{NM(width)}x{NM(height)}")
    shapes = draw_via_stack(cell, bottom, top, db.Box(0, 0, NM(width), NM(height)))
    return Prim(cell, {"bottom": [(_PLATES[bottom], box) for box in shapes[_PLATES[bottom]]],
                       "top": [(_PLATES[top], box) for box in shapes[_PLATES[top]]]})


# ---- finger arrays --------------------------------------------------------------------------------------------

def mos_array(layout, polarity, thick, w, l, nf, name=None, standalone=True, tied=False):
    """nf fingers of width w and length l (um) sharing source/drain columns: source, drain, source, ...
    tied draws every column as a source (a MOS capacitor whose drain is its source): no drain terminal.

    polarity "n" or "p"; thick draws a g5v0d10v5 device (under HVI, with HVNTM on the NMOS), else an 01v8
    device. standalone adds what a guard group draws for the whole group otherwise: HVI around a thick device
    and the n-well of a PMOS. Terminals: g, d, s (li1, met1, and met2 pads on g and d) and gate (poly over
    diffusion, one box a finger).
    """
    if polarity not in ("n", "p"):
        raise LayoutError(f"polarity {polarity!r}: n or p")
    W, L = NM(w), NM(l)
    nf = int(nf)
    if nf < 1:
        raise LayoutError(f"{nf} fingers")
    if W < NM(tech.MOS_W_MIN):
        raise LayoutError(f"finger width {w} um is below {tech.MOS_W_MIN} um (diff/tap.2)")
    if L < NM(tech.MV_GATE_L_MIN if thick else tech.POLY_WIDTH):
        raise LayoutError(f"gate length {l} um is below the {'thick' if thick else 'thin'}-oxide minimum")
    pitch = L + COLUMN
    length = 2 * END + nf * L + (nf - 1) * COLUMN
    cell = layout.create_cell(name or f"{polarity}mos_{'hv' if thick else 'lv'}_w{W}_l{L}_nf{nf}")
    terminals = {"g": [], "d": [], "s": [], "gate": []}

    diff = draw(cell, tech.DIFF, db.Box(0, 0, length, W))
    gates = [END + index * pitch for index in range(nf)]
    columns = [END - COLUMN // 2 + index * pitch for index in range(nf + 1)]

    # Contacts down each column, li1 over them; mcons from the top down (the drain's via sits on the top one).
    licon_y = spread(LICON_DIFF_1D, W - LICON_DIFF_1D, LICON, LICON_SPACE)
    mcon_tops = list(range(W - LICON_DIFF_1D, LICON_DIFF_1D + MCON - 1, -(MCON + MCON_SPACE)))
    mcon_low = mcon_tops[-1] - MCON
    li_bottom = min(licon_y[0] - LI_1D, mcon_low)
    li_top = max(licon_y[-1] + LICON + LI_1D, mcon_tops[0])
    via_y = mcon_tops[0] - MCON // 2  # centre of the top mcon and of the drain's via
    drain_m1_top = via_y + VIA // 2 + M1_VIA_1D
    drain_m1_bottom = min(mcon_low - M1_MCON_1D, drain_m1_top - -(-M1_AREA // PAD))
    drain_m1_bottom = _snap(drain_m1_bottom)
    for index, x in enumerate(columns):
        for y in licon_y:
            draw(cell, tech.LICON, db.Box(x - LICON // 2, y, x + LICON // 2, y + LICON))
        for top in mcon_tops:
            draw(cell, tech.MCON, db.Box(x - MCON // 2, top - MCON, x + MCON // 2, top))
        li = draw(cell, tech.LI, db.Box(x - LICON // 2, li_bottom, x + LICON // 2, li_top))
        if index % 2 == 0 or tied:  # source
            top = mcon_tops[0] + M1_MCON_1D
            bottom = _snap(min(mcon_low - M1_MCON_1D, top - -(-M1_AREA // (MCON + 2 * M1_MCON))))
            m1 = draw(cell, tech.MET1, db.Box(x - MCON // 2 - M1_MCON, bottom, x + MCON // 2 + M1_MCON, top))
            terminals["s"] += [(tech.LI, li), (tech.MET1, m1)]
        else:
            m1 = draw(cell, tech.MET1, db.Box(x - PAD // 2, drain_m1_bottom, x + PAD // 2, drain_m1_top))
            via(cell, x, via_y)
            pad = draw(cell, tech.MET2, db.Box(x - PAD // 2, via_y - VIA // 2 - M2_VIA_1D,
                                               x + PAD // 2, via_y + VIA // 2 + M2_VIA_1D))
            terminals["d"] += [(tech.LI, li), (tech.MET1, m1), (tech.MET2, pad)]

    # Gate contacts: one on each finger, above the diffusion, clear of the column li1 and met1.
    pc_gap = max(NM(tech.PC_PDIFF_SPACE if polarity == "p" else tech.PC_DIFF_SPACE),
                 li_top - W + LI_SPACE,
                 drain_m1_top - W + M1_SPACE + (PAD - LICON) // 2)
    pc_y = W + pc_gap
    pcs = [gate + _snap((L - LICON) // 2) for gate in gates]
    for x in pcs:
        draw(cell, tech.LICON, db.Box(x, pc_y, x + LICON, pc_y + LICON))
    x_g = columns[0]  # the gate's exit, over the first source column
    mcons = [x_g - MCON // 2]
    for x in pcs:
        if x >= mcons[-1] + MCON + MCON_SPACE:
            mcons.append(x)
    for x in mcons:
        draw(cell, tech.MCON, db.Box(x, pc_y, x + MCON, pc_y + LICON))
    gate_li = draw(cell, tech.LI, db.Box(min(x_g - MCON // 2, pcs[0] - LI_1D), pc_y,
                                         max(pcs[-1] + LICON + LI_1D, mcons[-1] + MCON), pc_y + LICON))
    gate_m1 = draw(cell, tech.MET1, db.Box(x_g - VIA // 2 - M1_VIA_1D, pc_y - (PAD - LICON) // 2,
                                           max(mcons[-1] + MCON + M1_MCON_1D, x_g + VIA // 2 + M1_VIA_1D),
                                           pc_y + LICON + (PAD - LICON) // 2))
    gate_via = draw(cell, tech.VIA, db.Box(x_g - VIA // 2, pc_y + (LICON - VIA) // 2,
                                           x_g + VIA // 2, pc_y + (LICON + VIA) // 2))
    gate_pad = draw(cell, tech.MET2, db.Box(x_g - PAD // 2, gate_via.bottom - M2_VIA_1D,
                                            x_g + PAD // 2, gate_via.top + M2_VIA_1D))
    terminals["g"] += [(tech.LI, gate_li), (tech.MET1, gate_m1), (tech.MET2, gate_pad)]

    # Poly: the fingers, with their end cap on the source side, and a bar over the contacts.
    bar_top = pc_y + LICON + LICON_POLY
    for gate in gates:
        draw(cell, tech.POLY, db.Box(gate, -POLY_END, gate + L, bar_top))
        terminals["gate"].append((tech.POLY, db.Box(gate, 0, gate + L, W)))
    bar = db.Box(min(gates[0], pcs[0] - LICON_POLY_1D), pc_y - LICON_POLY,
                 max(gates[-1] + L, pcs[-1] + LICON + LICON_POLY_1D), bar_top)
    draw(cell, tech.POLY, bar)
    npc = draw(cell, tech.NPC, db.Box(pcs[0] - NPC_ENCL, pc_y - NPC_ENCL, pcs[-1] + LICON + NPC_ENCL,
                                      pc_y + LICON + NPC_ENCL))

    implant = tech.NSDM if polarity == "n" else tech.PSDM
    draw(cell, implant, grown(diff, SDM_ENCL))
    if thick and polarity == "n":
        draw(cell, tech.HVNTM, grown(diff, HVNTM_ENCL))
    if standalone:
        well = grown(diff, NM(tech.NWELL_MV_ENCL if thick else tech.NWELL_LV_ENCL))
        if polarity == "p":
            draw(cell, tech.NWELL, well)
        if thick:  # the whole of a thick-oxide n-well lies under HVI (nwell.9)
            draw(cell, tech.HVI, well if polarity == "p" else grown(diff, HVI_ENCL))

    poly_box = db.Box(bar.left, -POLY_END, bar.right, bar_top)
    li_box = gate_li + db.Box(columns[1] - LICON // 2, li_bottom, columns[-1] + LICON // 2, li_top)
    m1_box = gate_m1 + db.Box(columns[1] - PAD // 2, drain_m1_bottom, columns[-1] + PAD // 2, drain_m1_top)
    # What the ring must keep clear of (its inner edge), source straps aside: they run into the ring.
    keepout = db.Box(diff).enlarged(RING_SPACE, RING_SPACE)
    pc_box = db.Box(pcs[0], pc_y, pcs[-1] + LICON, pc_y + LICON)
    for box, space in ((poly_box, POLY_TAP), (li_box, LI_SPACE), (m1_box, M1_SPACE),
                       (npc, NM(tech.LICON_NPC_SPACE)), (pc_box, NM(tech.PC_PDIFF_SPACE))):
        keepout += grown(box, space)
    info = {"length": length, "W": W, "L": L, "nf": nf, "polarity": polarity, "thick": thick,
            "exits": {"g": [x_g], "d": [] if tied else columns[1::2]}, "keepout": keepout, "diff": diff}
    return Prim(cell, terminals, info)


# ---- guard rings ------------------------------------------------------------------------------------------------

def _region(shape):
    region = shape.dup() if isinstance(shape, db.Region) else db.Region(shape)
    return region.merged()


def _ring_cuts(cell, layer, ring, inner, size, space, along):
    """Cuts of one layer all round a ring of width RING around inner (regions), centred across the ring, with
    the ring reaching at least along beyond each cut in the ring's direction (licon.7, li.5, m1.5). Each side
    of inner gets a row of cuts that runs on into the corners where the ring turns outward; a cut is kept
    only where the ring holds it with that margin, clear of every cut already placed (the horizontal rows
    first)."""
    across = (RING - size) // 2
    rows, columns = [], []
    for polygon in inner.each():
        for edge in polygon.each_edge():
            x0, x1 = sorted((edge.p1.x, edge.p2.x))
            y0, y1 = sorted((edge.p1.y, edge.p2.y))
            if y0 == y1:
                sides = [db.Box(x0, y0, x1, y0 + RING), db.Box(x0, y0 - RING, x1, y0)]
                strip = next(box for box in sides if (db.Region(box) & inner).is_empty())
                for x in spread(x0 - RING + along, x1 + RING - along, size, space):
                    rows.append(db.Box(x, strip.bottom + across, x + size, strip.bottom + across + size))
            else:
                sides = [db.Box(x0, y0, x0 + RING, y1), db.Box(x0 - RING, y0, x0, y1)]
                strip = next(box for box in sides if (db.Region(box) & inner).is_empty())
                for y in spread(y0 - RING + along, y1 + RING - along, size, space):
                    columns.append(db.Box(strip.left + across, y, strip.left + across + size, y + size))
    placed = db.Region()
    cuts = []
    for cut, margin in [(cut, (along, across)) for cut in rows] + [(cut, (across, along)) for cut in columns]:
        if not (db.Region(grown(cut, *margin)) - ring).is_empty():
            continue
        if not placed.interacting(db.Region(grown(cut, space - 1))).is_empty():
            continue
        placed.insert(cut)
        cuts.append(draw(cell, layer, cut))
    return cuts


def guard_ring(layout, kind, inner, thick, name=None, nwell=True):
    """A closed tap ring of width RING around inner (a box or a rectilinear region, nm): kind "p" (P-tap under
    psdm, on VSS) or "n" (N-tap under nsdm, drawn inside its own n-well unless nwell is False). The ring
    carries licon, li1, mcon and met1 all round. Terminals: tap, li, met1 (the ring's polygons) and nwell."""
    if kind not in ("n", "p"):
        raise LayoutError(f"ring kind {kind!r}: n or p")
    inner = _region(inner)
    box = inner.bbox()
    cell = layout.create_cell(name or f"{kind}tap_ring_{box.width()}x{box.height()}")
    outer = inner.sized(RING)
    ring = outer - inner
    terminals = {}
    for layer, key in ((tech.TAP, "tap"), (tech.LI, "li"), (tech.MET1, "met1")):
        draw(cell, layer, ring)
        terminals[key] = [(layer, polygon) for polygon in ring.each()]
    draw(cell, tech.PSDM if kind == "p" else tech.NSDM, outer.sized(SDM_ENCL) - inner.sized(-SDM_ENCL))
    _ring_cuts(cell, tech.LICON, ring, inner, LICON, LICON_SPACE, max(LICON_TAP_1D, LI_1D))
    _ring_cuts(cell, tech.MCON, ring, inner, MCON, MCON_SPACE, M1_MCON_1D)
    terminals["nwell"] = []
    if kind == "n" and nwell:
        well = outer.sized(NM(tech.NWELL_MV_ENCL if thick else tech.NWELL_LV_ENCL))
        draw(cell, tech.NWELL, well)
        terminals["nwell"] = [(tech.NWELL, polygon) for polygon in well.each()]
    return Prim(cell, terminals, {"inner": inner, "outer": outer, "kind": kind, "thick": thick})


# ---- guarded groups: finger arrays in one ring ---------------------------------------------------------------

def guarded_group(layout, name, arrays, thick, flip=False, inner=None, source_rail=False):
    """Finger arrays side by side in one tap ring: arrays is a list of (label, Prim, x) with the arrays all of
    one polarity; the ring is a P-tap for NMOS and an N-tap (in its n-well) for PMOS. flip mirrors the arrays
    about y = 0 (sources up, gates down). inner (a box or a rectilinear region, nm) is the ring's inner edge,
    which must hold every array's keepout; without it the ring is the keepouts' bounding box. The device
    implant, the thick NMOS's tip implant and the thick-oxide marker follow the ring's outline.

    Without source_rail every source strap is extended into the ring, which is then the source rail. With it
    each source column ends in a via and a met2 stub over the ring's source side, where the cell draws a met2
    source rail, and the ring carries only the bodies.

    Terminals: LABEL.g, LABEL.d, LABEL.s, LABEL.gate and the ring's tap, li, met1, nwell. info["exits"] lists
    (label, terminal, x, met2 pad) of each met2 exit."""
    if not arrays:
        raise LayoutError(f"{name}: no arrays")
    polarities = {prim.info["polarity"] for _label, prim, _x in arrays}
    if len(polarities) != 1:
        raise LayoutError(f"{name}: NMOS and PMOS in one ring")
    polarity = polarities.pop()
    cell = layout.create_cell(name)
    keepouts = db.Region()
    placed = []
    for label, prim, x in arrays:
        trans = db.Trans(db.Trans.M0, x, 0) if flip else db.Trans(x, 0)
        cell.insert(db.CellInstArray(prim.cell.cell_index(), trans))
        keepouts.insert(prim.info["keepout"].transformed(trans))
        placed.append((label, prim, trans))
    for (_a, first, t1), (_b, second, t2) in zip(placed, placed[1:]):
        gap = second.info["diff"].transformed(t2).left - first.info["diff"].transformed(t1).right
        if gap < array_space(thick):
            raise LayoutError(f"{name}: arrays {gap} nm apart")
    if inner is None:
        need = db.Region(keepouts.bbox())
    else:
        need = _region(inner)
        if not (keepouts - need).is_empty():
            raise LayoutError(f"{name}: the ring's inner edge cuts into an array's keepout")
    ring = guard_ring(layout, "p" if polarity == "n" else "n", need, thick, name=f"{name}_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    terminals = {key: list(value) for key, value in ring.terminals.items()}
    exits = []
    baseline = need.bbox()
    middle = baseline.top + RING // 2 if flip else baseline.bottom - RING // 2
    for label, prim, trans in placed:
        for key in ("g", "d", "s", "gate"):
            terminals[f"{label}.{key}"] = [(layer, box.transformed(trans)) for layer, box in prim.terminals[key]]
        if source_rail:
            for layer, box in terminals[f"{label}.s"]:
                if layer == tech.MET1:
                    _source_via(cell, box, baseline, flip)
        else:
            for layer, box in terminals[f"{label}.s"]:  # source straps into the ring
                draw(cell, layer, db.Box(box.left, min(box.bottom, middle), box.right, max(box.top, middle)))
        for key in ("g", "d"):
            pads = [box for layer, box in terminals[f"{label}.{key}"] if layer == tech.MET2]
            exits += [(label, key, pad.center().x, pad) for pad in pads]
    draw(cell, tech.NSDM if polarity == "n" else tech.PSDM, need.sized(SDM_ENCL - RING_SPACE))
    if thick:
        if polarity == "n":
            draw(cell, tech.HVNTM, need.sized(HVNTM_ENCL - RING_SPACE))
        draw(cell, tech.HVI, ring.info["outer"].sized(NM(tech.NWELL_MV_ENCL) if polarity == "p" else HVI_ENCL))
    xs = sorted(x for _l, _k, x, _p in exits)
    for a, b in zip(xs, xs[1:]):
        if b - a < PAD + NM(tech.M2_SPACE):
            raise LayoutError(f"{name}: met2 exits {b - a} nm apart")
    info = {"inner": need, "outer": ring.info["outer"], "polarity": polarity, "thick": thick, "flip": flip,
            "exits": exits, "ring": ring}
    return Prim(cell, terminals, info)


def _source_via(cell, strap, inner, flip):
    """A source column's way to the source rail: a via pad at the strap's ring end, kept M1_SPACE inside the
    ring's inner edge, and a met2 stub from it to the ring's outer edge (inner is the ring's inner box)."""
    height = VIA + 2 * M1_VIA_1D
    x = strap.center().x
    if flip:
        top = min(strap.top, inner.top - NM(tech.M1_SPACE))
        pad = db.Box(x - PAD // 2, top - height, x + PAD // 2, top)
        stub = db.Box(pad.left, pad.bottom, pad.right, inner.top + RING)
    else:
        bottom = max(strap.bottom, inner.bottom + NM(tech.M1_SPACE))
        pad = db.Box(x - PAD // 2, bottom, x + PAD // 2, bottom + height)
        stub = db.Box(pad.left, inner.bottom - RING, pad.right, pad.top)
    draw(cell, tech.MET1, pad)
    via(cell, x, pad.center().y)
    draw(cell, tech.MET2, stub)


def array_space(thick):
    """Least space between two finger arrays side by side in one ring (diff/tap.15a thick, difftap.3 thin), nm."""
    return NM(tech.DIFF_MV_SPACE if thick else tech.DIFFTAP_SPACE)


def slots(widths, thick):
    """x of each array placed side by side at the least spacing (diff/tap.15a thick, diff/tap.3 thin), nm."""
    space = array_space(thick)
    xs, x = [], 0
    for width in widths:
        xs.append(x)
        x += width + space
    return xs


def cross_coupled_pair(layout, name, first, second, thick=True, flip=True, xs=None, inner=None):
    """The latch's cross-coupled PMOS pair in one N-tap ring: first and second are Devices whose drains are each
    other's gates. Drawn gates-down (flip) with first on the left; the crossing itself (first's drain to
    second's gate and back) is made where the pair's four met2 exits meet the cell's channel."""
    if not (first.d == second.g and second.d == first.g):
        raise LayoutError(f"{first.name} and {second.name} are not cross-coupled")
    return device_group(layout, name, [first, second], thick, flip, xs, inner)


def inverter_chain_half(layout, name, devices, thick=True, flip=False, xs=None, inner=None):
    """One half (all NMOS or all PMOS) of a tapered inverter chain in one ring, stage after stage left to
    right; each stage's input is the previous stage's output."""
    for before, after in zip(devices, devices[1:]):
        if after.g != before.d:
            raise LayoutError(f"{after.name}'s input {after.g} is not {before.name}'s output {before.d}")
    return device_group(layout, name, devices, thick, flip, xs, inner)


def device_group(layout, name, devices, thick, flip=False, xs=None, inner=None, source_rail=False):
    """Any devices of one polarity in one ring (the input stage's halves, a latch's pull-downs). A device whose
    drain is its source (a MOS capacitor) has every column on the source rail (or strapped into the ring),
    which must be the ring's net."""
    for device in devices:
        if device.d == device.s and device.s != device.b:
            raise LayoutError(f"{device.name}: drain and source on {device.s}, not on its ring's net {device.b}")
    arrays = [(device.name, mos_array(layout, device.polarity, thick, device.w, device.l, device.nf,
                                      name=f"{name}_{device.name}", standalone=False, tied=device.d == device.s))
              for device in devices]
    xs = xs or slots([prim.info["length"] for _n, prim in arrays], thick)
    return guarded_group(layout, name, [(label, prim, x) for (label, prim), x in zip(arrays, xs)], thick, flip, inner,
                         source_rail)


def junctions(w, nf):
    """(ad, as, pd, ps) of one finger of an nf-finger array of width w um, in um^2 and um, as mos_array draws it:
    the outer columns reach END beyond their gates, the inner ones COLUMN between two gates; sources in the
    even columns. Each column's area and its whole perimeter (gate edges included, as Magic's extraction counts
    them) are shared out evenly over the fingers, since the netlist writes one instance with m = nf."""
    nf = int(nf)
    widths = [END if index in (0, nf) else COLUMN for index in range(nf + 1)]
    W = NM(w)
    area = {"s": 0, "d": 0}
    perimeter = {"s": 0, "d": 0}
    for index, width in enumerate(widths):
        side = "s" if index % 2 == 0 else "d"
        area[side] += width * W
        perimeter[side] += 2 * (width + W)
    um2, um = 1e-6, 1e-3  # nm^2 and nm in um^2 and um
    return (area["d"] * um2 / nf, area["s"] * um2 / nf, perimeter["d"] * um / nf, perimeter["s"] * um / nf)


def array_length(w, l, nf):
    """Diffusion length (nm) of an nf-finger array of gate length l um: what mos_array draws."""
    return 2 * END + int(nf) * NM(l) + (int(nf) - 1) * COLUMN
