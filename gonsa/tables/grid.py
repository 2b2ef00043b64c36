import hashlib
import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from gonsa.unit import FINGER_WIDTH, FINGERS

FORMAT = 1
TABLES = Path("build/tables")

DIFFUSION = 0.29

DC_COLUMNS = ("id", "gm", "gds", "gmb", "vt", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "cbd", "cbs")
NOISE_COLUMNS = ("sid_white", "sid_flicker", "flicker_exponent")

# white noise is the total less the flicker part at 10 MHz, and flicker is fitted at two frequencies
WHITE_FREQUENCY = 1e7
FLICKER_FREQUENCIES = (1e3, 1e5)


class TableBuildError(Exception):
    pass


def even_runs(values):
    """Split a rising axis into runs of equal steps, one nested DC sweep each."""
    runs = []
    start = 0
    while start < len(values):
        end = start + 1
        if end < len(values):
            step = values[end] - values[start]
            while end + 1 < len(values) and values[end + 1] - values[end] == step:
                end += 1
        runs.append(tuple(values[start:end + 1]))
        start = end + 1
    return runs


@dataclass(frozen=True)
class Grid:
    vgs_mv: tuple = tuple(range(0, 1801, 25))

    # a triode device needs close steps at low VDS, where the current grows as VDS itself
    vds_mv: tuple = tuple(range(10, 101, 10)) + tuple(range(150, 1801, 50))
    vsb_mv: tuple = tuple(range(0, 1201, 150))
    noise_vgs_mv: tuple = tuple(range(0, 1801, 50))
    noise_vds_mv: tuple = (10, 20, 50, 100, 200, 400, 600, 900, 1200, 1500, 1800)
    noise_vsb_mv: tuple = (0, 300, 600, 900, 1200)

    def check(self):
        for axis in ("vgs", "vds", "vsb"):
            if len(getattr(self, f"{axis}_mv")) < 2 or np.any(np.diff(getattr(self, f"{axis}_mv")) <= 0):
                raise TableBuildError(f"the {axis} grid must have two or more rising points")
        if len(even_runs(self.vgs_mv)) != 1:
            raise TableBuildError("the vgs grid must be evenly spaced")
        if min(len(run) for run in even_runs(self.vds_mv)) < 2:
            raise TableBuildError("the vds grid must be made of evenly spaced runs of two or more points")
        for axis in ("vgs", "vds", "vsb"):
            missing = sorted(set(getattr(self, f"noise_{axis}_mv")) - set(getattr(self, f"{axis}_mv")))
            if missing:
                raise TableBuildError(f"noise {axis} points {missing} mV are not on the {axis} grid")


GRID = Grid()


def unit_geometry(finger_width=FINGER_WIDTH, fingers=FINGERS):
    """Instance parameters of one table unit: drains at both ends, sources shared between fingers."""
    drains = (fingers + 1) // 2 if fingers % 2 else fingers // 2 + 1
    sources = fingers + 1 - drains
    return {
        "w": finger_width * fingers,
        "nf": fingers,
        "ad": drains * finger_width * DIFFUSION,
        "as": sources * finger_width * DIFFUSION,
        "pd": 2 * drains * (finger_width + DIFFUSION),
        "ps": 2 * sources * (finger_width + DIFFUSION),
    }


def instance_parameters(length, geometry):
    values = dict(geometry, l=length)
    return " ".join(f"{key}={values[key]:.6g}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps"))


def table_key(device, corner, grid, models):
    text = json.dumps({
        "format": FORMAT,
        "model": device.model,
        "lengths": device.lengths,
        "geometry": unit_geometry(),
        "process": corner.process,
        "temp": corner.temp,
        "grid": asdict(grid),
        "models": models,
        "white_frequency": WHITE_FREQUENCY,
        "flicker_frequencies": FLICKER_FREQUENCIES,
    }, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def table_path(root, device, corner):
    return Path(root) / f"{device.name}__{corner.name}.npz"
