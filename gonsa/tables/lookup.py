import argparse
import functools
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator, RegularGridInterpolator, make_interp_spline
from scipy.optimize import brentq

from gonsa import kit
from gonsa.tables.grid import GRID, TABLES, table_key, table_path

BOLTZMANN = 1.380649e-23

# currents and conductances are splined as smooth functions of bias, so that the exponential growth below
# threshold and the growth with VDS in triode are carried by one column, the logarithm of ID / VDS
SMOOTH = ("id", "gm", "gds", "gmb")

# the other columns bend sharply or cross zero, so they take monotone (pchip) interpolation
MONOTONE = ("vt", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "cbd", "cbs")
NEEDED = ("key", "device", "corner", "temp", "width", "lengths", "vgs", "vds", "vsb", "dc", "dc_columns",
          "noise_vgs", "noise_vds", "noise_vsb", "noise", "noise_columns")


class TableError(Exception):
    pass


class Table:
    def __init__(self, path, expected_key):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path.resolve()}; run gonsa tables")
        try:
            with np.load(path) as data:
                arrays = {name: data[name] for name in data.files}
        except (zipfile.BadZipFile, EOFError, ValueError, OSError, KeyError) as error:
            raise TableError(f"the table {path} is damaged ({error}); run gonsa tables") from None
        missing = [name for name in NEEDED if name not in arrays]
        if missing:
            raise TableError(f"the table {path} lacks {', '.join(missing)}; run gonsa tables")
        if str(arrays["key"]) != expected_key:
            raise TableError(f"the table {path} was built from other models, grid or corner; run gonsa tables")
        self.path = path
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.temp = float(arrays["temp"])
        self.width = float(arrays["width"])
        self.lengths = arrays["lengths"]
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.vsb = arrays["vsb"]
        self.columns = [str(name) for name in arrays["dc_columns"]]
        self.noise_columns = [str(name) for name in arrays["noise_columns"]]
        self.noise_axes = (arrays["noise_vsb"], arrays["noise_vds"], arrays["noise_vgs"])
        if sorted(self.columns) != sorted(SMOOTH + MONOTONE):
            raise TableError(f"the table {path} holds the columns {', '.join(self.columns)}; run gonsa tables")
        dc = arrays["dc"].astype(float)
        noise = arrays["noise"]
        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs), len(self.columns))
        noise_shape = (len(self.lengths),) + tuple(len(axis) for axis in self.noise_axes) + (len(self.noise_columns),)
        if dc.shape != shape or noise.shape != noise_shape:
            raise TableError(f"the table {path} has arrays of the wrong shape; run gonsa tables")
        for name, values in (("id", dc[..., self.columns.index("id")]), ("gds", dc[..., self.columns.index("gds")]),
                             ("white noise", noise[..., 0]), ("flicker noise", noise[..., 1])):
            if not np.all(values > 0):
                raise TableError(f"the table {path} holds {name} at or below zero; run gonsa tables")
        self.noise = self.transform_noise(noise, dc)
        self.smooth, self.monotone = self.transform(dc)

    def transform(self, dc):
        column = {name: dc[..., self.columns.index(name)] for name in self.columns}
        smooth = np.stack([
            np.log(column["id"]) - np.log(self.vds)[None, None, :, None],
            column["gm"] / column["id"],
            np.log(column["gds"]),
            column["gmb"] / column["id"],
        ], axis=-1)
        monotone = np.stack([column[name] for name in MONOTONE], axis=-1)
        return smooth, monotone

    def transform_noise(self, noise, dc):
        """White noise as its logarithm, flicker as the logarithm of its gate-referred density."""
        picks = []
        for fine, coarse in zip((self.vsb, self.vds, self.vgs), self.noise_axes):
            indices = [int(np.argmin(np.abs(fine - value))) for value in coarse]
            if np.max(np.abs(fine[indices] - coarse)) > 1e-9:
                raise TableError(f"the noise grid of {self.path} is not on its dc grid")
            picks.append(indices)
        gm = dc[..., self.columns.index("gm")]
        gm = gm[:, picks[0]][:, :, picks[1]][:, :, :, picks[2]]
        return np.stack([np.log(noise[..., 0]), np.log(noise[..., 1] / gm ** 2), noise[..., 2]], axis=-1)

    def length_index(self, length):
        hits = np.flatnonzero(np.abs(self.lengths - length) < 1e-6)
        if hits.size != 1:
            listed = ", ".join(f"{value:g}" for value in self.lengths)
            raise TableError(f"{self.device} has no table at L = {length:g} um; its lengths are {listed} um")
        return int(hits[0])

    def check_range(self, name, value, axis):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{name} = {value:g} V is outside the table of {self.device} at {self.corner} "
                             f"({axis[0]:g} to {axis[-1]:g} V)")

    # the splines along VDS are built once a length, since the sizing looks up many points at each length
    @functools.lru_cache(maxsize=None)
    def vds_splines(self, index):
        return (make_interp_spline(self.vds, self.smooth[index], k=3, axis=1),
                PchipInterpolator(self.vds, self.monotone[index], axis=1))

    @functools.lru_cache(maxsize=None)
    def noise_interpolator(self, index):
        return RegularGridInterpolator(self.noise_axes, self.noise[index], method="pchip")

    def curves(self, length, vds, vsb):
        """Both groups of columns along the VGS grid at one length, VDS and VSB."""
        self.check_range("vds", vds, self.vds)
        self.check_range("vsb", vsb, self.vsb)
        smooth_vds, monotone_vds = self.vds_splines(self.length_index(length))
        smooth = make_interp_spline(self.vsb, smooth_vds(vds), k=3, axis=0)(vsb)
        smooth[:, 0] += math.log(vds)
        monotone = PchipInterpolator(self.vsb, monotone_vds(vds), axis=0)(vsb)
        return smooth, monotone

    # the sizing's solves come back to the same bias many times, so the splines of a bias are kept
    @functools.lru_cache(maxsize=65536)
    def splines(self, length, vds, vsb):
        smooth, monotone = self.curves(length, vds, vsb)
        return CubicSpline(self.vgs, smooth, axis=0), PchipInterpolator(self.vgs, monotone, axis=0), smooth

    def columns_at(self, smooth, monotone):
        current = np.exp(smooth[..., 0])
        values = {
            "id": current,
            "gm": smooth[..., 1] * current,
            "gds": np.exp(smooth[..., 2]),
            "gmb": smooth[..., 3] * current,
        }
        for index, name in enumerate(MONOTONE):
            values[name] = monotone[..., index]
        return {name: values[name] for name in self.columns}

    def sweep(self, length, vds, vsb, vgs):
        """Every DC column at one length, VDS and VSB, along a list of VGS values."""
        vgs = np.asarray(vgs, dtype=float)
        for value in (vgs.min(), vgs.max()):
            self.check_range("vgs", value, self.vgs)
        smooth, monotone, _ = self.splines(length, vds, vsb)
        return self.columns_at(smooth(vgs), monotone(vgs))

    def solve(self, label, target, values, function, falling):
        """The one VGS at which a column meets its target, or None and the column's range."""
        start = int(np.argmax(values)) if falling else 0
        branch = values[start:]
        if not branch.min() <= target <= branch.max():
            return None, (branch.min(), branch.max())
        above = branch >= target
        crossings = np.flatnonzero(above[1:] != above[:-1])
        if crossings.size == 0:
            return float(self.vgs[start + int(np.argmin(np.abs(branch - target)))]), None
        found = [brentq(function, self.vgs[start + index], self.vgs[start + index + 1], xtol=1e-9)
                 for index in crossings]
        if len(found) > 1:
            places = ", ".join(f"{value:.3f}" for value in found)
            raise TableError(f"{label} is met at more than one VGS ({places} V) of "
                             f"{self.device} at {self.corner}; give vgs or id_w")
        return found[0], None

    def point(self, length, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None, noise=True):
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)) if value is not None]
        if len(given) != 1:
            raise TableError("give exactly one of vgs, gm_id and id_w")
        value = {"vgs": vgs, "gm_id": gm_id, "id_w": id_w}[given[0]]
        if not math.isfinite(value) or (given[0] != "vgs" and value <= 0):
            raise TableError(f"{given[0]} = {value:g} is not a positive finite number")
        smooth, monotone, grid = self.splines(length, vds, vsb)

        if gm_id is not None:
            # the strong-inversion branch starts at the greatest gm/ID along VGS
            label = f"gm/ID = {gm_id:g}"
            vgs, bounds = self.solve(label, gm_id, grid[:, 1], lambda v: smooth(v)[1] - gm_id, falling=True)
        elif id_w is not None:
            label = f"ID/W = {id_w:g}"
            target = math.log(id_w * self.width)
            vgs, bounds = self.solve(label, target, grid[:, 0], lambda v: smooth(v)[0] - target, falling=False)
            if bounds is not None:
                bounds = tuple(math.exp(bound) / self.width for bound in bounds)
        else:
            self.check_range("vgs", vgs, self.vgs)
            bounds = None
        if bounds is not None:
            raise TableError(f"{label} is outside the table of {self.device} at {self.corner}, "
                             f"L = {length:g} um ({bounds[0]:.4g} to {bounds[1]:.4g})")

        values = self.columns_at(smooth(vgs), monotone(vgs))
        result = {"vgs": float(vgs), "vds": float(vds), "vsb": float(vsb), "l": float(length), "w": self.width}
        for name in self.columns:
            result[name] = float(values[name])
        result["gm_id"] = result["gm"] / result["id"]
        result["id_w"] = result["id"] / self.width
        result["gm_gds"] = result["gm"] / result["gds"]
        result["ft"] = result["gm"] / (2 * math.pi * result["cgg"])
        if noise:
            result.update(self.noise_at(length, vds, vsb, vgs, result["gm"]))
        return result

    def noise_at(self, length, vds, vsb, vgs, gm):
        for name, value, axis in zip(("vsb", "vds", "vgs"), (vsb, vds, vgs), self.noise_axes):
            self.check_range(f"{name} of the noise table", value, axis)
        white, flicker, exponent = self.noise_interpolator(self.length_index(length))([[vsb, vds, vgs]])[0]
        thermal = 4 * BOLTZMANN * (self.temp + 273.15) * gm
        return {
            "sid_white": float(math.exp(white)),
            "sid_flicker": float(math.exp(flicker) * gm ** 2),
            "flicker_exponent": float(exponent),
            "gamma": float(math.exp(white) / thermal),
        }


