import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cases.direct import unit_lines
from cases.mismatch import THRESHOLD_MV_UM, FixedMismatch
from gonsa import kit
from gonsa.csa import devices, loops, noise, offset, operating, report
from gonsa.network import enc_electrons, frequency_grid
from gonsa.ngspice import run_ngspice
from gonsa.rawfile import read_raw
from gonsa.spec import SpecError, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "csa.toml"
LIMITS = ROOT / "signoff" / "csa.limits.toml"
TABLES = ROOT / "build" / "tables"


def at_case(sizing, passives, case):
    tables = devices.CornerTables(case, passives, TABLES)
    return tables, operating.solve_operating_point(sizing.design, tables)


@pytest.fixture(scope="module")
def typical(sizing, passives):
    return at_case(sizing, passives, sizing.spec.corners[0])


def copy(tmp_path, replace_spec=None, replace_limits=None):
    limits = LIMITS.read_text()
    if replace_limits:
        old, new = replace_limits
        assert old in limits
        limits = limits.replace(old, new)
    (tmp_path / "limits.toml").write_text(limits)
    text = SPEC.read_text().replace('limits = "signoff/csa.limits.toml"', f'limits = "{tmp_path / "limits.toml"}"')
    if replace_spec:
        old, new = replace_spec
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "csa.toml"
    path.write_text(text)
    return path


def units_of(design, op, name, column):
    return design.transistors[name].units * op["devices"][name][column]


# checks that hold now: the sizing's figures against ngspice at one corner

def test_degenerated_sink_noise_against_ngspice(sizing, typical, tmp_path):
    tables, op = typical
    d, n, r = sizing.design, op["nodes"], op["resistors"]
    sink, units = op["devices"]["M3"], d.transistors["M3"].units
    through = units * (sink["gm"] + sink["gmb"] + sink["gds"])
    frequencies = np.array([1e4, 1e5, 1e6, 1e7])
    predicted = (noise.drain_noise(sink, units, frequencies) + through ** 2 * r["R3"] * tables.thermal()) / (
        1 + through * r["R3"]) ** 2

    resistor = d.resistors["R3"]
    lines = ["* review: one degenerated sink", f'.lib "{kit.library()}" tt', ".temp 27",
             f"vg g 0 dc {n['VBNS']:.5f} ac 1", f"vd d 0 dc {n['F1']:.5f}", "vs d dm 0"]
    lines += unit_lines(d, "M3", "dm", "g", "s", "0")
    lines += [f"xr s 0 0 {kit.PREFIX}res_{resistor.kind} l={resistor.length:g}", "h1 out 0 vs 1",
              ".control", "set filetype=binary", "set sqrnoise", "noise v(out) vg dec 1 1e4 1e7 1",
              "setplot noise1", "write noise.raw onoise_spectrum", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", tmp_path, "sink")
    plot = read_raw(tmp_path / "noise.raw")[-1]
    simulated = np.interp(frequencies, np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]))
    assert predicted == pytest.approx(simulated, rel=0.05, abs=0)


