from dataclasses import dataclass, field

import klayout.db as db

from gonsa.layout.layers import DIFF, LI, LICON, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, TAP, VIA, VIA2

# all lengths in nm, with a database unit of 1 nm
COLUMN_PITCH = 2000
ROW_PITCH = 7000
TRACKS = {"INP": 6100, "INN": 6400, "VDD": 6700}
TRACK_WIDTH = 200
BUSES = {"INP": -3600, "INN": -3000, "VDD": -1500}
BUS_WIDTH = 300
RING_WIDTH = 500
PTAP_WIDTH = 400
PTAP_GAP = 2000

CLEAN = (
    "DDDDDD",
    "DABABD",
    "DBABAD",
    "DDDDDD",
)

LABELS = {
    "INP": ((70, 5), "bus"),
    "INN": ((70, 16), "bus"),
    "VDD": ((69, 16), "track"),
    "VSS": ((67, 5), "ptap"),
}


@dataclass
class ArrayLayout:
    """Pattern rows read top to bottom. A unit is A (gate on INP), B (INN), D (dummy on VDD),
    N (A with fingers of half the width), M (B with fingers of half the width), F (gate stub ends short of every track) or
    X (floating gate stub labelled D1); "." leaves the place empty.

    The p-tap ring is "closed", "gap" (cut on every layer), "none", "beside" (closed, but to the right of the n-well
    rather than around it) or "in-nwell" (the n-well grown over it). The VSS entry of labels puts the text
    ptap_label on the p-tap ring."""

    pattern: tuple = CLEAN
    moves: dict = field(default_factory=dict)
    ring: str = "closed"
    ptap: str = "closed"
    ptap_label: str = "VSS"
    labels: tuple = ("INP", "INN", "VDD", "VSS")
    extra_labels: tuple = ()
    unit_labels: tuple = ()
    drop_layers: tuple = ()
    cell: str = "input_pair"


def _box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def _square(cell, layout, layer, x, y, half):
    _box(cell, layout, layer, x - half, y - half, x + half, y + half)


def _frame(cell, layout, layer, left, bottom, right, top, width, gap=0):
    region = db.Region(db.Box(left, bottom, right, top)) - db.Region(
        db.Box(left + width, bottom + width, right - width, top - width)
    )
    if gap:
        middle = (bottom + top) // 2
        region -= db.Region(db.Box(right - width - 10, middle - gap // 2, right + 10, middle + gap // 2))
    cell.shapes(layout.layer(*layer)).insert(region)


def _unit(layout, name="unit", diff_top=5500):
    unit = layout.create_cell(name)
    _box(unit, layout, DIFF, 200, 500, 1800, diff_top)

    # two fingers of L = 350 and W = 5000 joined by a poly bar at the top
    _box(unit, layout, POLY, 500, 300, 850, 5900)
    _box(unit, layout, POLY, 1150, 300, 1500, 5900)
    _box(unit, layout, POLY, 500, 5700, 1500, 5900)

    # gate contact
    _square(unit, layout, LICON, 1000, 5800, 85)
    _square(unit, layout, LI, 1000, 5800, 145)
    _square(unit, layout, MCON, 1000, 5800, 85)
    _square(unit, layout, MET1, 1000, 5800, 160)

    # source and drain stripes, left unwired
    for left, right in ((230, 420), (920, 1080), (1580, 1770)):
        _box(unit, layout, LI, left, 600, right, diff_top - 100)
        _box(unit, layout, LICON, left + 10, 700, right - 10, 870)
    return unit


def _place(layout, top, options):
    narrow = _unit(layout, "narrow_unit", 3000)
    units = {"N": narrow, "M": narrow}
    unit = _unit(layout)
    for name, layer, point in options.unit_labels:
        unit.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(*point)))
    rows = len(options.pattern)
    columns = max(len(row) for row in options.pattern)
    for row, text in enumerate(options.pattern):
        for column, kind in enumerate(text):
            if kind == ".":
                continue
            move_x, move_y = options.moves.get((row, column), (0, 0))
            x = column * COLUMN_PITCH + move_x
            y = (rows - 1 - row) * ROW_PITCH + move_y
            top.insert(db.CellInstArray(units.get(kind, unit).cell_index(), db.Trans(x, y)))

            # gate stub from the contact up to the track of its net
            track_y = (rows - 1 - row) * ROW_PITCH
            if kind in ("A", "N", "B", "M", "D"):
                net = {"A": "INP", "N": "INP", "B": "INN", "M": "INN", "D": "VDD"}[kind]
                bottom = track_y + TRACKS[net]
                _box(top, layout, MET1, x + 900, y + 5750, x + 1100, bottom + TRACK_WIDTH)
                _box(top, layout, VIA, x + 925, bottom + 25, x + 1075, bottom + TRACK_WIDTH - 25)
            else:
                _box(top, layout, MET1, x + 900, y + 5750, x + 1100, y + 6000)
                if kind == "X":
                    top.shapes(layout.layer(68, 5)).insert(db.Text("D1", db.Trans(x + 1000, y + 5950)))
    return rows, columns


