import math
import re

import numpy as np
import pytest

from cases.benches.raw import plot_bytes
from cases.loops import two_crossings
from gonsa.loopgain import LoopGainError, differential_half, gain_at, loop_figures, print_figures, tian
from gonsa.network import frequency_grid, phase_margin
from gonsa.ngspice import run_ngspice
from gonsa.rawfile import read_raw

# three inverting stages a side into 10 kOhm loads; the sides share a resistor and a capacitor at a, which
# the common mode does not see, and a resistor at the break point; the common mode alone is fed back from
# the mean of b to a
DIFFERENTIAL_LOOP = """
rinp inp 0 10k
cinp inp 0 2p
rinn inn 0 10k
cinn inn 0 2p
rinx inp inn 20k
g1p ap 0 inp 0 2m
g1n an 0 inn 0 2m
r1p ap 0 10k
r1n an 0 10k
c1p ap 0 16n
c1n an 0 16n
rx ap an 20k
cx ap an 8n
g2p bp 0 ap 0 1m
g2n bn 0 an 0 1m
r2p bp 0 10k
r2n bn 0 10k
c2p bp 0 50p
c2n bn 0 50p
rsp bp cms 1meg
rsn bn cms 1meg
ccms cms 0 1p
gcp 0 ap cms 0 0.1m
gcn 0 an cms 0 0.1m
g3p fbp 0 bp 0 0.3m
g3n fbn 0 bn 0 0.3m
rfp fbp 0 10k
rfn fbn 0 10k
cfp fbp 0 2p
cfn fbn 0 2p
"""

# the same three stages once, the break at tailg loaded by as much as the feedback side
SINGLE_LOOP = """
rint tailg 0 10k
cint tailg 0 2p
g1c sa 0 tailg 0 2m
r1c sa 0 10k
c1c sa 0 16n
g2c sb 0 sa 0 1m
r2c sb 0 10k
c2c sb 0 53p
g3c cmfb 0 sb 0 0.3m
rfc cmfb 0 10k
cfc cmfb 0 2p
"""

SWEEP = "ac dec 50 1 1g"

PROBED = f"""* toy loops probed as the loop bench probes the csa
{DIFFERENTIAL_LOOP}
{SINGLE_LOOP}
vprobep inp fbp dc 0 ac 0
iprobep 0 inp dc 0 ac 0
vproben inn fbn dc 0 ac 0
iproben 0 inn dc 0 ac 0
vprobec tailg cmfb dc 0 ac 0
iprobec 0 tailg dc 0 ac 0
.control
set filetype=binary
set appendwrite
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
{SWEEP}
write loop.raw frequency v(inp) v(inn) i(vprobep) i(vproben)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
{SWEEP}
write loop.raw frequency v(inp) v(inn) i(vprobep) i(vproben)
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobec[acmag] = 1
{SWEEP}
write loop.raw frequency v(tailg) i(vprobec)
alter @vprobec[acmag] = 0
alter @iprobec[acmag] = 1
{SWEEP}
write loop.raw frequency v(tailg) i(vprobec)
.endc
.end
"""

# each loop cut at the probe, the amplifier's side driven and the feedback side ended in a copy of what it
# saw there; the second run drives the two sides alike
BROKEN = f"""* toy loops cut at the probe point, each cut end loaded as the loop loaded it
{DIFFERENTIAL_LOOP}
{SINGLE_LOOP}
vdp inp 0 dc 0 ac 1
vdn inn 0 dc 0 ac -1
rtp fbp 0 10k
ctp fbp 0 2p
rtn fbn 0 10k
ctn fbn 0 2p
rtx fbp fbn 20k
vdc tailg 0 dc 0 ac 1
rtc cmfb 0 10k
ctc cmfb 0 2p
.control
set filetype=binary
set appendwrite
{SWEEP}
write broken.raw frequency v(inp) v(inn) v(fbp) v(fbn) v(tailg) v(cmfb)
alter @vdn[acmag] = 1
{SWEEP}
write broken.raw frequency v(inp) v(inn) v(fbp) v(fbn) v(tailg) v(cmfb)
.endc
.end
"""

CHECKED = (10.0, 1e3, 1e5, 1e6, 1e7, 1e8)

# the grid of the fake benches
FREQUENCIES = frequency_grid(1e2, 1e9, 100)


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def run(tmp_path_factory, name, deck):
    run_dir = tmp_path_factory.mktemp(name)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    run_ngspice(deck, run_dir, name)
    return run_dir


@pytest.fixture(scope="module")
def probed(tmp_path_factory):
    return run(tmp_path_factory, "probed", PROBED) / "loop.raw"


