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

# the charge that the fake injection current carries, short of the 7 fC of 0.7 pF times the 10 mV step, as in the
# bench
PULSE_CHARGE_FC = 6.8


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


def injection(charge, time=TIME):
    """The current of a 5 ns step through the injection capacitor, with edges of 0.1 ns, which carries the charge."""
    level = charge / 5e-9
    return np.interp(time, DELAY + np.array([0.0, 0.1, 5.0, 5.1]) * 1e-9, [0.0, level, level, 0.0])


def transient_plot(differential, name="Transient Analysis", time=TIME, charge=PULSE_CHARGE_FC * 1e-15):
    """A transient plot of the outputs around an unequal baseline, so that the differential excursion counts, and
    of the pulse bench's injection current."""
    return plot_bytes(name, {"time": time, "v(outp)": 0.903 + differential / 2, "v(outn)": 0.898 - differential / 2,
                             "i(vsensep)": injection(charge, time)})


def first_order(amplitude, tau, time=TIME):
    after = np.clip(time - DELAY, 0, None)
    return amplitude * (1 - np.exp(-after / tau))


def alpha(amplitude, tau, time=TIME):
    """A pulse that peaks at tau after the start, at the amplitude."""
    after = np.clip(time - DELAY, 0, None)
    return amplitude * after / tau * np.exp(1 - after / tau)


def margins_plot(margins, ratio=5.0):
    vectors = {"ratio": [ratio]}
    vectors.update({f"margin_{name}": [value] for name, value in margins})
    return plot_bytes("Operating Point", vectors)


def test_the_benches_use_the_step_and_vectors_this_file_assumes(spec):
    assert benches.STEP_DELAY == DELAY
    assert (spec.step_rise, spec.injection) == (pytest.approx(5e-9), pytest.approx(0.7e-12))
    assert [benches.sense_vector(side) for side, _ in benches.LINEARITY_SIDES] == ["i(vsensep)", "i(vsensen)"]
    assert [sign for _, sign in benches.LINEARITY_SIDES] == [1, -1]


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


# margins

@pytest.mark.parametrize("margins, least, least_mv", [
    ((("m1", 0.25), ("m2", 0.12)), "M2", 120.0),
    ((("m1", 0.12), ("m2", 0.25)), "M1", 120.0),
    ((("m1", 0.08), ("m2", -0.05)), "M2", -50.0),
    ((("m1", -0.05), ("m2", 0.08)), "M1", -50.0),
])
def test_margins_least_margin_in_both_orders(tmp_path, margins, least, least_mv):
    write_raw(tmp_path / "margins.raw", margins_plot(margins, ratio=4.9))
    figures, device = post.margin_figures(tmp_path)
    assert device == least
    assert figures["margin_mv"] == pytest.approx(least_mv)
    assert figures["ratio"] == pytest.approx(4.9)
    for name, value in margins:
        assert figures[f"margin_{name}_mv"] == pytest.approx(1000 * value)


def test_margins_without_margins_fail(tmp_path):
    write_raw(tmp_path / "margins.raw", margins_plot(()))
    with pytest.raises(PostError, match=r"holds no margin"):
        post.margin_figures(tmp_path)


@pytest.mark.parametrize("plots, message", [
    ([margins_plot((("m1", 0.1), ("m2", math.nan)))], r"margin_m2 is empty or not finite"),
    ([margins_plot((("m1", 0.1),), ratio=math.inf)], r"ratio is empty or not finite"),
    ([margins_plot((("m1", 0.1),))] * 2, r"holds 2 plots, not 1"),
])
def test_garbled_margins_fail(tmp_path, plots, message):
    write_raw(tmp_path / "margins.raw", *plots)
    with pytest.raises(PostError, match=message):
        post.margin_figures(tmp_path)


# pulse

@pytest.mark.parametrize("amplitude", [0.07, -0.07])
def test_pulse_gain_and_rise_of_a_first_order_step(tmp_path, amplitude):
    tau = 4e-9
    write_raw(tmp_path / "pulse.raw", transient_plot(first_order(amplitude, tau)))
    figures = post.pulse_figures(tmp_path)

    # 70 mV for the charge that the current carries; 10 to 90 % of a first-order step takes tau ln 9
    assert figures["gain_mv_per_fc"] == pytest.approx(70 / PULSE_CHARGE_FC, rel=1e-6)
    assert figures["charge_fc"] == pytest.approx(PULSE_CHARGE_FC, rel=1e-9)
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


