import math
from dataclasses import dataclass, field

from gonsa import kit
from gonsa.spec import Corner
from gonsa.tables.lookup import BOLTZMANN, TableError, load
from gonsa.unit import FINGER_WIDTH, FINGERS


# width of one table unit
UNIT_WIDTH = FINGER_WIDTH * FINGERS
# gate poly in Ohm a square, and the channel noise share left to it
POLY_SHEET = 48.2
GATE_NOISE_SHARE = 0.05

# A sink unit carries more than one branch current, since a replica of one branch current would be too
# narrow. Every other family carries one, so that all mirror ratios are whole numbers of units.
SINK_UNIT_BRANCHES = 2

# units of the references that set the sinks' and loads' lines, for their matching
REFERENCE_UNITS = 8

# input pair
PAIR_DEVICE = "pfet_01v8_lvt"
PAIR_LENGTH = 0.35

# The tail mirror is standard-threshold, so that its VSG leaves the drain replica MR saturated between M25's
# drain and gate at every corner; MR is the pair's device at a share of its units.
MIRROR_DEVICE = "pfet_01v8"
MIRROR_LENGTH = 0.5
MIRROR_GM_ID = 13.0
REPLICA_SHARE = 0.5

# device, gm/ID target and reason of each mirror family
FAMILIES = {
    "nbias": ("nfet_01v8", 14.0, "CMFB tails, follower sink and the NMOS bias mirrors: long for matching"),
    "pbias": ("pfet_01v8", 8.0, "PMOS loads and bias mirrors: low gm/ID, since the loads' noise adds to the input"),
    "sink": ("nfet_01v8", 11.0, "degenerated sinks: low gm/ID for low noise with saturation above the resistor"),
    "ncascode": ("nfet_01v8", None, "NMOS cascodes: low Vdsat for the output swing"),
    "pcascode": ("pfet_01v8", 14.0, "PMOS cascodes: high gm/ID, so that their gate bias leaves room under it"),
}
CASCODE_N_LENGTH = 1.0

# sensing pairs and followers
CMFB_DEVICE = "nfet_01v8_lvt"
CMFB_LENGTH = 0.5
CMFB_GM_ID = 16.0
FOLLOWER_N = ("nfet_01v8_lvt", 0.5, 16.0)
FOLLOWER_P = ("pfet_01v8_lvt", 0.35, 14.0)

# kit resistor of each role
RESISTOR_KINDS = {
    "filter": "high_po_0p35",
    "rs": "high_po_5p73",
    "replica": "high_po_5p73",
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
class SizedResistor:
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
        groups = {Transistor: self.transistors, SizedResistor: self.resistors, Capacitor: self.capacitors}
        group = groups[type(element)]
        if element.name in group:
            raise SizingError(f"the sizing made {element.name} twice")
        group[element.name] = element
        return element


def table_corner(case):
    for corner in kit.CORNERS.values():
        if corner.process == case.process and abs(corner.temp - case.temp) < 1e-9:
            return corner.name
    raise SizingError(f"no table is built for {case.process} at {case.temp:g} C (case {case.name})")


class CornerTables:
    """The tables and passives at one case, with the few solves the sizing needs."""

    def __init__(self, case, passives, table_root):
        self.case = case
        self.passives = passives
        self.root = table_root
        self.corner = table_corner(case)
        self.kelvin = case.temp + 273.15
        self.loaded = {}

    def table(self, device):
        if device not in self.loaded:
            try:
                self.loaded[device] = load(device, self.corner, root=str(self.root))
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


def family_length(tables, device, target, unit_current):
    """The table length whose gm/ID at the family's unit current lies nearest the family's target."""
    best = None
    for length in kit.device(device).lengths:
        try:
            point = tables.point(device, length, 0.5, 0.0, id_w=unit_current / UNIT_WIDTH)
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
