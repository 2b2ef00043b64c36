import math

import numpy as np
import pytest

from cases.benches.raw import plot_bytes, write_raw
from gonsa.csa import benches, post
from gonsa.csa.post import PostError

FREQUENCIES = np.logspace(0, 10, 201)
TIME = np.arange(0, 3001) * 0.1e-9
DELAY = 10e-9
AC_DRIVE = 0.4 * np.exp(0.3j)

# 0.7 pF times the 10 mV step of the pulse bench
PULSE_CHARGE_FC = 7.0


def one_pole(gain, pole, frequencies=FREQUENCIES):
    return gain / (1 + 1j * frequencies / pole)


def openloop_plot(gain, frequencies=FREQUENCIES, name="AC Analysis"):
    """The open-loop bench's plot for a differential gain, with common modes on both ports and a drive that is
    not 1 V, so that only the differential ratio gives the gain."""
    return plot_bytes(name, {
        "frequency": frequencies,
        "v(outp)": 0.02 + 0.01j + gain * AC_DRIVE / 2,
        "v(outn)": 0.02 + 0.01j - gain * AC_DRIVE / 2,
        "v(inp)": 0.1 + AC_DRIVE / 2,
        "v(inn)": 0.1 - AC_DRIVE / 2,
    }, complex_values=True)


def transient_plot(differential, name="Transient Analysis", time=TIME):
    """A transient plot of the outputs around an unequal baseline, so that the differential excursion counts."""
    return plot_bytes(name, {"time": time, "v(outp)": 0.903 + differential / 2, "v(outn)": 0.898 - differential / 2})


def first_order(amplitude, tau, time=TIME):
    after = np.clip(time - DELAY, 0, None)
    return amplitude * (1 - np.exp(-after / tau))


def alpha(amplitude, tau, time=TIME):
    """A pulse that peaks at tau after the start, at the amplitude."""
    after = np.clip(time - DELAY, 0, None)
    return amplitude * after / tau * np.exp(1 - after / tau)


def headroom_plot(margins, ratio=5.0):
    vectors = {"ratio": [ratio]}
    vectors.update({f"margin_{name}": [value] for name, value in margins})
    return plot_bytes("Operating Point", vectors)


def test_the_benches_use_the_step_this_file_assumes():
    assert benches.STEP_DELAY == DELAY
    assert benches.INJECTION * benches.PULSE_STEP / 1e-15 == pytest.approx(PULSE_CHARGE_FC)


# open loop

def test_openloop_gain_and_gbw_of_one_pole(tmp_path):
    write_raw(tmp_path / "openloop.raw", openloop_plot(one_pole(1000, 1e3)))
    figures = post.openloop_figures(tmp_path)

    # 1000 / |1 + j 10 Hz / 1 kHz| at 10 Hz
    assert figures["gain_db"] == pytest.approx(60 - 10 * math.log10(1.0001), abs=1e-3)
    assert figures["gbw_hz"] == pytest.approx(1e6, rel=0.01)


def test_openloop_gbw_between_points_of_the_sweep(tmp_path):
    write_raw(tmp_path / "openloop.raw", openloop_plot(one_pole(300, 4.7e3)))
    figures = post.openloop_figures(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(300), abs=1e-3)
    assert figures["gbw_hz"] == pytest.approx(4.7e3 * math.sqrt(300 ** 2 - 1), rel=1e-3)


@pytest.mark.parametrize("gain, frequencies, message", [
    (np.full(201, 10.0), FREQUENCIES, r"does not fall through 0 dB"),
    (one_pole(0.9, 1e3), FREQUENCIES, r"does not fall through 0 dB"),
    (one_pole(1000, 1e3, np.logspace(2, 10, 161)), np.logspace(2, 10, 161), r"does not hold 10 Hz"),
])
def test_openloop_without_a_crossing_or_10_hz_fails(tmp_path, gain, frequencies, message):
    write_raw(tmp_path / "openloop.raw", openloop_plot(gain, frequencies))
    with pytest.raises(PostError, match=message):
        post.openloop_figures(tmp_path)


# headroom

