import re
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "sky130_fd_pr__"
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
UNIT = re.compile(r"^X(\w+?)_(\d+)$")


class NetlistError(Exception):
    pass


@dataclass
class Transistor:
    name: str
    model: str
    length: float
    width: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str
    units: int = 0

    @property
    def kind(self):
        return (self.model, self.length, self.width, self.fingers)

    @property
    def cell(self):
        """The unit cell's name, one for each model, length, width and finger count."""
        return f"unit_{self.model}_{self.length:g}_{self.width:g}_{self.fingers}".replace(".", "p")


@dataclass
class ResistorInstance:
    name: str
    model: str
    length: float
    plus: str
    minus: str
    body: str

    @property
    def cell(self):
        return f"{self.model}_{self.length:g}".replace(".", "p")


@dataclass
class Capacitor:
    name: str
    width: float
    length: float
    top: str
    bottom: str

    @property
    def cell(self):
        return f"cap_mim_m3_1_{self.width:g}".replace(".", "p")


@dataclass
class Netlist:
    ports: list
    transistors: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)
    capacitors: dict = field(default_factory=dict)


def read_netlist(path, cell="csa"):
    """The devices of one subcircuit of an xschem netlist, units of a transistor gathered under its name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    lines = path.read_text().splitlines()
    netlist = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            netlist = Netlist(words[2:])
            continue
        if netlist is None:
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0].startswith("X"):
            raise NetlistError(f"{path}:{number}: {words[0]} is not a kit device instance")
        parameters = {}
        for word in words:
            match = PARAMETER.match(word)
            if match:
                parameters[match[1].lower()] = match[2]
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if not model.startswith(PREFIX):
            raise NetlistError(f"{path}:{number}: {model} is not a kit device")
        model = model[len(PREFIX):]
        try:
            add_device(netlist, words[0], model, nodes, parameters)
        except (KeyError, ValueError) as error:
            raise NetlistError(f"{path}:{number}: cannot read {words[0]} ({error})") from error
    if netlist is None:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return netlist


def add_device(netlist, instance, model, nodes, parameters):
    if model.startswith(("nfet", "pfet")):
        match = UNIT.match(instance)
        if not match or len(nodes) != 4:
            raise ValueError("a transistor unit is XNAME_N with four nodes")
        name = match[1]
        unit = Transistor(name, model, float(parameters["l"]), float(parameters["w"]), int(parameters["nf"]), *nodes)
        known = netlist.transistors.setdefault(name, unit)
        if (known.model, known.length, known.width, known.drain, known.gate, known.source, known.body) != \
                (unit.model, unit.length, unit.width, unit.drain, unit.gate, unit.source, unit.body):
            raise ValueError(f"unit differs from the first unit of {name}")
        known.units += 1
    elif model.startswith("res_"):
        if len(nodes) != 3:
            raise ValueError("a resistor has two terminals and a body")
        netlist.resistors[instance[1:]] = ResistorInstance(instance[1:], model, float(parameters["l"]), *nodes)
    elif model.startswith("cap_mim"):
        if len(nodes) != 2:
            raise ValueError("a MIM capacitor has two terminals")
        netlist.capacitors[instance[1:]] = Capacitor(instance[1:], float(parameters["w"]), float(parameters["l"]),
                                                     *nodes)
    else:
        raise ValueError(f"no layout for {model}")
