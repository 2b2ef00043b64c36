import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from gonsa import kit
from gonsa.lookup import BOLTZMANN, TableError, load
from gonsa.passives import RESISTORS
from gonsa.network import (Network, NetworkError, crossings, enc_electrons, frequency_grid, phase_margin,
                           poles as network_poles)
from gonsa.spec import Corner
from gonsa.tables import FINGER_WIDTH, FINGERS

# every device is made of the tables' unit
UNIT_WIDTH = FINGER_WIDTH * FINGERS
POLY_SHEET = 48.2
GATE_NOISE_SHARE = 0.05

# the bias branches carry half the reference each, and every mirror family is made of units that
# carry one branch current, so that all mirror ratios are whole numbers of units; the sinks' family carries two branch currents a unit, since at one its replica would be too narrow
SINK_UNIT_BRANCHES = 2

# design choices of the plan's circuit, as (device, gm/ID target, reason) for each mirror family, whose
# length is chosen from the tables at its unit current; the NMOS cascodes have a fixed length instead
PAIR_DEVICE = "pfet_01v8_lvt"
PAIR_LENGTH = 0.35
MIRROR_DEVICE = "pfet_01v8_lvt"
MIRROR_LENGTH = 0.5
FAMILIES = {
    "nbias": ("nfet_01v8", 14.0, "CMFB tails, follower sink and the NMOS bias mirrors: long for matching"),
    "pbias": ("pfet_01v8", 8.0, "PMOS loads and bias mirrors: low gm/ID, since the loads' noise adds to the input"),
    "sink": ("nfet_01v8", 11.0, "degenerated sinks: low gm/ID for low noise with saturation above the resistor"),
    "ncascode": ("nfet_01v8", None, "NMOS cascodes: low Vdsat for the output swing"),
    "pcascode": ("pfet_01v8", 14.0, "PMOS cascodes: high gm/ID, so that their gate bias leaves room under it"),
}
CASCODE_N_LENGTH = 1.0
CMFB_DEVICE = "nfet_01v8_lvt"
CMFB_LENGTH = 0.5
CMFB_GM_ID = 16.0
FOLLOWER_N = ("nfet_01v8_lvt", 0.5, 16.0)
FOLLOWER_P = ("pfet_01v8_lvt", 0.35, 14.0)

# the sink resistors' drop and the room the sinks and loads keep above saturation at the design point
SINK_DROP = 0.20
SINK_ROOM = 0.12
LOAD_ROOM = 0.15

# slewing at the largest charge: the branch currents are this many times what the capacitances need
SLEW_FACTOR = 1.4

# the first estimate of the common-mode crossover, before the degeneration is solved at every corner
CM_CROSSOVER = 60e6

# the follower bias filters: xhigh poly carries no current there, and three of the largest MIM squares
FILTER_OHMS = 2e6
FILTER_FARADS = 1.6e-12
FILTER_COUNT = 3

RESISTOR_KINDS = {
    "filter": "xhigh_po_0p35",
    "rs": "high_po_5p73",
    "replica": "high_po_0p35",
    "cmfb": "high_po_0p35",
    "fold": "high_po_0p35",
    "load": "high_po_0p35",
    "feedback": "xhigh_po_0p35",
}

DESIGN_CORNER = Corner("design", "tt", 1.8, 27.0)


class SizingError(Exception):
    pass


@dataclass
class Transistor:
    name: str
    device: str
    length: float
    units: int
    drain: str
    gate: str
    source: str
    body: str
    role: str
    rule: str = ""
    finger_width: float = FINGER_WIDTH

    @property
    def width(self):
        return self.units * UNIT_WIDTH

    @property
    def polarity(self):
        return kit.device(self.device).polarity


@dataclass
class Resistor:
    name: str
    kind: str
    ohms: float
    length: float
    plus: str
    minus: str
    role: str
    rule: str = ""


@dataclass
class Capacitor:
    name: str
    farads: float
    side: float
    top: str
    bottom: str
    role: str
    rule: str = ""


@dataclass
class Design:
    vdd: float
    vocm: float
    currents: dict
    transistors: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    targets: dict = field(default_factory=dict)

    def add(self, element):
        group = {Transistor: self.transistors, Resistor: self.resistors, Capacitor: self.capacitors}[type(element)]
        if element.name in group:
            raise SizingError(f"the sizing made {element.name} twice")
        group[element.name] = element
        return element


def table_corner(case):
    for corner in kit.CORNERS.values():
        if corner.process == case.process and abs(corner.temp - case.temp) < 1e-9:
            return corner.name
    raise SizingError(f"no table is built for {case.process} at {case.temp:g} C (case {case.name})")


class Bench:
    """The tables and passives at one case, with the few solves the sizing needs."""

    def __init__(self, case, passives, tables):
        self.case = case
        self.passives = passives
        self.tables = tables
        self.corner = table_corner(case)
        self.kelvin = case.temp + 273.15
        self.loaded = {}

    def table(self, device):
        if device not in self.loaded:
            try:
                self.loaded[device] = load(device, self.corner, root=str(self.tables))
            except (TableError, kit.KitError) as error:
                raise SizingError(str(error)) from None
        return self.loaded[device]

    def point(self, device, length, vds, vsb, noise=False, strict=False, **bias):
        """A device's table point. VDS and VSB are taken on a 10 uV step so that repeated solves share their
        splines. While a solve searches, a bias beyond the table is held at its edge; a strict point, as
        the operating point's final one is, stops there instead."""
        if not strict:
            vds = min(max(vds, 0.011), 1.8)
            vsb = min(max(vsb, 0.0), 1.2)
        vds = round(vds, 5)
        vsb = round(vsb, 5)
        try:
            return self.table(device).point(length, vds, vsb, noise=noise, **bias)
        except TableError as error:
            raise SizingError(f"{device} at L = {length:g} um, VDS {vds:.3f} V, VSB {vsb:.3f} V, "
                              f"{self.case.name}: {error}") from None

    def at_current(self, transistor, current, vds, vsb=0.0, noise=False):
        return self.point(transistor.device, transistor.length, vds, vsb, noise=noise,
                          id_w=current / transistor.width)

    def at_vgs(self, transistor, vgs, vds, vsb=0.0, noise=False):
        point = self.point(transistor.device, transistor.length, vds, vsb, noise=noise, vgs=vgs)
        return point, point["id_w"] * transistor.width

    def diode(self, transistor, current, vsb=0.0):
        vgs = 0.6
        for _ in range(30):
            point = self.at_current(transistor, current, vgs, vsb)
            if abs(point["vgs"] - vgs) < 1e-6:
                break
            vgs = point["vgs"]
        return point

    def resistance(self, resistor):
        return self.passives.resistance(resistor.kind, resistor.length, self.case.res, self.case.temp)

    def capacitance(self, capacitor):
        return self.passives.capacitance(capacitor.side, capacitor.side, self.case.cap, self.case.temp)

    def thermal(self):
        return 4 * BOLTZMANN * self.kelvin


def units_for(width):
    return max(1, int(round(width / UNIT_WIDTH)))


def even_units(width):
    return max(2, 2 * int(math.ceil(width / UNIT_WIDTH / 2)))


def family_length(bench, device, target, unit_current):
    """The table length whose gm/ID at the family's unit current lies nearest the family's target."""
    best = None
    for length in kit.device(device).lengths:
        try:
            point = bench.point(device, length, 0.5, 0.0, id_w=unit_current / UNIT_WIDTH)
        except SizingError:
            continue
        distance = abs(point["gm_id"] - target)
        if best is None or distance < best[0]:
            best = (distance, length, point["gm_id"])
    if best is None:
        raise SizingError(f"{device} reaches no gm/ID near {target:g} at {unit_current * 1e6:g} uA a unit")
    return best[1], best[2]


def finger_width(gm, gamma, length, width):
    """The finger of the tables' unit, if its distributed gate resistance stays within its share of the
    channel noise; a narrower finger would not divide the unit into whole fingers of the tables."""
    bound = math.sqrt(GATE_NOISE_SHARE * gamma / gm * 3 * length * width / POLY_SHEET)
    if bound < FINGER_WIDTH:
        raise SizingError(f"the gate-resistance rule allows fingers of {bound:.2f} um, narrower than the "
                          f"{FINGER_WIDTH:g} um fingers of the tables' unit")
    return FINGER_WIDTH, bound


