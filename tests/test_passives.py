import json
import re
from pathlib import Path

import pytest

from cases import passives as cases
from gonsa import kit
from gonsa.passives import measure
from gonsa.passives.measure import build_passives
from gonsa.passives.values import CORNERS, RESISTORS, TEMPS, VALUES, Passives, PassivesError, kit_limits, values

ROOT = Path(__file__).resolve().parents[1]
PASSIVES = ROOT / "build" / "passives"
KINDS = list(RESISTORS)


def quiet(line):
    pass


@pytest.fixture(scope="module")
def measured():
    # CI has run make tables before; this measures the passives if they are missing
    build_passives(PASSIVES, report=quiet)
    return values(PASSIVES)


def copied(tmp_path, text):
    (tmp_path / VALUES).write_text(text)
    return tmp_path


def kit_parameter(name, file):
    text = (kit.library().parent / "continuous" / file).read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+\d.eE]+)\+corner_factor", text, re.MULTILINE)
    assert match, f"{name} is not in {file}"
    return float(match.group(1))


def test_direct_run_at_hh_and_85_c(measured, tmp_path):
    # neither 7.3 um nor 7 x 13 um is among the fitted geometries
    ohms, farads = cases.direct_run(tmp_path, "hh", 85.0, "xhigh_po_0p35", 7.3, 7.0, 13.0)
    assert measured.resistance("xhigh_po_0p35", 7.3, "high", 85.0) == pytest.approx(ohms, rel=0.005, abs=0)
    assert measured.capacitance(7.0, 13.0, "high", 85.0) == pytest.approx(farads, rel=0.01, abs=0)


def test_xhigh_and_mim_by_hand_at_tt(measured):
    # the model narrows the drawn 0.35 um to 0.35 - 0.056 - 0.0672 (0.69 - 0.35) = 0.271 um, the last term for
    # current crowding below 0.69 um, and shortens the body by 0.0592 um, so rs L / W on the drawn width falls 22%
    # short; the hand figure takes the model's effective sizes and its two heads of 188.2 / (weff + 1.41) Ohm each.
    # What is left is under 0.1%: the heads' tc between the model's 25 C and 27 C, and the voltage coefficient at
    # 0.1 V. The body's own tc would take 0.5% more, but ngspice drops it (see gonsa/passives/values.py).
    sheet = kit_parameter("sw_sky130_fd_pr__res_xhigh_po_rs", "parameters_res_nom.spice")
    assert sheet == 2000.0
    length, width = 10.0, 0.35
    effective = width - 0.056 - 0.0672 * (0.69 - width)
    hand = sheet * (length - 0.0592) / effective + 2 * 188.2 / (effective + 1.41)
    assert measured.resistance("xhigh_po_0p35", length, "nominal", 27.0) == pytest.approx(hand, rel=1e-3, abs=0)

    # the capacitor widens each side by dw and has no temperature coefficient
    area = kit_parameter("sw_cap_mim_ca", "parameters_cap_nom.spice")
    widening = kit_parameter("sw_cap_mim_dw", "parameters_cap_nom.spice") * 1e6
    hand = area * (10.0 + widening) * (20.0 + widening)
    for temp in TEMPS:
        assert measured.capacitance(10.0, 20.0, "nominal", temp) == pytest.approx(hand, rel=1e-6, abs=0)


@pytest.mark.parametrize("kind", KINDS)
def test_corners_in_order_at_27_c(measured, kind):
    high, nominal, low = (measured.resistance(kind, 10.0, corner, 27.0) for corner in ("high", "nominal", "low"))
    assert high > nominal > low


def test_mim_corners_in_order_at_27_c(measured):
    high, nominal, low = (measured.capacitance(10.0, 10.0, corner, 27.0) for corner in ("high", "nominal", "low"))
    assert high > nominal > low


def test_measured_temperatures_return_the_measured_values(measured):
    data = json.loads((PASSIVES / VALUES).read_text())
    figures = data["resistors"]["high_po_0p35"]["corners"]["nominal"]
    assert len(set(row[1] for row in figures["measured"])) == 3
    for index, temp in enumerate(TEMPS):
        value = measured.resistance("high_po_0p35", 20.0, "nominal", temp)
        assert value == pytest.approx(figures["measured"][index][1], rel=1e-9, abs=0)


