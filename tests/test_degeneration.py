from pathlib import Path

import pytest

from gonsa.csa import devices, loops, operating
from gonsa.network import frequency_grid

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_the_search_judges_the_margin_that_the_prediction_gives(sizing, passives, corner):
    """The search's resistor is the one at the design point, and at a resistor corner it moves as the drawn one
    does, so its margin at the sized value is the predicted one, at the low and the high resistor corner alike."""
    case = next(case for case in sizing.spec.corners if case.name == corner)
    tables = devices.CornerTables(case, passives, TABLES)
    op = operating.solve_operating_point(sizing.design, tables)
    frequencies = frequency_grid()
    searched = loops.common_mode_margin(sizing.design, [op], [tables], frequencies,
                                        sizing.design.resistors["RC1"].ohms)
    assert searched == pytest.approx(loops.margins(sizing.design, op, tables, frequencies)["cm"][0], abs=0.01)
