import argparse
import json
import math
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from gonsa import kit
from gonsa.ngspice import finished_runs, run_ngspice
from gonsa.passives.values import (CAPACITOR, CORNERS, FORMAT, FREQUENCY, PASSIVES, RESISTORS, SHAPES, TEMPS,
                                   VALUES, VOLTS, Passives, PassivesError, kit_limits, values, values_key)
from gonsa.rawfile import RawFileError, read_raw

# the models are linear in length and in the terms of the capacitor fit, so a worse residual is a fault
RESIDUAL = 2e-4


def deck(section, temp, library):
    lines = [
        f"* gonsa passives {section} {temp:g}",
        f'.lib "{library}" {section}',
        f".temp {temp:g}",
    ]
    currents = []
    for number, resistor in enumerate(RESISTORS.values()):
        for index, length in enumerate(resistor.lengths):
            lines.append(f"vr{number}_{index} r{number}_{index} 0 {VOLTS:g}")
            lines.append(f"xr{number}_{index} r{number}_{index} 0 0 {resistor.model} l={length:g}")
            currents.append(f"i(vr{number}_{index})")
    for index, (width, length) in enumerate(SHAPES):
        lines.append(f"vc{index} c{index} 0 dc 0 ac 1")
        lines.append(f"xc{index} c{index} 0 {CAPACITOR} w={width:g} l={length:g}")
    lines += [
        ".control",
        "set filetype=binary",
        "op",
        "write op.raw " + " ".join(currents),
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "write ac.raw " + " ".join(f"i(vc{index})" for index in range(len(SHAPES))),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_dir_name(section, temp):
    return f"{section}__{temp:g}"


def measure(section, temp, root, library):
    started = time.monotonic()
    run_dir = Path(root) / "runs" / run_dir_name(section, temp)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    log = run_ngspice(deck(section, temp, library), run_dir, "passives", PassivesError)

    # the sources deliver current into r0 and c0, which ngspice counts as negative
    try:
        op = read_raw(run_dir / "op.raw")[-1]
        ac = read_raw(run_dir / "ac.raw")[-1]
        resistors = {}
        for number, (kind, resistor) in enumerate(RESISTORS.items()):
            resistors[kind] = [-VOLTS / float(op[f"i(vr{number}_{index})"][0].real)
                               for index in range(len(resistor.lengths))]
        capacitor = [-float(ac[f"i(vc{index})"][0].imag) / (2 * math.pi * FREQUENCY) for index in range(len(SHAPES))]
    except (RawFileError, IndexError, ZeroDivisionError) as error:
        raise PassivesError(f"{error}; see {log}") from None

    for kind, measured in resistors.items():
        for length, ohms in zip(RESISTORS[kind].lengths, measured):
            if not (math.isfinite(ohms) and ohms > 0):
                raise PassivesError(f"{RESISTORS[kind].model} of L = {length:g} um measures {ohms:g} Ohm; see {log}")
    for (width, length), farads in zip(SHAPES, capacitor):
        if not (math.isfinite(farads) and farads > 0):
            raise PassivesError(f"{CAPACITOR} of {width:g} x {length:g} um measures {farads:g} F; see {log}")
    shutil.rmtree(run_dir)
    return {"resistors": resistors, "capacitor": capacitor}, time.monotonic() - started


def fit(matrix, measured, what):
    coefficients, *_ = np.linalg.lstsq(matrix, measured, rcond=None)
    residual = float(np.max(np.abs(matrix @ coefficients / measured - 1)))
    if residual > RESIDUAL:
        raise PassivesError(f"{what} misses its fit by {residual:.1e} of its value, more than {RESIDUAL:g}")
    return coefficients, residual


def fit_all(runs, limits):
    """Figures from the runs, keyed by section and temperature."""
    resistors = {}
    for kind, resistor in RESISTORS.items():
        lengths = np.array(resistor.lengths)
        matrix = np.column_stack([np.ones_like(lengths), lengths])
        corners = {}
        for corner, section in CORNERS.items():
            figures = {"end": [], "per_length": [], "measured": [], "residual": []}
            for temp in TEMPS:
                measured = np.array(runs[section, temp]["resistors"][kind])
                (end, per_length), residual = fit(matrix, measured, f"{resistor.model} at {section}, {temp:g} C")
                figures["end"].append(float(end))
                figures["per_length"].append(float(per_length))
                figures["measured"].append([float(value) for value in measured])
                figures["residual"].append(residual)
            corners[corner] = figures
        resistors[kind] = {"model": resistor.model, "width": resistor.width, "lengths": list(resistor.lengths),
                           "lmin": limits[kind]["lmin"], "lmax": limits[kind]["lmax"], "corners": corners}

    # the model widens each side by sw_cap_mim_dw, so C = Ca (W + dw)(L + dw) holds a constant Ca dw^2 beside the
    # edge term; the fit takes it as a third term so that it is exact
    widths = np.array([shape[0] for shape in SHAPES])
    lengths = np.array([shape[1] for shape in SHAPES])
    matrix = np.column_stack([widths * lengths, 2 * (widths + lengths), np.ones_like(widths)])
    corners = {}
    for corner, section in CORNERS.items():
        figures = {"area": [], "edge": [], "corner": [], "measured": [], "residual": []}
        for temp in TEMPS:
            measured = np.array(runs[section, temp]["capacitor"])
            (area, edge, constant), residual = fit(matrix, measured, f"{CAPACITOR} at {section}, {temp:g} C")
            figures["area"].append(float(area))
            figures["edge"].append(float(edge))
            figures["corner"].append(float(constant))
            figures["measured"].append([float(value) for value in measured])
            figures["residual"].append(residual)
        corners[corner] = figures
    capacitor = {"model": CAPACITOR, "shapes": [list(shape) for shape in SHAPES], "limits": limits["mim"],
                 "corners": corners}
    return resistors, capacitor


def progress(line):
    print(line, flush=True)


def build_passives(root=PASSIVES, kit_name=kit.KIT, pdk_root=None, jobs=None, report=progress):
    if shutil.which("ngspice") is None:
        raise PassivesError("ngspice is not on PATH")
    root = Path(root)
    path = root / VALUES
    key = values_key(kit_name, pdk_root)

    # a file whose key matches and whose figures read back whole is kept
    if path.is_file():
        try:
            data = json.loads(path.read_text())
            if isinstance(data, dict) and data.get("key") == key:
                Passives(data, path)
                report(f"passives: up to date in {path}")
                return path
        except (ValueError, UnicodeDecodeError, PassivesError):
            pass
    root.mkdir(parents=True, exist_ok=True)
    path.with_name(VALUES + ".partial").unlink(missing_ok=True)

    library = str(kit.library(kit_name, pdk_root))
    points = [(section, temp) for section in CORNERS.values() for temp in TEMPS]
    report(f"passives: {len(points)} runs to measure in {root}")
    runs = {}
    tasks = [((section, temp), f"the passive measurement at {section}, {temp:g} C",
              (section, temp, str(root), library)) for section, temp in points]
    for (section, temp), (result, seconds) in finished_runs(measure, tasks, jobs, PassivesError):
        runs[section, temp] = result
        report(f"[{len(runs)}/{len(points)}] {section} {temp:g} C: {seconds:.1f} s")

    resistors, capacitor = fit_all(runs, kit_limits(kit_name, pdk_root))
    data = {"key": key, "format": FORMAT, "kit": kit_name, "temps": list(TEMPS), "corners": CORNERS,
            "volts": VOLTS, "frequency": FREQUENCY, "resistors": resistors, "capacitor": capacitor}
    Passives(data, path)

    # write beside the final name and rename, so that no half-written file is ever read
    partial = path.with_name(VALUES + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa passives",
                                     description="measure the kit's resistors and MIM capacitor at every corner")
    parser.add_argument("--out", type=Path, default=PASSIVES)
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--jobs", type=int, help="ngspice runs side by side (default: one a core)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        path = build_passives(arguments.out, kit_name=arguments.kit, jobs=arguments.jobs)
        passives = values(arguments.out, kit_name=arguments.kit)
    except (PassivesError, kit.KitError) as error:
        raise SystemExit(f"gonsa passives: {error}") from None
    for line in passives.lines():
        print(line)
    print(f"passives: {path} ready in {time.monotonic() - started:.1f} s")
    sys.stdout.flush()
    return 0
