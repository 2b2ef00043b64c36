import math
from pathlib import Path

import numpy as np

from gonsa.csa import benches
from gonsa.rawfile import RawFileError, read_raw

TOLERANCE = 0.01


class StartupError(Exception):
    pass


def node_name(vector):
    """The net of a probed vector as the bench names it: v(xdut.vbnt) is VBNT and v(cmfb) is CMFB."""
    return vector.removeprefix("v(").removesuffix(")").removeprefix("xdut.").upper()


def settle_time(time, values, target, tolerance=TOLERANCE):
    """The time after which a waveform stays within the tolerance of its target, between the last sample
    outside the band and the first inside it; None when the waveform ends outside the band."""
    band = tolerance * abs(target)
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == values.size - 1:
        return None
    low, high = values[last], values[last + 1]
    level = target + band if low > target else target - band
    return float(time[last] + (level - low) / (high - low) * (time[last + 1] - time[last]))


def settle_times(time, waveforms, targets, tolerance=TOLERANCE):
    """The settling time of every node, and the slowest node; a node that ends outside its band fails."""
    times, unsettled = {}, []
    for name in sorted(waveforms):
        found = settle_time(time, waveforms[name], targets[name], tolerance)
        if found is None:
            error = (waveforms[name][-1] - targets[name]) / abs(targets[name]) if targets[name] else math.inf
            unsettled.append(f"{name} ends {100 * error:+.2f}% from its operating point")
        else:
            times[name] = found
    if unsettled:
        raise StartupError(f"the run ends before every node settles: {', '.join(unsettled)}")
    if not times:
        raise StartupError("no node to settle")
    slowest = max(times, key=lambda name: (times[name], name))
    return times, slowest


def finite(plot, vector, path):
    try:
        values = plot[vector]
    except RawFileError as error:
        raise StartupError(f"{path}: {error}") from None
    values = values.real
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise StartupError(f"{path}: {vector} is empty or not finite")
    return values


def startup_figures(folder, sizing):
    """The settling time of the start-up bench in microseconds, and the node that settles last."""
    path = Path(folder) / "startup.raw"
    try:
        found = read_raw(path)
    except RawFileError as error:
        raise StartupError(str(error)) from None
    if len(found) != 2 or not found[0].name.startswith("Operating Point") \
            or not found[1].name.startswith("Transient"):
        raise StartupError(f"{path} holds the plots {', '.join(plot.name for plot in found)}, not an operating "
                           f"point and a transient")
    operating, transient = found

    # a transient that stopped early would end before its nodes had the time to leave their bands
    time = finite(transient, "time", path)
    if np.any(np.diff(time) <= 0):
        raise StartupError(f"{path}: the transient's time does not rise at every step")
    if time[-1] < benches.STARTUP_STOP * (1 - 1e-6):
        raise StartupError(f"{path}: the transient ends at {time[-1] / 1e-6:.4g} us, before "
                           f"{benches.STARTUP_STOP / 1e-6:g} us")

    waveforms, targets = {}, {}
    for vector in benches.startup_probes(sizing):
        name = node_name(vector)
        level = finite(operating, vector, path)
        if level.size != 1:
            raise StartupError(f"{path}: the operating point holds {level.size} values of {vector}")
        targets[name] = float(level[0])
        waveforms[name] = finite(transient, vector, path)
    times, slowest = settle_times(time, waveforms, targets)
    return {"settle_us": times[slowest] / 1e-6, "slowest": slowest}
