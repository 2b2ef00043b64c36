import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"
PREFIX = "sky130_fd_pr__"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    lengths: tuple

    @property
    def model(self):
        return PREFIX + self.name


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


# lengths in um, from the shortest of the model's bins to 4 um
STANDARD_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8", 1, STANDARD_LENGTHS),
        Device("pfet_01v8", -1, STANDARD_LENGTHS),
        Device("nfet_01v8_lvt", 1, STANDARD_LENGTHS),
        Device("pfet_01v8_lvt", -1, (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)),
    )
}

# the five corners of the specification and the two crossings
CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt", 27),
        Corner("ss_hot", "ss", 85),
        Corner("ff_cold", "ff", -20),
        Corner("sf", "sf", 27),
        Corner("fs", "fs", 27),
        Corner("ss_cold", "ss", -20),
        Corner("ff_hot", "ff", 85),
    )
}


def device(name):
    short = name.removeprefix(PREFIX)
    if short not in DEVICES:
        raise KitError(f"no table is made for the device {name}; the tables hold {', '.join(DEVICES)}")
    return DEVICES[short]


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def kit_root(kit=KIT, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / LIBRARY).is_file():
        raise KitError(f"no kit {kit} under PDK_ROOT ({pdk_root}): {root / LIBRARY} is missing")
    return root


def library(kit=KIT, pdk_root=None):
    return kit_root(kit, pdk_root) / LIBRARY


INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)", re.IGNORECASE)


def section_start(path, process):
    """The lines of the model library and the index of its section for the process."""
    lines = path.read_text(errors="replace").splitlines()
    try:
        return lines, next(index for index, line in enumerate(lines) if line.split()[:2] == [".lib", process])
    except StopIteration:
        raise KitError(f"{path} has no section {process}") from None


def section_files(kit=KIT, process="tt", pdk_root=None):
    """The model library and every file that its section for the process includes, in reading order."""
    path = library(kit, pdk_root)
    lines, start = section_start(path, process)
    files = [path]
    pending = []
    for line in lines[start + 1:]:
        if line.split()[:1] == [".endl"]:
            break
        match = INCLUDE.match(line)
        if match:
            pending.append(path.parent / match.group(1))
    seen = set()
    while pending:
        included = pending.pop(0)
        resolved = included.resolve()
        if resolved in seen:
            continue
        seen.add(resolved)
        if not resolved.is_file():
            raise KitError(f"{path} section {process} includes {included}, which does not exist")
        files.append(resolved)
        nested = []
        for line in resolved.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)
            if match:
                nested.append(resolved.parent / match.group(1))
        pending[0:0] = nested
    return files


def models_hash(kit=KIT, process="tt", pdk_root=None):
    digest = hashlib.sha256()
    for path in section_files(kit, process, pdk_root):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


RESCAP_NAMES = {"nominal": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def corner_lines(process, res="nominal", cap="nominal", kit=KIT, pdk_root=None):
    """The model section of a process with the resistor and capacitor corners put in, as lines with full paths."""
    if res not in RESCAP_NAMES or cap not in RESCAP_NAMES:
        raise KitError(f"no resistor and capacitor corner {res}, {cap}")
    if (res == "nominal") != (cap == "nominal"):
        raise KitError(f"the kit has no models for resistors {res} with capacitors {cap}")
    path = library(kit, pdk_root)
    lines, start = section_start(path, process)
    (res_parameters, res_file), (cap_parameters, cap_file) = RESCAP_NAMES[res], RESCAP_NAMES[cap]
    found = []
    for line in lines[start + 1:]:
        if line.split()[:1] == [".endl"]:
            return found
        match = INCLUDE.match(line)
        if not match:
            if line.strip() and not line.startswith("*"):
                found.append(line)
            continue
        name = match.group(1)
        name = name.replace("parameters_res_nom", f"parameters_res_{res_parameters}")
        name = name.replace("parameters_cap_nom", f"parameters_cap_{cap_parameters}")
        name = name.replace("res_typical__cap_typical", f"res_{res_file}__cap_{cap_file}")
        included = path.parent / name
        if not included.is_file():
            raise KitError(f"the kit has no {included}")
        found.append(f'.include "{included}"')
    raise KitError(f"{path} section {process} has no .endl")
