import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases.benches.raw import plot_bytes, write_raw
from gonsa import kit, spice
from gonsa.csa import benches, compare, post
from gonsa.csa import schematic as csa_schematic
from gonsa.csa.post import PostError
from gonsa.network import ELECTRON
from gonsa.spice import SpiceError
from gonsa.xschem import symbol_text

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "csa" / "sizing.json"
TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}
# a vector of a device inside the csa, such as @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[id]; the bench's own
# sources, such as @vprobep, stay by their names
DEVICE_VECTOR = re.compile(r"@[^\s\[]*xdut\.", re.IGNORECASE)
INNER_PROBE = re.compile(r"\bxdut\.(\w+)", re.IGNORECASE)


def signoff_decks():
    """The name of every deck that signoff/csa.toml runs, by its bench."""
    config = tomllib.loads((ROOT / "signoff" / "csa.toml").read_text())
    return {bench["name"]: Path(bench["deck"]).stem for bench in config["bench"]}


def renamed_copy(netlist, path):
    """The netlist with every subcircuit instance renumbered from the last, as extraction renumbers devices."""
    lines = netlist.read_text().splitlines()
    count = sum(1 for line in lines if line[:1] in "Xx")
    numbers = iter(range(count, 0, -1))
    renamed = [re.sub(r"^\S+", lambda _: f"X{next(numbers)}", line) if line[:1] in "Xx" else line
               for line in lines]
    path.write_text("\n".join(renamed) + "\n")
    return path


def instance_names(path):
    return {line.split()[0].upper() for line in path.read_text().splitlines() if line[:1] in "Xx"}


def subcircuit_nets(path):
    """The nets of the csa's subcircuit: its ports and every node of its instances but the model's name."""
    nets = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", csa_schematic.CELL]:
            nets.update(words[2:])
        elif line[:1] in "Xx":
            model = next(index for index, word in enumerate(words) if word.startswith(kit.PREFIX))
            nets.update(words[1:model])
    return {net.upper() for net in nets}


@pytest.fixture(scope="module")
def built(tmp_path_factory, spec):
    """The csa's schematic and every deck that gonsa benches writes, from the project's sizing."""
    if not SIZING.is_file():
        pytest.fail(f"no sizing {SIZING}; run make size first")
    folder = tmp_path_factory.mktemp("extracted_names")
    sizing = csa_schematic.read_sizing(SIZING)
    netlist, _ = csa_schematic.build(SIZING, folder / "schematic")
    names = benches.NAMES + benches.SCHEMATIC
    decks = benches.write_benches(sizing, folder / "schematic", folder / "benches", names, spec)
    return folder, sizing, Path(netlist), dict(zip(names, decks))


@pytest.fixture(scope="module")
def runs(built):
    """The headroom bench on a renamed copy of the schematic, and the margins deck on the schematic and on the
    copy, at tt."""
    folder, sizing, netlist, decks = built
    copy = renamed_copy(netlist, folder / "renamed.spice")
    spice.run(decks["headroom"], csa_schematic.CELL, copy, TYPICAL, folder / "headroom")
    spice.run(decks["margins"], csa_schematic.CELL, netlist, TYPICAL, folder / "margins")
    try:
        spice.run(decks["margins"], csa_schematic.CELL, copy, TYPICAL, folder / "margins_renamed")
        renamed_failure = None
    except SpiceError as error:
        renamed_failure = str(error)
    return folder, copy, renamed_failure


# the decks that signoff runs

def test_gonsa_writes_every_deck_of_signoff_and_none_that_is_schematic_only():
    decks = set(signoff_decks().values())
    assert decks <= set(benches.NAMES)
    assert decks.isdisjoint(benches.SCHEMATIC)


