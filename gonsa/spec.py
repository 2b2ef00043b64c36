import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*$")

# every key of the specification file, with the unit that its value must carry (None for a bare number)
KEYS = {
    ("supply", "vdd"): "V",
    ("supply", "vdd_low"): "V",
    ("detector", "cd"): "F",
    ("detector", "balance"): "F",
    ("feedback", "cf"): "F",
    ("feedback", "rf"): "Ohm",
    ("shaper", "peaking"): "s",
    ("load", "cl"): "F",
    ("bias", "ibias"): "A",
    ("bias", "vocm_min"): "V",
    ("bias", "vocm_max"): "V",
    ("bias", "ratio"): None,
    ("budget", "current"): "A",
    ("stimulus", "step_rise"): "s",
    ("stimulus", "injection"): "F",
    ("stimulus", "apd_charge"): "C",
    ("stimulus", "apd_rise"): "s",
    ("stimulus", "apd_decay"): "s",
    ("margins", "enc"): None,
    ("margins", "headroom"): "V",
    ("margins", "tail_low_supply"): "V",
    ("margins", "phase"): "deg",
}

# the rows that the sizing holds, by name in the limits file, with the bound it reads
ROWS = {
    "gain": "min",
    "phase_margin": "min",
    "cm_phase_margin": "min",
    "enc": "max",
    "offset": "max",
    "supply_current": "max",
    "cm_error": "max",
    "max_charge": "min",
    "area": "max",
    "apd_peaking": "max",
}


class SpecError(Exception):
    pass


def quantity(text, unit, key):
    """A number with an SI prefix and the expected unit, such as "10 pF", in base units."""
    if unit is None:
        if isinstance(text, bool) or not isinstance(text, (int, float)):
            raise SpecError(f"{key} must be a bare number, not {text!r}")
        value = float(text)
    else:
        if not isinstance(text, str):
            raise SpecError(f"{key} must be a quantity in {unit} such as \"1 {unit}\", not {text!r}")
        match = QUANTITY.match(text)
        if not match:
            raise SpecError(f"{key} = {text!r} is not a number with a unit")
        number, suffix = match.groups()
        if not suffix.endswith(unit) or suffix[:len(suffix) - len(unit)] not in PREFIXES:
            raise SpecError(f"{key} = {text!r} is not in {unit}")
        value = float(number) * PREFIXES[suffix[:len(suffix) - len(unit)]]
    if not math.isfinite(value):
        raise SpecError(f"{key} = {text!r} is not finite")
    return value


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


@dataclass
class Spec:
    path: Path
    limits_path: Path
    values: dict
    rows: dict
    corners: list = field(default_factory=list)

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name]
        raise AttributeError(name)


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no {what} {path}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"the {what} {path} is garbled: {error}") from None


def read_limits(path):
    data = read_toml(path, "limits file")
    rows = {}
    for row in data.get("spec", []):
        name = row.get("name")
        if name in ROWS:
            bound = row.get(ROWS[name])
            if isinstance(bound, bool) or not isinstance(bound, (int, float)):
                raise SpecError(f"{path}: the row {name} has no number for {ROWS[name]}")
            rows[name] = float(bound)
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SpecError(f"{path} lacks the rows {', '.join(missing)}")

    corners = []
    for index, entry in enumerate(data.get("corner", [])):
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise SpecError(f"{path}: corner {index + 1} lacks the key {key}")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise SpecError(f"{path}: the key {key} of corner {entry['name']} is {entry[key]!r}, not a number")
        if entry["name"] in {corner.name for corner in corners}:
            raise SpecError(f"{path}: two corners are named {entry['name']}")
        corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "nominal"), entry.get("cap", "nominal")))
    if not corners:
        raise SpecError(f"{path} names no corner")
    return rows, corners


def read_spec(path):
    """The csa's specification file, with the rows' limits and corners from the limits file it names."""
    path = Path(path)
    data = read_toml(path, "specification file")
    values = {}
    for (table, name), unit in KEYS.items():
        key = f"{table}.{name}"
        if not isinstance(data.get(table), dict) or name not in data[table]:
            raise SpecError(f"{path} lacks the key {key}")
        values[name] = quantity(data[table][name], unit, key)
    known = {table for table, _ in KEYS} | {"limits"}
    for table, content in data.items():
        if table not in known:
            raise SpecError(f"{path} has an unknown table or key {table}")
        if isinstance(content, dict):
            for name in content:
                if (table, name) not in KEYS:
                    raise SpecError(f"{path} has an unknown key {table}.{name}")

    for table, name in KEYS:
        if name != "enc" and values[name] <= 0:
            raise SpecError(f"{path}: {table}.{name} must be positive")
    if values["vdd_low"] > values["vdd"]:
        raise SpecError(f"{path}: supply.vdd_low must not lie above supply.vdd")

    # the sizing takes both inputs alike, so a balance capacitor unlike the detector would be predicted wrong
    if abs(values["balance"] - values["cd"]) > 1e-6 * values["cd"]:
        raise SpecError(f"{path}: detector.balance must equal detector.cd, since the sizing takes both halves alike")
    if not 0 < values["vocm_min"] <= values["vocm_max"] < values["vdd_low"]:
        raise SpecError(f"{path}: bias.vocm_min and bias.vocm_max must rise and lie between 0 and supply.vdd_low")
    if not 0 < values["ratio"] < 1:
        raise SpecError(f"{path}: bias.ratio must lie between 0 and 1")
    if not 0 <= values["enc"] < 1:
        raise SpecError(f"{path}: margins.enc is a fraction of the row's limit, between 0 and 1")

    limits = data.get("limits")
    if not isinstance(limits, str):
        raise SpecError(f"{path} lacks the key limits, the path of the limits file")
    # a relative path is the project's, whose root holds the specs folder
    limits_path = Path(limits)
    if not limits_path.is_absolute():
        limits_path = path.resolve().parent.parent / limits
    rows, corners = read_limits(limits_path)
    if values["current"] > rows["supply_current"] * 1e-3:
        raise SpecError(f"{path}: budget.current {values['current'] * 1e3:g} mA is above the row supply_current "
                        f"({rows['supply_current']:g} mA)")
    return Spec(path, limits_path, values, rows, corners)
