import argparse
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from gonsa import kit
from gonsa.ngspice import finished_runs, run_ngspice
from gonsa.rawfile import RawFileError, read_raw
from gonsa.tables.grid import (DC_COLUMNS, FLICKER_FREQUENCIES, GRID, NOISE_COLUMNS, TABLES, WHITE_FREQUENCY,
                               TableBuildError, even_runs, instance_parameters, table_key, table_path,
                               unit_geometry)

SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd",
         "capbd", "capbs", "cgso", "cgdo", "cgbo")


def deck_head(device, corner, library, title):
    lines = [
        f"* {title}",
        f'.lib "{library}" {corner.process}',
        f".temp {corner.temp:g}",
    ]
    return lines


def volts(millivolts, polarity=1):
    return f"{polarity * millivolts / 1000:.4f}"


def dc_deck(device, corner, grid, library):
    polarity = device.polarity
    geometry = unit_geometry()
    lines = deck_head(device, corner, library, f"gonsa table {device.name} {corner.name} dc")
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, length in enumerate(device.lengths):
        lines.append(f"x{index} d g 0 b {device.model} {instance_parameters(length, geometry)}")
    saved = ["v(g)", "v(d)"] + [
        f"@m.x{index}.m{device.model}[{name}]" for index in range(len(device.lengths)) for name in SAVED
    ]
    vgs = grid.vgs_mv
    step_g = vgs[1] - vgs[0]
    lines += [".control", "set filetype=binary", "save " + " ".join(saved)]
    for index, vsb in enumerate(grid.vsb_mv):
        lines.append(f"alter vb dc = {volts(vsb, -polarity)}")
        for number, run in enumerate(even_runs(grid.vds_mv)):
            step_d = run[1] - run[0]
            lines += [
                f"dc vg {volts(vgs[0], polarity)} {volts(vgs[-1], polarity)} {volts(step_g, polarity)} "
                f"vd {volts(run[0], polarity)} {volts(run[-1], polarity)} {volts(step_d, polarity)}",
                f"write dc_{index}_{number}.raw",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_points(grid):
    return [(vsb, vds, vgs) for vsb in grid.noise_vsb_mv for vds in grid.noise_vds_mv for vgs in grid.noise_vgs_mv]


def noise_deck(device, corner, grid, library):
    polarity = device.polarity
    geometry = unit_geometry()
    lines = deck_head(device, corner, library, f"gonsa table {device.name} {corner.name} noise")
    lines += ["vg g 0 dc 0 ac 1", "vd d 0 0", "vb b 0 0"]

    # each drain current is copied into a chain of unit transresistances, so the output noise of the chain
    # is split by device and by mechanism in A^2/Hz
    previous = "0"
    for index, length in enumerate(device.lengths):
        lines.append(f"vs{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 b {device.model} {instance_parameters(length, geometry)}")
        lines.append(f"h{index} n{index} {previous} vs{index} 1")
        previous = f"n{index}"
    vectors = ["frequency"]
    for index in range(len(device.lengths)):
        vectors += [f"onoise.m.x{index}.m{device.model}", f"onoise.m.x{index}.m{device.model}.1overf"]
    start, stop = min(FLICKER_FREQUENCIES), WHITE_FREQUENCY
    lines += [".control", "set filetype=binary", "set appendwrite", "set sqrnoise"]
    for vsb, vds, vgs in noise_points(grid):
        lines += [
            f"alter vb dc = {volts(vsb, -polarity)}",
            f"alter vd dc = {volts(vds, polarity)}",
            f"alter vg dc = {volts(vgs, polarity)}",
            f"noise v({previous}) vg dec 1 {start:g} {stop:g} 1",
            "setplot noise1",
            "write noise.raw " + " ".join(vectors),
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(device, grid, run, path, log):
    shape = (len(run), len(grid.vgs_mv))
    expected_g = device.polarity * np.array(grid.vgs_mv) / 1000
    expected_d = device.polarity * np.array(run) / 1000
    try:
        plot = read_raw(path)[-1]
        gate = plot["v(g)"]
        drain = plot["v(d)"]
        if gate.size != shape[0] * shape[1]:
            raise TableBuildError(f"{path.name} has {gate.size} points, the grid {shape[0] * shape[1]}; see {log}")
        gate = gate.reshape(shape)
        drain = drain.reshape(shape)
        if np.max(np.abs(gate - expected_g[None, :])) > 1e-6 or np.max(np.abs(drain - expected_d[:, None])) > 1e-6:
            raise TableBuildError(f"{path.name} does not follow the grid; see {log}")
        values = []
        for index in range(len(device.lengths)):
            values.append({name: plot[f"@m.x{index}.m{device.model}[{name}]"].reshape(shape) for name in SAVED})
    except RawFileError as error:
        raise TableBuildError(f"{error}; see {log}") from None
    return values


def read_dc(device, grid, run_dir, log):
    runs = even_runs(grid.vds_mv)
    table = np.empty((len(device.lengths), len(grid.vsb_mv), len(grid.vds_mv), len(grid.vgs_mv), len(DC_COLUMNS)),
                     dtype=np.float32)
    for k in range(len(grid.vsb_mv)):
        first = 0
        for number, run in enumerate(runs):
            sweep = read_sweep(device, grid, run, run_dir / f"dc_{k}_{number}.raw", log)
            rows = slice(first, first + len(run))
            first += len(run)
            for index, values in enumerate(sweep):
                columns = {
                    "id": values["id"],
                    "gm": values["gm"],
                    "gds": values["gds"],
                    "gmb": values["gmbs"],
                    "vt": values["vth"],
                    "vdsat": values["vdsat"],
                    "cgg": values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"],
                    "cgs": -values["cgs"] + values["cgso"],
                    "cgd": -values["cgd"] + values["cgdo"],
                    "cgb": -values["cgb"] + values["cgbo"],
                    "cdd": values["cdd"] + values["cgdo"] + values["capbd"],
                    "cbd": values["capbd"],
                    "cbs": values["capbs"],
                }
                for column, name in enumerate(DC_COLUMNS):
                    table[index, k, rows, :, column] = columns[name]
    if not np.all(np.isfinite(table)):
        raise TableBuildError(f"the dc sweep holds values that are not finite; see {log}")

    # the lookup takes logarithms of these two
    for name in ("id", "gds"):
        if np.any(table[..., DC_COLUMNS.index(name)] <= 0):
            raise TableBuildError(f"the dc sweep holds {name} at or below zero; see {log}")
    return table


def read_noise(device, grid, run_dir, log):
    points = noise_points(grid)
    try:
        plots = read_raw(run_dir / "noise.raw")
    except RawFileError as error:
        raise TableBuildError(f"{error}; see {log}") from None
    if len(plots) != len(points):
        raise TableBuildError(f"noise.raw has {len(plots)} of {len(points)} noise runs; see {log}")
    shape = (len(device.lengths), len(grid.noise_vsb_mv), len(grid.noise_vds_mv), len(grid.noise_vgs_mv))
    table = np.empty(shape + (len(NOISE_COLUMNS),))
    low, high = FLICKER_FREQUENCIES
    try:
        for number, plot in enumerate(plots):
            frequency = plot["frequency"]
            picks = []
            for wanted in (low, high, WHITE_FREQUENCY):
                hits = np.flatnonzero(np.abs(frequency / wanted - 1) < 1e-6)
                if hits.size != 1:
                    raise TableBuildError(f"noise run {number} has no point at {wanted:g} Hz; see {log}")
                picks.append(hits[0])
            at_low, at_high, at_white = picks
            k, rest = divmod(number, len(grid.noise_vds_mv) * len(grid.noise_vgs_mv))
            j, i = divmod(rest, len(grid.noise_vgs_mv))
            for index in range(len(device.lengths)):
                total = plot[f"onoise.m.x{index}.m{device.model}"]
                flicker = plot[f"onoise.m.x{index}.m{device.model}.1overf"]
                white = total[at_white] - flicker[at_white]

                # the lookup takes logarithms of both parts
                if not (white > 0 and flicker[at_low] > 0 and flicker[at_high] > 0):
                    raise TableBuildError(f"noise run {number} gives white or flicker noise at or below zero for "
                                          f"L = {device.lengths[index]:g} um; see {log}")
                exponent = np.log(flicker[at_low] / flicker[at_high]) / np.log(high / low)
                table[index, k, j, i] = (white, flicker[at_low] * low ** exponent, exponent)
    except RawFileError as error:
        raise TableBuildError(f"{error}; see {log}") from None
    if not np.all(np.isfinite(table)):
        raise TableBuildError(f"the noise runs hold values that are not finite; see {log}")
    return table


def build_one(device_name, corner_name, grid, root, library, key):
    started = time.monotonic()
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    run_dir = Path(root) / "runs" / f"{device.name}__{corner.name}"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")

    dc_log = run_ngspice(dc_deck(device, corner, grid, library), run_dir, "dc", TableBuildError)
    dc = read_dc(device, grid, run_dir, dc_log)
    noise_log = run_ngspice(noise_deck(device, corner, grid, library), run_dir, "noise", TableBuildError)
    noise = read_noise(device, grid, run_dir, noise_log)

    # write beside the final name and rename, so that no half-written table is ever read
    path = table_path(root, device, corner)
    partial = path.with_name(path.name + ".partial")
    geometry = unit_geometry()
    try:
        write_table(partial, key, device, corner, grid, geometry, dc, noise)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    os.replace(partial, path)
    shutil.rmtree(run_dir)
    return path, time.monotonic() - started


def write_table(partial, key, device, corner, grid, geometry, dc, noise):
    with open(partial, "wb") as stream:
        np.savez(
            stream,
            key=np.array(key),
            device=np.array(device.name),
            corner=np.array(corner.name),
            temp=np.array(corner.temp),
            width=np.array(geometry["w"]),
            fingers=np.array(geometry["nf"]),
            lengths=np.array(device.lengths),
            vgs=np.array(grid.vgs_mv) / 1000,
            vds=np.array(grid.vds_mv) / 1000,
            vsb=np.array(grid.vsb_mv) / 1000,
            dc=dc,
            dc_columns=np.array(DC_COLUMNS),
            noise_vgs=np.array(grid.noise_vgs_mv) / 1000,
            noise_vds=np.array(grid.noise_vds_mv) / 1000,
            noise_vsb=np.array(grid.noise_vsb_mv) / 1000,
            noise=noise,
            noise_columns=np.array(NOISE_COLUMNS),
        )


def stored_key(path):
    """The key of a table whose every member reads back whole, or None."""
    try:
        with np.load(path) as data:
            for name in data.files:
                data[name]
            return str(data["key"])
    except Exception:
        return None


def progress(line):
    print(line, flush=True)


def build_tables(root=TABLES, devices=None, corners=None, grid=GRID, kit_name=kit.KIT, pdk_root=None, jobs=None,
                 report=progress):
    grid.check()
    if shutil.which("ngspice") is None:
        raise TableBuildError("ngspice is not on PATH")
    devices = [kit.device(name) for name in (devices or kit.DEVICES)]
    corners = [kit.corner(name) for name in (corners or kit.CORNERS)]
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)

    # a table left half-written by a killed build is removed
    for partial in root.glob("*.partial"):
        partial.unlink()

    # a table whose key matches its models, corner and grid is kept
    hashes = {process: kit.models_hash(kit_name, process, pdk_root) for process in {c.process for c in corners}}
    wanted = []
    kept = []
    for device in devices:
        for corner in corners:
            path = table_path(root, device, corner)
            key = table_key(device, corner, grid, hashes[corner.process])
            if path.is_file() and stored_key(path) == key:
                kept.append(path)
            else:
                wanted.append((device.name, corner.name, key))
    report(f"tables: {len(kept)} up to date, {len(wanted)} to build in {root}")
    if not wanted:
        return kept

    library = kit.library(kit_name, pdk_root)
    built = []
    runs = [((device, corner), f"the table of {device} at {corner}",
             (device, corner, grid, str(root), library, key)) for device, corner, key in wanted]
    for (device, corner), (path, seconds) in finished_runs(build_one, runs, jobs, TableBuildError):
        built.append(path)
        report(f"[{len(built)}/{len(wanted)}] {device} {corner}: {seconds:.1f} s")
    return kept + built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa tables", description="build the gm/ID and noise tables")
    parser.add_argument("--out", type=Path, default=TABLES)
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--devices", nargs="+", choices=list(kit.DEVICES))
    parser.add_argument("--corners", nargs="+", choices=list(kit.CORNERS))
    parser.add_argument("--jobs", type=int, help="ngspice runs side by side (default: one a core)")
    parser.add_argument("--plot", action="store_true", help="draw gm/ID, gm/gds and fT plots into OUT/plots")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        paths = build_tables(arguments.out, arguments.devices, arguments.corners, kit_name=arguments.kit,
                             jobs=arguments.jobs)
    except (TableBuildError, kit.KitError) as error:
        raise SystemExit(f"gonsa tables: {error}") from None
    print(f"tables: {len(paths)} tables ready in {time.monotonic() - started:.1f} s")
    if arguments.plot:
        from gonsa.tables.lookup import TableError
        from gonsa.tables.plots import plot_tables

        try:
            paths = plot_tables(arguments.out, arguments.devices, arguments.corners, kit_name=arguments.kit)
        except TableError as error:
            raise SystemExit(f"gonsa tables: {error}") from None
        print(f"plots: {len(paths)} in {arguments.out / 'plots'}")
    sys.stdout.flush()
    return 0