def test_pulse_charge_of_a_known_current_pulse(tmp_path):
    # 2 uA held for 3 ns between edges of 1 ns: 2 uA x (3 ns + 2 x 1 ns / 2) = 8 fC, on a grid that is not the edges'
    time = np.sort(np.concatenate([TIME, DELAY + np.array([0.37, 2.91]) * 1e-9]))
    current = np.interp(time, DELAY + np.array([0.0, 1.0, 4.0, 5.0]) * 1e-9, [0.0, 2e-6, 2e-6, 0.0])
    write_raw(tmp_path / "pulse.raw", plot_bytes("Transient Analysis", {
        "time": time, "v(outp)": 0.9 + first_order(0.02, 4e-9, time), "v(outn)": 0.9 - first_order(0.02, 4e-9, time),
        "i(vsensep)": current}))
    figures = post.pulse_figures(tmp_path)
    assert figures["charge_fc"] == pytest.approx(8.0, rel=1e-9)
    assert figures["gain_mv_per_fc"] == pytest.approx(40 / 8.0, rel=1e-6)


def test_pulse_books_the_charge_up_to_the_peak(tmp_path):
    # the output peaks 20 ns after the step and 7 fC has entered by then; 1 fC that follows at 100 ns is not booked
    tail = np.interp(TIME, np.array([100.0, 100.1, 105.0, 105.1]) * 1e-9, [0.0, 0.2e-6, 0.2e-6, 0.0])
    write_raw(tmp_path / "pulse.raw", plot_bytes("Transient Analysis", {
        "time": TIME, "v(outp)": 0.9 + alpha(0.035, 20e-9), "v(outn)": 0.9 - alpha(0.035, 20e-9),
        "i(vsensep)": injection(7e-15) + tail}))
    figures = post.pulse_figures(tmp_path)
    assert figures["charge_fc"] == pytest.approx(7.0, rel=1e-6)
    assert figures["gain_mv_per_fc"] == pytest.approx(70 / 7.0, rel=1e-6)


@pytest.mark.parametrize("charge", [-6.8e-15, 0.0])
def test_pulse_whose_current_carries_no_positive_charge_fails(tmp_path, charge):
    write_raw(tmp_path / "pulse.raw", transient_plot(first_order(0.07, 4e-9), charge=charge))
    with pytest.raises(PostError, match=r"carries -?[0-9.e+-]* fC into INP, against a step of sign \+1"):
        post.pulse_figures(tmp_path)


# linearity

CHARGES = [1.0, 2.0, 3.0, 4.0, 5.0]


def test_fit_through_origin_of_a_worked_example():
    # sum(q p) = 1 x 0.9 + 3 x 2.5 + 4 x 3.1 = 20.8 and sum(q q) = 1 + 9 + 16 = 26, so the slope is 0.8; the
    # residuals 0.1, 0.1 and -0.1 weighted by the charges sum to zero
    assert post.fit_through_origin([1.0, 3.0, 4.0], [0.9, 2.5, 3.1]) == pytest.approx(0.8, rel=1e-12)


# With the fifth step a factor f off its line of 0.5, the line fitted to all five has the gain
# 0.5 (1 + 4 + 9 + 16 + 25 f) / 55 = 0.5 (1 + 25 (f - 1) / 55), and the fifth step lies at f / (1 + 5 (f - 1) / 11) of
# it. That is 0.99 at f = 1 - 1/55 and 1.01 at f = 1 + 0.11/5.95, and the first step stays within 0.9% of the line.
@pytest.mark.parametrize("fifth, largest", [
    (1 - 0.99 / 55, 5.0),
    (1 - 1.01 / 55, 4.0),
    (1 + 0.99 * 0.11 / 5.95, 5.0),
    (1 + 1.01 * 0.11 / 5.95, 4.0),
])
def test_largest_linear_just_inside_and_just_past_1_percent(fifth, largest):
    peaks = [0.5 * charge for charge in CHARGES]
    peaks[4] *= fifth
    found, gain = post.largest_linear(CHARGES, peaks)
    assert found == largest
    assert gain == pytest.approx(0.5 * (1 + 25 * (fifth - 1) / 55) if largest == 5.0 else 0.5, rel=1e-12)


