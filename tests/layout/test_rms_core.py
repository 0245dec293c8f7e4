# ---------------------------------------------------------------------------
# test_rms_core.py : schematic reading and placement plan of the core layout
# ---------------------------------------------------------------------------
import pathlib

import gdstk
import pytest

import rms_core
from rms_core import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[2]

CORE = """\
* core
.include block.sp
.subckt rms_core RFIN DET VDD VSS
xa RFIN DET VDD VSS blk
cwire_rfin RFIN VSS 3f
.ends rms_core
"""

BLOCK = """\
* block
.subckt blk IN OUT VDD VSS
xm1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrf3 r2 vss vss sky130_fd_pr__res_high_po w=1 l=5
xrf1 out r1 vss sky130_fd_pr__res_high_po w=1 l=5
xrf2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=5
xc in out sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
cwire_out out vss 2f
.ends blk
"""


def devices_of(tmp_path, block=BLOCK):
    (tmp_path / "core.sp").write_text(CORE)
    (tmp_path / "block.sp").write_text(block)
    _, subckts = rms_core.read_schematic(str(tmp_path / "core.sp"))
    return rms_core.flatten(subckts)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def test_flatten_known_devices(tmp_path):
    ports, devices = devices_of(tmp_path)
    assert ports == ["rfin", "det", "vdd", "vss"]
    assert devices["a.xm1"] == ("nfet_01v8_lvt", 420, 150, 16, ("det", "rfin", "vss"))
    assert devices["a.xp1"] == ("pfet_01v8", 6000, 500, 1, ("det", "rfin", "vdd"))
    assert devices["a.xrf2"].nets == ("a.r1", "a.r2")
    assert devices["a.xc"].nets == ("rfin", "det")
    assert not any("cwire" in name for name in devices)


@pytest.mark.parametrize("old, new, message", [
    ("xp1 out in vdd vdd", "xp1 out in vdd vss", "body on vss"),
    ("w=6 l=0.5", "l=0.5", "w or l missing"),
    ("m=16 mult=16", "m=16", "m and mult differ"),
    ("m=16 mult=16", "m=sixteen mult=sixteen", "not counts"),
    ("ad=1.74 as=1.74 pd=12.58 ps=12.58", "", "junction areas missing"),
    ("cwire_out out vss 2f", "rload out vss 1k", "ideal element"),
    ("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_g5v0d10v5 ", "no device that this layout draws"),
    ("w=4.5 l=4.5", "w=4.5u l=4.5", "not a number"),
    ("w=6 l=0.5", "w=6e-6 l=0.5e-6", "no size in um"),
    ("w=6 l=0.5", "w=6 l=0.502", "5 nm grid"),
    ("cwire_out out vss 2f", ".param k=2", "is not read"),
])
def test_flatten_refuses_garbled_lines(tmp_path, old, new, message):
    assert old in BLOCK
    with pytest.raises(LayoutError, match=message):
        devices_of(tmp_path, BLOCK.replace(old, new))


def test_missing_include_fails(tmp_path):
    (tmp_path / "core.sp").write_text(CORE)
    with pytest.raises(LayoutError, match="cannot read"):
        rms_core.read_schematic(str(tmp_path / "core.sp"))


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
def test_string_runs_from_signal_to_ground(tmp_path):
    _, devices = devices_of(tmp_path)
    members, joints, w, segment = rms_core.string_of("a.xrf", devices)
    assert members == ["a.xrf1", "a.xrf2", "a.xrf3"]
    assert joints == ["det", None, None, "vss"]
    assert (w, segment) == (1000, 5000)


def test_single_resistor_splits_into_even_segments():
    devices = {"f.xrf": rms_core.Device("res_high_po", 1410, 42000, 1, ("det", "vss"))}
    _, joints, _, segment = rms_core.string_of("f.xrf", devices)
    assert joints == ["det", None, None, None, "vss"]
    assert segment == 10500


@pytest.mark.parametrize("old, new, message", [
    ("xrf3 r2 vss", "xrf3 r1 vss", "not one series string"),
    ("xrf1 out r1", "xrf1 out r9", "not one series string"),
    ("xrf2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=5", "xrf2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=10",
     "differ in size"),
])
def test_broken_string_fails(tmp_path, old, new, message):
    _, devices = devices_of(tmp_path, BLOCK.replace(old, new))
    with pytest.raises(LayoutError, match=message):
        rms_core.string_of("a.xrf", devices)


