import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.layouts import CLEAN, ArrayLayout, write_array, write_empty, write_empty_cell, write_no_gates
from gonsa.cli import main
from gonsa.layout.check import LayoutCheck, check_symmetry
from gonsa.layout.geometry import Gate, Geometry

ROOT = Path(__file__).resolve().parents[1]
CENTROID = re.compile(r"^(A|B) gates \((INP|INN)\): (\d+), area ([\d.]+) um2, centroid \(([-\d.]+), ([-\d.]+)\) um$", re.M)
DIFFERENCE = re.compile(r"^centroid A - B: dx = ([-+\d.]+) nm, dy = ([-+\d.]+) nm", re.M)


def check(path, *extra):
    return main(["check-layout", str(path), *extra])


def run(tmp_path, capsys, **options):
    path = write_array(tmp_path / "array.gds", ArrayLayout(**options))
    code = check(path)
    output = capsys.readouterr().out
    return code, output


def figures(output):
    return {match[0]: [float(value) for value in match[2:]] for match in CENTROID.findall(output)}


def difference(output):
    dx, dy = DIFFERENCE.search(output).groups()
    return float(dx), float(dy)


def assert_failed(code, output, *words):
    assert code == 1, output
    assert output.rstrip().splitlines()[-1] == "check-layout: FAIL", output
    for word in words:
        assert word in output, output


# clean array

def test_clean_array_passes(tmp_path, capsys):
    code, output = run(tmp_path, capsys)
    assert code == 0, output
    assert output.rstrip().splitlines()[-1] == "check-layout: PASS"
    assert "dummy gates (VDD): 32, area 56.000 um2" in output
    assert "closed n-tap rings around the pair: 1 (net VDD)" in output
    assert "active rows with a dummy at both ends: 2 of 2" in output
    assert "dummy row above: 12 gates, x 0.500 to 11.500 um" in output
    assert "dummy row below: 12 gates, x 0.500 to 11.500 um" in output
    assert "point symmetry: 16 of 16 pair gates have an image of their own kind" in output
    assert "closed p-tap rings around the n-tap ring: 1 (net VSS)" in output


def test_clean_centroid_matches_hand_calculation(tmp_path, capsys):
    code, output = run(tmp_path, capsys)
    assert code == 0, output

    # A units sit in columns 1 and 3 of the upper active row and 2 and 4 of the lower one.
    # A unit's two gates (x 0.5 to 0.85 and 1.15 to 1.5, y 0.5 to 5.5 um in the unit) centre
    # at 1.0 um + 2.0 um per column and 3.0 um + 7.0 um per row counted from the bottom row.
    # x = (3.0 + 7.0 + 5.0 + 9.0) / 4 = 6.0, y = (17.0 + 17.0 + 10.0 + 10.0) / 4 = 13.5,
    # area = 4 units * 2 fingers * 0.35 um * 5.0 um = 14.0 um2.
    count, area, x, y = figures(output)["A"]
    assert count == 8
    assert area == pytest.approx(14.0, abs=1e-3)
    assert x == pytest.approx(6.0, abs=1e-3)
    assert y == pytest.approx(13.5, abs=1e-3)


def test_weighted_centroid_matches_hand_calculation(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pattern=replace(CLEAN, 1, "DNBABD"))
    assert_failed(code, output, "A and B centroids differ by more than 5 nm")

    # The A unit in column 1 of the upper active row has fingers of 2.5 um, so its gates
    # weigh 1.75 um2 against 3.5 um2 and centre at y = 14.0 + 0.5 + 1.25 = 15.75 um.
    # area = 1.75 + 3 * 3.5 = 12.25 um2,
    # x = (1.75 * 3.0 + 3.5 * 7.0 + 3.5 * 5.0 + 3.5 * 9.0) / 12.25 = 78.75 / 12.25 = 6.42857,
    # y = (1.75 * 15.75 + 3.5 * 17.0 + 3.5 * 10.0 + 3.5 * 10.0) / 12.25 = 157.0625 / 12.25 = 12.82143.
    # A plain mean of the unit centres would give x = 6.0 and y = 13.1875.
    count, area, x, y = figures(output)["A"]
    assert count == 8
    assert area == pytest.approx(12.25, abs=1e-3)
    assert x == pytest.approx(6.42857, abs=1e-3)
    assert y == pytest.approx(12.82143, abs=1e-3)


