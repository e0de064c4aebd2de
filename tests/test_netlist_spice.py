import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("netlist_spice", os.path.join(ROOT, "flow", "netlist_spice.py"))
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

KIT = """.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""

VERILOG = """module top(a, b, y);
  input a;
  input [1:0] b;
  output y;
  wire n1;
  sg13g2_nand2_1 _1_ ( .A(a), .B(b[1]), .Y(n1) );
  sg13g2_inv_1 _2_ ( .A(n1), .Y(y) );
endmodule
"""


def test_pins_in_the_kit_order_and_buses_as_bits():
    text = netlist_spice.spice(*netlist_spice.parse(VERILOG), netlist_spice.kit_pins(KIT))
    lines = text.splitlines()
    assert lines[1] == ".subckt kumsel_ctrl_cells a b_0 b_1 y VDD VSS"
    assert "X1 n1 a b_1 VDD VSS sg13g2_nand2_1" in lines
    assert "X2 y n1 VDD VSS sg13g2_inv_1" in lines


def test_open_pin_and_unknown_cell_fail():
    with pytest.raises(netlist_spice.NetlistError, match="open"):
        netlist_spice.spice(*netlist_spice.parse(VERILOG.replace(".B(b[1]), ", "")), netlist_spice.kit_pins(KIT))
    with pytest.raises(netlist_spice.NetlistError, match="no cell"):
        netlist_spice.spice(*netlist_spice.parse(VERILOG.replace("sg13g2_inv_1 _2_", "sg13g2_inv_9 _2_")),
                            netlist_spice.kit_pins(KIT))
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.parse("module top(); endmodule")
