# ---------------------------------------------------------------------------
# test_loops.py : loop gain and phase margin of the loops bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import loops
from loops import MeasureError

FREQUENCY = np.logspace(3, 12, 901)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def injections(forward, drive_impedance, load_impedance):
    """Node voltages and probe current of both runs for a driver -forward*v_load behind
    drive_impedance, loading load_impedance; the loop gain is forward * Zl / (Zd + Zl)."""
    ratio = drive_impedance / load_impedance
    load = 1 / (1 + forward + ratio)
    drive = load - 1
    node = 1 / ((1 + forward) / drive_impedance + 1 / load_impedance)
    probe = -node / load_impedance
    return drive, load, probe


# ---- loop gain from the two injections -------------------------------------------

def test_tian_gain_recovers_a_loaded_loop():
    forward = two_pole(50.0, 1e6, 1e9)
    drive_impedance = 2e3 / (1 + 1j * FREQUENCY / 3e8)
    load_impedance = 1 / (1j * FREQUENCY * 1e-13) + 500
    expected = forward * load_impedance / (drive_impedance + load_impedance)
    got = loops.tian_gain(*injections(forward, drive_impedance, load_impedance))
    assert np.allclose(got, expected, rtol=1e-9)


def test_tian_gain_sign_follows_the_feedback():
    drive, load, probe = injections(np.full(FREQUENCY.size, 10.0 + 0j), 1e3, 1e6)
    assert np.all(loops.tian_gain(drive, load, probe).real > 9)
    drive, load, probe = injections(np.full(FREQUENCY.size, -0.5 + 0j), 1e3, 1e6)
    assert np.all(loops.tian_gain(drive, load, probe).real < 0)


def test_tian_gain_refuses_broken_responses():
    with pytest.raises(MeasureError):
        loops.tian_gain([], [], [])
    with pytest.raises(MeasureError):
        loops.tian_gain([1, 2], [1, 2], [1])
    with pytest.raises(MeasureError):
        loops.tian_gain([1, 2], [0, 2], [1, 1])


# ---- phase margin ----------------------------------------------------------------

def test_phase_margin_of_a_two_pole_loop():
    # A0 = 1000, poles 1 kHz and 1 MHz: unity near 786 kHz, margin 51.8 degrees
    gain = two_pole(1000.0, 1e3, 1e6)
    margins = loops.phase_margins(FREQUENCY, gain)
    crossing = np.sqrt(np.sqrt((1e3 * 1e6) ** 2 * (1000 ** 2 - 1) + ((1e3 ** 2 + 1e6 ** 2) / 2) ** 2)
                       - (1e3 ** 2 + 1e6 ** 2) / 2)
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6))
    assert len(margins) == 1
    assert margins[0] == pytest.approx(expected, abs=0.2)
    assert margins[0] == pytest.approx(51.8, abs=0.3)


def test_phase_margin_of_a_single_pole_loop():
    margins = loops.phase_margins(FREQUENCY, two_pole(100.0, 1e4, 1e15))
    assert margins == [pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100 ** 2 - 1))), abs=0.05)]


def test_margin_of_a_loop_held_down_at_low_frequency():
    # a band-pass loop, below unity at both ends, crosses twice near +80 and -80 degrees
    s = 1j * FREQUENCY
    gain = 20 * (s / 1e5) / ((1 + s / 1e5) * (1 + s / 1e8))
    margins = loops.phase_margins(FREQUENCY, gain)
    assert len(margins) == 2
    assert all(80 < margin < 100 for margin in margins)


def test_crossing_frequency_of_a_single_pole_loop():
    # |T| = 100 / |1 + j f / 10 kHz| reaches 1 at 10 kHz * sqrt(100^2 - 1)
    found = loops.crossing_frequencies(FREQUENCY, two_pole(100.0, 1e4, 1e15))
    assert found == [pytest.approx(1e4 * np.sqrt(100 ** 2 - 1), rel=2e-3)]


def test_a_loop_below_unity_has_no_margin():
    assert loops.phase_margins(FREQUENCY, two_pole(0.5, 1e6, 1e9)) == []


def test_phase_margin_refuses_what_it_cannot_judge():
    with pytest.raises(MeasureError):
        loops.phase_margins(FREQUENCY, two_pole(1e12, 1e3, 1e20))
    with pytest.raises(MeasureError):
        loops.phase_margins(FREQUENCY, -two_pole(10.0, 1e6, 1e9))
    with pytest.raises(MeasureError):
        loops.phase_margins(FREQUENCY[::-1], two_pole(10.0, 1e6, 1e9))
    with pytest.raises(MeasureError):
        loops.phase_margins(FREQUENCY[:1], two_pole(10.0, 1e6, 1e9)[:1])
    broken = two_pole(10.0, 1e6, 1e9)
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        loops.phase_margins(FREQUENCY, broken)


# ---- loop breaks -----------------------------------------------------------------

NETLIST = """\
.subckt rms_vi RFIN X IREF PD_N VDD VSS
xp0 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
xmr sr gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=6 mult=6
xm2 s gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=36 mult=36
xmt pbr trim vst vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends rms_vi
.subckt rms_rect X DET IREF PD_N VDD VSS
xnr vgn vgn xr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xrxr xr vss vss sky130_fd_pr__res_high_po w=0.35 l=84
.ends rms_rect
"""


def test_find_loops_takes_each_diode_and_the_tail_reference():
    assert loops.find_loops(NETLIST) == [
        ("rms_vi", "xp0", 1, "iref"),
        ("rms_rect", "xnr", 1, "vgn"),
        ("rms_vi", "xmr", 1, "gn"),
        ("rms_vi", "xmt", 1, "trim"),
    ]


def test_open_loops_moves_only_the_chosen_terminal():
    found = loops.find_loops(NETLIST)
    opened = loops.open_loops(NETLIST, found).splitlines()
    assert "xmr sr gn_loop2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=6 mult=6" in opened
    assert "vloop2 gn_loop2 gn dc 0 ac 0" in opened
    assert "iloop2 0 gn dc 0 ac 0" in opened
    assert "xm2 s gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=36 mult=36" in opened
    assert "xnr vgn vgn_loop1 xr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15" in opened


def test_loops_refuse_a_netlist_without_the_named_loop():
    with pytest.raises(MeasureError):
        loops.find_loops(NETLIST.replace("xmr ", "xmq "))
    with pytest.raises(MeasureError):
        loops.find_loops(NETLIST.replace("rms_rect", "rms_other"))
    with pytest.raises(MeasureError):
        loops.open_loops(NETLIST, [("rms_vi", "xmr", 1, "sr")])


def test_read_complex_needs_every_column(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1e3 0.5 0.1\n1e4 0.4 0.2\n")
    frequency, value = loops.read_complex(path, 1)
    assert frequency.real.tolist() == [1e3, 1e4]
    assert value.tolist() == [0.5 + 0.1j, 0.4 + 0.2j]
    with pytest.raises(MeasureError):
        loops.read_complex(path, 2)
    with pytest.raises(MeasureError):
        loops.read_complex(tmp_path / "missing.txt", 1)
    path.write_text("1e3 0.5 oops\n")
    with pytest.raises(MeasureError):
        loops.read_complex(path, 1)
