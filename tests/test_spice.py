from pathlib import Path

import pytest

from gonsa import kit, spice
from gonsa.kit import KitError
from gonsa.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases" / "benches"
CSA_LINE = ".subckt csa INP INN FBP FBN OUTP OUTN CMFB TAILG VOCM IBIAS VDD VSS"
HOT = {"name": "hot", "process": "ss", "vdd": 1.8, "temp": 77, "res": "high", "cap": "high"}

# 1 kOhm rising 1 % a kelvin, against the 2 kOhm of the bench's own copy
TINY_CELL = ".subckt tiny A B\nr1 A B 1k tc1=0.01\n.ends\n"


# printed figures

def test_printed_figures_read_and_others_ignored():
    text = """
Circuit: * offset bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
idd_ma = 1.5e-3
  vos_mv = -2.25
error_mv = 3
margin_m1=4.5E+01
Note: Simulation executed from .control section
"""
    assert spice.printed_figures(text) == {"idd_ma": 1.5e-3, "vos_mv": -2.25, "error_mv": 3.0, "margin_m1": 45.0}


def test_printed_figures_of_nothing_are_empty():
    assert spice.printed_figures("Note: no figures\n") == {}


@pytest.mark.parametrize("line", [
    "Error: no such vector idd_ma",
    "Error on line 12 : xdut.xm1_1 ... could not find a valid modelname",
    "could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1.25e-22: trouble with node \"outp\"",
    "simulation(s) aborted",
    "fatal: out of memory",
])
def test_printed_figures_stop_on_a_failure(line):
    with pytest.raises(SpiceError, match=r"ngspice reported"):
        spice.printed_figures(f"idd_ma = 1.5\n{line}\nvos_mv = 2\n", "on cm.spice at tt")


@pytest.mark.parametrize("line", ["error_mv = -nan", "error_mv = nan", "idd_ma = inf"])
def test_printed_figures_stop_on_a_figure_not_finite(line):
    with pytest.raises(SpiceError):
        spice.printed_figures(f"vos_mv = 2\n{line}\n")


# bench bodies

def test_bench_body_drops_title_cell_copy_and_end():
    text = (CASES / "pulse.spice").read_text()
    lines = text.splitlines()
    start = lines.index(CSA_LINE)
    body = spice.bench_body(text, "csa")
    assert body == lines[1:start] + [""]
    assert "**.ends" in body and ".endc" in body
    assert not any(line.startswith(("XM1_1", "XCF1", ".subckt")) or line.split()[:1] == [".end"] for line in body)


def test_bench_body_keeps_another_cell():
    text = "* title\nxdut a b csa\n.subckt other a b\nr1 a b 1k\n.ends\n.subckt csa a b\nr1 a b 2k\n.ends\n.end\n"
    assert spice.bench_body(text, "csa") == ["xdut a b csa", ".subckt other a b", "r1 a b 1k", ".ends"]


def test_bench_body_of_a_copy_without_ends_fails():
    text = (CASES / "pulse.spice").read_text()
    lines = [line for line in text.splitlines() if line != ".ends"]
    with pytest.raises(SpiceError, match=r"copy of csa has no \.ends"):
        spice.bench_body("\n".join(lines), "csa")


# the corner deck

def test_deck_puts_corner_temperature_supply_and_cell_before_the_body(tmp_path):
    netlist = tmp_path / "tiny_cell.spice"
    netlist.write_text(TINY_CELL)
    text = (CASES / "tiny.spice").read_text()
    lines = spice.deck(text, "tiny", netlist, HOT).splitlines()
    corner = kit.corner_lines("ss", "high", "high")
    assert lines[0] == "* hot: ss, 1.8 V, 77 C, res high, cap high"
    assert lines[1:1 + len(corner)] == corner
    assert lines[1 + len(corner):4 + len(corner)] == [".temp 77", ".param vdd=1.8", f'.include "{netlist.resolve()}"']
    assert lines[4 + len(corner):] == spice.bench_body(text, "tiny") + [".end"]


# a run through ngspice and the kit; a missing ngspice fails the test

def test_run_of_a_tiny_bench(tmp_path):
    netlist = tmp_path / "tiny_cell.spice"
    netlist.write_text(TINY_CELL)
    figures = spice.run(CASES / "tiny.spice", "tiny", netlist, HOT, tmp_path / "run")

    # 1.8 V across 1 kOhm times 1 + 0.01 (77 - 27)
    assert figures == {"i_ma": pytest.approx(1.8 / 1.5, rel=1e-6)}
    assert (tmp_path / "run" / ".spiceinit").read_text() == spice.SPICEINIT


def test_run_of_a_missing_bench_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"no bench deck"):
        spice.run(tmp_path / "none.spice", "tiny", tmp_path / "tiny_cell.spice", HOT, tmp_path / "run")


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", r"ngspice exited with 1 on tiny\.spice at hot"),
    ("echo 'i_ma = 1.2'\necho 'Error: no such vector i_ma'\nexit 0\n", r"no such vector i_ma.* on tiny\.spice at hot"),
])
def test_run_of_a_failing_ngspice_fails(tmp_path, fake_path, script, message):
    fake_path(script)
    netlist = tmp_path / "tiny_cell.spice"
    netlist.write_text(TINY_CELL)
    with pytest.raises(SpiceError, match=message):
        spice.run(CASES / "tiny.spice", "tiny", netlist, HOT, tmp_path / "run")


# corner lines of the kit

def includes(lines):
    return [line.split('"')[1] for line in lines if line.startswith(".include")]


def test_corner_lines_of_ss_with_resistors_and_capacitors_high():
    lines = kit.corner_lines("ss", "high", "high")
    names = [Path(path).name for path in includes(lines)]
    for name in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "res_high__cap_high.spice", "res_high__cap_high__lin.spice"):
        assert names.count(name) == 1, name
    assert not any("_nom" in name or "typical" in name or "_tt" in name for name in names)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes(lines))
    assert ".param MC_MM_SWITCH=0" in lines


@pytest.mark.parametrize("res, cap, section", [
    ("high", "high", "hh"), ("low", "low", "ll"), ("high", "low", "hl"), ("low", "high", "lh"),
])
def test_corner_lines_of_tt_match_the_kit_section(res, cap, section):
    assert kit.corner_lines("tt", res, cap) == kit.corner_lines(section)


def test_corner_lines_nominal_keep_the_section():
    names = [Path(path).name for path in includes(kit.corner_lines("ss"))]
    assert "parameters_res_nom.spice" in names and "res_typical__cap_typical.spice" in names


@pytest.mark.parametrize("arguments, message", [
    ({"process": "ss", "res": "highest", "cap": "high"}, r"no resistor and capacitor corner highest, high"),
    ({"process": "ss", "res": "high", "cap": "typical"}, r"no resistor and capacitor corner high, typical"),
    ({"process": "nokit"}, r"has no section nokit"),
    ({"process": "ss", "kit": "nokit"}, r"no kit nokit"),
    ({"process": "ss", "res": "nominal", "cap": "high"}, r"no models for resistors nominal with capacitors high"),
    ({"process": "ss", "res": "low", "cap": "nominal"}, r"no models for resistors low with capacitors nominal"),
])
def test_corner_lines_the_kit_lacks_fail(arguments, message):
    with pytest.raises(KitError, match=message):
        kit.corner_lines(**arguments)
