import math

from gonsa.csa.devices import SizingError
from gonsa.network import Network, crossings, phase_margin, poles as network_poles

# grid of the CMFB degeneration search, in Ohm
DEGENERATION_LOW = 50.0
DEGENERATION_HIGH = 2e5
DEGENERATION_STEPS = 37

# filtered lines that the common-mode half circuit holds; the followers' lines stay at AC ground
LOOP_FILTERED = ("VBNT", "VBPL", "VBNSF")

# frequency of the restoring conductance, below every pole of the common-mode loop, in Hz
RESTORING_FREQUENCY = 1e-3


def half_network(design, op, tables, mode, side, rcm=None, open_loop=False, closed=False, follower_lines=False):
    """One half of the csa for the differential loop ("diff", broken at the gate of the input device) or the
    common-mode loop ("cm", broken at the gate of the tail unless closed), with the follower of one side."""
    t = design.transistors
    p = op["devices"]
    r = op["resistors"]
    net = Network()
    rcm = r.get("RC1") if rcm is None else rcm
    gate = "G" if mode == "diff" else "X"
    tail = "0" if mode == "diff" else "T"
    net.transistor("F", gate, tail, "0", p["M1"], t["M1"].units, gate_side="X" if mode == "diff" else None)

    # bias lines, which move in common mode only
    if mode == "cm":
        bias_lines(net, design, op, tables)

    def line(name):
        return name if mode == "cm" else "0"

    # the follower's load on its filtered line, for the noise of the lines; it lies outside both loops
    def follower_line(name):
        if not (mode == "cm" and follower_lines):
            return "0"
        filtered(net, design, op, tables, name, halves=1)
        return name

    # degenerated sink
    sink = p["M3"]
    units = t["M3"].units
    if mode == "cm":
        net.transistor("F", "VBNSF", "S3", "0", sink, units)
        net.resistor("S3", "0", r["R3"])
    else:
        through = units * (sink["gm"] + sink["gmb"] + sink["gds"])
        net.conductance("F", "0", units * sink["gds"] / (1 + through * r["R3"]))
        net.capacitance("F", "0", units * sink["cdd"])

    net.transistor("O", line("VCN"), "F", "0", p["M6"], t["M6"].units)
    net.transistor("O", line("VCP"), "XL", "0", p["M10"], t["M10"].units)
    net.transistor("XL", line("VBPL"), "0", "0", p["M8"], t["M8"].units)
    if not open_loop:
        net.capacitance("O", "X", tables.capacitance(design.capacitors["CF1"]))
        net.resistor("O", "X", r["RF1"])
    net.capacitance("X", "0", design.targets["detector"])

    # sensing pair of this side
    sense_drain = "C" if mode == "cm" else "0"
    net.transistor("E", "O", "S1", "0", p["M21"], t["M21"].units)
    net.transistor("E", "E", "0", "0", p["M28"], t["M28"].units / 2)
    net.transistor(sense_drain, "0", "S2", "0", p["M22"], t["M22"].units)
    net.resistor("S1", "S2", rcm)
    net.transistor("S1", line("VBNT"), "0", "0", p["M26A"], t["M26A"].units)
    net.transistor("S2", line("VBNT"), "0", "0", p["M26B"], t["M26B"].units)

    # follower of this side
    if side == "p":
        net.transistor("0", "O", "OUT", "0", p["MFN"], t["MFN"].units)
        net.transistor("OUT", follower_line("VBNF"), "0", "0", p["MSN"], t["MSN"].units)
    else:
        net.transistor("0", "O", "OUT", "OUT", p["MFP"], t["MFP"].units)
        net.transistor("OUT", follower_line("VBPF"), "0", "0", p["MLP"], t["MLP"].units)
    net.capacitance("OUT", "0", design.targets["load"])

    if mode == "cm":
        if closed:
            net.transistor("T", "C", "0", "0", p["M5"], t["M5"].units / 2)
        else:
            net.transistor("T", "TG", "0", "0", p["M5"], t["M5"].units / 2, gate_side="C")
        net.transistor("D", "C", "0", "0", p["M25"], t["M25"].units / 2)
        net.transistor("C", "0", "D", "0", p["MR"], t["MR"].units / 2)
    return net