@pytest.mark.parametrize(
    "upper, lower, words",
    [
        ("DNBABD", "DBABND", "A 10.500 um2, B 14.000 um2"),
        ("DAMABD", "DBAMAD", "A 14.000 um2, B 10.500 um2"),
    ],
    ids=["A-smaller", "B-smaller"],
)
def test_unequal_gate_areas_fail(tmp_path, capsys, upper, lower, words):
    # two narrow units of one device, each 1.75 um2 short of a full unit's 3.5 um2
    pattern = replace(replace(CLEAN, 1, upper), 2, lower)
    code, output = run(tmp_path, capsys, pattern=pattern)
    assert_failed(code, output, "A and B gate areas differ", words)


# centroid limit

@pytest.mark.parametrize(
    "move, expected, passes",
    [
        ((22, 0), (5.5, 0.0), False),
        ((20, 0), (5.0, 0.0), True),
        ((19, 0), (4.75, 0.0), True),
        ((0, 22), (0.0, 5.5), False),
        ((0, 20), (0.0, 5.0), True),
    ],
)
def test_centroid_limit(tmp_path, capsys, move, expected, passes):
    # one of four equal A units moved by d moves the A centroid by d / 4
    code, output = run(tmp_path, capsys, moves={(1, 1): move})
    assert difference(output) == pytest.approx(expected, abs=1e-3)
    if passes:
        assert code == 0, output
    else:
        assert_failed(code, output, "A and B centroids differ by more than 5 nm")


@pytest.mark.parametrize(
    "position, move, expected",
    [
        ((1, 1), (40, 0), (10.0, 0.0)),
        ((1, 1), (-40, 0), (-10.0, 0.0)),
        ((1, 2), (40, 0), (-10.0, 0.0)),
        ((1, 1), (0, 40), (0.0, 10.0)),
        ((1, 2), (0, 40), (0.0, -10.0)),
    ],
    ids=["A-right", "A-left", "B-right", "A-up", "B-up"],
)
def test_centroid_difference_sign(tmp_path, capsys, position, move, expected):
    code, output = run(tmp_path, capsys, moves={position: move})
    assert_failed(code, output, "A and B centroids differ by more than 5 nm")
    assert difference(output) == pytest.approx(expected, abs=1e-3)


# ring

@pytest.mark.parametrize(
    "ring, words",
    [
        ("none", ["closed n-tap rings around the pair: 0", "no n-tap ring: no nsdm 93/44 shapes"]),
        ("implant-only", ["closed n-tap rings around the pair: 0", "no closed n-tap ring"]),
        ("gap", ["closed n-tap rings around the pair: 0", "no closed n-tap ring"]),
        ("small", ["closed n-tap rings around the pair: 0", "no closed n-tap ring"]),
        ("wrong-implant", ["closed n-tap rings around the pair: 0", "no closed n-tap ring"]),
        ("outside-nwell", ["closed n-tap rings around the pair: 0", "no closed n-tap ring"]),
        ("floating", ["closed n-tap rings around the pair: 1 (net unlabelled)", "not tied to VDD (net unlabelled)"]),
    ],
)
def test_ring_faults(tmp_path, capsys, ring, words):
    code, output = run(tmp_path, capsys, ring=ring)
    assert_failed(code, output, *words)


def test_ring_outside_nwell_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, drop_layers=((64, 20),))
    assert_failed(code, output, "no n-tap ring: no nwell 64/20 shapes")


@pytest.mark.parametrize(
    "options, words",
    [
        ({"ptap": "none"}, ["closed p-tap rings around the n-tap ring: 0", "no p-tap ring: no psdm 94/20 shapes"]),
        ({"ptap": "gap"}, ["closed p-tap rings around the n-tap ring: 0", "no closed p-tap ring"]),
        ({"ptap": "beside"}, ["closed p-tap rings around the n-tap ring: 0", "holds the n-tap ring around the pair"]),
        ({"ptap": "in-nwell"}, ["closed p-tap rings around the n-tap ring: 0", "no closed p-tap ring"]),
        (
            {"labels": ("INP", "INN", "VDD")},
            ["closed p-tap rings around the n-tap ring: 1 (net unlabelled)", "is not on VSS (net unlabelled)"],
        ),
        (
            {"ptap_label": "D1"},
            ["closed p-tap rings around the n-tap ring: 1 (net D1)", "is not on VSS (net D1)"],
        ),
    ],
    ids=["none", "gap", "beside", "in-nwell", "unlabelled", "on-D1"],
)
def test_ptap_ring_faults(tmp_path, capsys, options, words):
    code, output = run(tmp_path, capsys, **options)
    assert_failed(code, output, *words)
    assert "closed n-tap rings around the pair: 1 (net VDD)" in output


def test_ptap_ring_without_ntap_ring_holds_the_pair(tmp_path, capsys):
    code, output = run(tmp_path, capsys, ring="gap")
    assert_failed(code, output, "no closed n-tap ring")
    assert "closed p-tap rings around the pair gates: 1 (net VSS)" in output
    assert not [line for line in output.splitlines() if line.startswith("fail:") and "p-tap" in line], output


