import importlib.util
import json
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from cases import csa_layouts as cases
from cases.layouts import write_empty
from gonsa.cli import main
from gonsa.csa import schematic as csa_schematic
from gonsa.layout.check import LayoutCheck
from gonsa.layout.groupcheck import check_centroid_spread
from gonsa.layout.geometry import Geometry
from gonsa.layout.groups import GROUPS, matched_groups
from gonsa.layout.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "csa" / "sizing.json"
GROUP_LINE = re.compile(r"^group (\w+): ", re.M)


@pytest.fixture(scope="session")
def csa(tmp_path_factory):
    """The csa's schematic netlist and its layout, drawn once from the project's sizing."""
    if not SIZING.is_file():
        pytest.fail(f"no sizing {SIZING}; run make size first")
    folder = tmp_path_factory.mktemp("csa_layout")
    netlist, _ = csa_schematic.build(SIZING, folder / "schematic")
    command = [sys.executable, "-m", "gonsa", "layout", "--cell", "csa", "--netlist", str(netlist),
               "--out", str(folder / "layout")]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return folder / "layout" / "csa.gds", Path(netlist)


@pytest.fixture(scope="session")
def kinds(csa):
    return cases.owners(*csa)


def check(csa, path, *extra):
    return main(["check-layout", str(path), "--cell", "csa", "--netlist", str(csa[1]), *extra])


def run(csa, capsys, path):
    code = check(csa, path)
    return code, capsys.readouterr().out


def mutated(csa, tmp_path, change):
    layout = cases.load(csa[0])
    change(layout)
    return cases.write(layout, tmp_path / "mutated.gds")


def failures(output):
    return [line[len("fail: "):] for line in output.splitlines() if line.startswith("fail: ")]


def assert_failed(code, output, *words):
    assert code == 1, output
    assert output.rstrip().splitlines()[-1] == "check-layout: FAIL", output
    for word in words:
        assert word in output, output


# clean csa

def test_clean_csa_passes(csa, capsys):
    code, output = run(csa, capsys, csa[0])
    assert code == 0, output
    assert output.rstrip().splitlines()[-1] == "check-layout: PASS"
    assert GROUP_LINE.findall(output) == [plan.name for plan in GROUPS]
    for plan in GROUPS:
        for device in plan.devices:
            assert re.search(rf"^{plan.name} {device}: \d+ gates, area [\d.]+ um2, centroid", output, re.M), output
    assert ("group pair: M1, M2, centroids apart by at most 0.000 nm in x and 0.000 nm in y (limit 5 nm)"
            in output)
    assert "pair M1: 448 gates, area 784.000 um2" in output
    assert "group follower_p: MFP, 2 rows, dummies at both ends of 2 of 2 active rows" in output
    assert "116 dummy gates in the row above, 116 dummy gates in the row below" in output
    assert "n-tap ring on OUTN, p-tap ring on VSS" in output


# branch currents