@pytest.fixture(scope="module")
def fake(tmp_path_factory):
    pdk_root = cases.fake_kit(tmp_path_factory.mktemp("pdk"))
    root = tmp_path_factory.mktemp("fake")
    build_passives(root, pdk_root=str(pdk_root), report=quiet)
    return values(root, pdk_root=str(pdk_root))


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0, 50.0, -3.5])
def test_fake_kit_follows_its_quadratic_in_temperature(fake, temp):
    # three unequal values at the measured temperatures, and a quadratic between them
    for kind in KINDS:
        for corner, section in CORNERS.items():
            expected = cases.fake_resistance(kind, 12.0, section, temp)
            assert fake.resistance(kind, 12.0, corner, temp) == pytest.approx(expected, rel=1e-9, abs=0)


def test_fake_kit_gives_its_capacitor_terms(fake):
    expected = 1.1 * (cases.FAKE_AREA * 6 * 9 + cases.FAKE_EDGE * 2 * 15 + cases.FAKE_CORNER)
    assert fake.capacitance(6.0, 9.0, "high", 60.0) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("scales", [{"tt": 1.0, "hh": 0.9, "ll": 1.1}, {"tt": 1.0, "hh": 1.1, "ll": 1.2},
                                    {"tt": 1.0, "hh": 0.95, "ll": 0.9}])
def test_swapped_corners_stop(tmp_path, scales):
    pdk_root = cases.fake_kit(tmp_path / "pdk", scales=scales)
    with pytest.raises(PassivesError, match=r"is not above the (nominal|low) corner"):
        build_passives(tmp_path / "out", pdk_root=str(pdk_root), report=quiet)
    assert not (tmp_path / "out" / VALUES).exists()


def test_negative_resistance_stops(tmp_path):
    pdk_root = cases.fake_kit(tmp_path / "pdk", scales={"tt": 1.0, "hh": -1.1, "ll": 0.9})
    with pytest.raises(PassivesError, match=r"the passive measurement at hh, -?\d+ C: sky130_fd_pr__res_\w+ of "
                                            r"L = 2 um measures -[\d.]+ Ohm"):
        build_passives(tmp_path / "out", pdk_root=str(pdk_root), report=quiet)
    assert not (tmp_path / "out" / VALUES).exists()


def test_kit_without_the_capacitor_limits_stops(tmp_path):
    pdk_root = cases.fake_kit(tmp_path / "pdk", mim_limits=None)
    with pytest.raises(PassivesError, match=r"sky130A\.tcl has no defaults for sky130_fd_pr__cap_mim_m3_1"):
        build_passives(tmp_path / "out", pdk_root=str(pdk_root), report=quiet)


def test_kit_limits_of_the_real_kit():
    limits = kit_limits()
    assert limits["mim"] == {"wmin": 2.0, "wmax": 30.0, "lmin": 2.0, "lmax": 30.0}
    for kind, resistor in RESISTORS.items():
        assert limits[kind] == {"wmin": resistor.width, "wmax": resistor.width, "lmin": 0.5, "lmax": None}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("length, corner, temp", [(12.345, "nominal", 27.0), (0.5, "low", -20.0),
                                                  (187.005, "high", 85.0), (3.14, "high", 40.0)])
def test_length_for_its_own_resistance(measured, kind, length, corner, temp):
    assert measured.length_for(kind, measured.resistance(kind, length, corner, temp), corner, temp) == length


@pytest.mark.parametrize("kind", KINDS)
def test_shortest_length(measured, kind):
    shortest = measured.resistance(kind, 0.5)
    per_length = (measured.resistance(kind, 1.0) - shortest) / 0.5
    assert measured.length_for(kind, shortest) == 0.5
    with pytest.raises(PassivesError, match=rf"{kind} needs 0.495 um for [\d.]+ Ohm at the nominal corner and 27 C, "
                                            rf"below the kit's shortest, 0.5 um"):
        measured.length_for(kind, shortest - 0.005 * per_length)
    with pytest.raises(PassivesError, match=rf"the length 0.495 um of {kind} is below the kit's shortest"):
        measured.resistance(kind, 0.495)


