import math

import numpy as np

from gonsa.csa.devices import SizingError, gate_resistance
from gonsa.network import enc_electrons


def drain_noise(point, units, frequencies):
    return units * (point["sid_white"] + point["sid_flicker"] / np.asarray(frequencies) ** point["flicker_exponent"])


def noise_shares(design, op, tables, frequencies, loop):
    """The output noise density of each contributor at the differential output, before the shaper.

    The loop gain rolls the closed-loop noise gain off above the crossover, where an ideal amplifier's
    would keep rising with the cascodes' noise."""
    t = design.transistors
    p = op["devices"]
    r = op["resistors"]
    thermal = tables.thermal()
    omega = 2 * math.pi * np.asarray(frequencies)
    gm1 = t["M1"].units * p["M1"]["gm"]
    cf = tables.capacitance(design.capacitors["CF1"])
    feedback = 1j * omega * cf + 1 / r["RF1"]
    gate = t["M1"].units * (p["M1"]["cgs"] + p["M1"]["cgd"] + p["M1"]["cgb"])
    if abs(design.targets["balance"] - design.targets["detector"]) > 1e-6 * design.targets["detector"]:
        raise SizingError("the noise is predicted for a balance capacitor equal to the detector only")
    gains = []
    for detector in (design.targets["detector"], design.targets["balance"]):
        gains.append(np.abs(1 + 1j * omega * (detector + gate) / feedback) ** 2)
    closed = np.abs(loop / (1 + loop)) ** 2
    noise_gain = (gains[0] + gains[1]) * closed

    # degenerated sink
    sink = p["M3"]
    units = t["M3"].units
    through = units * (sink["gm"] + sink["gmb"] + sink["gds"])
    rs = r["R3"]
    sink_out = (drain_noise(sink, units, frequencies) + through ** 2 * rs * thermal) / (1 + through * rs) ** 2

    # the cascode's own noise reaches the output only through the fold node's admittance
    fold = (t["M1"].units * p["M1"]["cdd"] + units * sink["cdd"]
            + t["M6"].units * (p["M6"]["cgs"] + p["M6"]["cbs"]))
    fold_admittance = np.abs(1j * omega * fold) ** 2
    cascode_through = t["M6"].units * (p["M6"]["gm"] + p["M6"]["gmb"])
    cascode_out = drain_noise(p["M6"], t["M6"].units, frequencies) * fold_admittance / (
        cascode_through ** 2 + fold_admittance)

    shares = {
        "pair": drain_noise(p["M1"], t["M1"].units, frequencies) / gm1 ** 2 * noise_gain,
        "sinks": sink_out / gm1 ** 2 * noise_gain,
        "loads": drain_noise(p["M8"], t["M8"].units, frequencies) / gm1 ** 2 * noise_gain,
        "cascodes": cascode_out / gm1 ** 2 * noise_gain,
        "feedback resistors": 2 * (thermal / r["RF1"]) / np.abs(feedback) ** 2 * closed,
        "gate resistance": thermal * gate_resistance(t["M1"]) * noise_gain,
    }
    # followers, referred back through their gains
    def total(name, column):
        return t[name].units * p[name][column]

    conductance, gains = {}, {}
    for follower, load in (("MFN", "MSN"), ("MFP", "MLP")):
        body = total(follower, "gmb") if follower == "MFN" else 0.0
        conductance[follower] = total(follower, "gm") + body + total(follower, "gds") + total(load, "gds")
        gains[follower] = total(follower, "gm") / conductance[follower]
    gain = (gains["MFN"] + gains["MFP"]) / 2
    own = sum((drain_noise(p[follower], t[follower].units, frequencies)
               + drain_noise(p[load], t[load].units, frequencies)) / conductance[follower] ** 2
              for follower, load in (("MFN", "MSN"), ("MFP", "MLP")))
    shares["followers"] = own / gain ** 2

    # MSN hangs on VBN and MLP on VBP, each on one side only, so the noise of the reference diodes, of MB2
    # and of the filters reaches the outputs as a difference; the loads' and sinks' share of the lines is
    # common mode
    def gates(net):
        return sum(device.units * p[name]["cgg"] for name, device in t.items() if device.gate == net)

    def line(net, diode):
        return total(diode, "gm") + total(diode, "gds") + 1j * omega * gates(net)

    def smoothing(net, resistor):
        held = sum(tables.capacitance(capacitor) for capacitor in design.capacitors.values()
                   if capacitor.top == net)
        return 1 / (1 + 1j * omega * r[resistor] * (gates(net) + held))

    line_n, line_p = line("VBN", "MB1"), line("VBP", "MB3")
    to_outp = total("MSN", "gm") * smoothing("VBNF", "RFN") / conductance["MFN"]
    to_outn = total("MLP", "gm") * smoothing("VBPF", "RFP") / conductance["MFP"]
    from_reference = np.abs((to_outp + to_outn * total("MB2", "gm") / line_p) / line_n) ** 2
    from_pmos = np.abs(to_outn / line_p) ** 2
    shares["follower bias lines"] = (
        drain_noise(p["MB1"], t["MB1"].units, frequencies) * from_reference
        + (drain_noise(p["MB2"], t["MB2"].units, frequencies)
           + drain_noise(p["MB3"], t["MB3"].units, frequencies)) * from_pmos
        + thermal * r["RFN"] * np.abs(to_outp) ** 2 + thermal * r["RFP"] * np.abs(to_outn) ** 2) / gain ** 2
    return shares, 1 / cf, cf * r["RF1"]


def enc_figures(design, op, tables, spec, frequencies, loop):
    shares, charge_gain, decay = noise_shares(design, op, tables, frequencies, loop)
    parts = {name: enc_electrons(frequencies, density, charge_gain, spec.peaking, decay)
             for name, density in shares.items()}
    total = enc_electrons(frequencies, sum(shares.values()), charge_gain, spec.peaking, decay)
    extracted = enc_electrons(frequencies, sum(density for name, density in shares.items()
                                               if name != "gate resistance"), charge_gain, spec.peaking, decay)
    return {"enc_e": total, "enc_extracted_e": extracted, "enc_shares_e": parts}
