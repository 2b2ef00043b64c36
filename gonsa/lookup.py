import argparse
import functools
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RegularGridInterpolator, make_interp_spline
from scipy.optimize import brentq

from gonsa import kit
from gonsa.tables import GRID, TABLES, table_key, table_path

BOLTZMANN = 1.380649e-23

# these columns grow exponentially with VGS below threshold, so they are interpolated as logarithms
LOGARITHMIC = ("id", "gm", "gds", "gmb")
TINY = 1e-30
DERIVED = ("gm_id", "id_w", "gm_gds", "ft")
NOISE = ("sid_white", "sid_flicker", "flicker_exponent", "gamma")


class TableError(Exception):
    pass


class Table:
    def __init__(self, path, expected_key):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}; run gonsa tables")
        try:
            with np.load(path) as data:
                arrays = {name: data[name] for name in data.files}
        except (zipfile.BadZipFile, EOFError, ValueError, OSError, KeyError) as error:
            raise TableError(f"the table {path} is damaged ({error}); run gonsa tables") from None
        needed = ("key", "device", "corner", "temp", "width", "lengths", "vgs", "vds", "vsb", "dc", "dc_columns",
                  "noise_vgs", "noise_vds", "noise_vsb", "noise", "noise_columns")
        missing = [name for name in needed if name not in arrays]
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
        dc = arrays["dc"].astype(float)
        noise = arrays["noise"]
        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs), len(self.columns))
        noise_shape = (len(self.lengths), len(arrays["noise_vsb"]), len(arrays["noise_vds"]),
                       len(arrays["noise_vgs"]), len(self.noise_columns))
        if dc.shape != shape or noise.shape != noise_shape:
            raise TableError(f"the table {path} has arrays of the wrong shape; run gonsa tables")
        for index, name in enumerate(self.columns):
            if name in LOGARITHMIC:
                dc[..., index] = np.log(np.maximum(dc[..., index], TINY))
        self.dc = dc
        self.noise_axes = (arrays["noise_vsb"], arrays["noise_vds"], arrays["noise_vgs"])
        self.noise_normalised = self.normalise_noise(noise)

    def normalise_noise(self, noise):
        """White noise as a share of 4kT gm and flicker as gate-referred density, both smooth in bias."""
        gm = np.exp(self.dc[..., self.columns.index("gm")])
        picks = []
        for fine, coarse in zip((self.vsb, self.vds, self.vgs), self.noise_axes):
            indices = [int(np.argmin(np.abs(fine - value))) for value in coarse]
            if np.max(np.abs(fine[indices] - coarse)) > 1e-9:
                raise TableError(f"the noise grid of {self.path} is not on its dc grid")
            picks.append(indices)
        gm = gm[:, picks[0]][:, :, picks[1]][:, :, :, picks[2]]
        thermal = 4 * BOLTZMANN * (self.temp + 273.15) * gm
        normalised = np.empty_like(noise)
        normalised[..., 0] = noise[..., 0] / thermal
        normalised[..., 1] = np.log(np.maximum(noise[..., 1] / gm ** 2, TINY))
        normalised[..., 2] = noise[..., 2]
        return normalised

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

    def curves(self, length, vds, vsb):
        """Every column along the VGS grid at one length, VDS and VSB."""
        self.check_range("vds", vds, self.vds)
        self.check_range("vsb", vsb, self.vsb)
        values = self.dc[self.length_index(length)]
        along_vds = make_interp_spline(self.vds, values, k=3, axis=1)(vds)
        return make_interp_spline(self.vsb, along_vds, k=3, axis=0)(vsb)

    def sweep(self, length, vds, vsb, vgs):
        """Every DC column at one length, VDS and VSB, along a list of VGS values."""
        vgs = np.asarray(vgs, dtype=float)
        for value in (vgs.min(), vgs.max()):
            self.check_range("vgs", value, self.vgs)
        values = CubicSpline(self.vgs, self.curves(length, vds, vsb), axis=0)(vgs)
        return {name: np.exp(values[:, index]) if name in LOGARITHMIC else values[:, index]
                for index, name in enumerate(self.columns)}

    def point(self, length, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None):
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)) if value is not None]
        if len(given) != 1:
            raise TableError("give exactly one of vgs, gm_id and id_w")
        curves = self.curves(length, vds, vsb)
        spline = CubicSpline(self.vgs, curves, axis=0)
        log_id = self.columns.index("id")
        log_gm = self.columns.index("gm")

        if vgs is None:
            if gm_id is not None:
                target = math.log(gm_id)
                ratio = curves[:, log_gm] - curves[:, log_id]
                # the strong-inversion branch starts at the peak of gm/ID
                start = int(np.argmax(ratio))
                branch = ratio[start:]
                name, shown = "gm/ID", gm_id
                function = lambda v: spline(v)[log_gm] - spline(v)[log_id] - target
                falling = True
            else:
                target = math.log(id_w * self.width)
                start = 0
                branch = curves[:, log_id]
                name, shown = "ID/W", id_w
                function = lambda v: spline(v)[log_id] - target
                falling = False
            low, high = (branch[-1], branch[0]) if falling else (branch[0], branch[-1])
            if not low <= target <= high:
                raise TableError(f"{name} = {shown:g} is outside the table of {self.device} at {self.corner}, "
                                 f"L = {length:g} um ({math.exp(low):.4g} to {math.exp(high):.4g})")
            signs = np.sign(branch - target)
            if falling:
                signs = -signs
            crossing = start + int(np.argmax(signs >= 0))
            if crossing == start:
                vgs = float(self.vgs[start])
            else:
                vgs = brentq(function, self.vgs[crossing - 1], self.vgs[crossing], xtol=1e-9)
        else:
            self.check_range("vgs", vgs, self.vgs)

        values = spline(vgs)
        result = {"vgs": float(vgs), "vds": float(vds), "vsb": float(vsb), "l": float(length), "w": self.width}
        for index, name in enumerate(self.columns):
            result[name] = float(math.exp(values[index]) if name in LOGARITHMIC else values[index])
        result["gm_id"] = result["gm"] / result["id"]
        result["id_w"] = result["id"] / self.width
        result["gm_gds"] = result["gm"] / result["gds"]
        result["ft"] = result["gm"] / (2 * math.pi * result["cgg"])
        result.update(self.noise_at(length, vds, vsb, vgs, result["gm"]))
        return result

    def noise_at(self, length, vds, vsb, vgs, gm):
        for name, value, axis in zip(("vsb", "vds", "vgs"), (vsb, vds, vgs), self.noise_axes):
            self.check_range(f"{name} of the noise table", value, axis)
        values = self.noise_normalised[self.length_index(length)]
        interpolator = RegularGridInterpolator(self.noise_axes, values, method="pchip")
        gamma, flicker, exponent = interpolator([[vsb, vds, vgs]])[0]
        thermal = 4 * BOLTZMANN * (self.temp + 273.15) * gm
        return {
            "sid_white": float(gamma * thermal),
            "sid_flicker": float(math.exp(flicker) * gm ** 2),
            "flicker_exponent": float(exponent),
            "gamma": float(gamma),
        }


