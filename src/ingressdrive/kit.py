"""sky130 facts the project uses: device names, minimum sizes, and the model lines of a corner.

The model lines are the cards of one section of the kit's combined library
(libs.tech/combined/sky130.lib.spice) written out as direct .include and .param lines, the
same files that signoff includes: parsing the whole .lib takes seconds a run, the direct
includes well under one.
"""

import os
import re
from pathlib import Path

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


def model_lines(process, mismatch=False):
    """The lines that load the kit's models at a process corner (tt ss ff sf fs); mismatch picks the _mm section."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is none of {', '.join(PROCESSES)}")
    return list(_section(combined_library(), process + ("_mm" if mismatch else "")))
