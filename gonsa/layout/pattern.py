import math

import numpy
from scipy.optimize import Bounds, LinearConstraint, milp

# a grid that the solver cannot settle in this many branch-and-bound nodes is taken as infeasible
NODE_LIMIT = 2000

# at most this many cells of a grid may stay empty and become inner dummies
EMPTY_LIMIT = 8


class PatternError(Exception):
    pass


def centroid_pattern(counts, rows, columns):
    """Cells of a rows x columns grid for each device, every device's centroid on the grid's centre.

    counts maps a device to its number of units. The result maps (row, column) to a device, or to None for a cell
    left empty. Each device holds between the floor and the ceiling of its share in every row and every column,
    which spreads its units over the grid. Returns None when no such pattern exists.
    """
    names = list(counts)
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    total = sum(counts.values())
    if total > len(cells) or any(count < 0 for count in counts.values()):
        return None

    size = len(names) * len(cells)
    index = {(name, cell): number * len(cells) + position
             for number, name in enumerate(names) for position, cell in enumerate(cells)}
    rows_of_constraints = []
    lower = []
    upper = []

    def add(coefficients, low, high):
        row = numpy.zeros(size)
        for key, value in coefficients:
            row[index[key]] = value
        rows_of_constraints.append(row)
        lower.append(low)
        upper.append(high)

    # one device a cell
    for cell in cells:
        add([((name, cell), 1) for name in names], 0, 1)

    # count and centroid of each device, in half steps so that every coefficient is an integer
    for name in names:
        add([((name, cell), 1) for cell in cells], counts[name], counts[name])
        add([((name, cell), 2 * cell[1] - (columns - 1)) for cell in cells], 0, 0)
        add([((name, cell), 2 * cell[0] - (rows - 1)) for cell in cells], 0, 0)

        # spread over rows and columns
        for row in range(rows):
            share = counts[name] / rows
            add([((name, (row, column)), 1) for column in range(columns)], math.floor(share), math.ceil(share))
        for column in range(columns):
            share = counts[name] / columns
            add([((name, (row, column)), 1) for row in range(rows)], math.floor(share), math.ceil(share))

    # keep empty cells at the row ends, where they sit beside the end dummies
    centre = (columns - 1) / 2
    weights = numpy.array([-(1 + abs(abs(cell[1] - centre) - centre)) for name in names for cell in cells])
    result = milp(weights, integrality=numpy.ones(size), bounds=Bounds(0, 1),
                  constraints=LinearConstraint(numpy.array(rows_of_constraints), lower, upper),
                  options={"node_limit": NODE_LIMIT, "presolve": True})
    if result.x is None or result.status not in (0,):
        return None

    chosen = numpy.round(result.x).astype(int)
    pattern = {cell: None for cell in cells}
    for (name, cell), position in index.items():
        if chosen[position]:
            pattern[cell] = name
    return pattern


def choose_grid(counts, width, pitch):
    """The grid nearest to the given width that holds the units with their centroids on one point."""
    total = sum(counts.values())
    if total <= 0:
        raise PatternError("a group with no units")
    target = max(1, round(width / pitch))
    tried = []
    for empty in range(EMPTY_LIMIT + 1):
        candidates = []
        for columns in range(1, total + empty + 1):
            if (total + empty) % columns:
                continue
            rows = (total + empty) // columns
            candidates.append((abs(columns - target), rows, columns))
        for _, rows, columns in sorted(candidates):
            if rows > columns * 4 or columns > target * 2:
                continue
            tried.append(f"{rows} x {columns}")
            pattern = centroid_pattern(counts, rows, columns)
            if pattern is not None:
                return rows, columns, pattern
    raise PatternError(f"no common-centroid grid for {counts}; tried {', '.join(tried) or 'none'}")


def centroid(pattern, name):
    cells = [cell for cell, owner in pattern.items() if owner == name]
    if not cells:
        raise PatternError(f"{name} has no cell")
    return (sum(cell[0] for cell in cells) / len(cells), sum(cell[1] for cell in cells) / len(cells))
