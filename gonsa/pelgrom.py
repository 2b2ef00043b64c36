import argparse
import hashlib
import json
import math
import os
import shutil
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from gonsa import kit
from gonsa.ngspice import finished_runs, run_ngspice
from gonsa.rawfile import RawFileError, read_raw
from gonsa.tables.grid import TABLES, instance_parameters, unit_geometry

FORMAT = 1
PELGROM = Path("build/pelgrom")
COEFFICIENTS = "coefficients.json"
SECTION = "tt_mm"
TEMP = 27.0
# the sinks' degeneration and the replica resistor of their bias, each with its drawn width
RESISTORS = {kit.PREFIX + "res_high_po_5p73": 5.73, kit.PREFIX + "res_high_po_0p35": 0.35}
RESISTOR = kit.PREFIX + "res_high_po_5p73"
RESISTOR_WIDTH = RESISTORS[RESISTOR]

# the two gate biases must differ in gm/ID by this much, or the threshold and the current factor cannot be told apart
SLOPE_GAP = 2.0

# gm is taken as the slope of the drain current over 1 mV either side of each bias, since the model's own gm
# differs from that slope by 0.3 to 0.4 % in pfet_01v8_lvt, which moves the current-factor shifts by a tenth
GATE_STEP = 0.001


class PelgromError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    seed: int = 1
    instances: int = 100

    # total widths of two fingers each stay clear of 3 to 7 um: the kit picks a bin by the total width and
    # evaluates it at the finger width, and there nfet_01v8, pfet_01v8 and nfet_01v8_lvt stop on a negative
    # Pclm, Dsub or Vsat at some lengths; 10 um is the unit of the tables and the input pair
    widths: tuple = (2.0, 10.0, 20.0, 40.0)
    fingers: int = 2
    vds: float = 0.9

    # the first bias is in moderate inversion, the second nearer strong inversion
    gm_id: tuple = (13.0, 8.0)
    resistor_lengths: tuple = (4.0, 8.0, 16.0, 32.0, 64.0)
    resistor_instances: int = 400
    resistor_volts: float = 0.9

    def check(self):
        for name in ("instances", "resistor_instances"):
            if getattr(self, name) < 100:
                raise PelgromError(f"{getattr(self, name)} {name.replace('_', ' ')} an area are too few; "
                                   f"take 100 or more")
        for name, values in (("widths", self.widths), ("resistor_lengths", self.resistor_lengths)):
            if len(values) < 2 or min(values) <= 0:
                raise PelgromError(f"the {name} must be two or more positive values")
            if max(values) / min(values) < 8:
                raise PelgromError(f"the {name} span a factor of {max(values) / min(values):.3g}; "
                                   f"the areas must span 8 or more")
        if len(self.gm_id) != 2 or self.gm_id[0] - self.gm_id[1] < SLOPE_GAP:
            raise PelgromError(f"the two gm/ID targets must fall by {SLOPE_GAP:g} / V or more")


PLAN = Plan()


