"""Floorplan of a level-shifter cell, worked out by arithmetic before anything is drawn.

Devices of one polarity, oxide and body net share a guard ring. Rings stand in two rows: the thick-oxide
PMOS ring (in its HV n-well, sources up onto VDDH) along the top, and every other ring along the bottom
(sources down), the thin-oxide rings first at the left end so that the thin n-well sits far from the HV one.
Each ring follows the skyline of its own devices, so that it is no taller over a small device than that
device needs. Between the rows runs the routing channel: each gate and drain leaves its ring on met2 and
each net runs on a met1 track, placed as low as the rings beneath it and the tracks already placed allow,
so that the channel is only as tall as its tracks at each place. Every device is folded into as many
fingers as keep it within its row's height, and the row heights are chosen to give the least cell area.
Within a block whose NMOS and PMOS lists have equal length (the latch, the chain), each NMOS stands under
its PMOS partner, so that their shared nets leave in line.
"""

import dataclasses
import functools
import math

import klayout.db as db

from . import primitives as P
from . import tech

NM = tech.nm
TRACK_SPACE = 200  # between tracks where a line from below and one from above end in one met2 column
CHANNEL_MARGIN = NM(tech.M1_SPACE)  # from a ring's met1 to the nearest track
RAIL_OUT = 210  # how far a rail reaches beyond its rings (the rail is 0.5 um wide)
OUTPUT_TRACK = 400  # the output's track, wider than a via pad for the load's current
CANDIDATES = 8  # row-height pairs ranked by the quick estimate, then planned in full
STEPS = 4  # how far the local search moves each height among its choices
VALLEY = 2600  # a dip in a ring's skyline narrower than this is filled: its n-well or marker would make a notch


class FloorplanError(ValueError):
    """A circuit this floorplan cannot place or route."""


@dataclasses.dataclass
class Ring:
    """One guard ring and the devices in it, as planned: xs are the arrays' diffusion left edges (nm, cell
    coordinates); inner is the ring's inner edge (a region) in its row's coordinates (diffusion bottoms at
    y = 0, or tops at y = 0 when flipped); dy moves the row into the cell."""
    name: str
    polarity: str
    thick: bool
    body: str
    row: str
    devices: list
    xs: list = dataclasses.field(default_factory=list)
    inner: db.Region = None
    dy: int = 0

    @property
    def flip(self):
        return self.row == "top"

    @property
    def tap(self):
        return "p" if self.polarity == "n" else "n"

    def outer(self):
        """The ring's outer edge in the cell (a region)."""
        return self.inner.sized(P.RING).moved(0, self.dy)

    def halo(self):
        """How far the ring's own layers reach beyond its outer edge: well, marker or implant."""
        if self.tap == "n":
            return NM(tech.NWELL_MV_ENCL if self.thick else tech.NWELL_LV_ENCL)
        return P.HVI_ENCL if self.thick else P.SDM_ENCL


@dataclasses.dataclass
class Plan:
    """The whole floorplan: rings, exits [(net, x, side, pad box)], each net's track {net: box}, and the cell's
    box (nm)."""
    rings: list
    exits: list
    tracks: dict
    box: db.Box
    row_heights: tuple

    @property
    def area_um2(self):
        return self.box.width() * self.box.height() * tech.DBU ** 2


# ---- rings and folding ----------------------------------------------------------------------------------

def _stem(group):
    for suffix in ("_n", "_p"):
        if group.endswith(suffix):
            return group[: -len(suffix)]
    return group


def rings(circuit):
    """The circuit's rings, unplaced, in row order: [Ring] with the devices in circuit order."""
    found = {}
    for device in circuit.devices:
        key = (device.polarity, device.thick, device.b)
        found.setdefault(key, []).append(device)
    out = []
    for (polarity, thick, body), devices in found.items():
        row = "top" if polarity == "p" and thick else "bottom"
        name = f"{'hv' if thick else 'lv'}_{polarity}_{body.lower()}"
        out.append(Ring(name, polarity, thick, body, row, devices))
    # thin oxide first, PMOS before NMOS, so that the thin n-well stands at the far left
    out.sort(key=lambda ring: (ring.row, ring.thick, ring.polarity != "p"))
    tops = [ring for ring in out if ring.row == "top"]
    if len(tops) > 1 or sum(ring.thick for ring in out if ring.row == "bottom") > 1:
        raise FloorplanError("one thick-oxide ring of each polarity is expected")
    return out


