"""A stand-in of the electrode drive: four channels of the central cell side by side on shared supply straps."""

import argparse
import dataclasses
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import bench as B
from .. import circuit as C
from .. import netlist, wiring
from . import cells
from . import floorplan as F
from . import primitives as P
from . import tech

NM = tech.nm
NAME = "edrive4_standin"
CHANNELS = 4
SIZES = Path("designs/ls18to33_c1p2/sizes.json")
CENTRAL_CONFIG = Path("signoff/ls18to33.toml")
OUT = Path("build/standin")
EXTRACTED = Path("build/extracted")
SUPPLIES = ("VDDH", "VSS", "VDDL")
SIGNALS = ("IN", "OUT")
PORTS = [*(f"{signal}{k}" for signal in SIGNALS for k in range(CHANNELS)), "VDDL", "VDDH", "VSS"]

# A strap carries four channels' supply current where a channel's rail carries one, so it is drawn 1 um wide.
STRAP = 1000
STUB = P.RING + F.RAIL_OUT  # as wide as the rail it leaves

# Straps in the order they stand out from the channels on each side. A stub crosses the straps nearer the
# channels, so it must be on another layer than each of them.
STRAPS = {"bottom": [("VSS", tech.MET2), ("VDDL", tech.MET1)], "top": [("VDDH", tech.MET2)]}
LABEL_LAYERS = {tech.MET1: tech.MET1_LABEL, tech.MET2: tech.MET2_LABEL}

# Spacings between one channel (left) and the next (right): layer class on the left, on the right, rule, um.
# Where a rule differs between thin and thick diffusions, the largest value is taken for every diffusion and tap.
SPACINGS = [
    ("hv_nwell", "nwell", "nwell.8", tech.NWELL_HV_SPACE),
    ("nwell", "hv_nwell", "nwell.8", tech.NWELL_HV_SPACE),
    ("nwell", "nwell", "nwell.2a", tech.NWELL_SPACE),
    ("hvi", "hvi", "hvi.2a", tech.HVI_SPACE),
    ("hvi", "lv_nwell", "hvi.5", tech.HVI_NWELL_SPACE),
    ("lv_nwell", "hvi", "hvi.5", tech.HVI_NWELL_SPACE),
    ("difftap", "nwell", "hvi.5 + nsd/psd.5", tech.MVDIFF_LVNWELL_SPACE),
    ("nwell", "difftap", "hvi.5 + nsd/psd.5", tech.MVDIFF_LVNWELL_SPACE),
    ("difftap", "difftap", "diff/tap.20 + diff/tap.17", tech.MV_NWELL_DIFF_PTAP_SPACE),
    ("hvntm", "hvntm", "hvntm.2", tech.HVNTM_SPACE),
    ("nsdm", "nsdm", "nsdm.1", tech.SDM_SPACE),
    ("psdm", "psdm", "psdm.1", tech.SDM_SPACE),
    ("npc", "npc", "npc.2", tech.NPC_SPACE),
    ("poly", "poly", "poly.2", tech.POLY_SPACE),
    ("licon", "licon", "licon.2", tech.LICON_SPACE),
    ("li", "li", "li.3", tech.LI_SPACE),
    ("mcon", "mcon", "mcon.2", tech.MCON_SPACE),
    ("met1", "met1", "m1.2", tech.M1_SPACE),
    ("via", "via", "via.2", tech.VIA_SPACE),
    ("met2", "met2", "m2.2", tech.M2_SPACE),
]
_LAYERS = {"nwell": tech.NWELL, "hvi": tech.HVI, "hvntm": tech.HVNTM, "nsdm": tech.NSDM, "psdm": tech.PSDM,
           "npc": tech.NPC, "poly": tech.POLY, "licon": tech.LICON, "li": tech.LI, "mcon": tech.MCON,
           "met1": tech.MET1, "via": tech.VIA, "met2": tech.MET2}


class StandinError(RuntimeError):
    """A stand-in that cannot be drawn, written or extracted as asked."""


