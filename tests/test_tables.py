import math
from pathlib import Path

import numpy as np
import pytest

from cases.direct import direct_point
from gonsa.tables import lookup
from gonsa.tables.build import build_tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
BOLTZMANN = 1.380649e-23

# off-grid points in every axis, in the device's own sense (VSG, VSD and VBS for a pfet)
POINTS = [
    ("nfet_01v8", 0.5, 0.6123, 0.437, 0.21),
    ("pfet_01v8", 1.0, 0.83, 0.71, 0.33),
    ("nfet_01v8_lvt", 0.35, 0.55, 1.13, 0.0),
    ("pfet_01v8_lvt", 0.35, 0.62, 0.9, 0.48),
]

# the input pair: 0.5 mA in about 1000 um, with the sources 0.48 V below the well
PAIR = dict(device="pfet_01v8_lvt", length=0.35, vds=0.9, vsb=0.48, id_w=0.5e-6)


# triode points between the close VDS steps, and weak-inversion points where the white noise is hard to follow
LOW_VDS = [
    ("pfet_01v8", "tt", 0.25, 1.216, 0.063, 0.327),
    ("nfet_01v8", "ss_cold", 0.75, 0.89, 0.073, 0.424),
    ("pfet_01v8", "ff_hot", 3.0, 0.752, 0.07, 0.551),
]
MISS = pytest.mark.xfail(strict=True, reason="listed in tests/misses.md")
WEAK = [
    ("nfet_01v8", "tt", 0.18, 0.284, 0.501, 0.75),
    pytest.param("pfet_01v8", "sf", 1.0, 0.689, 0.161, 0.349, marks=MISS),
    ("nfet_01v8_lvt", "ff_cold", 1.0, 0.232, 0.826, 0.871),
    pytest.param("nfet_01v8", "ss_cold", 3.0, 0.2295, 0.2647, 0.107, marks=MISS),
]


@pytest.fixture(scope="module")
def tables():
    # make tables has built the set already in CI; this builds what is missing
    build_tables(TABLES, report=lambda line: None)
    return TABLES


def table(tables, device, corner="tt"):
    return lookup.load(device, corner, str(tables))


def white(point, frequency=1e7):
    return point[f"noise_total_{frequency:g}"] - point[f"noise_flicker_{frequency:g}"]


@pytest.mark.parametrize("device, length, vgs, vds, vsb", POINTS, ids=[point[0] for point in POINTS])
def test_lookup_matches_a_direct_run(tables, tmp_path, device, length, vgs, vds, vsb):
    point = table(tables, device).point(length, vds, vsb, vgs=vgs)
    direct = direct_point(tmp_path, device, "tt", length, vgs, vds, vsb)

    assert point["id"] == pytest.approx(direct["id"], rel=0.01, abs=0)
    assert point["gm"] == pytest.approx(direct["gm"], rel=0.01, abs=0)
    assert point["gds"] == pytest.approx(direct["gds"], rel=0.01, abs=0)
    assert point["cgg"] == pytest.approx(direct["cgg_total"], rel=0.01, abs=0)

    # the gate current of a small-signal run checks the sum of the capacitances a second way
    assert point["cgg"] == pytest.approx(direct["cgg_ac"], rel=0.01, abs=0)

    assert point["sid_white"] == pytest.approx(white(direct), rel=0.10, abs=0)
    flicker = point["sid_flicker"] / 1e3 ** point["flicker_exponent"]
    assert flicker == pytest.approx(direct["noise_flicker_1000"], rel=0.10, abs=0)


@pytest.mark.parametrize("device, corner, length, vgs, vds, vsb", LOW_VDS)
def test_low_vds_matches_a_direct_run(tables, tmp_path, device, corner, length, vgs, vds, vsb):
    point = table(tables, device, corner).point(length, vds, vsb, vgs=vgs)
    direct = direct_point(tmp_path, device, corner, length, vgs, vds, vsb)
    for name in ("id", "gm", "gds"):
        assert point[name] == pytest.approx(direct[name], rel=0.01, abs=0), name


