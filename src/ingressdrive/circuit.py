"""Device lists of the project's cells, built from a sizes file.

A Device is one transistor of the schematic: its kit model, its four terminals, the width
of one finger, the gate length, the number of fingers and its group (block and polarity,
such as latch_n), by which the floorplan orders and pairs the devices. The floorplan refolds
each device to its row (the total width kept), and the netlist writes it as drawn, one
instance with m = fingers, so the width that LVS compares is w x fingers.
"""

import dataclasses
import json
from pathlib import Path

from . import kit


class SizesError(ValueError):
    """A sizes file that is missing, garbled, or describes no buildable cell."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # one finger, um
    l: float  # um
    nf: int  # fingers
    group: str  # block and polarity, such as latch_n

    @property
    def total_w(self):
        return round(self.w * self.nf, 6)

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def thick(self):
        return "g5v0d10v5" in self.model


@dataclasses.dataclass(frozen=True)
class Instance:
    """One instance of a subcircuit: its name (X...), the cell, and the nets on the cell's ports in order."""
    name: str
    cell: "Circuit"
    nets: tuple


@dataclasses.dataclass
class Circuit:
    """A cell: its ports, its own devices and its instances of other cells. core is the drawn cell whose devices
    this one extends (the electrode drive's channel extends the central cell), and floorplan says whether the
    level-shifter floorplan draws the cell, so that the schematic takes its fingers from it."""
    name: str
    ports: list
    devices: list
    about: str = ""
    instances: list = dataclasses.field(default_factory=list)
    core: "Circuit" = None
    floorplan: bool = True

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def groups(self):
        """{group: [devices]} in the order the devices are listed."""
        found = {}
        for device in self.devices:
            found.setdefault(device.group, []).append(device)
        return found

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys((device.d, device.g, device.s, device.b)))
        for instance in self.instances:
            found.update(dict.fromkeys(instance.nets))
        return list(found)

    def cells(self):
        """The cells this one instantiates, deepest first, each once."""
        found = {}
        for instance in self.instances:
            for cell in instance.cell.cells():
                found.setdefault(cell.name, cell)
            found.setdefault(instance.cell.name, instance.cell)
        return list(found.values())


def read_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: can't be read: {error.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}, line {error.lineno}: not JSON: {error.msg}") from None


def _size(sizes, where, thick):
    """(w, l, nf) of one device entry, checked against the kit's minimum sizes."""
    entry = sizes
    for key in where:
        try:
            entry = entry[key]
        except (KeyError, IndexError, TypeError):
            raise SizesError(f"sizes: {'.'.join(map(str, where))} is missing") from None
    try:
        w, l, nf = float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1))
    except (KeyError, TypeError, ValueError):
        raise SizesError(f"sizes: {'.'.join(map(str, where))} needs numbers w and l (um) and a whole nf") from None
    w_min, l_min = kit.min_size(thick)
    if w < w_min - 1e-9 or l < l_min - 1e-9 or nf < 1:
        raise SizesError(f"sizes: {'.'.join(map(str, where))} = w {w} um, l {l} um, nf {nf} is below the kit's "
                         f"minimum (w {w_min} um, l {l_min} um, one finger)")
    return w, l, nf


