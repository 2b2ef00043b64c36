import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gonsa.csa import benches
from gonsa.csa import schematic as csa_schematic
from gonsa.xschem import symbol_text

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "csa.toml"
LIMITS = ROOT / "signoff" / "csa.limits.toml"
SIZING = ROOT / "build" / "csa" / "sizing.json"
SMALL = {"vocm": 0.94, "currents": {"reference": 2e-5}, "transistors": [], "resistors": [], "capacitors": []}


def spec_copy(folder, *replacements):
    """The project's specification with its limits file by full path and each (old, new) text replaced."""
    text = SPEC.read_text().replace('limits = "signoff/csa.limits.toml"', f'limits = "{LIMITS}"')
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = folder / "csa.toml"
    path.write_text(text)
    return path


def sheet_text(folder, writer, spec, sizing=SMALL):
    (folder / "csa.sym").write_text(symbol_text(csa_schematic.PORTS))
    sheet = benches.Sheet(folder)
    sheet.code("control", writer(sheet, sizing, spec))
    return sheet.text()


def element_value(text, name):
    return re.search(rf'name={name} value="([^"]*)"', text).group(1)


def pwl_points(text, name):
    points = re.fullmatch(r"dc 0 (?:ac 1 )?pwl\((.*)\)", element_value(text, name)).group(1)
    pairs = np.array(points.split(), dtype=float).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def cards(text):
    """The value of each capacitor card of a deck, by its name."""
    lines = [line.split() for line in text.splitlines()]
    return {words[0]: words[3] for words in lines if words and words[0][0] == "C"}


def sizing_copy(folder, **values):
    """The project's sizing with the given specification values, as if it had been made from them."""
    sizing = json.loads(SIZING.read_text())
    sizing["values"].update(values)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


@pytest.fixture(scope="module")
def twenty(tmp_path_factory):
    """Every deck that gonsa benches writes from the project's sizing and a specification with a detector and
    balance capacitor of 20 pF."""
    if not SIZING.is_file():
        pytest.fail(f"no sizing {SIZING}; run make size first")
    folder = tmp_path_factory.mktemp("bench_spec")
    spec = spec_copy(folder, ('cd = "10 pF"', 'cd = "20 pF"'), ('balance = "10 pF"', 'balance = "20 pF"'))
    sizing = sizing_copy(folder, cd=20e-12, balance=20e-12)
    csa_schematic.build(sizing, folder / "schematic")
    benches.main(["--spec", str(spec), "--sizing", str(sizing), "--schematic", str(folder / "schematic"),
                  "--out", str(folder / "benches")])
    return {name: (folder / "benches" / f"{name}.spice").read_text() for name in benches.NAMES + benches.SCHEMATIC}


# capacitors

def test_the_default_specification_is_the_projects():
    assert (ROOT / benches.SPEC).resolve() == SPEC


def test_a_detector_of_20_pf_reaches_every_deck(twenty):
    for name, text in twenty.items():
        assert cards(text)["Cdetector"] == cards(text)["Cbalance"] == "20p", name
        assert cards(text)["Cloadp"] == cards(text)["Cloadn"] == "1p", name
        assert not re.search(r"\b10p\b", text), f"{name} keeps 10p"


@pytest.mark.parametrize("detector, balance", [(20e-12, 15e-12), (15e-12, 20e-12)])
def test_each_input_capacitor_reads_its_own_key(tmp_path, spec, detector, balance):
    unequal = dataclasses.replace(spec, values=dict(spec.values, cd=detector, balance=balance, cl=2e-12))
    text = sheet_text(tmp_path, benches.offset, unequal)
    assert element_value(text, "Cdetector") == f"{detector / 1e-12:g}p"
    assert element_value(text, "Cbalance") == f"{balance / 1e-12:g}p"
    assert element_value(text, "Cloadp") == element_value(text, "Cloadn") == "2p"