@pytest.mark.parametrize("device, corner, length, vgs, vds, vsb", WEAK)
def test_white_noise_in_weak_inversion(tables, tmp_path, device, corner, length, vgs, vds, vsb):
    point = table(tables, device, corner).point(length, vds, vsb, vgs=vgs)
    direct = direct_point(tmp_path, device, corner, length, vgs, vds, vsb)
    assert point["sid_white"] == pytest.approx(white(direct), rel=0.10, abs=0)


def test_width_carries_the_current_in_a_direct_run(tables, tmp_path):
    current = 0.5e-3
    point = table(tables, PAIR["device"]).point(PAIR["length"], PAIR["vds"], PAIR["vsb"], gm_id=15)
    width = lookup.width(PAIR["device"], "tt", PAIR["length"], current, PAIR["vds"], PAIR["vsb"], gm_id=15,
                         root=tables)
    assert width == pytest.approx(current / point["id"] * 10, rel=1e-9, abs=0)

    # the nearest whole number of table units in parallel carries the current scaled by their width
    units = round(width / 10)
    direct = direct_point(tmp_path, PAIR["device"], "tt", PAIR["length"], point["vgs"], PAIR["vds"], PAIR["vsb"],
                          units=units)
    assert direct["total_id"] == pytest.approx(current * units * 10 / width, rel=0.01, abs=0)


def gamma_by_hand(sid, gm, temp=27.0):
    return sid / (4 * BOLTZMANN * (temp + 273.15) * gm)


def test_white_noise_of_the_pair_device(tables, tmp_path):
    point = table(tables, PAIR["device"]).point(PAIR["length"], PAIR["vds"], PAIR["vsb"], id_w=PAIR["id_w"])
    gamma = gamma_by_hand(point["sid_white"], point["gm"])
    assert gamma == pytest.approx(point["gamma"], rel=1e-6, abs=0)

    # the review measured near 0.64; the tables give about 0.53
    assert gamma == pytest.approx(0.64, rel=0.20, abs=0)

    direct = direct_point(tmp_path, PAIR["device"], "tt", PAIR["length"], point["vgs"], PAIR["vds"], PAIR["vsb"])
    assert gamma_by_hand(white(direct), direct["gm"]) == pytest.approx(gamma, rel=0.10, abs=0)


@pytest.mark.parametrize("length", [
    1.0,
    pytest.param(0.5, marks=pytest.mark.xfail(strict=True, reason="listed in tests/misses.md")),
])
def test_white_noise_of_nfet_in_strong_inversion(tables, tmp_path, length):
    point = table(tables, "nfet_01v8").point(length, 0.3, 0.0, gm_id=5)
    direct = direct_point(tmp_path, "nfet_01v8", "tt", length, point["vgs"], 0.3, 0.0)
    gamma = gamma_by_hand(point["sid_white"], point["gm"])
    assert gamma_by_hand(white(direct), direct["gm"]) == pytest.approx(gamma, rel=0.10, abs=0)
    assert 2.0 <= gamma <= 3.0


@pytest.mark.parametrize("device", [point[0] for point in POINTS])
def test_grid_points_return_the_stored_values(tables, device):
    data = np.load(tables / f"{device}__tt.npz")
    lengths, vsb, vds, vgs = data["lengths"], data["vsb"], data["vds"], data["vgs"]
    names = [str(name) for name in data["dc_columns"]]
    subject = table(tables, device)
    for li, k, j, i in ((0, 0, 0, 0), (1, 2, 8, 30), (len(lengths) - 1, len(vsb) - 1, len(vds) - 1, len(vgs) - 1),
                        (3, 4, 17, 44)):
        point = subject.point(lengths[li], vds[j], vsb[k], vgs=vgs[i])
        for index, name in enumerate(names):
            stored = float(data["dc"][li, k, j, i, index])
            assert point[name] == pytest.approx(stored, rel=1e-5, abs=1e-30), (name, li, k, j, i)

    noise = data["noise"]
    noise_names = [str(name) for name in data["noise_columns"]]
    for li, k, j, i in ((0, 0, 1, 20), (2, 3, 5, 30)):
        at = (data["noise_vsb"][k], data["noise_vds"][j], data["noise_vgs"][i])
        point = subject.point(lengths[li], at[1], at[0], vgs=at[2])
        for index, name in enumerate(noise_names):
            assert point[name] == pytest.approx(noise[li, k, j, i, index], rel=1e-5, abs=1e-40), name


