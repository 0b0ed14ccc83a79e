import pytest

from khasm import bias_loop, measure

NETLIST = """* cells
.subckt khasm_ota VDD VSS INP INN OUT IBIAS
XMN6 A B C D sky130_fd_pr__nfet_01v8 l=1 w=4
.ends
.subckt khasm_bias VDD VSS IB_OTA IB_BUF IB_DACP IB_DACN
XMN5 CD NA VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=16
XMN6 PC CD NA VSS sky130_fd_pr__nfet_01v8 l=1 w=4
+ nf=1 mult=1
XC3 CD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends
"""


def test_follower_gate_is_cut_from_cd():
    opened = bias_loop.opened_cell(NETLIST).splitlines()
    assert opened[0] == ".subckt khasm_bias_open VDD VSS IB_OTA IB_BUF IB_DACP IB_DACN CD FOLLOWER_GATE"
    assert "XMN6 PC FOLLOWER_GATE NA VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 mult=1" in opened
    assert any(line.startswith("XMN5 CD NA") for line in opened)
    assert any(line.startswith("XC3 CD VSS") for line in opened)
    assert opened[-1] == ".ends"
    assert not any(line.startswith("XMN6 A B") for line in opened)


@pytest.mark.parametrize("garbled", [
    NETLIST.replace("XMN6 PC CD", "XMN7 PC CD"),
    NETLIST.replace("XMN6 PC CD", "XMN6 PC NA"),
    NETLIST.replace(".subckt khasm_bias", ".subckt khasm_other"),
    NETLIST + NETLIST,
    "",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(measure.MeasureError):
        bias_loop.opened_cell(garbled)
