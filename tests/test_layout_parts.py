import importlib.util
import json
from pathlib import Path

import pytest

from gonsa.layout.array import TRACK_SPACE, TRACK_WIDTH, LayoutError, track_offsets
from gonsa.layout.netlist import NetlistError, read_netlist
from gonsa.layout.pattern import PatternError, centroid, centroid_pattern, choose_grid

ROOT = Path(__file__).resolve().parents[1]

# the kit's metal2 and metal4 spacing rules, m2.2 and m4.2, in um
METAL2_SPACE = 0.14
METAL4_SPACE = 0.3

NETLIST = """\
** sch_path: csa.sch
.subckt csa INP OUT VDD VSS
XM1_1 OUT INP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XM1_2 OUT INP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XR1 OUT VSS VSS sky130_fd_pr__res_high_po_0p35 L=12.5 mult=1 m=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
"""


def router_module():
    spec = importlib.util.spec_from_file_location("csa_layout", ROOT / "layout" / "csa.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pattern_puts_every_centroid_on_the_grid_centre():
    counts = {"A": 9, "B": 9, "C": 3}
    pattern = centroid_pattern(counts, 3, 7)
    assert pattern is not None
    for name, count in counts.items():
        assert sum(owner == name for owner in pattern.values()) == count
        assert centroid(pattern, name) == pytest.approx((1.0, 3.0), abs=1e-12)


def test_pattern_spreads_each_device_over_rows_and_columns():
    pattern = centroid_pattern({"A": 8, "B": 8}, 2, 8)
    for row in range(2):
        assert sum(pattern[(row, column)] == "A" for column in range(8)) == 4
    for column in range(8):
        assert sum(pattern[(row, column)] == "A" for row in range(2)) == 1


def test_two_single_units_have_no_common_centroid():
    assert centroid_pattern({"A": 1, "B": 1}, 1, 2) is None
    with pytest.raises(PatternError, match="no common-centroid grid"):
        choose_grid({"A": 1, "B": 1}, 10, 2)


def test_grid_of_more_cells_than_units_fails():
    assert centroid_pattern({"A": 5}, 1, 4) is None


def test_grid_follows_the_target_width():
    narrow = choose_grid({"A": 16, "B": 16}, 16, 2)
    wide = choose_grid({"A": 16, "B": 16}, 64, 2)
    assert narrow[1] < wide[1]
    assert wide[1] * 2 <= 64 + 2


def test_empty_group_stops():
    with pytest.raises(PatternError, match="no units"):
        choose_grid({}, 10, 2)


def test_netlist_gathers_units_under_their_device(tmp_path):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST)
    netlist = read_netlist(path)
    assert netlist.ports == ["INP", "OUT", "VDD", "VSS"]
    pair = netlist.transistors["M1"]
    assert (pair.units, pair.model, pair.length, pair.width, pair.fingers) == (2, "pfet_01v8_lvt", 0.35, 10.0, 2)
    assert (pair.drain, pair.gate, pair.source, pair.body) == ("OUT", "INP", "VDD", "VDD")
    assert netlist.resistors["R1"].cell == "res_high_po_0p35_12p5"
    assert (netlist.capacitors["C1"].top, netlist.capacitors["C1"].bottom) == ("OUT", "VSS")