@pytest.mark.parametrize("first, second, order", [
    (7, 2, "DDDODODDD"),
    (2, 2, "DOOD"),
    (4, 1, "DDODD"),
])
def test_centroid_is_symmetric(first, second, order):
    devices = {"d": rms_core.Device("pfet_01v8_lvt", 6000, 1000, first, ("u", "u", "vdd")),
               "o": rms_core.Device("pfet_01v8_lvt", 6000, 1000, second, ("pb", "u", "vdd"))}
    row = rms_core.centroid(devices, "d", "o")
    assert row[0] == row[-1] == "dummy:d"
    assert "".join(name.upper() for name in row[1:-1]) == order


def test_centroid_keeps_a_sense_unit_inside_the_dummies():
    devices = {"d": rms_core.Device("pfet_01v8_lvt", 6000, 1000, 7, ("u", "u", "vdd")),
               "o": rms_core.Device("pfet_01v8_lvt", 6000, 1000, 2, ("pb", "u", "vdd"))}
    row = rms_core.centroid(devices, "d", "o", ["sense"])
    assert row[-2:] == ["sense?", "dummy:d"]
    assert row[1:-2].count("d") == 7 and row[1:-2].count("o") == 2


@pytest.mark.parametrize("count, order", [
    (6, "BBABOBCBB"),
    (4, "BABOBCB"),
    (0, "AOC"),
])
def test_spread_places_copies_symmetrically(count, order):
    unit = rms_core.Device("pfet_01v8_lvt", 6000, 500, count, ("pbr", "iref", "vdd"))
    devices = {"b": unit} if count else {}
    row = rms_core.spread(devices, "b", ["a", "o", "c"])
    assert "".join(name.upper() for name in row) == order


def test_centroid_without_symmetric_order_fails():
    devices = {"d": rms_core.Device("pfet_01v8", 420, 150, 3, ("u", "u", "vdd")),
               "o": rms_core.Device("pfet_01v8", 420, 150, 1, ("pb", "u", "vdd"))}
    with pytest.raises(LayoutError, match="no symmetric order"):
        rms_core.centroid(devices, "d", "o")


def test_resolve_shares_copies_and_places_string(tmp_path):
    _, devices = devices_of(tmp_path)
    rows = rms_core.resolve([["a.xm1*", "a.xm1*", "a.xp1", "dummy:a.xp1"], ["a.xrf", "a.xc"]], devices)
    assert [(e.sort, e.copies) for e in rows[0]] == [("mos", 8), ("mos", 8), ("mos", 1), ("dummy", 1)]
    assert rows[1][0].sort == "res"


@pytest.mark.parametrize("rows, message", [
    ([["a.xm1*16", "a.xp1", "a.xrf"]], r"a\.xc: in the schematic, not in the placement plan"),
    ([["a.xm1*", "a.xm1*", "a.xm1*", "a.xp1", "a.xrf", "a.xc"]], "16 copies do not split into 3"),
    ([["a.xm1*16", "a.xp1", "a.xp1", "a.xrf", "a.xc"]], r"a\.xp1: 1 in the schematic, 2 placed"),
    ([["a.xm1*16", "a.xp1", "a.xrf", "a.xc", "a.xnew"]], r"a\.xnew: in the placement plan, not in"),
])
def test_resolve_refuses_a_plan_that_misses(tmp_path, rows, message):
    _, devices = devices_of(tmp_path)
    with pytest.raises(LayoutError, match=message):
        rms_core.resolve(rows, devices)


def test_optional_entry_may_be_absent(tmp_path):
    _, devices = devices_of(tmp_path)
    rows = rms_core.resolve([["a.xm1*16", "a.xp1", "a.xrf", "a.xrr?", "a.xc"]], devices)
    assert len(rows[0]) == 4


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def test_resistor_body_has_schematic_length():
    item = rms_core.resistor(["det", None, None, None, "vss"], 1410, 10500, 1)
    bodies = [s for s in item.shapes if s[0] == rms_core.POLYRES]
    assert len(bodies) == 6
    assert {s[4] - s[2] for s in bodies} == {10500}
    assert {s[3] - s[1] for s in bodies} == {1410}
    assert sorted(p[2] for p in item.pins) == ["det", "vss", "vss", "vss"]


