import math
import re
from pathlib import Path

import numpy as np
import pytest

from gonsa import spice
from gonsa.csa import benches
from gonsa.csa import schematic as csa_schematic
from gonsa.loopgain import differential_half, loop_figures, tian
from gonsa.network import phase_margin
from gonsa.rawfile import read_raw

SIZING = Path("build/csa/sizing.json")
TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}

# the openloop deck with each FB pin loaded by the input pair's gate, which the loop saw there before the cut
TERMINATION = """\
Ctermp FBP 0 1p
Ctermn FBN 0 1p
.control
set filetype=binary
op
let gate = {units} * @m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[cgg]
alter ctermp = $&gate
alter ctermn = $&gate
ac dec 20 100 10g
write broken.raw v(inp) v(inn) v(fbp) v(fbn)
.endc
"""


# the loop deck with the common-mode probe replaced by a cut, CMFB loaded by the gate of M5 that it drove
COMMON_CUT = """\
Lcut CMFB TAILG 1G
Cdrivec DRIVEC TAILG 1
Vdrivec DRIVEC 0 dc 0 ac 1
Cterm CMFB 0 1p
"""
COMMON_CONTROL = """\
.control
set filetype=binary
op
let gate = {units} * @m.xdut.xm5_1.msky130_fd_pr__{device}[cgg]
alter cterm = $&gate
ac dec 20 100 10g
write cut.raw v(cmfb) v(tailg)
.endc
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The csa's loop bench and both of its loops cut in copies, all at tt."""
    if not SIZING.is_file():
        pytest.fail(f"no sizing {SIZING}; run make size first")
    folder = tmp_path_factory.mktemp("loop_csa")
    sizing = csa_schematic.read_sizing(SIZING)
    netlist, _ = csa_schematic.build(SIZING, folder / "schematic")
    decks = benches.write_benches(sizing, folder / "schematic", folder / "benches", ("loop", "openloop"))
    spice.run(decks[0], "csa", netlist, TYPICAL, folder / "tian")

    units = next(device["units"] for device in sizing["transistors"] if device["name"] == "M1")
    text = decks[1].read_text()
    text = re.sub(r"\.control.*?\.endc\n", TERMINATION.format(units=units), text, flags=re.DOTALL)
    broken = folder / "benches" / "broken.spice"
    broken.write_text(text)
    spice.run(broken, "csa", netlist, TYPICAL, folder / "broken")

    tail = next(device for device in sizing["transistors"] if device["name"] == "M5")
    text = decks[0].read_text()
    for probe in ("Vprobec TAILG CMFB dc 0 ac 0\n", "Iprobec 0 TAILG dc 0 ac 0\n"):
        if probe not in text:
            pytest.fail(f"the loop deck has no line {probe.strip()}")
    text = text.replace("Vprobec TAILG CMFB dc 0 ac 0\n", COMMON_CUT).replace("Iprobec 0 TAILG dc 0 ac 0\n", "")
    text = re.sub(r"\.control.*?\.endc\n", COMMON_CONTROL.format(units=tail["units"], device=tail["device"]), text, flags=re.DOTALL)
    common = folder / "benches" / "common.spice"
    common.write_text(text)
    spice.run(common, "csa", netlist, TYPICAL, folder / "common")
    return folder


def assert_agree(frequency, through_probe, through_cut):
    ratio = through_probe / through_cut
    assert np.max(np.abs(np.abs(ratio) - 1)) < 0.05
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 2.0

    margin_probe, crossover_probe = phase_margin(frequency, through_probe)
    margin_cut, crossover_cut = phase_margin(frequency, through_cut)
    assert margin_probe == pytest.approx(margin_cut, abs=1.5)
    assert crossover_probe == pytest.approx(crossover_cut, rel=0.05)


def test_tian_matches_the_differential_loop_cut_in_a_copy(runs):
    plots = read_raw(runs / "tian" / "loop.raw")
    frequency = plots[0]["frequency"].real
    through_probe = tian(*differential_half(plots[0]), *differential_half(plots[1]))

    cut = read_raw(runs / "broken" / "broken.raw")[0]
    assert np.allclose(cut["frequency"].real, frequency, rtol=1e-9)
    through_cut = -(cut["v(fbp)"] - cut["v(fbn)"]) / (cut["v(inp)"] - cut["v(inn)"])

    # above the kilohertz range, where the cut leaves Rf's DC path in place
    band = (frequency >= 1e5) & (frequency <= 1e9)
    assert_agree(frequency[band], through_probe[band], through_cut[band])


def test_tian_matches_the_common_mode_loop_cut_in_a_copy(runs):
    plots = read_raw(runs / "tian" / "loop.raw")
    frequency = plots[2]["frequency"].real
    through_probe = tian(plots[2]["v(tailg)"], plots[2]["i(vprobec)"], plots[3]["v(tailg)"], plots[3]["i(vprobec)"])

    cut = read_raw(runs / "common" / "cut.raw")[0]
    assert np.allclose(cut["frequency"].real, frequency, rtol=1e-9)
    through_cut = -cut["v(cmfb)"] / cut["v(tailg)"]
    band = (frequency >= 1e4) & (frequency <= 1e9)
    assert_agree(frequency[band], through_probe[band], through_cut[band])


def test_loop_figures_of_the_csa_are_a_working_loop(runs):
    figures = loop_figures(runs / "tian" / "loop.raw")
    assert 55 < figures["pm_deg"] < 90
    assert 1e7 < figures["fc_hz"] < 3e8
    assert not math.isnan(figures["pm_cm_deg"])


# current sources inside the csa's subcircuit, into both outputs of the input stage
INJECTION = "Iinjectp 0 VON1 dc {current}\nIinjectn 0 VOP1 dc {current}\n"


def test_restoring_conductance_against_a_current_injected_at_tt(tmp_path):
    """The cm bench run on the csa as drawn and on a copy with 10 uA into each of VON1 and VOP1; the outputs
    must rise by the injected current over the restoring conductance that gonsa predicts."""
    if not SIZING.is_file():
        pytest.fail(f"no sizing {SIZING}; run make size first")
    sizing = csa_schematic.read_sizing(SIZING)
    netlist, _ = csa_schematic.build(SIZING, tmp_path / "schematic")
    decks = benches.write_benches(sizing, tmp_path / "schematic", tmp_path / "benches", ("cm",))
    text = netlist.read_text()
    assert text.count(".ends") == 1
    injected = tmp_path / "injected.spice"
    current = 10e-6
    injected.write_text(text.replace(".ends", INJECTION.format(current=current) + ".ends"))

    plain = spice.run(decks[0], "csa", netlist, TYPICAL, tmp_path / "plain")["error_mv"]
    pushed = spice.run(decks[0], "csa", injected, TYPICAL, tmp_path / "pushed")["error_mv"]
    measured = 2 * current / ((pushed - plain) * 1e-3)
    predicted = sizing["figures"]["tt"]["restoring_ms"] * 1e-3
    assert measured == pytest.approx(predicted, rel=0.2)