def test_largest_linear_is_not_dragged_by_the_compressed_steps():
    # the line fitted to all five would have the gain 0.5 (1 + 4 + 9 + 0.9 x 16 + 0.8 x 25) / 55 = 0.44, with the
    # first three steps 13.6% above it
    peaks = [0.5 * charge * short for charge, short in zip(CHARGES, (1.0, 1.0, 1.0, 0.9, 0.8))]
    assert post.fit_through_origin(CHARGES, peaks) == pytest.approx(0.44)
    found, gain = post.largest_linear(CHARGES, peaks)
    assert (found, gain) == (3.0, pytest.approx(0.5, rel=1e-12))


def test_largest_linear_of_negative_peaks():
    found, gain = post.largest_linear(CHARGES, [-0.5 * charge for charge in CHARGES])
    assert (found, gain) == (5.0, pytest.approx(0.5))


def test_largest_linear_of_an_early_step_past_1_percent():
    # every fit that holds the second step leaves it or the first more than 1% from the line
    peaks = [0.5 * charge for charge in CHARGES]
    peaks[1] *= 1.02
    assert post.largest_linear(CHARGES, peaks) == (1.0, pytest.approx(0.5))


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


SENSES = {"INP": "i(vsensep)", "INN": "i(vsensen)"}


def booked_run(sign, short_from=2.0, short=0.03):
    """Charges of the sign, 3% less than 0.7 pF times each step as in the bench, and peaks of 1 mV/fC that fall
    short by 3% from the given step on."""
    charges = [sign * 0.97 * 0.7e-12 * height for height in benches.LINEARITY_STEPS]
    peaks = [1e12 * abs(charge) * (1 - short if height >= short_from else 1)
             for charge, height in zip(charges, benches.LINEARITY_STEPS)]
    return charges, peaks


def late_rise(peak, falling):
    """An output that rises until the point before the end of the run, then falls a little or rises on."""
    shape = np.clip((TIME - DELAY) / (TIME[-2] - DELAY), 0, None)
    shape[-1] = 0.999 if falling else 1.001
    return peak * shape


def linearity_plots(runs, garbled=None, late=None, falling=True):
    """The linearity bench's plots, each run a side with its charges and peaks, with a point of the injection
    current that is not a number in the garbled plot, and an output that peaks at the end of the run in the late
    plot."""
    plots = []
    for side, (charges, peaks) in runs:
        for charge, peak in zip(charges, peaks):
            output = late_rise(peak, falling) if len(plots) == late else first_order(peak, 4e-9)
            vectors = {"time": TIME, "v(outp)": 0.903 + output / 2, "v(outn)": 0.898 - output / 2,
                       SENSES[side]: injection(charge)}
            if len(plots) == garbled:
                vectors[SENSES[side]][120] = math.nan
            plots.append(plot_bytes("Transient Analysis", vectors))
    return plots


# With steps 3% short from the 0.7 V step on, the fit to the steps before it is exact, and every fit that holds a
# short step leaves that step or the first more than 1% from the line, so the range ends at the 0.6 V step. From the
# 0.9 V step on it ends at the 0.8 V step.
@pytest.mark.parametrize("positive_from, negative_from, positive_fc, negative_fc", [
    (0.7, 0.9, 0.97 * 420, 0.97 * 560),
    (0.9, 0.7, 0.97 * 560, 0.97 * 420),
])
def test_linearity_takes_the_smaller_range_of_the_two_signs(tmp_path, positive_from, negative_from, positive_fc,
                                                            negative_fc):
    write_raw(tmp_path / "linearity.raw", *linearity_plots([("INP", booked_run(1, positive_from)),
                                                            ("INN", booked_run(-1, negative_from))]))
    figures = post.linearity_figures(tmp_path)
    assert figures["qmax_positive_fc"] == pytest.approx(positive_fc, rel=1e-9)
    assert figures["qmax_negative_fc"] == pytest.approx(negative_fc, rel=1e-9)
    assert figures["qmax_fc"] == pytest.approx(0.97 * 420, rel=1e-9)
    assert figures["gain_positive_mv_per_fc"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain_negative_mv_per_fc"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("runs, count, message", [
    ([("INP", booked_run(1)), ("INN", booked_run(-1))], 19, r"holds 19 plots, not 20"),
    ([("INP", booked_run(1)), ("INP", booked_run(-1))], 20, r"has no vector i\(vsensen\)"),
    ([("INN", booked_run(-1)), ("INN", booked_run(-1))], 20, r"has no vector i\(vsensep\)"),
    ([("INP", booked_run(1)), ("INN", booked_run(1))], 20, r"carries 67.9 fC into INN, against a step of sign -1"),
    ([("INP", booked_run(-1)), ("INN", booked_run(-1))], 20, r"carries -67.9 fC into INP, against a step of sign \+1"),
])
def test_linearity_with_a_run_missing_or_of_the_wrong_side_or_sign_fails(tmp_path, runs, count, message):
    write_raw(tmp_path / "linearity.raw", *linearity_plots(runs)[:count])
    with pytest.raises(PostError, match=message):
        post.linearity_figures(tmp_path)


