import math

from gonsa.csa.devices import (CASCODE_N_LENGTH, CMFB_DEVICE, CMFB_GM_ID, CMFB_LENGTH, FAMILIES, FOLLOWER_N,
                               FOLLOWER_P, MIRROR_DEVICE, MIRROR_GM_ID, MIRROR_LENGTH, PAIR_DEVICE, PAIR_LENGTH,
                               REFERENCE_UNITS, REPLICA_SHARE, RESISTOR_KINDS, SINK_UNIT_BRANCHES, UNIT_WIDTH,
                               Capacitor, Design, SizedResistor, SizingError, Transistor, even_units,
                               family_length, finger_width, units_for)


# sink drop and saturation margins
SINK_DROP = 0.20
SINK_ROOM = 0.12
LOAD_ROOM = 0.15

# slewing current margin
SLEW_FACTOR = 1.4

# first cm crossover guess
CM_CROSSOVER = 60e6

# The resistor of each bias line filter sets the time constant with its gates and capacitors together, and the
# capacitors bring each line to a least capacitance, since at a fixed time constant the resistor's own noise
# falls as the capacitance rises.
FILTER_TAU = 1.5e-6
FILTER_CAPACITANCE = 12e-12
FILTER_FARADS = 1.6e-12

# The gates' capacitance is read at one drain voltage, since the drain voltage hardly moves it.
FILTER_GATE_VDS = 0.5

# tag, line, filtered line, rail, current and users
FILTERS = (
    ("T", "VBN", "VBNT", "VSS", "cmfb_sink", "CMFB tails"),
    ("N", "VBN", "VBNF", "VSS", "follower", "follower sink"),
    ("L", "VBP", "VBPL", "VDD", "cascode", "loads"),
    ("P", "VBP", "VBPF", "VDD", "follower", "follower load"),
    ("S", "VBNS", "VBNSF", "VSS", "sink", "sinks"),
)

# output capacitance besides Cf
OUTPUT_ESTIMATE = 0.25e-12


def slew_currents(spec, output_capacitance):
    swing = spec.rows["max_charge"] * 1e-15 / (2 * spec.cf)
    rate = swing / spec.step_rise
    return SLEW_FACTOR * (spec.cf + output_capacitance) * rate, SLEW_FACTOR * spec.cl * rate


def round_up(current, step):
    return step * math.ceil(current / step - 1e-9)


def quantum(spec):
    return spec.ibias / 2


def budget_split(spec, cascode, follower, bias):
    """The pair's current per side that the budget leaves, on the step that keeps every mirror whole."""
    step = quantum(spec) / spec.ratio
    left = spec.current - 2 * cascode - 2 * follower - bias
    pair = left / (2 * (1 + 2 * spec.ratio))
    return step * math.floor(pair / step + 1e-9)


def bias_current(spec):
    unit = quantum(spec)
    return spec.ibias + REFERENCE_UNITS * unit + SINK_UNIT_BRANCHES * REFERENCE_UNITS * unit + unit + unit


def unit_current(spec, family):
    return (SINK_UNIT_BRANCHES if family == "sink" else 1) * quantum(spec)


def family_lengths(spec, tables):
    lengths = {}
    for family, (device, target, reason) in FAMILIES.items():
        if target is None:
            lengths[family] = (CASCODE_N_LENGTH, None)
        else:
            lengths[family] = family_length(tables, device, target, unit_current(spec, family))
    return lengths