@pytest.fixture(scope="module")
def broken(tmp_path_factory):
    differential, common = read_raw(run(tmp_path_factory, "broken", BROKEN) / "broken.raw")
    frequencies = differential["frequency"].real
    loops = {
        "differential": -(differential["v(fbp)"] - differential["v(fbn)"])
        / (differential["v(inp)"] - differential["v(inn)"]),
        "differential common mode": -(common["v(fbp)"] + common["v(fbn)"]) / (common["v(inp)"] + common["v(inn)"]),
        "single": -differential["v(cmfb)"] / differential["v(tailg)"],
    }
    return frequencies, loops


def probed_loops(probed, combine):
    plots = read_raw(probed)
    loops = {
        "differential": tian(*combine(plots[0]), *combine(plots[1])),
        "single": tian(plots[2]["v(tailg)"], plots[2]["i(vprobec)"], plots[3]["v(tailg)"], plots[3]["i(vprobec)"]),
    }
    return plots[0]["frequency"].real, loops


def whole_difference(plot):
    return plot["v(inp)"] - plot["v(inn)"], plot["i(vprobep)"] - plot["i(vproben)"]


@pytest.mark.parametrize("loop", ["single", "differential"])
def test_tian_matches_the_loop_broken_by_hand(probed, broken, loop):
    frequencies, loops = probed_loops(probed, differential_half)
    broken_frequencies, broken_loops = broken
    assert frequencies == pytest.approx(broken_frequencies, rel=1e-12)
    measured, by_hand = loops[loop], broken_loops[loop]
    for frequency in CHECKED:
        index = int(np.argmin(np.abs(frequencies - frequency)))
        assert abs(measured[index]) == pytest.approx(abs(by_hand[index]), rel=1e-4)
        assert np.degrees(np.angle(measured[index] / by_hand[index])) == pytest.approx(0, abs=0.01)
    margin, crossover = phase_margin(frequencies, measured)
    margin_by_hand, crossover_by_hand = phase_margin(frequencies, by_hand)
    assert margin == pytest.approx(margin_by_hand, abs=0.5)
    assert crossover == pytest.approx(crossover_by_hand, rel=0.01)


def test_dc_loop_gains_match_the_hand_calculation(probed):
    frequencies, loops = probed_loops(probed, differential_half)

    # the break point's own load halves the feedback stage's gain, and the differential half sees the
    # shared resistors at half their value and the sense resistor to the common node
    single = 2e-3 * 10e3 * 1e-3 * 10e3 * 0.3e-3 * parallel(10e3, 10e3)
    differential = (2e-3 * parallel(10e3, 10e3) * 1e-3 * parallel(10e3, 1e6)
                    * 0.3e-3 * parallel(10e3, 10e3, 10e3))
    assert frequencies[0] == pytest.approx(1.0)
    assert abs(loops["single"][0]) == pytest.approx(single, rel=1e-3)
    assert abs(loops["differential"][0]) == pytest.approx(differential, rel=1e-3)
    assert single == pytest.approx(300)
    assert differential == pytest.approx(99.01, rel=1e-3)


def test_the_toy_common_mode_loop_differs_from_the_differential_one(broken):
    _, loops = broken
    assert abs(loops["differential"][0]) > 3 * abs(loops["differential common mode"][0])


def test_the_whole_difference_of_the_sides_is_wrong(probed, broken):
    _, loops = probed_loops(probed, whole_difference)
    _, broken_loops = broken

    # the whole difference is the response to an injection of two, which the formula does not scale out
    assert abs(loops["differential"][0] - broken_loops["differential"][0]) > 0.5 * abs(broken_loops["differential"][0])


def test_figures_of_the_probed_toy_loops(probed, broken, capsys):
    frequencies, broken_loops = broken
    figures = loop_figures(probed)
    margin, crossover = phase_margin(frequencies, broken_loops["differential"])
    margin_cm, crossover_cm = phase_margin(frequencies, broken_loops["single"])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["fc_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm_cm_deg"] == pytest.approx(margin_cm, abs=0.5)
    assert figures["fc_cm_hz"] == pytest.approx(crossover_cm, rel=0.01)

    # the two toy loops differ, so a swap of the loops would show
    assert abs(figures["pm_deg"] - figures["pm_cm_deg"]) > 10
    print_figures(figures)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pm_deg", "fc_hz", "pm_cm_deg", "fc_cm_hz", "gain_cm_100hz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(figures["pm_deg"], abs=0.01)


