import json
import re

import pytest

from gonsa.csa import schematic as csa_schematic
from gonsa.xschem import SchematicError

SMALL = {
    "transistors": [
        {"name": "MB1", "device": "nfet_01v8", "length": 1.0, "units": 2, "finger_width": 1.0,
         "drain": "VBN", "gate": "VBN", "source": "VSS", "body": "VSS"},
        {"name": "M1", "device": "pfet_01v8_lvt", "length": 0.5, "units": 3, "finger_width": 2.5,
         "drain": "F1", "gate": "INP", "source": "TAIL", "body": "VDD"},
        {"name": "M6", "device": "nfet_01v8", "length": 2.0, "units": 1, "finger_width": 5.0,
         "drain": "OUTN", "gate": "INN", "source": "F1", "body": "VSS"},
    ],
    "resistors": [
        {"name": "R3", "kind": "high_po_5p73", "length": 4.065, "plus": "S3", "minus": "VSS"},
        {"name": "RB7", "kind": "high_po_0p35", "length": 9.085, "plus": "CMFB", "minus": "VSS"},
        {"name": "RFN", "kind": "xhigh_po_0p35", "length": 271.18, "plus": "VBN", "minus": "VBNF"},
    ],
    "capacitors": [{"name": "CF1", "side": 22.21, "top": "FBP", "bottom": "OUTP"}],
    "vocm": 0.94,
}
UNITS = ["MB1_1", "MB1_2", "M1_1", "M1_2", "M1_3", "M6_1", "R3", "RB7", "RFN", "CF1"]
COUNTS = {"MB1": 2, "M1": 3, "M6": 1, "R3": 1, "RB7": 1, "RFN": 1, "CF1": 1}

# the expected cards, in the kit symbols' pin orders: transistors D G S B, resistors M P B, capacitors c0 c1
GOOD = """** sch_path: csa.sch
.subckt csa INP INN FBP FBN OUTP OUTN CMFB TAILG VOCM IBIAS VDD VSS
*.PININFO INP:I INN:I FBP:B FBN:B OUTP:O OUTN:O CMFB:O TAILG:I VOCM:I IBIAS:I VDD:B VSS:B
XMB1_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1
XMB1_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=1
XM1_1 F1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=2 m=1
XM1_2 F1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5
+ nf=2 m=1
XM1_3 F1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=2 m=1
XM6_1 OUTN INN F1 VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 m=1
XR3 VSS S3 VSS sky130_fd_pr__res_high_po_5p73 L=4.065 mult=1 m=1
XRB7 VSS CMFB VSS sky130_fd_pr__res_high_po_0p35 L=9.085 mult=1 m=1
XRFN VBNF IBIAS VSS sky130_fd_pr__res_xhigh_po_0p35 L=271.18 mult=1 m=1
XCF1 FBP OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 m=1
.ends
"""
PLACED = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ 0 0 \{name=(\S+) (.*)\}$")