def test_a_sizing_made_from_another_detector_stops_the_benches(tmp_path):
    spec = spec_copy(tmp_path, ('cd = "10 pF"', 'cd = "20 pF"'), ('balance = "10 pF"', 'balance = "20 pF"'))
    with pytest.raises(SystemExit, match=r"gonsa benches: the sizing was made with cd = 1e-11, .* gives 2e-11"):
        benches.main(["--spec", str(spec), "--sizing", str(SIZING), "--out", str(tmp_path / "benches")])


def test_a_sizing_without_a_new_key_stops_the_benches(tmp_path):
    sizing = json.loads(SIZING.read_text())
    del sizing["values"]["apd_decay"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(SystemExit, match="made without the specification key apd_decay"):
        benches.main(["--spec", str(SPEC), "--sizing", str(path), "--out", str(tmp_path / "benches")])


def test_a_sizing_with_no_recorded_values_stops_the_benches(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(dict(SMALL, vocm=0.94)))
    with pytest.raises(SystemExit, match="records no specification values"):
        benches.main(["--spec", str(SPEC), "--sizing", str(path), "--out", str(tmp_path / "benches")])


# stimuli

def test_the_shaper_the_injection_and_the_step_follow_the_specification(tmp_path, spec):
    changed = dataclasses.replace(spec, values=dict(spec.values, peaking=50e-9, injection=0.5e-12, step_rise=8e-9))

    # 50 ns over the shaper's 1 pF
    noise = sheet_text(tmp_path, benches.noise, changed)
    assert element_value(noise, "Rshaper1") == element_value(noise, "Rshaper2") == "50000 noisy=0"

    # 7 fC in 8 ns from 10 ns on
    times, currents = pwl_points(noise, "Iq")
    assert times[-2] == pytest.approx(18e-9)
    assert currents.max() == pytest.approx(7e-15 / 8e-9, rel=1e-5)

    pulse = sheet_text(tmp_path, benches.pulse, changed)
    assert element_value(pulse, "Cinjectionp") == "5e-13"
    assert element_value(pulse, "Vqp") == "dc 0 ac 1 pwl(0 0 1e-08 0 1.8e-08 0.01)"


@pytest.mark.parametrize("rise", [5e-9, 5.5e-9])
def test_the_apd_pulse_carries_the_charge_of_the_specification(tmp_path, spec, rise):
    shaped = dataclasses.replace(spec, values=dict(spec.values, apd_rise=rise))
    times, currents = pwl_points(sheet_text(tmp_path, benches.apd, shaped), "Iapd")

    # 100 fC over half the rise plus the 40 ns decay, 2.353 uA for the rise of 5 ns
    peak = 100e-15 / (rise / 2 + 40e-9)
    assert currents.max() == pytest.approx(peak, rel=1e-5)
    assert times[currents.argmax()] == pytest.approx(benches.STEP_DELAY + rise)
    decayed = np.interp(benches.STEP_DELAY + rise + 40e-9, times, currents)
    assert decayed == pytest.approx(peak / math.e, rel=1e-4)
    assert np.trapezoid(currents, times) == pytest.approx(spec.apd_charge, rel=1e-3)


# a specification that gonsa benches refuses

@pytest.mark.parametrize("old, new, message", [
    ('apd_charge = "100 fC"\n', "", r"lacks the key stimulus\.apd_charge"),
    ('injection = "0.7 pF"', 'injection = "0.7 p"', r"stimulus\.injection = '0\.7 p' is not in F"),
])
def test_a_spec_without_its_stimulus_stops_the_benches(tmp_path, old, new, message):
    path = spec_copy(tmp_path, (old, new))
    with pytest.raises(SystemExit, match=rf"gonsa benches: .*{message}"):
        benches.main(["--spec", str(path), "--sizing", str(SIZING), "--out", str(tmp_path / "benches")])
    assert not (tmp_path / "benches").exists()
