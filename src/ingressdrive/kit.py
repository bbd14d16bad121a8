"""sky130 facts the project uses: device names, minimum sizes, and the model lines of a corner.

The model lines are the cards of one section of the kit's combined library
(libs.tech/combined/sky130.lib.spice) written out as direct .include and .param lines, the
same files that signoff includes: parsing the whole .lib takes seconds a run, the direct
includes well under one.
"""

import os
import re
from pathlib import Path

from . import ngspice

NFET_LV = "sky130_fd_pr__nfet_01v8"
PFET_LV = "sky130_fd_pr__pfet_01v8"
NFET_HV = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_HV = "sky130_fd_pr__pfet_g5v0d10v5"

# Minimum drawn sizes, um: (w of one finger, l). Thin oxide: the 01v8 models' smallest bin;
# thick oxide: the g5v0d10v5 models' smallest bin (l 0.5 um).
MIN_SIZE = {False: (0.42, 0.15), True: (0.42, 0.5)}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(RuntimeError):
    """The kit is not where PDK_ROOT says, or lacks what is asked of it."""


def min_size(thick):
    return MIN_SIZE[bool(thick)]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise KitError(f"PDK_ROOT ({root!r}) holds no sky130A")
    return Path(root)


def combined_library():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def _section(path, name):
    """The cards of one section of a model library, with whole paths, and the sections it calls written out."""
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


RESCAP = ("hh", "ll", "hl", "lh")  # sections of typical transistors with resistors and capacitors high or low
_RESCAP_FILES = ("/parameters_res_", "/parameters_cap_", "/rescap/res_")


def model_lines(process, mismatch=False, rescap=None):
    """The lines that load the kit's models at a process corner (tt ss ff sf fs); mismatch picks the _mm section.
    rescap names a res/cap section (hh: both high, ll: both low), whose resistor and capacitor files replace the
    typical ones, the transistors staying at process."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is none of {', '.join(PROCESSES)}")
    lines = list(_section(combined_library(), process + ("_mm" if mismatch else "")))
    if rescap is None:
        return lines
    if rescap not in RESCAP:
        raise KitError(f"res/cap corner {rescap!r} is none of {', '.join(RESCAP)}")
    # each res/cap file of the process's section is replaced in its place by its counterpart
    swapped = {key: [line for line in _section(combined_library(), rescap) if key in line] for key in _RESCAP_FILES}
    typical = {key: [line for line in lines if key in line] for key in _RESCAP_FILES}
    if any(len(swapped[key]) != len(typical[key]) or not swapped[key] for key in _RESCAP_FILES):
        raise KitError(f"the kit's sections {process} and {rescap} do not hold the same res/cap files")
    out = []
    for line in lines:
        key = next((key for key in _RESCAP_FILES if key in line), None)
        out.append(line if key is None else swapped[key][typical[key].index(line)])
    return out


# The probe of the corner-order test: one device of each thick-oxide polarity, W 2 um,
# L 0.5 um, |Vgs| = |Vds| = 3.3 V, body on source, 27 C.
HV_PROBE = {"w": 2.0, "l": 0.5, "v": 3.3, "temp": 27}


def hv_probe_deck(process):
    """The deck that prints the saturation currents (uA) of the g5v0d10v5 devices at a process corner."""
    w, l, v, temp = (HV_PROBE[key] for key in ("w", "l", "v", "temp"))
    return "\n".join([
        f"* ingressdrive.kit: saturation currents of the g5v0d10v5 devices, {process}",
        *model_lines(process),
        f".temp {temp}",
        f"vdn dn 0 {v}",
        f"xn dn dn 0 0 {NFET_HV} w={w} l={l}",
        f"vsp sp 0 {v}",
        f"xp 0 0 sp sp {PFET_HV} w={w} l={l}",
        ".control",
        "set num_threads=1",
        "op",
        "let idn_ua = -i(vdn) * 1e6",
        "let idp_ua = -i(vsp) * 1e6",
        "print idn_ua idp_ua",
        ".endc",
        ".end",
    ]) + "\n"


def _current(values, name, process):
    value = values[name]
    if value <= 0:
        raise KitError(f"the {process} probe printed {name} = {value!r}, not a positive current")
    return value


def hv_currents(process, folder=None):
    """{"nfet": uA, "pfet": uA}: saturation drain current magnitudes of nfet_g5v0d10v5 and
    pfet_g5v0d10v5 (HV_PROBE sizes and bias) at a process corner, by one batch ngspice run."""
    try:
        output = ngspice.run(hv_probe_deck(process), folder)
    except ngspice.NgspiceError as error:
        raise KitError(f"the {process} probe failed: {error}") from None
    try:
        values = ngspice.figures(output, ["idn_ua", "idp_ua"])
    except ngspice.NgspiceError as error:
        raise KitError(f"the {process} probe printed: {error}") from None
    return {"nfet": _current(values, "idn_ua", process), "pfet": _current(values, "idp_ua", process)}


def slow_n_fast_p(currents=None):
    """The process section whose g5v0d10v5 NMOS is slower and PMOS faster than at tt, by measured
    current, never by label. currents: {process: hv_currents(process)}; measured at every
    process when None. Exactly one section must qualify."""
    if currents is None:
        currents = {process: hv_currents(process) for process in PROCESSES}
    if "tt" not in currents:
        raise KitError("slow_n_fast_p needs the tt currents to compare with")
    typical = currents["tt"]
    found = [process for process, measured in currents.items()
             if measured["nfet"] < typical["nfet"] and measured["pfet"] > typical["pfet"]]
    if len(found) != 1:
        raise KitError(f"{len(found)} sections are slow-N/fast-P ({', '.join(found) or 'none'}): {currents}")
    return found[0]