def test_side_for_its_own_capacitance(measured):
    for side in (2.0, 12.345, 30.0):
        assert measured.side_for(measured.capacitance(side, side, "high", 85.0), "high", 85.0) == side


def test_side_just_past_the_largest_fails(measured):
    largest = measured.capacitance(30.0, 30.0)
    assert measured.side_for(largest * 1.0001) == 30.0
    with pytest.raises(PassivesError, match=r"a square MIM capacitor of [\de.-]+ F needs a side of 30.015 um at the "
                                            r"nominal corner and 27 C, above the kit's largest width, 30 um"):
        measured.side_for(largest * 1.001)
    with pytest.raises(PassivesError, match=r"the length 30.005 um of the MIM capacitor is above the kit's largest"):
        measured.capacitance(10.0, 30.005)
    with pytest.raises(PassivesError, match=r"the width 1.995 um of the MIM capacitor is below the kit's least"):
        measured.capacitance(1.995, 10.0)


@pytest.mark.parametrize("temp", [85.001, -20.001])
def test_temperature_outside_the_measured_ones_fails(measured, temp):
    with pytest.raises(PassivesError, match=rf"{temp:g} C is outside the measured temperatures \(-20 to 85 C\)"):
        measured.resistance("high_po_0p35", 10.0, "nominal", temp)
    with pytest.raises(PassivesError, match=r"outside the measured temperatures"):
        measured.side_for(1e-12, "low", temp)


@pytest.mark.parametrize("call, message", [
    (lambda p: p.resistance("xhigh_po_0p69", 10.0), r"unknown resistor kind xhigh_po_0p69; the kinds are "
                                                     r"xhigh_po_0p35, high_po_0p35, high_po_5p73"),
    (lambda p: p.length_for("nokind", 1e4), r"unknown resistor kind nokind"),
    (lambda p: p.resistance("high_po_0p35", 10.0, "tt"), r"unknown corner tt; the corners are nominal, high, low"),
    (lambda p: p.capacitance(10.0, 10.0, "ss"), r"unknown corner ss"),
    (lambda p: p.resistance("high_po_0p35", 0.0), r"the length of high_po_0p35 must be positive, not 0 um"),
    (lambda p: p.resistance("high_po_5p73", -3.0), r"the length of high_po_5p73 must be positive, not -3 um"),
    (lambda p: p.capacitance(0.0, 10.0), r"the width of the MIM capacitor must be positive, not 0 um"),
    (lambda p: p.capacitance(10.0, -1.0), r"the length of the MIM capacitor must be positive, not -1 um"),
    (lambda p: p.length_for("xhigh_po_0p35", -1e3), r"the resistance must be positive, not -1000 Ohm"),
    (lambda p: p.length_for("xhigh_po_0p35", 100.0), r"xhigh_po_0p35 needs 0.04 um for 100 Ohm at the nominal "
                                                     r"corner and 27 C, below the kit's shortest, 0.5 um"),
    (lambda p: p.length_for("high_po_0p35", 100.0, "low"), r"high_po_0p35 needs -0.87 um for 100 Ohm at the low "
                                                           r"corner and 27 C, not a positive length"),
    (lambda p: p.side_for(0.0), r"the capacitance must be positive, not 0 F"),
])
def test_bad_questions_fail(measured, call, message):
    with pytest.raises(PassivesError, match=message):
        call(measured)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PassivesError, match=rf"no passive values {tmp_path}/values.json; run gonsa passives"):
        values(tmp_path)


