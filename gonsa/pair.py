from dataclasses import dataclass

from gonsa.unit import FINGER_WIDTH, FINGERS

MODEL = "sky130_fd_pr__pfet_01v8_lvt"


@dataclass(frozen=True)
class PairArray:
    rows: int = 10
    columns: int = 20
    finger_width: float = FINGER_WIDTH
    length: float = 0.35
    fingers: int = FINGERS

    @property
    def units_per_device(self):
        return self.rows * self.columns // 2

    @property
    def dummies(self):
        return 2 * (self.columns + 2) + 2 * self.rows

    @property
    def unit_width(self):
        return self.finger_width * self.fingers


ARRAY = PairArray()


def pair_kind(row, column):
    """A (the first device) or B of a cell in the point-symmetric pattern of pairs of columns."""
    if (row + column // 2) % 2 == 0:
        return "A"
    return "B"
