import math

import numpy as np
import pytest
from scipy.optimize import brentq

from cases import tables as synthetic
from gonsa.tables import lookup
from gonsa.tables.plots import plot_tables

BOLTZMANN = 1.380649e-23


def profile_function(peaks):
    return lambda v: 2.0 + sum((height - 2.0) * math.exp(-((v - centre) / 0.08) ** 2) for centre, height in peaks)


@pytest.fixture
def table(tmp_path):
    path = synthetic.write_table(tmp_path / "synthetic.npz", synthetic.bumps([(0.45, 25)]))
    return lookup.Table(path, synthetic.KEY)


@pytest.fixture
def keyed(tmp_path):
    synthetic.write_keyed(tmp_path)
    return tmp_path


# the strong-inversion branch starts after the greater of two peaks, whichever comes first
@pytest.mark.parametrize("peaks", [((0.4, 20), (0.9, 15)), ((0.4, 15), (0.9, 20))])
def test_gm_id_is_found_after_the_greater_peak(tmp_path, peaks):
    path = synthetic.write_table(tmp_path / "peaks.npz", synthetic.bumps(peaks))
    table = lookup.Table(path, synthetic.KEY)
    greater = max(peaks, key=lambda peak: peak[1])[0]
    profile = profile_function(peaks)
    expected = brentq(lambda v: profile(v) - 17, greater, greater + 0.3)
    point = table.point(0.5, 0.6, 0.2, gm_id=17)
    assert point["vgs"] == pytest.approx(expected, abs=2e-3)
    assert point["gm_id"] == pytest.approx(17, rel=1e-6, abs=0)


def test_gm_id_met_twice_after_the_peak_stops(tmp_path):
    path = synthetic.write_table(tmp_path / "peaks.npz", synthetic.bumps([(0.4, 20), (0.9, 15)]))
    table = lookup.Table(path, synthetic.KEY)
    with pytest.raises(lookup.TableError, match=r"gm/ID = 10 is met at more than one VGS \(0.47\d, 0.84\d, 0.95\d V\)"):
        table.point(0.5, 0.6, 0.2, gm_id=10)


def test_grid_points_return_the_stored_values(tmp_path):
    profile = synthetic.bumps([(0.45, 25)])
    table = lookup.Table(synthetic.write_table(tmp_path / "t.npz", profile), synthetic.KEY)
    for index in (0, 17, 40, len(synthetic.VGS) - 1):
        point = table.point(1.0, synthetic.VDS[5], synthetic.VSB[3], vgs=synthetic.VGS[index])
        assert point["gm_id"] == pytest.approx(profile[index], rel=1e-5, abs=0)
        assert point["cgg"] == pytest.approx(10e-15 + 10e-15 * synthetic.VGS[index], rel=1e-6, abs=0)


def test_noise_follows_the_stored_share_of_four_kt_gm(table):
    point = table.point(0.5, 0.77, 0.4, vgs=0.83)
    thermal = 4 * BOLTZMANN * (synthetic.TEMP + 273.15) * point["gm"]
    assert point["gamma"] == pytest.approx(synthetic.GAMMA, rel=1e-6, abs=0)
    assert point["sid_white"] == pytest.approx(synthetic.GAMMA * thermal, rel=1e-6, abs=0)
    assert point["sid_flicker"] == pytest.approx(1e-10 * point["gm"] ** 2, rel=1e-6, abs=0)
    assert point["flicker_exponent"] == pytest.approx(0.9, abs=1e-9)


