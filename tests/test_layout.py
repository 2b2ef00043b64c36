import re
from pathlib import Path

import pytest

from gonsa.cli import main
from gonsa.layout import draw
from gonsa.pair import ARRAY

ROOT = Path(__file__).resolve().parents[1]
AREA = re.compile(r"^(A|B) gates \((?:INP|INN)\): (\d+), area ([\d.]+) um2", re.M)


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("finger_width", [3.0, 8.0])
def test_other_finger_widths_draw_a_clean_array(at_root, tmp_path, capsys, finger_width):
    assert draw.main(["--out", str(tmp_path), "--finger-width", str(finger_width)]) == 0
    capsys.readouterr()

    code = main(["check-layout", str(tmp_path / "input_pair.gds")])
    output = capsys.readouterr().out
    assert code == 0, output

    # 100 units of two fingers of W_f by 0.35 um for each device
    gates = ARRAY.units_per_device * ARRAY.fingers
    assert (gates, ARRAY.length) == (200, 0.35)
    for kind, count, area in AREA.findall(output):
        assert int(count) == gates, output
        assert float(area) == pytest.approx(gates * finger_width * ARRAY.length, abs=1e-3), output


def test_finger_too_narrow_for_the_tracks_stops(at_root, tmp_path):
    with pytest.raises(SystemExit) as stop:
        draw.main(["--out", str(tmp_path), "--finger-width", "2"])
    assert "leave no room for four tracks" in str(stop.value)
    assert not (tmp_path / "input_pair.gds").exists()


def test_missing_pdk_stops(at_root, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SystemExit) as stop:
        draw.main(["--out", str(tmp_path)])
    assert "PDK_ROOT is not set" in str(stop.value)


def test_csa_without_its_sizing_stops_before_drawing(at_root, tmp_path):
    netlist = tmp_path / "csa.spice"
    netlist.write_text(".subckt csa INP VDD VSS\n"
                       "XM1_1 VSS INP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1\n.ends\n")
    with pytest.raises(SystemExit) as stop:
        draw.main(["--cell", "csa", "--netlist", str(netlist), "--sizing", str(tmp_path / "absent.json"),
                   "--out", str(tmp_path / "layout")])
    assert "no sizing" in str(stop.value)
    assert not (tmp_path / "layout" / "cells").exists()
