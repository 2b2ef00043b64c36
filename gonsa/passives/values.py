import functools
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gonsa import kit

FORMAT = 1
PASSIVES = Path("build/passives")
VALUES = "values.json"

# the kit's resistor and capacitor corners, each with typical transistors
CORNERS = {"nominal": "tt", "high": "hh", "low": "ll"}
TEMPS = (-20.0, 27.0, 85.0)

# a small drive keeps the voltage coefficient of the xhigh body near 1e-5; r1 and the body at 0 V hold its
# substrate term at one
VOLTS = 0.1
FREQUENCY = 1e6
GRID = 0.005


class PassivesError(Exception):
    pass


@dataclass(frozen=True)
class ResistorKind:
    kind: str
    width: float
    lengths: tuple

    @property
    def model(self):
        return f"{kit.PREFIX}res_{self.kind}"


# ngspice-45 turns the xhigh body into a behavioural source, because its value depends on v(t1,t2), and drops
# the model's tc1 and tc2 on the way (skywater-pdk issue 169); the values here follow ngspice, so the xhigh
# resistors change with temperature only through their heads
RESISTORS = {
    resistor.kind: resistor
    for resistor in (
        ResistorKind("xhigh_po_0p35", 0.35, (2.0, 20.0, 200.0)),
        ResistorKind("high_po_0p35", 0.35, (2.0, 20.0, 200.0)),
        ResistorKind("high_po_5p73", 5.73, (2.0, 20.0, 200.0)),
    )
}
CAPACITOR = f"{kit.PREFIX}cap_mim_m3_1"
SHAPES = ((2.0, 2.0), (5.0, 20.0), (10.0, 10.0), (30.0, 30.0))

# the models state no limits; the kit's Magic device generator does
LIMITS = ("wmin", "wmax", "lmin", "lmax")


def generator_path(kit_name=kit.KIT, pdk_root=None):
    return kit.kit_root(kit_name, pdk_root) / "libs.tech" / "magic" / f"{kit_name}.tcl"


def tcl_words(text, start):
    """The words of the brace-quoted Tcl list that opens at text[start], and the index past its end."""
    words = []
    depth = 0
    word = ""
    for index in range(start, len(text)):
        character = text[index]
        if character == "{":
            depth += 1
            if depth == 1:
                continue
        elif character == "}":
            depth -= 1
            if depth == 0:
                if word:
                    words.append(word)
                return words, index + 1
        if depth == 1 and (character.isspace() or character == "\\"):
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    raise PassivesError("an unclosed brace")


def generator_limits(model, text, path):
    """Drawn-size limits in um that the device generator gives for the model, None where it gives none."""
    match = re.search(rf"proc\s+\S*::{re.escape(model)}_defaults\s*\{{\s*\}}\s*\{{\s*return\s*", text)
    if not match or text[match.end():match.end() + 1] != "{":
        raise PassivesError(f"{path} has no defaults for {model}")
    try:
        words, _ = tcl_words(text, match.end())
    except PassivesError as error:
        raise PassivesError(f"the defaults of {model} in {path} end in {error}") from None
    if len(words) % 2:
        raise PassivesError(f"the defaults of {model} in {path} are not pairs of names and values")
    defaults = dict(zip(words[::2], words[1::2]))
    limits = {}
    for name in LIMITS:
        if name not in defaults:
            limits[name] = None
            continue
        try:
            limits[name] = float(defaults[name])
        except ValueError:
            raise PassivesError(f"the defaults of {model} in {path} give {name} {defaults[name]}") from None
    return limits


def kit_limits(kit_name=kit.KIT, pdk_root=None):
    path = generator_path(kit_name, pdk_root)
    if not path.is_file():
        raise PassivesError(f"no device generator {path}, which gives the drawn-size limits")
    text = path.read_text(errors="replace")
    limits = {kind: generator_limits(resistor.model, text, path) for kind, resistor in RESISTORS.items()}
    limits["mim"] = generator_limits(CAPACITOR, text, path)
    for kind, resistor in RESISTORS.items():
        low, high = limits[kind]["wmin"], limits[kind]["wmax"]
        if (low is not None and resistor.width < low - 1e-9) or (high is not None and resistor.width > high + 1e-9):
            raise PassivesError(f"{path} allows widths of {low} to {high} um for {resistor.model}, "
                                f"not its fixed {resistor.width:g} um")
    return limits


