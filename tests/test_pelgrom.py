import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import put_on_path
from cases.pelgrom import direct_sweep, equal_current_shifts, fake_ngspice, two_point, write_coefficients
from gonsa import kit, pelgrom
from gonsa.ngspice import run_ngspice
from gonsa.pelgrom import PLAN, PelgromError
from gonsa.rawfile import read_raw
from gonsa.tables.build import build_tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"

DIRECT_SEED = 4242

# the device and length of the input pair, and a long sink device; both at the 10 um unit of the tables
DIRECT = [("pfet_01v8_lvt", 0.35), ("nfet_01v8", 2.0)]
UNIT_WIDTH = 10.0


def quiet(line):
    pass


@pytest.fixture(scope="module")
def tables():
    # make tables has built the set already in CI; this builds what is missing
    build_tables(TABLES, report=quiet)
    return TABLES


@pytest.fixture(scope="module")
def tasks(tables):
    return {(task.get("device"), task.get("length")): task for task in pelgrom.tasks(PLAN, tables)}


@pytest.fixture(scope="module")
def measured(tasks, tmp_path_factory):
    """The build's own run of each direct case, with the build's seed."""
    records = {}
    for device, length in DIRECT:
        task = tasks[(device, length)]
        run_dir = tmp_path_factory.mktemp(task["run"])
        (run_dir / ".spiceinit").write_text("set num_threads=1\n")
        records[device, length] = pelgrom.measure_fet(kit.device(device), length, PLAN, task["seed"], task["vgs"],
                                                      run_dir, kit.library())
    return records


@pytest.fixture(scope="module")
def direct(measured, tmp_path_factory):
    runs = {}
    for device, length in DIRECT:
        runs[device, length] = direct_sweep(tmp_path_factory.mktemp(f"direct_{device}"), device, length, UNIT_WIDTH,
                                            measured[device, length]["vgs"], DIRECT_SEED)
    return runs


def at_unit(record):
    index = record["widths"].index(UNIT_WIDTH)
    return {name: record[name][index] for name in ("areas", "sigma_vt", "sigma_beta", "correlation", "gm_id")}


@pytest.mark.parametrize("device, length", DIRECT)
def test_coefficient_agrees_with_a_direct_monte_carlo(measured, direct, device, length):
    record = measured[device, length]
    unit = at_unit(record)
    shifts = equal_current_shifts(direct[device, length], record["vgs"][0])
    direct_coefficient = 1e3 * np.std(shifts, ddof=1) * math.sqrt(unit["areas"])
    assert record["a_vt"] == pytest.approx(direct_coefficient, rel=0.15, abs=0)

    # the equal-current shift at the first bias is the threshold shift less the current factor's share,
    # dVT - (dbeta/beta) / (gm/ID), and the two are correlated
    beta_share = 10 * record["a_beta"] / unit["gm_id"][0]
    predicted = math.sqrt(record["a_vt"] ** 2 + beta_share ** 2
                          - 2 * unit["correlation"] * record["a_vt"] * beta_share)
    assert predicted == pytest.approx(direct_coefficient, rel=0.15, abs=0)