def ls18to33(sizes, name=None):
    """The central cell: a thin-oxide input inverter on VDDL, a thick-oxide VDDL-absent detector, a thick-oxide
    cross-coupled latch and a tapered chain of thick-oxide inverters to OUT, which is in phase with IN.

    IN drives MN1 (pulls X down), INB drives MN2 (pulls Y down); Y is high when IN is high. The chain hangs on
    X with an odd number of stages, or on Y with an even number.
    """
    name = name or sizes.get("cell", "ls18to33")
    devices = []

    def pair(stem, group_n, group_p, out, inp, supply, where, thick):
        wn, ln, nfn = _size(sizes, [*where, "n"], thick)
        wp, lp, nfp = _size(sizes, [*where, "p"], thick)
        nmodel, pmodel = (kit.NFET_HV, kit.PFET_HV) if thick else (kit.NFET_LV, kit.PFET_LV)
        devices.append(Device(f"MN{stem}", nmodel, out, inp, "VSS", "VSS", wn, ln, nfn, group_n))
        devices.append(Device(f"MP{stem}", pmodel, out, inp, supply, supply, wp, lp, nfp, group_p))

    pair("I", "input_n", "input_p", "INB", "IN", "VDDL", ["input"], False)
    devices.extend(_detector(sizes))
    wn, ln, nfn = _size(sizes, ["latch", "n"], True)
    wp, lp, nfp = _size(sizes, ["latch", "p"], True)
    chain = sizes.get("chain")
    if not isinstance(chain, dict) or chain.get("from") not in ("X", "Y") or not chain.get("stages"):
        raise SizesError("sizes: chain needs from (X or Y) and a list of stages")
    latch = [Device("MN1", kit.NFET_HV, "X", "IN", "VSS", "VSS", wn, ln, nfn, "latch_n"),
             Device("MN2", kit.NFET_HV, "Y", "INB", "VSS", "VSS", wn, ln, nfn, "latch_n"),
             Device("MP1", kit.PFET_HV, "X", "Y", "VDDH", "VDDH", wp, lp, nfp, "latch_p"),
             Device("MP2", kit.PFET_HV, "Y", "X", "VDDH", "VDDH", wp, lp, nfp, "latch_p")]
    # the latch side that drives the chain is listed last, so that the floorplan puts it beside the chain
    devices += sorted(latch, key=lambda device: device.d == chain["from"])
    stages = chain["stages"]
    if (len(stages) % 2 == 1) != (chain["from"] == "X"):
        raise SizesError(f"sizes: {len(stages)} stages from {chain['from']} would put OUT out of phase with IN")
    node = chain["from"]
    for index in range(len(stages)):
        out = "OUT" if index == len(stages) - 1 else f"S{index + 1}"
        pair(f"C{index + 1}", "chain_n", "chain_p", out, node, "VDDH", ["chain", "stages", index], True)
        node = out
    return Circuit(name, ["IN", "OUT", "VDDL", "VDDH", "VSS"], devices, sizes.get("about", ""))


def _detector(sizes):
    """The VDDL-absent detector (the note "Power-up of ls18to33", sections 2 and 3), all thick oxide on VDDH.

    ABS is high while VDDL is absent. MDA (gate IN) and MDB (gate INB) pull it low whenever VDDL is up, since
    one of IN and INB is then high. MDN and MDP invert it to ABSB, which turns the weak, long keeper MDK on
    while ABS is high: a half latch that holds ABS at VDDH, with no static current in either state. MDC, a PMOS
    whose drain, source and body are VDDH, couples ABS to VDDH so that ABS follows VDDH while it ramps with
    VDDL absent, whatever the devices' balance. MDR pulls Y low while ABS is high, which sets the latch with X
    high and OUT low."""
    def size(key):
        return _size(sizes, ["detect", key], True)

    devices = []
    for name, key, d, g, s, group, model in (
            ("MDA", "sense", "ABS", "IN", "VSS", "detect_n", kit.NFET_HV),
            ("MDB", "sense", "ABS", "INB", "VSS", "detect_n", kit.NFET_HV),
            ("MDN", "inv_n", "ABSB", "ABS", "VSS", "detect_n", kit.NFET_HV),
            ("MDR", "reset", "Y", "ABS", "VSS", "detect_n", kit.NFET_HV),
            ("MDP", "inv_p", "ABSB", "ABS", "VDDH", "detect_p", kit.PFET_HV),
            ("MDK", "keep", "ABS", "ABSB", "VDDH", "detect_p", kit.PFET_HV),
            ("MDC", "cap", "VDDH", "ABS", "VDDH", "detect_p", kit.PFET_HV)):
        w, l, nf = size(key)
        devices.append(Device(name, model, d, g, s, s, w, l, nf, group))
    return devices


CHANNELS = 4


