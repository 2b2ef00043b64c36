import argparse
from dataclasses import dataclass, replace
from pathlib import Path

from gonsa.csa import schematic as csa_schematic
from gonsa.pair import ARRAY, MODEL
from gonsa.xschem import (HEADER, KIT_LIBRARY, SchematicError, card_parameters, kit_rcfile, kit_symbol, netlist, number,
                          subckt_cards, symbol_text)


CELL = "input_pair"
PORTS = (
    ("INP", "ipin"),
    ("INN", "ipin"),
    ("D1", "opin"),
    ("D2", "opin"),
    ("TAIL", "iopin"),
    ("VDD", "iopin"),
    ("VSS", "iopin"),
)
ROLES = {
    "A": ("D1", "INP", "TAIL", "VDD"),
    "B": ("D2", "INN", "TAIL", "VDD"),
    "dummy": ("VDD", "VDD", "VDD", "VDD"),
}
PREFIXES = {"A": "MA", "B": "MB", "dummy": "MD"}

# kit symbol pin offsets, in the order drain, gate, source, body
PIN_OFFSETS = ((20, 30), (-20, 0), (20, -30), (20, 0))
PITCH_X = 240
PITCH_Y = 160


@dataclass(frozen=True)
class Unit:
    role: str
    name: str

    @property
    def nets(self):
        return ROLES[self.role]


def units(array=ARRAY):
    counts = {"A": array.units_per_device, "B": array.units_per_device, "dummy": array.dummies}
    return [Unit(role, f"{PREFIXES[role]}{index}") for role, count in counts.items() for index in range(1, count + 1)]


def schematic_text(array=ARRAY):
    model = MODEL.removeprefix(KIT_LIBRARY)
    lines = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]

    # ports, in subcircuit order
    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -200 {40 * index} 0 0 {{name=p{index + 1} lab={port}}}\n")

    # units with a net label on each pin
    label = 0
    for index, unit in enumerate(units(array)):
        row, column = divmod(index, array.columns)
        x, y = PITCH_X * column, PITCH_Y * row
        lines.append(
            f"C {{{kit_symbol(MODEL)}}} {x} {y} 0 0 "
            f"{{name={unit.name} L={number(array.length)} W={number(array.unit_width)} "
            f"nf={array.fingers} mult=1 model={model} spiceprefix=X}}\n"
        )
        for (dx, dy), net in zip(PIN_OFFSETS, unit.nets):
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}\n")
    return "".join(lines)


def write_schematic(out_dir, array=ARRAY):
    kit_rcfile([kit_symbol(MODEL)])
    out_dir.mkdir(parents=True, exist_ok=True)
    schematic = out_dir / f"{CELL}.sch"
    symbol = out_dir / f"{CELL}.sym"
    schematic.write_text(schematic_text(array))
    symbol.write_text(symbol_text(PORTS))
    return schematic


def parse_card(card):
    tokens = card.split()
    if len(tokens) < 6 or not tokens[0].upper().startswith("X"):
        raise SchematicError(f"unparsed netlist line: {card}")
    name, nets, model = tokens[0], tuple(tokens[1:5]), tokens[5]
    return name, nets, model, card_parameters(name, tokens[6:])


def check_netlist(text, array=ARRAY):
    expected = {f"X{unit.name}": unit for unit in units(array)}
    wanted = {"L": array.length, "W": array.unit_width, "nf": array.fingers}
    counts = dict.fromkeys(ROLES, 0)
    seen = set()
    for card in subckt_cards(text, CELL, (port for port, _ in PORTS)):
        name, nets, model, parameters = parse_card(card)
        unit = expected.get(name)
        if unit is None:
            raise SchematicError(f"the netlist has an unexpected instance {name}")
        if name in seen:
            raise SchematicError(f"the netlist has {name} twice")
        seen.add(name)
        if nets != unit.nets:
            raise SchematicError(f"{name} is on {' '.join(nets)}, expected {' '.join(unit.nets)}")
        if model != MODEL:
            raise SchematicError(f"{name} is a {model}, expected {MODEL}")
        extra = set(parameters) - {key.lower() for key in wanted} - {"m", "mult"}
        if extra:
            raise SchematicError(f"{name} has unexpected parameters {', '.join(sorted(extra))}")
        for key, value in wanted.items():
            found = parameters.get(key.lower())
            if found is None:
                raise SchematicError(f"{name} has no {key}")
            if abs(found - value) > 1e-9 * abs(value):
                raise SchematicError(f"{name} has {key}={number(found)}, expected {number(value)}")
        for key in ("m", "mult"):
            if parameters.get(key, 1.0) != 1.0:
                raise SchematicError(f"{name} has {key}={number(parameters[key])}, units are never multiplied")
        counts[unit.role] += 1
    missing = [name for name in expected if name not in seen]
    if missing:
        raise SchematicError(f"the netlist lacks {len(missing)} units, first {missing[0]}")
    return counts


def build(out_dir, array=ARRAY):
    schematic = write_schematic(out_dir, array)
    spice = netlist(schematic)
    counts = check_netlist(spice.read_text(), array)
    return spice, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa schematic", description="write the xschem schematic of a cell and netlist it")
    parser.add_argument("--cell", required=True, choices=[CELL, "csa"])
    parser.add_argument("--out", type=Path, default=Path("build/schematic"))
    parser.add_argument("--finger-width", type=float, default=ARRAY.finger_width, help="W_f in um, as for gonsa layout")
    parser.add_argument("--sizing", type=Path, default=Path("build/csa/sizing.json"), help="the csa's sizing")
    arguments = parser.parse_args(argv)
    if arguments.cell == "csa":
        try:
            spice, counts = csa_schematic.build(arguments.sizing, arguments.out)
        except SchematicError as error:
            raise SystemExit(f"gonsa schematic: {error}") from None
        print(f"csa: {sum(counts.values())} instances of {len(counts)} devices in {spice}")
        return 0
    array = replace(ARRAY, finger_width=arguments.finger_width)
    try:
        spice, counts = build(arguments.out, array)
    except SchematicError as error:
        raise SystemExit(f"gonsa schematic: {error}") from None
    print(f"{arguments.cell}: {counts['A']} A units, {counts['B']} B units, {counts['dummy']} dummies in {spice}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