def test_garbled_file_fails(measured, tmp_path):
    text = (PASSIVES / VALUES).read_text()
    copied(tmp_path, text[:len(text) // 2])
    with pytest.raises(PassivesError, match=r"the passive values .*values.json are garbled"):
        values(tmp_path)


def test_file_with_a_damaged_figure_fails(measured, tmp_path):
    data = json.loads((PASSIVES / VALUES).read_text())
    data["resistors"]["high_po_5p73"]["corners"]["low"]["per_length"][1] = "garbage"
    copied(tmp_path, json.dumps(data))
    with pytest.raises(PassivesError, match=r"holds a garbled resistors.high_po_5p73.corners.low.per_length"):
        values(tmp_path)
    data = json.loads((PASSIVES / VALUES).read_text())
    del data["capacitor"]["corners"]["high"]
    copied(tmp_path, json.dumps(data))
    with pytest.raises(PassivesError, match=r"lacks capacitor.corners.high"):
        values(tmp_path)


def test_file_of_another_key_fails(measured, tmp_path):
    data = json.loads((PASSIVES / VALUES).read_text())
    data["key"] = "0" * 64
    copied(tmp_path, json.dumps(data))
    with pytest.raises(PassivesError, match=r"were measured on other models or geometries"):
        values(tmp_path)


def test_file_of_swapped_corners_fails(measured, tmp_path):
    data = json.loads((PASSIVES / VALUES).read_text())
    corners = data["capacitor"]["corners"]
    corners["high"], corners["low"] = corners["low"], corners["high"]
    with pytest.raises(PassivesError, match=r"the MIM capacitor at the high corner \(hh\) is not above"):
        Passives(data, "swapped")


def test_second_build_simulates_nothing(measured, fake_path):
    fake_path("exit 1\n")
    lines = []
    assert build_passives(PASSIVES, report=lines.append) == PASSIVES / VALUES
    assert lines == [f"passives: up to date in {PASSIVES / VALUES}"]


def test_failed_run_stops_and_names_its_log(tmp_path, fake_path):
    fake_path("echo fake run\nexit 3\n")
    with pytest.raises(PassivesError, match=r"^the passive measurement at (tt|hh|ll), -?\d+ C: ngspice exited with 3, "
                                            r"see .*runs/(tt|hh|ll)__-?\d+/passives\.log$") as stop:
        build_passives(tmp_path, report=quiet)
    assert "table" not in str(stop.value).split(", see ")[0]
    assert not (tmp_path / VALUES).exists()
    with pytest.raises(SystemExit) as stop:
        measure.main(["--out", str(tmp_path)])
    assert str(stop.value).startswith("gonsa passives: the passive measurement at ")


def test_failed_run_outside_the_pool_is_a_passive_error(tmp_path, fake_path):
    fake_path("echo fake run\nexit 3\n")
    with pytest.raises(PassivesError, match=r"^ngspice exited with 3, see .*runs/tt__27/passives\.log$") as stop:
        measure.measure("tt", 27.0, tmp_path, str(kit.library()))
    assert type(stop.value) is PassivesError


def test_error_in_the_log_stops(tmp_path, fake_path):
    fake_path("echo 'Error: unknown subckt: xr0_0 r0_0 0 0 sky130_fd_pr__res_xhigh_po_0p35'\nexit 0\n")
    with pytest.raises(PassivesError, match=r"ngspice reported 'Error: unknown subckt"):
        build_passives(tmp_path, report=quiet)
    assert not (tmp_path / VALUES).exists()


def test_run_without_raw_file_stops(tmp_path, fake_path):
    fake_path("exit 0\n")
    with pytest.raises(PassivesError, match=r"no raw file .*op\.raw; see .*passives\.log"):
        build_passives(tmp_path, report=quiet)


def test_missing_ngspice_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PassivesError, match=r"ngspice is not on PATH"):
        build_passives(tmp_path, report=quiet)


def test_unknown_kit_stops(tmp_path):
    with pytest.raises(kit.KitError, match=r"no kit nokit under PDK_ROOT"):
        build_passives(tmp_path, kit_name="nokit", report=quiet)
    with pytest.raises(SystemExit) as stop:
        measure.main(["--out", str(tmp_path), "--kit", "nokit"])
    assert str(stop.value).startswith("gonsa passives: no kit nokit under PDK_ROOT")
