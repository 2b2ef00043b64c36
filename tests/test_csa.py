import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cases.mismatch import RESISTOR_PERCENT_UM, THRESHOLD_MV_UM, FixedMismatch
from gonsa import kit
from gonsa.csa import devices, judge, loops, predict, report, search
from gonsa.network import ELECTRON, frequency_grid
from gonsa.tables.lookup import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "csa.toml"
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def typical(sizing, typical_point):
    return (*typical_point, sizing.figures["tt"])


def total(design, op, name, column):
    return design.transistors[name].units * op["devices"][name][column]


def test_every_device_is_sized_inside_its_tables(sizing):
    names = set(sizing.design.transistors)
    for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M21", "M22", "M23", "M24",
                 "M25", "M26A", "M26B", "M27A", "M27B", "MFN", "MFP", "MSN", "MLP"):
        assert name in names
    for device in sizing.design.transistors.values():
        assert device.units >= 1 and device.units == int(device.units)
        assert device.length in kit.device(device.device).lengths
    transistors = sizing.design.transistors
    assert abs(transistors["M25"].units * 2 - transistors["M5"].units) <= search.TAIL_TRIM
    assert sizing.spec.vocm_min <= sizing.design.vocm <= sizing.spec.vocm_max
    for name in ("R3", "RB5", "RB7", "RB9", "RC1", "RF1"):
        assert sizing.design.resistors[name].length > 0
    assert sizing.figures.keys() == {case.name for case in sizing.cases}


def test_gm_of_the_pair_by_hand(sizing, typical):
    tables, op, figures = typical
    expected = sizing.design.targets["pair_gm_id"] * op["currents"]["M1"]
    assert figures["gm_ms"]["M1"] * 1e-3 == pytest.approx(expected, rel=0.1)


def test_gain_by_hand(sizing, typical):
    tables, op, figures = typical
    d = sizing.design
    r3 = op["resistors"]["R3"]
    sink = total(d, op, "M3", "gds") / (1 + (total(d, op, "M3", "gm") + total(d, op, "M3", "gmb")
                                             + total(d, op, "M3", "gds")) * r3)
    fold = 1 / (total(d, op, "M1", "gds") + sink)
    r6 = 1 / total(d, op, "M6", "gds")
    down = fold + r6 + (total(d, op, "M6", "gm") + total(d, op, "M6", "gmb")) * r6 * fold
    r8, r10 = 1 / total(d, op, "M8", "gds"), 1 / total(d, op, "M10", "gds")
    up = r8 + r10 + (total(d, op, "M10", "gm") + total(d, op, "M10", "gmb")) * r10 * r8
    output = down * up / (down + up)
    nmos = total(d, op, "MFN", "gm") / (total(d, op, "MFN", "gm") + total(d, op, "MFN", "gmb")
                                        + total(d, op, "MFN", "gds") + total(d, op, "MSN", "gds"))
    pmos = total(d, op, "MFP", "gm") / (total(d, op, "MFP", "gm") + total(d, op, "MFP", "gds")
                                        + total(d, op, "MLP", "gds"))
    # the pair's own drain conductance takes part of its signal current from the cascode's source
    split = fold / (fold + 1 / (total(d, op, "M6", "gm") + total(d, op, "M6", "gmb")))
    hand = 20 * math.log10(total(d, op, "M1", "gm") * split * output * (nmos + pmos) / 2)
    assert figures["gain_db"] == pytest.approx(hand, abs=1.0)


def fold_capacitance(d, op):
    return (total(d, op, "M1", "cdd") + total(d, op, "M3", "cdd") + total(d, op, "M6", "cgs")
            + total(d, op, "M6", "cbs"))


def fold_conductance(d, op):
    """The cascode's source and the fold node's own conductance, the pair's and the degenerated sink's."""
    through = total(d, op, "M3", "gm") + total(d, op, "M3", "gmb") + total(d, op, "M3", "gds")
    sink = total(d, op, "M3", "gds") / (1 + through * op["resistors"]["R3"])
    return total(d, op, "M6", "gm") + total(d, op, "M6", "gmb") + total(d, op, "M1", "gds") + sink