def edrive4(sizes, name=None):
    """The electrode drive: four channels, each the central cell with a reset device, and the grant logic on
    VDDL that lets one channel at a time rise.

    Channel k is granted (G[k] high) only while SEL[k] is high and every other channel j is released: G[j] has
    been low for the hold time and E[j] is sensed low (L[j] high). Requests that arrive together go to the lowest
    index, since a lower channel's request (SB[j] low) also withholds its release from the channels above it.

    Per channel: the sense inverter on E[k] (thick oxide, on VDDL), the request inverter SB[k], the hold stage
    D[k] (falls at once when G[k] rises, rises through a weak PMOS into a MOS capacitor after G[k] falls),
    RB[k] = NAND(D, L) and PB[k] = NAND(D, L, SB), low when released, and the grant NOR of SB[k] and the others'
    RB (above) or PB (below), buffered twice to G[k]. The VDDL-absent detector (edrive4_detector) drives the
    four channels' RST."""
    name = name or sizes.get("cell", "edrive4")
    channel_entry = sizes.get("channel")
    if not isinstance(channel_entry, dict) or not isinstance(channel_entry.get("sizes"), str):
        raise SizesError("sizes: channel needs sizes, the path of the central cell's sizes file")
    core = ls18to33(read_sizes(channel_entry["sizes"]))
    w, l, nf = _size(sizes, ["channel", "reset"], True)
    reset = Device("MRST", kit.NFET_HV, "Y", "RST", "VSS", "VSS", w, l, nf, "detect_n")
    channel = Circuit(f"{name}_channel", [*core.ports, "RST"], [*core.devices, reset],
                      f"a channel of {name}: {core.name} with a reset device", core=core, floorplan=False)

    devices = []

    def add(device_name, model, d, g, s, where, group):
        thick = "g5v0d10v5" in model
        dw, dl, dnf = _size(sizes, where, thick)
        body = "VSS" if model in (kit.NFET_LV, kit.NFET_HV) else "VDDL"
        devices.append(Device(device_name, model, d, g, s, body, dw, dl, dnf, group))

    def inverter(stem, out, inp, where):
        add(f"MN{stem}", kit.NFET_LV, out, inp, "VSS", [*where, "n"], "grant_n")
        add(f"MP{stem}", kit.PFET_LV, out, inp, "VDDL", [*where, "p"], "grant_p")

    def gate(stem, out, inputs, where, series):
        """A NAND (series "n") or a NOR (series "p") of inputs: the series stack from out to its rail, the
        parallel devices from out to the other rail."""
        parallel = "p" if series == "n" else "n"
        rails, models = {"n": "VSS", "p": "VDDL"}, {"n": kit.NFET_LV, "p": kit.PFET_LV}
        node = out
        for index, inp in enumerate(inputs):
            end = rails[series] if index == len(inputs) - 1 else f"{out}_{index + 1}"
            add(f"M{series.upper()}{stem}{index + 1}", models[series], node, inp, end, [*where, series],
                f"grant_{series}")
            add(f"M{parallel.upper()}{stem}{index + 1}", models[parallel], out, inp, rails[parallel],
                [*where, parallel], f"grant_{parallel}")
            node = end

    for k in range(CHANNELS):
        # sense and request
        add(f"MNS{k}", kit.NFET_HV, f"L{k}", f"E{k}", "VSS", ["sense", "n"], "sense_n")
        add(f"MPS{k}", kit.PFET_HV, f"L{k}", f"E{k}", "VDDL", ["sense", "p"], "sense_p")
        inverter(f"Q{k}", f"SB{k}", f"SEL{k}", ["logic", "request"])

        # hold after the grant falls
        add(f"MNH{k}", kit.NFET_LV, f"D{k}", f"G{k}", "VSS", ["logic", "hold", "n"], "grant_n")
        add(f"MPH{k}", kit.PFET_LV, f"D{k}", f"G{k}", "VDDL", ["logic", "hold", "p"], "grant_p")
        add(f"MCH{k}", kit.PFET_LV, "VDDL", f"D{k}", "VDDL", ["logic", "hold", "cap"], "grant_p")

        # released, for the channels above and below
        if k > 0:
            gate(f"R{k}_", f"RB{k}", [f"D{k}", f"L{k}"], ["logic", "nand2"], "n")
        if k < CHANNELS - 1:
            gate(f"P{k}_", f"PB{k}", [f"D{k}", f"L{k}", f"SB{k}"], ["logic", "nand3"], "n")

    for k in range(CHANNELS):
        # grant, lowest index first
        others = [f"PB{j}" for j in range(k)] + [f"RB{j}" for j in range(k + 1, CHANNELS)]
        gate(f"G{k}_", f"GN{k}", [f"SB{k}", *others], ["logic", "nor4"], "p")
        inverter(f"B{k}_1", f"GX{k}", f"GN{k}", ["logic", "buffer", 0])
        inverter(f"B{k}_2", f"G{k}", f"GX{k}", ["logic", "buffer", 1])

    instances = [Instance(f"XCH{k}", channel, (f"G{k}", f"E{k}", "VDDL", "VDDH", "VSS", "RST"))
                 for k in range(CHANNELS)]
    instances.append(Instance("XDET", detector(sizes, name), ("VDDL", "VDDH", "VSS", "RST")))
    ports = [*(f"SEL{k}" for k in range(CHANNELS)), *(f"E{k}" for k in range(CHANNELS)), "VDDL", "VDDH", "VSS"]
    return Circuit(name, ports, devices, sizes.get("about", ""), instances=instances, floorplan=False)