def kit_coefficient(name):
    text = (kit.kit_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"^\+\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    assert match, f"{name} is not in models_global.spice"
    return float(match.group(1))


def test_pfet_lvt_by_the_kit_coefficient(measured, direct):
    # models_fet.spice adds sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt * AGAUSS(0, 1, 1) / sqrt(l w mult) to delvto
    # of the pfet_01v8_lvt subcircuit, and models_global.spice sets it to 1.089e-2 V um, so sigma(delvto) sqrt(W L)
    # is 10.89 mV um, the figure of the earlier study; the mismatch models vary nothing else (deltox and mulu0
    # are commented out), yet the current factor fitted from two biases moves with the threshold
    coefficient = 1e3 * kit_coefficient("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")
    assert coefficient == pytest.approx(10.89, rel=1e-9)
    record = measured["pfet_01v8_lvt", 0.35]
    sweep = direct["pfet_01v8_lvt", 0.35]
    area = UNIT_WIDTH * 0.35
    assert 1e3 * np.std(sweep["delvto"], ddof=1) * math.sqrt(area) == pytest.approx(coefficient, rel=0.10, abs=0)

    # the threshold in the device's sense moves by the polarity times delvto
    shift = sweep["polarity"] * sweep["delvto"]
    shift = shift - shift.mean()

    # the drain current follows a delvto step with a threshold shift of about 0.99 of it and a current-factor
    # shift of about 1.2 % a 10 mV in the same direction, instance by instance
    threshold, beta = pelgrom.separate(*two_point(sweep, record["vgs"]))
    assert np.polyfit(shift, threshold, 1)[0] == pytest.approx(0.99, abs=0.01)
    assert np.polyfit(shift, beta, 1)[0] == pytest.approx(1.25, abs=0.1)
    assert min(record["correlation"]) > 0.99

    # so the measured A_VT lies about 1 % under the kit's coefficient, give or take the sampling error of
    # 100 instances at each of four areas
    assert record["a_vt"] == pytest.approx(coefficient, rel=0.10, abs=0)

    # and the shift at equal current at the first bias, near gm/ID = 13, is smaller by the current factor's share
    shifts = equal_current_shifts(sweep, record["vgs"][0])
    assert np.polyfit(shift, shifts, 1)[0] == pytest.approx(0.99 - 1.25 / 13, abs=0.02)


def test_nfet_current_factor_barely_moves(measured):
    # the current factor's share of the equal-current shift, in mV um, at the first bias
    record = measured["nfet_01v8", 2.0]
    share = 10 * record["a_beta"] / at_unit(record)["gm_id"][0]
    assert share < 0.02 * record["a_vt"]


def resistor_by_hand(length):
    """Value and relative sigma of one res_high_po_5p73 from models_resistors.spice and models_global.spice:
    a body of 325 Ohm/sq over (L + 0.247) by weff and one head of 345.8312 Ohm um over weff + 0.1558, weff being
    5.73 - 0.001 um; the body varies by sw_mm_..._res_high_po / sqrt(w l), the head by
    sw_mm_..._res_generic_po_head / sqrt(w)."""
    width = 5.73
    effective = width - 0.001
    head = 345.8312 / (effective + 0.1558)
    body = 325.0 * (length + 0.247) / effective
    total = head + body
    body_sigma = kit_coefficient("sw_mm_sky130_fd_pr__res_high_po") / math.sqrt(width * length)
    head_sigma = kit_coefficient("sw_mm_sky130_fd_pr__res_generic_po_head") / math.sqrt(width)
    return total, math.hypot(body / total * body_sigma, head / total * head_sigma)


def test_resistor_by_hand(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    record = pelgrom.measure_resistor(PLAN, 7, tmp_path, kit.library())
    for index in (0, len(PLAN.resistor_lengths) - 1):
        resistance, relative = resistor_by_hand(PLAN.resistor_lengths[index])
        assert record["resistance"][index] == pytest.approx(resistance, rel=0.005, abs=0)
        assert record["sigma"][index] == pytest.approx(100 * relative, rel=0.10, abs=0)
    assert record["a_r"] == pytest.approx(pelgrom.fit(record["areas"], record["sigma"]), rel=1e-12)


def test_seed_in_the_deck_fixes_the_draws(tmp_path, tasks):
    # the same seed gives the same draws, another seed others
    small = replace(PLAN, instances=5, widths=(2.0, 20.0))
    device = kit.device("pfet_01v8_lvt")
    vgs = tasks["pfet_01v8_lvt", 0.35]["vgs"]
    currents = []
    for number, seed in enumerate((11, 11, 12)):
        run_dir = tmp_path / f"run{number}"
        run_dir.mkdir()
        (run_dir / ".spiceinit").write_text("set num_threads=1\n")
        log = run_ngspice(pelgrom.fet_deck(device, 0.35, small, seed, vgs, kit.library()), run_dir, "pelgrom")
        plot = read_raw(run_dir / "pelgrom.raw")[-1]
        currents.append(np.array([plot[f"i(vd{index})"] for index in range(10)]))
        assert log.is_file()
    assert np.array_equal(currents[0], currents[1])
    assert np.max(np.abs(currents[2] / currents[0] - 1)) > 1e-3


def test_fit_gives_back_the_coefficient():
    areas = np.array([0.7, 3.5, 7.0, 14.0])
    assert pelgrom.fit(areas, 10.89 / np.sqrt(areas)) == pytest.approx(10.89, rel=1e-12)

    # one sigma 10 % high, first at the smallest area and then at the greatest, moves the fit by about 2.5 %
    for index in (0, -1):
        sigmas = 10.89 / np.sqrt(areas)
        sigmas[index] *= 1.1
        assert pelgrom.fit(areas, sigmas) == pytest.approx(10.89 * 1.025, rel=0.005)
        assert pelgrom.misfit(areas, sigmas, pelgrom.fit(areas, sigmas)) == pytest.approx(0.075, abs=0.005)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_fit_stops_on_a_sigma_that_is_not_finite_and_positive(bad):
    with pytest.raises(PelgromError, match=r"the sigmas \(.*\) must be finite and positive"):
        pelgrom.fit([1.0, 4.0], [1.0, bad])


@pytest.mark.parametrize("values, shown", [
    ([1.5, 1.5, 1.5], "0"),
    ([1.5, float("nan"), 1.6], "nan"),
    ([1.5, float("inf"), 1.6], "nan"),
])
def test_spread_of_zero_or_nan_stops(values, shown):
    with pytest.raises(PelgromError, match=rf"the sigma of the threshold of x is {shown}; see run\.log"):
        pelgrom.sigma(np.array(values), "the threshold of x", "run.log")
    assert pelgrom.sigma(np.array([1.5, 1.6]), "the threshold of x", "run.log") > 0


def ekv(gate, threshold, beta, slope_factor=1.3, thermal=0.02585):
    """Current and gm of a device that follows the EKV interpolation from weak to strong inversion."""
    x = (gate - threshold) / (2 * slope_factor * thermal)
    soft = np.log1p(np.exp(x))
    current = beta * soft ** 2
    gm = beta * 2 * soft * (1 / (1 + np.exp(-x))) / (2 * slope_factor * thermal)
    return current, gm


@pytest.mark.parametrize("sense", [1, -1])
def test_separation_of_synthetic_devices(sense):
    rng = np.random.default_rng(5)
    threshold = sense * rng.normal(0, 0.01, 300)
    beta = np.exp(sense * rng.normal(0, 0.02, 300))
    gates = np.array([0.42, 0.55])
    current, gm = ekv(gates[None, :], 0.4 + threshold[:, None], beta[:, None])
    found_threshold, found_beta = pelgrom.separate(current, gm)
    assert np.max(np.abs(found_threshold - (threshold - threshold.mean()))) < 3e-4
    assert np.max(np.abs(found_beta - (np.log(beta) - np.log(beta).mean()))) < 3e-3
    assert np.std(found_threshold, ddof=1) == pytest.approx(np.std(threshold, ddof=1), rel=0.02)
    assert np.std(found_beta, ddof=1) == pytest.approx(np.std(np.log(beta), ddof=1), rel=0.02)


@pytest.mark.parametrize("gap, passes", [(2.01, True), (1.99, False)])
def test_separation_needs_gm_id_to_fall(gap, passes):
    current = np.full((4, 2), 1e-5) * np.array([1.0, 1.01, 0.99, 1.02])[:, None]
    gm = current * np.array([10.0, 10.0 - gap])
    if passes:
        pelgrom.separate(current, gm)
    else:
        with pytest.raises(PelgromError, match=r"gm/ID falls by 1.99 / V from the first gate bias to the second"):
            pelgrom.separate(current, gm)


@pytest.mark.parametrize("changes, message", [
    (dict(widths=(2.0, 15.8)), r"the widths span a factor of 7.9; the areas must span 8 or more"),
    (dict(resistor_lengths=(4.0, 31.6)), r"the resistor_lengths span a factor of 7.9"),
    (dict(widths=(10.0,)), r"the widths must be two or more positive values"),
    (dict(instances=99), r"99 instances an area are too few"),
    (dict(resistor_instances=99), r"99 resistor instances an area are too few"),
    (dict(gm_id=(13.0, 11.1)), r"the two gm/ID targets must fall by 2 / V or more"),
])
def test_plan_past_its_limits_stops(changes, message):
    with pytest.raises(PelgromError, match=message):
        replace(PLAN, **changes).check()


def test_plan_at_its_limits_passes():
    replace(PLAN, widths=(2.0, 16.0), resistor_lengths=(4.0, 32.0), instances=100, resistor_instances=100,
            gm_id=(13.0, 11.0)).check()


def test_reader_returns_a_whole_file(tmp_path):
    path, data = write_coefficients(tmp_path)
    assert pelgrom.coefficients(root=tmp_path) == data


@pytest.mark.parametrize("damage, message", [
    ("missing", r"no Pelgrom coefficients {path}; run gonsa pelgrom"),
    ("garbled", r"the Pelgrom coefficients {path} are garbled \(.*\); run gonsa pelgrom"),
    ("list", r"the Pelgrom coefficients {path} are garbled; run gonsa pelgrom"),
    ("key", r"the Pelgrom coefficients {path} were measured from other models, plan or seed"),
    ("device", r"the Pelgrom coefficients {path} lack nfet_01v8_lvt at L = 0.15 um"),
    ("length", r"the Pelgrom coefficients {path} lack pfet_01v8_lvt at L = 4 um"),
    ("field", r"the Pelgrom coefficients {path} lack pfet_01v8 at L = 1 um"),
    ("lengths", r"the Pelgrom coefficients {path} lack pfet_01v8 at L = 0.15 um"),
    ("resistor", r"the Pelgrom coefficients {path} lack res_high_po_5p73"),
    ("zero", r"the Pelgrom coefficients {path} give a_vt = 0.0 for nfet_01v8 at L = 0.5 um"),
    ("nan", r"the Pelgrom coefficients {path} give a_r = nan for res_high_po_5p73"),
])
def test_reader_names_the_file_of_a_damaged_set(tmp_path, damage, message):
    path, data = write_coefficients(tmp_path)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:-40])
    elif damage == "list":
        path.write_text("[]")
    else:
        if damage == "key":
            data["key"] = "other"
        elif damage == "device":
            del data["devices"]["nfet_01v8_lvt"]
        elif damage == "length":
            del data["devices"]["pfet_01v8_lvt"]["4"]
        elif damage == "lengths":
            data["devices"]["pfet_01v8"] = [1.0]
        elif damage == "field":
            del data["devices"]["pfet_01v8"]["1"]["sigma_vt"]
        elif damage == "resistor":
            data["resistor"] = {}
        elif damage == "zero":
            data["devices"]["nfet_01v8"]["0.5"]["a_vt"] = 0.0
        elif damage == "nan":
            data["resistor"]["res_high_po_5p73"]["a_r"] = float("nan")
        path.write_text(json.dumps(data))
    with pytest.raises(PelgromError, match=message.format(path=re.escape(str(path)))):
        pelgrom.coefficients(root=tmp_path)


