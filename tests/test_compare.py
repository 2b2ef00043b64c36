import math

import pytest

from cases.benches.raw import plot_bytes, write_raw
from gonsa.csa import compare
from gonsa.csa.compare import CompareError, Item
from gonsa.ngspice import run_ngspice

PREDICTED = {"gm_ms": {"M1": 2.0, "M6": 0.5}, "nodes": {"VON1": 0.9, "IBIAS": 0.6, "VOCM": 0.9, "VSS": 0.0},
             "gain_db": 60.0, "pm_deg": 60.0, "pm_cm_deg": 70.0, "enc_e": 400.0, "cm_error_mv": 0.0,
             "cm_loop_100hz": 10.0}
ALL_ITEMS = [("gm", "M1"), ("gm", "M6"), ("node", "IBIAS"), ("node", "VOCM"), ("node", "VON1"), ("gain", "openloop"),
             ("pm", "diff"), ("pm", "cm"), ("enc", "noise"), ("cm", "error"), ("cm", "loop")]

# the operating bench's names: a let vector that holds a voltage, and a plain one
OPERATING = """* operating bench names
v1 in 0 dc 2
r1 in out 1k
r2 out 0 3k
.control
set filetype=binary
op
let node_out = v(out)
let gm_m1 = 16 * 1.25e-4
write operating.raw node_out gm_m1
.endc
.end
"""


def measured(**changes):
    """ngspice's figures, equal to the prediction but for the given ones; gm in S as the bench writes them."""
    nodes = {"VON1": 0.9, "IBIAS": 0.6, "VOCM": 0.9}
    gm = {"M1": 2.0e-3, "M6": 0.5e-3}
    figures = {"gain_db": 60.0, "pm_deg": 60.0, "pm_cm_deg": 70.0, "enc_e": 400.0, "gain_cm_100hz": 10.0}
    for key, value in changes.items():
        for group in (gm, nodes, figures):
            if key in group:
                group[key] = value
    return {"operating": (nodes, gm), "openloop": {"gain_db": figures["gain_db"]},
            "loop": {"pm_deg": figures["pm_deg"], "pm_cm_deg": figures["pm_cm_deg"],
                     "gain_cm_100hz": figures["gain_cm_100hz"]},
            "noise": {"enc_e": figures["enc_e"]}}


def missed(found):
    return {(item.kind, item.name) for item in found if item.missed}


# tolerances

def test_items_of_a_prediction_met_exactly():
    found = compare.items("tt", PREDICTED, measured())
    assert sorted((item.kind, item.name) for item in found) == sorted(ALL_ITEMS)
    assert missed(found) == set()
    gm = next(item for item in found if item.name == "M1")
    assert (gm.predicted, gm.measured, gm.unit) == (2.0, pytest.approx(2.0), "mS")


@pytest.mark.parametrize("key, value, item, miss", [
    # gm 5 % of the prediction
    ("M1", 2.0e-3 * 1.0499, ("gm", "M1"), False),
    ("M1", 2.0e-3 * 1.0501, ("gm", "M1"), True),
    ("M1", 2.0e-3 * 0.9501, ("gm", "M1"), False),
    ("M1", 2.0e-3 * 0.9499, ("gm", "M1"), True),
    ("M6", 0.5e-3 + 0.03e-3, ("gm", "M6"), True),
    # nodes 20 mV
    ("IBIAS", 0.6 + 0.0199, ("node", "IBIAS"), False),
    ("IBIAS", 0.6 + 0.0201, ("node", "IBIAS"), True),
    ("IBIAS", 0.6 - 0.0199, ("node", "IBIAS"), False),
    ("IBIAS", 0.6 - 0.0201, ("node", "IBIAS"), True),
    # cm error 10 mV, as VON1 less VOCM
    ("VON1", 0.9 + 0.00999, ("cm", "error"), False),
    ("VON1", 0.9 + 0.01001, ("cm", "error"), True),
    ("VON1", 0.9 - 0.00999, ("cm", "error"), False),
    ("VON1", 0.9 - 0.01001, ("cm", "error"), True),
    # cm loop gain at 100 Hz 3 dB
    ("gain_cm_100hz", 10.0 * 10 ** (2.99 / 20), ("cm", "loop"), False),
    ("gain_cm_100hz", 10.0 * 10 ** (3.01 / 20), ("cm", "loop"), True),
    ("gain_cm_100hz", 10.0 * 10 ** (-2.99 / 20), ("cm", "loop"), False),
    ("gain_cm_100hz", 10.0 * 10 ** (-3.01 / 20), ("cm", "loop"), True),
    ("gain_cm_100hz", 0.0, ("cm", "loop"), True),
    # open-loop gain 2 dB
    ("gain_db", 61.99, ("gain", "openloop"), False),
    ("gain_db", 62.01, ("gain", "openloop"), True),
    ("gain_db", 58.01, ("gain", "openloop"), False),
    ("gain_db", 57.99, ("gain", "openloop"), True),
    # ENC 10 % of the prediction
    ("enc_e", 400 * 1.0999, ("enc", "noise"), False),
    ("enc_e", 400 * 1.1001, ("enc", "noise"), True),
    ("enc_e", 400 * 0.9001, ("enc", "noise"), False),
    ("enc_e", 400 * 0.8999, ("enc", "noise"), True),
    # phase margins 5 deg
    ("pm_deg", 64.99, ("pm", "diff"), False),
    ("pm_deg", 65.01, ("pm", "diff"), True),
    ("pm_deg", 55.01, ("pm", "diff"), False),
    ("pm_deg", 54.99, ("pm", "diff"), True),
    ("pm_cm_deg", 74.99, ("pm", "cm"), False),
    ("pm_cm_deg", 75.01, ("pm", "cm"), True),
    ("pm_cm_deg", 65.01, ("pm", "cm"), False),
    ("pm_cm_deg", 64.99, ("pm", "cm"), True),
])
def test_item_just_inside_and_just_past_its_tolerance(key, value, item, miss):
    found = compare.items("tt", PREDICTED, measured(**{key: value}))
    assert missed(found) == ({item} if miss else set())