# ---- spacing between channels ---------------------------------------------------------------------------------

def _classes(cell):
    """{layer class: merged region} of cell's shapes, with the n-well split into thick (under HVI) and thin."""
    layout = cell.layout()

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    found = {name: region(layer) for name, layer in _LAYERS.items()}
    found["difftap"] = (region(tech.DIFF) + region(tech.TAP)).merged()
    found["hv_nwell"] = found["nwell"].interacting(found["hvi"])
    found["lv_nwell"] = found["nwell"].not_interacting(found["hvi"])
    return found


def crowded(cell, gap, spacings=SPACINGS):
    """The rules broken between two copies of cell placed side by side gap nm apart (bounding box to box)."""
    if gap <= 0:
        return ["the channels touch"]
    classes = _classes(cell)
    shift = cell.bbox().width() + gap
    broken = []
    for left, right, rule, space in spacings:
        near = classes[right].moved(shift, 0)
        close = classes[left].separation_check(near, NM(space))
        if not (close.is_empty() and classes[left].interacting(near).is_empty()):
            broken.append(rule)
    return list(dict.fromkeys(broken))


def channel_gap(cell, spacings=SPACINGS):
    """The least gap (nm, on the grid) between the bounding boxes of two copies of cell that keeps every spacing."""
    if cell.bbox().empty():
        raise StandinError(f"{cell.name} is empty")
    step = NM(tech.GRID)
    high = -(-NM(max(space for *_, space in spacings)) // step) * step
    if crowded(cell, high, spacings):
        raise StandinError(f"two copies {high} nm apart still break {', '.join(crowded(cell, high, spacings))}")
    low = 0
    while high - low > step:
        middle = (low + high) // 2 // step * step
        if crowded(cell, middle, spacings):
            low = middle
        else:
            high = middle
    return high


# ---- drawing --------------------------------------------------------------------------------------------------

def _labels(layout, cell):
    """{port: (label layer, point)} of the texts in cell."""
    found = {}
    for layer in LABEL_LAYERS.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text_string] = (layer, shape.text.trans.disp)
    return found


def _rail(cell, layer, point):
    """The box on layer in cell's own shapes whose centre is point: the rail that the channel's label marks."""
    boxes = [shape.box for shape in cell.shapes(cell.layout().layer(*layer)).each()
             if shape.is_box() and shape.box.center() == point]
    if len(boxes) != 1:
        raise StandinError(f"{len(boxes)} boxes on {layer} are centred on the label at {point}, not one")
    return boxes[0]


def _drop_texts(layout):
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)