def build(spec, passives, tables, vocm, cascode, follower, pair_gm_id, lengths, pair_current=None, cmfb_ohms=None):
    """Size every device at the design point for a given VOCM, branch currents and pair gm/ID, with the CMFB
    degeneration given or a first estimate of it."""
    unit = quantum(spec)
    vdd = spec.vdd
    bias = bias_current(spec)
    if pair_current is None:
        pair_current = budget_split(spec, cascode, follower, bias)
    if pair_current <= 0:
        raise SizingError(f"the current budget of {spec.current * 1e3:.3f} mA leaves nothing for the input pair "
                          f"after {2 * (cascode + follower) * 1e3 + bias * 1e3:.3f} mA of cascodes, followers and bias")
    tail = 2 * pair_current
    sink = pair_current + cascode
    cmfb_sink = spec.ratio * pair_current
    design = Design(vdd, vocm, {
        "pair": pair_current, "tail": tail, "sink": sink, "cascode": cascode, "follower": follower,
        "cmfb_sink": cmfb_sink, "m25": spec.ratio * tail, "bias": bias, "unit": unit, "reference": spec.ibias,
        "supply": tail * (1 + 2 * spec.ratio) + 2 * cascode + 2 * follower + bias,
    })
    design.targets.update(pair_gm_id=pair_gm_id, detector=spec.cd, balance=spec.balance, load=spec.cl)
    add = design.add

    def family_rule(family, extra=""):
        device, target, reason = FAMILIES[family]
        length, reached = lengths[family]
        text = f"{reason}; "
        if reached is not None:
            text += (f"L = {length:g} um gives gm/ID {reached:.1f} against {target:g} at "
                     f"{unit_current(spec, family) * 1e6:g} uA a unit")
        else:
            text += f"L = {length:g} um for gm ro"
        return text + extra

    # degenerated sinks and their replica
    sink_device, _, _ = FAMILIES["sink"]
    sink_length = lengths["sink"][0]
    sink_units = int(round(sink / (SINK_UNIT_BRANCHES * unit)))
    if abs(sink_units * SINK_UNIT_BRANCHES * unit - sink) > 1e-12:
        raise SizingError(f"the sink current {sink * 1e6:g} uA is not a whole number of units")
    rs_ohms = SINK_DROP / sink
    for name, drain, source in (("M3", "F1", "S3"), ("M4", "F2", "S4")):
        add(Transistor(name, sink_device, sink_length, sink_units, drain, "VBNSF", source, "VSS", "sink",
                       family_rule("sink", f"; {sink_units} units for {sink * 1e3:.3f} mA")))
    for name, plus in (("R3", "S3"), ("R4", "S4")):
        add(SizedResistor(name, RESISTOR_KINDS["rs"], rs_ohms, passives.length_for(RESISTOR_KINDS["rs"], rs_ohms),
                          plus, "VSS", "sink degeneration",
                          f"{SINK_DROP:g} V at {sink * 1e3:.3f} mA, so that the sink's noise is set mostly by the "
                          f"resistor"))
    probe = design.transistors["M3"]
    point = tables.at_current(probe, sink, 0.3, SINK_DROP)
    for _ in range(4):
        fold = SINK_DROP + point["vdsat"] + SINK_ROOM
        point = tables.at_current(probe, sink, fold - SINK_DROP, SINK_DROP)
    fold = SINK_DROP + point["vdsat"] + SINK_ROOM
    design.targets["fold"] = fold
    add(Transistor("MB5", sink_device, sink_length, REFERENCE_UNITS, "DB5", "VBNS", "SB5", "VSS", "sink replica",
                   f"{REFERENCE_UNITS} units of the sinks, so the sinks carry {sink_units / REFERENCE_UNITS:g} times "
                   f"its current"))
    replica_ohms = rs_ohms * sink_units / REFERENCE_UNITS
    add(SizedResistor("RB5", RESISTOR_KINDS["replica"], replica_ohms,
                      passives.length_for(RESISTOR_KINDS["replica"], replica_ohms), "SB5", "VSS",
                      "sink replica degeneration",
                      f"R3 times {sink_units / REFERENCE_UNITS:g} and of R3's kind, so the replica's drop equals the "
                      f"sinks' over resistor corners"))

    # NMOS cascodes and their replica
    cascode_units = int(round(cascode / unit))
    device = FAMILIES["ncascode"][0]
    for name, drain, source in (("M6", "VON1", "F1"), ("M7", "VOP1", "F2")):
        add(Transistor(name, device, CASCODE_N_LENGTH, cascode_units, drain, "VCN", source, "VSS", "NMOS cascode",
                       family_rule("ncascode", f"; {cascode_units} units for {cascode * 1e3:.3f} mA")))
    replica_cascode = SINK_UNIT_BRANCHES * REFERENCE_UNITS
    add(Transistor("MB5C", device, CASCODE_N_LENGTH, replica_cascode, "VBNS", "VCN", "DB5", "VSS",
                   "sink replica cascode", f"{replica_cascode} units of the cascodes, so that the sink replica's "
                   f"drain sits at the fold nodes' level"))
    add(Transistor("MB7", device, CASCODE_N_LENGTH, 1, "VCN", "VCN", "SB7", "VSS", "NMOS cascode bias",
                   "one unit of the cascodes on a resistor that drops the fold-node voltage"))
    fold_ohms = fold / unit
    add(SizedResistor("RB7", RESISTOR_KINDS["fold"], fold_ohms,
                      passives.length_for(RESISTOR_KINDS["fold"], fold_ohms), "SB7", "VSS", "fold-node bias",
                      f"{fold:.3f} V at {unit * 1e6:g} uA: the sinks' drop, Vdsat and {SINK_ROOM * 1e3:g} mV"))

    # PMOS loads, cascodes and bias
    load_device, _, _ = FAMILIES["pbias"]
    load_length = lengths["pbias"][0]
    for name, drain in (("M8", "X1"), ("M9", "X2")):
        add(Transistor(name, load_device, load_length, cascode_units, drain, "VBPL", "VDD", "VDD", "PMOS load",
                       family_rule("pbias", f"; {cascode_units} units for {cascode * 1e3:.3f} mA")))
    load_point = tables.at_current(design.transistors["M8"], cascode, 0.4, 0.0)
    load_drop = load_point["vdsat"] + LOAD_ROOM
    pcascode_device, _, _ = FAMILIES["pcascode"]
    pcascode_length = lengths["pcascode"][0]
    for name, drain, source in (("M10", "VON1", "X1"), ("M11", "VOP1", "X2")):
        add(Transistor(name, pcascode_device, pcascode_length, cascode_units, drain, "VCP", source, "VDD",
                       "PMOS cascode", family_rule("pcascode", f"; {cascode_units} units")))
    add(Transistor("MB9", pcascode_device, pcascode_length, 1, "VCP", "VCP", "SB9", "VDD", "PMOS cascode bias",
                   "one unit of the PMOS cascodes under a resistor that drops the loads' VSD"))
    load_ohms = load_drop / unit
    add(SizedResistor("RB9", RESISTOR_KINDS["load"], load_ohms,
                      passives.length_for(RESISTOR_KINDS["load"], load_ohms), "VDD", "SB9", "load bias",
                      f"{load_drop:.3f} V at {unit * 1e6:g} uA: the loads' Vdsat and {LOAD_ROOM * 1e3:g} mV"))
    design.targets["load_drop"] = load_drop

    # input pair
    source_gate = 0.4
    for _ in range(6):
        tail_node = vocm + source_gate
        point = tables.point(PAIR_DEVICE, PAIR_LENGTH, tail_node - fold, vdd - tail_node, gm_id=pair_gm_id,
                            noise=True)
        source_gate = point["vgs"]
    pair_width = pair_current / point["id_w"]
    pair_units = even_units(pair_width)
    gm_pair = pair_gm_id * pair_current
    fingers_width, bound = finger_width(gm_pair, point["gamma"], PAIR_LENGTH, pair_units * UNIT_WIDTH)
    for name, gate, drain in (("M1", "INP", "F1"), ("M2", "INN", "F2")):
        add(Transistor(name, PAIR_DEVICE, PAIR_LENGTH, pair_units, drain, gate, "TAIL", "VDD", "input pair",
                       f"lvt at the shortest length for headroom (R1); gm/ID {pair_gm_id:g} at "
                       f"{pair_current * 1e3:.3f} mA "
                       f"chosen for the least ENC at ss_hot gives {pair_width:.0f} um, {pair_units} units; the gate "
                       f"rule allows fingers up to {bound:.2f} um", finger_width=fingers_width))
    design.targets["tail_node"] = vocm + source_gate

    # tail mirror and drain replica
    tail_vsd = vdd - design.targets["tail_node"]
    point = tables.point(MIRROR_DEVICE, MIRROR_LENGTH, tail_vsd, 0.0, gm_id=MIRROR_GM_ID)
    tail_width = tail / point["id_w"]
    m25_units = max(1, int(round(spec.ratio * tail_width / UNIT_WIDTH)))
    tail_units = int(round(m25_units / spec.ratio))
    if abs(m25_units / tail_units - spec.ratio) > 0.01 * spec.ratio:
        raise SizingError(f"the ratio {spec.ratio:g} is not met by whole units of M25 and M5 "
                          f"({m25_units}:{tail_units})")
    add(Transistor("M5", MIRROR_DEVICE, MIRROR_LENGTH, tail_units, "TAIL", "TAILG", "VDD", "VDD", "tail",
                   f"gm/ID {MIRROR_GM_ID:g} at tt, VSG5 {point['vgs']:.3f} V against VSD5 {tail_vsd:.3f} V; "
                   f"{tail_units} units for {tail * 1e3:.3f} mA"))
    add(Transistor("M25", MIRROR_DEVICE, MIRROR_LENGTH, m25_units, "D25", "CMFB", "VDD", "VDD", "CMFB diode",
                   f"{spec.ratio:g} of M5 in units, for Ids25/Ids5 = {spec.ratio:g}"))
    add(Transistor("M28", MIRROR_DEVICE, MIRROR_LENGTH, m25_units, "CMD", "CMD", "VDD", "VDD", "outer drain diode",
                   "M25's size, so that the sensing devices on the output side see the drain voltage of those on "
                   "VOCM"))
    replica_units = max(1, int(round(REPLICA_SHARE * pair_units)))
    add(Transistor("MR", PAIR_DEVICE, PAIR_LENGTH, replica_units, "CMFB", "VOCM", "D25", "VDD", "drain replica",
                   f"the pair's device at {replica_units} units with its gate at VOCM, so that M25's drain sits at "
                   f"the tail node's level over corners and supply"))

    # CMFB sensing pairs and tails
    cmfb_point = None
    source = vocm - 0.5
    for _ in range(5):
        cmfb_point = tables.point(CMFB_DEVICE, CMFB_LENGTH, vdd - source, source, gm_id=CMFB_GM_ID)
        source = vocm - cmfb_point["vgs"]
    cmfb_units = units_for(cmfb_sink / cmfb_point["id_w"])
    for name, drain, gate, source_node in (("M21", "CMD", "VON1", "C1"), ("M22", "CMFB", "VOCM", "C2"),
                                           ("M23", "CMFB", "VOCM", "C3"), ("M24", "CMD", "VOP1", "C4")):
        add(Transistor(name, CMFB_DEVICE, CMFB_LENGTH, cmfb_units, drain, gate, source_node, "VSS", "CMFB pair",
                       f"lvt, gm/ID {CMFB_GM_ID:g} at {cmfb_sink * 1e3:.3f} mA, {cmfb_units} units"))
    nbias_device, _, _ = FAMILIES["nbias"]
    nbias_length = lengths["nbias"][0]
    tail_units_cmfb = int(round(cmfb_sink / unit))
    for name, drain in (("M26A", "C1"), ("M26B", "C2"), ("M27A", "C3"), ("M27B", "C4")):
        add(Transistor(name, nbias_device, nbias_length, tail_units_cmfb, drain, "VBNT", "VSS", "VSS", "CMFB tail",
                       family_rule("nbias", f"; {tail_units_cmfb} units for {cmfb_sink * 1e3:.3f} mA")))
    design.targets["cmfb_source"] = source

    # CMFB degeneration
    output = spec.cf * spec.cd / (spec.cf + spec.cd) + OUTPUT_ESTIMATE
    gm = cmfb_units * cmfb_point["gm_id"] * cmfb_point["id_w"] * UNIT_WIDTH
    ohms = max(1 / (math.pi * CM_CROSSOVER * output) - 2 / gm, 100.0) if cmfb_ohms is None else cmfb_ohms
    for name, plus, minus in (("RC1", "C1", "C2"), ("RC2", "C3", "C4")):
        add(SizedResistor(name, RESISTOR_KINDS["cmfb"], ohms, passives.length_for(RESISTOR_KINDS["cmfb"], ohms),
                          plus, minus, "CMFB degeneration", "first estimate" if cmfb_ohms is None else "given"))

    # followers
    for name, (device, length, target), gate, drain, source_node, body, load_name in (
            ("MFN", FOLLOWER_N, "VOP1", "VDD", "OUTP", "VSS", "MSN"),
            ("MFP", FOLLOWER_P, "VON1", "VSS", "OUTN", "OUTN", "MLP")):
        shift = 0.5
        for _ in range(5):
            if name == "MFN":
                point = tables.point(device, length, vdd - (vocm - shift), vocm - shift, gm_id=target)
            else:
                point = tables.point(device, length, vocm + shift, 0.0, gm_id=target)
            shift = point["vgs"]
        units = units_for(follower / point["id_w"])
        add(Transistor(name, device, length, units, drain, gate, source_node, body, "source follower",
                       f"gm/ID {target:g} at {follower * 1e3:.3f} mA, {units} units"))
        family = "nbias" if name == "MFN" else "pbias"
        load_units = int(round(follower / unit))
        family_device, _, _ = FAMILIES[family]
        if name == "MFN":
            add(Transistor(load_name, family_device, lengths[family][0], load_units, source_node, "VBNF", "VSS", "VSS",
                           "follower sink", family_rule(family, f"; {load_units} units")))
        else:
            add(Transistor(load_name, family_device, lengths[family][0], load_units, source_node, "VBPF", "VDD", "VDD",
                           "follower load", family_rule(family, f"; {load_units} units")))

    # bias branches
    add(Transistor("MB1", nbias_device, nbias_length, int(round(spec.ibias / unit)), "VBN", "VBN", "VSS", "VSS",
                   "reference diode", "the reference, one unit for each branch current"))
    add(Transistor("MB2", nbias_device, nbias_length, REFERENCE_UNITS, "VBP", "VBN", "VSS", "VSS", "bias mirror",
                   "feeds the PMOS reference diode"))
    add(Transistor("MB3", load_device, load_length, REFERENCE_UNITS, "DB3", "VBP", "VDD", "VDD",
                   "PMOS reference diode", f"{REFERENCE_UNITS} units of the loads"))
    add(Transistor("MB3C", pcascode_device, pcascode_length, REFERENCE_UNITS, "VBP", "VCP", "DB3", "VDD",
                   "PMOS reference cascode", "the reference's drain at the loads' level"))
    add(Transistor("MB4", load_device, load_length, SINK_UNIT_BRANCHES * REFERENCE_UNITS, "DB4", "VBP", "VDD", "VDD",
                   "bias mirror",
                   "feeds the sink replica"))
    add(Transistor("MB4C", pcascode_device, pcascode_length, SINK_UNIT_BRANCHES * REFERENCE_UNITS, "VBNS", "VCP",
                   "DB4", "VDD", "bias mirror cascode", "MB4's drain at the loads' level"))
    add(Transistor("MB6", load_device, load_length, 1, "VCN", "VBP", "VDD", "VDD", "bias mirror",
                   "feeds the NMOS cascode bias"))
    add(Transistor("MB8", nbias_device, nbias_length, 1, "VCP", "VBN", "VSS", "VSS", "bias mirror",
                   "draws the PMOS cascode bias"))

    # bias line filters
    side = passives.side_for(FILTER_FARADS)
    for tag, line, filtered, rail, current, users in FILTERS:
        gates = sum(device.units * tables.at_current(device, design.currents[current], FILTER_GATE_VDS)["cgg"]
                    for device in design.transistors.values() if device.gate == filtered)
        count = max(1, math.ceil((FILTER_CAPACITANCE - gates) / FILTER_FARADS - 1e-9))
        ohms = FILTER_TAU / (gates + count * FILTER_FARADS)
        length = passives.length_for(RESISTOR_KINDS["filter"], ohms)
        add(SizedResistor(f"RF{tag}", RESISTOR_KINDS["filter"], ohms, length, line, filtered,
                          f"{users} bias filter",
                          f"{ohms / 1e3:.0f} kOhm with {gates * 1e12:.1f} pF of gates and {count} capacitor"
                          f"{'s' * (count > 1)} of {FILTER_FARADS * 1e12:g} pF, {FILTER_TAU * 1e6:g} us, puts the "
                          f"corner of {line}'s noise far below the shaper's band"))
        for index in range(1, count + 1):
            add(Capacitor(f"CF{tag}{index}", FILTER_FARADS, side, filtered, rail, f"{users} bias filter",
                          f"cap_mim_m3_1, {side:g} um square"))

    # feedback networks
    side = passives.side_for(spec.cf)
    for name, top, bottom in (("CF1", "FBP", "VON1"), ("CF2", "FBN", "VOP1")):
        add(Capacitor(name, spec.cf, side, top, bottom, "feedback capacitor",
                      f"cap_mim_m3_1, {side:g} um square for {spec.cf * 1e12:g} pF, top plate to the input side"))
    rf_length = passives.length_for(RESISTOR_KINDS["feedback"], spec.rf)
    for name, plus, minus in (("RF1", "FBP", "VON1"), ("RF2", "FBN", "VOP1")):
        add(SizedResistor(name, RESISTOR_KINDS["feedback"], spec.rf, rf_length, plus, minus, "feedback resistor",
                          f"res_xhigh_po_0p35, {rf_length:g} um for {spec.rf / 1e3:g} kOhm"))
    return design