def layout_module():
    spec = importlib.util.spec_from_file_location("csa_layout", ROOT / "layout" / "csa.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_net_currents_follow_the_sizings_branches(csa):
    # the typical corner's currents stay within 5% of the branch currents that the sizing designs for
    sizing = json.loads(SIZING.read_text())
    currents = layout_module().net_currents(sizing, read_netlist(csa[1]))
    branches = {"TAIL": "tail", "F1": "sink", "S4": "sink", "CMFB": "m25", "CMD": "m25", "D25": "m25",
                "C1": "cmfb_sink", "C4": "cmfb_sink", "X2": "cascode", "VON1": "cascode", "OUTP": "follower"}
    for net, branch in branches.items():
        assert currents[net] == pytest.approx(sizing["currents"][branch] * 1e3, rel=0.05), net
    for net in ("VDD", "VSS"):
        assert currents[net] == pytest.approx(sizing["currents"]["supply"] * 1e3 / 2, rel=0.05), net


# kept as a listed miss: 20% more in M5 stays within TAIL's four via3 cuts, so no strap widens
@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: the straps follow the current in whole cuts")
def test_a_tail_20_percent_higher_widens_the_tail_straps(csa):
    module = layout_module()
    netlist = read_netlist(csa[1])
    sizing = json.loads(SIZING.read_text())
    base = module.Router(None, module.drawn_currents(sizing, netlist))
    for record in sizing["transistors"]:
        if record["name"] == "M5":
            record["current_ua"] *= 1.2
    higher = module.Router(None, module.drawn_currents(sizing, netlist))
    assert higher.width("TAIL") > base.width("TAIL")


def via3_on_trunk(path, net):
    """The via3 cuts of the top cell on the trunk that carries the net's label."""
    layout = cases.load(path)
    top = layout.cell("csa")
    labels = [text for text in top.shapes(layout.layer(70, 5)).each() if text.text_string == net]
    assert len(labels) == 1, f"{len(labels)} labels of {net}"
    x = labels[0].text_pos.x
    return sum(1 for shape in top.shapes(layout.layer(70, 44)).each() if shape.box.center().x == x)


def test_higher_tail_current_draws_more_cuts_on_tail(csa, tmp_path):
    # 30% more in M5 takes TAIL from 4 to 5 via3 a stub end, where 20% stays within 4
    sizing = json.loads(SIZING.read_text())
    for record in sizing["transistors"]:
        if record["name"] == "M5":
            record["current_ua"] *= 1.3
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    out = tmp_path / "csa.gds"
    layout_module().build(csa[1], path, csa[0].parent / "cells", out, tmp_path / "csa.json")
    base = via3_on_trunk(csa[0], "TAIL")
    higher = via3_on_trunk(out, "TAIL")
    assert base > 0 and base % 4 == 0
    assert higher == base // 4 * 5
    assert via3_on_trunk(out, "F1") == via3_on_trunk(csa[0], "F1")


# centroids

@pytest.mark.parametrize("group", [plan.name for plan in matched_groups()])
def test_unit_off_its_centroid_fails_naming_its_group(csa, kinds, tmp_path, capsys, group):
    moved = []
    path = mutated(csa, tmp_path, lambda layout: moved.extend(cases.swap_units(layout, group, kinds)))
    code, output = run(csa, capsys, path)
    first, second = sorted(moved, key=next(plan for plan in GROUPS if plan.name == group).devices.index)
    assert_failed(code, output, f"group {group}: {first} and {second} centroids differ by more than 5 nm in x")
    assert len(failures(output)) == 1, output


@pytest.mark.parametrize(
    "move, passes",
    [((5, 0), True), ((6, 0), False), ((-6, 0), False), ((0, 5), True), ((0, 6), False), ((0, -6), False)],
)
def test_centroid_limit_on_the_csa(csa, kinds, tmp_path, capsys, move, passes):
    # MB6 is one unit, so moving it by d moves its centroid by d from the other devices of load_bias
    def shift(layout):
        grid = cases.unit_grid(layout, "load_bias")
        owners = kinds.items()
        unit = next(each for row in grid for each in row
                    if cases.unit_owner(layout, "load_bias", each, owners) == "MB6")
        unit.transform(db.Trans(*move))
    code, output = run(csa, capsys, mutated(csa, tmp_path, shift))
    axis = "x" if move[0] else "y"
    if passes:
        assert code == 0, output
        spread = "5.000 nm in x and 0.000 nm in y" if axis == "x" else "0.000 nm in x and 5.000 nm in y"
        assert f"group load_bias: MB3, MB4, MB6, MLP, centroids apart by at most {spread}" in output
    else:
        assert_failed(code, output, f"group load_bias: MB3 and MB6 centroids differ by more than 5 nm in {axis} "
                                    f"(6.000 nm)")


@pytest.mark.parametrize(
    "centroids, words",
    [
        ({"A": (0, 0), "B": (6, 2), "C": (1, 7)}, ["A and B centroids differ by more than 5 nm in x (6.000 nm)",
                                                  "A and C centroids differ by more than 5 nm in y (7.000 nm)"]),
        ({"A": (6, 7), "B": (0, 2), "C": (1, 0)}, ["A and B centroids differ by more than 5 nm in x (6.000 nm)",
                                                  "A and C centroids differ by more than 5 nm in y (7.000 nm)"]),
        ({"A": (1, 0), "B": (7, 6), "C": (0, 2)}, ["B and C centroids differ by more than 5 nm in x (7.000 nm)",
                                                  "A and B centroids differ by more than 5 nm in y (6.000 nm)"]),
    ],
    ids=["worst-high", "worst-low", "worst-other-pair"],
)
def test_spread_picks_the_worst_pair(centroids, words):
    report = LayoutCheck(Path("synthetic.gds"), "csa")
    line = check_centroid_spread(report, Geometry(0.001), "group g", centroids)
    assert [f"group g: {word}" for word in words] == report.failures
    assert "limit 5 nm" in line


@pytest.mark.parametrize(
    "difference, passes",
    [(Fraction(5), True), (Fraction(5001, 1000), False), (Fraction(-5), True), (Fraction(-5001, 1000), False)],
)
def test_spread_limit(difference, passes):
    # one database unit is 1 nm, so the difference is given in nm
    for axis in (0, 1):
        second = (difference, 0) if axis == 0 else (0, difference)
        report = LayoutCheck(Path("synthetic.gds"), "csa")
        check_centroid_spread(report, Geometry(0.001), "group g", {"A": (0, 0), "B": second})
        assert report.passed == passes, report.failures


# dummies

def rows_ended(output, group):
    ended, active = re.search(rf"^group {group}: .*dummies at both ends of (\d+) of (\d+) active rows", output,
                              re.M).groups()
    return int(ended), int(active)


def test_missing_end_dummy_fails(csa, tmp_path, capsys):
    code, output = run(csa, capsys, mutated(csa, tmp_path, lambda layout: cases.remove_unit(layout, "pair", 3, 0)))
    assert_failed(code, output, "group pair: row 4 from the bottom", "the leftmost gate at", "not a dummy")
    ended, active = rows_ended(output, "pair")
    assert ended == active - 1, output


def test_missing_unit_of_the_dummy_row_fails(csa, tmp_path, capsys):
    code, output = run(csa, capsys, mutated(csa, tmp_path, lambda layout: cases.remove_unit(layout, "pair", -1, 5)))
    assert_failed(code, output, "group pair: the dummy row", "has no gate over the active gates")
    above, below = re.search(r"^group pair: .* (\d+) dummy gates in the row above, (\d+) dummy gates in the row below",
                             output, re.M).groups()
    assert int(above) == int(below) - 2, output


def test_missing_inner_unit_fails_on_its_area(csa, kinds, tmp_path, capsys):
    def remove(layout):
        grid = cases.unit_grid(layout, "loads")
        middle = grid[len(grid) // 2]
        unit = middle[len(middle) // 2]
        removed.append(cases.unit_owner(layout, "loads", unit, kinds.items()))
        layout.cell("loads").erase(unit)
    removed = []
    code, output = run(csa, capsys, mutated(csa, tmp_path, remove))
    assert_failed(code, output, f"group loads: {removed[0]} has a gate area of 300.000 um2, and its 16 units of "
                                f"W 10 um and L 2 um make 320.000 um2")


def test_missing_dummy_row_fails(csa, tmp_path, capsys):
    def remove_row(layout):
        for unit in cases.unit_grid(layout, "pair")[0]:
            layout.cell("pair").erase(unit)
    code, output = run(csa, capsys, mutated(csa, tmp_path, remove_row))
    assert_failed(code, output, "group pair: no dummy row below row 1 from the bottom")


# rings

@pytest.mark.parametrize(
    "group, ring, words",
    [
        ("pair", "inner", "group pair: no closed n-tap ring (tap 65/44 AND nsdm 93/44 inside nwell 64/20) has a "
                          "hole that holds its gates"),
        ("pair", "outer", "group pair: no closed p-tap ring (tap 65/44 AND psdm 94/20 outside nwell 64/20) has a "
                          "hole that holds its n-tap ring"),
        ("sinks", "inner", "group sinks: no closed p-tap ring (tap 65/44 AND psdm 94/20 outside nwell 64/20) has a "
                           "hole that holds its gates"),
        ("follower_n", "inner", "group follower_n: no closed p-tap ring"),
        ("follower_p", "inner", "group follower_p: no closed n-tap ring"),
    ],
)
def test_ring_with_a_gap_fails(csa, tmp_path, capsys, group, ring, words):
    code, output = run(csa, capsys, mutated(csa, tmp_path, lambda layout: cases.cut_ring(layout, group, ring)))
    assert_failed(code, output, words)
    assert all(line.startswith(f"group {group}: ") for line in failures(output)), output


# nets and labels

def test_missing_label_fails(csa, tmp_path, capsys):
    code, output = run(csa, capsys, mutated(csa, tmp_path, lambda layout: cases.remove_label(layout, "VBNS")))
    assert_failed(code, output, "no label in cell csa names the net VBNS",
                  "gates with the gate on an unlabelled net and diffusion on DB5 and SB5 match no device",
                  "gates with the gate on VCN and diffusion on DB5 and an unlabelled net match no device",
                  "group sinks: MB5 has no gates")


def test_gate_matching_two_devices_fails(csa, tmp_path, capsys):
    # M23 drawn on C2 in a copy of the netlist has the nets of M22
    lines = csa[1].read_text().splitlines()
    copy = [line.replace(" VOCM C3 ", " VOCM C2 ") if line.startswith("XM23_") else line for line in lines]
    netlist = tmp_path / "csa.spice"
    netlist.write_text("\n".join(copy) + "\n")
    code = main(["check-layout", str(csa[0]), "--cell", "csa", "--netlist", str(netlist)])
    output = capsys.readouterr().out
    assert_failed(code, output, "18 gates with the gate on VOCM and diffusion on C2 and CMFB match M22 and M23",
                  "18 gates with the gate on VOCM and diffusion on C3 and CMFB match no device of the netlist")


# missing and garbled input

def test_missing_via3_fails(csa, tmp_path, capsys):
    def drop(layout):
        layout.clear_layer(layout.layer(70, 44))
    code, output = run(csa, capsys, mutated(csa, tmp_path, drop))
    assert_failed(code, output, "no via3 70/44 shapes in cell csa")


def test_empty_gds_fails(csa, tmp_path, capsys):
    code, output = run(csa, capsys, write_empty(tmp_path / "empty.gds"))
    assert_failed(code, output, "cell csa not found", "cells: none")


def test_truncated_gds_fails(csa, tmp_path, capsys):
    whole = csa[0].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, output = run(csa, capsys, path)
    assert_failed(code, output, "cannot read GDS file")


def test_missing_file_fails(csa, tmp_path, capsys):
    code, output = run(csa, capsys, tmp_path / "absent.gds")
    assert_failed(code, output, "does not exist")


def test_missing_netlist_fails(csa, tmp_path, capsys):
    code = main(["check-layout", str(csa[0]), "--cell", "csa", "--netlist", str(tmp_path / "absent.spice")])
    assert_failed(code, capsys.readouterr().out, "cannot read the netlist: no netlist")


def test_missing_cell_fails(csa, capsys):
    code = main(["check-layout", str(csa[0]), "--cell", "amplifier", "--netlist", str(csa[1])])
    assert_failed(code, capsys.readouterr().out, "cell amplifier not found")


# command line

def test_module_entry_exit_codes(csa, kinds, tmp_path):
    moved = mutated(csa, tmp_path, lambda layout: cases.swap_units(layout, "sinks", kinds))
    command = [sys.executable, "-m", "gonsa", "check-layout", "--cell", "csa", "--netlist", str(csa[1])]
    passed = subprocess.run([*command, str(csa[0])], cwd=ROOT, capture_output=True, text=True)
    failed = subprocess.run([*command, str(moved)], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert failed.returncode == 1, failed.stdout + failed.stderr
    assert failed.stdout.rstrip().endswith("check-layout: FAIL")
