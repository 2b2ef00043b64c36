import math
import re
from pathlib import Path

import numpy as np

from gonsa import kit
from gonsa.network import ELECTRON
from gonsa.rawfile import RawFileError, read_raw

TOTAL = "onoise_total"
NOISE_PLOT = "Integrated Noise"
SHAPED = "v(shaped)"

# the device totals must add up in power to onoise_total within this share of it
SUM_TOLERANCE = 0.01

# the bench's shaped peaks are millivolts; an excursion under a microvolt is taken as no peak
FLAT = 1e-6

UNIT_SUFFIX = re.compile(r"_\d+$")


class EncBenchError(Exception):
    pass


def read_plots(path, kind):
    path = Path(path)
    if not path.is_file():
        raise EncBenchError(f"no {kind} file {path}")
    try:
        return read_raw(path)
    except RawFileError as error:
        raise EncBenchError(f"{path}: {error}") from None


def vector(plot, name, path):
    try:
        return plot[name]
    except RawFileError as error:
        raise EncBenchError(f"{path}: {error}") from None


def integrated_noise(path):
    """Every integrated output noise of the noise2 plot as a power in V^2, by its name."""
    plots = [plot for plot in read_plots(path, "noise") if plot.name.startswith(NOISE_PLOT)]
    if len(plots) != 1:
        raise EncBenchError(f"{path} holds {len(plots)} integrated noise plots (setplot noise2), not one")
    plot = plots[0]

    # without sqrnoise ngspice writes rms volts with each name as v(...); with it, the plot name ends in V^2
    squared = "V^2" in plot.name
    powers = {}
    for name, values in plot.vectors.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if not name.startswith(TOTAL):
            continue
        if values.size != 1:
            raise EncBenchError(f"{path}: {name} has {values.size} values, not one")
        value = float(np.real(values[0]))
        if not math.isfinite(value) or value < 0:
            raise EncBenchError(f"{path}: {name} is {value:g}, not a finite noise")
        powers[name] = value if squared else value ** 2
    if TOTAL not in powers:
        raise EncBenchError(f"{path}: the plot '{plot.name}' has no vector {TOTAL}")
    return powers


def device_totals(powers):
    """The integrated noise of each device, leaving out its parts (.id, .1overf, _thermal and the like),
    which ngspice names as the device's total followed by a suffix."""
    names = set(powers) - {TOTAL}
    totals = {}
    for name in names:
        parts = (name[:position] for position in range(len(TOTAL) + 1, len(name)) if name[position] in "._")
        if not any(part in names for part in parts):
            totals[name] = powers[name]
    return totals


def device_group(name):
    """The device of the design that a noise source belongs to: the element inside the bench's instance of
    the amplifier, less its unit suffix, so m.xdut.xm1_12.m<model> is M1 and r.xdut.xrf1.x0.rend1 is RF1.
    Elements of the bench itself, such as rnoisep, go under their own name."""
    element = name[len(TOTAL) + 1:]
    parts = element.split(".")
    if len(parts) == 1:
        return element.upper()
    path = parts[1:]

    # a kit transistor placed on the bench itself ends at its model's instance
    if len(path) > 1 and not path[1].startswith("m" + kit.PREFIX):
        instance = path[1]
    else:
        instance = path[0]
    instance = UNIT_SUFFIX.sub("", instance)
    if instance.startswith("x"):
        instance = instance[1:]
    return instance.upper()


def peak_gain(path):
    """The largest excursion of v(shaped) from its value at time 0, in volts per coulomb injected."""
    plots = [plot for plot in read_plots(path, "charge") if "time" in plot.vectors]
    if len(plots) != 1:
        raise EncBenchError(f"{path} holds {len(plots)} transient plots, not one")
    plot = plots[0]
    time = vector(plot, "time", path)
    shaped = vector(plot, SHAPED, path)

    # ngspice writes the scalar charge as a vector of the plot's length, its first value the charge
    charge = vector(plot, "charge", path)
    if charge.size == 0 or not math.isfinite(charge[0]) or charge[0] == 0:
        value = charge[0] if charge.size else "empty"
        raise EncBenchError(f"{path}: the injected charge is {value}, not a charge")
    if time.size < 2 or time[0] != 0:
        raise EncBenchError(f"{path}: the transient does not start at time 0")
    if not np.all(np.isfinite(shaped)):
        raise EncBenchError(f"{path}: {SHAPED} is not finite")

    excursion = np.abs(shaped - shaped[0])
    index = int(np.argmax(excursion))
    if excursion[index] < FLAT:
        raise EncBenchError(f"{path}: {SHAPED} is flat, its largest excursion {excursion[index]:.3g} V")
    if index == excursion.size - 1:
        raise EncBenchError(f"{path}: the transient ends at {time[-1]:.3g} s before {SHAPED} peaks")
    return float(excursion[index] / abs(charge[0]))


def enc_figures(noise_path, charge_path):
    """The equivalent noise charge in electrons and the charge gain, and each device's share in electrons,
    largest first."""
    powers = integrated_noise(noise_path)
    total = powers[TOTAL]
    if total == 0:
        raise EncBenchError(f"{noise_path}: {TOTAL} is zero")
    devices = device_totals(powers)
    summed = sum(devices.values())
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise EncBenchError(f"{noise_path}: the device noises add up to {summed:.4g} V^2 against {TOTAL} "
                            f"{total:.4g} V^2, {100 * (summed / total - 1):+.2f}%, past "
                            f"{100 * SUM_TOLERANCE:g}%")

    gain = peak_gain(charge_path)
    groups = {}
    for name, power in devices.items():
        group = device_group(name)
        groups[group] = groups.get(group, 0.0) + power
    shares = {group: math.sqrt(power) / gain / ELECTRON
              for group, power in sorted(groups.items(), key=lambda item: (-item[1], item[0]))}
    figures = {"enc_e": math.sqrt(total) / gain / ELECTRON, "charge_gain_v_per_fc": gain * 1e-15}
    return figures, shares


def print_figures(figures, shares):
    print(f"enc_e = {figures['enc_e']:.1f}")
    print(f"charge_gain_v_per_fc = {figures['charge_gain_v_per_fc']:.5g}")
    for group, electrons in sorted(shares.items(), key=lambda item: (-item[1], item[0])):
        print(f"share_{group.lower()}_e = {electrons:.1f}")