def gate_resistance(transistor):
    fingers = transistor.width / transistor.finger_width
    return POLY_SHEET * transistor.finger_width / (3 * transistor.length * fingers)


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
    return spec.ibias + unit + SINK_UNIT_BRANCHES * unit + unit + unit


def unit_current(spec, family):
    return (SINK_UNIT_BRANCHES if family == "sink" else 1) * quantum(spec)


def family_lengths(spec, bench):
    lengths = {}
    for family, (device, target, reason) in FAMILIES.items():
        if target is None:
            lengths[family] = (CASCODE_N_LENGTH, None)
        else:
            lengths[family] = family_length(bench, device, target, unit_current(spec, family))
    return lengths


def build(spec, passives, bench, vocm, cascode, follower, pair_gm_id, lengths, pair_current=None):
    """Size every device at the design point for a given VOCM, branch currents and pair gm/ID."""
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
        add(Transistor(name, sink_device, sink_length, sink_units, drain, "VBNS", source, "VSS", "sink",
                       family_rule("sink", f"; {sink_units} units for {sink * 1e3:.3f} mA")))
    for name, plus in (("R3", "S3"), ("R4", "S4")):
        add(Resistor(name, RESISTOR_KINDS["rs"], rs_ohms, passives.length_for(RESISTOR_KINDS["rs"], rs_ohms),
                     plus, "VSS", "sink degeneration",
                     f"{SINK_DROP:g} V at {sink * 1e3:.3f} mA, so that the sink's noise is set mostly by the resistor"))
    probe = design.transistors["M3"]
    point = bench.at_current(probe, sink, 0.3, SINK_DROP)
    for _ in range(4):
        fold = SINK_DROP + point["vdsat"] + SINK_ROOM
        point = bench.at_current(probe, sink, fold - SINK_DROP, SINK_DROP)
    fold = SINK_DROP + point["vdsat"] + SINK_ROOM
    design.targets["fold"] = fold
    add(Transistor("MB5", sink_device, sink_length, 1, "VBNS", "VBNS", "SB5", "VSS", "sink replica",
                   f"one unit of the sinks, so the sinks carry {sink_units} times its current"))
    replica_ohms = rs_ohms * sink_units
    add(Resistor("RB5", RESISTOR_KINDS["replica"], replica_ohms,
                 passives.length_for(RESISTOR_KINDS["replica"], replica_ohms), "SB5", "VSS", "sink replica degeneration",
                 f"R3 times {sink_units}, so the replica's drop equals the sinks'"))

    # NMOS cascodes and their replica
    cascode_units = int(round(cascode / unit))
    device = FAMILIES["ncascode"][0]
    for name, drain, source in (("M6", "VON1", "F1"), ("M7", "VOP1", "F2")):
        add(Transistor(name, device, CASCODE_N_LENGTH, cascode_units, drain, "VCN", source, "VSS", "NMOS cascode",
                       family_rule("ncascode", f"; {cascode_units} units for {cascode * 1e3:.3f} mA")))
    add(Transistor("MB7", device, CASCODE_N_LENGTH, 1, "VCN", "VCN", "SB7", "VSS", "NMOS cascode bias",
                   "one unit of the cascodes on a resistor that drops the fold-node voltage"))
    fold_ohms = fold / unit
    add(Resistor("RB7", RESISTOR_KINDS["fold"], fold_ohms, passives.length_for(RESISTOR_KINDS["fold"], fold_ohms),
                 "SB7", "VSS", "fold-node bias", f"{fold:.3f} V at {unit * 1e6:g} uA: the sinks' drop, Vdsat and "
                 f"{SINK_ROOM * 1e3:g} mV"))

    # PMOS loads, cascodes and their replica
    load_device, _, _ = FAMILIES["pbias"]
    load_length = lengths["pbias"][0]
    for name, drain in (("M8", "X1"), ("M9", "X2")):
        add(Transistor(name, load_device, load_length, cascode_units, drain, "VBP", "VDD", "VDD", "PMOS load",
                       family_rule("pbias", f"; {cascode_units} units for {cascode * 1e3:.3f} mA")))
    load_point = bench.at_current(design.transistors["M8"], cascode, 0.4, 0.0)
    load_drop = load_point["vdsat"] + LOAD_ROOM
    pcascode_device, _, _ = FAMILIES["pcascode"]
    pcascode_length = lengths["pcascode"][0]
    for name, drain, source in (("M10", "VON1", "X1"), ("M11", "VOP1", "X2")):
        add(Transistor(name, pcascode_device, pcascode_length, cascode_units, drain, "VCP", source, "VDD",
                       "PMOS cascode", family_rule("pcascode", f"; {cascode_units} units")))
    add(Transistor("MB9", pcascode_device, pcascode_length, 1, "VCP", "VCP", "SB9", "VDD", "PMOS cascode bias",
                   "one unit of the PMOS cascodes under a resistor that drops the loads' VSD"))
    load_ohms = load_drop / unit
    add(Resistor("RB9", RESISTOR_KINDS["load"], load_ohms, passives.length_for(RESISTOR_KINDS["load"], load_ohms),
                 "VDD", "SB9", "load bias", f"{load_drop:.3f} V at {unit * 1e6:g} uA: the loads' Vdsat and "
                 f"{LOAD_ROOM * 1e3:g} mV"))
    design.targets["load_drop"] = load_drop

    # input pair
    source_gate = 0.4
    for _ in range(6):
        tail_node = vocm + source_gate
        point = bench.point(PAIR_DEVICE, PAIR_LENGTH, tail_node - fold, vdd - tail_node, gm_id=pair_gm_id,
                            noise=True)
        source_gate = point["vgs"]
    pair_width = pair_current / point["id_w"]
    pair_units = even_units(pair_width)
    gm_pair = pair_gm_id * pair_current
    fingers_width, bound = finger_width(gm_pair, point["gamma"], PAIR_LENGTH, pair_units * UNIT_WIDTH)
    for name, gate, drain in (("M1", "INP", "F1"), ("M2", "INN", "F2")):
        add(Transistor(name, PAIR_DEVICE, PAIR_LENGTH, pair_units, drain, gate, "TAIL", "VDD", "input pair",
                       f"lvt at the shortest length for headroom (R1); gm/ID {pair_gm_id:g} at {pair_current * 1e3:.3f} mA "
                       f"chosen for the least ENC at ss_hot gives {pair_width:.0f} um, {pair_units} units; the gate "
                       f"rule allows fingers up to {bound:.2f} um", finger_width=fingers_width))
    design.targets["tail_node"] = vocm + source_gate

    # tail mirror: M5's drain voltage is matched to the diode M25's
    tail_vsd = vdd - design.targets["tail_node"]
    point = bench.point(MIRROR_DEVICE, MIRROR_LENGTH, tail_vsd, 0.0, vgs=tail_vsd)
    tail_width = tail / point["id_w"]
    m25_units = max(1, int(round(spec.ratio * tail_width / UNIT_WIDTH)))
    tail_units = int(round(m25_units / spec.ratio))
    if abs(m25_units / tail_units - spec.ratio) > 0.01 * spec.ratio:
        raise SizingError(f"the ratio {spec.ratio:g} is not met by whole units of M25 and M5 ({m25_units}:{tail_units})")
    add(Transistor("M5", MIRROR_DEVICE, MIRROR_LENGTH, tail_units, "TAIL", "TAILG", "VDD", "VDD", "tail",
                   f"VSG5 equal to VSD5 = {tail_vsd:.3f} V at tt, so that M25's drain and M5's match; "
                   f"{tail_units} units for {tail * 1e3:.3f} mA"))
    add(Transistor("M25", MIRROR_DEVICE, MIRROR_LENGTH, m25_units, "CMFB", "CMFB", "VDD", "VDD", "CMFB diode",
                   f"{spec.ratio:g} of M5 in units, for Ids25/Ids5 = {spec.ratio:g}"))

    # common-mode sensing pairs and their split tails
    cmfb_point = None
    source = vocm - 0.5
    for _ in range(5):
        cmfb_point = bench.point(CMFB_DEVICE, CMFB_LENGTH, vdd - source, source, gm_id=CMFB_GM_ID)
        source = vocm - cmfb_point["vgs"]
    cmfb_units = units_for(cmfb_sink / cmfb_point["id_w"])
    for name, drain, gate, source_node in (("M21", "VDD", "VON1", "C1"), ("M22", "CMFB", "VOCM", "C2"),
                                           ("M23", "CMFB", "VOCM", "C3"), ("M24", "VDD", "VOP1", "C4")):
        add(Transistor(name, CMFB_DEVICE, CMFB_LENGTH, cmfb_units, drain, gate, source_node, "VSS", "CMFB pair",
                       f"lvt, gm/ID {CMFB_GM_ID:g} at {cmfb_sink * 1e3:.3f} mA, {cmfb_units} units"))
    nbias_device, _, _ = FAMILIES["nbias"]
    nbias_length = lengths["nbias"][0]
    tail_units_cmfb = int(round(cmfb_sink / unit))
    for name, drain in (("M26A", "C1"), ("M26B", "C2"), ("M27A", "C3"), ("M27B", "C4")):
        add(Transistor(name, nbias_device, nbias_length, tail_units_cmfb, drain, "VBN", "VSS", "VSS", "CMFB tail",
                       family_rule("nbias", f"; {tail_units_cmfb} units for {cmfb_sink * 1e3:.3f} mA")))
    design.targets["cmfb_source"] = source

    # a first degeneration from the estimated output capacitance, which the sizing later solves for
    output = spec.cf * spec.cd / (spec.cf + spec.cd) + OUTPUT_ESTIMATE
    gm = cmfb_units * cmfb_point["gm_id"] * cmfb_point["id_w"] * UNIT_WIDTH
    ohms = max(1 / (math.pi * CM_CROSSOVER * output) - 2 / gm, 100.0)
    for name, plus, minus in (("RC1", "C1", "C2"), ("RC2", "C3", "C4")):
        add(Resistor(name, RESISTOR_KINDS["cmfb"], ohms, passives.length_for(RESISTOR_KINDS["cmfb"], ohms), plus,
                     minus, "CMFB degeneration", "first estimate"))

    # followers
    for name, (device, length, target), gate, drain, source_node, body, load_name in (
            ("MFN", FOLLOWER_N, "VOP1", "VDD", "OUTP", "VSS", "MSN"),
            ("MFP", FOLLOWER_P, "VON1", "VSS", "OUTN", "OUTN", "MLP")):
        shift = 0.5
        for _ in range(5):
            if name == "MFN":
                point = bench.point(device, length, vdd - (vocm - shift), vocm - shift, gm_id=target)
            else:
                point = bench.point(device, length, vocm + shift, 0.0, gm_id=target)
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
    add(Transistor("MB2", nbias_device, nbias_length, 1, "VBP", "VBN", "VSS", "VSS", "bias mirror",
                   "feeds the PMOS reference diode"))
    add(Transistor("MB3", load_device, load_length, 1, "VBP", "VBP", "VDD", "VDD", "PMOS reference diode",
                   "one unit of the loads"))
    add(Transistor("MB4", load_device, load_length, SINK_UNIT_BRANCHES, "VBNS", "VBP", "VDD", "VDD", "bias mirror",
                   "feeds the sink replica"))
    add(Transistor("MB6", load_device, load_length, 1, "VCN", "VBP", "VDD", "VDD", "bias mirror",
                   "feeds the NMOS cascode bias"))
    add(Transistor("MB8", nbias_device, nbias_length, 1, "VCP", "VBN", "VSS", "VSS", "bias mirror",
                   "draws the PMOS cascode bias"))

    # the follower bias lines are filtered, since each feeds one output only and its noise is differential there
    filter_length = passives.length_for(RESISTOR_KINDS["filter"], FILTER_OHMS)
    filter_side = passives.side_for(FILTER_FARADS)
    for line, filtered, rail in (("VBN", "VBNF", "VSS"), ("VBP", "VBPF", "VDD")):
        add(Resistor(f"RF{line[2]}", RESISTOR_KINDS["filter"], FILTER_OHMS, filter_length, line, filtered,
                     "follower bias filter", f"{FILTER_OHMS / 1e6:g} MOhm with {FILTER_COUNT} capacitors of "
                     f"{FILTER_FARADS * 1e12:g} pF puts the corner of {line}'s noise far below the shaper's band"))
        for index in range(1, FILTER_COUNT + 1):
            add(Capacitor(f"CF{line[2]}{index}", FILTER_FARADS, filter_side, filtered, rail, "follower bias filter",
                          f"cap_mim_m3_1, {filter_side:g} um square"))

    # feedback networks
    side = passives.side_for(spec.cf)
    for name, top, bottom in (("CF1", "FBP", "VON1"), ("CF2", "FBN", "VOP1")):
        add(Capacitor(name, spec.cf, side, top, bottom, "feedback capacitor",
                      f"cap_mim_m3_1, {side:g} um square for {spec.cf * 1e12:g} pF, top plate to the input side"))
    rf_length = passives.length_for(RESISTOR_KINDS["feedback"], spec.rf)
    for name, plus, minus in (("RF1", "FBP", "VON1"), ("RF2", "FBN", "VOP1")):
        add(Resistor(name, RESISTOR_KINDS["feedback"], spec.rf, rf_length, plus, minus, "feedback resistor",
                     f"res_xhigh_po_0p35, {rf_length:g} um for {spec.rf / 1e3:g} kOhm"))
    return design