def test_fold_pole_by_hand_and_by_the_network(sizing, typical):
    tables, op, figures = typical
    d = sizing.design
    hand = fold_conductance(d, op) / (2 * math.pi * fold_capacitance(d, op))

    # the network's fold node, with the output held at ground, is an RC whose corner is the fold pole
    net = loops.half_network(d, op, tables, "diff", "n")
    frequencies = frequency_grid(1e4, 1e11, 400)
    volts = net.solve(frequencies, drive={"G": 0.0, "O": 0.0}, inject={"F": 1.0})
    impedance = np.abs(volts["F"])
    corner = frequencies[np.argmax(impedance < impedance[0] / math.sqrt(2))]
    assert corner == pytest.approx(hand, rel=0.15)
    assert 2e8 < hand < 2e9


def test_phase_margin_by_hand(sizing, typical, spec):
    tables, op, figures = typical
    d = sizing.design
    gate = total(d, op, "M1", "cgs") + total(d, op, "M1", "cgd") + total(d, op, "M1", "cgb")
    cf = tables.capacitance(d.capacitors["CF1"])
    beta = cf / (cf + spec.cd + gate)
    output = cf * (1 - beta) + d.targets["output_capacitance"]
    crossover = beta * total(d, op, "M1", "gm") / (2 * math.pi * output)
    fold = fold_conductance(d, op) / (2 * math.pi * fold_capacitance(d, op))
    hand = 90 - math.degrees(math.atan(crossover / fold))
    assert figures["fc_hz"] == pytest.approx(crossover, rel=0.25)
    assert figures["pm_deg"] == pytest.approx(hand, abs=6.0)


def test_enc_by_the_plan_formula(sizing, typical, spec):
    tables, op, figures = typical
    d = sizing.design
    p = op["devices"]
    kt4 = 4 * BOLTZMANN * (27 + 273.15)
    r3 = op["resistors"]["R3"]
    through = total(d, op, "M3", "gm") + total(d, op, "M3", "gmb") + total(d, op, "M3", "gds")
    sink = (d.transistors["M3"].units * p["M3"]["sid_white"] + through ** 2 * r3 * kt4) / (1 + through * r3) ** 2
    current = d.transistors["M1"].units * p["M1"]["sid_white"] + sink + d.transistors["M8"].units * p["M8"]["sid_white"]
    gm1 = total(d, op, "M1", "gm")
    gate = total(d, op, "M1", "cgs") + total(d, op, "M1", "cgd") + total(d, op, "M1", "cgb")
    capacitance = spec.cd + tables.capacitance(d.capacitors["CF1"]) + gate
    rf = op["resistors"]["RF1"]
    hand = math.sqrt(math.e ** 2 / 8 * (2 * current / gm1 ** 2 * capacitance ** 2 / spec.peaking
                                        + 2 * kt4 / rf * spec.peaking)) / ELECTRON

    # the prediction also holds the flicker parts and the decay of the step through Rf, a few per cent
    shares = figures["enc_shares_e"]
    predicted = math.sqrt(sum(shares[name] ** 2 for name in ("pair", "sinks", "loads", "feedback resistors")))
    assert predicted == pytest.approx(hand, rel=0.1)


def test_gate_resistance_by_hand(sizing, typical, spec):
    tables, op, figures = typical
    d = sizing.design
    pair = d.transistors["M1"]
    fingers = pair.width / pair.finger_width
    assert devices.gate_resistance(pair) == pytest.approx(48.2 * pair.finger_width / (3 * pair.length * fingers),
                                                      rel=1e-12, abs=0)
    kt4 = 4 * BOLTZMANN * (27 + 273.15)
    gate = total(d, op, "M1", "cgs") + total(d, op, "M1", "cgd") + total(d, op, "M1", "cgb")
    capacitance = spec.cd + tables.capacitance(d.capacitors["CF1"]) + gate
    hand = math.sqrt(math.e ** 2 / 8 * 2 * kt4 * devices.gate_resistance(pair) * capacitance ** 2 / spec.peaking)
    difference = math.sqrt(figures["enc_e"] ** 2 - figures["enc_extracted_e"] ** 2) * ELECTRON
    assert difference == pytest.approx(hand, rel=0.1, abs=0)
    assert figures["enc_shares_e"]["gate resistance"] * ELECTRON == pytest.approx(hand, rel=0.1, abs=0)


