from pathlib import Path

import pytest

from volpin.netlist import (NetlistError, read_cell_outputs, read_cell_pins, read_subckt, spice_to_verilog,
                            to_verilog)

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

PINS = {"cell_inv": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "cell_rev": ["VGND", "VNB", "VPB", "VPWR", "Y", "A"]}
OUTPUTS = {"cell_inv": {"Y"}, "cell_rev": {"Y"}}


def small():
    return read_subckt((CASES / "ctrl_small.spice").read_text())


def convert(ports, instances):
    return to_verilog(ports, instances, PINS, OUTPUTS, "ctrl_small")


# SPICE READING

def test_subckt_joins_continuations_and_drops_comments():
    name, ports, instances = small()
    assert name == "ctrl_small"
    assert ports[2:] == ["TRIM0", "TRIM1", "TEST_EN", "EN0", "EN1", "ON_N"]
    assert len(instances) == 5
    assert instances[1] == ("Xb0", ["n0", "VSS", "VSS", "VDD", "VDD", "EN0"], "cell_inv")
    assert instances[2][1][-1] == "n1"


def test_subckt_rejects_what_is_not_a_cell():
    with pytest.raises(NetlistError):
        read_subckt(".subckt a VDD VSS IN\nM1 IN VSS VSS VSS nfet w=1 l=1\n.ends\n")
    with pytest.raises(NetlistError):
        read_subckt(".subckt a VDD VSS IN\n.ends\n")
    with pytest.raises(NetlistError):
        read_subckt("* nothing here\n")
    with pytest.raises(NetlistError):
        read_subckt("+ A B\n")


def test_kit_pins_and_outputs_are_read():
    spice = ".subckt cell_inv A VGND VNB VPB VPWR Y\n.ends\n.subckt other A Y\n.ends\n"
    assert read_cell_pins(spice, {"cell_inv"}) == {"cell_inv": PINS["cell_inv"]}
    verilog = "module cell_inv (\n  Y,\n  A\n);\n  output Y;\n  input  A;\nendmodule\n"
    assert read_cell_outputs(verilog, {"cell_inv"}) == {"cell_inv": {"Y"}}
    with pytest.raises(NetlistError):
        read_cell_pins(spice, {"cell_nand"})
    with pytest.raises(NetlistError):
        read_cell_outputs(verilog, {"cell_nand"})


# VERILOG WRITING

def test_ports_become_buses_with_directions_from_the_drivers():
    text = convert(*small()[1:])
    assert "module ctrl_small (trim, test_en, en, on_n);" in text
    assert "  input [1:0] trim;" in text
    assert "  input test_en;" in text
    assert "  output [1:0] en;" in text
    assert "  output on_n;" in text
    assert "  wire n0;" in text
    assert "VDD" not in text and "VSS" not in text


def test_pins_follow_each_cell_own_order():
    text = convert(*small()[1:])
    assert "cell_inv Xa1 (.A(trim[1]), .Y(n1));" in text
    assert "cell_inv Xb0 (.A(n0), .Y(en[0]));" in text
    assert "cell_rev Xg (.Y(on_n), .A(test_en));" in text


def test_wrong_supplies_and_drivers_fail():
    ports, instances = small()[1:]
    swapped = [(name, [nodes[0], "VDD", *nodes[2:]], cell) if name == "Xa0" else (name, nodes, cell)
               for name, nodes, cell in instances]
    with pytest.raises(NetlistError):
        convert(ports, swapped)
    doubled = instances + [("Xc", ["TRIM1", "VSS", "VSS", "VDD", "VDD", "EN0"], "cell_inv")]
    with pytest.raises(NetlistError):
        convert(ports, doubled)
    short = instances + [("Xd", ["TRIM1", "VSS", "VSS", "VDD", "n3"], "cell_inv")]
    with pytest.raises(NetlistError):
        convert(ports, short)
    tied = instances + [("Xe", ["VDD", "VSS", "VSS", "VDD", "VDD", "n4"], "cell_inv")]
    with pytest.raises(NetlistError):
        convert(ports, tied)


def test_bus_with_a_gap_fails():
    ports, instances = small()[1:]
    with pytest.raises(NetlistError):
        convert([port.replace("TRIM1", "TRIM2") for port in ports],
                [(n, [node.replace("TRIM1", "TRIM2") for node in nodes], c) for n, nodes, c in instances])


def test_control_netlist_converts_with_the_kit():
    text = spice_to_verilog((ROOT / "spice" / "volpin_ctrl.spice").read_text(), "volpin_ctrl")
    assert "module volpin_ctrl (trim, test_en, curv_en, en, on, on_n, curv, curv_n);" in text
    assert "  output [4:0] en;" in text
    assert "  input curv_en;" in text
    assert "  output curv_n;" in text
    assert "sky130_fd_sc_hd__clkinvlp_4 Xmid (.A(test_n), .Y(test_p));" in text
    assert "sky130_fd_sc_hd__clkinvlp_2 Xcurv_n (.A(curv_buf), .Y(curv_n));" in text
    assert text.count("sky130_fd_sc_hd__clkinvlp_") == 18