def total_nm(device):
    return round(device.w * device.nf / tech.DBU)


def fold(device, height):
    """device with its total width in the fewest fingers no wider than height (nm), each on the 5 nm grid."""
    total = total_nm(device)
    fingers = max(1, min(math.ceil(total / height - 1e-9), total // NM(tech.MOS_W_MIN)))
    width = round(total / fingers / 5) * 5
    return dataclasses.replace(device, w=round(width * tech.DBU, 3), nf=fingers)


def heights(devices):
    """Every row height at which the fold of devices changes: each total width split into whole fingers, down
    to the kit's least finger width."""
    found = set()
    for device in devices:
        total = total_nm(device)
        for fingers in range(1, total // NM(tech.MOS_W_MIN) + 1):
            found.add(-(-total // fingers))
    return sorted(found)


@functools.lru_cache(maxsize=None)
def array_facts(polarity, thick, w_nm, l_nm, nf, tied):
    """(length, keepout box, gate exits, drain exits) of one finger array as mos_array draws it (nm, relative
    to its diffusion's lower left), from a drawing in a scratch layout."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    prim = P.mos_array(layout, polarity, thick, w_nm * tech.DBU, l_nm * tech.DBU, nf, standalone=False, tied=tied)
    info = prim.info
    pads = {key: [box for layer, box in prim.terminals[key] if layer == tech.MET2] for key in ("g", "d")}
    return info["length"], info["keepout"], tuple(pads["g"]), tuple(pads["d"])


def _facts(device, thick):
    return array_facts(device.polarity, thick, NM(device.w), NM(device.l), device.nf, device.d == device.s)


def _mirrored(box, flip):
    return db.Box(box.left, -box.top, box.right, -box.bottom) if flip else box


# ---- placement ------------------------------------------------------------------------------------------

def _well(ring):
    """How far a ring's n-well reaches beyond its outer edge, or None for a P-tap ring."""
    if ring.tap == "p":
        return None
    return NM(tech.NWELL_MV_ENCL if ring.thick else tech.NWELL_LV_ENCL)


def _gap(first, second):
    """Least space between the outer edges of two rings, side by side or one above the other (nm)."""
    if first.tap == second.tap and first.thick == second.thick and (first.tap == "p" or first.body == second.body):
        return NM(tech.DIFFTAP_SPACE)  # one implant and one well, bridged or merged
    gaps = [NM(tech.DIFFTAP_SPACE)]
    if _well(first) is not None and _well(second) is not None:
        space = NM(tech.NWELL_HV_SPACE if first.thick or second.thick else tech.NWELL_SPACE)  # nwell.8, 2a
        gaps.append(_well(first) + space + _well(second))
    for well_ring, tap_ring in ((first, second), (second, first)):
        if _well(well_ring) is None or tap_ring.tap != "p":
            continue
        well = _well(well_ring)
        if well_ring.thick:
            gaps.append(NM(tech.MV_NWELL_DIFF_PTAP_SPACE))  # diff/tap.20 + 17, 19
        elif tap_ring.thick:
            gaps += [well + NM(tech.MVDIFF_LVNWELL_SPACE),  # MV P-tap to a thin n-well
                     well + NM(tech.HVI_NWELL_SPACE) + P.HVI_ENCL]  # hvi.5
        else:
            gaps.append(well + NM(tech.PTAP_NWELL_SPACE))  # diff/tap.11
    if first.thick != second.thick:
        gaps += [NM(tech.HVI_LVDIFF_SPACE) + P.HVI_ENCL,  # diff/tap.23 + 22
                 NM(tech.DIFF_LV_MV_SPACE)]  # the same, as Magic checks it
    return max(gaps)


def _place(rows):
    """Sets each ring's xs: bottom-row rings from the left, the thick rings of both rows side by side, their
    paired blocks in line."""
    bottom = [ring for ring in rows if ring.row == "bottom"]
    top = [ring for ring in rows if ring.row == "top"]
    space = {thick: P.array_space(thick) for thick in (True, False)}
    start = P.RING + P.RING_SPACE  # a ring's outer edge to its first diffusion

    def pack(ring, x):
        ring.xs = []
        for device in ring.devices:
            ring.xs.append(x)
            x += _facts(device, ring.thick)[0] + space[ring.thick]
        return x - space[ring.thick]

    cursor, last = 0, None
    for ring in bottom:
        if ring.thick and top:
            break
        outer_left = 0 if last is None else cursor + _gap(last, ring)
        cursor = pack(ring, outer_left + start) + start
        last = ring
    joint = [ring for ring in bottom if ring.thick] if top else []
    if not joint:
        for ring in top:
            pack(ring, start)
        return
    lower, upper = joint[0], top[0]
    x_low = (0 if last is None else cursor + _gap(last, lower)) + start
    x_up = start
    lower.xs, upper.xs = [None] * len(lower.devices), [None] * len(upper.devices)
    blocks = list(dict.fromkeys(_stem(device.group) for device in lower.devices + upper.devices))
    for block in blocks:
        ns = [index for index, device in enumerate(lower.devices) if _stem(device.group) == block]
        ps = [index for index, device in enumerate(upper.devices) if _stem(device.group) == block]
        if len(ns) == len(ps):
            for n, p in zip(ns, ps):
                x = max(x_low, x_up)
                lower.xs[n] = upper.xs[p] = x
                x_low = x + _facts(lower.devices[n], True)[0] + space[True]
                x_up = x + _facts(upper.devices[p], True)[0] + space[True]
        else:
            for n in ns:
                lower.xs[n] = x_low
                x_low += _facts(lower.devices[n], True)[0] + space[True]
            for p in ps:
                upper.xs[p] = x_up
                x_up += _facts(upper.devices[p], True)[0] + space[True]


def _skyline(spans):
    """[(left, right, height)] covering spans [(left, right, height)] with the greatest height at each place
    (the least of all where none is), then each dip narrower than VALLEY raised to the lower of its
    neighbours."""
    edges = sorted({x for left, right, _h in spans for x in (left, right)})
    least = min(h for _a, _b, h in spans)
    steps = []
    for left, right in zip(edges, edges[1:]):
        height = max((h for a, b, h in spans if a < right and b > left), default=least)
        if steps and steps[-1][2] == height:
            steps[-1] = (steps[-1][0], right, height)
        else:
            steps.append((left, right, height))
    changed = True
    while changed:
        changed = False
        for index in range(1, len(steps) - 1):
            left, right, height = steps[index]
            low = min(steps[index - 1][2], steps[index + 1][2])
            if height < low and right - left < VALLEY:
                steps[index] = (left, right, low)
                changed = True
        merged = []
        for step in steps:
            if merged and merged[-1][2] == step[2]:
                merged[-1] = (merged[-1][0], step[1], step[2])
            else:
                merged.append(step)
        steps = merged
    return steps


def _inner(ring):
    """The ring's inner edge in row coordinates: RING_SPACE beyond the diffusions on the source side, so that
    the bottoms (or flipped tops) of one row line up, and on the gate side the skyline of the arrays'
    keepouts."""
    spans = []
    for device, x in zip(ring.devices, ring.xs):
        keepout = _mirrored(_facts(device, ring.thick)[1], ring.flip).moved(x, 0)
        spans.append((keepout.left, keepout.right, -keepout.bottom if ring.flip else keepout.top))
    region = db.Region()
    for left, right, height in _skyline(spans):
        region.insert(db.Box(left, -height, right, P.RING_SPACE) if ring.flip else
                      db.Box(left, -P.RING_SPACE, right, height))
    return region.merged()


def route(exits, ports):
    """The order of the channel's nets: exits [(net, x, side)], side "bottom" or "top". Nets are dealt to tracks
    left-edge first, a net whose exit from below stands in one met2 column with another net's exit from above
    taking the earlier track. Returns ({net: track}, {net: (left, right)}); nets are placed in track order."""
    pins = {}
    for net, x, side in exits:
        pins.setdefault(net, []).append((x, side))
    reach = P.VIA // 2 + P.M1_VIA_1D  # a track runs this far beyond its outermost via
    nets = [net for net, found in pins.items() if len(found) > 1 or net in ports]
    span = {net: (min(x for x, _s in pins[net]) - reach, max(x for x, _s in pins[net]) + reach) for net in nets}
    below = {net: set() for net in nets}
    for a in nets:
        for b in nets:
            if a != b and any(abs(xa - xb) < P.PAD + NM(tech.M2_SPACE)
                              for xa, sa in pins[a] if sa == "bottom" for xb, sb in pins[b] if sb == "top"):
                below[b].add(a)
    track, count, left = {}, 0, sorted(nets, key=lambda net: (span[net][0], net))
    while left:
        done, right = set(track), None
        for net in list(left):
            if below[net] <= done and (right is None or span[net][0] >= right + TRACK_SPACE):
                track[net], right = count, span[net][1]
                left.remove(net)
        if right is None:
            raise FloorplanError(f"the channel cannot order the tracks of {', '.join(left)} (a cycle of exits)")
        count += 1
    return track, span


def _reach(region, left, right, top_side):
    """The highest top (top_side) or lowest bottom of region's pieces that come within CHANNEL_MARGIN of the
    columns left..right; None when none does."""
    found = None
    for polygon in region.each():
        for piece in db.Region(polygon).decompose_convex_to_region().each():
            box = piece.bbox()
            if box.right + CHANNEL_MARGIN <= left or box.left - CHANNEL_MARGIN >= right:
                continue
            value = box.top if top_side else box.bottom
            if found is None or (value > found if top_side else value < found):
                found = value
    return found


def _arrange(circuit, rows, row_heights):
    """The full plan of rows (rings with folded devices): places them, routes the channel, and stacks them."""
    _place(rows)
    for ring in rows:
        ring.inner = _inner(ring)
    bottom = [ring for ring in rows if ring.row == "bottom"]
    top = [ring for ring in rows if ring.row == "top"]
    for ring in bottom:
        ring.dy = P.RING_SPACE + P.RING  # outer bottoms at y = 0

    exits = []
    for ring in rows:
        for device, x in zip(ring.devices, ring.xs):
            _length, _keepout, gates, drains = _facts(device, ring.thick)
            for key, pads in (("g", gates), ("d", drains)):
                for pad in pads:
                    box = _mirrored(pad, ring.flip).moved(x, 0)
                    exits.append((getattr(device, key), box.center().x, ring.row, box, ring))
    ports = set(circuit.ports)
    wide = {device.d: OUTPUT_TRACK for device in circuit.devices if device.d in ports and device.d != device.s}
    track, span = route([(net, x, side) for net, x, side, _b, _r in exits], ports)

    # each net as low as the rings beneath it and the nets placed before it allow
    near = P.PAD + NM(tech.M2_SPACE)
    below_rings = db.Region()
    for ring in bottom:
        below_rings += ring.outer()
    ends = {}
    for net, x, side, _b, _r in exits:
        ends.setdefault((net, side), []).append(x)
    tracks = {}
    for net in sorted(track, key=lambda name: (track[name], span[name][0], name)):
        left, right = span[net]
        floor = _reach(below_rings, left, right, True)
        y = (floor if floor is not None else 0) + CHANNEL_MARGIN
        for other, box in tracks.items():
            if box.right + TRACK_SPACE <= left or box.left - TRACK_SPACE >= right:
                continue
            meet = any(abs(a - b) < near for a in ends.get((other, "bottom"), []) for b in ends.get((net, "top"), []))
            y = max(y, box.top + (TRACK_SPACE if meet else NM(tech.M1_SPACE)))
        tracks[net] = db.Box(left, y, right, y + wide.get(net, P.PAD))

    # the top row as low as its tracks and the spacing rules to the bottom row allow
    for ring in top:
        ring.dy = 0
        relative = ring.outer()
        lowest = None
        for net, box in tracks.items():
            bottom_edge = _reach(relative, box.left, box.right, False)
            if bottom_edge is not None:
                need = box.top + CHANNEL_MARGIN - bottom_edge
                lowest = need if lowest is None else max(lowest, need)
        for low in bottom:
            gap = _gap(low, ring)
            for polygon in low.outer().each():
                for piece in db.Region(polygon).decompose_convex_to_region().each():
                    box = piece.bbox()
                    bottom_edge = _reach(relative, box.left - gap + CHANNEL_MARGIN, box.right + gap - CHANNEL_MARGIN,
                                         False)
                    if bottom_edge is not None:
                        need = box.top + gap - bottom_edge
                        lowest = need if lowest is None else max(lowest, need)
        ring.dy = lowest or 0
    placed = [(net, x, side, box.moved(0, ring.dy)) for net, x, side, box, ring in exits]

    box = db.Box()
    for ring in rows:
        outer = ring.outer().bbox()
        box += P.grown(outer, ring.halo())
        box += (db.Box(outer.left, outer.bottom - RAIL_OUT, outer.right, outer.bottom) if ring.row == "bottom"
                else db.Box(outer.left, outer.top, outer.right, outer.top + RAIL_OUT))
    for track_box in tracks.values():
        box += track_box
    return Plan(rows, placed, tracks, box, row_heights)


@functools.lru_cache(maxsize=None)
def _margin(polarity, thick):
    """Height of an array's keepout beyond its diffusion (nm): the same for every width, so one drawing tells."""
    least = NM(tech.MOS_W_MIN)
    keepout = array_facts(polarity, thick, least, NM(tech.MV_GATE_L_MIN if thick else tech.POLY_WIDTH), 1, False)[1]
    return keepout.height() - least


def _quick_row(rings_of_row, height):
    """(length, height) of one row (nm) with its devices folded to height, before placement."""
    space = {thick: P.array_space(thick) for thick in (True, False)}
    length, tall = 0, 0
    for ring in rings_of_row:
        devices = [fold(device, height) for device in ring.devices]
        length += sum(P.array_length(device.w, device.l, device.nf) for device in devices)
        length += space[ring.thick] * (len(devices) - 1) + 2 * (P.RING + P.RING_SPACE) + P.RING_SPACE
        tall = max(tall, max(NM(device.w) for device in devices) + _margin(ring.polarity, ring.thick) + 2 * P.RING)
    return length, tall


def plan(circuit):
    """The floorplan of circuit with the least cell area. Every pair of heights of the two thick-oxide rows is
    estimated quickly; the best few are planned in full, and from the best of them the heights of the two
    rows and of the thin-oxide rings are moved a few steps at a time while the area falls. A short thin ring
    keeps its n-well clear of the HV n-well without pushing the top row up."""
    key = (circuit.name, tuple(circuit.ports), tuple(circuit.devices))
    if key not in _PLANS:
        _PLANS[key] = _plan(circuit)
    return _PLANS[key]


_PLANS = {}


def _plan(circuit):
    unfolded = rings(circuit)
    choices = []
    for select in (lambda ring: ring.row == "bottom" and ring.thick, lambda ring: ring.row == "top",
                   lambda ring: not ring.thick):
        devices = [device for ring in unfolded if select(ring) for device in ring.devices]
        choices.append(heights(devices) if devices else [0])
    channel = 6 * (P.PAD + TRACK_SPACE)
    found = {}

    def evaluate(chosen):
        if chosen not in found:
            height_bottom, height_top, height_thin = chosen
            rows = []
            for ring in unfolded:
                height = height_top if ring.row == "top" else height_bottom if ring.thick else height_thin
                rows.append(dataclasses.replace(ring, devices=[fold(device, height) for device in ring.devices]))
            try:
                result = _arrange(circuit, rows, chosen)
                found[chosen] = (result.box.width() * result.box.height(), chosen, result)
            except FloorplanError as error:
                found[chosen] = (math.inf, chosen, error)
        return found[chosen]

    quick = {}
    for row, heights_of_row in (("bottom", choices[0]), ("top", choices[1])):
        quick[row] = {height: _quick_row([ring for ring in unfolded if ring.row == row], height)
                      for height in heights_of_row}
    ranked = sorted((max(lb, lt) * (tb + tt + channel), hb, ht)
                    for hb, (lb, tb) in quick["bottom"].items() for ht, (lt, tt) in quick["top"].items())
    best = min(evaluate((hb, ht, min(choices[2], key=lambda height: abs(height - hb))))
               for _estimate, hb, ht in ranked[:CANDIDATES])
    improved = True
    while improved:
        improved = False
        for axis in range(3):
            here = choices[axis].index(best[1][axis])
            for index in range(max(0, here - STEPS), min(len(choices[axis]), here + STEPS + 1)):
                chosen = tuple(choices[axis][index] if a == axis else best[1][a] for a in range(3))
                trial = evaluate(chosen)
                if trial < best:
                    best, improved = trial, True
    if best[0] == math.inf:
        raise FloorplanError(f"no row heights give a routable floorplan: {best[2]}")
    return best[2]


def folded(circuit, chosen=None):
    """circuit with each device's fingers as the floorplan draws them (the schematic follows the layout)."""
    chosen = chosen or plan(circuit)
    by_name = {device.name: device for ring in chosen.rings for device in ring.devices}
    return dataclasses.replace(circuit, devices=[by_name[device.name] for device in circuit.devices])