def settle(function, start, tolerance=1e-4, limit=40, what="a node"):
    """The fixed point of a node's update, by secant steps on the update's residual, which also
    converges where the plain iteration would swing."""
    previous, residual_previous = start, function(start) - start
    if abs(residual_previous) < tolerance:
        return previous + residual_previous
    value = previous + residual_previous
    for _ in range(limit):
        residual = function(value) - value
        if abs(residual) < tolerance:
            return value + residual
        slope = (residual - residual_previous) / (value - previous) if value != previous else -1.0
        step = -residual / slope if slope < -1e-3 or slope > 1e-3 else residual
        previous, residual_previous = value, residual
        value = value + max(-0.2, min(0.2, step))
    raise SizingError(f"{what} did not settle in {limit} steps")


def operating_point(design, bench):
    """Node voltages, currents and each device's table point at one case, from the reference current."""
    vdd = bench.case.vdd
    t = design.transistors
    r = {name: bench.resistance(resistor) for name, resistor in design.resistors.items()}
    nodes = {"VDD": vdd, "VSS": 0.0, "VOCM": design.vocm}
    points = {}
    currents = {}

    def diode(name, current, source=0.0, body=0.0):
        device = t[name]
        vsb = abs(source - body)
        point = bench.diode(device, current, vsb)
        points[name] = point
        currents[name] = current
        return point["vgs"]

    def mirror(name, vgs, vds, vsb=0.0):
        point, current = bench.at_vgs(t[name], vgs, vds, vsb)
        points[name] = point
        currents[name] = current
        return current

    # reference and PMOS reference
    nodes["VBN"] = diode("MB1", design.currents["reference"])
    nodes["VBP"] = vdd - 1.2

    def pmos_reference(vbp):
        current = mirror("MB2", nodes["VBN"], vbp)
        return vdd - diode("MB3", current)
    nodes["VBP"] = settle(pmos_reference, nodes["VBP"], what="VBP")
    vsg_p = vdd - nodes["VBP"]

    def replica_diode(mirror_name, diode_name, resistor_name, start, what):
        """A PMOS mirror into a unit replica diode on its resistor, settled at the diode's gate."""
        def update(gate):
            current = mirror(mirror_name, vsg_p, vdd - gate)
            drop = current * r[resistor_name]
            return drop + diode(diode_name, current, source=drop)
        gate = settle(update, start, what=what)
        return gate, currents[mirror_name] * r[resistor_name]

    # sink replica and NMOS cascode bias
    nodes["VBNS"], nodes["SB5"] = replica_diode("MB4", "MB5", "RB5", 0.9, "VBNS")
    nodes["VCN"], nodes["SB7"] = replica_diode("MB6", "MB7", "RB7", 1.1, "VCN")

    # PMOS cascode bias
    def pcascode(vcp):
        current = mirror("MB8", nodes["VBN"], vcp)
        drop = current * r["RB9"]
        return vdd - drop - diode("MB9", current, source=vdd - drop, body=vdd)
    nodes["VCP"] = settle(pcascode, 0.5, what="VCP")
    nodes["SB9"] = vdd - currents["MB8"] * r["RB9"]

    rcm = r.get("RC1", 0.0)

    def output(vo):
        # loads and PMOS cascodes
        def load_node(vx):
            current = mirror("M8", vsg_p, vdd - vx)
            point = bench.at_current(t["M10"], current, vx - vo, vdd - vx)
            points["M10"] = point
            currents["M10"] = current
            return nodes["VCP"] + point["vgs"]
        nodes["X1"] = settle(load_node, nodes.get("X1", vdd - design.targets["load_drop"]), what="the load node")
        load = currents["M8"]

        # NMOS cascode and fold node
        def fold_node(vf):
            point = bench.at_current(t["M6"], load, vo - vf, vf)
            points["M6"] = point
            currents["M6"] = load
            return nodes["VCN"] - point["vgs"]
        nodes["F1"] = settle(fold_node, nodes.get("F1", design.targets["fold"]), what="the fold node")
        vf = nodes["F1"]

        # degenerated sink
        sink = currents.get("M3", design.currents["sink"])
        for _ in range(40):
            drop = sink * r["R3"]
            point, found = bench.at_vgs(t["M3"], nodes["VBNS"] - drop, vf - drop, drop)
            step = (found - sink) / (1 + t["M3"].units * (point["gm"] + point["gmb"]) * r["R3"])
            sink += step
            if abs(step) < 2e-7:
                break
        else:
            raise SizingError("the sink current did not settle")
        points["M3"] = point
        currents["M3"] = sink
        nodes["S3"] = sink * r["R3"]
        pair = sink - load
        if pair <= 0:
            raise SizingError(f"the loads carry {load * 1e3:.3f} mA, more than the sinks' {sink * 1e3:.3f} mA")

        # input pair and tail
        def tail_node(vt):
            point = bench.at_current(t["M1"], pair, vt - vf, vdd - vt)
            points["M1"] = point
            return vo + point["vgs"]
        nodes["TAIL"] = settle(tail_node, nodes.get("TAIL", design.targets["tail_node"]), what="TAIL")
        currents["M1"] = pair
        tail = 2 * pair
        point = bench.at_current(t["M5"], tail, vdd - nodes["TAIL"], 0.0)
        points["M5"] = point
        currents["M5"] = tail
        nodes["CMFB"] = vdd - point["vgs"]
        m25 = mirror("M25", point["vgs"], point["vgs"])

        # sensing pairs with split tails
        sense = m25 / 2

        def sense_source(vs):
            point = bench.at_current(t["M22"], sense, nodes["CMFB"] - vs, vs)
            points["M22"] = point
            return design.vocm - point["vgs"]
        nodes["C2"] = settle(sense_source, nodes.get("C2", design.targets["cmfb_source"]), what="the CMFB source")
        tail_b = mirror("M26B", nodes["VBN"], nodes["C2"])
        through = tail_b - sense
        nodes["C1"] = nodes["C2"] + through * rcm
        tail_a = mirror("M26A", nodes["VBN"], nodes["C1"])
        # a pair that would turn off is held at a trace of current, so that the search stays defined
        other = max(tail_a + through, 1e-9)
        point = bench.at_current(t["M21"], other, vdd - nodes["C1"], nodes["C1"])
        points["M21"] = point
        currents["M21"] = other
        currents["M22"] = sense
        return nodes["C1"] + point["vgs"]

    # the balance is searched near VOCM first, and over 0.45 V either side only if it lies beyond
    def residual(value):
        return output(value) - value
    vo = None
    for reach in (0.06, 0.45):
        low, high = design.vocm - reach, design.vocm + reach
        if residual(low) * residual(high) <= 0:
            vo = brentq(residual, low, high, xtol=1e-5)
            break
    if vo is None:
        raise SizingError(f"the output common mode finds no balance within 0.45 V of VOCM at {bench.case.name}")
    output(vo)
    for name in ("VON1", "VOP1", "INP", "INN", "FBP", "FBN"):
        nodes[name] = vo
    nodes["TAILG"] = nodes["CMFB"]
    nodes["IBIAS"] = nodes["VBN"]
    nodes["VBNF"] = nodes["VBN"]
    nodes["VBPF"] = nodes["VBP"]
    for twin, name in (("M4", "M3"), ("M7", "M6"), ("M9", "M8"), ("M11", "M10"), ("M2", "M1"),
                       ("M24", "M21"), ("M23", "M22"), ("M27A", "M26A"), ("M27B", "M26B")):
        points[twin] = points[name]
        currents[twin] = currents[name]
    for twin, name in (("F2", "F1"), ("X2", "X1"), ("S4", "S3"), ("C4", "C1"), ("C3", "C2")):
        nodes[twin] = nodes[name]

    # followers
    def sink_node(outp):
        current = mirror("MSN", nodes["VBN"], outp)
        point = bench.at_current(t["MFN"], current, vdd - outp, outp)
        points["MFN"] = point
        currents["MFN"] = current
        return vo - point["vgs"]
    nodes["OUTP"] = settle(sink_node, vo - 0.5, what="OUTP")

    def load_node(outn):
        current = mirror("MLP", vsg_p, vdd - outn)
        point = bench.at_current(t["MFP"], current, outn, 0.0)
        points["MFP"] = point
        currents["MFP"] = current
        return vo + point["vgs"]
    nodes["OUTN"] = settle(load_node, vo + 0.5, what="OUTN")

    # every device again with its noise, at the bias found
    terminals = {}
    for name, device in t.items():
        d, g, s, b = (nodes[net] for net in (device.drain, device.gate, device.source, device.body))
        sign = device.polarity
        vgs, vds, vsb = sign * (g - s), sign * (d - s), sign * (s - b)
        terminals[name] = (vgs, vds, vsb)
        points[name] = bench.point(device.device, device.length, vds, vsb, noise=True, strict=True,
                                   id_w=currents[name] / device.width)
    supply = (currents["M5"] + 2 * currents["M8"] + currents["M25"] + 2 * currents["M21"] + currents["MFN"]
              + currents["MLP"] + design.currents["reference"] + currents["MB2"] + currents["MB4"] + currents["MB6"]
              + currents["MB8"])
    return {"nodes": nodes, "devices": points, "currents": currents, "terminals": terminals, "supply": supply,
            "resistors": r}


