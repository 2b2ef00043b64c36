import math
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../.."))
BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def followers():
    # plan levels at tt, 27 C: VON1 and VOP1 at rest, follower shifts, swing at 700 fC
    rest = 0.90
    swing = 0.35
    shift_pmos = 1.33 - rest
    shift_nmos = rest - 0.35
    print("case 2: followers at 700 fC, levels of the gonsa architecture at tt, 27 C")
    for polarity, sign in (("positive", 1), ("negative", -1)):
        von1 = rest - sign * swing
        vop1 = rest + sign * swing
        outn = von1 + shift_pmos
        outp = vop1 - shift_nmos
        print("  {0} charge at INP: VON1 {1:.2f} V, VOP1 {2:.2f} V, OUTN {3:.2f} V, OUTP {4:.2f} V".format(
            polarity, von1, vop1, outn, outp))
        for supply in (1.8, 1.71):
            print("    at {0} V the PMOS follower's load keeps {1:.2f} V, the NMOS follower's sink {2:.2f} V".format(
                supply, supply - outn, outp))


def resistance(corner):
    path = os.path.join(ROOT, "build/second_review/resistor_{0}_85C_1.8V/run.log".format(corner))
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        sys.exit("case 4: no resistor run at {0}, 85 C; run run.sh resistor.sp {0} 85 1.8 first".format(corner))
    match = re.search(r"^resistor xhigh_po_0p35 \S+ ohm (\S+) high_po_5p73 \S+ ohm (\S+)$", text, re.M)
    if not match:
        sys.exit("case 4: no resistor line in {0}".format(path))
    return float(match.group(1)), float(match.group(2))


def sink_noise(gm, gamma, source_resistor):
    # output current noise of a degenerated sink, in units of 4 k T (siemens)
    return (gamma * gm + gm ** 2 * source_resistor) / (1 + gm * source_resistor) ** 2


def enc():
    # plan's ss, 85 C table at nominal resistors and capacitors, electrons
    pair, sinks, loads, feedback = 950.0, 850.0, 300.0, 344.0
    gm, gamma, nominal_source = 6e-3, 2.5, 250.0
    total_capacitance, feedback_capacitance = 12.6, 1.0

    # the kit's MIM area capacitance at its low and high corners against typical
    cap_low, cap_high = -2.2e-16 / 2e-15, 2.3e-16 / 2e-15

    rf_typical, rs_typical = resistance("tt")
    print("case 4: ENC at ss, 85 C from the plan's table, resistors scaled by the kit's corners at 85 C")
    results = {}
    for corner in ("hh", "ll"):
        rf, rs = resistance(corner)
        rf_ratio = rf / rf_typical
        rs_ratio = rs / rs_typical
        sink_ratio = sink_noise(gm, gamma, nominal_source * rs_ratio) / sink_noise(gm, gamma, nominal_source)
        for cap, cap_ratio in (("low", cap_low), ("high", cap_high)):
            series = (total_capacitance + cap_ratio * feedback_capacitance) / total_capacitance
            terms = (pair * series, sinks * series * math.sqrt(sink_ratio), loads * series, feedback / math.sqrt(rf_ratio))
            total = math.sqrt(sum(term ** 2 for term in terms))
            results[(corner, cap)] = total
            print("  resistors {0} (Rf x {1:.3f}, sink resistor x {2:.3f}), capacitors {3}: "
                  "pair {4:.0f}, sinks {5:.0f}, loads {6:.0f}, Rf {7:.0f}, total {8:.0f} e".format(
                      corner, rf_ratio, rs_ratio, cap, *terms, total))
    locked = results[("hh", "high")]
    for corner, cap in (("ll", "low"), ("ll", "high")):
        total = results[(corner, cap)]
        print("  locked ss_hot (resistors and capacitors high) {0:.0f} e, resistors low with capacitors {1} {2:.0f} e, "
              "a rise of {3:.1f} %, margin to 1500 e {4:.1f} % and {5:.1f} %".format(
                  locked, cap, total, 100 * (total / locked - 1), 100 * (1 - locked / 1500), 100 * (1 - total / 1500)))


def tone():
    clock, points, oversampling = 10e6, 4096, 64
    bin_width = clock / points
    band = clock / (2 * oversampling)
    edge = band / bin_width
    print("case 5: bin {0:.2f} Hz, band {1:.0f} Hz ends at bin {2:.1f}".format(bin_width, band, edge))
    for tone_bin in (7, 13):
        harmonics = ", ".join("H{0} bin {1} {2}".format(order, order * tone_bin, "in" if order * tone_bin <= edge else "out")
                              for order in (2, 3, 4, 5))
        print("  tone bin {0} ({1:.2f} kHz): {2}".format(tone_bin, tone_bin * bin_width / 1e3, harmonics))
    usable = [tone_bin for tone_bin in range(1, int(edge) + 1, 2) if 3 * tone_bin <= edge]
    print("  odd tone bins with H3 in band: {0}".format(usable))


def noise():
    reference, level_db, limit_db = 0.6, -6.0, 70.0
    sampling_capacitance, oversampling = 1e-12, 64
    signal = reference * 10 ** (level_db / 20) / math.sqrt(2)
    allowed = signal / 10 ** (limit_db / 20)
    print("case 6: full scale 0.6 V peak differential, -6 dBFS tone {0:.4f} V rms, noise and distortion "
          "at 70 dB at most {1:.1f} uV rms".format(signal, 1e6 * allowed))
    for celsius in (27, 85):
        switch = math.sqrt(4 * BOLTZMANN * kelvin(celsius) / sampling_capacitance / oversampling)
        left = math.sqrt(allowed ** 2 - switch ** 2)
        print("  {0} C: switch noise in band {1:.1f} uV rms, alone {2:.1f} dB, {3:.1f} % of the noise power, "
              "{4:.1f} uV rms left for the OTA and distortion".format(
                  celsius, 1e6 * switch, 20 * math.log10(signal / switch), 100 * (switch / allowed) ** 2, 1e6 * left))


def main():
    followers()
    enc()
    tone()
    noise()


if __name__ == "__main__":
    main()
