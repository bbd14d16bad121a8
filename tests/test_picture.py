"""ingressdrive.layout.picture on small layouts drawn here, in the kit's layer properties."""

import struct

import klayout.db as db
import pytest

from ingressdrive import kit
from ingressdrive.layout import picture


def _gds(path, cells=True):
    layout = db.Layout()
    layout.dbu = 0.001
    if cells:
        top = layout.create_cell("toy")
        nwell, diff, poly, li1, met1 = (layout.layer(number, 20) for number in (64, 65, 66, 67, 68))
        top.shapes(nwell).insert(db.Box(0, 5000, 40000, 10000))
        top.shapes(diff).insert(db.Box(2000, 1000, 12000, 3000))
        top.shapes(poly).insert(db.Box(6000, 500, 6500, 9500))
        top.shapes(li1).insert(db.Box(1000, 4000, 39000, 4500))
        top.shapes(met1).insert(db.Box(0, 0, 40000, 480))
        top.shapes(met1).insert(db.Box(0, 9520, 40000, 10000))
    layout.write(str(path))
    return path


def _png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n" and header[12:16] == b"IHDR"
    return struct.unpack(">II", header[16:24])


def test_a_small_cell_keeps_its_aspect_ratio(tmp_path):
    # cell 40 x 10 um, margin 0.04 x 40 = 1.6 um all round: 43.2 x 13.2 um, 800 px wide gives 244 px high
    png = tmp_path / "toy.png"
    assert picture.render(_gds(tmp_path / "toy.gds"), png, 800) == (800, 244)
    assert _png_size(png) == (800, 244)
    assert png.stat().st_size <= 150_000


def test_a_picture_too_large_is_drawn_narrower(tmp_path, monkeypatch):
    gds, png = _gds(tmp_path / "toy.gds"), tmp_path / "toy.png"
    picture.render(gds, png, 800)
    monkeypatch.setattr(picture, "LIMIT_BYTES", png.stat().st_size - 1)
    width, height = picture.render(gds, png, 800)
    assert width < 800 and _png_size(png) == (width, height)
    assert png.stat().st_size < picture.LIMIT_BYTES
    assert height == round(width * 13.2 / 43.2)


def test_a_picture_that_stays_too_large_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(picture, "LIMIT_BYTES", 100)
    png = tmp_path / "toy.png"
    with pytest.raises(picture.PictureError, match="over the limit of 100 bytes"):
        picture.render(_gds(tmp_path / "toy.gds"), png, 800)
    assert not png.exists()


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="absent.gds: no such file"):
        picture.render(tmp_path / "absent.gds", tmp_path / "absent.png")


def test_a_gds_that_is_no_layout_fails(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_text("no stream\n")
    with pytest.raises(picture.PictureError, match="junk.gds: cannot be read"):
        picture.render(gds, tmp_path / "junk.png")


def test_a_gds_with_no_cell_fails(tmp_path):
    png = tmp_path / "empty.png"
    with pytest.raises(picture.PictureError, match="0 top cells"):
        picture.render(_gds(tmp_path / "empty.gds", cells=False), png)
    assert not png.exists()


def test_the_kit_must_be_there(tmp_path, monkeypatch):
    gds = _gds(tmp_path / "toy.gds")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        picture.render(gds, tmp_path / "toy.png")
    (tmp_path / "kit/sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(picture.PictureError, match="no KLayout layer properties"):
        picture.render(gds, tmp_path / "toy.png")


def test_command(tmp_path, capsys):
    gds, png = _gds(tmp_path / "toy.gds"), tmp_path / "pictures/toy.png"
    assert picture.main([str(gds), str(png), "--width", "400"]) == 0
    assert "400 x 122 px" in capsys.readouterr().out
    assert picture.main([str(tmp_path / "absent.gds"), str(png)]) == 1
    assert "no such file" in capsys.readouterr().err
