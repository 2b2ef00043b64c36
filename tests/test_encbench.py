import math
from pathlib import Path

import numpy as np
import pytest

from cases.benches import raw
from gonsa import kit
from gonsa.encbench import EncBenchError, enc_figures, print_figures
from gonsa.network import ELECTRON, enc_electrons, frequency_grid
from gonsa.ngspice import run_ngspice
from gonsa.rawfile import read_raw

CASES = Path(__file__).parent / "cases" / "encbench"
BOLTZMANN = 1.380649e-23

# both decks run at .temp 27
KELVIN = 300.15
PEAKING = 25e-9


def parameters(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".param"))
    return {key: float(value) for key, value in (item.split("=") for item in line.split()[1:])}


def white_enc(current):
    """ENC of a white current noise (A^2/Hz) at the input of an ideal integrator, through the CR-RC shaper."""
    return math.sqrt(math.e ** 2 / 8 * current * PEAKING) / ELECTRON


@pytest.fixture(scope="module")
def integrator(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("integrator")
    deck = (CASES / "integrator.sp").read_text()
    run_ngspice(deck, run_dir, "integrator")
    return run_dir, parameters(deck)


@pytest.fixture(scope="module")
def kit_bench(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("kit")
    title, rest = (CASES / "kit.sp").read_text().split("\n", 1)
    run_ngspice(f'{title}\n.lib "{kit.library()}" tt\n{rest}', run_dir, "kit")
    return run_dir


def test_enc_of_an_ideal_integrator_by_hand(integrator):
    run_dir, values = integrator
    figures, shares = enc_figures(run_dir / "noise.raw", run_dir / "charge.raw")
    thermal = 4 * BOLTZMANN * KELVIN
    current = thermal * (1 / values["inner"] + 1 / values["bench"])
    assert values["peaking"] == PEAKING
    assert figures["enc_e"] == pytest.approx(white_enc(current), rel=0.03)

    # a second opinion through the network's integral over the integrator's output noise
    frequencies = frequency_grid(1e2, 1e11, 100)
    density = current / (2 * math.pi * frequencies * values["feedback"]) ** 2
    second = enc_electrons(frequencies, density, 1 / values["feedback"], PEAKING)
    assert figures["enc_e"] == pytest.approx(second, rel=0.03)

    # the step of Q / Cf peaks at 1/e through the shaper
    assert figures["charge_gain_v_per_fc"] == pytest.approx(1e-15 / values["feedback"] / math.e, rel=0.01)

    assert list(shares) == ["RP1", "RNOISEP"]
    assert shares["RP1"] == pytest.approx(white_enc(thermal / values["inner"]), rel=0.03)
    assert shares["RNOISEP"] == pytest.approx(white_enc(thermal / values["bench"]), rel=0.03)
    assert math.hypot(*shares.values()) == pytest.approx(figures["enc_e"], rel=0.01)


def test_printed_figures_of_a_real_run(integrator, capsys):
    run_dir, values = integrator
    print_figures(*enc_figures(run_dir / "noise.raw", run_dir / "charge.raw"))
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["enc_e", "charge_gain_v_per_fc", "share_rp1_e",
                                                        "share_rnoisep_e"]
    current = 4 * BOLTZMANN * KELVIN * (1 / values["inner"] + 1 / values["bench"])
    assert float(lines[0].split(" = ")[1]) == pytest.approx(white_enc(current), rel=0.03)


def test_kit_devices_grouped_by_name(kit_bench):
    figures, shares = enc_figures(kit_bench / "noise.raw", kit_bench / "charge.raw")
    assert set(shares) == {"M1", "M26A", "RF1", "RNOISEP"}
    assert list(shares.values()) == sorted(shares.values(), reverse=True)
    assert math.hypot(*shares.values()) == pytest.approx(figures["enc_e"], rel=0.01)

    # both units of M1 count in its share, and nothing else does
    plot = read_raw(kit_bench / "noise.raw")[0]
    units = [plot[f"v(onoise_total.m.xdut.xm1_{unit}.msky130_fd_pr__pfet_01v8_lvt)"][0] for unit in (12, 13)]
    total = plot["v(onoise_total)"][0]
    assert shares["M1"] / figures["enc_e"] == pytest.approx(math.hypot(*units) / total, rel=1e-9)


def write_raw(path, plotname, vectors):
    return raw.write_raw(path, raw.plot_bytes(plotname, vectors))


MOS_ONE = "onoise_total.m.xdut.xm1_12.msky130_fd_pr__pfet_01v8_lvt"
MOS_TWO = "onoise_total.m.xdut.xm26a_3.msky130_fd_pr__nfet_01v8"
HEAD = "onoise_total_r.xdut.xrf1.x0.rend1"
BENCH = "onoise_total_rnoisep"


def noise_powers(one=4e-10, two=1e-10, head=1e-12, bench=2e-12):
    """Device powers in V^2 with each device's parts beside it, as ngspice names them."""
    powers = {MOS_ONE: one, MOS_ONE + ".id": 0.9 * one, MOS_ONE + ".1overf": 0.1 * one, MOS_ONE + ".rbpb": 1e-15,
              MOS_TWO: two, MOS_TWO + ".id": two, MOS_TWO + ".1overf": 0.0,
              HEAD: head, HEAD + "_thermal": head, HEAD + "_1overf": 0.0,
              BENCH: bench, BENCH + "_thermal": bench, BENCH + "_1overf": 0.0}
    powers["onoise_total"] = one + two + head + bench
    return powers


def write_noise(path, powers, squared=False):
    if squared:
        return write_raw(path, "Integrated Noise - V^2 or A^2", powers)
    rms = {f"v({name})": math.sqrt(value) if value >= 0 else value for name, value in powers.items()}
    return write_raw(path, "Integrated Noise", rms)


# the peak gain of 10 mV per 7 fC gives 1 V/pC
CHARGE = 7e-15
TIME = np.linspace(0, 300e-9, 3001)


def pulse(height=0.01, baseline=0.9):
    return baseline - height * math.e * (TIME / PEAKING) * np.exp(-TIME / PEAKING)


def write_charge(path, shaped=None, charge=CHARGE, time=TIME, names=("time", "v(shaped)", "charge")):
    shaped = pulse() if shaped is None else shaped
    values = np.zeros(time.size)
    values[0] = charge
    columns = dict(zip(("time", "v(shaped)", "charge"), (time, shaped, values)))
    return write_raw(path, "Transient Analysis", {name: columns[name] for name in names})


@pytest.fixture
def fake(tmp_path):
    def make(powers=None, squared=False, **charge):
        noise = write_noise(tmp_path / "noise.raw", noise_powers() if powers is None else powers, squared)
        return noise, write_charge(tmp_path / "charge.raw", **charge)
    return make


def test_fake_figures_by_hand(fake):
    figures, shares = enc_figures(*fake())
    gain = 0.01 / CHARGE
    assert figures["charge_gain_v_per_fc"] == pytest.approx(0.01 / 7, rel=1e-9)
    assert figures["enc_e"] == pytest.approx(math.sqrt(4e-10 + 1e-10 + 3e-12) / gain / ELECTRON, rel=1e-9)
    assert shares == pytest.approx({"M1": math.sqrt(4e-10) / gain / ELECTRON,
                                    "M26A": math.sqrt(1e-10) / gain / ELECTRON,
                                    "RNOISEP": math.sqrt(2e-12) / gain / ELECTRON,
                                    "RF1": math.sqrt(1e-12) / gain / ELECTRON}, rel=1e-9)
    assert math.hypot(*shares.values()) == pytest.approx(figures["enc_e"], rel=1e-9)


def test_powers_and_rms_values_give_one_figure(fake):
    rms = enc_figures(*fake())
    squared = enc_figures(*fake(squared=True))
    assert squared[0] == pytest.approx(rms[0], rel=1e-9)
    assert squared[1] == pytest.approx(rms[1], rel=1e-9)


def test_a_negative_charge_gives_the_same_gain(fake):
    assert enc_figures(*fake(charge=-CHARGE, shaped=pulse(-0.01)))[0] == pytest.approx(enc_figures(*fake())[0])


@pytest.mark.parametrize("one, two, order", [(4e-10, 1e-10, ["m1", "m26a"]), (1e-10, 4e-10, ["m26a", "m1"])])
def test_unequal_shares_listed_largest_first(fake, capsys, one, two, order):
    figures, shares = enc_figures(*fake(noise_powers(one=one, two=two)))
    assert [name.lower() for name in shares][:2] == order
    print_figures(figures, shares)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"enc_e = {figures['enc_e']:.1f}"
    assert lines[1] == "charge_gain_v_per_fc = 0.0014286"
    assert [line.split(" = ")[0] for line in lines[2:]] == [f"share_{name}_e" for name in order + ["rnoisep", "rf1"]]


@pytest.mark.parametrize("error, passes", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_shares_that_do_not_add_up_fail(fake, error, passes):
    powers = noise_powers()

    # the devices add up to the total times 1 + error
    powers["onoise_total"] /= 1 + error
    if passes:
        enc_figures(*fake(powers))
    else:
        with pytest.raises(EncBenchError, match=r"noise.raw: the device noises add up to .* past 1%"):
            enc_figures(*fake(powers))


def test_missing_files_fail(fake, tmp_path):
    noise, charge = fake()
    with pytest.raises(EncBenchError, match=r"no noise file .*nowhere.raw"):
        enc_figures(tmp_path / "nowhere.raw", charge)
    with pytest.raises(EncBenchError, match=r"no charge file .*nowhere.raw"):
        enc_figures(noise, tmp_path / "nowhere.raw")


def without(name):
    powers = noise_powers()
    del powers[name]
    return powers


def changed(name, value):
    powers = noise_powers()
    powers[name] = value
    return powers


@pytest.mark.parametrize("powers, message", [
    (without("onoise_total"), r"noise.raw: the plot 'Integrated Noise' has no vector onoise_total"),
    (changed("onoise_total", np.nan), r"noise.raw: onoise_total is nan, not a finite noise"),
    (changed(MOS_TWO, np.inf), r"noise.raw: onoise_total.m.xdut.xm26a_3.* is inf, not a finite noise"),
    (changed(HEAD, -1e-12), r"noise.raw: onoise_total_r.xdut.xrf1.x0.rend1 is -1e-12, not a finite noise"),
    ({"onoise_total": 0.0, BENCH: 0.0}, r"noise.raw: onoise_total is zero"),
])
def test_garbled_noise_fails(fake, powers, message):
    with pytest.raises(EncBenchError, match=message):
        enc_figures(*fake(powers))


def test_a_noise_spectrum_in_place_of_its_integral_fails(fake, tmp_path):
    _, charge = fake()
    spectrum = write_raw(tmp_path / "spectrum.raw", "Noise Spectral Density Curves",
                         {"frequency": [1e3, 1e4], "onoise_spectrum": [1e-8, 1e-9]})
    with pytest.raises(EncBenchError, match=r"spectrum.raw holds 0 integrated noise plots"):
        enc_figures(spectrum, charge)


@pytest.mark.parametrize("charge, message", [
    ({"charge": 0.0}, r"charge.raw: the injected charge is 0.0, not a charge"),
    ({"charge": np.nan}, r"charge.raw: the injected charge is nan, not a charge"),
    ({"names": ("time", "v(shaped)")}, r"charge.raw: the plot 'Transient Analysis' has no vector charge"),
    ({"names": ("time", "charge")}, r"charge.raw: the plot 'Transient Analysis' has no vector v\(shaped\)"),
    ({"names": ("v(shaped)", "charge")}, r"charge.raw holds 0 transient plots"),
    ({"time": TIME + 1e-9}, r"charge.raw: the transient does not start at time 0"),
    ({"shaped": np.full(TIME.size, 0.9)}, r"charge.raw: v\(shaped\) is flat"),
    ({"shaped": pulse(0.9e-6)}, r"charge.raw: v\(shaped\) is flat, its largest excursion 9e-07 V"),
    ({"shaped": 0.9 - TIME / TIME[-1] * 0.01}, r"charge.raw: the transient ends at 3e-07 s before v\(shaped\) peaks"),
    ({"shaped": np.where(TIME > 100e-9, np.nan, pulse())}, r"charge.raw: v\(shaped\) is not finite"),
])
def test_garbled_charge_fails(fake, charge, message):
    with pytest.raises(EncBenchError, match=message):
        enc_figures(*fake(**charge))


def test_a_peak_just_past_flat_passes(fake):
    figures, _ = enc_figures(*fake(shaped=pulse(1.1e-6)))
    assert figures["charge_gain_v_per_fc"] == pytest.approx(1.1e-6 / 7, rel=1e-6)
