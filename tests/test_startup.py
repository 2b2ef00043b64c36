import json

import numpy as np
import pytest

from cases.benches.raw import plot_bytes, write_raw
from gonsa.csa import benches, post, startup
from gonsa.csa import schematic as csa_schematic
from gonsa.csa.startup import StartupError
from gonsa.xschem import symbol_text

TIME = np.linspace(0, benches.STARTUP_STOP, 4001)
STEP = TIME[1]

SIZING = {
    "vocm": 0.94,
    "currents": {"reference": 2e-05},
    "transistors": [
        {"name": "MFN", "device": "nfet_01v8_lvt", "length": 0.5, "units": 1, "finger_width": 5.0,
         "drain": "VDD", "gate": "VOP1", "source": "OUTP", "body": "VSS", "role": "source follower"},
        {"name": "M5", "device": "pfet_01v8", "length": 0.5, "units": 1, "finger_width": 5.0,
         "drain": "TAIL", "gate": "TAILG", "source": "VDD", "body": "VDD", "role": "tail"},
        {"name": "M26A", "device": "nfet_01v8", "length": 2.0, "units": 1, "finger_width": 5.0,
         "drain": "C1", "gate": "VBNT", "source": "VSS", "body": "VSS", "role": "CMFB tail"},
        {"name": "M6", "device": "nfet_01v8", "length": 1.0, "units": 1, "finger_width": 5.0,
         "drain": "VON1", "gate": "VCN", "source": "F1", "body": "VSS", "role": "NMOS cascode"},
    ],
    "resistors": [
        {"name": "RFT", "kind": "xhigh_po_0p35", "ohms": 250e3, "length": 33.925, "plus": "VBN", "minus": "VBNT",
         "role": "CMFB tails bias filter"},
        {"name": "RF1", "kind": "xhigh_po_0p35", "ohms": 300e3, "length": 40.7, "plus": "FBP", "minus": "VON1",
         "role": "feedback resistor"},
    ],
    "capacitors": [],
}
PROBES = ["v(cmfb)", "v(ibias)", "v(outp)", "v(xdut.vbnt)", "v(xdut.vcn)", "v(xdut.vop1)"]
LEVELS = {"v(cmfb)": 0.73, "v(ibias)": 0.67, "v(outp)": 0.30, "v(xdut.vbnt)": 0.67, "v(xdut.vcn)": 1.16,
          "v(xdut.vop1)": 0.94}


def ramp(level, end, time=TIME):
    """A waveform that rises linearly from zero to the level at the end, and enters its 1% band at 0.99 end."""
    return level * np.clip(time / end, 0, 1)


def write_run(folder, waveforms=None, levels=LEVELS, time=TIME, plots=None):
    waveforms = {vector: ramp(level, 2e-6) for vector, level in levels.items()} | (waveforms or {})
    operating = plot_bytes("Operating Point", {vector: [level] for vector, level in levels.items()})
    transient = plot_bytes("Transient Analysis", {"time": time} | waveforms)
    return write_raw(folder / "startup.raw", *(plots or (operating, transient)))


def write_sizing(folder):
    path = folder / "sizing.json"
    path.write_text(json.dumps(SIZING))
    return path


# the nodes

def test_probes_are_the_followers_the_tail_the_cascode_lines_and_both_ends_of_each_bias_filter():
    assert benches.startup_probes(SIZING) == PROBES


def test_the_bench_writes_the_operating_point_and_the_transient_of_every_probe(tmp_path, spec):
    (tmp_path / "csa.sym").write_text(symbol_text(csa_schematic.PORTS))
    control = benches.startup(benches.Sheet(tmp_path), SIZING, spec)
    lines = control.splitlines()
    written = [line.split()[2:] for line in lines if line.startswith("write startup.raw")]
    assert written == [PROBES, PROBES]
    assert lines.index("op") < lines.index("set appendwrite") < next(
        index for index, line in enumerate(lines) if line.startswith("tran "))


# settling of one node

def test_a_node_settles_where_it_enters_its_band():
    found = startup.settle_time(TIME, ramp(0.67, 10e-6), 0.67)
    assert found == pytest.approx(9.9e-6, abs=1e-12)


def test_an_exponential_settles_after_ln_100_time_constants():
    tau = 1.6e-6
    found = startup.settle_time(TIME, 0.94 * (1 - np.exp(-TIME / tau)), 0.94)
    assert found == pytest.approx(tau * np.log(100), abs=STEP / 10)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_node_just_inside_its_band_at_the_end_settles(sign):
    values = ramp(0.67 * (1 + sign * 0.0099), 10e-6)
    assert startup.settle_time(TIME, values, 0.67) is not None


@pytest.mark.parametrize("sign", [1, -1])
def test_a_node_just_past_its_band_at_the_end_does_not_settle(sign):
    values = ramp(0.67 * (1 + sign * 0.0101), 10e-6)
    assert startup.settle_time(TIME, values, 0.67) is None


def test_a_node_that_leaves_its_band_settles_when_it_enters_for_the_last_time():
    values = ramp(0.67, 4e-6)

    # 2% above from 10 us to 20 us, back down to the level by 22 us
    bump = np.interp(TIME, [10e-6, 12e-6, 20e-6, 22e-6], [0, 0.02, 0.02, 0], left=0, right=0)
    found = startup.settle_time(TIME, values + 0.67 * bump, 0.67)

    # the bump falls from 2% to 0 over 2 us, so it reaches 1% at 21 us
    assert found == pytest.approx(21e-6, abs=1e-12)