def test_tian_of_no_loop_is_zero():
    # x loaded by 1 S and y by 1 S with nothing between them but the probe
    assert tian(0.5, -0.5, 0.5, 0.5) == pytest.approx(0)


def probe_runs(loop_gain):
    """The voltage and current runs of a probe whose amplifier side is loaded by 1 S and whose feedback side
    has an output conductance of 1 S and a transconductance of twice the loop gain."""
    total = 2 + 2 * loop_gain
    return (1 / total, -1 / total), (1 / total, (1 + 2 * loop_gain) / total)


def bench_plots(differential, common, frequencies=FREQUENCIES):
    """The four plots of the loop bench for the given loop gains, the differential sides offset alike."""
    plots = []
    for voltage, current in probe_runs(differential):
        plots.append({"frequency": frequencies, "v(inp)": voltage + 0.3, "v(inn)": -voltage + 0.3,
                      "i(vprobep)": current + 0.3, "i(vproben)": -current + 0.3})
    for voltage, current in probe_runs(common):
        plots.append({"frequency": frequencies, "v(tailg)": voltage, "i(vprobec)": current})
    return plots


def write_bench(path, plots):
    path.write_bytes(b"".join(plot_bytes("AC Analysis", plot, complex_values=True) for plot in plots))
    return path


def single_pole(gain, pole=1e4):
    return gain / (1 + 1j * FREQUENCIES / pole)


@pytest.mark.parametrize("order, crossover", [((40.0, 70.0), 1e5), ((70.0, 40.0), 1e6)])
def test_least_margin_of_a_fake_bench_in_both_orders(tmp_path, order, crossover):
    reverse = (order[1], order[0])
    other = 1e5 if crossover == 1e6 else 1e6
    plots = bench_plots(two_crossings(FREQUENCIES, order), two_crossings(FREQUENCIES, reverse))
    path = write_bench(tmp_path / "loop.raw", plots)
    figures = loop_figures(path)
    assert figures["pm_deg"] == pytest.approx(40.0, abs=1e-6)
    assert figures["fc_hz"] == pytest.approx(crossover, rel=0.03)
    assert figures["pm_cm_deg"] == pytest.approx(40.0, abs=1e-6)
    assert figures["fc_cm_hz"] == pytest.approx(other, rel=0.03)


@pytest.mark.parametrize("loop", ["differential", "common-mode"])
@pytest.mark.parametrize("gain, crosses", [(1.001, True), (0.999, False)])
def test_a_loop_just_above_or_below_0_db(tmp_path, loop, gain, crosses):
    # a single pole from the given DC gain falls just through 0 dB, or stays just below it
    faint = single_pole(gain)
    strong = single_pole(100.0)
    pair = (faint, strong) if loop == "differential" else (strong, faint)
    path = write_bench(tmp_path / "loop.raw", bench_plots(*pair))
    if crosses:
        figures = loop_figures(path)
        key = "pm_deg" if loop == "differential" else "pm_cm_deg"
        assert figures[key] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1))), abs=0.05)
    else:
        with pytest.raises(LoopGainError, match=rf"loop\.raw, the {loop} loop: the loop gain never crosses 0 dB"):
            loop_figures(path)


@pytest.mark.parametrize("loop", ["differential", "common-mode"])
def test_a_loop_of_positive_feedback_fails(tmp_path, loop):
    inverted = -single_pole(100.0)
    strong = single_pole(100.0)
    pair = (inverted, strong) if loop == "differential" else (strong, inverted)
    path = write_bench(tmp_path / "loop.raw", bench_plots(*pair))
    with pytest.raises(LoopGainError, match=rf"the {loop} loop: .* does not feed back negatively"):
        loop_figures(path)


def good_plots():
    return bench_plots(single_pole(100.0), single_pole(300.0))


def test_the_fake_bench_gives_the_single_pole_figures(tmp_path):
    figures = loop_figures(write_bench(tmp_path / "loop.raw", good_plots()))
    assert figures["fc_hz"] == pytest.approx(1e4 * math.sqrt(100.0 ** 2 - 1), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100.0 ** 2 - 1))), abs=0.05)
    assert figures["fc_cm_hz"] == pytest.approx(1e4 * math.sqrt(300.0 ** 2 - 1), rel=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopGainError, match=r"no raw file .*loop\.raw"):
        loop_figures(tmp_path / "loop.raw")


def test_truncated_file_fails(tmp_path):
    data = write_bench(tmp_path / "whole.raw", good_plots()).read_bytes()
    (tmp_path / "loop.raw").write_bytes(data[:-8])
    with pytest.raises(LoopGainError, match=r"loop\.raw is truncated"):
        loop_figures(tmp_path / "loop.raw")


