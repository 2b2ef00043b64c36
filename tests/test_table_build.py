from pathlib import Path

import numpy as np
import pytest

from gonsa import kit
from gonsa.ngspice import run_ngspice
from gonsa.rawfile import device_name
from gonsa.tables import build
from gonsa.tables.build import build_tables
from gonsa.tables.grid import GRID, Grid, TableBuildError, even_runs, instance_parameters, table_key, unit_geometry

ROOT = Path(__file__).resolve().parents[1]
TINY = Grid(vgs_mv=tuple(range(0, 1801, 300)), vds_mv=(100, 900, 1700), vsb_mv=(0, 600, 1200),
            noise_vgs_mv=(600, 900, 1200), noise_vds_mv=(900,), noise_vsb_mv=(0,))


def quiet(line):
    pass


def build_tiny(root, report=quiet):
    return build_tables(root, devices=["nfet_01v8"], corners=["tt"], grid=TINY, report=report)


def leftovers(root):
    return sorted(path.name for path in Path(root).glob("*.npz*"))


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    root = tmp_path_factory.mktemp("tiny")
    lines = []
    paths = build_tiny(root, report=lines.append)
    return root, paths, lines


def test_tiny_build_writes_one_table_with_progress(tiny):
    root, paths, lines = tiny
    assert paths == [root / "nfet_01v8__tt.npz"]
    assert lines[0] == f"tables: 0 up to date, 1 to build in {root}"
    assert lines[1].startswith("[1/1] nfet_01v8 tt: ")
    assert not (root / "runs" / "nfet_01v8__tt").exists()
    assert leftovers(root) == ["nfet_01v8__tt.npz"]


def test_tiny_build_agrees_with_the_full_table(tiny):
    # the same bias point simulated in two different sweeps gives the same values
    root, paths, _ = tiny
    full = np.load(build_tables(ROOT / "build" / "tables", devices=["nfet_01v8"], corners=["tt"], report=quiet)[0])
    small = np.load(paths[0])
    assert list(small["dc_columns"]) == list(full["dc_columns"])
    for vsb, vds, vgs in ((0.6, 0.9, 0.9), (0.0, 1.7, 1.5), (1.2, 0.1, 0.6)):
        assert small_index(small, vsb, vds, vgs) == pytest.approx(full_index(full, vsb, vds, vgs), rel=1e-4, abs=1e-21)
    for vgs in (0.6, 0.9, 1.2):
        a = small["noise"][:, 0, 0, list(small["noise_vgs"]).index(vgs)]
        b = full["noise"][:, 0, list(full["noise_vds"]).index(0.9), list(full["noise_vgs"]).index(vgs)]
        assert a == pytest.approx(b, rel=1e-4, abs=0)


def small_index(table, vsb, vds, vgs):
    return table["dc"][:, list(table["vsb"]).index(vsb), list(table["vds"]).index(vds), list(table["vgs"]).index(vgs)]


def full_index(table, vsb, vds, vgs):
    nearest = [int(np.argmin(abs(table[axis] - value))) for axis, value in (("vsb", vsb), ("vds", vds), ("vgs", vgs))]
    return table["dc"][:, nearest[0], nearest[1], nearest[2]]


def test_second_build_simulates_nothing(tiny, fake_path):
    root, paths, _ = tiny
    fake_path("exit 1\n")
    lines = []
    assert build_tiny(root, report=lines.append) == paths
    assert lines == [f"tables: 1 up to date, 0 to build in {root}"]