def test_linearity_with_a_garbled_injection_current_fails(tmp_path):
    write_raw(tmp_path / "linearity.raw", *linearity_plots([("INP", booked_run(1)), ("INN", booked_run(-1))],
                                                           garbled=12))
    with pytest.raises(PostError, match=r"i\(vsensen\) is empty or not finite"):
        post.linearity_figures(tmp_path)


def test_linearity_output_that_peaks_just_before_the_end_of_its_run(tmp_path):
    write_raw(tmp_path / "linearity.raw", *linearity_plots([("INP", booked_run(1)), ("INN", booked_run(-1))],
                                                           late=7))
    assert post.linearity_figures(tmp_path)["qmax_fc"] == pytest.approx(0.97 * 700, rel=1e-9)


@pytest.mark.parametrize("late, message", [(7, r"0.8 V step into INP still rises"),
                                           (19, r"1 V step into INN still rises")])
def test_linearity_output_that_still_rises_at_the_end_of_its_run_fails(tmp_path, late, message):
    write_raw(tmp_path / "linearity.raw", *linearity_plots([("INP", booked_run(1)), ("INN", booked_run(-1))],
                                                           late=late, falling=False))
    with pytest.raises(PostError, match=message):
        post.linearity_figures(tmp_path)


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

@pytest.mark.parametrize("name", ["openloop", "pulse", "linearity", "apd"])
def test_missing_raw_file_fails(tmp_path, name):
    with pytest.raises(PostError, match=rf"no raw file .*{name}\.raw"):
        post.figures(name, tmp_path)


def transient(vectors):
    return plot_bytes("Transient Analysis", vectors)


def without(vectors, name):
    return {key: value for key, value in vectors.items() if key != name}


def pulse_vectors():
    return {"time": TIME, "v(outp)": 0.9 + first_order(0.035, 4e-9), "v(outn)": 0.9 - first_order(0.035, 4e-9),
            "i(vsensep)": injection(PULSE_CHARGE_FC * 1e-15)}


def with_nan(vectors, name):
    vectors = dict(vectors)
    vectors[name] = np.array(vectors[name], dtype=float)
    vectors[name][2000] = math.nan
    return vectors


@pytest.mark.parametrize("name, plots, message", [
    ("pulse", [transient(without(pulse_vectors(), "v(outn)"))], r"has no vector v\(outn\)"),
    ("pulse", [transient(with_nan(pulse_vectors(), "v(outp)"))], r"v\(outp\) is empty or not finite"),
    ("pulse", [transient(without(pulse_vectors(), "i(vsensep)"))], r"has no vector i\(vsensep\)"),
    ("pulse", [transient(with_nan(pulse_vectors(), "i(vsensep)"))], r"i\(vsensep\) is empty or not finite"),
    ("pulse", [transient(pulse_vectors())] * 2, r"holds 2 plots, not 1"),
    ("pulse", [plot_bytes("AC Analysis", pulse_vectors(), complex_values=True)], r"holds a 'AC Analysis' plot"),
    ("apd", [plot_bytes("DC transfer characteristic", pulse_vectors())], r"not a Transient"),
    ("apd", [transient(without(pulse_vectors(), "time"))], r"has no vector time"),
    ("openloop", [openloop_plot(one_pole(1000, 1e3), name="Transient Analysis")], r"not a AC Analysis"),
    ("openloop", [openloop_plot(one_pole(1000, 1e3))] * 2, r"holds 2 plots, not 1"),
    ("openloop", [openloop_plot(one_pole(1000, 1e3) * np.where(FREQUENCIES > 1e5, math.nan, 1))],
     r"v\(outp\) is empty or not finite"),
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
