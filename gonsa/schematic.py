import argparse
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from gonsa.pair import ARRAY, MODEL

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
KIT_LIBRARY = "sky130_fd_pr__"
HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"

# kit symbol pin offsets, in the order drain, gate, source, body
PIN_OFFSETS = ((20, 30), (-20, 0), (20, -30), (20, 0))
PITCH_X = 240
PITCH_Y = 160


class SchematicError(Exception):
    pass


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


def number(value):
    return f"{value:g}"


def kit_symbol():
    return f"sky130_fd_pr/{MODEL.removeprefix(KIT_LIBRARY)}.sym"


def kit_rcfile():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SchematicError("PDK_ROOT is not set")
    xschem_dir = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem"
    rcfile = xschem_dir / "xschemrc"
    for path in (rcfile, xschem_dir / kit_symbol()):
        if not path.is_file():
            raise SchematicError(f"the kit has no {path}")
    return rcfile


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
            f"C {{{kit_symbol()}}} {x} {y} 0 0 "
            f"{{name={unit.name} L={number(array.length)} W={number(array.unit_width)} "
            f"nf={array.fingers} mult=1 model={model} spiceprefix=X}}\n"
        )
        for (dx, dy), net in zip(PIN_OFFSETS, unit.nets):
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}\n")
    return "".join(lines)


def symbol_text(ports=PORTS):
    inputs = [port for port, kind in ports if kind == "ipin"]
    outputs = [port for port, kind in ports if kind == "opin"]
    supplies = [port for port, kind in ports if kind == "iopin"]
    side = max(len(inputs), len(outputs))
    height = max(40, 10 * (side - 1) + 20)
    tops = len(supplies) - 1
    places = {}
    for index, port in enumerate(inputs):
        places[port] = (-80, 20 * index - 10 * (len(inputs) - 1), "in")
    for index, port in enumerate(outputs):
        places[port] = (80, 20 * index - 10 * (len(outputs) - 1), "out")
    for index, port in enumerate(supplies[:-1]):
        places[port] = (40 * index - 20 * (tops - 1), -height - 20, "inout")
    places[supplies[-1]] = (0, height + 20, "inout")

    lines = [
        HEADER,
        "G {}\n",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
        "V {}\n",
        "S {}\n",
        "E {}\n",
        f"L 4 -60 {-height} 60 {-height} {{}}\n",
        f"L 4 60 {-height} 60 {height} {{}}\n",
        f"L 4 60 {height} -60 {height} {{}}\n",
        f"L 4 -60 {height} -60 {-height} {{}}\n",
    ]

    # pins, in subcircuit order, each with a stub to the body
    for port, _ in ports:
        x, y, direction = places[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}\n")
        if direction == "inout":
            edge = -height if y < 0 else height
            lines.append(f"L 7 {x} {y} {x} {edge} {{}}\n")
            lines.append(f"T {{{port}}} {x + 2} {edge + (2 if y < 0 else -12)} 0 0 0.2 0.2 {{}}\n")
        else:
            edge = -60 if x < 0 else 60
            lines.append(f"L 7 {x} {y} {edge} {y} {{}}\n")
            anchor = (edge + 4, 0) if x < 0 else (edge - 4, 1)
            lines.append(f"T {{{port}}} {anchor[0]} {y - 6} 0 {anchor[1]} 0.2 0.2 {{}}\n")
    lines.append("T {@symname} -56 -20 0 0 0.25 0.25 {}\n")
    lines.append("T {@name} 64 -56 0 0 0.25 0.25 {}\n")
    return "".join(lines)


def write_schematic(out_dir, array=ARRAY):
    kit_rcfile()
    out_dir.mkdir(parents=True, exist_ok=True)
    schematic = out_dir / f"{CELL}.sch"
    symbol = out_dir / f"{CELL}.sym"
    schematic.write_text(schematic_text(array))
    symbol.write_text(symbol_text())
    return schematic


def log_lines(log):
    if not log.is_file():
        return []
    return log.read_text(errors="replace").splitlines()


def netlist(schematic, subckt=True):
    rcfile = kit_rcfile()
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not on PATH")
    schematic = schematic.resolve()
    out_dir = schematic.parent
    spice = out_dir / f"{schematic.stem}.spice"
    log = out_dir / f"{schematic.stem}.log"
    spice.unlink(missing_ok=True)

    # xschem exits 1 and writes nothing when HOME does not exist, so each run gets a fresh HOME with a .xschem folder
    with tempfile.TemporaryDirectory(prefix="gonsa_xschem_") as home:
        (Path(home) / ".xschem").mkdir()

        # the kit's xschemrc takes its variant from PDK
        environment = dict(os.environ, HOME=home, PDK="sky130A")
        command = [
            "xschem", "-n", "-s", "-q", "-x",
            "--rcfile", str(rcfile),
            "--tcl", f"set top_subckt {int(subckt)}; set lvs_netlist {int(subckt)}; set undo_type memory",
            "-l", str(log),
            "-o", str(out_dir),
            "-N", spice.name,
            str(schematic),
        ]
        result = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        errors = [line for line in log_lines(log) if line.startswith("Error")]
        detail = f" ({'; '.join(errors[:3])})" if errors else ""
        raise SchematicError(f"xschem exited with {result.returncode} on {schematic}{detail}, see {log}")
    if not spice.is_file():
        raise SchematicError(f"xschem wrote no {spice}, see {log}")
    return spice


def parse_card(card):
    tokens = card.split()
    if len(tokens) < 6 or not tokens[0].upper().startswith("X"):
        raise SchematicError(f"unparsed netlist line: {card}")
    name, nets, model = tokens[0], tuple(tokens[1:5]), tokens[5]
    return name, nets, model, card_parameters(name, tokens[6:])


def card_parameters(name, tokens):
    parameters = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise SchematicError(f"unparsed parameter {token!r} on {name}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise SchematicError(f"unparsed parameter {token!r} on {name}") from None
    return parameters


def subckt_cards(text, cell=CELL, ports=None):
    ports = tuple(port for port, _ in PORTS) if ports is None else tuple(ports)
    header = " ".join((".subckt", cell) + ports)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1 or lines[starts[0]].split() != header.split():
        raise SchematicError(f"the netlist has no line '{header}'")
    cards = []
    for line in lines[starts[0] + 1:]:
        stripped = line.strip()
        if stripped == ".ends":
            return cards
        if "IS MISSING" in stripped:
            raise SchematicError(f"xschem reports a missing symbol: {stripped}")
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise SchematicError(f"unparsed netlist line: {stripped}")
            cards[-1] += " " + stripped[1:]
            continue
        cards.append(stripped)
    raise SchematicError(f"the netlist has no .ends after '{header}'")


def check_netlist(text, array=ARRAY):
    expected = {f"X{unit.name}": unit for unit in units(array)}
    wanted = {"L": array.length, "W": array.unit_width, "nf": array.fingers}
    counts = dict.fromkeys(ROLES, 0)
    seen = set()
    for card in subckt_cards(text):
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
        from gonsa import csa_schematic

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