def test_the_decks_of_signoff_name_no_device_and_probe_only_nets(built):
    _, _, netlist, decks = built
    nets = subcircuit_nets(netlist)
    instances = instance_names(netlist)
    for name in signoff_decks().values():
        text = decks[name].read_text()
        body = text.split(f".subckt {csa_schematic.CELL} ")[0]
        assert not DEVICE_VECTOR.search(body), f"{name} names a device's vector"
        probed = {probe.upper() for probe in INNER_PROBE.findall(body)}
        assert probed <= nets, f"{name} probes {probed - nets}, which are not nets of the csa"
        assert probed.isdisjoint(instances), f"{name} probes the instances {probed & instances}"


def test_every_deck_that_names_a_device_is_schematic_only(built):
    _, _, _, decks = built
    naming = {name for name, deck in decks.items()
              if DEVICE_VECTOR.search(deck.read_text().split(f".subckt {csa_schematic.CELL} ")[0])}
    assert naming == set(benches.SCHEMATIC)


def test_the_copy_renames_every_instance(built, runs):
    _, _, netlist, _ = built
    _, copy, _ = runs
    assert instance_names(copy).isdisjoint(instance_names(netlist))
    assert len(instance_names(copy)) == len(instance_names(netlist))


def test_the_schematic_only_deck_stops_on_the_renamed_copy(runs):
    _, _, renamed_failure = runs
    assert renamed_failure and "no such device or model name m.xdut.xm" in renamed_failure


def test_the_headroom_bench_on_the_renamed_copy_reads_the_schematics_least_margin(built, runs):
    _, sizing, _, _ = built
    folder, _, _ = runs
    headroom = post.figures("headroom", folder / "headroom")
    margins, least = post.margin_figures(folder / "margins")

    # show prints six digits, a microvolt at these margins
    assert headroom["margin_mv"] == pytest.approx(margins["margin_mv"], abs=2e-3)
    transistors = sum(device["units"] for device in sizing["transistors"])
    assert headroom["transistors"] == f"{transistors} judged, 0 under 1e-09 A left out"
    assert least in {device["name"] for device in sizing["transistors"]}


# the headroom bench's table

HEADING = " BSIM4v5: Berkeley Short Channel IGFET Model-4"


def show_table(*blocks):
    """The text of ngspice's show, a block of (vds, vdsat, id) columns under a heading each."""
    lines = []
    for block in blocks:
        names = " ".join(f"m.xdut.x{number}.msky130" for number in range(len(block)))
        lines += [HEADING, f"     device {names}", "      model " + " ".join("x:nshort_model.12" for _ in block)]
        for row, quantity in enumerate(post.SHOWN):
            lines.append(f"{quantity:>11} " + " ".join(f"{column[row]:>21}" for column in block))
        lines.append("")
    return "\n".join(lines) + "\n"


def write_table(folder, *blocks, text=None):
    (folder / benches.HEADROOM_TABLE).write_text(show_table(*blocks) if text is None else text)
    return folder


@pytest.mark.parametrize("first, second, least_mv", [
    ((0.35, 0.12, 1e-5), (0.55, 0.21, 1e-5), 230.0),
    ((0.55, 0.21, 1e-5), (0.35, 0.12, 1e-5), 230.0),
    ((0.30, 0.35, 1e-5), (-0.55, -0.21, -1e-5), -50.0),
    ((-0.55, -0.21, -1e-5), (0.30, 0.35, 1e-5), -50.0),
])
def test_least_margin_of_the_table_in_both_orders(tmp_path, first, second, least_mv):
    write_table(tmp_path, [first, (0.5, 0.1, 2e-5)], [second])
    figures = post.headroom_figures(tmp_path)
    assert figures["margin_mv"] == pytest.approx(least_mv)
    assert figures["transistors"] == "3 judged, 0 under 1e-09 A left out"


@pytest.mark.parametrize("current, judged", [(1.01e-9, True), (0.99e-9, False), (-1.01e-9, True)])
def test_a_transistor_just_above_and_just_under_a_nanoampere(tmp_path, current, judged):
    write_table(tmp_path, [(0.5, 0.1, 1e-5), (0.0, 0.04, current)])
    figures = post.headroom_figures(tmp_path)
    assert figures["margin_mv"] == pytest.approx(-40.0 if judged else 400.0)
    assert figures["transistors"] == ("2 judged, 0" if judged else "1 judged, 1") + " under 1e-09 A left out"


