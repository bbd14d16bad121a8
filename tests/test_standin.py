"""The electrode drive's stand-in (ingressdrive.layout.standin) and the supply networks' counts (wiring.networks)."""

import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ingressdrive import circuit, wiring
from ingressdrive.layout import cells, standin, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/standin"
CENTRAL = ROOT / "views/ls18to33_c1p2/ls18to33_c1p2.spice"


# ---- counts of a net's network

def test_hand_counts():
    # VSS: Rw0 to Rw4 among VSS, n0, t1, t2; Cw0, Cw1 (both ends VSS, once), Cw2, Cw3, Cw6
    # VDDH: Rw5 to Rw8 among VDDH, t0, t1, n7; Cw0, Cw4, Cw5
    # VDDL: Rw9 between VDDL and t0; Cw3
    counts = wiring.networks(CASES / "hand.spice", ["VDDH", "VSS", "VDDL"])
    assert counts == {"VDDH": (4, 4, 3), "VSS": (5, 4, 5), "VDDL": (1, 2, 1)}
    assert counts["VSS"].resistors == 5 and counts["VSS"].nodes == 4 and counts["VSS"].capacitors == 5


def test_other_nets_count_apart():
    # IN: Rw11; Cw4, Cw6, Cw7. OUT: Rw10; Cw2, Cw5
    assert wiring.networks(CASES / "hand.spice", ["in", "OUT"]) == {"IN": (1, 2, 3), "OUT": (1, 2, 2)}


def test_the_resistors_are_read_with_their_values():
    found = wiring.resistors(CASES / "hand.spice")
    assert len(found) == 12
    assert found[7] == ("Rw7", "VDDH__label3xt0", "VDDH__label3xt1", pytest.approx(40.5))
    assert found[8].ohms == pytest.approx(1000)


@pytest.mark.parametrize("case, says", [
    ("garbled", r"garbled\.spice:9: resistor Rw3 has the value '1\.0\.0'"),
    ("few_fields", r"few_fields\.spice:9: resistor Rw3 has 3 fields"),
    ("shorted", r"shorted\.spice:9: resistor Rw3 joins VSS and VDDH"),
    ("capacitance_only", r"capacitance_only\.spice: no resistor"),
])
def test_a_garbled_netlist_fails(case, says):
    with pytest.raises(wiring.WiringError, match=says):
        wiring.networks(CASES / f"{case}.spice", ["VSS"])


