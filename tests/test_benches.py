import re

import pytest

from gonsa.csa import benches
from gonsa.csa import schematic as csa_schematic
from gonsa.xschem import symbol_text

SMALL = {
    "vocm": 0.94,
    "currents": {"reference": 2e-05},
    "transistors": [
        {"name": "M5", "device": "pfet_01v8_lvt", "length": 0.5, "units": 4, "finger_width": 5.0,
         "drain": "TAIL", "gate": "TAILG", "source": "VDD", "body": "VDD"},
        {"name": "M25", "device": "pfet_01v8_lvt", "length": 0.5, "units": 2, "finger_width": 5.0,
         "drain": "CMFB", "gate": "CMFB", "source": "VDD", "body": "VDD"},
    ],
    "resistors": [],
    "capacitors": [],
}


def ratio_line(sizing, folder, spec):
    (folder / "csa.sym").write_text(symbol_text(csa_schematic.PORTS))
    text = benches.margins(benches.Sheet(folder), sizing, spec)
    return next(line for line in text.splitlines() if line.startswith("let ratio"))


def test_margins_ratio_counts_the_units_of_the_sizing(tmp_path, spec):
    assert re.match(r"let ratio = \(2 \* .*xm25_1.*\) / \(4 \* .*xm5_1", ratio_line(SMALL, tmp_path, spec))


def test_margins_ratio_counts_the_units_that_the_schematic_draws(monkeypatch, tmp_path, spec):
    drawn = csa_schematic.transistor_parts

    # a schematic that draws M25 with one unit, as a fault copy might
    def fewer(device):
        parts = list(drawn(device))
        return parts[:1] if device["name"] == "M25" else parts

    monkeypatch.setattr(csa_schematic, "transistor_parts", fewer)
    assert benches.netlist_units(SMALL) == {"M5": 4, "M25": 1}
    assert re.match(r"let ratio = \(1 \* .*xm25_1.*\) / \(4 \* .*xm5_1", ratio_line(SMALL, tmp_path, spec))


@pytest.mark.parametrize("name", benches.NAMES)
def test_every_bench_has_a_writer(name):
    assert name in benches.WRITERS


def test_linearity_steps_inp_with_positive_charge_then_inn_with_negative(tmp_path, spec):
    cascodes = [dict(SMALL["transistors"][0], name=name, device="nfet_01v8") for name in ("M6", "M7")]
    sizing = dict(SMALL, transistors=SMALL["transistors"] + cascodes)
    (tmp_path / "csa.sym").write_text(symbol_text(csa_schematic.PORTS))
    control = benches.linearity(benches.Sheet(tmp_path), sizing, spec)
    runs = re.findall(r"alterparam height_inp = (\S+)\nalterparam injection_inp = (\S+)\n"
                      r"alterparam height_inn = (\S+)\nalterparam injection_inn = (\S+)\nreset\ntran 0.1n 50n\n"
                      r"write linearity.raw v\(outp\) v\(outn\) (\S+)\n", control)
    steps = benches.LINEARITY_STEPS
    assert runs == ([(f"{height:g}", "7e-13", "0", "0", "i(vsensep)") for height in steps]
                    + [("0", "0", f"{-height:g}", "7e-13", "i(vsensen)") for height in steps])
