"""Writes the LEF abstract of a cell from its GDS: CLASS BLOCK, each port's PIN on the metal
under its label, every other piece of metal under OBS.

A port's pin is the whole connected piece of the label's metal layer that lies under the
label (a rail, a strap). The cell's bounding box must start at (0, 0), so that the LEF
and the GDS share their coordinates (ORIGIN 0 0).
"""

from pathlib import Path

import klayout.db as db

# LEF name: (GDS layer, datatypes that may carry a port's text). Drawing is datatype 20.
METALS = {"li1": (67, (20, 5, 16)), "met1": (68, (20, 5, 16)), "met2": (69, (20, 5, 16)),
          "met3": (70, (20, 5, 16)), "met4": (71, (20, 5, 16)), "met5": (72, (20, 5, 16))}
DRAWING = 20
SUPPLIES = {"VDDL": "POWER", "VDDH": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    """A layout from which no true abstract can be written."""


def _rectangles(region):
    """Manhattan pieces as boxes, anything else as polygons, in a fixed order."""
    pieces = []
    for polygon in region.decompose_trapezoids_to_region().each():
        pieces.append(polygon)
    return sorted(pieces, key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right))


def _shape_lines(layer, region, dbu, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    for piece in _rectangles(region):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}  RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
        else:
            points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in piece.each_point_hull())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def abstract(layout, top, ports, directions=None):
    """The LEF text of cell top of a klayout.db Layout. ports: the port names in order; directions: {port: INPUT...}."""
    cell = layout.cell(top) if isinstance(top, str) else top
    if cell is None:
        raise LefError(f"the layout has no cell {top}")
    dbu = layout.dbu
    box = cell.bbox()
    if box.empty():
        raise LefError(f"cell {cell.name} is empty")
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"cell {cell.name} starts at ({box.left * dbu:g}, {box.bottom * dbu:g}) um, not (0, 0)")
    drawn = {}
    for name, (number, _) in METALS.items():
        index = layout.find_layer(number, DRAWING)
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
            region.merge()
            if not region.is_empty():
                drawn[name] = region
    pins = {port: {} for port in ports}
    for name, (number, purposes) in METALS.items():
        for purpose in purposes:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for found in cell.begin_shapes_rec(index).each():
                shape = found.shape()
                if not shape.is_text() or shape.text_string not in pins:
                    continue
                point = found.trans() * db.Point(shape.text_pos.x, shape.text_pos.y)
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                under = drawn.get(name, db.Region()).interacting(spot)
                if under.is_empty():
                    raise LefError(f"the label {shape.text_string} at ({point.x * dbu:g}, {point.y * dbu:g}) um lies on no {name}")
                pins[shape.text_string].setdefault(name, db.Region())
                pins[shape.text_string][name] += under
    if missing := [port for port, shapes in pins.items() if not shapes]:
        raise LefError(f"no label on metal for the port(s) {', '.join(missing)} in cell {cell.name}")
    width, height = box.width() * dbu, box.height() * dbu
    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    taken = {name: db.Region() for name in drawn}
    for port in ports:
        use = SUPPLIES.get(port, "SIGNAL")
        direction = (directions or {}).get(port, "INOUT" if use != "SIGNAL" else "INPUT")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in METALS:
            if name in pins[port]:
                region = pins[port][name].merged()
                taken[name] += region
                lines += _shape_lines(name, region, dbu, "      ")
        lines += ["    END", f"  END {port}"]
    obstructions = []
    for name, region in drawn.items():
        rest = region - taken[name]
        if not rest.is_empty():
            obstructions += _shape_lines(name, rest, dbu, "    ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(circuit, gds, path):
    """Writes the LEF of circuit.name from the GDS file gds; OUT is OUTPUT, the other signals INPUT."""
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(str(gds))
    directions = {port: "OUTPUT" for port in circuit.ports if port.startswith("OUT") or port.startswith("E")}
    text = abstract(layout, circuit.name, circuit.ports, directions)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# {circuit.name}: generated by ingressdrive.layout.lef from the layout; do not edit.\n" + text)
    return path
