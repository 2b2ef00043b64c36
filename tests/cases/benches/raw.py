import numpy as np

SCALES = {"time": "time", "frequency": "frequency"}


def plot_bytes(name, vectors, complex_values=False):
    """One plot of an ngspice binary raw file holding the vectors in the given order."""
    names = list(vectors)
    kind = complex if complex_values else float
    columns = [np.atleast_1d(np.asarray(vectors[key], dtype=kind)) for key in names]
    points = columns[0].size
    lines = ["Title: fake bench", "Date: none", f"Plotname: {name}",
             f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{key}\t{SCALES.get(key, 'voltage')}" for index, key in enumerate(names)]
    lines.append("Binary:")
    if complex_values:
        values = np.empty((points, len(names), 2))
        for index, column in enumerate(columns):
            values[:, index, 0] = column.real
            values[:, index, 1] = column.imag
    else:
        values = np.column_stack(columns)
    return ("\n".join(lines) + "\n").encode() + values.astype("<f8").tobytes()


def write_raw(path, *plots):
    path.write_bytes(b"".join(plots))
    return path
