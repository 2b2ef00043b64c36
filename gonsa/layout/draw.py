import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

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


def draw_unit(out_dir, finger_width):
    unit = out_dir / "pair_unit.gds"
    unit.unlink(missing_ok=True)
    run = out_dir / "unit_run"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir()
    environment = dict(os.environ, UNIT_OUT=str(unit.resolve()), UNIT_RUN=str(run.resolve()),
                       UNIT_WF=f"{finger_width:g}")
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
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [os.getcwd(), os.environ.get("PYTHONPATH")])))
    command = [sys.executable, str(Path("layout") / "input_pair.py"), "--unit", str(unit), "--out", str(out)]
    run_logged(command, log, environment)
    if not out.is_file():
        raise SystemExit(f"gonsa layout: no {out}, see {log}")
    print(Path(log).read_text().strip())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa layout", description="draw the device cells and place the array")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--finger-width", type=float, default=ARRAY.finger_width, help="W_f in um")
    arguments = parser.parse_args(argv)
    out_dir = Path(arguments.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    unit = draw_unit(out_dir, arguments.finger_width)
    place_array(unit, out_dir)
    return 0