def detector(sizes, name):
    """The electrode drive's VDDL-absent detector, thick oxide throughout. A replica of the sense inverter's PMOS
    (MVR, gate on VSS) lifts P to VDDL against a weak stack held by A (MVD1 to MVDn), and P on the gate of MVS
    pulls A low against a stack of long PMOS held on (MVU1 to MVUn, gates on VSS). Two inverters lift A to RST.
    While VDDL is too low for a thick PMOS to conduct, the channels' sense outputs cannot be high and the grant
    logic withholds every grant, so RST holds every channel reset until the replica conducts; once A is low the
    pull-down stack is off, which gives the trip its hysteresis and P no static current. The pull-up stack's
    current is the detector's static VDDH current while VDDL is up."""
    entry = sizes.get("detector")
    if not isinstance(entry, dict):
        raise SizesError("sizes: detector is missing")
    devices = []

    def add(device_name, model, d, g, s, b, where, group):
        w, l, nf = _size(sizes, ["detector", *where], True)
        devices.append(Device(device_name, model, d, g, s, b, w, l, nf, group))

    def stack(stem, model, top, bottom, gate, body, where, group):
        sized = entry.get(where)
        count = sized.get("count") if isinstance(sized, dict) else None
        if type(count) is not int or count < 1:
            raise SizesError(f"sizes: detector.{where} needs count, a whole number of devices in series")
        for index in range(1, count + 1):
            upper = top if index == 1 else f"{stem}{index - 1}"
            lower = bottom if index == count else f"{stem}{index}"
            drain, source = (lower, upper) if model == kit.PFET_HV else (upper, lower)
            add(f"MV{stem}{index}", model, drain, gate, source, body, [where], group)

    add("MVR", kit.PFET_HV, "P", "VSS", "VDDL", "VDDL", ["replica"], "detector_p")
    stack("D", kit.NFET_HV, "P", "VSS", "A", "VSS", "pulldown", "detector_n")
    add("MVS", kit.NFET_HV, "A", "P", "VSS", "VSS", ["sense"], "detector_n")
    stack("U", kit.PFET_HV, "VDDH", "A", "VSS", "VDDH", "pullup", "detector_p")
    for index, (out, inp) in enumerate((("AB", "A"), ("RST", "AB"))):
        add(f"MNV{index + 1}", kit.NFET_HV, out, inp, "VSS", "VSS", ["stage", index, "n"], "detector_n")
        add(f"MPV{index + 1}", kit.PFET_HV, out, inp, "VDDH", "VDDH", ["stage", index, "p"], "detector_p")
    return Circuit(f"{name}_detector", ["VDDL", "VDDH", "VSS", "RST"], devices,
                   f"the VDDL-absent detector of {name}", floorplan=False)


BUILDERS = {"ls18to33": ls18to33, "edrive4": edrive4}


def build(design, sizes_path=None):
    """The Circuit of a design (a folder under designs/), from its sizes.json."""
    if design not in BUILDERS:
        raise SizesError(f"no cell builder for {design!r}; known: {', '.join(BUILDERS)}")
    path = Path(sizes_path or Path("designs", design, "sizes.json"))
    return BUILDERS[design](read_sizes(path))
