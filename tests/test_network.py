import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.signal import fftconvolve

from cases.loops import two_crossings
from gonsa.network import (ELECTRON, Network, NetworkError, cr_rc, crossings, enc_electrons, frequency_grid,
                           phase_margin, shaped_peak)

FREQUENCIES = frequency_grid(1e2, 1e11, 200)


def two_stages(gain_one, pole_one, gain_two, pole_two):
    """Two transconductance stages into RC loads, each inverting, so the cascade has a positive gain."""
    net = Network()
    for node, control, gain, pole in (("A", "IN", gain_one, pole_one), ("B", "A", gain_two, pole_two)):
        resistance = 1e4
        net.transconductance(node, "0", control, "0", gain / resistance)
        net.resistor(node, "0", resistance)
        net.capacitance(node, "0", 1 / (2 * math.pi * pole * resistance))
    return net.solve(FREQUENCIES, drive={"IN": 1.0})["B"]


def analytic_margin(gain, first, second):
    def magnitude(logf):
        f = 10 ** logf
        return gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2)) - 1
    crossover = 10 ** brentq(magnitude, math.log10(first), 12)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


def test_divider_solves():
    net = Network()
    net.resistor("IN", "MID", 3e3)
    net.resistor("MID", "0", 1e3)
    volts = net.solve([1.0], drive={"IN": 2.0})
    assert volts["MID"][0].real == pytest.approx(0.5, rel=1e-12, abs=0)


def test_two_pole_margin_matches_the_hand_calculation():
    loop = two_stages(100.0, 1e4, 10.0, 1e7)
    margin, crossover = phase_margin(FREQUENCIES, loop)
    expected, expected_crossover = analytic_margin(1000.0, 1e4, 1e7)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert 45 < margin < 60


def test_transistor_gain_follows_its_sign():
    net = Network()
    point = {"gm": 1e-3, "gmb": 0.0, "gds": 0.0, "cgs": 0.0, "cgd": 0.0, "cgb": 0.0, "cdd": 0.0, "cbs": 0.0}
    net.transistor("D", "G", "0", "0", point)
    net.resistor("D", "0", 1e4)
    volts = net.solve([1.0], drive={"G": 1.0})
    assert volts["D"][0].real == pytest.approx(-10.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("order, crossover", [((40.0, 70.0), 1e5), ((70.0, 40.0), 1e6)])
def test_least_margin_over_two_crossings_in_both_orders(order, crossover):
    loop = two_crossings(FREQUENCIES, order)
    found = crossings(FREQUENCIES, loop)
    assert len(found) == 3
    margin, frequency = phase_margin(FREQUENCIES, loop)
    assert margin == pytest.approx(40.0, abs=1e-6)
    assert frequency == pytest.approx(crossover, rel=0.02)


@pytest.mark.parametrize("phase, margin", [(109.0, 71.0), (-109.0, 71.0), (-200.0, -20.0)])
def test_margin_is_the_distance_from_minus_180_degrees(phase, margin):
    magnitude_db = np.where(FREQUENCIES < 1e6, 20.0, -20.0)
    loop_phase = np.interp(np.log10(FREQUENCIES), [2.0, 6.0], [0.0, phase])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(loop_phase))
    found, _ = phase_margin(FREQUENCIES, loop)
    assert found == pytest.approx(margin, abs=0.5)


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(NetworkError, match="never crosses"):
        phase_margin(FREQUENCIES, np.full(FREQUENCIES.size, 10.0 + 0j))


def test_a_positive_feedback_loop_fails():
    with pytest.raises(NetworkError, match="not positive"):
        phase_margin(FREQUENCIES, np.full(FREQUENCIES.size, -10.0 + 0j))


def test_garbled_loop_gain_fails():
    loop = np.full(FREQUENCIES.size, 10.0 + 0j)
    loop[5] = np.nan
    with pytest.raises(NetworkError, match="not finite"):
        phase_margin(FREQUENCIES, loop)


def test_floating_node_fails():
    net = Network()
    net.capacitance("A", "B", 1e-12)
    net.transconductance("B", "0", "A", "0", 0.0)
    with pytest.raises(NetworkError, match="singular"):
        net.solve([0.0], drive={"A": 1.0})


def test_shaper_peak_by_hand_and_by_convolution():
    assert shaped_peak(25e-9) == pytest.approx(math.exp(-1), rel=1e-9, abs=0)

    # a second calculation of the peak for a decaying step, by convolving the shaper's step response
    peaking, decay = 25e-9, 300e-9
    step = peaking / 2000
    time = np.arange(40000) * step
    response = (time / peaking) * np.exp(-time / peaking)
    rate = np.exp(-time / decay) / decay
    output = response - fftconvolve(response, rate)[:time.size] * step
    assert shaped_peak(peaking, decay) == pytest.approx(output.max(), rel=2e-3)
    assert shaped_peak(peaking, decay) < shaped_peak(peaking)


def test_white_voltage_noise_enc_by_hand():
    density, capacitance, peaking = 1e-18, 12e-12, 25e-9
    output = np.full(FREQUENCIES.size, density * (capacitance / 1e-12) ** 2)
    expected = math.sqrt(math.e ** 2 / 8 * density * capacitance ** 2 / peaking) / ELECTRON
    assert enc_electrons(FREQUENCIES, output, 1 / 1e-12, peaking) == pytest.approx(expected, rel=2e-3)


def test_white_current_noise_enc_by_hand():
    current, feedback, peaking = 5.5e-26, 1e-12, 25e-9
    output = current / (2 * math.pi * FREQUENCIES * feedback) ** 2
    expected = math.sqrt(math.e ** 2 / 8 * current * peaking) / ELECTRON
    assert enc_electrons(FREQUENCIES, output, 1 / feedback, peaking) == pytest.approx(expected, rel=2e-3)


def test_flicker_noise_enc_by_hand():
    coefficient, capacitance, peaking = 1e-12, 12e-12, 25e-9
    grid = frequency_grid(1e-3, 1e12, 200)
    output = coefficient / grid * (capacitance / 1e-12) ** 2
    expected = math.sqrt(math.e ** 2 * capacitance ** 2 * coefficient / 2) / ELECTRON
    assert enc_electrons(grid, output, 1 / 1e-12, peaking) == pytest.approx(expected, rel=5e-3)


def test_shaper_centre_gain_is_one_half():
    assert abs(cr_rc([1 / (2 * math.pi * 25e-9)], 25e-9)[0]) == pytest.approx(0.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("density, gain", [(-1.0, 1.0), (np.nan, 1.0), (1.0, 0.0)])
def test_garbled_noise_fails(density, gain):
    with pytest.raises(NetworkError):
        enc_electrons(FREQUENCIES, np.full(FREQUENCIES.size, density), gain, 25e-9)
