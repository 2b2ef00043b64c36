import os
import shutil
import subprocess
import tempfile
from pathlib import Path


KIT_LIBRARY = "sky130_fd_pr__"
HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"


class SchematicError(Exception):
    pass


def number(value):
    return f"{value:g}"


def kit_symbol(model):
    return f"sky130_fd_pr/{model.removeprefix(KIT_LIBRARY)}.sym"


def kit_rcfile(symbols=()):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SchematicError("PDK_ROOT is not set")
    xschem_dir = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem"
    rcfile = xschem_dir / "xschemrc"
    for path in (rcfile, *(xschem_dir / symbol for symbol in symbols)):
        if not path.is_file():
            raise SchematicError(f"the kit has no {path}")
    return rcfile


def symbol_text(ports):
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


def subckt_cards(text, cell, ports):
    ports = tuple(ports)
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
