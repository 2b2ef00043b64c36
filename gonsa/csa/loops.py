import math

from gonsa.csa.devices import SizingError
from gonsa.network import Network, crossings, phase_margin, poles as network_poles


def half_network(design, op, tables, mode, side, rcm=None, open_loop=False):
    """One half of the csa for the differential loop ("diff", broken at the gate of the input device) or the
    common-mode loop ("cm", broken at the gate of the tail), with the follower of one side."""
    t = design.transistors
    p = op["devices"]
    r = op["resistors"]
    net = Network()
    rcm = r.get("RC1") if rcm is None else rcm
    gate = "G" if mode == "diff" else "X"
    tail = "0" if mode == "diff" else "T"
    net.transistor("F", gate, tail, "0", p["M1"], t["M1"].units, gate_side="X" if mode == "diff" else None)

    # degenerated sink
    sink = p["M3"]
    units = t["M3"].units
    through = units * (sink["gm"] + sink["gmb"] + sink["gds"])
    net.conductance("F", "0", units * sink["gds"] / (1 + through * r["R3"]))
    net.capacitance("F", "0", units * sink["cdd"])

    net.transistor("O", "0", "F", "0", p["M6"], t["M6"].units)
    net.transistor("O", "0", "XL", "0", p["M10"], t["M10"].units)
    net.transistor("XL", "0", "0", "0", p["M8"], t["M8"].units)
    if not open_loop:
        net.capacitance("O", "X", tables.capacitance(design.capacitors["CF1"]))
        net.resistor("O", "X", r["RF1"])
    net.capacitance("X", "0", design.targets["detector"])

    # sensing pair of this side
    sense_drain = "C" if mode == "cm" else "0"
    net.transistor("0", "O", "S1", "0", p["M21"], t["M21"].units)
    net.transistor(sense_drain, "0", "S2", "0", p["M22"], t["M22"].units)
    net.resistor("S1", "S2", rcm)
    net.transistor("S1", "0", "0", "0", p["M26A"], t["M26A"].units)
    net.transistor("S2", "0", "0", "0", p["M26B"], t["M26B"].units)

    # follower of this side
    if side == "p":
        net.transistor("0", "O", "OUT", "0", p["MFN"], t["MFN"].units)
        net.transistor("OUT", "0", "0", "0", p["MSN"], t["MSN"].units)
    else:
        net.transistor("0", "O", "OUT", "OUT", p["MFP"], t["MFP"].units)
        net.transistor("OUT", "0", "0", "0", p["MLP"], t["MLP"].units)
    net.capacitance("OUT", "0", design.targets["load"])

    if mode == "cm":
        net.transistor("T", "TG", "0", "0", p["M5"], t["M5"].units / 2, gate_side="C")
        net.transistor("C", "C", "0", "0", p["M25"], t["M25"].units / 2)
    return net


def named_poles(design, op, tables, rcm=None):
    """The poles of the budget: the output and the fold node in the differential loop, the tail node
    and the CMFB node in the common-mode loop, each the pole in whose mode its node takes the largest share."""
    found = {}
    for mode, held, names in (("diff", ("G",), {"O": "output", "F": "fold"}),
                              ("cm", ("TG",), {"T": "tail", "C": "cmfb"})):
        listed = network_poles(half_network(design, op, tables, mode, "n", rcm), held)
        unstable = [frequency for frequency, stable, _ in listed if not stable]
        if unstable:
            raise SizingError(f"the {mode} half-circuit has an unstable pole at {unstable[0]:.3g} Hz")
        for node, name in names.items():
            frequency, _, _ = max(listed, key=lambda item: (item[2][node], -item[0]))
            found[name] = frequency
    return found


def loop_gain(design, op, tables, mode, side, frequencies, rcm=None):
    net = half_network(design, op, tables, mode, side, rcm)
    if mode == "diff":
        volts = net.solve(frequencies, drive={"G": 1.0})
        return -volts["X"]
    volts = net.solve(frequencies, drive={"TG": 1.0})
    return -volts["C"]


def margins(design, op, tables, frequencies, rcm=None):
    found = {}
    for mode in ("diff", "cm"):
        worst = None
        for side in ("n", "p"):
            margin, crossover = phase_margin(frequencies, loop_gain(design, op, tables, mode, side, frequencies, rcm))
            if worst is None or margin < worst[0]:
                worst = (margin, crossover, side)
        found[mode] = worst
    return found


def open_loop_gain(design, op, tables):
    gains = []
    for side in ("n", "p"):
        net = half_network(design, op, tables, "diff", side, open_loop=True)
        volts = net.solve([10.0], drive={"G": 1.0})
        gains.append(abs(volts["OUT"][0]))
    return 20 * math.log10(sum(gains) / 2)


def common_mode_margin(design, ops, corner_tables, frequencies, ohms):
    """The least common-mode phase margin over the given cases for one CMFB degeneration; a loop whose gain
    never reaches 0 dB counts as stable here, for the search only."""
    least = math.inf
    for op, tables in zip(ops, corner_tables):
        for side in ("n", "p"):
            found = crossings(frequencies, loop_gain(design, op, tables, "cm", side, frequencies, ohms))
            for _, margin in found:
                least = min(least, margin)
    return least


def solve_degeneration(design, ops, corner_tables, target, frequencies):
    """The least CMFB source resistor, and so the largest loop transconductance, that keeps the common-mode
    phase margin at the target at every case given."""
    low, high = 50.0, 2e5
    at_high = common_mode_margin(design, ops, corner_tables, frequencies, high)
    if at_high < target:
        raise SizingError(f"the common-mode loop keeps only {at_high:.1f} deg of margin even with {high:g} Ohm")
    if common_mode_margin(design, ops, corner_tables, frequencies, low) >= target:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        margin = common_mode_margin(design, ops, corner_tables, frequencies, middle)
        if margin >= target:
            high = middle
        else:
            low = middle
        if high / low < 1.002:
            break
    return high
