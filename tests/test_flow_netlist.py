import pytest

from flow import spice_netlist

CELLS = """* two cells in the kit's pin order
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR COUT SUM
.ends
"""

VERILOG = """module top (a,
    b,
    y);
 input a;
 input [1:0] b;
 output y;

 wire \\code1[0] ;
 wire _231_;

 sky130_fd_sc_hd__nand2_1 _300_ (.A(a),
    .B(\\code1[0] ),
    .Y(y));
 sky130_fd_sc_hd__ha_1 \\half$_ADD_  (.B(b[1]),
    .A(a),
    .COUT(\\code1[0] ),
    .SUM(_231_));
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 a
*2 code1\\[0\\]
*3 y
*4 b[1]

*D_NET *1 0.0025
*CONN
*D_NET *2 0.0004
*D_NET *3 0.01
*D_NET *4 0.002
"""

PORTS = ["a", "b[1]", "y"]


def netlist(verilog=VERILOG, spef=SPEF, ports=PORTS):
    return spice_netlist.write(spice_netlist.read_verilog(verilog), spice_netlist.read_spef(spef),
                               spice_netlist.subckt_pins(CELLS), "cells.spice", ports)


def test_node_names():
    assert spice_netlist.node("dn1[3]") == "dn1_3_"
    assert spice_netlist.node("\\code1[3] ") == "code1_3_"
    assert spice_netlist.node("code1\\[3\\]") == "code1_3_"


def test_pins_follow_the_kit_order_with_supplies():
    lines = netlist().splitlines()
    assert lines[0] == ".include cells.spice"
    assert ".subckt sar_ctrl a b_1_ y vdd vss" in lines
    assert "x_300_ a code1_0_ vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in lines
    # the unused SUM output is a net on one pin: it gets a node of its own and no capacitor
    assert "xhalf__add_ a b_1_ vss vss vdd vdd code1_0_ _231_ sky130_fd_sc_hd__ha_1" in lines


def test_capacitance_in_farads():
    caps = {line.split()[1]: float(line.split()[3]) for line in netlist().splitlines() if line.startswith("cw")}
    assert caps == pytest.approx({"a": 2.5e-15, "code1_0_": 0.4e-15, "y": 10e-15, "b_1_": 2e-15})


def test_femtofarad_unit():
    caps = spice_netlist.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert caps["y"] == pytest.approx(0.01e-15)


def test_unconnected_output_gets_its_own_node():
    text = netlist(VERILOG.replace("    .SUM(_231_));", "    .SUM());"))
    assert "xhalf__add_ a b_1_ vss vss vdd vdd code1_0_ open1 sky130_fd_sc_hd__ha_1" in text


def test_unconnected_input_fails():
    with pytest.raises(ValueError, match="input B"):
        netlist(VERILOG.replace(".B(b[1]),\n", ""))


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="kit"):
        netlist(VERILOG.replace("sky130_fd_sc_hd__nand2_1 _300_", "sky130_fd_sc_hd__nand2_8 _300_"))


def test_net_without_capacitance_fails():
    with pytest.raises(ValueError, match="SPEF entry"):
        netlist(spef=SPEF.replace("*D_NET *3 0.01\n", ""))


def test_spef_net_unknown_to_the_netlist_fails():
    with pytest.raises(ValueError, match="not in the netlist"):
        netlist(spef=SPEF + "*D_NET stray 0.001\n")


def test_port_that_reaches_no_cell_fails():
    with pytest.raises(ValueError, match="ports"):
        netlist(ports=PORTS + ["dec1"])


@pytest.mark.parametrize("text", ["", "garbage", "module top (a);\n assign y = a;\nendmodule\n",
                                  "module top (a);\n input a;\nendmodule\n"])
def test_garbled_verilog_fails(text):
    with pytest.raises(ValueError):
        spice_netlist.read_verilog(text)


@pytest.mark.parametrize("text", [SPEF.replace("*C_UNIT 1 PF\n", ""), SPEF.replace("0.0025", "-0.0025"),
                                  "*C_UNIT 1 PF\n"])
def test_garbled_spef_fails(text):
    with pytest.raises(ValueError):
        spice_netlist.read_spef(text)
