"""The central cell's device list and netlist, built from a sizes file."""

import copy
import json

import pytest

from ingressdrive import circuit, kit, netlist
from ingressdrive.layout import floorplan

# the hand sizes of the cell before the sizing step (a case of the project, kept fixed for these tests)
SIZES = circuit.read_sizes("tests/cases/sizes/ls18to33_hand.json")


def test_ports_groups_and_chain_parity():
    cell = circuit.ls18to33(SIZES)
    assert cell.ports == ["IN", "OUT", "VDDL", "VDDH", "VSS"]
    assert set(cell.groups()) == {"input_n", "input_p", "detect_n", "detect_p", "latch_n", "latch_p", "chain_n",
                                  "chain_p"}
    # the chain hangs on X with three inverting stages: OUT = not X, and X falls when IN rises
    assert cell.device("MN1").g == "IN" and cell.device("MN1").d == "X"
    assert [cell.device(f"MNC{k}").g for k in (1, 2, 3)] == ["X", "S1", "S2"]
    assert cell.device("MPC3").d == "OUT" and cell.device("MPC3").total_w == 32
    assert all(d.thick for d in cell.devices if d.group.startswith(("detect", "latch", "chain")))
    assert not any(d.thick for d in cell.devices if d.group.startswith("input"))


def test_the_detector_pulls_y_low_while_neither_in_nor_inb_is_high():
    cell = circuit.ls18to33(SIZES)
    pull_downs = {d.g for d in cell.devices if d.d == "ABS" and d.polarity == "n"}
    assert pull_downs == {"IN", "INB"}  # one of them is high whenever VDDL is up
    keeper, inverter_p = cell.device("MDK"), cell.device("MDP")
    assert (keeper.d, keeper.g, keeper.s) == ("ABS", "ABSB", "VDDH")
    assert (inverter_p.d, inverter_p.g) == ("ABSB", "ABS") and cell.device("MDN").d == "ABSB"
    reset = cell.device("MDR")
    assert (reset.d, reset.g, reset.s, reset.polarity) == ("Y", "ABS", "VSS", "n")  # Y low: X high, OUT low
    cap = cell.device("MDC")
    assert (cap.d, cap.g, cap.s, cap.b, cap.polarity) == ("VDDH", "ABS", "VDDH", "VDDH", "p")
    assert {d.group for d in cell.devices if d.name.startswith("MD")} == {"detect_n", "detect_p"}


def test_a_cell_without_the_detector_is_refused():
    sizes = copy.deepcopy(SIZES)
    del sizes["detect"]["keep"]
    with pytest.raises(circuit.SizesError, match="detect.keep is missing"):
        circuit.ls18to33(sizes)


def test_netlist_writes_each_device_as_the_floorplan_folds_it():
    cell = circuit.ls18to33(SIZES)
    text = netlist.subckt(cell)
    assert ".subckt ls18to33_c1p2 IN OUT VDDL VDDH VSS" in text
    drawn = {device.name: device for device in floorplan.folded(cell).devices}
    lines = {line.split()[0][1:]: line for line in text.splitlines() if line.startswith("X")}
    assert set(lines) == {device.name for device in cell.devices}
    for device in cell.devices:
        fields = dict(item.split("=") for item in lines[device.name].split()[6:])
        w, m = float(fields["w"]), int(fields["m"])
        assert (w, m) == (drawn[device.name].w, drawn[device.name].nf)
        assert abs(w * m - device.total_w) <= m * 0.0025 + 1e-9, device.name  # each finger on the 5 nm grid
    assert lines["MN1"].startswith("XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ")


def test_a_chain_out_of_phase_is_refused():
    sizes = copy.deepcopy(SIZES)
    sizes["chain"]["from"] = "Y"
    with pytest.raises(circuit.SizesError, match="out of phase"):
        circuit.ls18to33(sizes)


def test_sizes_just_below_the_kits_minimum_are_refused():
    w_min, l_min = kit.min_size(True)
    sizes = copy.deepcopy(SIZES)
    sizes["latch"]["n"].update(w=w_min, l=l_min)
    circuit.ls18to33(sizes)  # at the minimum: accepted
    sizes["latch"]["n"]["l"] = l_min - 0.005
    with pytest.raises(circuit.SizesError, match="latch.n"):
        circuit.ls18to33(sizes)
    sizes = copy.deepcopy(SIZES)
    sizes["chain"]["stages"][1]["p"]["w"] = w_min - 0.005
    with pytest.raises(circuit.SizesError, match="chain.stages.1.p"):
        circuit.ls18to33(sizes)


def test_missing_entry_and_garbled_or_absent_file_fail(tmp_path):
    sizes = copy.deepcopy(SIZES)
    del sizes["input"]["p"]
    with pytest.raises(circuit.SizesError, match="input.p is missing"):
        circuit.ls18to33(sizes)
    sizes = copy.deepcopy(SIZES)
    sizes["latch"]["p"]["w"] = "wide"
    with pytest.raises(circuit.SizesError, match="latch.p needs numbers"):
        circuit.ls18to33(sizes)
    (tmp_path / "bad.json").write_text(json.dumps(SIZES)[:-5])
    with pytest.raises(circuit.SizesError, match="line 1"):
        circuit.read_sizes(tmp_path / "bad.json")
    with pytest.raises(circuit.SizesError, match="can't be read"):
        circuit.read_sizes(tmp_path / "absent.json")


# the electrode drive

EDRIVE = circuit.read_sizes("designs/edrive4/sizes.json")