def test_damaged_table_with_a_readable_key_is_built_again(tiny, tmp_path, fake_path):
    root, paths, _ = tiny
    data = bytearray(paths[0].read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    (tmp_path / "nfet_01v8__tt.npz").write_bytes(bytes(data))
    fake_path("exit 1\n")
    lines = []
    with pytest.raises(TableBuildError, match=r"^the table of nfet_01v8 at tt: ngspice exited with 1, "
                                              r"see .*dc\.log$"):
        build_tiny(tmp_path, report=lines.append)
    assert lines[0] == f"tables: 0 up to date, 1 to build in {tmp_path}"


def test_stale_table_is_built_again(tmp_path, fake_path):
    (tmp_path / "nfet_01v8__tt.npz").write_bytes(b"stale")
    fake_path("exit 1\n")
    with pytest.raises(TableBuildError, match=r"^the table of nfet_01v8 at tt: ngspice exited with 1, "
                                              r"see .*dc\.log$"):
        build_tiny(tmp_path)


def test_failed_run_names_its_log_and_leaves_no_table(tmp_path, fake_path):
    (tmp_path / "nfet_01v8__ss_hot.npz.partial").write_bytes(b"left by a killed build")
    fake_path("echo fake run\nexit 3\n")
    with pytest.raises(TableBuildError, match=r"ngspice exited with 3, see .*runs/nfet_01v8__tt/dc\.log"):
        build_tiny(tmp_path)
    assert leftovers(tmp_path) == []
    assert (tmp_path / "runs" / "nfet_01v8__tt" / "dc.log").read_text() == "fake run\n"


def test_failed_run_outside_the_pool_is_a_table_error(tmp_path, fake_path):
    fake_path("echo fake run\nexit 3\n")
    with pytest.raises(TableBuildError, match=r"^ngspice exited with 3, see .*dc\.log$") as stop:
        run_ngspice("* deck\n.end\n", tmp_path, "dc", TableBuildError)
    assert type(stop.value) is TableBuildError


def test_run_without_raw_file_stops(tmp_path, fake_path):
    fake_path("exit 0\n")
    with pytest.raises(TableBuildError, match=r"no raw file .*dc_0_0\.raw; see .*dc\.log"):
        build_tiny(tmp_path)
    assert leftovers(tmp_path) == []


def test_garbled_raw_file_stops(tmp_path, fake_path):
    fake_path("for k in 0 1 2; do echo garbage > dc_${k}_0.raw; done\n")
    with pytest.raises(TableBuildError, match=r"unparsed header line: garbage; see .*dc\.log"):
        build_tiny(tmp_path)
    assert leftovers(tmp_path) == []


def test_error_in_the_log_stops(tmp_path, fake_path):
    fake_path("echo 'Error: no such vector v(g)'\nexit 0\n")
    with pytest.raises(TableBuildError, match=r"ngspice reported 'Error: no such vector v\(g\)', see .*dc\.log"):
        build_tiny(tmp_path)


def test_truncated_raw_file_stops(tiny, tmp_path, fake_path):
    # a real sweep cut short, as a run killed while writing leaves it
    root, _, _ = tiny
    real = build_tiny_raw(root, tmp_path)
    fake_path(f"for k in 0 1 2; do head -c {len(real) - 100} {tmp_path / 'real.raw'} > dc_${{k}}_0.raw; done\n")
    with pytest.raises(TableBuildError, match=r"is truncated.*; see .*dc\.log"):
        build_tiny(tmp_path / "out")
    assert leftovers(tmp_path / "out") == []


def build_tiny_raw(root, tmp_path):
    device = kit.device("nfet_01v8")
    corner = kit.corner("tt")
    run_dir = tmp_path / "real"
    run_dir.mkdir()
    run_ngspice(build.dc_deck(device, corner, TINY, kit.library()), run_dir, "dc")
    data = (run_dir / "dc_0_0.raw").read_bytes()
    (tmp_path / "real.raw").write_bytes(data)
    return data


def patched(data, vector, value):
    """A binary raw file with the first point of one vector replaced."""
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    lines = data[:header_end].decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [device_name(line.split()[1].lower()) for line in lines[start:start + count]]
    offset = header_end + 8 * names.index(vector)
    return data[:offset] + np.float64(value).tobytes() + data[offset + 8:]


@pytest.mark.parametrize("vector", ["@m.x0.msky130_fd_pr__nfet_01v8[id]", "@m.x0.msky130_fd_pr__nfet_01v8[gds]"])
def test_current_at_zero_stops(tiny, tmp_path, fake_path, vector):
    real = build_tiny_raw(tiny[0], tmp_path)
    (tmp_path / "zero.raw").write_bytes(patched(real, vector, 0.0))
    fake_path(f"for k in 0 1 2; do cp {tmp_path / 'zero.raw'} dc_${{k}}_0.raw; done\n")
    name = vector[vector.index("[") + 1:-1]
    with pytest.raises(TableBuildError, match=rf"the dc sweep holds {name} at or below zero; see .*dc\.log"):
        build_tiny(tmp_path / "out")
    assert leftovers(tmp_path / "out") == []


def test_sweep_runs_follow_the_steps():
    assert even_runs((10, 20, 30, 100, 150, 200)) == [(10, 20, 30), (100, 150, 200)]
    assert even_runs(GRID.vds_mv) == [tuple(range(10, 101, 10)), tuple(range(150, 1801, 50))]
    assert even_runs((10, 20, 40)) == [(10, 20), (40,)]


def test_missing_ngspice_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TableBuildError, match=r"ngspice is not on PATH"):
        build_tiny(tmp_path)


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(kit.KitError, match=r"no kit nokit under PDK_ROOT"):
        build_tables(tmp_path, devices=["nfet_01v8"], corners=["tt"], grid=TINY, kit_name="nokit", report=quiet)


