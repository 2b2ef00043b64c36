import math
import os
import subprocess
from pathlib import Path

from gonsa import kit
from gonsa.tables.grid import instance_parameters, unit_geometry

# the table unit written out: two fingers of 5 um, drains of 0.29 um at both ends, one source strip between
UNIT = "w=10 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58"
AC_FREQUENCY = 1e6
NOISE_FREQUENCIES = (1e3, 1e7)


def run_deck(run_dir, deck, prefixes, expected):
    """Run a deck in its own folder on one thread and read every "name = number" line that starts with a prefix."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    (run_dir / "direct.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=run_dir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {}
    for line in result.stdout.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip().startswith(prefixes):
            values[key.strip()] = float(value.split()[0])
    if result.returncode != 0 or len(values) != expected:
        raise RuntimeError(f"direct run failed in {run_dir}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return values


def direct_point(run_dir, device_name, corner_name, length, vgs, vds, vsb, units=1):
    """One device at one bias point, by .op, .ac and .noise in a single ngspice run, with the first of several
    units in parallel reported alone and the total drain current beside it."""
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    sign = device.polarity
    model = f"m.x1.m{device.model}"
    names = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")
    deck = "\n".join([
        "* direct point",
        f'.lib "{kit.library()}" {corner.process}',
        f".temp {corner.temp:g}",
        f"vg g 0 dc {sign * vgs:.6f} ac 1",
        f"vd d 0 {sign * vds:.6f}",
        f"vb b 0 {-sign * vsb:.6f}",
        "vs d dd 0",
        *[f"x{index} dd g 0 b {device.model} l={length:g} {UNIT}" for index in range(1, units + 1)],
        "h1 out 0 vs 1",
        ".control",
        "set sqrnoise",
        "op",
        *[f"echo op_{name} = $&@{model}[{name}]" for name in names],
        "let total = abs(i(vs))",
        "echo op_total = $&total",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "let gate = imag(i(vg))",
        "echo ac_gate = $&gate",
        *sum(([
            f"noise v(out) vg lin 1 {frequency:g} {frequency:g} 1",
            "setplot noise1",
            f"let total = onoise.{model}",
            f"let flicker = onoise.{model}.1overf",
            f"echo noise_{index}_total = $&total",
            f"echo noise_{index}_flicker = $&flicker",
            "destroy all",
        ] for index, frequency in enumerate(NOISE_FREQUENCIES)), []),
        ".endc",
        ".end",
    ]) + "\n"
    values = run_deck(run_dir, deck, ("op_", "ac_", "noise_"), len(names) + 2 + 2 * len(NOISE_FREQUENCIES))
    point = {name: values[f"op_{name}"] for name in names}
    point["total_id"] = values["op_total"]
    point["cgg_total"] = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
    point["cgg_ac"] = abs(values["ac_gate"]) / (2 * math.pi * AC_FREQUENCY)
    for index, frequency in enumerate(NOISE_FREQUENCIES):
        point[f"noise_total_{frequency:g}"] = values[f"noise_{index}_total"]
        point[f"noise_flicker_{frequency:g}"] = values[f"noise_{index}_flicker"]
    return point


def unit_lines(design, name, drain, gate, source, body):
    """The instance lines of one sized device, a line for each unit of the tables."""
    device = design.transistors[name]
    model = kit.device(device.device).model
    return [f"x{name.lower()}_{index} {drain} {gate} {source} {body} {model} "
            f"{instance_parameters(device.length, unit_geometry())}" for index in range(device.units)]