def half_network(design, op, bench, mode, side, rcm=None, open_loop=False):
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

    # degenerated sink as its output conductance and drain capacitance
    sink = p["M3"]
    units = t["M3"].units
    through = units * (sink["gm"] + sink["gmb"] + sink["gds"])
    net.conductance("F", "0", units * sink["gds"] / (1 + through * r["R3"]))
    net.capacitance("F", "0", units * sink["cdd"])

    net.transistor("O", "0", "F", "0", p["M6"], t["M6"].units)
    net.transistor("O", "0", "XL", "0", p["M10"], t["M10"].units)
    net.transistor("XL", "0", "0", "0", p["M8"], t["M8"].units)
    if not open_loop:
        net.capacitance("O", "X", bench.capacitance(design.capacitors["CF1"]))
        net.resistor("O", "X", r["RF1"])
    net.capacitance("X", "0", design.targets["detector"])

    # sensing pair of this side, its drain to M25 in the common-mode loop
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


def named_poles(design, op, bench, rcm=None):
    """The poles that the plan budgets: the output and the fold node in the differential loop, the tail node
    and the CMFB node in the common-mode loop, each the pole in whose mode its node takes the largest share."""
    found = {}
    for mode, held, names in (("diff", ("G",), {"O": "output", "F": "fold"}),
                              ("cm", ("TG",), {"T": "tail", "C": "cmfb"})):
        listed = network_poles(half_network(design, op, bench, mode, "n", rcm), held)
        unstable = [frequency for frequency, stable, _ in listed if not stable]
        if unstable:
            raise SizingError(f"the {mode} half-circuit has an unstable pole at {unstable[0]:.3g} Hz")
        for node, name in names.items():
            frequency, _, _ = max(listed, key=lambda item: (item[2][node], -item[0]))
            found[name] = frequency
    return found


def loop_gain(design, op, bench, mode, side, frequencies, rcm=None):
    net = half_network(design, op, bench, mode, side, rcm)
    if mode == "diff":
        volts = net.solve(frequencies, drive={"G": 1.0})
        return -volts["X"]
    volts = net.solve(frequencies, drive={"TG": 1.0})
    return -volts["C"]


