import json
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from gonsa import kit
from gonsa.unit import FINGERS
from gonsa.xschem import (HEADER, SchematicError, card_parameters, kit_rcfile, netlist, number, subckt_cards,
                          symbol_text)

CELL = "csa"
PORTS = (
    ("INP", "ipin"),
    ("INN", "ipin"),
    ("FBP", "iopin"),
    ("FBN", "iopin"),
    ("OUTP", "opin"),
    ("OUTN", "opin"),
    ("CMFB", "opin"),
    ("TAILG", "ipin"),
    ("VOCM", "ipin"),
    ("IBIAS", "ipin"),
    ("VDD", "iopin"),
    ("VSS", "iopin"),
)
RESISTOR_WIDTHS = {"high_po_5p73": 5.73, "high_po_0p35": 0.35, "xhigh_po_0p35": 0.35}
CAPACITOR_MODEL = "cap_mim_m3_1"

# the sizing names the reference diode's node VBN, and in the block that node is the IBIAS port
NET_NAMES = {"VBN": "IBIAS"}
PIN_LINE = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")
PITCH_X = 240
PITCH_Y = 160
COLUMNS = 40


@dataclass(frozen=True)
class Part:
    name: str
    device: str
    model: str
    sizes: tuple
    multiplier: str
    pins: tuple

    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model}.sym"

    @property
    def properties(self):
        sizes = " ".join(f"{key}={number(value)}" for key, value in self.sizes)
        return f"{sizes} {self.multiplier}=1 model={self.model} spiceprefix=X"

    @property
    def nets(self):
        """The nets in the symbol's pin order, which is the order of the netlist line."""
        return tuple(net for _, net in self.pins)


def symbol_pins(symbol):
    return symbol_pins_at(kit_rcfile().parent / symbol)


@lru_cache(maxsize=None)
def symbol_pins_at(path):
    """Each pin of a symbol with its offset, in the symbol's order."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no symbol {path}")
    pins = []
    for line in path.read_text().splitlines():
        match = PIN_LINE.match(line)
        if match:
            left, top, right, bottom = (float(value) for value in match.groups()[:4])
            pins.append((match.group(5), ((left + right) / 2, (top + bottom) / 2)))
    if not pins:
        raise SchematicError(f"the symbol {path} has no pins")
    return tuple(pins)


def placed(name, device, model, sizes, multiplier, nets):
    """A part whose pins, named as in the kit symbol, go to the given nets."""
    symbol = f"sky130_fd_pr/{model}.sym"
    order = [pin for pin, _ in symbol_pins(symbol)]
    nets = {pin: NET_NAMES.get(net, net) for pin, net in nets.items()}
    if sorted(order) != sorted(nets):
        raise SchematicError(f"{name}: the kit symbol {symbol} has pins {' '.join(order)}")
    return Part(name, device, model, sizes, multiplier, tuple((pin, nets[pin]) for pin in order))


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no sizing {path}; run gonsa size")
    try:
        sizing = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise SchematicError(f"the sizing {path} is garbled ({error})") from None
    for key in ("transistors", "resistors", "capacitors", "vocm"):
        if key not in sizing:
            raise SchematicError(f"the sizing {path} has no {key}")
    return sizing


def unit_name(device, index):
    return f"{device}_{index}"


def transistor_parts(device):
    try:
        model = device["device"]
        length, units = float(device["length"]), int(device["units"])
        width = float(device["finger_width"]) * FINGERS
        nets = {pin: device[key] for pin, key in zip("DGSB", ("drain", "gate", "source", "body"))}
    except (KeyError, TypeError, ValueError):
        raise SchematicError(f"the sizing's transistor {device.get('name', '?')} lacks a field") from None
    if model not in kit.DEVICES:
        raise SchematicError(f"{device['name']} is a {model}, which the kit's tables do not hold")
    if units < 1:
        raise SchematicError(f"{device['name']} has {units} units")
    sizes = (("L", length), ("W", width), ("nf", FINGERS))
    for index in range(1, units + 1):
        yield placed(unit_name(device["name"], index), device["name"], model, sizes, "mult", nets)


def resistor_part(resistor):
    kind = resistor["kind"]
    if kind not in RESISTOR_WIDTHS:
        raise SchematicError(f"{resistor['name']} is a res_{kind}, which gonsa does not draw")
    nets = {"P": resistor["plus"], "M": resistor["minus"], "B": "VSS"}
    return placed(resistor["name"], resistor["name"], f"res_{kind}", (("L", float(resistor["length"])),), "mult",
                  nets)


def capacitor_part(capacitor):
    side = float(capacitor["side"])
    nets = {"c0": capacitor["top"], "c1": capacitor["bottom"]}
    return placed(capacitor["name"], capacitor["name"], CAPACITOR_MODEL, (("W", side), ("L", side)), "MF", nets)


def parts(sizing):
    found = []
    for device in sizing["transistors"]:
        found.extend(transistor_parts(device))
    found.extend(resistor_part(resistor) for resistor in sizing["resistors"])
    found.extend(capacitor_part(capacitor) for capacitor in sizing["capacitors"])
    names = [part.name for part in found]
    if len(set(names)) != len(names):
        raise SchematicError("the sizing names one device twice")
    return found


def schematic_text(sizing):
    lines = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]

    # ports, in subcircuit order
    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -200 {40 * index} 0 0 {{name=p{index + 1} lab={port}}}\n")

    # every part with a net label on each pin
    label = 0
    for index, part in enumerate(parts(sizing)):
        row, column = divmod(index, COLUMNS)
        x, y = PITCH_X * column, PITCH_Y * row
        lines.append(f"C {{{part.symbol}}} {x} {y} 0 0 {{name={part.name} {part.properties}}}\n")
        for (_, (dx, dy)), net in zip(symbol_pins(part.symbol), part.nets):
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={net}}}\n")
    return "".join(lines)


def write_schematic(sizing, out_dir):
    kit_rcfile()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    schematic = out_dir / f"{CELL}.sch"
    schematic.write_text(schematic_text(sizing))
    (out_dir / f"{CELL}.sym").write_text(symbol_text(PORTS))
    return schematic


def expected_cards(sizing):
    """Each instance's nets, model and parameters as the netlist must hold them."""
    return {"X" + part.name: (part.nets, kit.PREFIX + part.model, part.device,
                              {key.lower(): float(value) for key, value in part.sizes})
            for part in parts(sizing)}


