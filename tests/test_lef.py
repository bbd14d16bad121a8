"""The LEF writer on small layouts drawn here: pins on the labelled metal, the rest under OBS."""

import klayout.db as db
import pytest

from ingressdrive.layout import lef


def _layout(labels=True, origin=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("toy")
    met1, met1_label, met2 = layout.layer(68, 20), layout.layer(68, 5), layout.layer(69, 20)
    ox, oy = origin
    top.shapes(met1).insert(db.Box(ox + 0, oy + 0, ox + 4000, oy + 500))        # VSS rail
    top.shapes(met1).insert(db.Box(ox + 0, oy + 3500, ox + 4000, oy + 4000))    # VDD rail
    top.shapes(met1).insert(db.Box(ox + 1000, oy + 1500, ox + 1500, oy + 2000))  # A
    top.shapes(met1).insert(db.Box(ox + 2500, oy + 1500, ox + 3000, oy + 2000))  # an inner wire
    top.shapes(met2).insert(db.Box(ox + 2600, oy + 1000, ox + 2900, oy + 3000))  # inner, on met2
    if labels:
        for text, x, y in (("VSS", 2000, 250), ("VDDL", 2000, 3750), ("A", 1250, 1750)):
            top.shapes(met1_label).insert(db.Text(text, db.Trans(ox + x, oy + y)))
    return layout


def _pins(text):
    pins, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["PIN"]:
            current = pins.setdefault(words[1], [])
        elif words[:1] == ["END"] and current is not None and len(words) == 2 and words[1] in pins:
            current = None
        elif words[:1] == ["RECT"] and current is not None:
            current.append(tuple(map(float, words[1:5])))
    return pins


def test_pins_sit_on_the_labelled_metal_and_the_rest_is_obstruction():
    text = lef.abstract(_layout(), "toy", ["A", "VDDL", "VSS"])
    pins = _pins(text)
    assert pins["VSS"] == [(0.0, 0.0, 4.0, 0.5)]
    assert pins["VDDL"] == [(0.0, 3.5, 4.0, 4.0)]
    assert pins["A"] == [(1.0, 1.5, 1.5, 2.0)]
    obstructions = text.split("  OBS")[1]
    assert "RECT 2.500 1.500 3.000 2.000" in obstructions and "LAYER met2" in obstructions
    assert "RECT 1.000 1.500" not in obstructions  # a pin's metal is not also an obstruction
    assert "CLASS BLOCK" in text and "SIZE 4.000 BY 4.000" in text
    assert "USE GROUND" in text.split("PIN VSS")[1].split("END VSS")[0]


def test_a_port_without_a_label_fails():
    with pytest.raises(lef.LefError, match="A, VDDL, VSS"):
        lef.abstract(_layout(labels=False), "toy", ["A", "VDDL", "VSS"])


def test_a_label_on_no_metal_fails():
    layout = _layout()
    layout.cell("toy").shapes(layout.layer(68, 5)).insert(db.Text("B", db.Trans(3500, 2500)))
    with pytest.raises(lef.LefError, match="label B"):
        lef.abstract(layout, "toy", ["A", "B", "VDDL", "VSS"])


def test_a_cell_not_at_the_origin_fails():
    with pytest.raises(lef.LefError, match="not \\(0, 0\\)"):
        lef.abstract(_layout(origin=(100, 0)), "toy", ["A", "VDDL", "VSS"])


def test_a_missing_layout_file_fails(tmp_path):
    class Toy:
        name, ports = "toy", ["A"]
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.write(Toy(), tmp_path / "absent.gds", tmp_path / "toy.lef")


def test_a_garbled_layout_file_fails(tmp_path):
    class Toy:
        name, ports = "toy", ["A"]
    (tmp_path / "bad.gds").write_bytes(b"this is not GDS")
    with pytest.raises(RuntimeError):
        lef.write(Toy(), tmp_path / "bad.gds", tmp_path / "toy.lef")
