import math
from types import SimpleNamespace

import pytest

from gonsa.pelgrom import Mismatch, PelgromError

DATA = {
    "devices": {"pfet_01v8_lvt": {"0.35": {"a_vt": 5.5, "a_beta": 1.2}}},
    "resistor": {"res_high_po_5p73": {"lengths": [2.0, 8.0], "sigma": [4.0, 1.0]}},
}


def resistor(length, kind="high_po_5p73"):
    return SimpleNamespace(kind=kind, length=length)


def test_a_device_reads_its_coefficients():
    assert Mismatch(DATA).lookup("pfet_01v8_lvt", 0.35) == {"avt_mv_um": 5.5, "abeta_pct_um": 1.2}


@pytest.mark.parametrize("device, length", [("pfet_01v8_lvt", 0.5), ("nfet_01v8", 0.35)])
def test_a_device_or_length_not_measured_stops(device, length):
    with pytest.raises(PelgromError, match=f"no Pelgrom coefficient for {device} at L = {length:g} um"):
        Mismatch(DATA).lookup(device, length)


def test_the_resistor_sigma_is_interpolated_on_log_axes():
    # halfway between 2 and 8 um on a log axis is 4 um, where the sigma is halfway between 4% and 1%, so 2%
    assert Mismatch(DATA).resistor(resistor(4.0)) == pytest.approx(0.02, rel=1e-12)
    assert Mismatch(DATA).resistor(resistor(2.0)) == pytest.approx(0.04, rel=1e-12)
    assert Mismatch(DATA).resistor(resistor(8.0)) == pytest.approx(0.01, rel=1e-12)


@pytest.mark.parametrize("length", [2.0 * math.exp(-1e-6), 8.0 * math.exp(1e-6)])
def test_a_resistor_just_past_the_measured_lengths_stops(length):
    with pytest.raises(PelgromError, match="is measured from 2 to 8 um"):
        Mismatch(DATA).resistor(resistor(length))


def test_a_resistor_kind_not_measured_stops():
    with pytest.raises(PelgromError, match="no Pelgrom coefficient for the resistor high_po_0p35"):
        Mismatch(DATA).resistor(resistor(4.0, kind="high_po_0p35"))