def bias_lines(net, design, op, tables):
    """The shared bias lines of a common-mode half circuit, each half of its diode and of the mirrors between
    the lines, since the two halves load every line alike; the filtered follower lines stay at AC ground."""
    t = design.transistors
    p = op["devices"]
    r = op["resistors"]

    def half(drain, gate, source, name):
        net.transistor(drain, gate, source, "0", p[name], t[name].units / 2)

    half("VBN", "VBN", "0", "MB1")
    half("VBP", "VBN", "0", "MB2")
    half("DB3", "VBP", "0", "MB3")
    half("VBP", "VCP", "DB3", "MB3C")
    half("DB4", "VBP", "0", "MB4")
    half("VBNS", "VCP", "DB4", "MB4C")
    half("VBNS", "VCN", "DB5", "MB5C")
    half("DB5", "VBNS", "SB5", "MB5")
    net.resistor("SB5", "0", 2 * r["RB5"])
    half("VCN", "VBP", "0", "MB6")
    half("VCN", "VCN", "SB7", "MB7")
    net.resistor("SB7", "0", 2 * r["RB7"])
    half("VCP", "VBN", "0", "MB8")
    half("VCP", "VCP", "SB9", "MB9")
    net.resistor("SB9", "0", 2 * r["RB9"])

    # filtered lines of the two halves' mirrors, each half of its filter
    for line in LOOP_FILTERED:
        filtered(net, design, op, tables, line, halves=2)


def filtered(net, design, op, tables, line, halves):
    """The filter of one filtered line, its resistor from the line and its capacitors to AC ground, divided
    between the given number of half circuits."""
    resistor = next((resistor for resistor in design.resistors.values()
                     if resistor.role.endswith("bias filter") and resistor.minus == line), None)
    if resistor is None:
        raise SizingError(f"no bias filter feeds the line {line}")
    net.resistor(resistor.plus, line, halves * op["resistors"][resistor.name])
    held = sum(tables.capacitance(capacitor) for capacitor in design.capacitors.values() if capacitor.top == line)
    net.capacitance(line, "0", held / halves)


def named_poles(design, op, tables, rcm=None):
    """The poles of the budget: the output and the fold node in the differential loop, the tail node, the
    CMFB node and the replica's source in the common-mode loop, each the pole in whose mode its node takes the
    largest share."""
    found = {}
    for mode, held, names in (("diff", ("G",), {"O": "output", "F": "fold"}),
                              ("cm", ("TG",), {"T": "tail", "C": "cmfb", "D": "replica"})):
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


def restoring_conductance(design, op, tables):
    """The current into both outputs over the shift of their common mode, with the common-mode loop closed,
    near DC; each half circuit takes half the current."""
    net = half_network(design, op, tables, "cm", "n", closed=True)
    volts = net.solve([RESTORING_FREQUENCY], inject={"O": 1.0})["O"][0]
    return 2 / volts.real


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
    """The least common-mode phase margin over the given cases for one CMFB degeneration at the design
    point; a loop whose gain never reaches 0 dB counts as stable here, for the search only."""
    least = math.inf
    for op, tables in zip(ops, corner_tables):

        # the resistor at each case moves with the kit's resistor corner, as the drawn one will
        spread = op["resistors"]["RC1"] / design.resistors["RC1"].ohms
        for side in ("n", "p"):
            found = crossings(frequencies, loop_gain(design, op, tables, "cm", side, frequencies, ohms * spread))
            for _, margin in found:
                least = min(least, margin)
    return least


def solve_degeneration(design, ops, corner_tables, target, frequencies):
    """The least CMFB source resistor, and so the largest loop transconductance, that keeps the common-mode
    phase margin at the target at every case given.

    The margin peaks at a middle resistor: below it the crossover runs into the loop's poles, and above it the
    shared bias lines carry a loop of their own. The search takes the peak on a grid and halves the step
    between it and the lowest resistor of the grid that still keeps the target."""
    grid = [DEGENERATION_LOW * (DEGENERATION_HIGH / DEGENERATION_LOW) ** (index / (DEGENERATION_STEPS - 1))
            for index in range(DEGENERATION_STEPS)]
    found = [common_mode_margin(design, ops, corner_tables, frequencies, ohms) for ohms in grid]
    peak = max(range(len(grid)), key=lambda index: found[index])
    if found[peak] < target:
        raise SizingError(f"the common-mode loop keeps at most {found[peak]:.1f} deg of margin, with "
                          f"{grid[peak]:.0f} Ohm, against {target:g} deg")
    lowest = peak
    while lowest > 0 and found[lowest - 1] >= target:
        lowest -= 1
    if lowest == 0:
        return grid[0]
    low, high = grid[lowest - 1], grid[lowest]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if common_mode_margin(design, ops, corner_tables, frequencies, middle) >= target:
            high = middle
        else:
            low = middle
        if high / low < 1.002:
            break
    return high