def test_offset_by_hand(sizing, typical):
    tables, op, figures = typical
    d = sizing.design
    gm1 = total(d, op, "M1", "gm")

    def threshold(name):
        device = d.transistors[name]
        return THRESHOLD_MV_UM[device.device] * 1e-3 / math.sqrt(device.width * device.length)

    through = (total(d, op, "M3", "gm") + total(d, op, "M3", "gmb") + total(d, op, "M3", "gds")) * op["resistors"]["R3"]
    resistor = RESISTOR_PERCENT_UM * 1e-2 / math.sqrt(5.73 * d.resistors["R3"].length)
    terms = [threshold("M1"),
             total(d, op, "M3", "gm") * threshold("M3") / (1 + through) / gm1,
             op["currents"]["M3"] * resistor * through / (1 + through) / gm1,
             total(d, op, "M8", "gm") * threshold("M8") / gm1]
    hand = math.sqrt(2) * math.sqrt(sum(term ** 2 for term in terms))
    assert figures["offset_sigma_mv"] * 1e-3 == pytest.approx(hand, rel=0.01)
    assert figures["offset_3sigma_mv"] == pytest.approx(3 * figures["offset_sigma_mv"], rel=1e-12, abs=0)


def test_rows_are_judged_with_their_sense(sizing):
    rows = {(row["row"], row["case"]): row for row in sizing.rows}
    gain = rows[("gain", "tt")]
    assert gain["margin"] == pytest.approx(gain["value"] - 60, rel=1e-12, abs=1e-12)
    enc = rows[("enc", "tt")]
    assert enc["margin"] == pytest.approx(1500 - enc["value"], rel=1e-12, abs=1e-12)
    cm = rows[("cm_error", "tt")]
    assert cm["margin"] == pytest.approx(30 - abs(cm["value"]), rel=1e-12, abs=1e-12)
    assert ("offset", "ss_hot") not in rows and ("offset", "tt") in rows
    for row in sizing.rows:
        if row["value"] is not None and row["margin"] is not None and row["sense"] != "below":
            assert row["passed"] == (row["margin"] >= 0)


@pytest.mark.parametrize("value, sense, margin", [(61, "min", 1), (59, "min", -1), (1499, "max", 1),
                                                   (1501, "max", -1), (-29, "abs", 1), (31, "abs", -1),
                                                   (-31, "abs", -1)])