# dummies

def replace(pattern, row, text):
    return tuple(text if number == row else line for number, line in enumerate(pattern))


@pytest.mark.parametrize(
    "pattern, words",
    [
        (replace(CLEAN, 1, ".ABABD"), ["row 3 from the bottom", "leftmost gate at (2.675, 17.000) um is A", "1 of 2"]),
        (replace(CLEAN, 2, "DBABA."), ["row 2 from the bottom", "rightmost gate at (9.325, 10.000) um is A", "1 of 2"]),
        (CLEAN[1:], ["dummy row above: none", "no dummy row above row 3 from the bottom"]),
        (CLEAN[:3], ["dummy row below: none", "no dummy row below row 1 from the bottom"]),
        (replace(CLEAN, 0, "..DDDD"), ["dummy row 4 from the bottom", "spans x 4.500 to 11.500 um, short of"]),
        (replace(CLEAN, 3, "DDDD.."), ["dummy row 1 from the bottom", "spans x 0.500 to 7.500 um, short of"]),
        (replace(CLEAN, 0, "DDD.DD"), ["dummy row 4 from the bottom", "no gate over the active gates at x 6.500 to 6.850, 7.150 to 7.500 um"]),
    ],
    ids=["left-end", "right-end", "row-above", "row-below", "short-above", "short-below", "gap-above"],
)
def test_dummy_faults(tmp_path, capsys, pattern, words):
    code, output = run(tmp_path, capsys, pattern=pattern)
    assert_failed(code, output, *words)


# point symmetry

def test_mirror_symmetric_pattern_fails(tmp_path, capsys):
    # mirror-symmetric about the vertical axis with equal centroids, but the image of each unit is of the other kind
    pattern = replace(replace(CLEAN, 1, "DABBAD"), 2, "DBAABD")
    code, output = run(tmp_path, capsys, pattern=pattern)
    assert_failed(
        code,
        output,
        "point symmetry: 0 of 16 pair gates have an image of their own kind",
        "8 A gates have a B gate nearest the point image about (6.000, 13.500) um, at (4.675, 10.000), (5.325, 10.000) um",
        "8 B gates have an A gate nearest the point image about (6.000, 13.500) um, at (2.675, 10.000), (3.325, 10.000) um",
    )
    assert difference(output) == (0.0, 0.0)
    assert "A and B centroids differ" not in output


def test_unit_moved_by_20_nm_is_still_point_symmetric(tmp_path, capsys):
    code, output = run(tmp_path, capsys, moves={(1, 1): (20, 0)})
    assert code == 0, output
    assert "point symmetry: 16 of 16 pair gates have an image of their own kind" in output


@pytest.mark.parametrize(
    "upper, lower, words, absent",
    [
        # the B unit in column 3 of the lower row has its image where the upper column 2 unit is missing,
        # and its nearest gates are the fingers of the A units beside that place
        ("DA.ABD", "DBABAD", "2 B gates have an A gate nearest the point image", "A gates have"),
        ("DB.BAD", "DABABD", "2 A gates have a B gate nearest the point image", "B gates have"),
    ],
    ids=["B-image-A", "A-image-B"],
)
def test_point_image_of_other_kind_fails(tmp_path, capsys, upper, lower, words, absent):
    pattern = replace(replace(CLEAN, 1, upper), 2, lower)
    code, output = run(tmp_path, capsys, pattern=pattern)
    assert_failed(code, output, "point symmetry: 12 of 14 pair gates", words, "at (6.675, 10.000), (7.325, 10.000) um")
    assert absent not in output


@pytest.mark.parametrize("kind, other", [("A", "B"), ("B", "A")])
def test_tie_with_other_kind_counts_against_the_gate(kind, other):
    # gates 10 nm square, in nm. The outer pair puts the centre at (500, 0), so the gate at (400, 0) has its image
    # at (600, 0), 100 nm from a gate of its own kind above and from one of the other kind below.
    centres = [(0, 0, kind), (1000, 0, kind), (400, 0, kind), (600, 100, kind), (600, -100, other)]
    gates = [Gate(db.Polygon(db.Box(x - 5, y - 5, x + 5, y + 5)), each) for x, y, each in centres]
    report = LayoutCheck(Path("synthetic.gds"), "input_pair")
    check_symmetry(report, Geometry(0.001), gates)
    assert "point symmetry: 3 of 5 pair gates have an image of their own kind" in report.figures
    article = "an" if other == "A" else "a"
    about = "nearest the point image about (0.500, 0.000) um"
    assert f"pattern not point-symmetric: 1 {kind} gate has {article} {other} gate {about}, at (0.400, 0.000) um" in report.failures
    assert len(report.failures) == 2, report.failures
    assert any(f"1 {other} gate has" in each and "at (0.600, -0.100) um" in each for each in report.failures)