def test_current_density_is_the_current_over_the_width(table):
    point = table.point(0.5, 0.9, 0.0, vgs=0.6)
    assert point["id_w"] == pytest.approx(point["id"] / synthetic.WIDTH, rel=1e-12, abs=0)
    again = table.point(0.5, 0.9, 0.0, id_w=point["id_w"])
    assert again["vgs"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("arguments, message", [
    (dict(length=0.5, vds=1.801, vgs=0.6), r"vds = 1.801 V is outside the table of nfet_01v8 at tt \(0.01 to 1.8 V\)"),
    (dict(length=0.5, vds=0.0099, vgs=0.6), r"vds = 0.0099 V is outside"),
    (dict(length=0.5, vds=0.9, vsb=1.201, vgs=0.6), r"vsb = 1.201 V is outside"),
    (dict(length=0.5, vds=0.9, vgs=1.801), r"vgs = 1.801 V is outside"),
    (dict(length=0.5, vds=0.9, vgs=-0.001), r"vgs = -0.001 V is outside"),
    (dict(length=0.5, vds=0.9, gm_id=25.03), r"gm/ID = 25.03 is outside the table of nfet_01v8 at tt, L = 0.5 um"),
    (dict(length=0.5, vds=0.9, gm_id=1.99), r"gm/ID = 1.99 is outside"),
    (dict(length=0.5, vds=0.9, id_w=1.0), r"ID/W = 1 is outside"),
    (dict(length=0.75, vds=0.9, vgs=0.6), r"nfet_01v8 has no table at L = 0.75 um; its lengths are 0.5, 1 um"),
    (dict(length=0.5, vds=0.9), r"give exactly one of vgs, gm_id and id_w"),
    (dict(length=0.5, vds=0.9, vgs=0.6, gm_id=10), r"give exactly one of vgs, gm_id and id_w"),
])
def test_points_outside_the_table_stop(table, arguments, message):
    length = arguments.pop("length")
    vds = arguments.pop("vds")
    with pytest.raises(lookup.TableError, match=message):
        table.point(length, vds, **arguments)


def test_gm_id_just_inside_the_peak_is_found(table):
    peak = max(synthetic.bumps([(0.45, 25)]))
    assert table.point(0.5, 0.9, gm_id=peak * 0.999)["gm_id"] == pytest.approx(peak * 0.999, rel=1e-6, abs=0)


@pytest.mark.parametrize("bias, message", [
    (dict(gm_id=0.0), r"gm_id = 0 is not a positive finite number"),
    (dict(gm_id=-5.0), r"gm_id = -5 is not a positive finite number"),
    (dict(id_w=0.0), r"id_w = 0 is not a positive finite number"),
    (dict(gm_id=math.nan), r"gm_id = nan is not a positive finite number"),
    (dict(vgs=math.nan), r"vgs = nan is not a positive finite number"),
])
def test_bias_that_is_not_positive_stops(table, bias, message):
    with pytest.raises(lookup.TableError, match=message):
        table.point(0.5, 0.9, 0.0, **bias)


@pytest.mark.parametrize("column, message", [(0, "id at or below zero"), (2, "gds at or below zero")])
def test_table_with_a_current_at_zero_stops(tmp_path, column, message):
    path = synthetic.write_table(tmp_path / "t.npz", synthetic.bumps([(0.45, 25)]))
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["dc"][1, 2, 3, 4, column] = 0.0
    with open(path, "wb") as stream:
        np.savez(stream, **arrays)
    with pytest.raises(lookup.TableError, match=message):
        lookup.Table(path, synthetic.KEY)


def test_rebuilt_table_is_read_again(tmp_path):
    synthetic.write_keyed(tmp_path, profile=synthetic.bumps([(0.45, 25)]))
    first = lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.45, root=tmp_path)
    synthetic.write_keyed(tmp_path, profile=synthetic.bumps([(0.45, 20)]))
    again = lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.45, root=tmp_path)
    assert first["gm_id"] == pytest.approx(25, rel=1e-3, abs=0)
    assert again["gm_id"] == pytest.approx(20, rel=1e-3, abs=0)


def test_missing_table_stops(tmp_path):
    with pytest.raises(lookup.TableError, match=r"no table .*nfet_01v8__tt.npz; run gonsa tables"):
        lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=tmp_path)


def test_truncated_table_stops(keyed):
    path = keyed / "nfet_01v8__tt.npz"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(lookup.TableError, match=r"the table .*nfet_01v8__tt.npz is damaged"):
        lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=keyed)


def test_garbled_table_stops(keyed):
    path = keyed / "nfet_01v8__tt.npz"
    path.write_bytes(bytes(range(256)) * 100)
    with pytest.raises(lookup.TableError, match=r"is damaged"):
        lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=keyed)


def test_table_without_its_noise_stops(keyed):
    path = keyed / "nfet_01v8__tt.npz"
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files if name != "noise"}
    with open(path, "wb") as stream:
        np.savez(stream, **arrays)
    with pytest.raises(lookup.TableError, match=r"lacks noise"):
        lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=keyed)


def test_table_of_the_wrong_shape_stops(keyed):
    path = keyed / "nfet_01v8__tt.npz"
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["dc"] = arrays["dc"][:, :, :, :-1]
    with open(path, "wb") as stream:
        np.savez(stream, **arrays)
    with pytest.raises(lookup.TableError, match=r"arrays of the wrong shape"):
        lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=keyed)


