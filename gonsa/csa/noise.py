import math

import numpy as np

from gonsa.csa.devices import SizingError, gate_resistance
from gonsa.csa.loops import half_network
from gonsa.network import enc_electrons

# every source of common-mode noise as the half circuits name its ends, with its twin in the other half;
# a source without a twin is shared by the halves, and the follower lines' resistors lie on one side only
COMMON_MODE = (
    ("M1", "F", "T", "M2"), ("M3", "F", "S3", "M4"), ("R3", "S3", "0", "R4"), ("M6", "O", "F", "M7"),
    ("M8", "XL", "0", "M9"), ("M10", "O", "XL", "M11"),
    ("M21", "E", "S1", "M24"), ("M22", "C", "S2", "M23"), ("M26A", "S1", "0", "M27B"), ("M26B", "S2", "0", "M27A"),
    ("RC1", "S1", "S2", "RC2"), ("M5", "T", "0", None), ("M25", "D", "0", None), ("MR", "C", "D", None),
    ("M28", "E", "0", None),
)
BIAS_CHAIN = (
    ("MB1", "VBN", "0"), ("MB2", "VBP", "0"), ("MB3", "DB3", "0"), ("MB3C", "VBP", "DB3"), ("MB4", "DB4", "0"),
    ("MB4C", "VBNS", "DB4"), ("MB5C", "VBNS", "DB5"), ("MB5", "DB5", "SB5"), ("RB5", "SB5", "0"),
    ("MB6", "VCN", "0"), ("MB7", "VCN", "SB7"), ("RB7", "SB7", "0"), ("MB8", "VCP", "0"), ("MB9", "VCP", "SB9"),
    ("RB9", "SB9", "0"),
)
FOLLOWER_LINES = {"VBNF": "p", "VBPF": "n"}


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

    # the bias chain and the common mode, which the followers' unequal gains turn differential
    sources = common_mode_sources(design, op, tables, frequencies)
    for group in ("bias chain", "common mode"):
        shares[group] = sum(density for name, (kind, density) in sources.items() if kind == group) / gain ** 2
    return shares, 1 / cf, cf * r["RF1"]


def enc_figures(design, op, tables, spec, frequencies, loop):
    shares, charge_gain, decay = noise_shares(design, op, tables, frequencies, loop)
    parts = {name: enc_electrons(frequencies, density, charge_gain, spec.peaking, decay)
             for name, density in shares.items()}
    total = enc_electrons(frequencies, sum(shares.values()), charge_gain, spec.peaking, decay)
    extracted = enc_electrons(frequencies, sum(density for name, density in shares.items()
                                               if name != "gate resistance"), charge_gain, spec.peaking, decay)
    return {"enc_e": total, "enc_extracted_e": extracted, "enc_shares_e": parts}


def source_density(design, op, tables, name, frequencies):
    if name in design.transistors:
        return drain_noise(op["devices"][name], design.transistors[name].units, frequencies)
    if name not in op["resistors"]:
        raise SizingError(f"no device {name} for the common-mode noise")
    return tables.thermal() / op["resistors"][name] * np.ones(len(frequencies))


def common_mode_sources(design, op, tables, frequencies, held=()):
    """Each source's noise density at OUTP - OUTN through the common mode and the follower lines, with the
    common-mode loop closed, as (group, density).

    A source shared by the halves carries half its current into each half circuit, and the common-mode half of a
    twin's noise is half its current in each. The given nodes are held at AC ground."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    networks = {side: half_network(design, op, tables, "cm", side, closed=True, follower_lines=True)
                for side in ("p", "n")}
    drive = {node: 0.0 for node in held}

    def difference(plus, minus, sides=("p", "n")):
        inject = {node: current for node, current in ((plus, -1.0), (minus, 1.0)) if node != "0"}
        found = {side: networks[side].solve(frequencies, drive=drive, inject=inject)["OUT"] if side in sides else 0.0
                 for side in ("p", "n")}
        return np.abs(found["p"] - found["n"]) ** 2

    sources = {}
    for name, plus, minus, twin in COMMON_MODE:
        conversion = difference(plus, minus) / 4
        for member in (name, twin) if twin else (name,):
            sources[member] = ("common mode", source_density(design, op, tables, member, frequencies) * conversion)
    chain = list(BIAS_CHAIN) + [(resistor.name, resistor.plus, resistor.minus) for resistor in design.resistors.values()
                                if resistor.role.endswith("bias filter")]
    for name, plus, minus in chain:
        density = source_density(design, op, tables, name, frequencies)
        side = FOLLOWER_LINES.get(minus)
        if side is None:
            sources[name] = ("bias chain", density / 4 * difference(plus, minus))
        else:
            sources[name] = ("bias chain", density * difference(plus, minus, (side,)))
    return sources
