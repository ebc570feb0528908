import pytest

from mc.netlist import NetlistError, parse_subckt, read_shifts, read_subckt, shifted_text

KIT = """* kit
.subckt other A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""

HEADER = "device,polarity,w_um,l_um,duty,occupancy,n_c,eta_mv,mu_mv,sigma_mv\n"
ROWS = "X0,pmos,1,0.15,0.5,0.3,9,1.667,15,10.8\nX1,nmos,0.42,0.15,0.5,0.3,3.78,3.97,15,12.1\n"


def test_reads_the_cell_with_continuation_lines():
    cell = parse_subckt(KIT, "inv")
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(device.name, device.pmos) for device in cell.devices] == [("X0", True), ("X1", False)]
    assert cell.devices[0].width_um == pytest.approx(1.0)
    assert cell.devices[1].length_um == pytest.approx(0.15)


def test_gate_sources_slow_both_polarities():
    text = shifted_text(parse_subckt(KIT, "inv"), "inv__c0", [0.02, 0.03])
    lines = text.splitlines()
    assert lines[0] == ".subckt inv__c0 A VGND VNB VPB VPWR Y"
    assert lines[1] == "X0 Y bti_X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    assert lines[2] == "Vbti_X0 bti_X0 A DC 0.02"
    assert lines[4] == "Vbti_X1 bti_X1 A DC -0.03"
    assert lines[-1] == ".ends"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_subckt(tmp_path / "absent.spice", "inv")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends\n", "", 2)[:-1],
    lambda text: text.replace(" w=420000u l=150000u\n.ends\n", " l=150000u\n.ends\n"),
    lambda text: text.replace("w=1e+06u", "w=wide"),
    lambda text: text.replace("sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n",
                              "resistor w=420000u l=150000u\n.ends\n"),
    lambda text: text.replace(".subckt inv", ".subckt inverter"),
    lambda text: text + ".subckt inv A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1u l=1u\n.ends\n",
    lambda text: text.replace("X1 Y A", "X0 Y A"),
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(NetlistError):
        parse_subckt(garble(KIT), "inv")


def test_shift_table_follows_the_netlist_order(tmp_path):
    path = tmp_path / "inv.shifts.csv"
    path.write_text(HEADER + ROWS.splitlines()[1] + "\n" + ROWS.splitlines()[0] + "\n")
    shifts = read_shifts(path, parse_subckt(KIT, "inv"))
    assert [shift.device for shift in shifts] == ["X0", "X1"]
    assert shifts[1].eta_v == pytest.approx(3.97e-3)


@pytest.mark.parametrize("text", [
    "",
    HEADER.replace("n_c", "count") + ROWS,
    HEADER + ROWS.replace("X1,nmos", "X1,pmos"),
    HEADER + ROWS.replace("0.42,0.15", "0.5,0.15"),
    HEADER + ROWS.replace("3.78", "many"),
    HEADER + ROWS.replace("3.78", "nan"),
    HEADER + ROWS.splitlines()[0] + "\n",
    HEADER + ROWS + "X2,nmos,0.42,0.15,0.5,0.3,3.78,3.97,15,12.1\n",
    HEADER + ROWS.replace(",12.1", ""),
])
def test_garbled_shift_table_fails(tmp_path, text):
    path = tmp_path / "inv.shifts.csv"
    path.write_text(text)
    with pytest.raises(NetlistError):
        read_shifts(path, parse_subckt(KIT, "inv"))


def test_missing_shift_table_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_shifts(tmp_path / "inv.shifts.csv", parse_subckt(KIT, "inv"))