def test_table_of_other_models_stops(tmp_path):
    synthetic.write_table(tmp_path / "nfet_01v8__tt.npz", synthetic.bumps([(0.45, 25)]), key="other")
    with pytest.raises(lookup.TableError, match=r"was built from other models, grid or corner"):
        lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=tmp_path)


def test_keyed_table_is_read(keyed):
    assert lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=keyed)["vgs"] == 0.6


def test_unknown_kit_stops(keyed):
    with pytest.raises(lookup.TableError, match=r"no kit nokit under PDK_ROOT"):
        lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=keyed, kit_name="nokit")


def test_unknown_device_and_corner_stop(keyed):
    with pytest.raises(lookup.TableError, match=r"no table is made for the device sky130_fd_pr__nfet_05v0"):
        lookup.lookup("sky130_fd_pr__nfet_05v0", "tt", 0.5, 0.9, vgs=0.6, root=keyed)
    with pytest.raises(lookup.TableError, match=r"unknown corner tt_hot"):
        lookup.lookup("nfet_01v8", "tt_hot", 0.5, 0.9, vgs=0.6, root=keyed)


def test_width_by_hand(keyed):
    point = lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, vgs=0.6, root=keyed)
    width = lookup.width("nfet_01v8", "tt", 0.5, 1e-4, 0.9, vgs=0.6, root=keyed)
    assert width == pytest.approx(1e-4 * synthetic.WIDTH / point["id"], rel=1e-9, abs=0)


def test_width_from_current_density_by_hand(keyed):
    width = lookup.width("nfet_01v8", "tt", 0.5, 1e-9, 0.9, id_w=5e-12, root=keyed)
    assert width == pytest.approx(200, rel=1e-6, abs=0)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan])
def test_width_of_no_current_stops(keyed, current):
    with pytest.raises(lookup.TableError, match=r"the current must be positive"):
        lookup.width("nfet_01v8", "tt", 0.5, current, 0.9, vgs=0.6, root=keyed)


def test_command_line_prints_columns_and_width(keyed, capsys):
    code = lookup.main(["nfet_01v8", "--length", "0.5", "--vds", "0.9", "--gm-id", "12", "--column", "gm_id", "vgs",
                        "--current", "1e-4", "--tables", str(keyed)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[0] == "gm_id = 12"
    assert lines[1].startswith("vgs = ")
    point = lookup.lookup("nfet_01v8", "tt", 0.5, 0.9, gm_id=12, root=keyed)
    assert float(lines[2].removeprefix("width = ")) == pytest.approx(1e-4 / point["id_w"], rel=1e-5, abs=0)


@pytest.mark.parametrize("arguments, message", [
    (["--vds", "1.9", "--vgs", "0.6"], "gonsa lookup: vds = 1.9 V is outside"),
    (["--vds", "0.9", "--vgs", "0.6", "--column", "gain"], "gonsa lookup: no column gain"),
    (["--vds", "0.9", "--vgs", "0.6", "--current", "0"], "gonsa lookup: the current must be positive"),
    (["--vds", "0.9", "--vgs", "0.6", "--kit", "nokit"], "gonsa lookup: no kit nokit"),
])
def test_command_line_errors_stop(keyed, arguments, message):
    with pytest.raises(SystemExit) as stop:
        lookup.main(["nfet_01v8", "--length", "0.5", "--tables", str(keyed)] + arguments)
    assert str(stop.value).startswith(message)


def test_plots_are_drawn(keyed):
    paths = plot_tables(keyed, ["nfet_01v8"], ["tt"])
    assert sorted(path.name for path in paths) == [
        "nfet_01v8__tt__ft.png", "nfet_01v8__tt__gm_gds.png", "nfet_01v8__tt__gm_id.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_of_a_missing_table_stop(tmp_path):
    with pytest.raises(lookup.TableError, match=r"no table"):
        plot_tables(tmp_path, ["nfet_01v8"], ["tt"])


def test_current_density_just_past_either_end_stops(table):
    low = table.point(0.5, 0.9, 0.0, vgs=0.0)["id_w"]
    high = table.point(0.5, 0.9, 0.0, vgs=1.8)["id_w"]
    assert table.point(0.5, 0.9, 0.0, id_w=high * 0.999)["vgs"] < 1.8
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(lookup.TableError, match=r"ID/W = .* is outside"):
            table.point(0.5, 0.9, 0.0, id_w=outside)