def cards(text):
    """The instance cards of a netlist, continuation lines joined and spacing made single."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        elif line.startswith("X"):
            joined.append(line)
    return sorted(" ".join(card.split()) for card in joined)


def changed(old, new):
    assert old in GOOD
    return GOOD.replace(old, new, 1)


# the schematic

def test_each_unit_placed_once_and_never_multiplied():
    placed = []
    for line in csa_schematic.schematic_text(SMALL).splitlines():
        match = PLACED.match(line)
        if match:
            placed.append(match.group(2))
            multipliers = re.findall(r"\b(?:m|mult|MF)=(\S+)", match.group(3), re.IGNORECASE)
            assert multipliers and set(multipliers) == {"1"}, line
    assert sorted(placed) == sorted(UNITS)


def test_the_models_and_sizes_of_the_placed_units():
    found = {}
    for line in csa_schematic.schematic_text(SMALL).splitlines():
        match = PLACED.match(line)
        if match:
            found[match.group(2)] = (match.group(1), dict(re.findall(r"(\w+)=(\S+)", match.group(3))))
    assert found["M1_2"][0] == "pfet_01v8_lvt"
    assert {key: found["M1_2"][1][key] for key in ("L", "W", "nf")} == {"L": "0.5", "W": "5", "nf": "2"}
    assert found["RFN"] == ("res_xhigh_po_0p35", {"L": "271.18", "mult": "1", "model": "res_xhigh_po_0p35",
                                                   "spiceprefix": "X"})
    assert found["CF1"][1]["W"] == found["CF1"][1]["L"] == "22.21"


def test_the_sizing_net_vbn_becomes_ibias():
    text = csa_schematic.schematic_text(SMALL)
    assert "lab=VBN}" not in text
    assert "lab=IBIAS}" in text
    parts = {part.name: part for part in csa_schematic.parts(SMALL)}
    assert parts["MB1_1"].nets == ("IBIAS", "IBIAS", "VSS", "VSS")
    assert parts["RFN"].nets == ("VBNF", "IBIAS", "VSS")


def with_device(section, index, **fields):
    sizing = json.loads(json.dumps(SMALL))
    sizing[section][index].update(fields)
    return sizing


@pytest.mark.parametrize("sizing, message", [
    (with_device("transistors", 0, device="nfet_01v8_nokit"), r"which the kit's tables do not hold"),
    (with_device("transistors", 1, units=0), r"M1 has 0 units"),
    (with_device("transistors", 2, length="long"), r"transistor M6 lacks a field"),
    (with_device("resistors", 0, kind="high_po_1p41"), r"R3 is a res_high_po_1p41"),
    (with_device("resistors", 1, name="CF1"), r"names one device twice"),
])
def test_a_sizing_gonsa_does_not_draw_fails(sizing, message):
    with pytest.raises(SchematicError, match=message):
        csa_schematic.schematic_text(sizing)


# the sizing file

def test_read_sizing_round_trip(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(SMALL))
    assert csa_schematic.read_sizing(path) == SMALL


def test_read_sizing_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match=r"no sizing .*run gonsa size"):
        csa_schematic.read_sizing(tmp_path / "sizing.json")


def test_read_sizing_garbled_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(SMALL)[:-20])
    with pytest.raises(SchematicError, match=r"is garbled"):
        csa_schematic.read_sizing(path)


@pytest.mark.parametrize("key", ["transistors", "resistors", "capacitors", "vocm"])
def test_read_sizing_missing_key_fails(tmp_path, key):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({name: value for name, value in SMALL.items() if name != key}))
    with pytest.raises(SchematicError, match=rf"has no {key}"):
        csa_schematic.read_sizing(path)


# the netlist check

def test_check_accepts_the_hand_written_netlist():
    assert csa_schematic.check_netlist(GOOD, SMALL) == COUNTS


MISSING_UNIT = "XM1_3 F1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=5 nf=2 m=1\n"
M6 = "XM6_1 OUTN INN F1 VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 m=1"
R3 = "XR3 VSS S3 VSS sky130_fd_pr__res_high_po_5p73 L=4.065 mult=1 m=1"
CF1 = "XCF1 FBP OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 m=1"


@pytest.mark.parametrize("old, new", [
    (M6, M6.replace("L=2 ", "L=2.000000001 ")),
    (M6, M6.replace("L=2 ", "L=1.999999999 ")),
    (M6, M6.replace("m=1", "mult=1 m=1")),
    (CF1, CF1.replace("m=1", "MF=1 m=1")),
])
def test_check_accepts_a_netlist_just_inside(old, new):
    assert csa_schematic.check_netlist(changed(old, new), SMALL) == COUNTS


@pytest.mark.parametrize("old, new, message", [
    (MISSING_UNIT, "", r"lacks 1 instances, first XM1_3"),
    (M6, M6 + "\n" + M6, r"has XM6_1 twice"),
    (M6, M6 + "\n" + M6.replace("XM6_1", "XM6_2"), r"unexpected instance XM6_2"),
    (R3, R3 + "\nXR9 VSS S3 VSS sky130_fd_pr__res_high_po_5p73 L=4.065 mult=1 m=1", r"unexpected instance XR9"),
    (M6, M6.replace("OUTN INN F1", "F1 INN OUTN"), r"XM6_1 is on F1 INN OUTN VSS"),
    ("XMB1_2 IBIAS IBIAS", "XMB1_2 VBN VBN", r"XMB1_2 is on VBN VBN VSS VSS"),
    (R3, R3.replace("VSS S3 VSS", "S3 VSS VSS"), r"XR3 is on S3 VSS VSS"),
    (CF1, CF1.replace("FBP OUTP", "OUTP FBP"), r"XCF1 is on OUTP FBP"),
    (M6, M6.replace("nfet_01v8", "nfet_01v8_lvt"), r"XM6_1 is a sky130_fd_pr__nfet_01v8_lvt"),
    (R3, R3.replace("high_po_5p73", "high_po_0p35"), r"XR3 is a sky130_fd_pr__res_high_po_0p35"),
    (M6, M6.replace("L=2 ", "L=2.000000003 "), r"XM6_1 has l=2, expected 2"),
    (M6, M6.replace("L=2 ", "L=1.999999997 "), r"XM6_1 has l=2, expected 2"),
    (M6, M6.replace("W=10 ", "W=10.00000002 "), r"XM6_1 has w=10, expected 10"),
    (M6, M6.replace("nf=2 ", "nf=4 "), r"XM6_1 has nf=4, expected 2"),
    (M6, M6.replace("L=2 ", ""), r"XM6_1 has no l"),
    (R3, R3.replace("L=4.065", "L=4.0650001"), r"XR3 has l=4.065, expected 4.065"),
    (CF1, CF1.replace("W=22.21", "W=22.2100001"), r"XCF1 has w=22.21, expected 22.21"),
    (M6, M6.replace("m=1", "m=2"), r"XM6_1 has m=2, units are never multiplied"),
    (M6, M6.replace("m=1", "mult=2 m=1"), r"XM6_1 has mult=2"),
    (R3, R3.replace("mult=1", "mult=2"), r"XR3 has mult=2"),
    (CF1, CF1.replace("m=1", "MF=2 m=1"), r"XCF1 has mf=2"),
    (M6, M6.replace("L=2 ", "L=2u "), r"unparsed parameter 'L=2u' on XM6_1"),
    (M6, M6.replace("nf=2 ", "nf2 "), r"unparsed parameter 'nf2' on XM6_1"),
    (R3, R3.replace("L=4.065", "L="), r"unparsed parameter 'L=' on XR3"),
    (".subckt csa INP INN FBP FBN OUTP OUTN CMFB TAILG VOCM IBIAS VDD VSS\n", "", r"has no line '\.subckt csa"),
    ("CMFB TAILG VOCM IBIAS VDD VSS\n", "CMFB TAILG IBIAS VOCM VDD VSS\n", r"has no line '\.subckt csa"),
    (".ends\n", "", r"has no \.ends"),
])
def test_check_refuses_a_wrong_netlist(old, new, message):
    with pytest.raises(SchematicError, match=message):
        csa_schematic.check_netlist(changed(old, new), SMALL)


@pytest.mark.parametrize("old, new", [(M6, "XM6_1 OUTN INN F1 VSS"), (CF1, "XCF1 FBP OUTP")])
def test_check_refuses_a_card_cut_after_its_nets(old, new):
    with pytest.raises(SchematicError):
        csa_schematic.check_netlist(changed(old, new), SMALL)


# the real netlisting, which needs xschem and the kit; without them SchematicError fails the test

def test_xschem_netlist_of_the_small_sizing(tmp_path):
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(SMALL))
    spice, counts = csa_schematic.build(sizing_path, tmp_path / "schematic")
    assert counts == COUNTS
    assert sum(counts.values()) == len(UNITS)
    assert spice == tmp_path / "schematic" / "csa.spice"
    assert cards(spice.read_text()) == cards(GOOD)
