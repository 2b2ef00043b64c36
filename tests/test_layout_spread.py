import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from cases import csa_layouts as cases
from gonsa.cli import main
from gonsa.layout.check import LayoutCheck
from gonsa.layout.geometry import Geometry, mean_squares
from gonsa.layout.groupcheck import check_spread_ratio, group_spreads
from gonsa.layout.groups import matched_groups

# the built csa layout and its gate owners, from the csa check's tests
from test_layout_csa import csa, kinds  # noqa: F401

RATIO = re.compile(r"^group (\w+): .*spread ratio of devices of equal units at most ([\d.]+) in x and ([\d.]+) in y "
                   r"\(limit 1\.5\)", re.M)
UNCOMPARED = ("load_bias", "cascode_bias", "reference")


def box(x, y, width, height):
    """A gate of the given size in nm centred on (x, y)."""
    return db.Polygon(db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2))


def squares(x, y):
    """Mean squares in nm2 of the radii x and y in nm."""
    return Fraction(x) ** 2, Fraction(y) ** 2


def ratio_check(spreads, units):
    report = LayoutCheck(Path("synthetic.gds"), "csa")
    line = check_spread_ratio(report, Geometry(0.001), "group g", spreads, units)
    return report, line


def run(csa, capsys, path):
    code = main(["check-layout", str(path), "--cell", "csa", "--netlist", str(csa[1])])
    return code, capsys.readouterr().out


def failures(output):
    return [line[len("fail: "):] for line in output.splitlines() if line.startswith("fail: ")]


# hand calculation

def test_spread_about_the_group_centroid_matches_hand_calculation():
    # Gates of 200 nm in x by 100 nm in y, A at (0, 0) and (2000, 0), B at (3000, 0) and (3000, 1200).
    # The group's centroid is (2000, 300). A lies 2000 and 0 nm from it in x and 300 nm in y, so
    # A: x 2000^2 / 2 + 200^2 / 12 = 6010000 / 3, y 300^2 + 100^2 / 12 = 272500 / 3.
    # B lies 1000 nm in x and 300 and 900 nm in y, so
    # B: x 1000^2 + 200^2 / 12 = 3010000 / 3, y (300^2 + 900^2) / 2 + 100^2 / 12 = 1352500 / 3.
    # About A's own centroid (1000, 0) A would read 3010000 / 3 and 2500 / 3.
    spreads = group_spreads({"A": [box(0, 0, 200, 100), box(2000, 0, 200, 100)],
                             "B": [box(3000, 0, 200, 100), box(3000, 1200, 200, 100)]})
    assert spreads["A"] == (Fraction(6010000, 3), Fraction(272500, 3))
    assert spreads["B"] == (Fraction(3010000, 3), Fraction(1352500, 3))


def test_spread_of_an_l_shaped_gate_and_a_gate_with_a_hole():
    # an L drawn as one polygon against its two rectangles, and a frame against the whole box less the hole
    pieces = [db.Polygon(db.Box(0, 0, 300, 100)), db.Polygon(db.Box(0, 100, 100, 400))]
    whole = db.Region(pieces).merged()
    assert whole.count() == 1
    assert mean_squares(list(whole.each()), 50, 70) == mean_squares(pieces, 50, 70)

    frame = (db.Region(db.Box(0, 0, 600, 400)) - db.Region(db.Box(100, 100, 300, 300))).merged()
    assert frame.count() == 1
    parts = [db.Polygon(db.Box(0, 0, 600, 100)), db.Polygon(db.Box(0, 300, 600, 400)),
             db.Polygon(db.Box(0, 100, 100, 300)), db.Polygon(db.Box(300, 100, 600, 300))]
    assert mean_squares(list(frame.each()), 200, 150) == mean_squares(parts, 200, 150)


# worst pair and limit

