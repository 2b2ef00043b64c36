import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from gonsa import kit
from gonsa.tables import lookup
from gonsa.tables.build import build_tables, deck_head, volts
from gonsa.tables.grid import GRID, instance_parameters, unit_geometry

ROOT = Path("build/table_benchmark")
DEVICE = "pfet_01v8_lvt"
CORNER = "tt"
PROCESS_SAMPLE = 24
LOOP_SAMPLE = 2000
SEED = 1


def tree_rss(pid):
    """Resident memory of a process and every process below it, in bytes."""
    children = {}
    sizes = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            children.setdefault(int(fields[1]), []).append(int(entry.name))
            sizes[int(entry.name)] = int(fields[21]) * os.sysconf("SC_PAGE_SIZE")
        except (OSError, IndexError, ValueError):
            continue
    total = 0
    stack = [pid]
    while stack:
        current = stack.pop()
        total += sizes.get(current, 0)
        stack += children.get(current, [])
    return total


def full_build(out):
    shutil.rmtree(out, ignore_errors=True)
    peak = [0]
    done = threading.Event()

    def sample():
        while not done.is_set():
            peak[0] = max(peak[0], tree_rss(os.getpid()))
            time.sleep(0.2)

    sampler = threading.Thread(target=sample)
    sampler.start()
    started = time.monotonic()
    seconds = {}

    def report(line):
        print(line, flush=True)
        if line.startswith("["):
            name, _, rest = line.partition("] ")[2].rpartition(": ")
            seconds[name] = float(rest.removesuffix(" s"))

    paths = build_tables(out, report=report)
    wall = time.monotonic() - started
    done.set()
    sampler.join()
    return len(paths), wall, peak[0], seconds


def sample_points(count, rng):
    """Points of the table's grid as the index of the length and VSB, VDS and VGS in mV."""
    lengths = len(kit.device(DEVICE).lengths)
    return [(int(rng.choice(lengths)), rng.choice(GRID.vsb_mv), rng.choice(GRID.vds_mv), rng.choice(GRID.vgs_mv))
            for _ in range(count)]


def op_lines(device, length, vsb, vds, vgs):
    polarity = device.polarity
    return [
        f"alter vb dc = {volts(vsb, -polarity)}",
        f"alter vd dc = {volts(vds, polarity)}",
        f"alter vg dc = {volts(vgs, polarity)}",
        "op",
        f"echo id = $&@m.x{length}.m{device.model}[id]",
        "destroy all",
    ]


def naive_deck(points, lengths):
    device = kit.device(DEVICE)
    corner = kit.corner(CORNER)
    lines = deck_head(device, corner, kit.library(), "naive table points")
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index in lengths:
        lines.append(f"x{index} d g 0 b {device.model} {instance_parameters(device.lengths[index], unit_geometry())}")
    lines += [".control"]
    for length, vsb, vds, vgs in points:
        lines += op_lines(device, length, vsb, vds, vgs)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(deck, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    (run_dir / "naive.sp").write_text(deck)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "naive.sp"], cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - started
    currents = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("id = ")]
    if result.returncode != 0:
        raise SystemExit(f"naive run failed in {run_dir}:\n{result.stdout[-2000:]}")
    return seconds, currents


def check_against_table(points, currents, out):
    device = kit.device(DEVICE)
    table = lookup.load(DEVICE, CORNER, str(out))
    worst = 0.0
    for (length, vsb, vds, vgs), current in zip(points, currents):
        stored = table.point(device.lengths[length], vds / 1000, vsb / 1000, vgs=vgs / 1000)["id"]
        if abs(current) > 1e-9:
            worst = max(worst, abs(abs(current) / stored - 1))
    return worst


def main():
    cores = len(os.sched_getaffinity(0))
    out = ROOT / "tables"
    count, wall, peak, seconds = full_build(out)
    device = kit.device(DEVICE)
    table_points = len(device.lengths) * len(GRID.vsb_mv) * len(GRID.vds_mv) * len(GRID.vgs_mv)
    table_seconds = seconds[f"{DEVICE} {CORNER}"]

    rng = np.random.default_rng(SEED)
    process_points = sample_points(PROCESS_SAMPLE, rng)
    process_seconds = 0.0
    process_currents = []
    for number, point in enumerate(process_points):
        spent, currents = run_deck(naive_deck([point], [point[0]]), ROOT / "naive" / f"point{number}")
        if len(currents) != 1:
            raise SystemExit(f"naive point {number} printed {len(currents)} currents")
        process_seconds += spent
        process_currents += currents
    per_process = process_seconds / PROCESS_SAMPLE

    loop_points = sample_points(LOOP_SAMPLE, rng)
    loop_seconds, loop_currents = run_deck(naive_deck(loop_points, range(len(device.lengths))), ROOT / "naive" / "loop")
    if len(loop_currents) != LOOP_SAMPLE:
        raise SystemExit(f"the naive loop printed {len(loop_currents)} of {LOOP_SAMPLE} currents")
    per_loop = loop_seconds / LOOP_SAMPLE
    worst = max(check_against_table(process_points, process_currents, out),
                check_against_table(loop_points, loop_currents, out))

    print()
    print(f"cores: {cores}")
    print(f"full set: {count} tables in {wall:.1f} s wall, peak memory of the build {peak / 2 ** 20:.0f} MiB")
    print(f"one table, {DEVICE} {CORNER}: {table_points} dc points, built by sweeps in {table_seconds:.1f} s on one core")
    print(f"naive, one ngspice process a point: {per_process:.2f} s a point over {PROCESS_SAMPLE} points, "
          f"{table_points * per_process / 3600:.1f} h for the table, {table_points * per_process / table_seconds:.0f} "
          f"times the sweeps")
    print(f"naive, .op point after point in one process: {per_loop * 1000:.1f} ms a point over {LOOP_SAMPLE} points, "
          f"{table_points * per_loop:.0f} s for the table, {table_points * per_loop / table_seconds:.1f} times the sweeps")
    print(f"largest difference of the naive currents from the table: {worst:.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
