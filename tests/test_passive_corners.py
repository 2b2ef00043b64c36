import pytest

from gonsa import kit
from gonsa.ngspice import run_ngspice
from gonsa.passives.values import values
from gonsa.rawfile import read_raw

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent

# the kit's corner models of one resistor, as the benches put them in, against gonsa's passive values
CASES = [
    pytest.param("high_po_5p73", 4.065, "ss", "high", 85.0, id="5p73-high-hot"),
    pytest.param("high_po_5p73", 4.065, "ff", "low", -20.0, id="5p73-low-cold"),
    pytest.param("high_po_0p35", 9.085, "tt", "nominal", 27.0, id="0p35-nominal"),
    pytest.param("high_po_0p35", 9.085, "ss", "high", 85.0, id="0p35-high-hot",
                 marks=pytest.mark.xfail(strict=True, reason="gonsa's value is 3.3% above the kit's; tests/misses.md")),
    pytest.param("high_po_0p35", 9.085, "ff", "low", -20.0, id="0p35-low-cold",
                 marks=pytest.mark.xfail(strict=True, reason="gonsa's value is 3.3% below the kit's; tests/misses.md")),
]


@pytest.mark.parametrize("kind, length, process, corner, temp", CASES)
def test_a_resistor_at_a_corner_agrees_with_the_kit_within_1_percent(tmp_path, kind, length, process, corner, temp):
    passives = values(ROOT / "build" / "passives")
    lines = ["* one resistor at a corner"] + kit.corner_lines(process, corner, corner)
    lines += [f".temp {temp:g}", f"xr a 0 0 {kit.PREFIX}res_{kind} l={length:g} mult=1 m=1", "va a 0 dc 0.1",
              ".control", "set filetype=binary", "op", "write op.raw i(va)", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run_ngspice("\n".join(lines) + "\n", tmp_path, "resistor")
    current = abs(float(read_raw(tmp_path / "op.raw")[-1]["i(va)"][0].real))
    assert passives.resistance(kind, length, corner, temp) == pytest.approx(0.1 / current, rel=0.01)
