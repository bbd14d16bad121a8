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


@dataclasses.dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    about: str = ""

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
        return list(found)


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


BUILDERS = {"ls18to33": ls18to33}


def build(design, sizes_path=None):
    """The Circuit of a design (a folder under designs/), from its sizes.json."""
    if design not in BUILDERS:
        raise SizesError(f"no cell builder for {design!r}; known: {', '.join(BUILDERS)}")
    path = Path(sizes_path or Path("designs", design, "sizes.json"))
    return BUILDERS[design](read_sizes(path))