def build(circuit):
    """The stand-in: (layout, top cell, facts), with CHANNELS copies of circuit's layout flattened into the top.

    The channels are flattened and their own labels removed, so that the eleven ports are the only labels."""
    layout, channel, channel_facts = cells.build(circuit)
    labels = _labels(layout, channel)
    missing = [port for port in (*SIGNALS, *SUPPLIES) if port not in labels]
    if missing:
        raise StandinError(f"{circuit.name} labels no {', '.join(missing)}")
    strap_layers = {net: layer for stack in STRAPS.values() for net, layer in stack}
    rails = {}
    for net in SUPPLIES:
        label_layer, point = labels[net]
        if LABEL_LAYERS[strap_layers[net]] != label_layer:
            raise StandinError(f"{circuit.name} labels {net} on {label_layer}, not on its strap's metal "
                               f"{strap_layers[net]}")
        rails[net] = _rail(channel, strap_layers[net], point)

    box = channel.bbox()
    gap = channel_gap(channel)
    pitch = box.width() + gap
    _drop_texts(layout)
    top = layout.create_cell(NAME)
    for k in range(CHANNELS):
        top.insert(db.CellInstArray(channel.cell_index(), db.Trans(k * pitch, 0)))
    top.flatten(-1, True)

    # straps and their stubs
    left, right = box.left, box.right + (CHANNELS - 1) * pitch
    straps = {}
    for side, stack in STRAPS.items():
        edge = box.bottom if side == "bottom" else box.top
        outward = -1 if side == "bottom" else 1
        for depth, (net, layer) in enumerate(stack):
            crossed = [other for other, other_layer in stack[:depth] if other_layer == layer]
            if crossed:
                raise StandinError(f"the stubs of {net} would cross the {' and '.join(crossed)} strap on {layer}")
            space = NM(tech.M2_SPACE if layer == tech.MET2 else tech.M1_SPACE)
            near = edge + outward * space
            far = near + outward * STRAP
            straps[net] = P.draw(top, layer, db.Box(left, min(near, far), right, max(near, far)))
            rail = rails[net]
            for k in range(CHANNELS):
                x = rail.center().x + k * pitch
                start = rail.bottom if side == "bottom" else rail.top
                P.draw(top, layer, db.Box(x - STUB // 2, min(start, far), x + STUB // 2, max(start, far)))
            edge = far

    # ports
    for net, strap in straps.items():
        P.draw(top, LABEL_LAYERS[strap_layers[net]], db.Text(net, db.Trans(strap.center())))
    for k in range(CHANNELS):
        for signal in SIGNALS:
            label_layer, point = labels[signal]
            P.draw(top, label_layer, db.Text(f"{signal}{k}", db.Trans(point.x + k * pitch, point.y)))

    bbox = top.dbbox()
    facts = {"channel": channel_facts, "channel_box": box, "gap_um": gap * tech.DBU, "pitch_um": pitch * tech.DBU,
             "width_um": bbox.width(), "height_um": bbox.height(), "area_um2": bbox.width() * bbox.height()}
    return layout, top, facts


def write_gds(path, sizes=SIZES):
    layout, _top, facts = build(C.ls18to33(C.read_sizes(sizes)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path, facts


# ---- schematic and configuration ---------------------------------------------------------------------------------

def schematic(sizes=SIZES):
    """The stand-in's SPICE text, as ingressdrive.netlist writes it: the central cell's subcircuit, then four
    instances of it on shared supplies."""
    central = C.ls18to33(C.read_sizes(sizes))
    instances = [C.Instance(f"XCH{k}", central, tuple(f"{port}{k}" if port in SIGNALS else port
                                                      for port in central.ports)) for k in range(CHANNELS)]
    return netlist.subckt(C.Circuit(NAME, PORTS, [], instances=instances, floorplan=False),
                          source=Path(sizes).as_posix())


def config(gds, spice, parasitics="rc"):
    """The signoff configuration of the stand-in, paths relative to the project's root."""
    return (f"# Extraction of {NAME}, written by ingressdrive.layout.standin\n"
            'kind = "analog"\nkit = "sky130"\n\n[[cell]]\n'
            f'name = "{NAME}"\nlayout = "{Path(gds).as_posix()}"\nschematic = "{Path(spice).as_posix()}"\n'
            f'ports = "{" ".join(PORTS)}"\nparasitics = "{parasitics}"\n')


def write(out=OUT, sizes=SIZES):
    """GDS, schematic and configuration of the stand-in in out; returns their paths and the drawing's facts."""
    out = Path(out)
    gds, facts = write_gds(out / f"{NAME}.gds", sizes)
    spice = out / f"{NAME}.spice"
    spice.write_text(schematic(sizes))
    toml = out / f"{NAME}.toml"
    toml.write_text(config(gds, spice))
    capacitance = out / f"{NAME}_c.toml"
    capacitance.write_text(config(gds, spice, "c"))
    return {"gds": gds, "spice": spice, "config": toml, "config_c": capacitance}, facts


# ---- extraction and counts ----------------------------------------------------------------------------------------

def extract(config_path, cell):
    """Runs `signoff extract config cell`; returns (extracted netlist, seconds)."""
    start = time.monotonic()
    done = subprocess.run(["signoff", "extract", str(config_path), cell], capture_output=True, text=True)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise StandinError(f"signoff extract {config_path} {cell} exited with {done.returncode}:\n{tail}")
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise StandinError(f"signoff extract {config_path} {cell} wrote no {path}")
    return path, seconds


def table(standin, channel, copies=CHANNELS):
    """The counts of the stand-in against copies x one channel's, as a Markdown table."""
    lines = [f"| net | resistors | nodes | capacitors | resistors, {copies} x one channel | nodes, {copies} x | "
             f"capacitors, {copies} x |", "|---|---|---|---|---|---|---|"]
    for net in SUPPLIES:
        mine, one = standin[net], channel[net]
        lines.append(f"| {net} | {mine.resistors} | {mine.nodes} | {mine.capacitors} | {copies * one.resistors} | "
                     f"{copies * one.nodes} | {copies * one.capacitors} |")
    return "\n".join(lines)


# ---- the electrode drive's benches on the stand-in ------------------------------------------------------------

BENCHES = ("seq", "sweep")
BLOCK_SIZES = Path("designs/edrive4/sizes.json")
# the lines of ngspice's `rusage all` that say where a run's time goes
RUSAGE = ("Netlist loading time", "Total analysis time (seconds)", "Transient load time", "Transient factor time",
          "Transient solve time", "Transient iterations", "Transient timepoints", "Rejected timepoints",
          "Circuit Equations", "Circuit total non-zeroes")


def block_on_standin(block, extracted_text):
    """The electrode drive's netlist with its four channels replaced by the extracted stand-in: the grant logic
    from the block's schematic, the channels as drawn and extracted."""
    logic = dataclasses.replace(block, instances=[])
    lines = netlist.subckt(logic).splitlines()
    nets = [*(f"G{k}" for k in range(CHANNELS)), *(f"E{k}" for k in range(CHANNELS)), "VDDL", "VDDH", "VSS"]
    lines.insert(len(lines) - 1, f"XSTANDIN {' '.join(nets)} {NAME}")
    return extracted_text.rstrip("\n") + "\n" + "\n".join(lines) + "\n"


def supplies_shorted(text, nets=SUPPLIES):
    """An extracted netlist with each supply net's pieces (NET__*) merged into the net, and the resistors and
    capacitors that then join a net to itself left out: the run as it would be if the supplies extracted as
    one node each."""
    pieces = re.compile(rf"^({'|'.join(map(re.escape, nets))})__\S+$")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "RrCcXx" or line.startswith("."):
            lines.append(line)
            continue
        words = [pieces.sub(r"\1", word) for word in words]
        if words[0][0] in "RrCc" and len(words) >= 4 and words[1] == words[2]:
            continue
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


VARIANTS = ("rc", "shorted", "c", "schematic")


def rusage(log):
    """{name: number} of the `rusage all` lines of a run's log."""
    found = {}
    for line in log.splitlines():
        name, _sep, value = line.partition("=")
        name = name.strip()
        if name in RUSAGE:
            try:
                found[name] = float(value.split()[0])
            except (IndexError, ValueError):
                raise StandinError(f"rusage line {line.strip()!r} holds no number") from None
    missing = [name for name in ("Total analysis time (seconds)", "Transient timepoints", "Transient iterations")
               if name not in found]
    if missing:
        raise StandinError(f"the run's log has no rusage line for {', '.join(missing)}")
    return found


def time_benches(extracted, point, out, benches=BENCHES, sizes=BLOCK_SIZES):
    """Runs each bench of the electrode drive on the extracted stand-in at point (process, temp, vdd, vddh), one
    after the other on one thread, with `rusage all` added; returns {bench: (figures, rusage, seconds)}.
    extracted None runs the block's own schematic."""
    process, temp, vdd, vddh = point
    block = C.edrive4(C.read_sizes(sizes))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cells_path = out / "block_on_standin.spice"
    if extracted is None:
        cells_path.write_text(netlist.subckt(block))
    else:
        cells_path.write_text(block_on_standin(block, Path(extracted).read_text()))
    found = {}
    for name in benches:
        text = B.read_bench(Path("benches/edrive4") / f"{name}.sp")
        timed = out / f"{name}_timed.sp"
        timed.write_text(text.replace("\n.endc", "\nrusage all\n.endc", 1))
        folder = out / f"{name}_{process}_{temp:g}_{vdd:g}_{vddh:g}"
        start = time.monotonic()
        figures = B.run(timed, [cells_path], process, temp, {"vdd": vdd, "vddh": vddh, "cload": "1.2p"}, folder,
                        may_fail=("old_fall", "new_rise"))
        seconds = time.monotonic() - start
        post = subprocess.run([sys.executable, "-m", "ingressdrive.post", name, "--dir", str(folder), "--vdd",
                               str(vdd), "--vddh", str(vddh)], capture_output=True, text=True)
        if post.returncode != 0:
            raise StandinError(f"the post script of {name} failed: {post.stderr.strip()}")
        figures.update(B.parse_figures(post.stdout))
        found[name] = (figures, rusage((folder / "run.log").read_text()), seconds)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.layout.standin", description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--extract", action="store_true",
                        help="extract the stand-in and the central cell and print the supply nets' counts")
    parser.add_argument("--time", metavar="PROCESS,TEMP,VDD,VDDH",
                        help="run the seq and sweep benches on the extracted stand-in at one point, one thread")
    parser.add_argument("--variants", default=",".join(VARIANTS),
                        help="with --time: the netlists run, of " + ", ".join(VARIANTS))
    args = parser.parse_args(argv)
    if args.time:
        try:
            process, temp, vdd, vddh = args.time.split(",")
            point = (process, float(temp), float(vdd), float(vddh))
        except ValueError:
            parser.error(f"--time {args.time!r}: give PROCESS,TEMP,VDD,VDDH, such as tt,27,1.8,3.3")
        rc = args.out / f"{NAME}_rc.spice"
        netlists = {"rc": rc, "shorted": args.out / f"{NAME}_shorted.spice", "c": args.out / f"{NAME}_c.spice",
                    "schematic": None}
        try:
            for path in (rc, netlists["c"]):
                if not path.is_file():
                    raise StandinError(f"{path} is missing: run with --extract first")
            netlists["shorted"].write_text(supplies_shorted(rc.read_text()))
            for variant in args.variants.split(","):
                if variant not in VARIANTS:
                    raise StandinError(f"variant {variant!r} is none of {', '.join(VARIANTS)}")
                results = time_benches(netlists[variant], point, args.out / "time" / variant)
                for name, (figures, used, seconds) in results.items():
                    print(f"{variant} {name}: {seconds:.1f} s wall; " +
                          "; ".join(f"{key} = {value:g}" for key, value in used.items()), flush=True)
                    print(f"{variant} {name}: " + ", ".join(f"{key} = {value:.6g}" for key, value in figures.items()),
                          flush=True)
        except (StandinError, C.SizesError, OSError) as error:
            print(f"standin: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        paths, facts = write(args.out)
        for path in paths.values():
            print(f"wrote {path}")
        print(f"{NAME}: {facts['width_um']:.3f} x {facts['height_um']:.3f} um, channels {facts['gap_um']:.3f} um "
              f"apart")
        if not args.extract:
            return 0
        extracted, seconds = extract(paths["config_c"], NAME)
        shutil.copy(extracted, args.out / f"{NAME}_c.spice")
        print(f"extracted {extracted} with capacitance alone in {seconds:.1f} s")
        extracted, seconds = extract(paths["config"], NAME)
        shutil.copy(extracted, args.out / f"{NAME}_rc.spice")
        print(f"extracted {extracted} in {seconds:.1f} s")
        central, central_seconds = extract(CENTRAL_CONFIG, "ls18to33_c1p2")
        print(f"extracted {central} in {central_seconds:.1f} s")
        print(table(wiring.networks(extracted, SUPPLIES), wiring.networks(central, SUPPLIES)))
    except (StandinError, C.SizesError, P.LayoutError, cells.FloorplanError, wiring.WiringError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