def test_reader_names_the_unknown_kit(tmp_path):
    with pytest.raises(kit.KitError, match=r"no kit nokit under PDK_ROOT"):
        pelgrom.coefficients(root=tmp_path, kit_name="nokit")


@pytest.fixture
def fake_modes(tmp_path, monkeypatch):
    def install(mode):
        put_on_path(monkeypatch, fake_ngspice(tmp_path / "bin", mode))
    return install


def test_second_build_simulates_nothing(tmp_path, fake_path, tables):
    _, data = write_coefficients(tmp_path / "out")
    fake_path("exit 1\n")
    lines = []
    assert pelgrom.build(tmp_path / "out", jobs=2, tables=tables, report=lines.append) == data
    assert lines == [f"pelgrom: {tmp_path / 'out' / 'coefficients.json'} is up to date"]
    assert not (tmp_path / "out" / "runs").exists()


def test_other_key_is_measured_again(tmp_path, fake_path, tables):
    write_coefficients(tmp_path / "out", key="other")
    fake_path("echo fake run\nexit 1\n")
    lines = []
    with pytest.raises(PelgromError, match=r"^the Pelgrom measurement of .+: ngspice exited with 1, "
                                           r"see .*/runs/\S+/pelgrom\.log$"):
        pelgrom.build(tmp_path / "out", jobs=2, tables=tables, report=lines.append)
    assert lines == [f"pelgrom: 43 runs to make in {tmp_path / 'out'}"]
    assert json.loads((tmp_path / "out" / "coefficients.json").read_text())["key"] == "other"