def values_key(kit_name=kit.KIT, pdk_root=None):
    text = json.dumps({
        "format": FORMAT,
        "models": {section: kit.models_hash(kit_name, section, pdk_root) for section in CORNERS.values()},
        "corners": CORNERS,
        "temps": TEMPS,
        "volts": VOLTS,
        "frequency": FREQUENCY,
        "resistors": {kind: {"model": r.model, "lengths": r.lengths} for kind, r in RESISTORS.items()},
        "capacitor": {"model": CAPACITOR, "shapes": SHAPES},
        "limits": kit_limits(kit_name, pdk_root),
    }, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def lagrange(temps, values, temp):
    total = 0.0
    for index, (at, value) in enumerate(zip(temps, values)):
        weight = 1.0
        for other, elsewhere in enumerate(temps):
            if other != index:
                weight *= (temp - elsewhere) / (at - elsewhere)
        total += weight * value
    return total


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


class Passives:
    def __init__(self, data, source):
        self.source = source
        temps = self.numbers(data, ("temps",))
        if len(temps) < 3 or np.any(np.diff(temps) <= 0):
            raise PassivesError(f"{source} gives temperatures {temps}, not three or more rising ones")
        self.temps = tuple(float(temp) for temp in temps)
        count = len(self.temps)
        self.resistors = {}
        for kind in RESISTORS:
            figures = {}
            for corner in CORNERS:
                place = ("resistors", kind, "corners", corner)
                figures[corner] = {
                    "end": self.numbers(data, place + ("end",), count),
                    "per_length": self.numbers(data, place + ("per_length",), count, positive=True),
                    "measured": self.numbers(data, place + ("measured",), count, positive=True),
                }
            self.resistors[kind] = {
                "lengths": self.numbers(data, ("resistors", kind, "lengths"), positive=True),
                "lmin": self.limit(data, ("resistors", kind, "lmin")),
                "lmax": self.limit(data, ("resistors", kind, "lmax")),
                "corners": figures,
            }
        self.capacitor = {}
        for corner in CORNERS:
            place = ("capacitor", "corners", corner)
            self.capacitor[corner] = {
                "area": self.numbers(data, place + ("area",), count, positive=True),
                "edge": self.numbers(data, place + ("edge",), count),
                "corner": self.numbers(data, place + ("corner",), count),
                "measured": self.numbers(data, place + ("measured",), count, positive=True),
            }
        self.shapes = self.numbers(data, ("capacitor", "shapes"), positive=True)
        self.side_limits = {name: self.limit(data, ("capacitor", "limits", name)) for name in LIMITS}
        check_sense(self.resistors, self.capacitor, source)

    def field(self, data, place):
        value = data
        for name in place:
            if not isinstance(value, dict) or name not in value:
                raise PassivesError(f"{self.source} lacks {'.'.join(place)}; run gonsa passives")
            value = value[name]
        return value

    def numbers(self, data, place, count=None, positive=False):
        value = self.field(data, place)
        try:
            array = np.array(value, dtype=float)
        except (TypeError, ValueError):
            raise PassivesError(f"{self.source} holds a garbled {'.'.join(place)}; run gonsa passives") from None
        if array.ndim == 0 or array.size == 0 or (count is not None and array.shape[0] != count):
            raise PassivesError(f"{self.source} holds {'.'.join(place)} of the wrong shape; run gonsa passives")
        if not np.all(np.isfinite(array)) or (positive and not np.all(array > 0)):
            raise PassivesError(f"{self.source} holds a {'.'.join(place)} that is not a positive finite number; "
                                f"run gonsa passives")
        return array

    def limit(self, data, place):
        value = self.field(data, place)
        if value is None:
            return None
        if not isinstance(value, (int, float)) or not value > 0:
            raise PassivesError(f"{self.source} holds a garbled {'.'.join(place)}; run gonsa passives")
        return float(value)

    def resistor(self, kind, corner):
        if kind not in self.resistors:
            raise PassivesError(f"unknown resistor kind {kind}; the kinds are {', '.join(self.resistors)}")
        if corner not in CORNERS:
            raise PassivesError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
        return self.resistors[kind]

    def at(self, values, temp):
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise PassivesError(f"{temp:g} C is outside the measured temperatures ({self.temps[0]:g} to "
                                f"{self.temps[-1]:g} C)")
        return lagrange(self.temps, values, temp)

    def length_problem(self, kind, length):
        resistor = self.resistors[kind]
        if not length > 0:
            return "not a positive length"
        if resistor["lmin"] is not None and length < resistor["lmin"] - 1e-9:
            return f"below the kit's shortest, {resistor['lmin']:g} um"
        if resistor["lmax"] is not None and length > resistor["lmax"] + 1e-9:
            return f"above the kit's longest, {resistor['lmax']:g} um"
        return None

    def resistance(self, kind, length, corner="nominal", temp=27.0):
        """Resistance in Ohm of a resistor of the drawn length in um."""
        figures = self.resistor(kind, corner)["corners"][corner]
        if not length > 0:
            raise PassivesError(f"the length of {kind} must be positive, not {length:g} um")
        problem = self.length_problem(kind, length)
        if problem:
            raise PassivesError(f"the length {length:g} um of {kind} is {problem}")
        return self.at(figures["end"], temp) + self.at(figures["per_length"], temp) * length

    def length_for(self, kind, ohms, corner="nominal", temp=27.0):
        """Drawn length in um, on the grid, that gives the resistance."""
        figures = self.resistor(kind, corner)["corners"][corner]
        if not ohms > 0:
            raise PassivesError(f"the resistance must be positive, not {ohms:g} Ohm")
        length = on_grid((ohms - self.at(figures["end"], temp)) / self.at(figures["per_length"], temp))
        problem = self.length_problem(kind, length)
        if problem:
            raise PassivesError(f"{kind} needs {length:g} um for {ohms:g} Ohm at the {corner} corner and {temp:g} C, "
                                f"{problem}")
        return length

    def capacitor_figures(self, corner, temp):
        if corner not in CORNERS:
            raise PassivesError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
        figures = self.capacitor[corner]
        return tuple(self.at(figures[name], temp) for name in ("area", "edge", "corner"))

    def side_problem(self, side, axis):
        least, largest = self.side_limits[axis[0] + "min"], self.side_limits[axis[0] + "max"]
        if not side > 0:
            return "not a positive side"
        if least is not None and side < least - 1e-9:
            return f"below the kit's least {axis}, {least:g} um"
        if largest is not None and side > largest + 1e-9:
            return f"above the kit's largest {axis}, {largest:g} um"
        return None

    def capacitance(self, width, length, corner="nominal", temp=27.0):
        """Capacitance in F of a MIM capacitor of the drawn sides in um."""
        area, edge, constant = self.capacitor_figures(corner, temp)
        for axis, side in (("width", width), ("length", length)):
            if not side > 0:
                raise PassivesError(f"the {axis} of the MIM capacitor must be positive, not {side:g} um")
            problem = self.side_problem(side, axis)
            if problem:
                raise PassivesError(f"the {axis} {side:g} um of the MIM capacitor is {problem}")
        return area * width * length + edge * 2 * (width + length) + constant

    def side_for(self, farads, corner="nominal", temp=27.0):
        """Side in um, on the grid, of the square MIM capacitor of that value."""
        area, edge, constant = self.capacitor_figures(corner, temp)
        if not farads > 0:
            raise PassivesError(f"the capacitance must be positive, not {farads:g} F")
        discriminant = 16 * edge ** 2 - 4 * area * (constant - farads)
        if discriminant < 0:
            raise PassivesError(f"no square MIM capacitor gives {farads:g} F")
        side = on_grid((-4 * edge + math.sqrt(discriminant)) / (2 * area))
        for axis in ("width", "length"):
            problem = self.side_problem(side, axis)
            if problem:
                raise PassivesError(f"a square MIM capacitor of {farads:g} F needs a side of {side:g} um at the "
                                    f"{corner} corner and {temp:g} C, {problem}")
        return side

    def lines(self):
        rows = []
        for kind, resistor in self.resistors.items():
            for corner, figures in resistor["corners"].items():
                for index, temp in enumerate(self.temps):
                    per_length = figures["per_length"][index]
                    rows.append(f"{kind} {corner} {temp:g} C: {figures['end'][index]:.2f} Ohm + {per_length:.3f} "
                                f"Ohm/um, {per_length * RESISTORS[kind].width:.2f} Ohm a drawn square")
        for corner, figures in self.capacitor.items():
            for index, temp in enumerate(self.temps):
                rows.append(f"mim {corner} {temp:g} C: {figures['area'][index] * 1e15:.4f} fF/um2, "
                            f"{figures['edge'][index] * 1e15:.4f} fF/um of 2 (W + L), "
                            f"{figures['corner'][index] * 1e15:.4f} fF")
        return rows


def check_sense(resistors, capacitor, source):
    """Each measured value at the high corner lies above the nominal one, and that above the low one."""
    pairs = (("high", "nominal"), ("nominal", "low"))
    for kind, resistor in resistors.items():
        for above, below in pairs:
            upper = resistor["corners"][above]["measured"]
            lower = resistor["corners"][below]["measured"]
            if not np.all(upper > lower):
                raise PassivesError(f"{source}: {kind} at the {above} corner ({CORNERS[above]}) is not above "
                                    f"the {below} corner ({CORNERS[below]}) at every length and temperature")
    for above, below in pairs:
        if not np.all(capacitor[above]["measured"] > capacitor[below]["measured"]):
            raise PassivesError(f"{source}: the MIM capacitor at the {above} corner ({CORNERS[above]}) is not "
                                f"above the {below} corner ({CORNERS[below]}) at every shape and temperature")


@functools.lru_cache(maxsize=None)
def expected_key(kit_name, pdk_root):
    return values_key(kit_name, pdk_root)


def values(root=PASSIVES, kit_name=kit.KIT, pdk_root=None):
    path = Path(root) / VALUES
    if not path.is_file():
        raise PassivesError(f"no passive values {path.resolve()}; run gonsa passives")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PassivesError(f"the passive values {path} are garbled ({error}); run gonsa passives") from None
    if not isinstance(data, dict) or "key" not in data:
        raise PassivesError(f"the passive values {path} have no key; run gonsa passives")
    if data["key"] != expected_key(kit_name, pdk_root):
        raise PassivesError(f"the passive values {path} were measured on other models or geometries; "
                            f"run gonsa passives")
    return Passives(data, path)