def test_a_net_the_netlist_lacks_fails():
    with pytest.raises(wiring.WiringError, match="no resistor or capacitor on VDDQ"):
        wiring.networks(CASES / "hand.spice", ["VSS", "VDDQ"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot be read"):
        wiring.networks(tmp_path / "absent.spice", ["VSS"])


def test_the_table_sets_the_stand_in_against_four_channels():
    counts = wiring.networks(CASES / "hand.spice", standin.SUPPLIES)
    lines = standin.table(counts, counts).splitlines()
    assert lines[2:] == ["| VDDH | 4 | 4 | 3 | 16 | 16 | 12 |", "| VSS | 5 | 4 | 5 | 20 | 16 | 20 |",
                         "| VDDL | 1 | 2 | 1 | 4 | 8 | 4 |"]


# ---- spacing between channels

def _cell(*shapes):
    """A layout of one cell holding (layer, box in nm) shapes; the cell lives as long as its layout."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("test")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    KEPT.append(layout)
    return cell


KEPT = []


THICK_WELL = [(tech.NWELL, (0, 0, 3000, 2000)), (tech.HVI, (0, 0, 3000, 2000)), (tech.MET1, (0, 0, 3000, 500))]


def test_thick_wells_stand_2_um_apart():
    cell = _cell(*THICK_WELL)
    assert standin.channel_gap(cell) == 2000
    assert standin.crowded(cell, 2000) == []
    assert standin.crowded(cell, 1995) == ["nwell.8"]


def test_thin_wells_stand_1_27_um_apart():
    cell = _cell((tech.NWELL, (0, 0, 3000, 2000)))
    assert standin.channel_gap(cell) == 1270
    assert standin.crowded(cell, 1265) == ["nwell.2a"]


def test_the_widest_spacing_sets_the_gap_in_either_order():
    cell = _cell(*THICK_WELL)
    metal = [rule for rule in standin.SPACINGS if rule[2] == "m1.2"]
    well = [rule for rule in standin.SPACINGS if rule[2] == "nwell.8"]
    assert standin.channel_gap(cell, metal + well) == standin.channel_gap(cell, well + metal) == 2000
    assert standin.channel_gap(cell, metal) == 140


def test_a_well_set_back_in_one_channel_narrows_the_gap():
    # the right channel's well starts 300 nm in: its left edge is 300 nm inside the box that the metal sets
    cell = _cell((tech.NWELL, (300, 0, 3000, 2000)), (tech.HVI, (300, 0, 3000, 2000)), (tech.MET1, (0, 0, 3000, 500)))
    assert standin.channel_gap(cell) == 1700


def test_an_empty_channel_fails():
    with pytest.raises(standin.StandinError, match="empty"):
        standin.channel_gap(_cell())


# ---- the drawn stand-in

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    paths, facts = standin.write(folder, ROOT / standin.SIZES)
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    return layout, layout.top_cell(), facts, paths


def _labels(layout, cell):
    found = []
    for metal, label in standin.LABEL_LAYERS.items():
        for shape in cell.shapes(layout.layer(*label)).each(db.Shapes.STexts):
            found.append((shape.text_string, metal, shape.text.trans.disp))
    return found


def _gates(layout, cell):
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return (region(tech.POLY) & region(tech.DIFF)).merged().count()


def test_the_stand_in_holds_four_channels_devices(drawn):
    layout, top, _facts, _paths = drawn
    channel_layout, channel, _ = cells.build(circuit.ls18to33(circuit.read_sizes(ROOT / standin.SIZES)))
    assert [cell.name for cell in layout.each_cell()] == ["edrive4_standin"]
    assert _gates(layout, top) == 4 * _gates(channel_layout, channel) > 0


def test_the_eleven_ports_are_labelled_once_on_metal(drawn):
    layout, top, _facts, _paths = drawn
    labels = _labels(layout, top)
    assert sorted(name for name, _, _ in labels) == sorted(standin.PORTS)
    assert len(standin.PORTS) == 11
    for name, metal, point in labels:
        under = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        assert not under.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), name


def test_the_channels_stand_the_rules_gap_apart(drawn):
    _layout, _top, facts, _paths = drawn
    assert facts["gap_um"] == pytest.approx(tech.NWELL_HV_SPACE)
    assert facts["pitch_um"] == pytest.approx(facts["channel"]["width_um"] + tech.NWELL_HV_SPACE)


def test_each_channel_joins_each_strap_in_one_place(drawn):
    layout, top, facts, _paths = drawn
    pitch = round(facts["pitch_um"] / tech.DBU)
    channels = [facts["channel_box"].moved(k * pitch, 0) for k in range(standin.CHANNELS)]
    inside = db.Region()
    for box in channels:
        inside.insert(box)
    for name, metal, point in _labels(layout, top):
        if name not in standin.SUPPLIES:
            continue
        outside = (db.Region(top.begin_shapes_rec(layout.layer(*metal))) - inside).merged()
        strap = outside.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        assert strap.count() == 1, name
        for box in channels:
            assert (strap.sized(5) & db.Region(box)).merged().count() == 1, (name, box)


def test_the_schematic_holds_the_central_cell_and_four_instances(drawn):
    _layout, _top, _facts, paths = drawn
    lines = paths["spice"].read_text().splitlines()
    central = CENTRAL.read_text().splitlines()
    block = central[[line.split()[:1] for line in central].index([".subckt"]):]
    first = lines.index(block[0])
    assert lines[first:first + len(block)] == block  # the central cell as its committed schematic holds it
    assert lines[first + len(block):] == [
        ".subckt edrive4_standin IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 VDDL VDDH VSS",
        "XCH0 IN0 OUT0 VDDL VDDH VSS ls18to33_c1p2", "XCH1 IN1 OUT1 VDDL VDDH VSS ls18to33_c1p2",
        "XCH2 IN2 OUT2 VDDL VDDH VSS ls18to33_c1p2", "XCH3 IN3 OUT3 VDDL VDDH VSS ls18to33_c1p2",
        ".ends edrive4_standin"]


def test_the_configuration_is_valid(drawn):
    _layout, _top, _facts, paths = drawn
    text = paths["config"].read_text()
    assert 'kind = "analog"' in text and 'parasitics = "rc"' in text and " ".join(standin.PORTS) in text
    done = subprocess.run(["signoff", "validate", str(paths["config"])], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr


# ---- schematic and extraction inputs

def test_missing_or_garbled_sizes_fail(tmp_path):
    with pytest.raises(circuit.SizesError, match="can't be read"):
        standin.schematic(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{\"latch\": ")
    with pytest.raises(circuit.SizesError, match="not JSON"):
        standin.schematic(tmp_path / "garbled.json")


def test_an_extraction_that_signoff_refuses_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="signoff extract .* exited"):
        standin.extract(tmp_path / "absent.toml", standin.NAME)


# ---- the electrode drive's benches on the stand-in

RUSAGE_LOG = """Total iterations = 7014
Transient iterations = 6817
Circuit Equations = 2628
Circuit total non-zeroes = 52692
Transient timepoints = 1731
Rejected timepoints = 199
Total analysis time (seconds) = 15.7755
Transient load time = 7.54662
Transient factor time = 6.08428
"""


def test_rusage_reads_where_the_time_goes():
    found = standin.rusage(RUSAGE_LOG)
    assert found["Total analysis time (seconds)"] == pytest.approx(15.7755)
    assert found["Transient timepoints"] == 1731 and found["Transient iterations"] == 6817
    assert "Total iterations" not in found


def test_a_log_without_rusage_or_with_a_garbled_line_fails():
    with pytest.raises(standin.StandinError, match="no rusage line for Total analysis time"):
        standin.rusage("Transient iterations = 6817\nTransient timepoints = 1731\n")
    with pytest.raises(standin.StandinError, match="holds no number"):
        standin.rusage(RUSAGE_LOG.replace("= 1731", "= many"))


def test_the_block_on_the_stand_in_keeps_the_grant_logic_and_drops_the_channels():
    block = circuit.edrive4(circuit.read_sizes(ROOT / "designs/edrive4/sizes.json"))
    text = standin.block_on_standin(block, ".subckt edrive4_standin IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 VDDL VDDH "
                                           "VSS\n.ends edrive4_standin\n")
    lines = text.splitlines()
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == ["edrive4_standin", "edrive4"]
    assert "XSTANDIN G0 G1 G2 G3 E0 E1 E2 E3 VDDL VDDH VSS edrive4_standin" in lines
    assert lines.index("XSTANDIN G0 G1 G2 G3 E0 E1 E2 E3 VDDL VDDH VSS edrive4_standin") == len(lines) - 2
    assert not any(line.startswith("XCH") or "edrive4_channel" in line for line in lines)
    assert sum(line.startswith("XM") for line in lines) == len(block.devices)


def test_shorted_supplies_merge_each_supply_nets_pieces_and_drop_what_then_joins_a_net_to_itself():
    text = ("* excerpt\n.subckt s A VDDH VSS\n"
            "Rw0 VDDH VDDH__label1xn0 2.5\nRw1 VDDH__label1xn0 VDDH__label1xt2 1.0\nRw2 A A__n1 3.0\n"
            "Rw3 VSS__a1 A 7.0\nCw0 VDDH__label1xt2 VDDH 1e-16\nCw1 VSS__a1 A 2e-16\n"
            "X0 A VDDH__label1xt2 VSS__a1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends s\n")
    out = standin.supplies_shorted(text).splitlines()
    assert "Rw0" not in " ".join(out) and "Rw1" not in " ".join(out) and not any(line.startswith("Cw0") for line in out)
    assert "Rw2 A A__n1 3.0" in out  # other nets keep their pieces
    assert "Rw3 VSS A 7.0" in out and "Cw1 VSS A 2e-16" in out
    assert "X0 A VDDH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in out
    assert out[:2] == ["* excerpt", ".subckt s A VDDH VSS"] and out[-1] == ".ends s"
