import json
import sys
from pathlib import Path

import numpy as np

from gonsa import kit, pelgrom
from gonsa.ngspice import run_ngspice
from gonsa.rawfile import read_raw
from gonsa.tables.grid import instance_parameters, unit_geometry


def direct_sweep(run_dir, device_name, length, width, vgs, seed, instances=400, step=0.0005):
    """One .dc sweep of the gate of many instances of one geometry, from 40 mV below the first of the two gate
    biases to 10 mV above the second, with each instance's current and its delvto read back from the model."""
    device = kit.device(device_name)
    sign = device.polarity
    model = device.model
    parameters = instance_parameters(length, unit_geometry(width / 2, 2))
    lines = [
        "* direct Monte Carlo of one geometry",
        f'.lib "{kit.library()}" tt_mm',
        f".options seed={seed}",
        ".temp 27",
        f"vg g 0 {sign * vgs[0]:.4f}",
    ]
    saved = []
    for number in range(instances):
        lines.append(f"vd{number} d{number} 0 {sign * 0.9:.4f}")
        lines.append(f"x{number} d{number} g 0 0 {model} {parameters}")
        saved += [f"i(vd{number})", f"@m.x{number}.m{model}[delvto]"]
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saved[start:start + 40]) for start in range(0, len(saved), 40)]
    lines += [f"dc vg {sign * (vgs[0] - 0.04):.4f} {sign * (vgs[1] + 0.01):.4f} {sign * step:.5f}",
              "write direct.raw", ".endc", ".end"]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    run_ngspice("\n".join(lines) + "\n", run_dir, "direct")

    plot = read_raw(run_dir / "direct.raw")[-1]
    return {
        "gate": sign * plot["v(v-sweep)"],
        "current": np.abs(np.array([plot[f"i(vd{number})"] for number in range(instances)])),
        "delvto": np.array([plot[f"@m.x{number}.m{model}[delvto]"][0] for number in range(instances)]),
        "polarity": sign,
    }


def bias_index(sweep, vgs):
    index = int(np.argmin(np.abs(sweep["gate"] - vgs)))
    assert abs(sweep["gate"][index] - vgs) < 1e-6
    return index


def equal_current_shifts(sweep, vgs):
    """Each instance's gate voltage at which its current equals the median current at vgs, less vgs."""
    logs = np.log(sweep["current"])
    centre = bias_index(sweep, vgs)
    target = np.median(logs[:, centre])
    shifts = np.array([np.interp(target, row, sweep["gate"]) for row in logs]) - vgs

    # an instance whose current does not reach the median inside the sweep would sit at its end
    assert np.all(shifts > sweep["gate"][0] - vgs + 1e-3) and np.all(shifts < sweep["gate"][-1] - vgs - 1e-3)
    return shifts


def two_point(sweep, vgs):
    """Current and gm, the slope of the sweep, of each instance at the two gate biases."""
    picks = [bias_index(sweep, value) for value in vgs]
    gm = np.gradient(sweep["current"], sweep["gate"], axis=1)
    return sweep["current"][:, picks], gm[:, picks]


def good_record(length, widths=pelgrom.PLAN.widths):
    areas = [width * length for width in widths]
    return {
        "widths": list(widths), "areas": areas, "gm_id": [[13.0, 8.0] for _ in widths],
        "sigma_vt": [5.0 / area ** 0.5 for area in areas], "sigma_beta": [0.5 / area ** 0.5 for area in areas],
        "correlation": [1.0 for _ in widths], "a_vt": 5.0, "a_beta": 0.5, "misfit_vt": 0.0, "misfit_beta": 0.0,
        "sampling_error": 0.035, "vgs": [0.5, 0.6], "vds": 0.9, "instances": 100, "seed": 1,
    }


def write_coefficients(root, key=None):
    """A whole coefficients file with made-up values under the key that the kit's models give."""
    if key is None:
        key = pelgrom.measurement_key(pelgrom.PLAN, kit.models_hash(process=pelgrom.SECTION))
    plan = pelgrom.PLAN
    data = {
        "format": pelgrom.FORMAT,
        "key": key,
        "devices": {name: {pelgrom.length_key(length): good_record(length) for length in device.lengths}
                    for name, device in kit.DEVICES.items()},
        "resistor": {model.removeprefix(kit.PREFIX): {
            "a_r": 2.5, "lengths": list(plan.resistor_lengths),
            "areas": [width * length for length in plan.resistor_lengths],
            "sigma": [2.5 / (width * length) ** 0.5 for length in plan.resistor_lengths],
            "instances": 400,
        } for model, width in pelgrom.RESISTORS.items()},
    }
    path = Path(root) / pelgrom.COEFFICIENTS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path, data


# a stand-in for ngspice that reads the deck's save lines and writes a binary raw file of made-up values, the
# currents rising by gm/ID = 12 / V about the first gate bias and 8 / V about the second
FAKE = '''
import sys
from pathlib import Path

import numpy as np

MODE = "{mode}"
deck = Path(sys.argv[-1]).read_text().splitlines()
names = [name for line in deck if line.startswith("save ") for name in line.split()[1:]]
if MODE == "short":
    names = names[:-1]
sweeps = [[float(line.split()[2]), float(line.split()[3])] for line in deck if line.startswith("dc vg ")]
with open("pelgrom.raw", "wb") as stream:
    for number, gate in enumerate(sweeps or [[0.0]]):
        columns = (["v(v-sweep)"] if sweeps else []) + names
        values = np.empty((len(gate), len(columns)))
        for column, name in enumerate(columns):
            if name == "v(v-sweep)":
                values[:, column] = gate
            elif sweeps:
                values[:, column] = 1e-5 * np.exp([-0.001 * (12, 8)[number], 0.001 * (12, 8)[number]])
            else:
                values[:, column] = 1e-5
        if MODE == "nan":
            values[0, -1] = float("nan")
        header = ["Title: fake", "Date: none", "Plotname: fake", "Flags: real", f"No. Variables: {{len(columns)}}",
                  f"No. Points: {{len(gate)}}", "Variables:"]
        header += [f"\\t{{index}}\\t{{name}}\\tnone" for index, name in enumerate(columns)]
        header.append("Binary:")
        stream.write(("\\n".join(header) + "\\n").encode())
        stream.write(values.astype("<f8").tobytes())
print("fake run")
'''


def fake_ngspice(directory, mode):
    """A fake ngspice on a directory for PATH: equal values in every instance, one NaN, or one instance short."""
    directory.mkdir(exist_ok=True)
    script = directory / "fake_ngspice.py"
    script.write_text(FAKE.format(mode=mode))
    path = directory / "ngspice"
    path.write_text(f"#!/bin/sh\nexec {sys.executable} {script} \"$@\"\n")
    path.chmod(0o755)
    return directory