@pytest.mark.parametrize("name", ["sf", "fs"])
def test_tail_mirror_ratio_against_ngspice(sizing, passives, name, tmp_path):
    case = next(corner for corner in sizing.spec.corners if corner.name == name)
    tables, op = at_case(sizing, passives, case)
    d, n, c = sizing.design, op["nodes"], op["currents"]
    lines = ["* review: M25 and M5", f'.lib "{kit.library()}" {case.process}', f".temp {case.temp:g}",
             f"vdd vdd 0 {case.vdd:g}", f"vg vdd cmfb {case.vdd - n['CMFB']:.5f}",
             f"vr vdd d25 {case.vdd - n['D25']:.5f}", f"vt vdd tail {case.vdd - n['TAIL']:.5f}"]
    lines += unit_lines(d, "M25", "d25", "cmfb", "vdd", "vdd") + unit_lines(d, "M5", "tail", "cmfb", "vdd", "vdd")
    lines += [".control", "set filetype=binary", "op", "write op.raw i(vr) i(vt)", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", tmp_path, "mirror")
    plot = read_raw(tmp_path / "op.raw")[-1]
    diode, tail = (abs(float(np.real(plot[name][0]))) for name in ("i(vr)", "i(vt)"))
    assert c["M25"] / c["M5"] == pytest.approx(diode / tail, rel=0.01)


# findings: each states what the product should do; all failed on the code as reviewed, and the four marked
# as expected failures still do

@pytest.mark.xfail(strict=True, reason="gonsa size exits 0 when every predicted failure is listed in signoff/pending, as cm_error is; tests/misses.md")
def test_a_binding_row_failing_at_a_ci_corner_stops_the_sizing(tmp_path):
    """A binding row predicted to fail at a CI corner should stop the sizing even when signoff/pending lists it;
    gonsa size exits 0 whenever every predicted failure is listed."""
    with pytest.raises(SystemExit) as stopped:
        report.main([str(SPEC), "--out", str(tmp_path / "out")])
    assert stopped.value.code not in (0, None)
    assert "cm_error" in str(stopped.value.code)


def test_the_mirror_drain_match_is_judged(sizing):
    """The plan matches the drains of M25 and M5 within 0.1 V; drain_mismatch_v is computed but not judged."""
    judged = {row["case"] for row in sizing.rows if "drain" in row["row"]}
    assert judged >= {corner.name for corner in sizing.spec.corners}
    for row in sizing.rows:
        if "drain" in row["row"]:
            figure = sizing.figures[row["case"]]["drain_mismatch_v"]
            assert row["passed"] == (abs(figure) <= 0.1)


def test_every_pole_of_both_loops_is_reported(sizing):
    """The issue asks for both loops' margins with every pole the plan lists, for the clean copy and the fault."""
    figures = sizing.figures["tt"]
    poles = figures.get("poles_hz")
    assert poles is not None, "no poles in the figures"
    for name in ("fold", "tail", "cmfb"):
        assert name in poles
    assert figures.get("fault_poles_hz") is not None and figures.get("fault_pm_deg") is not None


@pytest.mark.xfail(strict=True, reason="the deck has no follower bias filters, which the design now has, and the case holds the followers' own share to both; tests/misses.md")
def test_follower_bias_lines_count_in_the_enc_against_ngspice(sizing, typical, spec, tmp_path):
    """VBN feeds MSN and VBP feeds MLP only on one side each, so their noise is differential at OUTP - OUTN."""
    tables, op = typical
    d, n = sizing.design, op["nodes"]
    frequencies = frequency_grid()
    loop = loops.loop_gain(d, op, tables, "diff", "n", frequencies)
    shares, charge_gain, decay = noise.noise_shares(d, op, tables, frequencies, loop)
    predicted = enc_electrons(frequencies, shares["followers"], charge_gain, spec.peaking, decay)

    lines = ["* review: both followers with their bias lines", f'.lib "{kit.library()}" tt', ".temp 27",
             f"vdd vdd 0 {n['VDD']:.4f}", f"vop vop1 0 {n['VOP1']:.5f}", f"von von1 0 {n['VON1']:.5f} ac 1",
             "iref vdd vbn 20u"]
    lines += unit_lines(d, "MFN", "vdd", "vop1", "outp", "0") + unit_lines(d, "MSN", "outp", "vbn", "0", "0")
    lines += unit_lines(d, "MFP", "0", "von1", "outn", "outn") + unit_lines(d, "MLP", "outn", "vbp", "vdd", "vdd")
    lines += unit_lines(d, "MB1", "vbn", "vbn", "0", "0") + unit_lines(d, "MB2", "vbp", "vbn", "0", "0")
    lines += unit_lines(d, "MB3", "vbp", "vbp", "vdd", "vdd")

    # every other gate on the two bias lines, with its drain held at its operating point
    lines += [f"vc1 c1 0 {n['C1']:.5f}", f"vc2 c2 0 {n['C2']:.5f}", f"vcp cp 0 {n['VCP']:.5f}",
              f"vx x 0 {n['X1']:.5f}", f"vbns bns 0 {n['VBNS']:.5f}", f"vcn cn 0 {n['VCN']:.5f}"]
    for name, drain in (("M26A", "c1"), ("M26B", "c2"), ("M27A", "c2"), ("M27B", "c1"), ("MB8", "cp")):
        lines += unit_lines(d, name, drain, "vbn", "0", "0")
    for name, drain in (("M8", "x"), ("M9", "x"), ("MB4", "bns"), ("MB6", "cn")):
        lines += unit_lines(d, name, drain, "vbp", "vdd", "vdd")
    lines += [".control", "set filetype=binary", "set sqrnoise", "noise v(outp,outn) von dec 40 1e2 1e11",
              "setplot noise1", "write noise.raw onoise_spectrum", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", tmp_path, "followers")
    plot = read_raw(tmp_path / "noise.raw")[-1]
    simulated = enc_electrons(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]), charge_gain,
                              spec.peaking, decay)
    assert predicted == pytest.approx(simulated, rel=0.1)


def test_follower_noise_is_referred_through_the_follower_gain(sizing, typical):
    """The charge gain 1/Cf is taken at VOP1 - VON1, so noise added at OUTP - OUTN divides by the followers' gain."""
    tables, op = typical
    d = sizing.design
    frequencies = np.array([1e6])
    loop = loops.loop_gain(d, op, tables, "diff", "n", frequencies)
    shares, _, _ = noise.noise_shares(d, op, tables, frequencies, loop)
    hand, gains = 0.0, []
    for follower, load, body in (("MFN", "MSN", True), ("MFP", "MLP", False)):
        gm = units_of(d, op, follower, "gm")
        conductance = (gm + (units_of(d, op, follower, "gmb") if body else 0.0) + units_of(d, op, follower, "gds")
                       + units_of(d, op, load, "gds"))
        gains.append(gm / conductance)
        hand += float((noise.drain_noise(op["devices"][follower], d.transistors[follower].units, frequencies)
                       + noise.drain_noise(op["devices"][load], d.transistors[load].units, frequencies))[0]
                      / conductance ** 2)
    hand /= (sum(gains) / 2) ** 2
    assert float(shares["followers"][0]) == pytest.approx(hand, rel=0.02, abs=0)


