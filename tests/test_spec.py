import shutil
from pathlib import Path

import pytest

from gonsa.spec import SpecError, quantity, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "csa.toml"
LIMITS = ROOT / "signoff" / "csa.limits.toml"


def copy(tmp_path, replace=None, drop=None):
    text = SPEC.read_text().replace('limits = "signoff/csa.limits.toml"', f'limits = "{LIMITS}"')
    if replace:
        old, new = replace
        assert old in text
        text = text.replace(old, new)
    if drop:
        lines = [line for line in text.splitlines() if not line.startswith(drop)]
        assert len(lines) < len(text.splitlines())
        text = "\n".join(lines) + "\n"
    path = tmp_path / "csa.toml"
    path.write_text(text)
    return path


def test_reads_the_project_specification():
    spec = read_spec(SPEC)
    assert spec.cd == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert spec.rf == pytest.approx(300e3, rel=1e-12, abs=0)
    assert spec.peaking == pytest.approx(25e-9, rel=1e-12, abs=0)
    assert spec.ibias == pytest.approx(20e-6, rel=1e-12, abs=0)
    assert spec.ratio == 0.5
    assert spec.rows["enc"] == 1500
    assert spec.rows["supply_current"] == 3
    assert [corner.name for corner in spec.corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert (spec.corners[1].res, spec.corners[1].cap) == ("high", "high")


@pytest.mark.parametrize("text, unit, value", [
    ("10 pF", "F", 10e-12), ("300 kOhm", "Ohm", 300e3), ("1 MOhm", "Ohm", 1e6), ("1 mOhm", "Ohm", 1e-3),
    ("20 uA", "A", 20e-6), ("2.6 mA", "A", 2.6e-3), ("1.8 V", "V", 1.8), ("50 mV", "V", 0.05),
    ("25 ns", "s", 25e-9), ("1e-12 F", "F", 1e-12), ("10 deg", "deg", 10.0), ("100 fC", "C", 100e-15)])
def test_quantity_reads_prefixes(text, unit, value):
    assert quantity(text, unit, "key") == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, unit", [("10 pV", "F"), ("10", "F"), ("ten pF", "F"), ("10 xF", "F"),
                                        (10, "F"), ("1 V", None), ("nan V", "V")])
def test_quantity_refuses_wrong_units(text, unit):
    with pytest.raises(SpecError, match="detector.cd"):
        quantity(text, unit, "detector.cd")


def test_missing_key_names_it(tmp_path):
    with pytest.raises(SpecError, match="lacks the key detector.cd"):
        read_spec(copy(tmp_path, drop="cd ="))


def test_reads_the_stimuli():
    spec = read_spec(SPEC)
    stimuli = (spec.step_rise, spec.injection, spec.apd_charge, spec.apd_rise, spec.apd_decay)
    assert stimuli == pytest.approx((5e-9, 0.7e-12, 100e-15, 5e-9, 40e-9), rel=1e-12, abs=0)


@pytest.mark.parametrize("key", ["injection", "apd_charge", "apd_rise", "apd_decay"])
def test_missing_stimulus_names_it(tmp_path, key):
    with pytest.raises(SpecError, match=rf"lacks the key stimulus\.{key}"):
        read_spec(copy(tmp_path, drop=f"{key} ="))


@pytest.mark.parametrize("old, new, message", [
    ('injection = "0.7 pF"', 'injection = "0.7 pC"', r"stimulus\.injection = '0\.7 pC' is not in F"),
    ('apd_charge = "100 fC"', 'apd_charge = "100 fF"', r"stimulus\.apd_charge = '100 fF' is not in C"),
    ('apd_rise = "5 ns"', 'apd_rise = "five ns"', r"stimulus\.apd_rise = 'five ns' is not a number"),
    ('apd_decay = "40 ns"', "apd_decay = 40", r"stimulus\.apd_decay must be a quantity in s"),
    ('apd_decay = "40 ns"', 'apd_decay = "0 ns"', r"stimulus\.apd_decay must be positive"),
])
def test_garbled_stimulus_names_it(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        read_spec(copy(tmp_path, replace=(old, new)))


def test_wrong_unit_names_the_key(tmp_path):
    with pytest.raises(SpecError, match="feedback.rf"):
        read_spec(copy(tmp_path, replace=('rf = "300 kOhm"', 'rf = "300 kF"')))


def test_unknown_key_fails(tmp_path):
    with pytest.raises(SpecError, match="unknown key feedback.rg"):
        read_spec(copy(tmp_path, replace=('rf = "300 kOhm"', 'rf = "300 kOhm"\nrg = "1 Ohm"')))


def test_garbled_file_fails(tmp_path):
    path = copy(tmp_path)
    path.write_text(path.read_text()[:200] + "\n[[[ broken")
    with pytest.raises(SpecError, match="garbled"):
        read_spec(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no specification file"):
        read_spec(tmp_path / "none.toml")


def test_budget_just_above_the_row_fails(tmp_path):
    read_spec(copy(tmp_path, replace=('current = "2.81 mA"', 'current = "3 mA"')))
    with pytest.raises(SpecError, match="above the row supply_current"):
        read_spec(copy(tmp_path, replace=('current = "2.81 mA"', 'current = "3.001 mA"')))


def test_vocm_range_must_rise(tmp_path):
    with pytest.raises(SpecError, match="vocm_min"):
        read_spec(copy(tmp_path, replace=('vocm_min = "0.85 V"', 'vocm_min = "0.96 V"')))


def test_limits_without_a_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    start = text.index('name = "enc"')
    limits.write_text(text[:start] + 'name = "enc_gone"' + text[start + len('name = "enc"'):])
    path = copy(tmp_path, replace=(f'limits = "{LIMITS}"', f'limits = "{limits}"'))
    with pytest.raises(SpecError, match="lacks the rows enc"):
        read_spec(path)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = ")
    path = copy(tmp_path, replace=(f'limits = "{LIMITS}"', f'limits = "{limits}"'))
    with pytest.raises(SpecError, match="garbled"):
        read_spec(path)