def _route(layout, top, rows, columns):
    right = columns * COLUMN_PITCH
    for row in range(rows):
        base = row * ROW_PITCH
        for net, offset in TRACKS.items():
            bottom = base + offset
            _box(top, layout, MET2, BUSES[net], bottom, right, bottom + TRACK_WIDTH)
            centre = bottom + TRACK_WIDTH // 2
            _square(top, layout, VIA2, BUSES[net] + BUS_WIDTH // 2, centre, 75)
    for net, left in BUSES.items():
        _box(top, layout, MET3, left, -1000, left + BUS_WIDTH, rows * ROW_PITCH + 500)


def _rings(layout, top, rows, columns, ring):
    right = columns * COLUMN_PITCH + 1000
    upper = rows * ROW_PITCH + 500
    if ring == "outside-nwell":
        _box(top, layout, NWELL, -1000, -400, right - 600, upper - 400)
    else:
        _box(top, layout, NWELL, -2000, -1400, right + 400, upper + 400)

    if ring != "none":
        left, bottom, top_edge = -1600, -1000, upper
        if ring == "small":
            right = (columns // 2) * COLUMN_PITCH
        if ring != "implant-only":
            _frame(top, layout, TAP, left, bottom, right, top_edge, RING_WIDTH, gap=300 if ring == "gap" else 0)

        # a p-tap ring inside the n-well, with one nsdm patch on its corner
        if ring == "wrong-implant":
            _frame(top, layout, PSDM, left - 100, bottom - 100, right + 100, top_edge + 100, RING_WIDTH + 200)
            _box(top, layout, NSDM, left - 100, bottom - 100, left + 700, bottom + 700)
        else:
            _frame(top, layout, NSDM, left - 100, bottom - 100, right + 100, top_edge + 100, RING_WIDTH + 200)

        # tie the left side of the ring to the VDD bus above it
        if ring != "floating":
            x, y = BUSES["VDD"] + BUS_WIDTH // 2, 3000
            for layer, half in ((LICON, 85), (LI, 150), (MCON, 85), (MET1, 150), (VIA, 75), (MET2, 150), (VIA2, 75)):
                _square(top, layout, layer, x, y, half)


def _ptap_outer(rows, columns, ptap):
    if ptap == "none":
        return None
    if ptap == "beside":
        left = columns * COLUMN_PITCH + 2000
        return (left, -2000, left + 3000, rows * ROW_PITCH + 1500)
    return (-2600, -2000, columns * COLUMN_PITCH + 2000, rows * ROW_PITCH + 1500)


def _ptap_ring(layout, top, rows, columns, ptap):
    outer = _ptap_outer(rows, columns, ptap)
    if outer is None:
        return
    gap = PTAP_GAP if ptap == "gap" else 0
    _frame(top, layout, TAP, *outer, PTAP_WIDTH, gap)
    _frame(top, layout, PSDM, outer[0] - 100, outer[1] - 100, outer[2] + 100, outer[3] + 100, PTAP_WIDTH + 200, gap)
    _frame(top, layout, LI, *outer, PTAP_WIDTH, gap)
    for x in range(outer[0] + 1000, outer[2] - 1000, 3000):
        _square(top, layout, LICON, x, outer[1] + 200, 85)
    if ptap == "in-nwell":
        _box(top, layout, NWELL, outer[0] - 500, outer[1] - 500, outer[2] + 500, outer[3] + 500)


def _labels(layout, top, rows, columns, options):
    for name in options.labels:
        layer, place = LABELS[name]
        text = name
        if place == "bus":
            point = (BUSES[name] + BUS_WIDTH // 2, 100)
        elif place == "track":
            point = (0, TRACKS["VDD"] + TRACK_WIDTH // 2)
        else:
            outer = _ptap_outer(rows, columns, options.ptap)
            if outer is None:
                continue
            text = options.ptap_label
            point = ((outer[0] + outer[2]) // 2, outer[1] + PTAP_WIDTH // 2)
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(*point)))
    for name, layer, point in options.extra_labels:
        top.shapes(layout.layer(*layer)).insert(db.Text(name, db.Trans(*point)))


def write_array(path, options=None):
    options = options or ArrayLayout()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(options.cell)
    rows, columns = _place(layout, top, options)
    _route(layout, top, rows, columns)
    _rings(layout, top, rows, columns, options.ring)
    _ptap_ring(layout, top, rows, columns, options.ptap)
    _labels(layout, top, rows, columns, options)
    for layer in options.drop_layers:
        index = layout.find_layer(*layer)
        if index is not None:
            layout.clear_layer(index)
    layout.write(str(path))
    return path


def write_empty(path):
    db.Layout().write(str(path))
    return path


def write_empty_cell(path, cell="input_pair"):
    layout = db.Layout()
    layout.create_cell(cell)
    layout.write(str(path))
    return path


def write_no_gates(path, cell="input_pair"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    _box(top, layout, POLY, 0, 0, 350, 5000)
    _box(top, layout, DIFF, 1000, 0, 3000, 5000)
    for name, x in (("INP", 5000), ("INN", 6000)):
        _box(top, layout, MET3, x, 0, x + 300, 5000)
        top.shapes(layout.layer(70, 5)).insert(db.Text(name, db.Trans(x + 150, 100)))
    layout.write(str(path))
    return path