def margins(design, op, bench, frequencies, rcm=None):
    found = {}
    for mode in ("diff", "cm"):
        worst = None
        for side in ("n", "p"):
            margin, crossover = phase_margin(frequencies, loop_gain(design, op, bench, mode, side, frequencies, rcm))
            if worst is None or margin < worst[0]:
                worst = (margin, crossover, side)
        found[mode] = worst
    return found


def open_loop_gain(design, op, bench):
    gains = []
    for side in ("n", "p"):
        net = half_network(design, op, bench, "diff", side, open_loop=True)
        volts = net.solve([10.0], drive={"G": 1.0})
        gains.append(abs(volts["OUT"][0]))
    return 20 * math.log10(sum(gains) / 2)


def common_mode_margin(design, ops, benches, frequencies, ohms):
    """The least common-mode phase margin over the given cases for one CMFB degeneration; a loop whose gain
    never reaches 0 dB counts as stable here, for the search only."""
    least = math.inf
    for op, bench in zip(ops, benches):
        for side in ("n", "p"):
            found = crossings(frequencies, loop_gain(design, op, bench, "cm", side, frequencies, ohms))
            for _, margin in found:
                least = min(least, margin)
    return least


def solve_degeneration(design, ops, benches, target, frequencies):
    """The least CMFB source resistor, and so the largest loop transconductance, that keeps the common-mode
    phase margin at the target at every case given."""
    low, high = 50.0, 2e5
    at_high = common_mode_margin(design, ops, benches, frequencies, high)
    if at_high < target:
        raise SizingError(f"the common-mode loop keeps only {at_high:.1f} deg of margin even with {high:g} Ohm")
    if common_mode_margin(design, ops, benches, frequencies, low) >= target:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        margin = common_mode_margin(design, ops, benches, frequencies, middle)
        if margin >= target:
            high = middle
        else:
            low = middle
        if high / low < 1.002:
            break
    return high


def drain_noise(point, units, frequencies):
    return units * (point["sid_white"] + point["sid_flicker"] / np.asarray(frequencies) ** point["flicker_exponent"])