def measurement_key(plan, models):
    text = json.dumps({
        "format": FORMAT,
        "section": SECTION,
        "temp": TEMP,
        "models": models,
        "plan": asdict(plan),
        "devices": {name: device.lengths for name, device in kit.DEVICES.items()},
        "resistor": sorted(RESISTORS.items()),
    }, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def length_key(length):
    return f"{length:g}"


def fit(areas, sigmas):
    """The coefficient A of sigma = A / sqrt(area)."""
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        listed = ", ".join(f"{value:.4g}" for value in sigmas)
        raise PelgromError(f"the sigmas ({listed}) must be finite and positive")
    if not np.all(np.isfinite(areas)) or np.any(areas <= 0):
        raise PelgromError("the areas must be finite and positive")

    # A squared is the mean of sigma squared times the area, since a sample variance is unbiased and those of
    # equal counts carry equal relative errors
    return float(np.sqrt(np.mean(sigmas ** 2 * areas)))


def sampling_error(instances, areas):
    """Relative standard error of a coefficient fitted to sample sigmas of equal counts at several areas."""
    return 1 / math.sqrt(2 * (instances - 1) * areas)


def misfit(areas, sigmas, coefficient):
    """Greatest relative distance of one area's sigma from the fitted law."""
    products = np.asarray(sigmas, dtype=float) * np.sqrt(np.asarray(areas, dtype=float))
    return float(np.max(np.abs(products / coefficient - 1)))


def separate(current, gm):
    """Threshold shift in V and relative current-factor shift of each instance against its group's mean,
    from its current and gm at two gate biases (rows are instances, columns biases)."""
    logs = np.log(current)
    slopes = gm / current
    residue = logs - logs.mean(axis=0)

    # the slope of the instance and of the mean are averaged, as log I bends between the two over the shift
    slope = 0.5 * (slopes + slopes.mean(axis=0))
    gap = float(np.median(slope[:, 0] - slope[:, 1]))
    if not gap >= SLOPE_GAP:
        raise PelgromError(f"gm/ID falls by {gap:.3g} / V from the first gate bias to the second, less than "
                           f"{SLOPE_GAP:g} / V")
    threshold = -(residue[:, 0] - residue[:, 1]) / (slope[:, 0] - slope[:, 1])
    beta = residue[:, 0] + slope[:, 0] * threshold
    return threshold, beta


def sigma(values, label, log):
    with np.errstate(invalid="ignore"):
        value = float(np.std(values, ddof=1))
    if not (math.isfinite(value) and value > 0):
        raise PelgromError(f"the sigma of {label} is {value:g}; see {log}")
    return value


def fet_deck(device, length, plan, seed, vgs, library):
    polarity = device.polarity
    lines = [
        f"* gonsa pelgrom {device.name} L = {length:g} um",
        f'.lib "{library}" {SECTION}',
        f".options seed={seed}",
        f".temp {TEMP:g}",
        f"vg g 0 {polarity * vgs[0]:.4f}",
    ]
    saved = []
    number = 0
    for width in plan.widths:
        parameters = instance_parameters(length, unit_geometry(width / plan.fingers, plan.fingers))
        for _ in range(plan.instances):
            lines.append(f"vd{number} d{number} 0 {polarity * plan.vds:.4f}")
            lines.append(f"x{number} d{number} g 0 0 {device.model} {parameters}")
            saved.append(f"i(vd{number})")
            number += 1
    lines += [".control", "set filetype=binary", "set appendwrite"]
    lines += ["save " + " ".join(saved[start:start + 40]) for start in range(0, len(saved), 40)]
    for bias in vgs:
        low, high = polarity * (bias - GATE_STEP), polarity * (bias + GATE_STEP)
        lines += [f"dc vg {low:.4f} {high:.4f} {high - low:.4f}", "write pelgrom.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(plan, seed, library, model=RESISTOR):
    lines = [
        f"* gonsa pelgrom {model}",
        f'.lib "{library}" {SECTION}',
        f".options seed={seed}",
        f".temp {TEMP:g}",
    ]
    saved = []
    number = 0
    for length in plan.resistor_lengths:
        for _ in range(plan.resistor_instances):
            lines.append(f"vr{number} t{number} 0 {plan.resistor_volts:.4f}")
            lines.append(f"x{number} t{number} 0 0 {model} l={length:g}")
            saved.append(f"i(vr{number})")
            number += 1
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saved[start:start + 40]) for start in range(0, len(saved), 40)]
    lines += ["op", "write pelgrom.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_plots(path, names, plots, points, log):
    """Each plot's vectors as rows, one an instance, after checking that every instance and every point is there."""
    try:
        found = read_raw(path)
    except RawFileError as error:
        raise PelgromError(f"{error}; see {log}") from None
    if len(found) != plots:
        raise PelgromError(f"{path.name} holds {len(found)} of {plots} sweeps; see {log}")
    rows = []
    for plot in found:
        present = sum(name in plot.vectors for name in names)
        if present < len(names):
            raise PelgromError(f"{path.name} holds values of {present} of {len(names)} instances; see {log}")
        values = np.array([plot.vectors[name] for name in names])
        if values.shape[1] != points:
            raise PelgromError(f"{path.name} holds {values.shape[1]} points, not {points}; see {log}")
        if not (np.all(np.isfinite(values)) and np.all(values != 0)):
            raise PelgromError(f"{path.name} holds currents at zero or values that are not finite; see {log}")
        rows.append((plot, np.abs(values)))
    return rows


def fresh_run_dir(root, name):
    run_dir = Path(root) / "runs" / name
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    return run_dir


def measure_fet(device, length, plan, seed, vgs, run_dir, library):
    """Threshold and current-factor sigmas of one device at one length, one area a width."""
    deck = fet_deck(device, length, plan, seed, vgs, library)
    log = run_ngspice(deck, run_dir, "pelgrom", PelgromError)
    names = [f"i(vd{number})" for number in range(len(plan.widths) * plan.instances)]
    logs = []
    slopes = []
    for (plot, values), bias in zip(read_plots(run_dir / "pelgrom.raw", names, 2, 2, log), vgs):
        try:
            gate = device.polarity * plot["v(v-sweep)"]
        except RawFileError as error:
            raise PelgromError(f"{error}; see {log}") from None
        if np.max(np.abs(gate - (bias - GATE_STEP, bias + GATE_STEP))) > 1e-6:
            raise PelgromError(f"pelgrom.raw does not sweep the gate about {bias:g} V; see {log}")
        logs.append(np.log(values).mean(axis=1))
        slopes.append((np.log(values[:, 1]) - np.log(values[:, 0])) / (2 * GATE_STEP))
    current = np.exp(np.array(logs).T)
    gm = np.array(slopes).T * current

    record = {"widths": list(plan.widths), "areas": [], "gm_id": [], "sigma_vt": [], "sigma_beta": [],
              "correlation": []}
    for index, width in enumerate(plan.widths):
        rows = slice(index * plan.instances, (index + 1) * plan.instances)
        label = f"{device.name} at W = {width:g} um, L = {length:g} um"
        threshold, beta = separate(current[rows], gm[rows])
        record["areas"].append(width * length)
        record["gm_id"].append([float(np.median(value)) for value in (gm[rows] / current[rows]).T])
        record["sigma_vt"].append(1e3 * sigma(threshold, f"the threshold of {label}", log))
        record["sigma_beta"].append(100 * sigma(beta, f"the current factor of {label}", log))
        record["correlation"].append(float(np.corrcoef(threshold, beta)[0, 1]))
    record["a_vt"] = fit(record["areas"], record["sigma_vt"])
    record["a_beta"] = fit(record["areas"], record["sigma_beta"])
    record["misfit_vt"] = misfit(record["areas"], record["sigma_vt"], record["a_vt"])
    record["misfit_beta"] = misfit(record["areas"], record["sigma_beta"], record["a_beta"])
    record["sampling_error"] = sampling_error(plan.instances, len(plan.widths))
    record.update(vgs=list(vgs), vds=plan.vds, instances=plan.instances, seed=seed)
    return record


def measure_resistor(plan, seed, run_dir, library, model=RESISTOR):
    """Sigma of the relative value of one resistor at each length."""
    width = RESISTORS[model]
    log = run_ngspice(resistor_deck(plan, seed, library, model), run_dir, "pelgrom", PelgromError)
    names = [f"i(vr{number})" for number in range(len(plan.resistor_lengths) * plan.resistor_instances)]
    [(_, current)] = read_plots(run_dir / "pelgrom.raw", names, 1, 1, log)
    current = current[:, 0]

    record = {"width": width, "lengths": list(plan.resistor_lengths), "areas": [], "resistance": [],
              "sigma": []}
    for index, length in enumerate(plan.resistor_lengths):
        rows = slice(index * plan.resistor_instances, (index + 1) * plan.resistor_instances)
        values = np.log(plan.resistor_volts / current[rows])
        record["areas"].append(width * length)
        record["resistance"].append(float(np.exp(np.mean(values))))
        record["sigma"].append(100 * sigma(values, f"{model} at L = {length:g} um", log))
    record["a_r"] = fit(record["areas"], record["sigma"])
    record["misfit"] = misfit(record["areas"], record["sigma"], record["a_r"])
    record["sampling_error"] = sampling_error(plan.resistor_instances, len(plan.resistor_lengths))
    record.update(volts=plan.resistor_volts, instances=plan.resistor_instances, seed=seed)
    return record


def measure_one(task, plan, root, library):
    started = time.monotonic()
    run_dir = fresh_run_dir(root, task["run"])
    if task["kind"] == "fet":
        record = measure_fet(kit.device(task["device"]), task["length"], plan, task["seed"], task["vgs"], run_dir,
                             library)
    else:
        record = measure_resistor(plan, task["seed"], run_dir, library, kit.PREFIX + task["run"])
    shutil.rmtree(run_dir)
    return record, time.monotonic() - started


def gate_biases(device, length, plan, tables):
    """VGS in the device's sense at each gm/ID target, read from the tables of the nominal models."""
    from gonsa.tables.lookup import TableError, lookup

    biases = []
    for target in plan.gm_id:
        try:
            point = lookup(device.name, "tt", length, plan.vds, 0.0, gm_id=target, root=tables)
        except TableError as error:
            raise PelgromError(f"the gate bias of {device.name} at L = {length:g} um: {error}") from None
        biases.append(round(point["vgs"], 3))
    return tuple(biases)


def tasks(plan, tables):
    """One run a device and length and one a resistor, each with its own seed."""
    wanted = []
    for device in kit.DEVICES.values():
        for length in device.lengths:
            wanted.append({"kind": "fet", "device": device.name, "length": length,
                           "run": f"{device.name}__l{length_key(length)}",
                           "vgs": gate_biases(device, length, plan, tables)})
    for model in RESISTORS:
        wanted.append({"kind": "resistor", "run": model.removeprefix(kit.PREFIX)})
    for number, task in enumerate(wanted):
        task["seed"] = plan.seed + number
    return wanted


def label(task):
    if task["kind"] == "fet":
        return f"{task['device']} L = {task['length']:g} um"
    return task["run"]


def progress(line):
    print(line, flush=True)


def build(root=PELGROM, plan=PLAN, kit_name=kit.KIT, pdk_root=None, jobs=None, tables=TABLES, report=progress):
    plan.check()
    root = Path(root)
    path = root / COEFFICIENTS
    models = kit.models_hash(kit_name, SECTION, pdk_root)
    key = measurement_key(plan, models)

    # coefficients whose key matches the models and the plan are kept
    try:
        data = read_coefficients(path, key)
    except PelgromError:
        data = None
    if data is not None:
        report(f"pelgrom: {path} is up to date")
        return data

    if shutil.which("ngspice") is None:
        raise PelgromError("ngspice is not on PATH")
    library = kit.library(kit_name, pdk_root)
    wanted = tasks(plan, tables)
    root.mkdir(parents=True, exist_ok=True)
    report(f"pelgrom: {len(wanted)} runs to make in {root}")
    devices = {}
    resistors = {}
    finished = 0
    runs = [(index, f"the Pelgrom measurement of {label(task)}", (task, plan, str(root), library))
            for index, task in enumerate(wanted)]
    for index, (record, seconds) in finished_runs(measure_one, runs, jobs, PelgromError):
        task = wanted[index]
        if task["kind"] == "fet":
            devices.setdefault(task["device"], {})[length_key(task["length"])] = record
        else:
            resistors[task["run"]] = record
        finished += 1
        report(f"[{finished}/{len(wanted)}] {label(task)}: {seconds:.1f} s")

    data = {
        "format": FORMAT,
        "key": key,
        "kit": kit_name,
        "section": SECTION,
        "temp": TEMP,
        "plan": asdict(plan),
        "units": {"a_vt": "mV um", "sigma_vt": "mV", "a_beta": "% um", "sigma_beta": "%", "a_r": "% um",
                  "sigma": "%", "areas": "um2", "vgs": "V", "resistance": "Ohm"},
        "devices": {name: {length_key(length): devices[name][length_key(length)] for length in device.lengths}
                    for name, device in kit.DEVICES.items()},
        "resistor": {model.removeprefix(kit.PREFIX): resistors[model.removeprefix(kit.PREFIX)] for model in RESISTORS},
    }

    # write beside the final name and rename, so that no half-written file is ever read
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, path)
    return data


