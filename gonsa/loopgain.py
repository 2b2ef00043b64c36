from pathlib import Path

import numpy as np

from gonsa.network import NetworkError, phase_margin
from gonsa.rawfile import RawFileError, read_raw

DIFFERENTIAL = ("frequency", "v(inp)", "v(inn)", "i(vprobep)", "i(vproben)")
COMMON = ("frequency", "v(tailg)", "i(vprobec)")
RUNS = (
    ("differential voltage run", DIFFERENTIAL),
    ("differential current run", DIFFERENTIAL),
    ("cm voltage run", COMMON),
    ("cm current run", COMMON),
)

# frequency of the common-mode loop gain that the bench prints, in Hz
LOW_FREQUENCY = 100.0

# the runs are separate ac analyses of one deck, so their grids agree to the last digit or nearly
GRID_TOLERANCE = 1e-9


class LoopGainError(Exception):
    pass


def tian(v1, i1, v2, i2):
    """The loop gain at a probe VPROBE x y with IPROBE 0 x, x being the amplifier's side, from v(x) and
    i(vprobe) with the probe's AC voltage at one (v1, i1) and with its AC current at one (v2, i2).
    It is positive at DC for negative feedback."""
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))

    # With the rest of the circuit as the admittances Y of the currents that it draws at x and y, this
    # probe gives ratio = (Y12 + Y21) / (Y11 + Y12 + Y21 + Y22), so the published -1 / (1 - 1 / ratio)
    # holds unchanged: it is (Y12 + Y21) / (Y11 + Y22), or Y21 / (Y11 + Y22) for a unilateral loop.
    # It is written here so that a ratio of zero, where there is no loop, gives zero.
    ratio = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return ratio / (1 - ratio)


def differential_half(plot):
    """The node voltage and probe current of the differential half circuit.

    The two sides are driven at +1 and -1, a unit injection into the half circuit, whose response is then
    half the difference of the sides; the whole difference would be the response to an injection of two."""
    return (plot["v(inp)"] - plot["v(inn)"]) / 2, (plot["i(vprobep)"] - plot["i(vproben)"]) / 2


def checked_plots(path):
    try:
        plots = read_raw(path)
    except RawFileError as error:
        raise LoopGainError(str(error)) from None
    if len(plots) != len(RUNS):
        raise LoopGainError(f"{path} holds {len(plots)} plots, not the {len(RUNS)} runs of the loop bench")

    grid = None
    for number, (plot, (run, names)) in enumerate(zip(plots, RUNS), start=1):
        where = f"{path}, plot {number} ({run})"
        if not plot.name.startswith("AC Analysis"):
            raise LoopGainError(f"{where} is a '{plot.name}' plot, not an AC analysis")
        for name in names:
            if name not in plot.vectors:
                raise LoopGainError(f"{where} has no vector {name}")
            if not np.all(np.isfinite(plot.vectors[name])):
                raise LoopGainError(f"{where} holds values of {name} that are not finite")
        frequencies = plot["frequency"].real
        if frequencies.size < 2 or not np.all(np.diff(frequencies) > 0) or frequencies[0] <= 0:
            raise LoopGainError(f"{where} has no positive increasing frequency grid")
        if grid is None:
            grid = frequencies
        elif frequencies.shape != grid.shape or not np.allclose(frequencies, grid, rtol=GRID_TOLERANCE, atol=0):
            raise LoopGainError(f"{where} has a frequency grid unlike that of plot 1")
    return plots, grid


def margin(path, loop, frequencies, loop_gain):
    try:
        return phase_margin(frequencies, loop_gain)
    except NetworkError as error:
        raise LoopGainError(f"{path}, the {loop} loop: {error}") from None


def gain_at(frequencies, loop_gain, frequency):
    """The loop gain's magnitude at one frequency of the grid's span, interpolated on logarithmic axes."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain))
    if not frequencies[0] * (1 - GRID_TOLERANCE) <= frequency <= frequencies[-1] * (1 + GRID_TOLERANCE):
        raise LoopGainError(f"the sweep from {frequencies[0]:g} to {frequencies[-1]:g} Hz does not reach "
                            f"{frequency:g} Hz")
    if np.any(magnitude <= 0):
        raise LoopGainError("the loop gain is zero at some frequency")
    place = np.clip(np.log(frequency), np.log(frequencies[0]), np.log(frequencies[-1]))
    return float(np.exp(np.interp(place, np.log(frequencies), np.log(magnitude))))


def loop_figures(path):
    """The phase margin and crossover of the differential and the common-mode loop from the bench's loop.raw."""
    path = Path(path)
    plots, frequencies = checked_plots(path)
    differential = tian(*differential_half(plots[0]), *differential_half(plots[1]))
    common = tian(plots[2]["v(tailg)"], plots[2]["i(vprobec)"], plots[3]["v(tailg)"], plots[3]["i(vprobec)"])
    differential_margin, differential_crossover = margin(path, "differential", frequencies, differential)
    common_margin, common_crossover = margin(path, "common-mode", frequencies, common)
    return {
        "pm_deg": float(differential_margin),
        "fc_hz": float(differential_crossover),
        "pm_cm_deg": float(common_margin),
        "fc_cm_hz": float(common_crossover),
        "gain_cm_100hz": gain_at(frequencies, common, LOW_FREQUENCY),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