def test_a_node_within_its_band_from_the_start_settles_at_the_start():
    assert startup.settle_time(TIME, np.full(TIME.size, 0.671), 0.67) == 0.0


# the slowest node

@pytest.mark.parametrize("first, second, slowest", [(5e-6, 8e-6, "VBNT"), (8e-6, 5e-6, "OUTP")])
def test_the_slowest_node_is_picked_in_either_order(first, second, slowest):
    waveforms = {"OUTP": ramp(0.3, first / 0.99), "VBNT": ramp(0.67, second / 0.99)}
    times, found = startup.settle_times(TIME, waveforms, {"OUTP": 0.3, "VBNT": 0.67})
    assert found == slowest
    assert times["OUTP"] == pytest.approx(first, abs=1e-12)
    assert times["VBNT"] == pytest.approx(second, abs=1e-12)


def test_a_node_that_never_settles_fails_the_run():
    waveforms = {"OUTP": ramp(0.3, 5e-6), "VBNT": ramp(0.67 * 1.02, 5e-6)}
    with pytest.raises(StartupError, match=r"VBNT ends \+2.00% from its operating point"):
        startup.settle_times(TIME, waveforms, {"OUTP": 0.3, "VBNT": 0.67})


# the run's raw file

@pytest.mark.parametrize("slow, settle_us", [("v(xdut.vbnt)", 14.85), ("v(outp)", 14.85)])
def test_figures_of_a_run(tmp_path, slow, settle_us):
    write_run(tmp_path, {slow: ramp(LEVELS[slow], 15e-6)})
    figures = startup.startup_figures(tmp_path, SIZING)
    assert figures["settle_us"] == pytest.approx(settle_us, abs=1e-9)
    assert figures["slowest"] == startup.node_name(slow)
    assert post.figures("startup", tmp_path, SIZING) == figures


def test_post_prints_the_figure_and_the_slowest_node_by_name(tmp_path, capsys):
    write_run(tmp_path, {"v(xdut.vbnt)": ramp(0.67, 15e-6)})
    assert post.main(["startup", "--folder", str(tmp_path), "--sizing", str(write_sizing(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == ["settle_us = 14.85", "slowest: VBNT"]


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(StartupError, match=r"no raw file"):
        startup.startup_figures(tmp_path, SIZING)


def test_a_garbled_raw_file_fails(tmp_path):
    raw = write_run(tmp_path)
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(StartupError, match=r"is truncated"):
        startup.startup_figures(tmp_path, SIZING)


def test_a_raw_file_of_text_fails(tmp_path):
    (tmp_path / "startup.raw").write_text("ngspice stopped\n")
    with pytest.raises(StartupError, match=r"unparsed header line"):
        startup.startup_figures(tmp_path, SIZING)


@pytest.mark.parametrize("plot", ["operating", "transient"])
def test_a_missing_vector_fails(tmp_path, plot):
    levels = {vector: level for vector, level in LEVELS.items() if vector != "v(xdut.vbnt)"}
    operating = plot_bytes("Operating Point", {vector: [level] for vector, level in
                                               (levels if plot == "operating" else LEVELS).items()})
    transient = plot_bytes("Transient Analysis", {"time": TIME} | {
        vector: ramp(level, 2e-6) for vector, level in (levels if plot == "transient" else LEVELS).items()})
    write_run(tmp_path, plots=(operating, transient))
    with pytest.raises(StartupError, match=r"has no vector v\(xdut.vbnt\)"):
        startup.startup_figures(tmp_path, SIZING)


def test_a_run_without_its_transient_fails(tmp_path):
    operating = plot_bytes("Operating Point", {vector: [level] for vector, level in LEVELS.items()})
    write_run(tmp_path, plots=(operating,))
    with pytest.raises(StartupError, match=r"not an operating point and a transient"):
        startup.startup_figures(tmp_path, SIZING)


def test_a_transient_that_stops_early_fails(tmp_path):
    time = TIME[TIME <= 30e-6]
    write_run(tmp_path, {vector: ramp(level, 2e-6, time) for vector, level in LEVELS.items()}, time=time)
    with pytest.raises(StartupError, match=r"ends at 30 us, before 40 us"):
        startup.startup_figures(tmp_path, SIZING)


def test_a_run_that_never_settles_fails(tmp_path):
    write_run(tmp_path, {"v(outp)": ramp(0.3 * 0.95, 2e-6)})
    with pytest.raises(StartupError, match=r"OUTP ends -5.00% from its operating point"):
        startup.startup_figures(tmp_path, SIZING)


@pytest.mark.parametrize("damage", ["missing", "garbled", "vector", "unsettled"])
def test_gonsa_post_startup_exits_with_a_message_and_no_figure(tmp_path, capsys, damage):
    sizing = write_sizing(tmp_path)
    if damage == "garbled":
        raw = write_run(tmp_path)
        raw.write_bytes(raw.read_bytes()[:-100])
    elif damage == "vector":
        write_run(tmp_path, levels={vector: level for vector, level in LEVELS.items() if vector != "v(outp)"})
    elif damage == "unsettled":
        write_run(tmp_path, {"v(outp)": ramp(0.3 * 0.95, 2e-6)})
    with pytest.raises(SystemExit, match=r"^gonsa post startup: "):
        post.main(["startup", "--folder", str(tmp_path), "--sizing", str(sizing)])
    assert "settle_us" not in capsys.readouterr().out
