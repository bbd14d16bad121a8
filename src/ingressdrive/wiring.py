"""Wiring capacitance of each net of an extracted netlist, in fF, and the size of a net's R and C network."""

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

# SPICE scale factors
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# An F after a scale factor is the unit (1pF), but alone it is the femto scale, as in SPICE (1F is 1 fF).
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.I)

Capacitor = namedtuple("Capacitor", "name first second femtofarads")
Resistor = namedtuple("Resistor", "name first second ohms")
Network = namedtuple("Network", "resistors nodes capacitors")


class WiringError(ValueError):
    """A netlist whose wiring capacitance cannot be read."""


def net(node):
    """The schematic net of a node: Magic's pieces (x__a_3745_174n1, VSS__label4xt5) fall on X and VSS."""
    return node.split("__", 1)[0].upper()


def farads(text):
    """The value of a SPICE number (1.5e-15, 1.5f, 1.5fF), or None when it is no number."""
    match = _VALUE.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALES[match[2].lower()] if match[2] else float(match[1])


def _lines(path):
    """(line number, text) of each element or control line, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WiringError(f"{path}:{number}: a continuation line with no line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def _elements(path, letters, kind):
    """(line number, name, node, node, value) of each element of the netlist whose name starts with one of
    letters: exactly two nodes and a number."""
    found = []
    for number, line in _lines(path):
        if line[0] not in letters:
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"{path}:{number}: {kind} {fields[0]} has {len(fields)} fields, not name, two nodes "
                              f"and value")
        if len(fields) > 4:
            raise WiringError(f"{path}:{number}: {kind} {fields[0]} has more than a value ({' '.join(fields[4:])})")
        value = farads(fields[3])
        if value is None:
            raise WiringError(f"{path}:{number}: {kind} {fields[0]} has the value {fields[3]!r}, which is no number")
        found.append((number, fields[0], fields[1], fields[2], value))
    return found


def capacitors(path):
    """Every capacitor of the netlist at path, with its nets and its value in fF."""
    found = [Capacitor(name, net(first), net(second), value * 1e15)
             for _number, name, first, second, value in _elements(path, "Cc", "capacitor")]
    if not found:
        raise WiringError(f"{path}: no capacitor, so no wiring capacitance was extracted")
    return found


def resistors(path):
    """Every resistor of the netlist at path, with its nodes as written and its value in ohms."""
    found = []
    for number, name, first, second, value in _elements(path, "Rr", "resistor"):
        if net(first) != net(second):
            raise WiringError(f"{path}:{number}: resistor {name} joins {net(first)} and {net(second)}, "
                              f"which an extraction never does")
        found.append(Resistor(name, first, second, value))
    return found


def networks(path, names):
    """{net: Network} for each of names: the resistors among the net's pieces, the distinct nodes they join,
    and the capacitors that touch a piece (one between two pieces of the net counts once).

    A netlist without resistors, or one where a named net has neither resistor nor capacitor, is no R and C
    extraction of that net and fails."""
    found = resistors(path)
    if not found:
        raise WiringError(f"{path}: no resistor, so no resistance was extracted")
    every = capacitors(path)
    counted = {}
    for name in names:
        name = name.upper()
        mine = [resistor for resistor in found if net(resistor.first) == name]
        nodes = {node for resistor in mine for node in (resistor.first, resistor.second)}
        touching = [capacitor for capacitor in every if name in (capacitor.first, capacitor.second)]
        if not mine and not touching:
            raise WiringError(f"{path}: no resistor or capacitor on {name}")
        counted[name] = Network(len(mine), len(nodes), len(touching))
    return counted


def capacitance(source):
    """{net: fF} of every net that some capacitor touches; source is a netlist's path or its capacitors().

    A capacitor between two nets counts in full for each of them, one between two pieces of the
    same net counts once.
    """
    nets = {}
    for capacitor in _read(source):
        for name in {capacitor.first, capacitor.second}:
            nets[name] = nets.get(name, 0.0) + capacitor.femtofarads
    return nets


def total(source):
    return sum(capacitor.femtofarads for capacitor in _read(source))


def _read(source):
    return source if isinstance(source, list) else capacitors(source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.wiring", description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="*", help="nets to print (default every net)")
    args = parser.parse_args(argv)
    try:
        found = capacitors(args.netlist)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    nets, whole = capacitance(found), total(found)
    wanted = [name.upper() for name in args.nets] or sorted(nets)
    if missing := [name for name in wanted if name not in nets]:
        print(f"wiring: {args.netlist}: no capacitor on {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in wanted:
        print(f"wiring_{name}_ff = {nets[name]:.3f}")
    print(f"wiring_total_ff = {whole:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
