import argparse
import math
import os
import re
from pathlib import Path

import numpy as np

from gonsa import loopgain
from gonsa.csa import benches, startup
from gonsa.csa.schematic import read_sizing
from gonsa.encbench import EncBenchError, enc_figures
from gonsa.rawfile import RawFileError, read_raw
from gonsa.xschem import SchematicError

LINEARITY_TOLERANCE = 0.01
GAIN_FREQUENCY = 10.0
RF_OWN_SHARE = 0.1

# the quantities of the headroom bench's table, and the least current of a transistor that it judges
SHOWN = ("vds", "vdsat", "id")
CONDUCTING = 1e-9
MODEL_HEADING = re.compile(r"^\s*BSIM\w*: ")


class PostError(Exception):
    pass


def plots(path, count=None, kind=None):
    try:
        found = read_raw(path)
    except RawFileError as error:
        raise PostError(str(error)) from None
    if count is not None and len(found) != count:
        raise PostError(f"{path} holds {len(found)} plots, not {count}")
    for plot in found:
        if kind and not plot.name.startswith(kind):
            raise PostError(f"{path} holds a '{plot.name}' plot, not a {kind}")
    return found


def vector(plot, name, path):
    try:
        values = plot[name]
    except RawFileError as error:
        raise PostError(f"{path}: {error}") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PostError(f"{path}: {name} is empty or not finite")
    return values


def differential(plot, path):
    return vector(plot, "v(outp)", path) - vector(plot, "v(outn)", path)


def openloop_figures(folder):
    path = Path(folder) / "openloop.raw"
    plot = plots(path, 1, "AC Analysis")[0]
    frequency = vector(plot, "frequency", path).real
    gain = differential(plot, path) / (vector(plot, "v(inp)", path) - vector(plot, "v(inn)", path))
    magnitude = 20 * np.log10(np.abs(gain))
    if not frequency[0] <= GAIN_FREQUENCY <= frequency[-1]:
        raise PostError(f"{path}: the sweep does not hold {GAIN_FREQUENCY:g} Hz")
    gain_db = float(np.interp(math.log10(GAIN_FREQUENCY), np.log10(frequency), magnitude))
    below = np.nonzero(magnitude < 0)[0]
    if magnitude[0] <= 0 or below.size == 0:
        raise PostError(f"{path}: the open-loop gain does not fall through 0 dB in the sweep")
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    logs = np.log10(frequency[index - 1:index + 1])
    gbw_hz = float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))
    return {"gain_db": gain_db, "gbw_hz": gbw_hz}


def transistor_table(path):
    """Every transistor's vds, vdsat and id from ngspice's show, which writes a block of a few devices under each
    model's heading, a row a quantity."""
    try:
        text = path.read_text()
    except OSError:
        raise PostError(f"no table {path}") from None
    table = {quantity: [] for quantity in SHOWN}
    width = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or MODEL_HEADING.match(line):
            continue
        key, values = words[0], words[1:]
        if key == "device":
            width = len(values)
        elif key == "model" and len(values) == width:
            continue
        elif key in table and len(values) == width:
            try:
                table[key] += [float(value) for value in values]
            except ValueError:
                raise PostError(f"{path}, line {number}: '{line.strip()}' holds a value that is not a number") \
                    from None
        else:
            raise PostError(f"{path}, line {number}: cannot read '{line.strip()}'")
    counts = {len(values) for values in table.values()}
    if counts == {0} or len(counts) != 1:
        raise PostError(f"{path} holds no whole table of {', '.join(SHOWN)}")
    return {quantity: np.array(values) for quantity, values in table.items()}


def headroom_figures(folder):
    """The least VDS less Vdsat over the transistors that conduct, named by none of them. A transistor that
    carries less than CONDUCTING, as a layout's dummies do, is left out and counted."""
    path = Path(folder) / benches.HEADROOM_TABLE
    table = transistor_table(path)
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise PostError(f"{path}: a value is not finite")
    conducting = np.abs(table["id"]) >= CONDUCTING
    if not np.any(conducting):
        raise PostError(f"{path}: no transistor carries {CONDUCTING:g} A")
    margins = np.abs(table["vds"][conducting]) - np.abs(table["vdsat"][conducting])
    left = int(np.count_nonzero(~conducting))
    return {"margin_mv": 1000 * float(np.min(margins)),
            "transistors": f"{np.count_nonzero(conducting)} judged, {left} under {CONDUCTING:g} A left out"}


def margin_figures(folder):
    """The schematic-only figures of the margins deck: each device's margin by name, the least, and the ratio."""
    path = Path(folder) / "margins.raw"
    plot = plots(path, 1)[0]
    margins = {name.removeprefix("margin_").upper(): float(vector(plot, name, path)[0])
               for name in plot.vectors if name.startswith("margin_")}
    if not margins:
        raise PostError(f"{path} holds no margin")
    least = min(margins, key=lambda name: (margins[name], name))
    figures = {"margin_mv": 1000 * margins[least], "ratio": float(vector(plot, "ratio", path)[0])}
    figures.update({f"margin_{name.lower()}_mv": 1000 * value for name, value in margins.items()})
    return figures, least