@pytest.mark.parametrize("change, message", [
    (("XM1_2 OUT INP VDD VDD", "XM1_2 OUT INN VDD VDD"), "differs from the first unit"),
    (("sky130_fd_pr__res_high_po_0p35 L=12.5", "L=12.5"), "is not a kit device"),
    (("XC1 OUT VSS", "XC1 OUT"), "two terminals"),
    (("L=0.35 W=10 nf=2 m=1\nXM1_2", "W=10 nf=2 m=1\nXM1_2"), "cannot read XM1_1"),
    (("XR1", "R1"), "not a kit device instance"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST.replace(*change, 1))
    with pytest.raises(NetlistError, match=message):
        read_netlist(path)


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        read_netlist(tmp_path / "none.spice")
    path = tmp_path / "csa.spice"
    path.write_text(NETLIST)
    with pytest.raises(NetlistError, match="no subcircuit other"):
        read_netlist(path, "other")


def test_track_spacing_keeps_the_metal2_rule():
    assert TRACK_SPACE >= METAL2_SPACE
    offsets = track_offsets(7, 0.13, 5.13)
    gaps = [upper - lower - TRACK_WIDTH for lower, upper in zip(offsets, offsets[1:])]
    assert min(gaps) >= METAL2_SPACE
    assert offsets[0] - TRACK_WIDTH / 2 >= 0.13
    assert offsets[-1] + TRACK_WIDTH / 2 <= 5.13


def test_tracks_just_past_the_pitch_stop():
    # nine tracks over 5 um keep 0.556 um of pitch, ten leave 0.5 um, under the 0.52 um of width and space
    assert len(track_offsets(9, 0.0, 5.0)) == 9
    with pytest.raises(LayoutError, match="no room for 10 tracks"):
        track_offsets(10, 0.0, 5.0)


def test_stubs_keep_the_metal4_rule():
    csa = router_module()
    router = csa.Router(None, {"VON1": 0.24, "VOP1": 0.24, "VDD": 2.0})
    width = router.width("VON1")
    router.stubs.append(("VOP1", 10.0, 0.0, 20.0, width))
    least = 10.0 + width + 0.4
    assert least - 10.0 - width >= METAL4_SPACE
    assert router.free("VON1", least, 5.0, 15.0)
    assert not router.free("VON1", least - 0.01, 5.0, 15.0)
    assert not router.free("VON1", 10.0 - width - 0.39, 5.0, 15.0)

    # a supply stub is wider and keeps the same space to its neighbour
    supply = router.width("VDD")
    assert router.free("VDD", 10.0 + (width + supply) / 2 + 0.4, 5.0, 15.0)
    assert not router.free("VDD", 10.0 + (width + supply) / 2 + 0.39, 5.0, 15.0)

    # stubs that do not overlap in x may share a height
    assert router.free("VON1", 10.0, 21.0, 30.0)


def test_stub_with_no_room_stops():
    csa = router_module()
    router = csa.Router(None, {})
    router.stubs.append(("VOP1", 5.0, 0.0, 20.0, 0.5))
    terminal = csa.Terminal("VON1", 2.0, 4.0, 6.0, "left")
    with pytest.raises(LayoutError, match="no room for a metal4 stub of VON1"):
        router.place(terminal, 12.0)


def test_units_of_another_width_take_a_cell_of_their_own(tmp_path):
    path = tmp_path / "csa.spice"
    narrow = "XM2_1 OUT INP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 m=1\n"
    path.write_text(NETLIST.replace("XR1", narrow + "XR1"))
    netlist = read_netlist(path)
    assert netlist.transistors["M1"].cell == "unit_pfet_01v8_lvt_0p35_10_2"
    assert netlist.transistors["M2"].cell == "unit_pfet_01v8_lvt_0p35_8_2"


# branch currents

BRANCHES = """\
** sch_path: csa.sch
.subckt csa INP INN VDD VSS
XM5_1 TAIL TAILG VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 m=1
XM1_1 F1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XM2_1 F2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XM3_1 F1 VB S3 VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 m=1
XM4_1 F2 VB S4 VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 m=1
XM6_1 VON1 VCN F1 VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 m=1
XM10_1 VON1 VCP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 m=1
XR3 S3 VSS VSS sky130_fd_pr__res_high_po_5p73 L=4 mult=1 m=1
XR4 S4 VSS VSS sky130_fd_pr__res_high_po_5p73 L=4 mult=1 m=1
.ends
"""

# currents in uA; F1 takes in more than M3 draws from it, and F2 less than M4 draws
BRANCH_CURRENTS = {"M5": 1000.0, "M1": 500.0, "M2": 500.0, "M3": 600.0, "M4": 660.0, "M6": 160.0, "M10": 160.0}


def branch_sizing(**changes):
    currents = dict(BRANCH_CURRENTS, **changes)
    return {"transistors": [{"name": name, "current_ua": current} for name, current in currents.items()]}


@pytest.fixture
def branches(tmp_path):
    path = tmp_path / "csa.spice"
    path.write_text(BRANCHES)
    return read_netlist(path)


def test_net_currents_by_hand(branches):
    currents = router_module().net_currents(branch_sizing(), branches)
    assert currents["TAIL"] == pytest.approx(1.0, abs=1e-12)
    assert currents["F1"] == pytest.approx(0.5 + 0.16, abs=1e-12)
    assert currents["F2"] == pytest.approx(0.66, abs=1e-12)
    assert currents["S3"] == pytest.approx(0.6, abs=1e-12)
    assert currents["S4"] == pytest.approx(0.66, abs=1e-12)
    assert currents["VON1"] == pytest.approx(0.16, abs=1e-12)

    # half of the 1.16 mA that M5 and M10 draw from VDD
    assert currents["VDD"] == currents["VSS"] == pytest.approx(0.58, abs=1e-12)
    assert "INP" not in currents and "VB" not in currents


def test_margin_applies_once(branches):
    csa = router_module()
    drawn = csa.drawn_currents(branch_sizing(), branches)
    assert drawn["TAIL"] == pytest.approx(csa.CURRENT_MARGIN * 1.0, abs=1e-12)
    assert drawn["S3"] == pytest.approx(csa.CURRENT_MARGIN * 0.6, abs=1e-12)


@pytest.mark.parametrize("tail, cuts", [(1280.0, 4), (1281.0, 5)])
def test_tail_current_just_past_a_cut(branches, tail, cuts):
    # 1.5 times 1.28 mA is four via3 cuts of 0.48 mA
    csa = router_module()
    router = csa.Router(None, csa.drawn_currents(branch_sizing(M5=tail), branches))
    assert router.cuts("TAIL") == cuts
    assert router.width("TAIL") == csa.stack_width(cuts)


def test_higher_tail_current_takes_more_cuts_on_tail_only(branches):
    csa = router_module()
    base = csa.Router(None, csa.drawn_currents(branch_sizing(), branches))
    higher = csa.Router(None, csa.drawn_currents(branch_sizing(M5=1300.0), branches))
    assert higher.cuts("TAIL") == base.cuts("TAIL") + 1
    assert higher.width("TAIL") > base.width("TAIL")
    assert higher.cuts("F1") == base.cuts("F1")


@pytest.mark.parametrize("record, message", [
    ({"name": "M5"}, "gives transistor M5 no current_ua"),
    ({"name": "M5", "current_ua": "many"}, "gives transistor M5 no current_ua"),
    ({"name": "M5", "current_ua": -1.0}, "a current of -1.0 uA"),
    ({"name": "M5", "current_ua": float("nan")}, "a current of nan uA"),
    ("M5", "not a table"),
])
def test_garbled_current_fails(branches, record, message):
    sizing = branch_sizing()
    sizing["transistors"][0] = record
    with pytest.raises(LayoutError, match=message):
        router_module().net_currents(sizing, branches)


def test_sizing_without_a_needed_current_fails(branches):
    sizing = branch_sizing()
    sizing["transistors"] = [record for record in sizing["transistors"] if record["name"] != "M6"]
    with pytest.raises(LayoutError, match="no current for transistor M6 of the netlist"):
        router_module().net_currents(sizing, branches)


@pytest.mark.parametrize("text, message", [
    (None, "no sizing"),
    ('{"transistors": [', "cannot read the sizing"),
    ("[]", "has no list of transistors"),
    ('{"currents": {}}', "has no list of transistors"),
])
def test_missing_or_garbled_sizing_fails(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        router_module().read_sizing(path)


def test_build_stops_on_a_sizing_without_currents_before_drawing(tmp_path):
    netlist = tmp_path / "csa.spice"
    netlist.write_text(BRANCHES)
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"transistors": [{"name": "M5"}]}))
    with pytest.raises(LayoutError, match="gives transistor M5 no current_ua"):
        router_module().build(netlist, sizing, tmp_path / "cells", tmp_path / "csa.gds", tmp_path / "csa.json")
    assert not (tmp_path / "csa.gds").exists()