@pytest.mark.parametrize("margins, least, least_mv", [
    ((("m1", 0.25), ("m2", 0.12)), "M2", 120.0),
    ((("m1", 0.12), ("m2", 0.25)), "M1", 120.0),
    ((("m1", 0.08), ("m2", -0.05)), "M2", -50.0),
    ((("m1", -0.05), ("m2", 0.08)), "M1", -50.0),
])
def test_headroom_least_margin_in_both_orders(tmp_path, margins, least, least_mv):
    write_raw(tmp_path / "headroom.raw", headroom_plot(margins, ratio=4.9))
    figures, device = post.headroom_figures(tmp_path)
    assert device == least
    assert figures["margin_mv"] == pytest.approx(least_mv)
    assert figures["ratio"] == pytest.approx(4.9)
    for name, value in margins:
        assert figures[f"margin_{name}_mv"] == pytest.approx(1000 * value)
    assert post.figures("headroom", tmp_path) == figures


def test_headroom_without_margins_fails(tmp_path):
    write_raw(tmp_path / "headroom.raw", headroom_plot(()))
    with pytest.raises(PostError, match=r"holds no margin"):
        post.headroom_figures(tmp_path)


# pulse

@pytest.mark.parametrize("amplitude", [0.07, -0.07])
def test_pulse_gain_and_rise_of_a_first_order_step(tmp_path, amplitude):
    tau = 4e-9
    write_raw(tmp_path / "pulse.raw", transient_plot(first_order(amplitude, tau)))
    figures = post.pulse_figures(tmp_path)

    # 70 mV for 7 fC; 10 to 90 % of a first-order step takes tau ln 9
    assert figures["gain_mv_per_fc"] == pytest.approx(70 / PULSE_CHARGE_FC, rel=1e-6)
    assert figures["rise_ns"] == pytest.approx(2.197 * 4, rel=1e-3)


@pytest.mark.parametrize("amplitude", [0.05, -0.05])
def test_pulse_peak_before_the_end(tmp_path, amplitude):
    tau = 20e-9
    write_raw(tmp_path / "pulse.raw", transient_plot(alpha(amplitude, tau)))
    figures = post.pulse_figures(tmp_path)
    assert figures["gain_mv_per_fc"] == pytest.approx(50 / PULSE_CHARGE_FC, rel=1e-4)

    # the 10 and 90 % times of x e^(1 - x), found by bisection
    levels = []
    for level in (0.1, 0.9):
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if middle * math.exp(1 - middle) < level else (low, middle)
        levels.append(low)
    assert figures["rise_ns"] == pytest.approx(20 * (levels[1] - levels[0]), rel=1e-3)


def test_pulse_that_does_not_move_fails(tmp_path):
    write_raw(tmp_path / "pulse.raw", transient_plot(np.zeros_like(TIME)))
    with pytest.raises(PostError, match=r"does not move after the step"):
        post.pulse_figures(tmp_path)


def test_pulse_that_ends_before_the_step_fails(tmp_path):
    time = TIME[TIME < 8e-9]
    write_raw(tmp_path / "pulse.raw", transient_plot(np.zeros_like(time), time=time))
    with pytest.raises(PostError, match=r"does not span the step"):
        post.pulse_figures(tmp_path)


# linearity

CHARGES = [1.0, 2.0, 3.0, 4.0, 5.0]


@pytest.mark.parametrize("third, largest", [
    (3 * 1.0099, 5.0),
    (3 * 1.0101, 2.0),
    (3 * 0.9901, 5.0),
    (3 * 0.9899, 2.0),
])
def test_largest_linear_just_inside_and_just_past_1_percent(third, largest):
    peaks = [0.5 * charge for charge in CHARGES]
    peaks[2] = 0.5 * third
    found, gain = post.largest_linear(CHARGES, peaks)
    assert found == largest
    assert gain == pytest.approx(0.5)


def test_largest_linear_of_negative_peaks():
    found, gain = post.largest_linear(CHARGES, [-0.5 * charge for charge in CHARGES])
    assert (found, gain) == (5.0, pytest.approx(0.5))