def leaving(stored, samples):
    """Intervals inside a monotone run of three steps where the interpolated curve turns back."""
    steps = np.sign(np.diff(stored))
    bad = []
    for index in range(1, len(stored) - 2):
        if steps[index] != 0 and steps[index - 1] == steps[index] == steps[index + 1]:
            if np.any(np.sign(np.diff(samples[index])) == -steps[index]):
                bad.append(index)
    return bad


@pytest.mark.parametrize("device", [point[0] for point in POINTS])
def test_interpolation_is_monotonic_where_the_data_are(tables, device):
    subject = table(tables, device)
    data = np.load(tables / f"{device}__tt.npz")
    names = [str(name) for name in data["dc_columns"]]
    for li in (0, len(subject.lengths) // 2):
        length = subject.lengths[li]

        # along VGS, at grid and off-grid VDS and VSB
        fine = np.concatenate([np.linspace(low, high, 9) for low, high in zip(subject.vgs[:-1], subject.vgs[1:])])
        for vds, vsb in ((subject.vds[12], subject.vsb[2]), (0.437, 0.21), (1.13, 0.0), (0.063, 0.33)):
            stored = subject.sweep(length, vds, vsb, subject.vgs)
            inside = subject.sweep(length, vds, vsb, fine)
            for name in names:
                assert leaving(stored[name], inside[name].reshape(-1, 9)) == [], (name, vds, vsb)

        # along VDS, at grid VGS and VSB
        picks = (12, 28, 48, 72)
        fine = np.concatenate([np.linspace(low, high, 6) for low, high in zip(subject.vds[:-1], subject.vds[1:])])
        along = [subject.sweep(length, vds, subject.vsb[2], subject.vgs[list(picks)]) for vds in fine]
        for column, i in enumerate(picks):
            for name in names:
                stored = data["dc"][li, 2, :, i, names.index(name)]
                inside = np.array([values[name][column] for values in along]).reshape(-1, 6)
                assert leaving(stored, inside) == [], (name, subject.vgs[i])


@pytest.mark.parametrize("device", [point[0] for point in POINTS])
def test_gm_id_and_current_density_lead_back_to_the_same_vgs(tables, device):
    subject = table(tables, device)
    start = subject.point(0.5, 0.6, 0.1, vgs=0.7)
    by_gm_id = subject.point(0.5, 0.6, 0.1, gm_id=start["gm_id"])
    by_density = subject.point(0.5, 0.6, 0.1, id_w=start["id_w"])
    assert by_gm_id["vgs"] == pytest.approx(0.7, abs=1e-6)
    assert by_density["vgs"] == pytest.approx(0.7, abs=1e-6)
    assert by_gm_id["gm_id"] == pytest.approx(start["gm_id"], rel=1e-6, abs=0)


def test_gm_id_met_at_two_bias_points_stops(tables):
    # gm/ID of the short pfet comes back up at high VGS when cold
    with pytest.raises(lookup.TableError, match=r"gm/ID = 20 is met at more than one VGS \(0.745, "):
        table(tables, "pfet_01v8", "ss_cold").point(0.18, 0.6, 0.75, gm_id=20)


def test_pfet_lvt_has_no_table_at_the_shortest_length(tables):
    with pytest.raises(lookup.TableError, match=r"pfet_01v8_lvt has no table at L = 0.25 um"):
        lookup.lookup("pfet_01v8_lvt", "tt", 0.25, 0.9, vgs=0.6, root=tables)


def test_fT_follows_its_definition(tables):
    point = table(tables, "nfet_01v8").point(0.5, 0.9, 0.0, gm_id=10)
    assert point["ft"] == pytest.approx(point["gm"] / (2 * math.pi * point["cgg"]), rel=1e-12, abs=0)
    assert 1e9 < point["ft"] < 1e11
