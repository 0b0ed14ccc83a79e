from pathlib import Path

import pytest

from khasm import gates
from khasm.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "gates"


@pytest.fixture
def kit():
    return gates.subcircuits((CASES / "cells.spice").read_text())


@pytest.fixture
def netlist():
    return (CASES / "khasm_trim.spice").read_text()


def test_kit_port_order(kit):
    assert kit["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_fd_sc_hd__mux2_4"] == ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert kit["sky130_fd_sc_hd__tapvpwrvgnd_1"] == ["VGND", "VPWR"]


def test_stub_keeps_port_order(kit):
    text = gates.stubs(kit)
    assert "module sky130_fd_sc_hd__dfrtp_1 (CLK, D, RESET_B, VGND, VNB, VPB, VPWR, Q);" in text
    assert text.count("(* blackbox *)") == 4


def test_top_port_order():
    assert gates.TOP_PORTS == (
        "CLK RST_N WE RANGE WDATA10 WDATA9 WDATA8 WDATA7 WDATA6 WDATA5 WDATA4 WDATA3 WDATA2 WDATA1 WDATA0 "
        "OFS4 OFS3 OFS2 OFS1 OFS0 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 RSEL VDD VSS").split()


def test_netlist_passes(kit, netlist):
    assert gates.check(netlist, kit) == 5


@pytest.mark.parametrize("old, new", [
    ("X3 OFS0 WDATA0 WE VSS VSS VDD VDD", "X3 OFS0 WDATA0 WE VDD VDD VSS VSS"),
    ("X1 CLK VSS VSS VDD VDD gates.clk", "X1 VSS VSS VDD VDD CLK gates.clk"),
    ("X0 VSS VDD", "X0 VDD VSS"),
    ("RST_N VSS VSS VDD VDD OFS0 sky130", "RST_N VSS VSS VDD OFS0 sky130"),
    ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_16"),
    ("VDD VSS\n", "VSS VDD\n"),
    ("WDATA9 WDATA8", "WDATA8 WDATA9"),
    ("WE RANGE WDATA10", "WE WDATA10 RANGE"),
    ("GAIN0 RSEL VDD", "GAIN0 VDD"),
    ("RST_N WE RANGE", "RST_N WE"),
    (".SUBCKT khasm_trim_gates", ".SUBCKT khasm_trim"),
    ("X3 OFS0", "R3 OFS0"),
])
def test_netlist_faults_fail(kit, netlist, old, new):
    changed = netlist.replace(old, new, 1)
    assert changed != netlist
    with pytest.raises(MeasureError):
        gates.check(changed, kit)


def test_second_subcircuit_fails(kit, netlist):
    with pytest.raises(MeasureError):
        gates.check(netlist + "\n.SUBCKT khasm_trim A\n.ENDS\n", kit)


def test_empty_inputs_fail(kit):
    with pytest.raises(MeasureError):
        gates.subcircuits("")
    with pytest.raises(MeasureError):
        gates.check(".SUBCKT khasm_trim_gates " + " ".join(gates.TOP_PORTS) + "\n.ENDS\n", kit)


def test_verilog_cell_count():
    text = """module khasm_trim (CLK, VDD, VSS);
 sky130_fd_sc_hd__fill_8 FILLER_0_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \\OFS[0]$_DFFE_PN0P_  (.CLK(clknet_1_0__leaf_CLK),
    .Q(net21));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VSS), .VPWR(VDD));
endmodule
"""
    assert gates.verilog_cells(text) == 3
