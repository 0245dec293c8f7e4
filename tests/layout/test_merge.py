# ---------------------------------------------------------------------------
# test_merge.py : parallel fingers of the extracted core
# ---------------------------------------------------------------------------
import pytest

from merge import NetlistError, main, merge

CELL = """* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.2 ps=2 w=1 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=2 l=0.5
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=9 pd=9 as=9 ps=9 w=1 l=0.5
X4 A VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=10
C0 A VSS 1.5e-15
.ends cell
"""


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_mean_areas():
    text, before, after = merge(CELL)
    assert (before, after) == (5, 3)
    first = instances(text)[0]
    assert first.startswith("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5")
    # X1 is listed source first, so its source junction counts on A
    assert "ad=0.2 as=0.5 pd=2 ps=5" in first
    assert first.endswith("m=2 mult=2")


def test_other_sizes_dummies_and_passives():
    text, _, _ = merge(CELL)
    lines = instances(text)
    assert lines[1].startswith("X2 ") and "m=" not in lines[1]
    # a device tied off with its drain on A stays, because its junction loads A
    assert lines[2].startswith("X4 A VSS VSS VSS")
    assert not any(line.startswith("X3 ") for line in lines)
    assert "X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=10" in text
    assert "C0 A VSS 1.5e-15" in text


def test_swapped_ends_merge_in_either_order():
    swapped = CELL.replace("X0 A G B", "X0 B G A")
    text, _, after = merge(swapped)
    assert after == 3 and "m=2 mult=2" in instances(text)[0]


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(NetlistError):
        merge("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n")
    with pytest.raises(NetlistError):
        merge(CELL.replace("ad=0.2 pd=2 as=0.4", "pd=2 as=0.4"))
    with pytest.raises(NetlistError):
        merge(CELL.replace("X0 A G B VSS", "X0 A G VSS"))
    with pytest.raises(NetlistError):
        merge(CELL.replace("w=1 l=0.5\nX1", "w=1 l=0.5 m=2\nX1"))
    assert main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "out.spice")]) == 1
