# ---------------------------------------------------------------------------
# test_logic_netlist.py : cell counts of the routed netlist
# ---------------------------------------------------------------------------
import pytest

import logic_leakage
from logic_leakage import LeakageError

NETLIST = """module rms_ctrl (clk,
    q);
 input clk;
 output q;

 wire _000_;

 sky130_fd_sc_hd__dfrtp_1 \\count[3]$_DFF_PN0_  (.D(_000_),
    .Q(q),
    .RESET_B(net1),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _101_ (.A(q),
    .Y(_000_));
 sky130_fd_sc_hd__inv_1 _102_ (.A(q),
    .Y(net1));
endmodule
"""


def test_known_counts():
    assert logic_leakage.netlist_cells(NETLIST) == {"sky130_fd_sc_hd__dfrtp_1": 1, "sky130_fd_sc_hd__inv_1": 2}


def test_counts_reach_the_total():
    counts = logic_leakage.netlist_cells(NETLIST)
    leakage = {"sky130_fd_sc_hd__dfrtp_1": 30.0, "sky130_fd_sc_hd__inv_1": 6.0}
    assert logic_leakage.total_leakage_ua(counts, leakage, 2.0) == pytest.approx(0.021)


def test_foreign_or_empty_netlist_fails():
    with pytest.raises(LeakageError):
        logic_leakage.netlist_cells(NETLIST.replace("sky130_fd_sc_hd__inv_1 _102_", "my_cell _102_"))
    with pytest.raises(LeakageError):
        logic_leakage.netlist_cells("module rms_ctrl ();\nendmodule\n")