def test_item_not_finite_or_of_a_zero_prediction_is_missed():
    assert Item("tt", "node", "VON1", 0.9, math.nan, "V", 0.02, False).missed
    assert Item("tt", "enc", "noise", 400.0, math.nan, "e", 0.1, True).missed
    assert Item("tt", "gm", "M1", 0.0, 1e-9, "mS", 0.05, True).missed


def test_item_lines():
    gm = Item("tt", "gm", "M1", 2.0, 2.2, "mS", 0.05, True)
    node = Item("tt", "node", "VON1", 0.9, 0.885, "V", 0.02, False)
    assert gm.line().split()[:2] == ["MISS", "gm"] and "+10.0%" in gm.line()
    assert node.line().split()[:2] == ["ok", "node"] and "-0.015 V" in node.line()


@pytest.mark.parametrize("operating, message", [
    (({"VON1": 0.9, "IBIAS": 0.6, "VOCM": 0.9}, {"M1": 2.0e-3}), r"ngspice gave no gm of M6 at tt"),
    (({"VON1": 0.9, "VOCM": 0.9}, {"M1": 2.0e-3, "M6": 0.5e-3}), r"ngspice gave no voltage of IBIAS at tt"),
    (({"VON1": 0.9, "IBIAS": 0.6}, {"M1": 2.0e-3, "M6": 0.5e-3}), r"ngspice gave no voltage of VOCM at tt"),
])
def test_items_without_a_predicted_figure_fail(operating, message):
    figures = measured()
    figures["operating"] = operating
    with pytest.raises(CompareError, match=message):
        compare.items("tt", PREDICTED, figures)


# the operating bench's raw file

def write_operating(folder, vectors):
    return write_raw(folder / "operating.raw", plot_bytes("Operating Point", vectors))


def test_operating_figures_of_a_fake_raw(tmp_path):
    write_operating(tmp_path, {"v(node_von1)": [0.91], "node_ibias": [0.6], "v(other)": [1.1],
                               "gm_m1": [2.1e-3], "gm_m6": [4.8e-4]})
    nodes, gm = compare.operating_figures(tmp_path)
    assert nodes == {"VON1": pytest.approx(0.91), "IBIAS": pytest.approx(0.6)}
    assert gm == {"M1": pytest.approx(2.1e-3), "M6": pytest.approx(4.8e-4)}


def test_operating_figures_of_a_real_run(tmp_path):
    run_ngspice(OPERATING, tmp_path, "operating")
    nodes, gm = compare.operating_figures(tmp_path)

    # 2 V over 1 k and 3 k
    assert nodes == {"OUT": pytest.approx(1.5, rel=1e-9)}
    assert gm == {"M1": pytest.approx(2e-3, rel=1e-9)}


@pytest.mark.parametrize("vectors, message", [
    ({"v(node_von1)": [math.nan], "gm_m1": [2e-3]}, r"node_von1 is not one finite value"),
    ({"v(node_von1)": [0.9], "gm_m1": [math.inf]}, r"gm_m1 is not one finite value"),
    ({"v(node_von1)": [0.9, 0.9], "gm_m1": [2e-3, 2e-3]}, r"node_von1 is not one finite value"),
    ({"v(other)": [0.9]}, r"holds no node voltages or no gm"),
    ({"v(node_von1)": [0.9]}, r"holds no node voltages or no gm"),
    ({"gm_m1": [2e-3]}, r"holds no node voltages or no gm"),
])
def test_operating_figures_of_a_bad_raw_fail(tmp_path, vectors, message):
    write_operating(tmp_path, vectors)
    with pytest.raises(CompareError, match=message):
        compare.operating_figures(tmp_path)


def test_operating_figures_without_a_raw_fail(tmp_path):
    with pytest.raises(CompareError, match=r"no raw file"):
        compare.operating_figures(tmp_path)


def test_operating_figures_of_a_truncated_raw_fail(tmp_path):
    data = plot_bytes("Operating Point", {"v(node_von1)": [0.9], "gm_m1": [2e-3]})
    (tmp_path / "operating.raw").write_bytes(data[:-4])
    with pytest.raises(CompareError, match=r"is truncated"):
        compare.operating_figures(tmp_path)


def test_the_longest_runs_start_first_at_every_corner():
    jobs = [(name, {"name": corner}) for corner in ("tt", "ss_hot") for name in compare.RUNS]
    ordered = [(name, case["name"]) for name, case in compare.longest_first(jobs)]
    assert ordered[:4] == [("noise", "tt"), ("noise", "ss_hot"), ("cascodes", "tt"), ("cascodes", "ss_hot")]
    assert sorted(ordered) == sorted((name, case["name"]) for name, case in jobs)