# nets and labels

def test_gate_on_unlabelled_net_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pattern=replace(CLEAN, 1, "DAFABD"))
    assert_failed(code, output, "2 gates on an unlabelled net", "(4.675, 17.000)", "(5.325, 17.000)")


def test_gate_on_other_port_fails(tmp_path, capsys):
    code, output = run(tmp_path, capsys, pattern=replace(CLEAN, 1, "DAXABD"))
    assert_failed(code, output, "2 gates on net D1, not INP, INN or VDD")


@pytest.mark.parametrize("port", ["INP", "INN"])
def test_missing_input_label_fails(tmp_path, capsys, port):
    labels = tuple(name for name in ("INP", "INN", "VDD", "VSS") if name != port)
    code, output = run(tmp_path, capsys, labels=labels)
    assert_failed(code, output, f"no {port} label in cell input_pair")


def test_subcell_label_is_ignored(tmp_path, capsys):
    code, output = run(tmp_path, capsys, labels=("INN", "VDD", "VSS"), unit_labels=(("INP", (68, 5), (1000, 5800)),))
    assert_failed(code, output, "labels in subcells, ignored: 1", "no INP label in cell input_pair")


def test_label_off_metal_fails(tmp_path, capsys):
    code, output = run(
        tmp_path, capsys, labels=("INN", "VDD", "VSS"), extra_labels=(("INP", (70, 5), (-5000, 100)),)
    )
    assert_failed(code, output, "label INP on 70/5 at (-5.000, 0.100) um sits on no met3 shape", "no A gates")


def test_shorted_inputs_fail(tmp_path, capsys):
    code, output = run(tmp_path, capsys, extra_labels=(("INN", (70, 5), (-3450, 500)),))
    assert_failed(code, output, "one net carries the labels INN, INP", "label INN names 2 separate nets")


# missing and garbled input

@pytest.mark.parametrize(
    "layer, words",
    [
        ((66, 20), ["no poly 66/20 shapes"]),
        ((65, 20), ["no diff 65/20 shapes"]),
        ((65, 44), ["no n-tap ring: no tap 65/44 shapes"]),
    ],
)
def test_missing_layer_fails(tmp_path, capsys, layer, words):
    code, output = run(tmp_path, capsys, drop_layers=(layer,))
    assert_failed(code, output, *words)


def test_missing_file_fails(tmp_path, capsys):
    code = check(tmp_path / "absent.gds")
    assert_failed(code, capsys.readouterr().out, "does not exist")


def test_empty_gds_fails(tmp_path, capsys):
    code = check(write_empty(tmp_path / "empty.gds"))
    assert_failed(code, capsys.readouterr().out, "cell input_pair not found", "cells: none")


def test_empty_cell_fails(tmp_path, capsys):
    code = check(write_empty_cell(tmp_path / "empty_cell.gds"))
    assert_failed(code, capsys.readouterr().out, "no poly 66/20 shapes in cell input_pair")


def test_no_gates_fails(tmp_path, capsys):
    code = check(write_no_gates(tmp_path / "no_gates.gds"))
    assert_failed(code, capsys.readouterr().out, "no gates (poly 66/20 AND diff 65/20)")


def test_missing_cell_fails(tmp_path, capsys):
    path = write_array(tmp_path / "array.gds")
    code = check(path, "--cell", "output_pair")
    assert_failed(code, capsys.readouterr().out, "cell output_pair not found")


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write_array(tmp_path / "array.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code = check(path)
    assert_failed(code, capsys.readouterr().out, "cannot read GDS file")


def test_text_file_fails(tmp_path, capsys):
    path = tmp_path / "notes.gds"
    path.write_text("input_pair\n")
    code = check(path)
    assert_failed(code, capsys.readouterr().out, "is not a GDS file")


# command line

def test_module_entry_exit_codes(tmp_path):
    clean = write_array(tmp_path / "clean.gds")
    moved = write_array(tmp_path / "moved.gds", ArrayLayout(moves={(1, 1): (22, 0)}))
    command = [sys.executable, "-m", "gonsa", "check-layout"]
    passed = subprocess.run([*command, str(clean)], cwd=ROOT, capture_output=True, text=True)
    failed = subprocess.run([*command, str(moved)], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert failed.returncode == 1, failed.stdout + failed.stderr
    assert failed.stdout.rstrip().endswith("check-layout: FAIL")