def test_largest_linear_stops_at_the_first_point_past():
    peaks = [0.5 * charge for charge in CHARGES]
    peaks[1] *= 1.02
    assert post.largest_linear(CHARGES, peaks)[0] == 1.0


@pytest.mark.parametrize("charges, peaks, message", [
    ([1.0, 3.0, 2.0], [1.0, 3.0, 2.0], r"must rise from a positive charge"),
    ([1.0, 1.0, 2.0], [1.0, 1.0, 2.0], r"must rise from a positive charge"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], r"must rise from a positive charge"),
    ([1.0], [1.0], r"must rise from a positive charge"),
    ([1.0, 2.0, 3.0], [0.0, 2.0, 3.0], r"smallest step gives no output"),
])
def test_largest_linear_of_bad_steps_fails(charges, peaks, message):
    with pytest.raises(PostError, match=message):
        post.largest_linear(charges, peaks)


LINEARITY_SIZING = {"transistors": [
    {"name": "M6", "device": "nfet_01v8", "units": 4, "length": 1.0, "finger_width": 5.0,
     "drain": "VON1", "gate": "VCN", "source": "F1", "body": "VSS"},
    {"name": "M7", "device": "nfet_01v8", "units": 2, "length": 1.0, "finger_width": 5.0,
     "drain": "VOP1", "gate": "VCN", "source": "F2", "body": "VSS"},
], "resistors": [], "capacitors": []}
CASCODES = ("i(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8[id])", "i(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8[id])")


def linearity_plots(peaks, m6_least, m7_least):
    plots = []
    for index, peak in enumerate(peaks):
        vectors = {"time": TIME, "v(outp)": 0.903 + first_order(peak, 4e-9) / 2,
                   "v(outn)": 0.898 - first_order(peak, 4e-9) / 2}
        for name, least in zip(CASCODES, (m6_least, m7_least)):
            current = np.full(TIME.size, 20e-6)
            if index == 5:
                current[1500] = least
            vectors[name] = current
        plots.append(plot_bytes("Transient Analysis", vectors))
    return plots


@pytest.mark.parametrize("m6_least, m7_least, least_ua", [(5e-6, 15e-6, 20.0), (10e-6, 12e-6, 24.0)])
def test_linearity_qmax_gain_and_least_cascode_current(tmp_path, m6_least, m7_least, least_ua):
    # 1 mV/fC up to the 0.6 V step (420 fC), 2 % short at the 0.7 V step (490 fC)
    charges_fc = [700 * height for height in benches.LINEARITY_STEPS]
    peaks = [-1e-3 * charge * (0.98 if charge > 450 else 1.0) for charge in charges_fc]
    write_raw(tmp_path / "linearity.raw", *linearity_plots(peaks, m6_least, m7_least))
    figures = post.linearity_figures(tmp_path, LINEARITY_SIZING)
    assert figures["qmax_fc"] == pytest.approx(420.0)
    assert figures["gain_mv_per_fc"] == pytest.approx(1.0, rel=1e-6)

    # the least over the run of a unit's current times the units: 4 x 5 uA or 2 x 12 uA
    assert figures["least_cascode_ua"] == pytest.approx(least_ua)


def test_linearity_with_a_run_too_few_fails(tmp_path):
    peaks = [-1e-3 * 700 * height for height in benches.LINEARITY_STEPS]
    write_raw(tmp_path / "linearity.raw", *linearity_plots(peaks, 5e-6, 15e-6)[:-1])
    with pytest.raises(PostError, match=rf"holds {len(benches.LINEARITY_STEPS) - 1} plots, not {len(benches.LINEARITY_STEPS)}"):
        post.linearity_figures(tmp_path, LINEARITY_SIZING)


# apd

@pytest.mark.parametrize("amplitude", [0.2, -0.2])
def test_apd_peaking_time(tmp_path, amplitude):
    write_raw(tmp_path / "apd.raw", transient_plot(alpha(amplitude, 30e-9)))
    assert post.apd_figures(tmp_path)["peaking_ns"] == pytest.approx(30.0, abs=0.1)