@pytest.mark.parametrize("count", [3, 5])
def test_a_plot_too_few_or_too_many_fails(tmp_path, count):
    plots = good_plots()
    plots = plots[:count] if count < 4 else plots + plots[-1:]
    path = write_bench(tmp_path / "loop.raw", plots)
    with pytest.raises(LoopGainError, match=rf"loop\.raw holds {count} plots, not the 4 runs"):
        loop_figures(path)


@pytest.mark.parametrize("plot, vector", [(1, "i(vproben)"), (0, "v(inp)"), (3, "v(tailg)"), (2, "frequency")])
def test_a_missing_vector_fails(tmp_path, plot, vector):
    plots = good_plots()

    # a missing first vector is renamed rather than left out, as the raw file takes the first for its grid
    if vector == "frequency":
        plots[plot] = {("freq" if name == vector else name): values for name, values in plots[plot].items()}
    else:
        plots[plot] = {name: values for name, values in plots[plot].items() if name != vector}
    path = write_bench(tmp_path / "loop.raw", plots)
    with pytest.raises(LoopGainError, match=rf"loop\.raw, plot {plot + 1} \(.*\) has no vector {re.escape(vector)}"):
        loop_figures(path)


@pytest.mark.parametrize("plot, vector", [(0, "v(inn)"), (3, "i(vprobec)"), (2, "frequency")])
def test_a_value_not_finite_fails(tmp_path, plot, vector):
    plots = good_plots()
    column = np.array(plots[plot][vector], dtype=complex)
    column[len(column) // 2] = complex(math.nan, 0)
    plots[plot] = dict(plots[plot], **{vector: column})
    path = write_bench(tmp_path / "loop.raw", plots)
    message = rf"plot {plot + 1} .* holds values of {re.escape(vector)} that are not finite"
    with pytest.raises(LoopGainError, match=message):
        loop_figures(path)


@pytest.mark.parametrize("change, fails", [(1e-8, True), (1e-10, False)])
def test_a_grid_just_unlike_the_first_fails(tmp_path, change, fails):
    plots = good_plots()
    frequencies = FREQUENCIES.copy()
    frequencies[100] *= 1 + change
    plots[2] = dict(plots[2], frequency=frequencies)
    path = write_bench(tmp_path / "loop.raw", plots)
    if fails:
        message = r"plot 3 \(cm voltage run\) has a frequency grid unlike that of plot 1"
        with pytest.raises(LoopGainError, match=message):
            loop_figures(path)
    else:
        assert loop_figures(path)["pm_cm_deg"] > 0


def test_a_grid_that_does_not_rise_fails(tmp_path):
    plots = good_plots()
    frequencies = FREQUENCIES.copy()
    frequencies[101] = frequencies[100]
    plots = [dict(plot, frequency=frequencies) for plot in plots]
    path = write_bench(tmp_path / "loop.raw", plots)
    with pytest.raises(LoopGainError, match=r"plot 1 \(differential voltage run\) has no positive increasing"):
        loop_figures(path)


def test_a_plot_of_another_analysis_fails(tmp_path):
    path = write_bench(tmp_path / "loop.raw", good_plots())
    path.write_bytes(path.read_bytes().replace(b"Plotname: AC Analysis", b"Plotname: Noise Spectral Density", 1))
    with pytest.raises(LoopGainError, match=r"plot 1 \(differential voltage run\) is a 'Noise Spectral Density' plot"):
        loop_figures(path)


# the common-mode loop gain at 100 Hz

def test_gain_at_a_point_of_the_grid_and_between_points():
    frequencies = np.array([100.0, 1e3, 1e4])
    loop = np.array([20.0, 2.0j, 0.2])
    assert gain_at(frequencies, loop, 100.0) == pytest.approx(20.0, rel=1e-12)
    # a decade's half on a slope of -20 dB a decade
    assert gain_at(frequencies, loop, math.sqrt(1e3 * 1e4)) == pytest.approx(2.0 / math.sqrt(10), rel=1e-12)


@pytest.mark.parametrize("frequency", [100.0 * 0.999, 1e4 * 1.001])
def test_gain_at_just_past_the_sweep_fails(frequency):
    with pytest.raises(LoopGainError, match="does not reach"):
        gain_at(np.array([100.0, 1e3, 1e4]), np.array([20.0, 2.0, 0.2]), frequency)


def test_gain_at_of_a_zero_loop_fails():
    with pytest.raises(LoopGainError, match="zero"):
        gain_at(np.array([100.0, 1e3]), np.array([0.0, 1.0]), 100.0)