FET_FIELDS = ("a_vt", "a_beta", "areas", "sigma_vt", "sigma_beta", "instances")
RESISTOR_FIELDS = ("a_r", "areas", "sigma", "instances")


def positive(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_coefficients(path, key):
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"no Pelgrom coefficients {path}; run gonsa pelgrom")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PelgromError(f"the Pelgrom coefficients {path} are garbled ({error}); run gonsa pelgrom") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict) \
            or not isinstance(data.get("resistor"), dict):
        raise PelgromError(f"the Pelgrom coefficients {path} are garbled; run gonsa pelgrom")
    if data.get("key") != key:
        raise PelgromError(f"the Pelgrom coefficients {path} were measured from other models, plan or seed; "
                           f"run gonsa pelgrom")
    for device in kit.DEVICES.values():
        lengths = data["devices"].get(device.name)
        for length in device.lengths:
            record = lengths.get(length_key(length)) if isinstance(lengths, dict) else None
            if not isinstance(record, dict) or any(name not in record for name in FET_FIELDS):
                raise PelgromError(f"the Pelgrom coefficients {path} lack {device.name} at L = {length:g} um; "
                                   f"run gonsa pelgrom")
            for name in ("a_vt", "a_beta"):
                if not positive(record[name]):
                    raise PelgromError(f"the Pelgrom coefficients {path} give {name} = {record[name]} for "
                                       f"{device.name} at L = {length:g} um; run gonsa pelgrom")
    for model in RESISTORS:
        name = model.removeprefix(kit.PREFIX)
        record = data["resistor"].get(name)
        if not isinstance(record, dict) or any(field not in record for field in RESISTOR_FIELDS):
            raise PelgromError(f"the Pelgrom coefficients {path} lack {name}; run gonsa pelgrom")
        if not positive(record["a_r"]):
            raise PelgromError(f"the Pelgrom coefficients {path} give a_r = {record['a_r']} for {name}; "
                               f"run gonsa pelgrom")
    return data


