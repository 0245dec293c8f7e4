# ---------------------------------------------------------------------------
# conv_drive.py : bias and logic drive of the converter block benches
# ---------------------------------------------------------------------------
from spicerun import ROOT

CLOCK = 31.25e-9
EDGE = 1e-9
WAKE_CLOCKS = 48
RESET_CLOCKS = 8
COUNT_CLOCKS = 130
SEGMENT_STARTS = (64, 80, 96, 112)


def bias(vdd):
    """bias_gen on its own supply, fed by the SoC's mirror, with R_f's five segments on I_P.

    The core's reference is a resistor to VDD, and the pedestal node is named ip.
    """
    lines = [
        ".include " + str(ROOT / "benches" / "soc_ibias.sp"),
        f"vsup  vdd   0 {vdd}",
        f"vbias vddb  0 {vdd}",
        f"vref  vref  0 {vdd}",
        "xsoc ibias_soc vdd vref soc_ibias",
        "vpin ibias_soc ibias 0",
        "xbias ibias pd_n iref_core iref_ramp iref_comp ip vr0 vddb 0 bias_gen",
        "rcore iref_core vdd 10k",
    ]
    nodes = ["ip", "rf1", "rf2", "rf3", "rf4", "0"]
    lines += [f"xrf{k} {nodes[k]} {nodes[k + 1]} 0 sky130_fd_pr__res_high_po w=1 l=5" for k in range(5)]
    return lines


def logic(name, vdd, edges, start=0):
    """A logic net driven by a kit hd buffer from a 50 ohm source; edges are the toggle times."""
    level = start
    points = [f"0 {level * vdd:g}"]
    for at in edges:
        points.append(f"{at:.6e} {level * vdd:g}")
        level ^= 1
        points.append(f"{at + EDGE:.6e} {level * vdd:g}")
    return [
        f"v{name} {name}_src 0 pwl({' '.join(points)})",
        f"r{name} {name}_src {name}_in 50",
        f"xbuf{name} {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2",
    ]