def test_the_electrode_drive_has_four_instances_of_one_channel_and_one_detector():
    block = circuit.edrive4(EDRIVE)
    assert block.ports == ["SEL0", "SEL1", "SEL2", "SEL3", "E0", "E1", "E2", "E3", "VDDL", "VDDH", "VSS"]
    channels, detectors = block.instances[:4], block.instances[4:]
    assert [instance.name for instance in channels] == ["XCH0", "XCH1", "XCH2", "XCH3"]
    assert len({id(instance.cell) for instance in channels}) == 1
    for k, instance in enumerate(channels):
        assert instance.nets == (f"G{k}", f"E{k}", "VDDL", "VDDH", "VSS", "RST")
    assert [(instance.name, instance.nets) for instance in detectors] == [("XDET", ("VDDL", "VDDH", "VSS", "RST"))]
    channel = block.instances[0].cell
    central = circuit.ls18to33(circuit.read_sizes(EDRIVE["channel"]["sizes"]))
    assert channel.devices[:-1] == central.devices
    reset = channel.devices[-1]
    assert (reset.d, reset.g, reset.s, reset.polarity, reset.thick) == ("Y", "RST", "VSS", "n", True)


def test_each_grant_waits_for_every_other_channel_and_gives_way_to_lower_requests():
    block = circuit.edrive4(EDRIVE)

    def inputs(net, polarity):
        return sorted(device.g for device in block.devices if device.polarity == polarity and
                      device.d == net and device.s == "VSS")

    for k in range(4):
        # the grant's NOR: every NMOS from GN[k] to VSS, one a term
        expected = [f"SB{k}", *(f"PB{j}" for j in range(k)), *(f"RB{j}" for j in range(k + 1, 4))]
        assert inputs(f"GN{k}", "n") == sorted(expected)
        hold = block.device(f"MPH{k}")
        assert (hold.d, hold.g, hold.l) == (f"D{k}", f"G{k}", 4.0)
        sense = block.device(f"MNS{k}")
        assert (sense.d, sense.g, sense.thick) == (f"L{k}", f"E{k}", True)
    for k in range(1, 4):
        stack = [device.g for device in block.devices if device.name.startswith(f"MNR{k}_")]
        assert stack == [f"D{k}", f"L{k}"]
    for k in range(3):
        stack = [device.g for device in block.devices if device.name.startswith(f"MNP{k}_")]
        assert stack == [f"D{k}", f"L{k}", f"SB{k}"]


def test_the_netlist_defines_the_channel_once_before_the_block():
    text = netlist.subckt(circuit.edrive4(EDRIVE))
    lines = text.splitlines()
    heads = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert heads == ["edrive4_channel", "edrive4_detector", "edrive4"]
    assert sum(line.startswith("XCH") and line.endswith(" edrive4_channel") for line in lines) == 4
    assert "XMRST Y RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 " in text


def test_the_detector_senses_vddl_through_a_thick_pmos_and_drives_rst_from_a_weak_pull_up():
    detector = circuit.edrive4(EDRIVE).instances[4].cell
    replica, sense = detector.device("MVR"), detector.device("MVS")
    assert (replica.d, replica.g, replica.s, replica.b, replica.polarity, replica.thick) == (
        "P", "VSS", "VDDL", "VDDL", "p", True)
    assert (sense.d, sense.g, sense.s, sense.thick) == ("A", "P", "VSS", True)
    pullup = [device for device in detector.devices if device.name.startswith("MVU")]
    assert [(device.s, device.d) for device in pullup] == [("VDDH", "U1"), ("U1", "U2"), ("U2", "U3"), ("U3", "U4"),
                                                          ("U4", "A")]
    assert {(device.g, device.l, device.polarity) for device in pullup} == {("VSS", 20.0, "p")}
    pulldown = [device for device in detector.devices if device.name.startswith("MVD")]
    assert [(device.d, device.s) for device in pulldown] == [("P", "D1"), ("D1", "D2"), ("D2", "D3"), ("D3", "D4"),
                                                            ("D4", "VSS")]
    assert {(device.g, device.polarity) for device in pulldown} == {("A", "n")}
    rst = [device for device in detector.devices if device.d == "RST"]
    assert sorted((device.g, device.polarity) for device in rst) == [("AB", "n"), ("AB", "p")]


@pytest.mark.parametrize("where", ["detector", "pullup count", "pulldown count"])
def test_a_detector_without_its_sizes_or_stack_counts_is_refused(where):
    sizes = copy.deepcopy(EDRIVE)
    if where == "detector":
        del sizes["detector"]
    else:
        sizes["detector"][where.split()[0]]["count"] = 0
    with pytest.raises(circuit.SizesError, match="detector"):
        circuit.edrive4(sizes)


def test_a_block_without_its_channel_sizes_is_refused(tmp_path):
    sizes = copy.deepcopy(EDRIVE)
    del sizes["channel"]["sizes"]
    with pytest.raises(circuit.SizesError, match="channel needs sizes"):
        circuit.edrive4(sizes)
    sizes = copy.deepcopy(EDRIVE)
    sizes["channel"]["sizes"] = str(tmp_path / "absent.json")
    with pytest.raises(circuit.SizesError, match="can't be read"):
        circuit.edrive4(sizes)
    sizes = copy.deepcopy(EDRIVE)
    del sizes["logic"]["hold"]["cap"]
    with pytest.raises(circuit.SizesError, match="logic.hold.cap is missing"):
        circuit.edrive4(sizes)