def coefficients(root=PELGROM, kit_name=kit.KIT, pdk_root=None, plan=PLAN):
    """The measured coefficients, checked against the kit's models and the plan."""
    key = measurement_key(plan, kit.models_hash(kit_name, SECTION, pdk_root))
    return read_coefficients(Path(root) / COEFFICIENTS, key)


class Mismatch:
    """The measured coefficients, as the sizing reads them."""

    def __init__(self, data):
        self.data = data

    def lookup(self, device, length):
        try:
            record = self.data["devices"][device][length_key(length)]
        except KeyError:
            raise PelgromError(f"no Pelgrom coefficient for {device} at L = {length:g} um") from None
        return {"avt_mv_um": record["a_vt"], "abeta_pct_um": record["a_beta"]}

    def resistor(self, resistor):
        """The relative sigma of one resistor, interpolated over the measured lengths, since the head's
        mismatch keeps the product of sigma and the root of the area from being constant."""
        record = self.data["resistor"].get(f"res_{resistor.kind}")
        if record is None:
            raise PelgromError(f"no Pelgrom coefficient for the resistor {resistor.kind}")
        lengths = np.log(record["lengths"])
        sigmas = np.log(record["sigma"])
        place = math.log(resistor.length)
        if not lengths[0] - 1e-9 <= place <= lengths[-1] + 1e-9:
            raise PelgromError(f"the mismatch of {resistor.kind} is measured from {record['lengths'][0]:g} to "
                               f"{record['lengths'][-1]:g} um, not at {resistor.length:g} um")
        return math.exp(float(np.interp(place, lengths, sigmas))) * 1e-2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa pelgrom",
                                     description="measure Pelgrom coefficients from the kit's mismatch models")
    parser.add_argument("--out", type=Path, default=PELGROM)
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--jobs", type=int, help="ngspice runs side by side (default: one a core)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        data = build(arguments.out, kit_name=arguments.kit, jobs=arguments.jobs)
    except (PelgromError, kit.KitError) as error:
        raise SystemExit(f"gonsa pelgrom: {error}") from None
    for name, lengths in data["devices"].items():
        for length, record in lengths.items():
            print(f"{name} L = {length} um: A_VT = {record['a_vt']:.2f} mV um, "
                  f"A_beta = {record['a_beta']:.3f} % um")
    for name, record in data["resistor"].items():
        print(f"{name}: A_R = {record['a_r']:.2f} % um")
    print(f"pelgrom: {arguments.out / COEFFICIENTS} ready in {time.monotonic() - started:.1f} s")
    sys.stdout.flush()
    return 0