def noise_shares(design, op, bench, frequencies, loop):
    """The output noise density of each contributor at the differential output, before the shaper.

    The loop gain rolls the closed-loop noise gain off above the crossover, where an ideal amplifier's
    would keep rising with the cascodes' noise."""
    t = design.transistors
    p = op["devices"]
    r = op["resistors"]
    thermal = bench.thermal()
    omega = 2 * math.pi * np.asarray(frequencies)
    gm1 = t["M1"].units * p["M1"]["gm"]
    cf = bench.capacitance(design.capacitors["CF1"])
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
    # followers and their bias lines, added at the outputs and referred back through the followers' gains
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
        held = sum(bench.capacitance(capacitor) for capacitor in design.capacitors.values()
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


def enc_figures(design, op, bench, spec, frequencies, loop):
    shares, charge_gain, decay = noise_shares(design, op, bench, frequencies, loop)
    parts = {name: enc_electrons(frequencies, density, charge_gain, spec.peaking, decay)
             for name, density in shares.items()}
    total = enc_electrons(frequencies, sum(shares.values()), charge_gain, spec.peaking, decay)
    extracted = enc_electrons(frequencies, sum(density for name, density in shares.items()
                                               if name != "gate resistance"), charge_gain, spec.peaking, decay)
    return {"enc_e": total, "enc_extracted_e": extracted, "enc_shares_e": parts}


def mismatch_sigma(coefficients, transistor):
    """The sigma of a device's threshold and of its current factor, from the measured coefficients."""
    area = transistor.width * transistor.length
    entry = coefficients.lookup(transistor.device, transistor.length)
    return entry["avt_mv_um"] * 1e-3 / math.sqrt(area), entry["abeta_pct_um"] * 1e-2 / math.sqrt(area)


def offset_figures(design, op, coefficients):
    """Input offset and common-mode error, as sigma over mismatch, from the Pelgrom coefficients."""
    t = design.transistors
    p = op["devices"]
    r = op["resistors"]
    c = op["currents"]

    def sigma(name):
        return mismatch_sigma(coefficients, t[name])

    def current_sigma(name):
        vt, beta = sigma(name)
        gm = t[name].units * p[name]["gm"]
        return math.hypot(gm * vt, c[name] * beta)

    gm1 = t["M1"].units * p["M1"]["gm"]
    vt1, beta1 = sigma("M1")
    sink = p["M3"]
    through = t["M3"].units * (sink["gm"] + sink["gmb"] + sink["gds"]) * r["R3"]
    resistor_sigma = coefficients.resistor(design.resistors["R3"])
    terms = {
        "pair": math.hypot(vt1, c["M1"] / gm1 * beta1),
        "sinks": current_sigma("M3") / (1 + through) / gm1,
        "sink resistors": c["M3"] * resistor_sigma * through / (1 + through) / gm1,
        "loads": current_sigma("M8") / gm1,
    }
    offset = math.sqrt(2) * math.sqrt(sum(value ** 2 for value in terms.values()))

    # common mode: the sensing pairs' transconductance turns a current error of M25 into an output shift,
    # and the two pairs average their own offsets
    gm21 = t["M21"].units * p["M21"]["gm"]
    conductance = 1 / (2 / gm21 + r["RC1"])
    mirror = t["M25"].units * p["M25"]["gm"] * math.hypot(sigma("M25")[0], sigma("M5")[0])
    ratio = c["M25"] / c["M5"]
    branches = math.sqrt(2) * math.hypot(current_sigma("M3") / (1 + through), current_sigma("M8"))

    # the bias chain scales all sinks or all loads together, and so the tail current that M25 must mirror,
    # while the CMFB tails hang on VBN alone
    def relative(name):
        return current_sigma(name) / c[name]

    sinks, loads = 2 * c["M3"], 2 * c["M8"]
    replica = t["MB5"].units * (p["MB5"]["gm"] + p["MB5"]["gmb"] + p["MB5"]["gds"]) * r["RB5"]
    chain = math.sqrt((relative("MB2") * (sinks - loads)) ** 2 + (relative("MB3") * (sinks - loads)) ** 2
                      + (relative("MB4") * sinks) ** 2 + (relative("MB5") / (1 + replica) * sinks) ** 2
                      + (coefficients.resistor(design.resistors["RB5"]) * replica / (1 + replica) * sinks) ** 2)
    cm_terms = {
        "tail mirror": mirror / (2 * conductance),
        "sensing pairs": sigma("M21")[0],
        "CMFB tails": current_sigma("M26A") * math.hypot(1 / gm21, 1 / gm21 + r["RC1"]) / math.sqrt(2),
        "sinks and loads": ratio * branches / (2 * conductance),
        "bias chain": ratio * chain / (2 * conductance),
    }
    cm = math.sqrt(sum(value ** 2 for value in cm_terms.values()))
    return {"offset_sigma_mv": offset * 1e3, "offset_3sigma_mv": 3 * offset * 1e3,
            "offset_terms_mv": {name: value * 1e3 for name, value in terms.items()},
            "cm_sigma_mv": cm * 1e3, "cm_3sigma_mv": 3 * cm * 1e3,
            "cm_terms_mv": {name: value * 1e3 for name, value in cm_terms.items()}}


SATURATED = ("M1", "M5", "M3", "M6", "M8", "M10", "M21", "M22", "M26A", "M26B", "MFN", "MSN", "MFP", "MLP",
             "MB2", "MB4", "MB6", "MB8")


OPPOSITE = {"high": "low", "low": "high", "nominal": "nominal"}


def extreme(spec, process, pick):
    found = [corner for corner in spec.corners if corner.process == process]
    if not found:
        raise SizingError(f"the limits file has no {process} corner")
    return pick(found, key=lambda corner: corner.temp)


def crossing_cases(spec):
    """The specification's corners, then the crossings that the plan names outside CI: ss cold and ff hot at
    the low supply, the hottest ss corner at its other resistor and capacitor corners, and the coldest ff
    corner at its opposite ones."""
    cases = list(spec.corners)
    hot = extreme(spec, "ss", max)
    cold = extreme(spec, "ff", min)
    cases.append(Corner("ss_cold_low", "ss", spec.vdd_low, cold.temp))
    cases.append(Corner("ff_hot_low", "ff", spec.vdd_low, hot.temp))
    cases += [case for case in enc_cases(spec) if (case.res, case.cap) != (hot.res, hot.cap)]
    cases.append(replace(cold, name=f"{cold.name}_opposite", res=OPPOSITE[cold.res], cap=OPPOSITE[cold.cap]))
    return cases


def enc_cases(spec):
    """The hottest ss corner at both resistor corners and both capacitor corners, where the sizing holds its
    ENC margin."""
    hot = extreme(spec, "ss", max)
    return [replace(hot, name=f"{hot.name}_r_{res}_c_{cap}", res=res, cap=cap)
            for res in ("high", "low") for cap in ("high", "low")]


def worst(figures, key, pick=min):
    """The case with the least (or greatest) figure, and the figure."""
    if not figures:
        raise SizingError(f"no case gives {key}")
    name = pick(figures, key=lambda case: figures[case][key])
    return name, figures[name][key]


def predict(design, bench, spec, coefficients, frequencies):
    op = operating_point(design, bench)
    t = design.transistors
    p = op["devices"]
    loops = margins(design, op, bench, frequencies)
    figures = {
        "gain_db": open_loop_gain(design, op, bench),
        "pm_deg": loops["diff"][0],
        "fc_hz": loops["diff"][1],
        "pm_cm_deg": loops["cm"][0],
        "fc_cm_hz": loops["cm"][1],
        "idd_ma": op["supply"] * 1e3,
        "cm_error_mv": (op["nodes"]["VON1"] - design.vocm) * 1e3,
        "ratio": op["currents"]["M25"] / op["currents"]["M5"],
        "nodes": dict(sorted(op["nodes"].items())),
        "currents_ua": {name: value * 1e6 for name, value in sorted(op["currents"].items())},
        "gm_ms": {name: t[name].units * p[name]["gm"] * 1e3 for name in t},
        "gm_id": {name: p[name]["gm"] / p[name]["id"] for name in t},
        "margin_mv": {name: (p[name]["vds"] - p[name]["vdsat"]) * 1e3 for name in SATURATED},
        "resistors_ohm": dict(op["resistors"]),
    }
    figures["poles_hz"] = named_poles(design, op, bench)
    figures["least_margin_mv"] = min(figures["margin_mv"].values())
    figures["least_margin_device"] = min(figures["margin_mv"], key=figures["margin_mv"].get)
    # VSD5 less VSD25, the diode's drain being its gate
    figures["drain_mismatch_v"] = op["nodes"]["CMFB"] - op["nodes"]["TAIL"]
    loop = loop_gain(design, op, bench, "diff", "n", frequencies)
    figures.update(enc_figures(design, op, bench, spec, frequencies, loop))
    figures.update(offset_figures(design, op, coefficients))

    # the largest charge whose swing keeps both cascodes of a side saturated
    nodes = op["nodes"]
    down = nodes["VON1"] - nodes["F1"] - p["M6"]["vdsat"]
    up = nodes["X1"] - p["M10"]["vdsat"] - nodes["VON1"]
    cf = bench.capacitance(design.capacitors["CF1"])
    figures["qmax_fc"] = 2 * cf * min(down, up) * 1e15

    # the planted fault of the plan: M25 and the CMFB tails five times smaller
    copy = replace(design, transistors=dict(design.transistors), notes=[])
    for name in ("M25", "M26A", "M26B", "M27A", "M27B"):
        copy.transistors[name] = replace(design.transistors[name], units=design.transistors[name].units / 5)
    try:
        fault_op = operating_point(copy, bench)
        fault = margins(copy, fault_op, bench, frequencies)
        figures["fault_ratio"] = fault_op["currents"]["M25"] / fault_op["currents"]["M5"]
        figures["fault_pm_deg"] = fault["diff"][0]
        figures["fault_pm_cm_deg"] = fault["cm"][0]
        figures["fault_fc_cm_hz"] = fault["cm"][1]
        figures["fault_poles_hz"] = named_poles(copy, fault_op, bench)
    except (SizingError, NetworkError) as error:
        figures["fault_pm_cm_deg"] = None
        figures["fault_note"] = str(error)
    return figures


# the capacitance at each output that slewing must charge besides Cf, before a first design gives its own;
# the sized design is judged against its own figure
OUTPUT_ESTIMATE = 0.25e-12
PAIR_GM_IDS = (13.0, 15.0, 17.0, 19.0, 21.0)

# rounds of the search for the split of the budget between the pair, the cascodes and the followers
SPLIT_ROUNDS = 3

# area of one unit site, scaled from the drawn input pair (5363.5 um2 for 264 sites of L = 0.35 um, with
# dummies and rings); resistors and capacitors count twice their drawn area for spacing and guard rings
SITE_AREA = 5363.5 / 264
SITE_LENGTH = 0.35
SITE_PITCH = 0.9
PASSIVE_SPACING = 2.0


def area_estimate(design):
    total = 0.0
    for device in design.transistors.values():
        total += device.units * SITE_AREA * (device.length + SITE_PITCH) / (SITE_LENGTH + SITE_PITCH)
    for resistor in design.resistors.values():
        total += PASSIVE_SPACING * (RESISTORS[resistor.kind].width + 1.0) * (resistor.length + 2.0)
    for capacitor in design.capacitors.values():
        total += PASSIVE_SPACING * capacitor.side ** 2
    return total


def enc_at(design, spec, passives, tables, frequencies):
    """The worst ENC over the resistor and capacitor corners at ss, 85 C, and where it falls."""
    found = {}
    for case in enc_cases(spec):
        bench = Bench(case, passives, tables)
        op = operating_point(design, bench)
        loop = loop_gain(design, op, bench, "diff", "n", frequencies)
        found[case.name] = enc_figures(design, op, bench, spec, frequencies, loop)
    name, value = worst(found, "enc_e", pick=max)
    return value, name, found


def branch_minimums(spec, output):
    unit = quantum(spec)
    cascode, follower = slew_currents(spec, output)
    return round_up(cascode, 2 * unit), round_up(follower, unit)


def enc_target(spec):
    return spec.rows["enc"] * (1 - spec.enc)


def choose_vocm(spec, passives, tables, design):
    """VOCM between the specification's bounds, from M5's room at the slow, cold, low-supply crossing and
    the NMOS cascodes' room at the lowest output."""
    crossing = Corner("ss_cold_low", "ss", spec.vdd_low, extreme(spec, "ff", min).temp)
    bench = Bench(crossing, passives, tables)
    t = design.transistors
    pair = design.currents["pair"]
    tail_point = bench.at_current(t["M5"], design.currents["tail"], 0.25, 0.0)
    need = max(tail_point["vdsat"] + spec.headroom, spec.tail_low_supply)

    # at the bound M5 keeps just what it needs, which fixes the tail node and the pair's body bias
    tail = spec.vdd_low - need
    vsg = bench.at_current(t["M1"], pair, tail - design.targets["fold"], spec.vdd_low - tail)["vgs"]
    upper = tail - vsg
    swing = spec.rows["max_charge"] * 1e-15 / (2 * spec.cf)
    design_bench = Bench(replace(DESIGN_CORNER, vdd=spec.vdd), passives, tables)
    cascode = design_bench.at_current(t["M6"], design.currents["cascode"], 0.3, design.targets["fold"])
    lower = design.targets["fold"] + cascode["vdsat"] + swing
    place = f"ss, {crossing.temp:g} C, {spec.vdd_low:g} V"
    notes = [f"M5 keeps {need * 1e3:.0f} mV at {place} up to VOCM = {upper:.3f} V "
             f"(VSG1 {vsg:.3f} V, Vdsat5 {tail_point['vdsat']:.3f} V)",
             f"the NMOS cascodes stay saturated at the lowest output of {swing:.3f} V below VOCM from "
             f"VOCM = {lower:.3f} V"]
    if upper < spec.vocm_min:
        raise SizingError(f"the VOCM range {spec.vocm_min:g} to {spec.vocm_max:g} V leaves M5 "
                          f"{(upper - spec.vocm_min) * 1e3:.0f} mV short of the {need * 1e3:.0f} mV it needs at "
                          f"{place}; the best VOCM for M5 would be {upper:.3f} V")
    high = min(upper, spec.vocm_max)
    low = max(lower, spec.vocm_min)
    if low > high:
        vocm = high
        notes.append(f"the two bounds cross, so VOCM = {vocm:.3f} V keeps M5's room and gives up the "
                     "cascodes' room at the largest charge")
    else:
        middle = (low + high) / 2
        vocm = max(low, 0.005 * math.floor(middle / 0.005 + 1e-9))
        notes.append(f"VOCM = {vocm:.3f} V, the midpoint {middle:.4f} V of the room between them on the 5 mV step "
                     "below it")
    return vocm, notes


def candidate_enc(arguments):
    spec, passives, tables, vocm, cascode, follower, gm_id, lengths, pair_current = arguments
    bench = Bench(replace(DESIGN_CORNER, vdd=spec.vdd), passives, tables)
    try:
        design = build(spec, passives, bench, vocm, cascode, follower, gm_id, lengths, pair_current)
        value, name, _ = enc_at(design, spec, passives, tables, frequency_grid())
    except (SizingError, NetworkError) as error:
        return gm_id, None, None, str(error)
    return gm_id, value, name, None


def corner_op(arguments):
    design, case, passives, tables = arguments
    return operating_point(design, Bench(case, passives, tables))


def case_figures(arguments):
    design, case, spec, passives, coefficients, tables = arguments
    bench = Bench(case, passives, tables)
    try:
        return case.name, predict(design, bench, spec, coefficients, frequency_grid()), None
    except (SizingError, NetworkError) as error:
        return case.name, None, str(error)


def read_tables(spec, passives, tables):
    """Read every table that the cases need here, before the pools fork, so that no worker reads one again."""
    for case in crossing_cases(spec):
        bench = Bench(case, passives, tables)
        for device in kit.DEVICES:
            bench.table(device)


def run_all(function, tasks, jobs):
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(tasks)))
    if workers == 1:
        return [function(task) for task in tasks]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, tasks))