def test_apd_still_rising_at_the_end_fails(tmp_path):
    write_raw(tmp_path / "apd.raw", transient_plot(first_order(0.2, 100e-9)))
    with pytest.raises(PostError, match=r"still rises at the end"):
        post.apd_figures(tmp_path)


# missing and garbled raw files

@pytest.mark.parametrize("name", ["openloop", "headroom", "pulse", "linearity", "apd"])
def test_missing_raw_file_fails(tmp_path, name):
    with pytest.raises(PostError, match=rf"no raw file .*{name}\.raw"):
        post.figures(name, tmp_path, LINEARITY_SIZING)


def transient(vectors):
    return plot_bytes("Transient Analysis", vectors)


def without(vectors, name):
    return {key: value for key, value in vectors.items() if key != name}


def pulse_vectors():
    return {"time": TIME, "v(outp)": 0.9 + first_order(0.035, 4e-9), "v(outn)": 0.9 - first_order(0.035, 4e-9)}


def with_nan(vectors, name):
    vectors = dict(vectors)
    vectors[name] = np.array(vectors[name], dtype=float)
    vectors[name][2000] = math.nan
    return vectors


@pytest.mark.parametrize("name, plots, message", [
    ("pulse", [transient(without(pulse_vectors(), "v(outn)"))], r"has no vector v\(outn\)"),
    ("pulse", [transient(with_nan(pulse_vectors(), "v(outp)"))], r"v\(outp\) is empty or not finite"),
    ("pulse", [transient(pulse_vectors())] * 2, r"holds 2 plots, not 1"),
    ("pulse", [plot_bytes("AC Analysis", pulse_vectors(), complex_values=True)], r"holds a 'AC Analysis' plot"),
    ("apd", [plot_bytes("DC transfer characteristic", pulse_vectors())], r"not a Transient"),
    ("apd", [transient(without(pulse_vectors(), "time"))], r"has no vector time"),
    ("openloop", [openloop_plot(one_pole(1000, 1e3), name="Transient Analysis")], r"not a AC Analysis"),
    ("openloop", [openloop_plot(one_pole(1000, 1e3))] * 2, r"holds 2 plots, not 1"),
    ("openloop", [openloop_plot(one_pole(1000, 1e3) * np.where(FREQUENCIES > 1e5, math.nan, 1))],
     r"v\(outp\) is empty or not finite"),
    ("headroom", [headroom_plot((("m1", 0.1), ("m2", math.nan)))], r"margin_m2 is empty or not finite"),
    ("headroom", [headroom_plot((("m1", 0.1),), ratio=math.inf)], r"ratio is empty or not finite"),
    ("headroom", [headroom_plot((("m1", 0.1),))] * 2, r"holds 2 plots, not 1"),
])
def test_garbled_raw_file_fails(tmp_path, name, plots, message):
    write_raw(tmp_path / f"{name}.raw", *plots)
    with pytest.raises(PostError, match=message):
        post.figures(name, tmp_path)


def test_truncated_raw_file_fails(tmp_path):
    data = transient_plot(first_order(0.07, 4e-9))
    (tmp_path / "pulse.raw").write_bytes(data[:-8])
    with pytest.raises(PostError, match=r"is truncated"):
        post.pulse_figures(tmp_path)


def test_a_bench_without_figures_fails(tmp_path):
    with pytest.raises(PostError, match=r"the bench offset has no figures"):
        post.figures("offset", tmp_path)


# the copy of Rf's noise

@pytest.mark.parametrize("own, passes", [(60.0, True), (70.0, False)])
def test_rf_own_share_just_inside_and_past_a_tenth_of_its_copy(own, passes):
    figures = {"share_rnoisep_e": 200.0, "share_rnoisen_e": 200.0, "share_rf1_e": 5.0, "share_rf2_e": own}
    if passes:
        post.check_feedback_copies(figures)
    else:
        with pytest.raises(PostError, match="counted twice|count it twice"):
            post.check_feedback_copies(figures)


def test_a_noise_run_without_the_copy_fails():
    with pytest.raises(PostError, match="copy of Rf"):
        post.check_feedback_copies({"share_rnoisep_e": 200.0})