@pytest.mark.parametrize(
    "spreads, words",
    [
        ({"A": squares(2000, 10), "B": squares(1000, 10)}, "A and B spreads differ by more than 1.5 times in x "
                                                           "(2.000 um and 1.000 um)"),
        ({"A": squares(1000, 10), "B": squares(2000, 10)}, "A and B spreads differ by more than 1.5 times in x "
                                                           "(1.000 um and 2.000 um)"),
    ],
    ids=["first-wider", "second-wider"],
)
def test_spread_ratio_names_the_pair_in_group_order(spreads, words):
    report, line = ratio_check(spreads, {"A": 2, "B": 2})
    assert report.failures == [f"group g: {words}"]
    assert "at most 2.000 in x and 1.000 in y (limit 1.5)" in line


@pytest.mark.parametrize(
    "spreads, words",
    [
        ({"A": squares(1000, 10), "B": squares(1600, 10), "C": squares(1000, 10), "D": squares(2000, 10),
          "E": squares(10, 10)}, "C and D spreads differ by more than 1.5 times in x (1.000 um and 2.000 um)"),
        ({"A": squares(2000, 10), "B": squares(1000, 10), "C": squares(1600, 10), "D": squares(1000, 10),
          "E": squares(10, 10)}, "A and B spreads differ by more than 1.5 times in x (2.000 um and 1.000 um)"),
        ({"A": squares(10, 1000), "B": squares(10, 1600), "C": squares(10, 2000), "D": squares(10, 1000),
          "E": squares(10, 10)}, "C and D spreads differ by more than 1.5 times in y (2.000 um and 1.000 um)"),
    ],
    ids=["worst-second-class", "worst-first-class", "worst-in-y"],
)
def test_spread_ratio_picks_the_worst_class(spreads, words):
    # A and B have 2 units, C and D 4, and E one unit, whose spread is compared with none
    report, line = ratio_check(spreads, {"A": 2, "B": 2, "C": 4, "D": 4, "E": 1})
    assert report.failures == [f"group g: {words}"]
    assert "2.000 in" in line


def test_devices_of_unequal_units_are_not_compared():
    report, line = ratio_check({"A": squares(10, 10), "B": squares(3000, 3000)}, {"A": 1, "B": 16})
    assert report.passed
    assert line == "no two devices of equal units to compare spreads"


@pytest.mark.parametrize("wide, passes", [(1499, True), (1500, True), (1501, False)])
def test_spread_ratio_limit(wide, passes):
    for axis in (0, 1):
        radii = (wide, 10) if axis == 0 else (10, wide)
        narrow = (1000, 10) if axis == 0 else (10, 1000)
        report, _ = ratio_check({"A": squares(*narrow), "B": squares(*radii)}, {"A": 3, "B": 3})
        assert report.passed == passes, report.failures


# the csa

def test_nested_loads_fail_on_their_spreads(csa, kinds, tmp_path, capsys):
    layout = cases.load(csa[0])
    assert cases.nest_units(layout, "loads", kinds, "M8") > 0
    code, output = run(csa, capsys, cases.write(layout, tmp_path / "nested.gds"))
    assert code == 1, output
    assert failures(output) == ["group loads: M8 and M9 spreads differ by more than 1.5 times in x (5.986 um and "
                                "15.958 um)"], output
    assert "group loads: M8, M9, centroids apart by at most 0.000 nm in x and 0.000 nm in y" in output
    assert "loads M8: 32 gates, area 320.000 um2, centroid (0.550, -169.265) um, spread (5.986, 8.013) um" in output


def test_design_groups_meet_the_spread_ratio(csa, capsys):
    code, output = run(csa, capsys, csa[0])
    assert code == 0, output
    ratios = {group: (float(x), float(y)) for group, x, y in RATIO.findall(output)}
    compared = [plan.name for plan in matched_groups() if plan.name not in UNCOMPARED]
    assert sorted(ratios) == sorted(compared), output
    assert all(1 <= value <= 1.5 for pair in ratios.values() for value in pair), ratios
    assert ratios["cmfb_pairs"] == (1.282, 1.0)
    for group in UNCOMPARED:
        assert re.search(rf"^group {group}: .*no two devices of equal units to compare spreads", output, re.M)