@dataclass
class Sizing:
    spec: object
    design: Design
    cases: list
    figures: dict
    errors: dict
    choices: list
    candidates: list
    rows: list = field(default_factory=list)


def choose_pair(spec, passives, tables, vocm, cascode, follower, lengths, jobs, pair_current=None):
    tasks = [(spec, passives, tables, vocm, cascode, follower, gm_id, lengths, pair_current)
             for gm_id in PAIR_GM_IDS]
    results = run_all(candidate_enc, tasks, jobs)
    usable = [result for result in results if result[1] is not None]
    if not usable:
        raise SizingError("no pair gm/ID gives a design: " + "; ".join(result[3] for result in results))
    best = min(usable, key=lambda result: result[1])
    return best, results


def plan_currents(spec, passives, tables, bench, lengths, jobs=None):
    """VOCM, the pair's gm/ID and the split of the budget, each chosen for the least ENC at the hottest ss
    corner, with the notes that explain them; a budget that cannot hold the ENC target stops."""
    # the branch currents from the capacitance that a first design puts on each output, and VOCM from a
    # second one with those currents, both in the middle of the VOCM range and of the pair's gm/ID
    middle = PAIR_GM_IDS[len(PAIR_GM_IDS) // 2]
    centre = (spec.vocm_min + spec.vocm_max) / 2
    cascode, follower = branch_minimums(spec, OUTPUT_ESTIMATE)
    first = build(spec, passives, bench, centre, cascode, follower, middle, lengths)
    output = output_capacitance(first, operating_point(first, bench))
    cascode, follower = branch_minimums(spec, output)
    choices = [f"cascode branches {cascode * 1e6:.0f} uA and followers {follower * 1e6:.0f} uA: {SLEW_FACTOR:g} "
               f"times what slewing {spec.rows['max_charge']:g} fC in {spec.step_rise * 1e9:g} ns needs with the "
               f"{output * 1e12:.3f} pF that a first design puts on each output besides Cf"]
    first = build(spec, passives, bench, centre, cascode, follower, middle, lengths)
    vocm, notes = choose_vocm(spec, passives, tables, first)
    choices += notes

    # pair gm/ID for the least ENC at ss, 85 C over the resistor and capacitor corners
    (gm_id, enc, where, _), candidates = choose_pair(spec, passives, tables, vocm, cascode, follower, lengths, jobs)
    choices.append(f"pair gm/ID {gm_id:g} gives the least ENC at ss, 85 C, {enc:.0f} e at {where}")

    # the split: more current in the cascodes or the followers than slewing needs is tried against the pair
    step = 2 * quantum(spec)
    for _ in range(SPLIT_ROUNDS):
        splits = [(cascode + step, follower), (cascode, follower + step)]
        tasks = [(spec, passives, tables, vocm, more_cascode, more_follower, gm_id, lengths, None)
                 for more_cascode, more_follower in splits]
        best = None
        for (more_cascode, more_follower), (_, other, _, error) in zip(splits, run_all(candidate_enc, tasks, jobs)):
            candidates.append((gm_id, other, None, error))
            if other is not None and other < enc and (best is None or other < best[2]):
                best = (more_cascode, more_follower, other)
        if best is None:
            break
        cascode, follower, enc = best
        choices.append(f"{cascode * 1e6:.0f} uA in each cascode and {follower * 1e6:.0f} uA in each follower "
                       f"lowers the ENC to {enc:.0f} e")
    choices.append(f"a further {step * 1e6:.0f} uA in the cascodes or the followers lowers the ENC no more")

    target = enc_target(spec)
    if enc > target:
        raise SizingError(f"ENC at ss, 85 C cannot be held to {target:.0f} e ({spec.enc:.0%} under the row's "
                          f"{spec.rows['enc']:g} e) within {spec.current * 1e3:g} mA: the best is {enc:.0f} e at "
                          f"{where}, with the pair at gm/ID {gm_id:g}")
    choices.append(f"the ENC target at ss, 85 C is {target:.0f} e")
    return vocm, gm_id, cascode, follower, enc, candidates, choices


def size(spec, passives, coefficients, tables, jobs=None):
    """Size the csa for the specification and predict its figures at every corner and crossing."""
    design_case = replace(DESIGN_CORNER, vdd=spec.vdd)
    bench = Bench(design_case, passives, tables)
    lengths = family_lengths(spec, bench)
    read_tables(spec, passives, tables)
    vocm, gm_id, cascode, follower, _, candidates, choices = plan_currents(spec, passives, tables, bench, lengths,
                                                                           jobs)
    design = build(spec, passives, bench, vocm, cascode, follower, gm_id, lengths)

    # CMFB degeneration for the common-mode margin at every corner of the specification
    frequencies = frequency_grid()
    # the operating points are those of the first estimate of the resistor, whose own small shift of the
    # pairs' sources the predictions then include
    benches = [Bench(case, passives, tables) for case in spec.corners]
    wanted = spec.rows["cm_phase_margin"] + spec.phase
    ops = run_all(corner_op, [(design, case, passives, tables) for case in spec.corners], jobs)
    ohms = solve_degeneration(design, ops, benches, wanted, frequencies)
    length = passives.length_for(RESISTOR_KINDS["cmfb"], ohms)
    rule = (f"{ohms:.0f} Ohm between each pair's sources is the least that keeps {wanted:g} deg of common-mode "
            f"margin at every corner, on the operating points of the first estimate")
    for name, plus, minus in (("RC1", "C1", "C2"), ("RC2", "C3", "C4")):
        design.resistors[name] = Resistor(name, RESISTOR_KINDS["cmfb"], ohms, length, plus, minus,
                                          "CMFB degeneration", rule)
    choices.append(rule)

    # slewing against the sized output capacitance, which judge holds to the rule
    op = operating_point(design, bench)
    output = output_capacitance(design, op)
    needed, _ = slew_currents(spec, output)
    choices.append(f"the sized outputs carry {output * 1e12:.3f} pF besides Cf, so the cascodes need "
                   f"{needed * 1e6:.0f} uA, {SLEW_FACTOR:g} times what slewing takes, of their "
                   f"{design.currents['cascode'] * 1e6:.0f} uA")
    design.targets["output_capacitance"] = output
    design.notes = choices

    cases = crossing_cases(spec)
    results = run_all(case_figures, [(design, case, spec, passives, coefficients, tables) for case in cases], jobs)
    figures = {name: value for name, value, error in results if value is not None}
    errors = {name: error for name, value, error in results if error is not None}
    sizing = Sizing(spec, design, cases, figures, errors, choices, candidates)
    sizing.rows = judge(sizing)
    return sizing


def output_capacitance(design, op):
    t = design.transistors
    p = op["devices"]
    total = t["M6"].units * p["M6"]["cdd"] + t["M10"].units * p["M10"]["cdd"]
    total += t["M21"].units * p["M21"]["cgg"]
    total += max(t["MFN"].units * p["MFN"]["cgg"], t["MFP"].units * p["MFP"]["cgg"])
    return total


# each row of the specification, with the predicted figure that meets it and the sense of its bound
ROW_FIGURES = (
    ("gain", "gain_db", "min"),
    ("phase_margin", "pm_deg", "min"),
    ("cm_phase_margin", "pm_cm_deg", "min"),
    ("enc", "enc_e", "max"),
    ("offset", "offset_3sigma_mv", "max"),
    ("supply_current", "idd_ma", "max"),
    ("cm_error", "cm_error_mv", "abs"),
    ("max_charge", "qmax_fc", "min"),
)
STRETCH = ("max_charge", "area", "apd_peaking")

# the plan matches the drain voltages of M25 and M5 within this, in V
DRAIN_MATCH = 0.1


def typical_corner(spec):
    """The name of the specification's corner at typical process, where offset is taken over mismatch."""
    return next((corner.name for corner in spec.corners if corner.process == "tt"), None)


def margin_of(value, limit, sense):
    if sense == "min":
        return value - limit
    if sense == "max":
        return limit - value
    return limit - abs(value)


def judge(sizing):
    """Every row at every case against its limit, with the margin, and the sizing's own checks."""
    spec = sizing.spec
    locked = {corner.name for corner in spec.corners}
    typical = typical_corner(spec)
    rows = []
    for case in sizing.cases:
        in_ci = case.name in locked
        figures = sizing.figures.get(case.name)
        for row, key, sense in ROW_FIGURES:
            if row == "offset" and case.name != typical:
                continue
            entry = {"row": row, "case": case.name, "in_ci": in_ci, "stretch": row in STRETCH,
                     "limit": spec.rows[row], "sense": sense}
            if figures is None:
                entry.update(value=None, margin=None, passed=False, note=sizing.errors[case.name])
            else:
                value = figures[key]
                margin = margin_of(value, spec.rows[row], sense)
                entry.update(value=value, margin=margin, passed=margin >= 0)
            rows.append(entry)
    area = area_estimate(sizing.design)
    rows.append({"row": "area", "case": "all", "in_ci": True, "stretch": True, "limit": spec.rows["area"],
                 "sense": "max", "value": area, "margin": spec.rows["area"] - area,
                 "passed": area <= spec.rows["area"]})
    rows.append({"row": "apd_peaking", "case": "all", "in_ci": True, "stretch": True,
                 "limit": spec.rows["apd_peaking"], "sense": "max", "value": None, "margin": None, "passed": False,
                 "note": "not predicted: the peaking time of the APD-like pulse needs a transient run"})

    # the sizing's own checks
    needed, _ = slew_currents(spec, sizing.design.targets["output_capacitance"])
    cascode = sizing.design.currents["cascode"]
    rows.append({"row": "slewing", "case": "design", "in_ci": True, "stretch": False, "limit": needed * 1e6,
                 "sense": "min", "value": cascode * 1e6, "margin": (cascode - needed) * 1e6,
                 "passed": cascode >= needed,
                 "note": f"each cascode branch against {SLEW_FACTOR:g} times what slewing its output takes, in uA"})
    for case in sizing.cases:
        figures = sizing.figures.get(case.name)
        if figures is None:
            continue
        rows.append({"row": "headroom", "case": case.name, "in_ci": case.name in locked, "stretch": False,
                     "limit": spec.headroom * 1e3, "sense": "min", "value": figures["least_margin_mv"],
                     "margin": figures["least_margin_mv"] - spec.headroom * 1e3,
                     "passed": figures["least_margin_mv"] >= spec.headroom * 1e3,
                     "note": f"least VDS - Vdsat, {figures['least_margin_device']}"})
        rows.append({"row": "drain_match", "case": case.name, "in_ci": case.name in locked, "stretch": False,
                     "limit": DRAIN_MATCH, "sense": "abs", "value": figures["drain_mismatch_v"],
                     "margin": DRAIN_MATCH - abs(figures["drain_mismatch_v"]),
                     "passed": abs(figures["drain_mismatch_v"]) <= DRAIN_MATCH,
                     "note": "VSD5 against VSD25, which the plan matches within 0.1 V"})
        fault = figures.get("fault_pm_cm_deg")
        if case.name in locked:
            rows.append({"row": "fault_cmfb_ratio", "case": case.name, "in_ci": True, "stretch": False,
                         "limit": spec.rows["cm_phase_margin"], "sense": "below", "value": fault,
                         "margin": None if fault is None else spec.rows["cm_phase_margin"] - fault,
                         "passed": fault is not None and fault < spec.rows["cm_phase_margin"],
                         "note": "the copy with Ids25/Ids5 cut to 0.1 must fail the cm phase margin row"})
    for variant in enc_cases(spec):
        name = next((case.name for case in sizing.cases if (case.process, case.temp, case.vdd, case.res, case.cap)
                     == (variant.process, variant.temp, variant.vdd, variant.res, variant.cap)), None)
        figures = sizing.figures.get(name)
        if figures is None:
            rows.append({"row": "enc_margin", "case": variant.name, "in_ci": False, "stretch": False,
                         "limit": enc_target(spec), "sense": "max", "value": None, "margin": None,
                         "passed": False, "note": sizing.errors.get(name, "not predicted")})
            continue
        target = enc_target(spec)
        rows.append({"row": "enc_margin", "case": name, "in_ci": False, "stretch": False, "limit": target,
                     "sense": "max", "value": figures["enc_e"], "margin": target - figures["enc_e"],
                     "passed": figures["enc_e"] <= target,
                     "note": f"ENC held {spec.enc:.0%} under the row at ss, 85 C at every resistor and capacitor corner"})
    return rows


class Mismatch:
    """The Pelgrom coefficients that gonsa pelgrom measured, as the sizing reads them."""

    def __init__(self, data):
        from gonsa.pelgrom import length_key

        self.data = data
        self.length_key = length_key

    def lookup(self, device, length):
        try:
            record = self.data["devices"][device][self.length_key(length)]
        except KeyError:
            raise SizingError(f"no Pelgrom coefficient for {device} at L = {length:g} um") from None
        return {"avt_mv_um": record["a_vt"], "abeta_pct_um": record["a_beta"]}

    def resistor(self, resistor):
        """The relative sigma of one resistor, interpolated over the measured lengths, since the head's
        mismatch keeps the product of sigma and the root of the area from being constant."""
        record = self.data["resistor"].get(f"res_{resistor.kind}")
        if record is None:
            raise SizingError(f"no Pelgrom coefficient for the resistor {resistor.kind}")
        lengths = np.log(record["lengths"])
        sigmas = np.log(record["sigma"])
        place = math.log(resistor.length)
        if not lengths[0] - 1e-9 <= place <= lengths[-1] + 1e-9:
            raise SizingError(f"the mismatch of {resistor.kind} is measured from {record['lengths'][0]:g} to "
                              f"{record['lengths'][-1]:g} um, not at {resistor.length:g} um")
        return math.exp(float(np.interp(place, lengths, sigmas))) * 1e-2


def needed_budget(spec, passives, tables, jobs=None, resolution=5e-6):
    """The least current budget at which the sizing still holds its ENC target, with every choice made as
    the sizing makes it, found by halving between a budget that fails and the specification's; returns the
    supply current that the design draws there and its ENC."""
    bench = Bench(replace(DESIGN_CORNER, vdd=spec.vdd), passives, tables)
    lengths = family_lengths(spec, bench)

    def attempt(budget):
        trial = replace(spec, values=dict(spec.values, current=budget))
        try:
            _, _, cascode, follower, enc, _, _ = plan_currents(trial, passives, tables, bench, lengths, jobs)
        except SizingError:
            return None
        pair = budget_split(trial, cascode, follower, bias_current(trial))
        return 2 * pair * (1 + 2 * spec.ratio) + 2 * cascode + 2 * follower + bias_current(trial), enc

    found = attempt(spec.current)
    if found is None:
        raise SizingError(f"the sizing cannot hold its ENC target at the budget of {spec.current * 1e3:g} mA")
    low, high = 0.5 * spec.current, spec.current
    if attempt(low) is not None:
        raise SizingError(f"the sizing holds its ENC target even at {low * 1e3:g} mA")
    while high - low > resolution:
        middle = (low + high) / 2
        result = attempt(middle)
        if result is None:
            low = middle
        else:
            high, found = middle, result
    return found