def step_response(time, output, start, path):
    """The baseline before the step, and the excursion from it, of a transient output."""
    before = np.nonzero(time <= start)[0]
    if before.size == 0 or time[-1] <= start:
        raise PostError(f"{path}: the transient does not span the step at {start:g} s")
    baseline = output[before[-1]]
    excursion = output - baseline
    after = time > start
    index = np.argmax(np.abs(np.where(after, excursion, 0)))
    peak = excursion[index]
    if peak == 0:
        raise PostError(f"{path}: the output does not move after the step")
    return excursion, index, peak


def crossing_time(time, excursion, level, start, index, path):
    """The first time after the start, before the peak, at which the excursion reaches the level."""
    for point in range(1, index + 1):
        if time[point] <= start:
            continue
        low, high = excursion[point - 1], excursion[point]
        if (low - level) * (high - level) <= 0 and high != low:
            return time[point - 1] + (level - low) / (high - low) * (time[point] - time[point - 1])
    raise PostError(f"{path}: the output never reaches {level:g} V before its peak")


def injected_charge(plot, side, sign, path, end=None):
    """The charge that the injection current carries into INP or INN up to the given time, or over the run, by the
    trapezoidal rule, which must have the sign of the step.

    A step's charge is booked up to the output's peak, since after it the input relaxes through Rf and draws a
    little more through the injection capacitor, which the peak no longer holds."""
    time = vector(plot, "time", path).real
    current = vector(plot, benches.sense_vector(side), path).real
    kept = time <= (time[-1] if end is None else end)
    charge = float(np.trapezoid(current[kept], time[kept]))
    if not charge * sign > 0:
        raise PostError(f"{path}: the injection current carries {charge / 1e-15:.4g} fC into {side}, "
                        f"against a step of sign {sign:+d}")
    return charge


def pulse_figures(folder):
    path = Path(folder) / "pulse.raw"
    plot = plots(path, 1, "Transient")[0]
    time = vector(plot, "time", path)
    excursion, index, peak = step_response(time, differential(plot, path), benches.STEP_DELAY, path)
    charge_fc = injected_charge(plot, "INP", 1, path, time[index].real) / 1e-15
    rise = (crossing_time(time, excursion, 0.9 * peak, benches.STEP_DELAY, index, path)
            - crossing_time(time, excursion, 0.1 * peak, benches.STEP_DELAY, index, path))
    return {"gain_mv_per_fc": 1000 * abs(peak) / charge_fc, "charge_fc": charge_fc, "rise_ns": rise / 1e-9}


def fit_through_origin(charges, peaks):
    """The gain of the least-squares line through the origin, sum(q p) / sum(q q)."""
    charges = np.asarray(charges, dtype=float)
    return float(np.dot(charges, np.asarray(peaks, dtype=float)) / np.dot(charges, charges))