@functools.lru_cache(maxsize=None)
def load(device_name, corner_name, root=str(TABLES), kit_name=kit.KIT, pdk_root=None):
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    models = kit.models_hash(kit_name, corner.process, pdk_root)
    return Table(table_path(root, device, corner), table_key(device, corner, GRID, models))


def lookup(device, corner, length, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None, root=TABLES, kit_name=kit.KIT):
    """Every column of a device at one bias point, found by VGS, gm/ID or ID/W."""
    try:
        table = load(device, corner, str(root), kit_name)
    except kit.KitError as error:
        raise TableError(str(error)) from None
    return table.point(length, vds, vsb, vgs=vgs, gm_id=gm_id, id_w=id_w)


def width(device, corner, length, current, vds, vsb=0.0, vgs=None, gm_id=None, root=TABLES, kit_name=kit.KIT):
    """Drawn width that carries the current at the bias point."""
    if current <= 0:
        raise TableError(f"the current must be positive, not {current:g} A")
    point = lookup(device, corner, length, vds, vsb, vgs=vgs, gm_id=gm_id, root=root, kit_name=kit_name)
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
        if arguments.current <= 0:
            raise SystemExit(f"gonsa lookup: the current must be positive, not {arguments.current:g} A")
        print(f"width = {arguments.current / point['id_w']:.6g}")
    return 0