def test_failed_run_outside_the_pool_is_a_pelgrom_error(tmp_path, fake_path):
    fake_path("echo fake run\nexit 1\n")
    with pytest.raises(PelgromError, match=r"^ngspice exited with 1, see .*pelgrom\.log$") as stop:
        pelgrom.measure_resistor(PLAN, 1, tmp_path, str(kit.library()))
    assert type(stop.value) is PelgromError


def test_error_in_the_log_stops(tmp_path, fake_path, tables):
    fake_path("echo 'Fatal: Pclm = -0.0026 is not positive.'\nexit 0\n")
    with pytest.raises(PelgromError, match=r": ngspice reported 'Fatal: Pclm = -0.0026 is not positive.', see "):
        pelgrom.build(tmp_path / "out", jobs=2, tables=tables, report=quiet)
    assert not (tmp_path / "out" / "coefficients.json").exists()


def test_run_without_raw_file_stops(tmp_path, fake_path, tables):
    fake_path("exit 0\n")
    with pytest.raises(PelgromError, match=r": no raw file .*pelgrom\.raw; see .*pelgrom\.log"):
        pelgrom.build(tmp_path / "out", jobs=2, tables=tables, report=quiet)


@pytest.mark.parametrize("mode, message", [
    ("equal", r"the sigma of (the threshold of \S+ at W = 2 um, L = [\d.]+ um|\S+res_high_po_(5p73|0p35) at L = 4 um) is 0;"),
    ("nan", r"pelgrom\.raw holds currents at zero or values that are not finite; see "),
    ("short", r"pelgrom\.raw holds values of (399 of 400|1599 of 1600) instances; see "),
])
def test_bad_values_stop_the_build(tmp_path, fake_modes, tables, mode, message):
    fake_modes(mode)
    with pytest.raises(PelgromError, match=message):
        pelgrom.build(tmp_path / "out", jobs=2, tables=tables, report=quiet)
    assert not (tmp_path / "out" / "coefficients.json").exists()


def test_missing_ngspice_stops(tmp_path, monkeypatch, tables):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PelgromError, match=r"ngspice is not on PATH"):
        pelgrom.build(tmp_path / "out", tables=tables, report=quiet)


def test_command_line_names_the_unknown_kit(tmp_path):
    with pytest.raises(SystemExit) as stop:
        pelgrom.main(["--out", str(tmp_path), "--kit", "nokit"])
    assert str(stop.value).startswith("gonsa pelgrom: no kit nokit under PDK_ROOT")


def test_key_follows_models_plan_and_seed():
    base = pelgrom.measurement_key(PLAN, "models")
    assert pelgrom.measurement_key(PLAN, "models") == base
    assert pelgrom.measurement_key(PLAN, "other models") != base
    assert pelgrom.measurement_key(replace(PLAN, seed=2), "models") != base
    assert pelgrom.measurement_key(replace(PLAN, instances=101), "models") != base
    assert pelgrom.measurement_key(replace(PLAN, widths=(2.0, 10.0, 20.0)), "models") != base
    assert pelgrom.measurement_key(replace(PLAN, resistor_lengths=(4.0, 32.0)), "models") != base
