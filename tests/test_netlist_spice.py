import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "syn"))
from netlist_spice import NetlistError, convert  # noqa: E402

CELLS = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def test_pin_order_ports_and_aliases():
    text = convert((CASES / "gates.v").read_text(), CELLS)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines[0] == "X1 n_1 THERM7 VDD VSS sg13g2_inv_1"
    assert lines[1] == "X2 CODE2 LCLK n_1 RST_N VDD VSS sg13g2_dfrbpq_1"
    assert text.splitlines()[1].split()[1:] == [
        "dawlatch_logic_gates", "VDD", "VSS", "LCLK", "RST_N", "SLEEP", "THERM1", "THERM2",
        "THERM3", "THERM4", "THERM5", "THERM6", "THERM7", "CODE0", "CODE1", "CODE2", "VALID"]


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="not a kit std cell"):
        convert((CASES / "gates.v").read_text(), CELLS.split(".subckt sg13g2_dfrbpq_1")[0])


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        convert("module dawlatch_logic(); endmodule", CELLS)


def test_joined_ports_fail():
    verilog = (CASES / "gates.v").read_text().replace("endmodule", "  assign VALID = CODE[2];\nendmodule")
    with pytest.raises(NetlistError, match="joined"):
        convert(verilog, CELLS)


def test_routed_netlist():
    # OpenROAD's write_verilog: escaped names, a clock load inverter with no output
    cells = CELLS + """.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""
    text = convert((CASES / "flow_final.v").read_text(), cells)
    assert [line for line in text.splitlines() if line.startswith("X")] == [
        "X1 n_net3 THERM1 VDD VSS sg13g2_buf_1",
        "X2 n_therm_q_0 n_clknet_0_LCLK n_net3 RST_N VDD VSS sg13g2_dfrbpq_1",
        "X3 n_net VDD VSS sg13g2_tiehi",
        "X4 n_clknet_0_LCLK LCLK VDD VSS sg13g2_buf_2",
        "X5 open_4_Y n_clknet_0_LCLK VDD VSS sg13g2_inv_1"]