def pin_x(item, net):
    return [p[0] for p in item.pins if p[2] == net]


def test_array_pins_at_the_chosen_ends():
    # four fingers at a pitch of 440 nm: columns at 0, 440, ... 1760
    middle = rms_core.mos_array("nfet_01v8_lvt", 420, 150, 4, "x", "vgc", "n")
    assert (pin_x(middle, "x"), pin_x(middle, "n"), pin_x(middle, "vgc")) == ([440], [0], [2210])
    ends = {"inner": "last", "outer": "last", "gate": "first"}
    moved = rms_core.mos_array("nfet_01v8_lvt", 420, 150, 4, "x", "vgc", "n", ends)
    assert (pin_x(moved, "x"), pin_x(moved, "n"), pin_x(moved, "vgc")) == ([1320], [1760], [-450])


@pytest.mark.parametrize("copies, fingers", [(1, 2), (16, 16)])
def test_only_a_single_device_at_x_is_folded(copies, fingers):
    devices = {"vi.xpsc": rms_core.Device("pfet_01v8_lvt", 1330, 350, copies, ("x", "vcp", "f"))}
    item = rms_core.build_item(rms_core.Entry(False, "mos", "vi.xpsc", copies, None), devices)
    assert sum(s[0] == rms_core.POLY for s in item.shapes) == fingers + 1


def test_short_column_metal_ends_at_its_contact():
    item = rms_core.Item("n", "mos")
    rms_core.contact_column(item, 0, 210)
    metal = [s for s in item.shapes if s[0] == rms_core.MET1]
    assert [(s[2], s[4]) for s in metal] == [(-145, 145)]
    li = next(s for s in item.shapes if s[0] == rms_core.LI)
    cuts = [s for s in item.shapes if s[0] == rms_core.MCON]
    assert all(li[2] <= c[2] and c[4] <= li[4] for c in cuts)


def tap_count(row):
    return sum(item.sort == "tap" for item in row)


def row_of(first_tap, fingers):
    devices = {"a.xn": rms_core.Device("nfet_01v8", 420, 150, 2 * fingers, ("d", "g", "s"))}
    entries = [rms_core.Entry(False, "tap", first_tap, 0, None)] + [
        rms_core.Entry(False, "mos", "a.xn", fingers, None)] * 2
    return rms_core.place_row(entries, devices)


def test_tap_strip_covers_the_devices_beside_its_column():
    # two 20-finger arrays reach 18 um past the column
    assert tap_count(row_of("ptap", 20)) == 2
    strip = row_of("ptap>", 20)
    assert tap_count(strip) == 2
    column, run = (i for i in strip if i.sort == "tap")
    arrays = [i for i in strip if i.sort == "mos"]
    assert run.extent([rms_core.TAP])[2] >= max(i.extent([rms_core.DIFF])[2] for i in arrays)
    horizontal = max((s for s in run.shapes if s[0] == rms_core.MET1), key=lambda s: s[3] - s[1])
    assert horizontal[4] < min(i.extent()[1] for i in arrays)


def test_array_too_wide_for_taps_fails():
    with pytest.raises(LayoutError, match="too wide for taps"):
        row_of("ptap", 70)


def test_work_tree_core_draws_with_every_port(tmp_path):
    devices, (width, height) = rms_core.draw(str(ROOT / "spice" / "rms_core.sp"), str(tmp_path))
    library = gdstk.read_gds(str(tmp_path / "rms_core.gds"))
    labels = {label.text for label in library.cells[0].labels}
    assert labels == {"RFIN", "DET", "IREF", "PD_N", "VDD", "VSS"}
    assert 20 < width < 400 and 20 < height < 400
    netlist = (tmp_path / "rms_core.sp").read_text()
    assert "cwire_" not in netlist and ".subckt rms_core" in netlist.lower()
    assert len(devices) > 50
