from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise RawFileError(f"the plot '{self.name}' has no vector {name}") from None


def device_name(name):
    """ngspice wraps some saved device parameters as i(@m...[id]) or v(@m...[vth]); drop the wrapper."""
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def read_header(data, start, path):
    header = {}
    names = []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path} ends inside a header")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        if line.startswith("Binary:"):
            return header, names, position
        if line.startswith("Values:"):
            raise RawFileError(f"{path} is an ASCII raw file; gonsa writes binary ones")
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path} ends inside its variable list")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path} has an unparsed variable line: {' '.join(fields)}")
                names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path} has an unparsed header line: {line}")
        header[key.strip()] = value.strip()


def read_raw(path):
    """Every plot of an ngspice binary raw file, appended ones included."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"no raw file {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header, names, position = read_header(data, position, path)
        try:
            variables = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise RawFileError(f"{path} has a header without its counts") from None
        if len(names) != variables:
            raise RawFileError(f"{path} lists {len(names)} of {variables} variables")
        complex_values = "complex" in header.get("Flags", "")
        width = 2 if complex_values else 1
        size = points * variables * width * 8
        if position + size > len(data):
            raise RawFileError(f"{path} is truncated: plot '{header.get('Plotname', '')}' needs {size} bytes")
        values = np.frombuffer(data, dtype="<f8", count=points * variables * width, offset=position)
        position += size
        values = values.reshape(points, variables, width)
        if complex_values:
            columns = values[..., 0] + 1j * values[..., 1]
        else:
            columns = values[..., 0]
        vectors = {}
        for index, name in enumerate(names):
            vectors[device_name(name.lower())] = columns[:, index].copy()
        plots.append(Plot(header.get("Plotname", ""), vectors))
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots
