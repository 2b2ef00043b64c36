import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from gonsa.layout.netlist import NetlistError, read_netlist
from gonsa.pair import ARRAY


def magic_command(script):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("gonsa layout: PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise SystemExit(f"gonsa layout: no magicrc at {rcfile}")
    if shutil.which("magic") is None:
        raise SystemExit("gonsa layout: magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def run_logged(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").strip().splitlines()
        last = f": {lines[-1]}" if lines else ""
        raise SystemExit(f"gonsa layout: {Path(command[0]).name} exited with {result.returncode}, see {log}{last}")


def python_environment():
    """The environment of a layout script, which imports gonsa from the project's root."""
    paths = [os.getcwd(), os.environ.get("PYTHONPATH")]
    return dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, paths)))


def draw_unit(out_dir, finger_width):
    unit = out_dir / "pair_unit.gds"
    unit.unlink(missing_ok=True)
    run = out_dir / "unit_run"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir()
    environment = dict(os.environ, UNIT_OUT=str(unit.resolve()), UNIT_RUN=str(run.resolve()),
                       UNIT_WF=f"{finger_width:g}", UNIT_NF=str(ARRAY.fingers), UNIT_L=f"{ARRAY.length:g}")
    log = out_dir / "pair_unit.log"
    run_logged(magic_command(Path("layout") / "unit.tcl"), log, environment)

    # Magic exits 0 after a Tcl error in batch, so the file itself is the proof
    if not unit.is_file() or unit.stat().st_size == 0:
        raise SystemExit(f"gonsa layout: Magic wrote no {unit}, see {log}")
    return unit


def place_array(unit, out_dir):
    out = out_dir / "input_pair.gds"
    out.unlink(missing_ok=True)
    log = out_dir / "input_pair.log"
    environment = python_environment()
    command = [sys.executable, str(Path("layout") / "input_pair.py"), "--unit", str(unit), "--out", str(out)]
    run_logged(command, log, environment)
    if not out.is_file():
        raise SystemExit(f"gonsa layout: no {out}, see {log}")
    print(Path(log).read_text().strip())
    return out


def cell_lines(netlist):
    """The Magic generator calls of every distinct device cell of the csa, one line each."""
    lines = {}
    for transistor in netlist.transistors.values():
        name = transistor.cell
        finger = transistor.width / transistor.fingers
        lines[name] = (f"{name} {transistor.model} {{w {finger:g} l {transistor.length:g} nf {transistor.fingers} "
                       f"guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 full_metal 1}}")
    for resistor in netlist.resistors.values():
        width = float(resistor.model.rsplit("_", 1)[1].replace("p", "."))
        lines[resistor.cell] = f"{resistor.cell} {resistor.model} {{w {width:g} l {resistor.length:g} guard 0}}"
    for capacitor in netlist.capacitors.values():
        lines[capacitor.cell] = (f"{capacitor.cell} cap_mim_m3_1 "
                                 f"{{w {capacitor.width:g} l {capacitor.length:g}}}")
    return lines


def draw_cells(netlist, out_dir):
    cells_dir = out_dir / "cells"
    shutil.rmtree(cells_dir, ignore_errors=True)
    cells_dir.mkdir(parents=True)
    lines = cell_lines(netlist)
    listing = out_dir / "cells.list"
    listing.write_text("\n".join(lines.values()) + "\n")
    run = out_dir / "cells_run"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir()
    environment = dict(os.environ, CELLS_LIST=str(listing.resolve()), CELLS_OUT=str(cells_dir.resolve()),
                       CELLS_RUN=str(run.resolve()))
    log = out_dir / "cells.log"
    run_logged(magic_command(Path("layout") / "cells.tcl"), log, environment)

    # Magic exits 0 after a Tcl error in batch, so each file is the proof
    for name in lines:
        gds = cells_dir / f"{name}.gds"
        if not gds.is_file() or gds.stat().st_size == 0:
            raise SystemExit(f"gonsa layout: Magic wrote no {gds}, see {log}")
    return cells_dir


def place_csa(netlist_path, sizing_path, cells_dir, out_dir):
    out = out_dir / "csa.gds"
    out.unlink(missing_ok=True)
    log = out_dir / "csa.log"
    environment = python_environment()
    command = [sys.executable, str(Path("layout") / "csa.py"), "--netlist", str(netlist_path), "--sizing",
               str(sizing_path), "--cells", str(cells_dir), "--out", str(out), "--report", str(out_dir / "csa.json")]
    run_logged(command, log, environment)
    if not out.is_file():
        raise SystemExit(f"gonsa layout: no {out}, see {log}")
    print(Path(log).read_text().strip())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa layout", description="draw the device cells and place the array")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--finger-width", type=float, default=ARRAY.finger_width, help="W_f in um")
    parser.add_argument("--cell", choices=("input_pair", "csa"), default="input_pair",
                        help="the pair's test cell, or the whole csa from its schematic's netlist")
    parser.add_argument("--netlist", default="build/schematic/csa.spice")
    parser.add_argument("--sizing", default="build/csa/sizing.json",
                        help="the csa's sizing, whose transistor currents set the cuts and strap widths")
    arguments = parser.parse_args(argv)
    out_dir = Path(arguments.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    if arguments.cell == "input_pair":
        unit = draw_unit(out_dir, arguments.finger_width)
        place_array(unit, out_dir)
    else:
        netlist_path = Path(arguments.netlist)
        sizing_path = Path(arguments.sizing)
        try:
            netlist = read_netlist(netlist_path)
        except NetlistError as error:
            raise SystemExit(f"gonsa layout: {error}")
        if not sizing_path.is_file():
            raise SystemExit(f"gonsa layout: no sizing {sizing_path}, which make size writes")
        cells_dir = draw_cells(netlist, out_dir)
        place_csa(netlist_path, sizing_path, cells_dir, out_dir)
    return 0