@pytest.mark.xfail(strict=True, reason="the sizing refuses a balance capacitor unlike the detector and does not predict that case; tests/misses.md")
def test_a_balance_capacitor_unlike_the_detector_leaves_the_amplifier_noise(sizing, typical, spec):
    """With the common mode held, the pair's noise referred to the detector's charge is e (Cd + Cf + Cin) whatever
    the balance capacitor; the code takes the rms of both sides' noise gains and 1/Cf as the charge gain."""
    tables, op = typical
    frequencies = frequency_grid()
    loop = loops.loop_gain(sizing.design, op, tables, "diff", "n", frequencies)
    found = []
    for balance in (spec.cd, spec.cd / 2):
        design = replace(sizing.design, targets=dict(sizing.design.targets, balance=balance))
        shares, charge_gain, decay = noise.noise_shares(design, op, tables, frequencies, loop)
        found.append(enc_electrons(frequencies, shares["pair"], charge_gain, spec.peaking, decay))
    assert found[1] == pytest.approx(found[0], rel=0.03)


@pytest.mark.xfail(strict=True, reason="the figure now holds the bias chain as a term of its own, which the case counts a second time; tests/misses.md")
def test_cm_error_over_mismatch_holds_the_bias_chain(sizing, typical):
    """MB2, MB3, MB4 and MB5 scale the sinks and loads but not the CMFB tails, so their mismatch moves
    the current M25 must carry; with the test's coefficients they add about as much as the four terms kept."""
    tables, op = typical
    d, p, c, r = sizing.design, op["devices"], op["currents"], op["resistors"]
    figures = offset.offset_figures(d, op, FixedMismatch())

    def relative(name):
        device = d.transistors[name]
        return p[name]["gm"] / p[name]["id"] * THRESHOLD_MV_UM[device.device] * 1e-3 / math.sqrt(
            device.width * device.length)

    conductance = 1 / (2 / units_of(d, op, "M21", "gm") + r["RC1"])
    ratio = c["M25"] / c["M5"]
    sinks, loads = 2 * c["M3"], 2 * c["M8"]
    chain = [relative("MB2") * (sinks - loads), relative("MB3") * (sinks - loads), relative("MB4") * sinks,
             relative("MB5") / (1 + p["MB5"]["gm"] * r["RB5"]) * sinks]
    omitted = math.sqrt(sum((ratio * value / (2 * conductance)) ** 2 for value in chain)) * 1e3
    kept = math.sqrt(sum(value ** 2 for value in figures["cm_terms_mv"].values() if value is not None))
    assert figures["cm_sigma_mv"] >= 0.95 * math.hypot(kept, omitted)


def test_two_corners_of_one_name_fail(tmp_path):
    """Figures are keyed by corner name, so a second corner of the same name silently replaces the first."""
    path = copy(tmp_path, replace_limits=('name = "fs"', 'name = "tt"'))
    with pytest.raises(SpecError, match="tt"):
        read_spec(path)


@pytest.mark.parametrize("old, new, key", [('headroom = "50 mV"', 'headroom = "-50 mV"', "margins.headroom"),
                                           ('phase = "5 deg"', 'phase = "-10 deg"', "margins.phase"),
                                           ('vdd_low = "1.71 V"', 'vdd_low = "1.9 V"', "vdd_low")])
def test_a_margin_or_supply_past_its_sense_fails(tmp_path, old, new, key):
    with pytest.raises(SpecError, match=key.replace(".", r"\.")):
        read_spec(copy(tmp_path, replace_spec=(old, new)))


@pytest.mark.parametrize("gm", [0.06, 0.1])
def test_a_finger_width_that_does_not_divide_the_unit_is_refused(gm):
    """The tables hold units of two 5 um fingers; a narrower finger must stop or keep whole fingers a unit."""
    try:
        width, _ = devices.finger_width(gm, 0.6, 0.35, 2240.0)
    except devices.SizingError:
        return
    fingers = devices.UNIT_WIDTH / width
    assert fingers == pytest.approx(round(fingers), abs=1e-9)


def test_checks_in_sizing_json_are_booleans(sizing):
    checks = json.loads(json.dumps(report.as_json(sizing)))["checks"]
    kinds = {type(row["passed"]).__name__ for row in checks}
    assert kinds == {"bool"}


def test_a_coulomb_scale_comparison_needs_no_absolute_tolerance():
    """test_csa.test_gate_resistance_by_hand compares ENC in coulombs (about 1e-17) under pytest's default
    absolute tolerance of 1e-12, so a factor of 5 passes there; its comparisons need abs=0."""
    source = (ROOT / "tests" / "test_csa.py").read_text()
    body = source.split("def test_gate_resistance_by_hand")[1].split("\ndef ")[0]
    for line in body.splitlines():
        if "pytest.approx" in line and "ELECTRON" in line or line.strip().startswith("assert difference"):
            assert "abs=0" in line, line.strip()