def largest_linear(charges, peaks, tolerance=LINEARITY_TOLERANCE):
    """The largest charge Q such that the least-squares line through the origin, fitted to every step up to Q,
    keeps each of those steps within the tolerance of itself, and the gain of that line. A line fitted to every
    step would be dragged by the compressed steps beyond the linear range."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.abs(np.asarray(peaks, dtype=float))
    if charges.size < 2 or np.any(np.diff(charges) <= 0) or charges[0] <= 0:
        raise PostError("the linearity steps must rise from a positive charge")
    if not peaks[0] > 0:
        raise PostError("the smallest step gives no output")
    largest, gain = charges[0], peaks[0] / charges[0]
    for count in range(2, charges.size + 1):
        fitted = fit_through_origin(charges[:count], peaks[:count])
        line = fitted * charges[:count]
        if np.all(np.abs(peaks[:count] - line) <= tolerance * line):
            largest, gain = charges[count - 1], fitted
    return largest, gain


def linearity_figures(folder):
    path = Path(folder) / "linearity.raw"
    steps = len(benches.LINEARITY_STEPS)
    found = plots(path, steps * len(benches.LINEARITY_SIDES), "Transient")
    ranges = {}
    for number, (side, sign) in enumerate(benches.LINEARITY_SIDES):
        charges, peaks = [], []
        for height, plot in zip(benches.LINEARITY_STEPS, found[number * steps:(number + 1) * steps]):
            time = vector(plot, "time", path)
            _, index, peak = step_response(time, differential(plot, path), benches.STEP_DELAY, path)
            if index == time.size - 1:
                raise PostError(f"{path}: the output of the {height:g} V step into {side} still rises at the end "
                                f"of its run")
            peaks.append(peak)
            charges.append(sign * injected_charge(plot, side, sign, path, time[index].real))
        ranges["positive" if sign > 0 else "negative"] = largest_linear(charges, peaks)

    # the row takes the smaller linear range of the two signs
    figures = {"qmax_fc": min(largest for largest, _ in ranges.values()) / 1e-15}
    for name, (largest, gain) in ranges.items():
        figures[f"qmax_{name}_fc"] = largest / 1e-15
        figures[f"gain_{name}_mv_per_fc"] = 1000 * gain * 1e-15
    return figures


def cascode_figures(folder, sizing):
    """The schematic-only figure of the cascodes deck: the least current of M6 or M7, all units together, over
    the largest step of each sign."""
    path = Path(folder) / "cascodes.raw"
    found = plots(path, len(benches.LINEARITY_SIDES), "Transient")
    units = benches.netlist_units(sizing)
    by_name = {device["name"]: device for device in sizing["transistors"]}
    least = math.inf
    for plot in found:
        for name in benches.CASCODES:
            current = vector(plot, benches.device_vector(by_name[name], "id").lower(), path).real
            least = min(least, float(np.min(current)) * units[name])
    return {"least_cascode_ua": least / 1e-6}


def apd_figures(folder):
    path = Path(folder) / "apd.raw"
    plot = plots(path, 1, "Transient")[0]
    time = vector(plot, "time", path)
    _, index, _ = step_response(time, differential(plot, path), benches.STEP_DELAY, path)
    if index == time.size - 1:
        raise PostError(f"{path}: the output still rises at the end of the run")
    return {"peaking_ns": (time[index] - benches.STEP_DELAY) / 1e-9}


def loop_figures(folder):
    try:
        return loopgain.loop_figures(Path(folder) / "loop.raw")
    except loopgain.LoopGainError as error:
        raise PostError(str(error)) from None


def noise_run(folder):
    try:
        return enc_figures(Path(folder) / "noise.raw", Path(folder) / "charge.raw")
    except EncBenchError as error:
        raise PostError(str(error)) from None


def noise_enc_figures(folder):
    """The noise bench's figures on any netlist, the ENC and the charge gain, which name no device."""
    return dict(noise_run(folder)[0])


def noise_figures(folder):
    """The schematic-only figures of the noise bench: the ENC with each device's share by name, held so that the
    bench's copy of Rf does not count Rf's noise twice."""
    figures, shares = noise_run(folder)
    figures = dict(figures)
    figures.update({f"share_{name.lower()}_e": value for name, value in shares.items()})
    check_feedback_copies(figures)
    return figures


def check_feedback_copies(figures, limit=RF_OWN_SHARE):
    """The bench adds each Rf's thermal noise because the kit's body gives none in ngspice; should Rf's own share
    ever come near the copy's, the noise would be counted twice, so the figure is refused. Rf's own share must be
    there, since a netlist whose devices are renamed, as extraction renames them, would otherwise pass unread."""
    pairs = (("share_rf1_e", "share_rnoisep_e"), ("share_rf2_e", "share_rnoisen_e"))
    for _, copy in pairs:
        if copy not in figures:
            raise PostError(f"the noise run holds no share {copy}, the copy of Rf's noise")
    for own, copy in pairs:
        if own not in figures:
            raise PostError(f"the noise run holds no share {own}, Rf's own noise, so its devices do not have the "
                            f"schematic's names")
        if figures[own] ** 2 > limit * figures[copy] ** 2:
            raise PostError(f"{own} is {figures[own]:.3g} e against {figures[copy]:.3g} e of its copy: "
                            f"Rf's body noise is in the netlist, and the bench's copy would count it twice")


def figures(name, folder, sizing=None):
    if name == "openloop":
        return openloop_figures(folder)
    if name == "loop":
        return loop_figures(folder)
    if name == "noise":
        return noise_enc_figures(folder)
    if name == "headroom":
        return headroom_figures(folder)
    if name == "pulse":
        return pulse_figures(folder)
    if name == "linearity":
        return linearity_figures(folder)
    if name == "apd":
        return apd_figures(folder)
    if name == "startup":
        try:
            return startup.startup_figures(folder, sizing)
        except startup.StartupError as error:
            raise PostError(str(error)) from None
    raise PostError(f"the bench {name} has no figures of gonsa's")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa post", description="print a bench's figures from its raw files")
    parser.add_argument("bench", choices=benches.POSTED)
    parser.add_argument("--folder", type=Path, help="the run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--sizing", type=Path, default=Path("build/csa/sizing.json"))
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("gonsa post: no run folder; give --folder or set SIGNOFF_DIR")
    try:
        sizing = read_sizing(arguments.sizing) if arguments.bench == "startup" else None
        found = figures(arguments.bench, folder, sizing)
    except (PostError, SchematicError) as error:
        raise SystemExit(f"gonsa post {arguments.bench}: {error}") from None
    for key, value in found.items():
        # a name is printed without an equals sign, so that signoff does not judge it as a figure
        print(f"{key}: {value}" if isinstance(value, str) else f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
