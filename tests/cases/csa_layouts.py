from pathlib import Path

import klayout.db as db

from gonsa.layout.check import LayoutCheck
from gonsa.layout.groupcheck import classify_transistors
from gonsa.layout.geometry import Geometry, extract, top_labels
from gonsa.layout.layers import MET1, MET2, TAP, VIA
from gonsa.layout.netlist import read_netlist

# a unit's own wiring: via1 pads on metal1 and metal2, the gate stub and the bar across the gate pads
WIRING = (VIA, MET1, MET2)


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def placed(layout, name):
    """The displacement of the one instance of a group's cell in the top cell, in database units."""
    top = layout.cell("csa")
    found = [each for each in top.each_inst() if each.cell.name == name]
    assert len(found) == 1, name
    return found[0].trans.disp


def unit_grid(layout, name):
    """The unit instances of a group's cell as rows of instances from the bottom, each row from the left."""
    rows = {}
    for instance in layout.cell(name).each_inst():
        rows.setdefault(instance.trans.disp.y, []).append(instance)
    return [sorted(rows[y], key=lambda each: each.trans.disp.x) for y in sorted(rows)]


def owners(gds, netlist):
    """The device or dummy of every gate of a clean csa, by the gate's bounding-box centre in the top cell."""
    layout = load(gds)
    top = layout.cell("csa")
    top_labels(layout, top)
    report = LayoutCheck(Path(gds), "csa")
    gates = classify_transistors(report, Geometry(layout.dbu), extract(layout, top), read_netlist(netlist))
    assert report.passed, report.failures
    return {gate.box.center(): gate.kind for gate in gates}


def unit_owner(layout, name, instance, kinds):
    box = instance.bbox().moved(placed(layout, name))
    found = {kind for centre, kind in kinds if box.contains(centre)}
    assert len(found) == 1, (name, found)
    return found.pop()


def pitches(grid, cell):
    """The column pitch and the row pitch of a group; a group of one row reaches to the top of its cell."""
    row = max(grid, key=len)
    if len(grid) > 1:
        return row[1].trans.disp.x - row[0].trans.disp.x, grid[1][0].trans.disp.y - grid[0][0].trans.disp.y
    return row[1].trans.disp.x - row[0].trans.disp.x, cell.bbox().top - grid[0][0].trans.disp.y


def slot_shapes(layout, cell, instance, pitch):
    """The small wiring shapes whose centres lie over one unit, up to the unit above."""
    box = instance.bbox()
    middle = (box.left + box.right) // 2
    slot = db.Box(middle - pitch[0] // 2, box.bottom, middle + pitch[0] // 2, box.bottom + pitch[1])
    found = []
    for layer in WIRING:
        shapes = cell.shapes(layout.layer(*layer))
        for shape in shapes.each():
            bound = shape.bbox()
            if bound.width() < pitch[0] and bound.height() < pitch[1] and slot.contains(bound.center()):
                found.append((shapes, shape))
    return found


def swap_units(layout, name, kinds):
    """Swap the wiring of the two units of different devices that lie furthest apart in one row of a group.

    Returns the two devices whose centroids move."""
    cell = layout.cell(name)
    grid = unit_grid(layout, name)
    pitch = pitches(grid, cell)
    bound = cell.bbox().moved(placed(layout, name))
    kinds = [(centre, kind) for centre, kind in kinds.items() if bound.contains(centre)]
    best = None
    for row in grid:
        owned = [(instance, unit_owner(layout, name, instance, kinds)) for instance in row[1:-1]]
        owned = [(instance, owner) for instance, owner in owned if owner != "dummy"]
        for first, first_owner in owned:
            for second, second_owner in owned:
                distance = second.trans.disp.x - first.trans.disp.x
                if first_owner != second_owner and (best is None or distance > best[0]):
                    best = (distance, first, second, first_owner, second_owner)
    assert best is not None, f"no row of {name} holds two devices"
    distance, first, second, first_owner, second_owner = best
    exchange(layout, cell, first, second, pitch)
    return first_owner, second_owner


def exchange(layout, cell, first, second, pitch):
    """Trade the wiring of two units of one row, so that each takes the other's device."""
    distance = second.trans.disp.x - first.trans.disp.x
    moves = [(shape, distance) for shape in slot_shapes(layout, cell, first, pitch)]
    moves += [(shape, -distance) for shape in slot_shapes(layout, cell, second, pitch)]
    boxes = [(shapes, shape.polygon.moved(step, 0)) for (shapes, shape), step in moves]
    for (shapes, shape), _ in moves:
        shapes.erase(shape)
    for shapes, polygon in boxes:
        shapes.insert(polygon)


def nest_units(layout, name, kinds, inner):
    """Give the device inner the middle units of every row of a group, and the other devices the outer ones.

    Each row keeps its count of each device, so no centroid moves in y. Where every row holds an even count of each
    device and no dummy between its units, every centroid comes to the row's middle in x. Returns the count of
    exchanges."""
    cell = layout.cell(name)
    grid = unit_grid(layout, name)
    pitch = pitches(grid, cell)
    bound = cell.bbox().moved(placed(layout, name))
    kinds = [(centre, kind) for centre, kind in kinds.items() if bound.contains(centre)]
    exchanges = 0
    for row in grid:
        owned = [(instance, unit_owner(layout, name, instance, kinds)) for instance in row]
        owned = [(instance, owner) for instance, owner in owned if owner != "dummy"]
        count = sum(1 for _, owner in owned if owner == inner)
        start = (len(owned) - count) // 2
        middle = set(range(start, start + count))
        outside = [instance for place, (instance, owner) in enumerate(owned)
                   if owner == inner and place not in middle]
        inside = [instance for place, (instance, owner) in enumerate(owned)
                  if owner != inner and place in middle]
        for first, second in zip(outside, inside):
            exchange(layout, cell, first, second, pitch)
            exchanges += 1
    return exchanges


def remove_unit(layout, name, row, column):
    grid = unit_grid(layout, name)
    layout.cell(name).erase(grid[row][column])


def cut_ring(layout, name, kind):
    """Cut a gap through the tap of the group's n-tap or p-tap ring, halfway up its left side."""
    cell = layout.cell(name)
    tap = layout.layer(*TAP)
    taps = db.Region(cell.shapes(tap))
    rings = [polygon for polygon in taps.merged().each() if polygon.holes()]
    ring = min(rings, key=lambda polygon: polygon.bbox().area()) if kind == "inner" else \
        max(rings, key=lambda polygon: polygon.bbox().area())
    bound = ring.bbox()
    middle = (bound.bottom + bound.top) // 2
    gap = db.Box(bound.left - 10, middle - 500, bound.left + 600, middle + 500)
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(taps - db.Region(gap))


def remove_label(layout, text):
    top = layout.cell("csa")
    for layer in layout.layer_indexes():
        shapes = top.shapes(layer)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text.string == text:
                shapes.erase(shape)


def write(layout, path):
    layout.write(str(path))
    return Path(path)