def check_netlist(text, sizing):
    """The count of instances of each device in the csa netlist, after checking each against the sizing."""
    expected = expected_cards(sizing)
    seen = set()
    counts = {}
    for card in subckt_cards(text, CELL, tuple(port for port, _ in PORTS)):
        tokens = card.split()
        name = tokens[0]
        if name not in expected:
            raise SchematicError(f"the netlist has an unexpected instance {name}")
        if name in seen:
            raise SchematicError(f"the netlist has {name} twice")
        seen.add(name)
        nets, model, device, values = expected[name]
        if len(tokens) < 2 + len(nets):
            raise SchematicError(f"unparsed netlist line: {card}")
        found_nets, found_model = tuple(tokens[1:1 + len(nets)]), tokens[1 + len(nets)]
        if found_nets != nets:
            raise SchematicError(f"{name} is on {' '.join(found_nets)}, expected {' '.join(nets)}")
        if found_model != model:
            raise SchematicError(f"{name} is a {found_model}, expected {model}")
        parameters = card_parameters(name, tokens[2 + len(nets):])
        for key in ("m", "mult", "mf"):
            if parameters.get(key, 1.0) != 1.0:
                raise SchematicError(f"{name} has {key}={number(parameters[key])}, units are never multiplied")
        for key, value in values.items():
            found = parameters.get(key)
            if found is None:
                raise SchematicError(f"{name} has no {key}")
            if abs(found - value) > 1e-9 * abs(value):
                raise SchematicError(f"{name} has {key}={number(found)}, expected {number(value)}")
        counts[device] = counts.get(device, 0) + 1
    missing = sorted(set(expected) - seen)
    if missing:
        raise SchematicError(f"the netlist lacks {len(missing)} instances, first {missing[0]}")
    return counts


def build(sizing_path, out_dir):
    sizing = read_sizing(sizing_path)
    schematic = write_schematic(sizing, out_dir)
    spice = netlist(schematic)
    counts = check_netlist(spice.read_text(), sizing)
    return spice, counts
