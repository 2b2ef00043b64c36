import numpy as np

from gonsa import kit
from gonsa.tables.grid import DC_COLUMNS, GRID, NOISE_COLUMNS, table_key, table_path

KEY = "synthetic"
WIDTH = 10.0
TEMP = 27.0
VGS = np.array(GRID.vgs_mv) / 1000
VDS = np.array(GRID.vds_mv) / 1000
VSB = np.array(GRID.vsb_mv) / 1000
NOISE_VGS = np.array(GRID.noise_vgs_mv) / 1000
NOISE_VDS = np.array(GRID.noise_vds_mv) / 1000
NOISE_VSB = np.array(GRID.noise_vsb_mv) / 1000
CURRENT_AT_ZERO = 1e-12
GAMMA = 0.8


def bumps(peaks):
    """A gm/ID profile over VGS made of Gaussian bumps given as (centre, height) on a floor of 2 / V."""
    profile = np.full_like(VGS, 2.0)
    for centre, height in peaks:
        profile += (height - 2.0) * np.exp(-((VGS - centre) / 0.08) ** 2)
    return profile


def write_table(path, profile, key=KEY, lengths=(0.5, 1.0)):
    """A table whose gm/ID follows the profile at every length, VDS and VSB, so that ID = I0 exp(integral)."""
    steps = np.diff(VGS)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (profile[1:] + profile[:-1]) * steps)])
    current = CURRENT_AT_ZERO * np.exp(integral)
    shape = (len(lengths), len(VSB), len(VDS), len(VGS))
    columns = {
        "id": current,
        "gm": profile * current,
        "gds": 0.02 * current + 1e-15,
        "gmb": 0.2 * profile * current,
        "vt": np.full_like(VGS, 0.45),
        "vdsat": 0.05 + 0.5 * VGS,
        "cgg": 10e-15 + 10e-15 * VGS,
        "cgs": 7e-15 + 5e-15 * VGS,
        "cgd": np.full_like(VGS, 1e-15),
        "cgb": np.full_like(VGS, 2e-15),
        "cdd": np.full_like(VGS, 4e-15),
        "cbd": np.full_like(VGS, 3e-15),
        "cbs": np.full_like(VGS, 3e-15),
    }
    dc = np.empty(shape + (len(DC_COLUMNS),), dtype=np.float32)
    for index, name in enumerate(DC_COLUMNS):
        dc[..., index] = np.broadcast_to(columns[name], shape)

    # white noise at a fixed share of 4kT gm, flicker at a fixed gate-referred density
    picks = [int(np.argmin(np.abs(VGS - value))) for value in NOISE_VGS]
    gm = (profile * current)[picks]
    thermal = 4 * 1.380649e-23 * (TEMP + 273.15) * gm
    noise_shape = (len(lengths), len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS))
    noise = np.empty(noise_shape + (len(NOISE_COLUMNS),))
    noise[..., 0] = np.broadcast_to(GAMMA * thermal, noise_shape)
    noise[..., 1] = np.broadcast_to(1e-10 * gm ** 2, noise_shape)
    noise[..., 2] = 0.9
    with open(path, "wb") as stream:
        np.savez(stream, key=np.array(key), device=np.array("nfet_01v8"), corner=np.array("tt"),
                 temp=np.array(TEMP), width=np.array(WIDTH), fingers=np.array(2), lengths=np.array(lengths),
                 vgs=VGS, vds=VDS, vsb=VSB, dc=dc, dc_columns=np.array(DC_COLUMNS), noise_vgs=NOISE_VGS,
                 noise_vds=NOISE_VDS, noise_vsb=NOISE_VSB, noise=noise, noise_columns=np.array(NOISE_COLUMNS))
    return path


def write_keyed(root, device_name="nfet_01v8", corner_name="tt", profile=None):
    """A synthetic table stored under the name and key that the lookup expects of the kit's models."""
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    key = table_key(device, corner, GRID, kit.models_hash(process=corner.process))
    path = table_path(root, device, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_table(path, bumps([(0.45, 25)]) if profile is None else profile, key=key)