@functools.lru_cache(maxsize=None)
def read_table(path, key, stamp):
    return Table(path, key)


# hashing the model files takes longer than a lookup, so it is done once a process
@functools.lru_cache(maxsize=None)
def models_hash(kit_name, process, pdk_root):
    return kit.models_hash(kit_name, process, pdk_root)


def load(device_name, corner_name, root=str(TABLES), kit_name=kit.KIT, pdk_root=None):
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    models = models_hash(kit_name, corner.process, pdk_root)
    path = table_path(root, device, corner)

    # a table rebuilt since it was read is read again
    try:
        status = path.stat()
        stamp = (status.st_mtime_ns, status.st_size, status.st_ino)
    except OSError:
        stamp = None
    return read_table(path, table_key(device, corner, GRID, models), stamp)


def lookup(device, corner, length, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None, root=TABLES, kit_name=kit.KIT):
    """Every column of a device at one bias point, found by VGS, gm/ID or ID/W."""
    try:
        table = load(device, corner, str(root), kit_name)
    except kit.KitError as error:
        raise TableError(str(error)) from None
    return table.point(length, vds, vsb, vgs=vgs, gm_id=gm_id, id_w=id_w)


def width(device, corner, length, current, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None, root=TABLES,
          kit_name=kit.KIT):
    """Drawn width in um that carries the current at the bias point."""
    if not current > 0:
        raise TableError(f"the current must be positive, not {current:g} A")
    point = lookup(device, corner, length, vds, vsb, vgs=vgs, gm_id=gm_id, id_w=id_w, root=root, kit_name=kit_name)
    return current / point["id_w"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa lookup", description="read a column or a width from the tables")
    parser.add_argument("device")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--length", type=float, required=True, help="L in um")
    parser.add_argument("--vds", type=float, required=True, help="VDS in V, device sense (VSD for a pfet)")
    parser.add_argument("--vsb", type=float, default=0.0, help="VSB in V, device sense (VBS for a pfet)")
    bias = parser.add_mutually_exclusive_group(required=True)
    bias.add_argument("--vgs", type=float, help="VGS in V, device sense")
    bias.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    bias.add_argument("--id-w", type=float, help="ID/W in A/um")
    parser.add_argument("--column", nargs="+", help="columns to print (default all)")
    parser.add_argument("--current", type=float, help="print the width in um that carries this current in A")
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--kit", default=kit.KIT)
    arguments = parser.parse_args(argv)
    try:
        point = lookup(arguments.device, arguments.corner, arguments.length, arguments.vds, arguments.vsb,
                       vgs=arguments.vgs, gm_id=arguments.gm_id, id_w=arguments.id_w, root=arguments.tables,
                       kit_name=arguments.kit)
    except TableError as error:
        raise SystemExit(f"gonsa lookup: {error}") from None
    names = arguments.column or list(point)
    unknown = [name for name in names if name not in point]
    if unknown:
        raise SystemExit(f"gonsa lookup: no column {', '.join(unknown)}; the columns are {', '.join(point)}")
    for name in names:
        print(f"{name} = {point[name]:.6g}")
    if arguments.current is not None:
        if not arguments.current > 0:
            raise SystemExit(f"gonsa lookup: the current must be positive, not {arguments.current:g} A")
        print(f"width = {arguments.current / point['id_w']:.6g}")
    return 0