def test_command_line_names_the_unknown_kit(tmp_path):
    with pytest.raises(SystemExit) as stop:
        build.main(["--out", str(tmp_path), "--devices", "nfet_01v8", "--corners", "tt", "--kit", "nokit"])
    assert str(stop.value).startswith("gonsa tables: no kit nokit under PDK_ROOT")


@pytest.mark.parametrize("grid, message", [
    (Grid(vgs_mv=(0, 25, 75)), r"the vgs grid must be evenly spaced"),
    (Grid(vds_mv=(100,)), r"the vds grid must have two or more rising points"),
    (Grid(vds_mv=(100, 50)), r"the vds grid must have two or more rising points"),
    (Grid(vds_mv=(50, 100, 200), noise_vds_mv=(50,)),
     r"the vds grid must be made of evenly spaced runs of two or more points"),
    (Grid(noise_vsb_mv=(0, 100)), r"noise vsb points \[100\] mV are not on the vsb grid"),
])
def test_uneven_or_mismatched_grid_stops(tmp_path, grid, message):
    with pytest.raises(TableBuildError, match=message):
        build_tables(tmp_path, devices=["nfet_01v8"], corners=["tt"], grid=grid, report=quiet)


def test_unit_parameters_by_hand():
    # two fingers of 5 um: drain strips of 0.29 um at both ends, one source strip between
    assert instance_parameters(0.5, unit_geometry()) == \
        "w=10 l=0.5 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58"


def test_pfet_deck_sweeps_below_ground():
    deck = build.dc_deck(kit.device("pfet_01v8"), kit.corner("tt"), TINY, "models.lib")
    assert "dc vg 0.0000 -1.8000 -0.3000 vd -0.1000 -1.7000 -0.8000" in deck
    assert "alter vb dc = 1.2000" in deck


def test_key_follows_models_corner_temperature_and_grid():
    device = kit.device("nfet_01v8")
    base = table_key(device, kit.corner("ss_hot"), TINY, "models")
    assert table_key(device, kit.corner("ss_hot"), TINY, "models") == base
    assert table_key(device, kit.corner("ss_cold"), TINY, "models") != base
    assert table_key(device, kit.corner("ff_hot"), TINY, "models") != base
    assert table_key(device, kit.corner("ss_hot"), Grid(), "models") != base
    assert table_key(device, kit.corner("ss_hot"), TINY, "other models") != base
    assert table_key(kit.device("pfet_01v8"), kit.corner("ss_hot"), TINY, "models") != base


def test_models_hash_covers_the_process_section():
    files = kit.section_files(process="tt")
    assert files[0] == kit.library()
    assert any("tt" in path.name for path in files[1:])
    assert kit.models_hash(process="tt") != kit.models_hash(process="ss")
    with pytest.raises(kit.KitError, match=r"has no section nokit"):
        kit.section_files(process="nokit")