@pytest.mark.parametrize("text, message", [
    (show_table([(0.5, 0.1, 0.0), (0.0, 0.04, 1e-12)]), r"no transistor carries"),
    (show_table([(0.5, math.nan, 1e-5)]), r"a value is not finite"),
    (show_table([(0.5, 0.1, 1e-5)]).replace("0.1\n", "zero\n"), r"holds a value that is not a number"),
    (show_table([(0.5, 0.1, 1e-5), (0.5, 0.1, 1e-5)]).replace(" 0.1\n", "\n"), r"cannot read '.*vdsat"),
    (show_table([(0.5, 0.1, 1e-5)]) + "Error: no such device\n", r"cannot read 'Error: no such device'"),
    (show_table([(0.5, 0.1, 1e-5)]).replace("vdsat", "vth"), r"cannot read 'vth"),
    ("", r"holds no whole table of vds, vdsat, id"),
    ("\n".join(show_table([(0.5, 0.1, 1e-5)]).splitlines()[:4]) + "\n", r"holds no whole table"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    write_table(tmp_path, text=text)
    with pytest.raises(PostError, match=message):
        post.headroom_figures(tmp_path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(PostError, match=rf"no table .*{benches.HEADROOM_TABLE}"):
        post.figures("headroom", tmp_path)


def test_the_headroom_deck_shows_every_transistor_into_its_table(tmp_path, spec):
    (tmp_path / "csa.sym").write_text(symbol_text(csa_schematic.PORTS))
    control = benches.headroom(benches.Sheet(tmp_path), {"vocm": 0.94, "currents": {"reference": 2e-5}}, spec)
    assert f"show m : {' '.join(post.SHOWN)} > {benches.HEADROOM_TABLE}" in control.splitlines()


# the schematic-only figures of gonsa compare

def test_the_margins_of_the_schematic_only_run(tmp_path):
    write_raw(tmp_path / "margins.raw", plot_bytes("Operating Point", {"ratio": [0.49], "margin_m3": [0.048],
                                                                        "margin_m5": [0.129]}))
    figures = compare.schematic_figures("margins", tmp_path, None)
    assert figures["margin_mv"] == pytest.approx(48.0)
    assert (figures["least"], figures["ratio"]) == ("M3", pytest.approx(0.49))
    assert figures["margin_m5_mv"] == pytest.approx(129.0)


CASCODE_SIZING = {"transistors": [
    {"name": "M6", "device": "nfet_01v8", "units": 4, "length": 1.0, "finger_width": 5.0,
     "drain": "VON1", "gate": "VCN", "source": "F1", "body": "VSS"},
    {"name": "M7", "device": "nfet_01v8", "units": 2, "length": 1.0, "finger_width": 5.0,
     "drain": "VOP1", "gate": "VCN", "source": "F2", "body": "VSS"},
], "resistors": [], "capacitors": []}
CASCODE_VECTORS = ("i(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[id])", "i(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[id])")
TIME = np.linspace(0, 150e-9, 1501)


@pytest.mark.parametrize("name", ["margins", "cascodes", "noise"])
def test_a_schematic_only_run_without_its_raw_file_fails(tmp_path, name):
    with pytest.raises(PostError, match=r"no raw file|no noise file"):
        compare.schematic_figures(name, tmp_path, CASCODE_SIZING)


def cascode_plots(m6_least, m7_least, garbled=None):
    """Both runs of the cascodes deck, with a dip of M6's current in the positive run and of M7's in the
    negative one."""
    plots = []
    for run in range(len(benches.LINEARITY_SIDES)):
        vectors = {"time": TIME}
        for number, (name, least) in enumerate(zip(CASCODE_VECTORS, (m6_least, m7_least))):
            current = np.full(TIME.size, 20e-6)
            if number == run:
                current[700] = least
            if garbled == name:
                current[900] = math.nan
            vectors[name] = current
        plots.append(plot_bytes("Transient Analysis", vectors))
    return plots


@pytest.mark.parametrize("m6_least, m7_least, least_ua", [(5e-6, 15e-6, 20.0), (10e-6, 12e-6, 24.0)])
def test_least_cascode_current_over_both_signs(tmp_path, m6_least, m7_least, least_ua):
    write_raw(tmp_path / "cascodes.raw", *cascode_plots(m6_least, m7_least))

    # the least of a unit's current times the units: 4 x 5 uA in the positive run or 2 x 12 uA in the negative one
    assert compare.schematic_figures("cascodes", tmp_path, CASCODE_SIZING) == {
        "least_cascode_ua": pytest.approx(least_ua)}


@pytest.mark.parametrize("plots, message", [
    (cascode_plots(5e-6, 15e-6)[:1], r"holds 1 plots, not 2"),
    (cascode_plots(5e-6, 15e-6, garbled=CASCODE_VECTORS[1]), r"xm7_1.*is empty or not finite"),
    ([plot_bytes("Transient Analysis", {"time": TIME, CASCODE_VECTORS[0]: np.full(TIME.size, 2e-5)})] * 2,
     r"has no vector @m.xdut.xm7_1"),
])
def test_a_garbled_cascodes_run_fails(tmp_path, plots, message):
    write_raw(tmp_path / "cascodes.raw", *plots)
    with pytest.raises(PostError, match=message):
        post.cascode_figures(tmp_path, CASCODE_SIZING)


def test_the_cascodes_deck_runs_the_largest_step_of_each_sign(tmp_path, spec):
    (tmp_path / "csa.sym").write_text(symbol_text(csa_schematic.PORTS))
    sizing = dict(CASCODE_SIZING, vocm=0.94, currents={"reference": 2e-5})
    control = benches.cascodes(benches.Sheet(tmp_path), sizing, spec)
    runs = re.findall(r"alterparam height_inp = (\S+)\nalterparam injection_inp = \S+\n"
                      r"alterparam height_inn = (\S+)\nalterparam injection_inn = \S+\nreset\ntran 0.1n 50n\n"
                      r"write cascodes.raw (.+)\n", control)
    largest = benches.LINEARITY_STEPS[-1]
    vectors = " ".join(CASCODE_VECTORS).replace("i(", "").replace("])", "]")
    assert runs == [(f"{largest:g}", "0", vectors), ("0", f"{-largest:g}", vectors)]


# the noise bench's shares

TOTAL = "onoise_total"
CHARGE = 7e-15
NOISE_TIME = np.linspace(0, 300e-9, 3001)


def noise_run(folder, devices):
    """A noise bench's raw files with the given noise powers in V^2 by element, and a shaped peak of 10 mV."""
    powers = dict(devices, **{TOTAL: sum(devices.values())})
    write_raw(folder / "noise.raw", plot_bytes("Integrated Noise - V^2 or A^2", powers))
    shaped = 0.9 - 0.01 * math.e * (NOISE_TIME / 25e-9) * np.exp(-NOISE_TIME / 25e-9)
    charge = np.zeros(NOISE_TIME.size)
    charge[0] = CHARGE
    write_raw(folder / "charge.raw", plot_bytes("Transient Analysis", {"time": NOISE_TIME, "v(shaped)": shaped,
                                                                       "charge": charge}))
    return folder


def schematic_noise(rf_power):
    return {f"{TOTAL}.m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt": 4e-10,
            f"{TOTAL}_r.xdut.xrf1.x0.rend1": 1e-14, f"{TOTAL}_r.xdut.xrf2.x0.rend1": rf_power,
            f"{TOTAL}_rnoisep": 1e-11, f"{TOTAL}_rnoisen": 1e-11}


def renamed_noise():
    return {f"{TOTAL}.m.xdut.x1185.msky130_fd_pr__pfet_01v8_lvt": 4e-10,
            f"{TOTAL}_r.xdut.x12.x0.rend1": 1e-14, f"{TOTAL}_r.xdut.x13.x0.rend1": 1e-14,
            f"{TOTAL}_rnoisep": 1e-11, f"{TOTAL}_rnoisen": 1e-11}


def test_the_noise_bench_of_signoff_prints_the_enc_and_no_share(tmp_path):
    figures = post.figures("noise", noise_run(tmp_path, renamed_noise()))
    gain = 0.01 / CHARGE
    assert set(figures) == {"enc_e", "charge_gain_v_per_fc"}
    assert figures["enc_e"] == pytest.approx(math.sqrt(4e-10 + 2e-14 + 2e-11) / gain / ELECTRON, rel=1e-9)


def test_the_schematic_only_noise_run_fails_on_renamed_devices(tmp_path):
    with pytest.raises(PostError, match=r"no share share_rf1_e, Rf's own noise"):
        compare.schematic_figures("noise", noise_run(tmp_path, renamed_noise()), None)


@pytest.mark.parametrize("rf_power, passes", [(0.099e-11, True), (0.101e-11, False)])
def test_the_schematic_only_noise_run_holds_rf_just_inside_and_past_a_tenth_of_its_copy(tmp_path, rf_power,
                                                                                         passes):
    folder = noise_run(tmp_path, schematic_noise(rf_power))
    if passes:
        figures = compare.schematic_figures("noise", folder, None)
        assert compare.largest_shares(figures, 2)[0][0] == "M1"
    else:
        with pytest.raises(PostError, match=r"share_rf2_e .* count it twice"):
            compare.schematic_figures("noise", folder, None)


# gonsa compare

PREDICTED = {"gm_ms": {"M1": 2.0}, "nodes": {"VON1": 0.9, "VOCM": 0.9}, "gain_db": 60.0, "pm_deg": 60.0,
             "pm_cm_deg": 70.0, "enc_e": 400.0, "cm_error_mv": 0.0, "cm_loop_100hz": 10.0}
RESULTS = {"operating": ({"VON1": 0.9, "VOCM": 0.9}, {"M1": 2.0e-3}), "openloop": {"gain_db": 60.0},
           "loop": {"pm_deg": 60.0, "pm_cm_deg": 70.0, "gain_cm_100hz": 10.0},
           "noise": {"enc_e": 400.0, "share_m1_e": 300.0, "share_rnoisep_e": 150.0},
           "margins": {"margin_mv": 61.9, "least": "MLP", "ratio": 0.487}, "cascodes": {"least_cascode_ua": 76.5}}


@pytest.fixture
def compare_run(tmp_path, monkeypatch):
    """gonsa compare at one corner with the given runs' results in place of ngspice's."""
    sizing = {"vocm": 0.94, "transistors": [], "resistors": [], "capacitors": [],
              "cases": [dict(TYPICAL)], "checks": [{"case": "tt", "in_ci": True}], "figures": {"tt": PREDICTED}}
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    (tmp_path / "pending").write_text("gonsa:compare:node  a listed miss\n")

    def run(results):
        monkeypatch.setattr(compare, "run_all", lambda jobs, workers: {
            (job[0], job[1]["name"]): results[job[0]] for job in jobs})
        return compare.main(["--sizing", str(tmp_path / "sizing.json"), "--pending", str(tmp_path / "pending"),
                             "--out", str(tmp_path / "out")])
    return run


def test_compare_runs_and_prints_the_schematic_only_figures(compare_run, capsys):
    assert set(compare.RUNS) == set(benches.COMPARED) | {"margins", "cascodes"}
    assert compare_run(RESULTS) == 0
    out = capsys.readouterr().out.splitlines()
    assert "  margins: least 61.9 mV at MLP, Ids25/Ids5 0.487" in out
    assert "  cascodes: least 76.5 uA" in out
    assert "  noise shares: M1 300 e, RNOISEP 150 e" in out


@pytest.mark.parametrize("name", ["margins", "cascodes", "noise"])
def test_a_failed_schematic_only_run_fails_compare(compare_run, name):
    results = dict(RESULTS, **{name: PostError(f"{name} failed")})
    with pytest.raises(SystemExit, match=rf"runs failed: {name} failed"):
        compare_run(results)
