"""The recorded cells' committed views against their sign-off runs and their regeneration (datasheet --views)."""

import shutil
from pathlib import Path

import pytest

from ingressdrive import datasheet, values

ROOT = Path(__file__).resolve().parents[1]
RECORDED = ("ls18to33_c0p5", "ls18to33_c5p0")


def copy_of(folder, cell):
    """The files that check_views reads, copied under folder as under the project's root."""
    for part in ("views", "designs"):
        shutil.copytree(ROOT / part / cell, folder / part / cell)
    return folder


@pytest.mark.parametrize("cell", RECORDED)
def test_the_committed_views_agree_with_the_run_and_their_regeneration(cell):
    datasheet.check_views(cell)


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


DAMAGE = {
    "schematic": lambda cell: (f"views/{cell}/{cell}.spice", ".ends", "* one more line\n.ends"),
    "LEF": lambda cell: (f"views/{cell}/{cell}.lef", "END LIBRARY", "# one more line\nEND LIBRARY"),
    "symbol": lambda cell: (f"views/{cell}/{cell}.sym", "name=IN ", "name=INP "),
    "model": lambda cell: (f"views/{cell}/{cell}.v", "#(PULSE_HIGH, PULSE_LOW)", "#(TPLH, TPHL)"),
    "model of other delays": lambda cell: (f"views/{cell}/{cell}.v", f"designs/{cell}/delays.csv",
                                           "designs/ls18to33_c1p2/delays.csv"),
    "model of other pulses": lambda cell: (f"views/{cell}/{cell}.v", f"designs/{cell}/pulses.csv",
                                           "designs/ls18to33_c1p2/pulses.csv"),
    "pulses": lambda cell: (f"designs/{cell}/pulses.csv", "pulse_high,tt temp=27 vdd=1.8 vddh=3.3,",
                            "pulse_high,tt temp=27 vdd=1.8 vddh=3.3,0.1"),
}


@pytest.mark.parametrize("cell", RECORDED)
@pytest.mark.parametrize("damage", sorted(DAMAGE))
def test_a_view_that_differs_fails_with_its_name(cell, damage, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", copy_of(tmp_path, cell))
    path, old, new = DAMAGE[damage](cell)
    _edit(tmp_path / path, old, new)
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.check_views(cell)
    assert path in str(error.value)


@pytest.mark.parametrize("cell", RECORDED)
def test_delays_that_disagree_with_the_datasheet_fail(cell, tmp_path, monkeypatch):
    # the model regenerated from the changed delays, so that only the datasheet can tell
    monkeypatch.setattr(datasheet, "ROOT", copy_of(tmp_path, cell))
    delays = tmp_path / "designs" / cell / "delays.csv"
    line = next(line for line in delays.read_text().splitlines() if line.startswith("tplh,tt temp=27 vdd=1.8 vddh=3.3,"))
    value = line.split(",")[2]
    _edit(delays, line, line.replace(f",{value},", f",{float(value) * 1.01:.6g},"))
    model = tmp_path / "views" / cell / f"{cell}.v"
    relative, pulses = f"designs/{cell}/delays.csv", f"designs/{cell}/pulses.csv"
    model.write_text(datasheet.verilog.model(datasheet.verilog.read(delays), relative,
                                             datasheet.verilog.read_pulses(tmp_path / pulses), pulses,
                                             f"views/{cell}/{cell}.v", cell))
    with pytest.raises(datasheet.DatasheetError, match=f"{relative} gives tplh"):
        datasheet.check_views(cell)


@pytest.mark.parametrize("missing", ["spice", "sym", "v"])
def test_a_missing_view_fails(missing, tmp_path, monkeypatch):
    cell = RECORDED[0]
    monkeypatch.setattr(datasheet, "ROOT", copy_of(tmp_path, cell))
    (tmp_path / "views" / cell / f"{cell}.{missing}").unlink()
    with pytest.raises(datasheet.DatasheetError, match=f"views/{cell}/{cell}\\.{missing}.* missing"):
        datasheet.check_views(cell)


# the recorded delays, written by ingressdrive.values

VALUES = ROOT / "tests/cases/verilog/values.csv"


def test_rows_keeps_the_named_rows_in_order_under_a_note(tmp_path):
    out = tmp_path / "delays.csv"
    count = values.rows(VALUES, ["tphl"], out, "a note")
    lines = out.read_text().splitlines()
    source = VALUES.read_text().splitlines()
    assert lines[:2] == ["# a note", source[0]]
    assert lines[2:] == [line for line in source[1:] if line.startswith("tphl,")]
    assert count == len(lines) - 2 > 0
    assert [value.row for value in values.read(out)] == ["tphl"] * count


def test_rows_of_a_row_the_run_lacks_fails_and_writes_nothing(tmp_path):
    out = tmp_path / "delays.csv"
    with pytest.raises(values.ValuesError, match="no value of trise"):
        values.rows(VALUES, ["tplh", "trise"], out, "a note")
    assert not out.exists()


def test_a_note_below_the_first_line_fails(tmp_path):
    lines = VALUES.read_text().splitlines()
    garbled = tmp_path / "values.csv"
    garbled.write_text("\n".join([lines[0], "# a note", *lines[1:]]) + "\n")
    with pytest.raises(values.ValuesError, match="line 2"):
        values.read(garbled)