def test_margin_just_either_side_of_a_limit(value, sense, margin):
    limit = {"min": 60, "max": 1500, "abs": 30}[sense]
    assert judge.margin_of(value, limit, sense) == pytest.approx(margin, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("pick, order, expected", [(min, ("a", "b"), "a"), (min, ("b", "a"), "a"),
                                                    (max, ("a", "b"), "b"), (max, ("b", "a"), "b")])
def test_worst_case_in_both_orders(pick, order, expected):
    values_by_case = {"a": {"figure": 1.0}, "b": {"figure": 2.0}}
    figures = {name: values_by_case[name] for name in order}
    assert predict.worst(figures, "figure", pick)[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(devices.SizingError, match="no case"):
        predict.worst({}, "figure")


def test_the_fault_copy_is_predicted_to_fail_the_cm_margin(sizing, spec):
    for corner in spec.corners:
        figures = sizing.figures[corner.name]
        assert figures["pm_cm_deg"] >= spec.rows["cm_phase_margin"]
        assert figures["fault_pm_cm_deg"] < spec.rows["cm_phase_margin"]
        assert figures["fault_ratio"] == pytest.approx(0.1, rel=0.3)


def test_a_device_without_a_table_is_named(passives):
    tables = devices.CornerTables(devices.DESIGN_CORNER, passives, TABLES)
    with pytest.raises(devices.SizingError, match="pfet_01v8_lvt at L = 0.25 um"):
        tables.point("pfet_01v8_lvt", 0.25, 0.5, 0.0, gm_id=15)


def test_a_vocm_range_just_past_the_crossing_fails(sizing, spec, passives):
    _, notes = search.choose_vocm(spec, passives, TABLES, sizing.design)
    upper = float(notes[0].split("up to VOCM = ")[1].split(" V")[0])
    inside = replace(spec, values=dict(spec.values, vocm_min=upper - 0.005, vocm_max=upper - 0.005))
    assert search.choose_vocm(inside, passives, TABLES, sizing.design)[0] == pytest.approx(upper - 0.005, abs=1e-9)
    outside = replace(spec, values=dict(spec.values, vocm_min=upper + 0.005, vocm_max=upper + 0.01))
    with pytest.raises(devices.SizingError, match="leaves M5 .* short"):
        search.choose_vocm(outside, passives, TABLES, sizing.design)


def test_an_enc_margin_out_of_reach_stops_with_the_best_figure(spec, passives):
    strict = replace(spec, values=dict(spec.values, enc=0.5))
    with pytest.raises(devices.SizingError, match=r"cannot be held to 750 e .* the best is \d+ e"):
        search.size(strict, passives, FixedMismatch(), TABLES)


def test_a_budget_one_percent_below_the_need_fails(spec, passives):
    need, enc = search.needed_budget(spec, passives, TABLES)
    assert enc <= predict.enc_target(spec)
    below = replace(spec, values=dict(spec.values, current=0.99 * need))
    with pytest.raises(devices.SizingError, match="ENC at ss, 85 C cannot be held"):
        search.size(below, passives, FixedMismatch(), TABLES)
    above = replace(spec, values=dict(spec.values, current=1.01 * need))
    assert search.size(above, passives, FixedMismatch(), TABLES).design.currents["supply"] <= 1.01 * need


def test_named_poles_by_hand(sizing, typical):
    tables, op, figures = typical
    d = sizing.design
    poles = figures["poles_hz"]
    assert poles["fold"] == pytest.approx(fold_conductance(d, op) / (2 * math.pi * fold_capacitance(d, op)), rel=0.15)

    # the CMFB node is the diode M25 loaded by the gates of M25 and M5
    cmfb = total(d, op, "M25", "gm") / (2 * math.pi * (total(d, op, "M25", "cgg") + total(d, op, "M5", "cgg")))
    assert poles["cmfb"] == pytest.approx(cmfb, rel=0.25)
    assert poles["output"] < poles["fold"] < poles["tail"]
    assert figures["fault_poles_hz"]["cmfb"] < poles["cmfb"]
    assert figures["fault_pm_deg"] >= sizing.spec.rows["phase_margin"]


def test_the_drain_match_is_judged_at_every_case(sizing):
    judged = {row["case"]: row for row in sizing.rows if row["row"] == "drain_match"}
    assert set(judged) == {case.name for case in sizing.cases}
    for name, row in judged.items():
        assert row["passed"] == (abs(sizing.figures[name]["drain_mismatch_v"]) <= 0.1)


def test_the_split_search_ends_at_a_least_enc(sizing):
    tried = [enc for _, enc, _, error in sizing.candidates if enc is not None]
    chosen = min(tried)
    assert any("lowers the ENC no more" in choice for choice in sizing.choices)
    assert f"{chosen:.0f} e" in " ".join(sizing.choices)


@pytest.fixture(scope="module")
def cut_spec(tmp_path_factory):
    """A copy of the specification whose limits cut the cm_error row to 5 mV, which the sizing predicts to miss at
    ss_hot."""
    folder = tmp_path_factory.mktemp("cut")
    limits = (ROOT / "signoff" / "csa.limits.toml").read_text()
    row = 'name = "cm_error"\nfigure = "cm.error_mv"\nmin = -30\nmax = 30\n'
    assert row in limits
    (folder / "limits.toml").write_text(limits.replace(row, row.replace("-30", "-5").replace("max = 30", "max = 5")))
    spec = folder / "csa.toml"
    spec.write_text(SPEC.read_text().replace('limits = "signoff/csa.limits.toml"',
                                             f'limits = "{folder / "limits.toml"}"'))
    return spec


@pytest.fixture(scope="module")
def sized():
    return []


@pytest.fixture
def size_once(monkeypatch, sized):
    """gonsa size's own sizing, made once in this module for each specification, since the runs that differ only
    in their pending list size the same one."""
    def size(spec, *arguments, **options):
        for known, sizing in sized:
            if known == spec:
                return sizing
        sizing = search.size(spec, *arguments, **options)
        sized.append((spec, sizing))
        return sizing
    monkeypatch.setattr(report, "size", size)


@pytest.mark.parametrize("listed, fails", [(True, False), (False, True)])
def test_an_unlisted_predicted_failure_stops_gonsa_size(tmp_path, cut_spec, size_once, listed, fails):
    lines = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
             if not line.startswith("csa:spec:cm_error ")]
    if listed:
        lines.append("csa:spec:cm_error   the copy's limits cut the row to 5 mV")
    pending = tmp_path / "pending"
    pending.write_text("\n".join(lines) + "\n")
    arguments = [str(cut_spec), "--out", str(tmp_path / "out"), "--pending", str(pending)]
    if fails:
        with pytest.raises(SystemExit, match=r"not listed in .*cm_error at ss_hot \(csa:spec:cm_error\)"):
            report.main(arguments)
    else:
        assert report.main(arguments) == 0
    assert (tmp_path / "out" / "sizing.json").is_file()


def test_a_missing_pending_list_fails(tmp_path, sizing, monkeypatch):
    # the session's sizing of the same specification stands in for gonsa size's, which differs only in its Pelgrom
    # coefficients, since the pending list is read after the sizing
    monkeypatch.setattr(report, "size", lambda *arguments, **options: sizing)
    with pytest.raises(SystemExit, match="no pending list"):
        report.main([str(SPEC), "--out", str(tmp_path / "out"), "--pending", str(tmp_path / "none")])


def test_every_device_has_its_current_and_gm_id_in_the_output(sizing):

    written = report.as_json(sizing)["transistors"]
    assert {device["name"] for device in written} == set(sizing.design.transistors)
    pair = next(device for device in written if device["name"] == "M1")
    assert pair["current_ua"] == pytest.approx(sizing.figures["tt"]["currents_ua"]["M1"], rel=1e-12, abs=0)
    assert pair["gm_id"] == pytest.approx(sizing.design.targets["pair_gm_id"], rel=0.1)


# the tail trim

def fake_errors(by_units):
    """An operating point whose output common mode depends on M5's units and on the corner, as given."""
    def solve(design, tables):
        return {"nodes": {"VON1": design.vocm + by_units[design.transistors["M5"].units][tables]}}
    return solve


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_tail_trim_takes_the_least_worst_error_in_either_order_of_the_corners(sizing, monkeypatch, order):
    design = replace(sizing.design, transistors=dict(sizing.design.transistors))
    units = design.transistors["M5"].units
    by_units = {units + step: {"a": 0.001 * step, "b": -0.004 - 0.001 * step} for step in range(-8, 9)}
    by_units[units - 8] = {"a": -0.020, "b": 0.0}
    monkeypatch.setattr(search, "solve_operating_point", fake_errors(by_units))
    note = search.center_tail(design, list(order))
    # the worst of the two corners is least at -2 units, 2 mV either way
    assert design.transistors["M5"].units == units - 2
    assert "by -2" in note and "2.0 mV" in note


def test_the_tail_trim_stops_when_no_trim_solves(sizing, monkeypatch):
    design = replace(sizing.design, transistors=dict(sizing.design.transistors))

    def fails(design, tables):
        raise devices.SizingError("no balance")
    monkeypatch.setattr(search, "solve_operating_point", fails)
    with pytest.raises(devices.SizingError, match="no trim of M5"):
        search.center_tail(design, ["a"])
