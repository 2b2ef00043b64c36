import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from gonsa.layout.array import (BUS_PITCH, BUS_WIDTH, CONTACT_PITCH, RING_WIDTH, Bus, Group, LayoutError, build_group,
                                unit_pitch)
from gonsa.layout.drawing import VIA1_PAD, Drawing, snap
from gonsa.layout.groups import GROUPS, PAIR_GROUP, mirror_name, side_of
from gonsa.layout.layers import CAPM, LI, MET1, MET2, MET3, MET4, PSDM
from gonsa.layout.netlist import read_netlist
from gonsa.layout.pattern import choose_grid
from gonsa.pair import pair_kind

BLOCK_GAP = 3.0
CHANNEL_GAP = 3.0
TRUNK_WIDTH = 0.4
SUPPLY_TRUNK_WIDTH = 3.0
TRUNK_PITCH = 0.8
STUB_WIDTH = 0.5
CUT_PITCH = 0.4
CROSSING_GAP = 2.0
SUPPLIES = ("VDD", "VSS")

# metal4 gaps above the kit's 0.3 um spacing, between stubs that overlap in x and between crossings
STUB_SPACE = 0.4
CROSSING_SPACE = 0.5

# the kit's average current limits at 90 C, in mA a cut or an um of width
VIA1_LIMIT = 0.29
VIA2_LIMIT = 0.48
VIA3_LIMIT = 0.48
METAL2_LIMIT = 2.8

# every path is drawn for this multiple of the current that the sizing gives it
CURRENT_MARGIN = 1.5

# rpm spacing is 1.27 um, and resistors of unequal length must not leave notches in their implants
RESISTOR_GAP = 1.5
HEAD_TRACK_WIDTH = 0.32
HEAD_TRACK_GAP = 0.8
HEAD_TRACK_SPACE = 0.38
CAP_GAP = 2.0
LANE_PITCH = 1.0
LANE_WIDTH = 0.5


# floorplan rows from the top down
CENTRE_ROWS = (
    ("tail_mirror",), ("drain_replica",), ("pair",), ("loads",), ("load_bias",), ("load_cascodes",),
    ("cascode_bias",), ("sink_cascodes",), ("degeneration_p", "sinks", "degeneration_n"),
    ("cmfb_degeneration_p", "cmfb_pairs", "cmfb_degeneration_n"), ("cmfb_tails",), ("reference", "cascode_reference"),
)
LEFT_COLUMN = ("feedback_cap_p", "feedback_p", "follower_p", "filters", "filter_caps_n")
RIGHT_COLUMN = ("feedback_cap_n", "feedback_n", "follower_n", "filter_caps_p")


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no sizing {path}")
    try:
        sizing = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise LayoutError(f"cannot read the sizing {path}: {error}")
    if not isinstance(sizing, dict) or not isinstance(sizing.get("transistors"), list):
        raise LayoutError(f"the sizing {path} has no list of transistors")
    return sizing


def transistor_currents(sizing):
    """Each transistor's current in mA at the typical corner, from its record in the sizing."""
    currents = {}
    for record in sizing["transistors"]:
        if not isinstance(record, dict):
            raise LayoutError(f"the sizing has a transistor record that is not a table: {record!r}")
        name = record.get("name")
        try:
            current = float(record["current_ua"]) / 1000
        except (KeyError, TypeError, ValueError):
            raise LayoutError(f"the sizing gives transistor {name} no current_ua")
        if not math.isfinite(current) or current < 0:
            raise LayoutError(f"the sizing gives transistor {name} a current of {record['current_ua']} uA")
        currents[name] = current
    return currents


def net_currents(sizing, netlist):
    """The current in mA that crosses each net on a transistor's drain or source, from the netlist's nets and the
    sizing's currents."""
    currents = transistor_currents(sizing)
    leaving = {}
    entering = {}
    for name, transistor in netlist.transistors.items():
        if name not in currents:
            raise LayoutError(f"the sizing gives no current for transistor {name} of the netlist")

        # a pfet passes its current from source to drain, an nfet from drain to source
        polarity = transistor.model.split("_")[0]
        if polarity == "pfet":
            high, low = transistor.source, transistor.drain
        elif polarity == "nfet":
            high, low = transistor.drain, transistor.source
        else:
            raise LayoutError(f"transistor {name} is a {transistor.model}, neither pfet nor nfet")
        leaving[high] = leaving.get(high, 0.0) + currents[name]
        entering[low] = entering.get(low, 0.0) + currents[name]

    # resistors carry the difference where a net's transistors bring in and take out unequal currents
    through = {net: max(leaving.get(net, 0.0), entering.get(net, 0.0)) for net in leaving.keys() | entering.keys()}

    # each side's supply trunk feeds about half of the csa, so a supply stub or crossing takes half of what the
    # transistors draw from VDD, and VSS the same, since the sinks return their current through resistors
    if "VDD" not in leaving:
        raise LayoutError("no transistor of the netlist draws current from VDD")
    for net in SUPPLIES:
        through[net] = leaving["VDD"] / 2
    return through


def drawn_currents(sizing, netlist):
    """Each net's current with the margin, in mA."""
    return {net: CURRENT_MARGIN * current for net, current in net_currents(sizing, netlist).items()}


def cuts(current, limit):
    return max(1, math.ceil(current / limit - 1e-9))


def stack_width(count):
    """The width of a wire that holds count cuts in a column at the cut pitch."""
    return round(count * CUT_PITCH + 0.2, 3)


@dataclass
class Block:
    name: str
    cell: object
    column: str
    buses: list = field(default_factory=list)
    x: float = 0.0
    y: float = 0.0

    @property
    def box(self):
        return self.cell.dbbox().moved(db.DVector(self.x, self.y))


@dataclass
class Terminal:
    net: str
    x: float
    bottom: float
    top: float
    channel: str
    layer: object = MET3


def load_cell(layout, path, name):
    source = db.Layout()
    source.read(str(path))
    tops = source.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected 1")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def group_cell(layout, unit_cells, plan, netlist, stub_slots=0):
    devices = {}
    counts = {}
    kind = None
    for name in plan.devices:
        transistor = netlist.transistors[name]
        devices[name] = (transistor.drain, transistor.gate, transistor.source)
        counts[name] = transistor.units
        if kind not in (None, transistor.kind):
            raise LayoutError(f"group {plan.name} mixes {kind} and {transistor.kind}")
        kind = transistor.kind
    unit = unit_cells[kind]
    polarity = "p" if "pfet" in kind[0] else "n"
    wells = {netlist.transistors[name].body for name in plan.devices}
    rail = wells.pop()
    if wells:
        raise LayoutError(f"group {plan.name} has more than one body net")

    # the pair's point-symmetric pattern while its devices are equal
    first_count, *other_counts = counts.values()
    if plan.name == PAIR_GROUP and other_counts == [first_count]:
        rows, columns = pair_grid(counts)
        first, second = plan.devices
        pattern = {(row, column): first if pair_kind(row, column) == "A" else second
                   for row in range(rows) for column in range(columns)}
    else:
        rows, columns, pattern = choose_grid(counts, plan.width, unit_pitch(layout, unit, polarity))

    sides = {net: side_of(net) for device in devices.values() for net in device}
    sides[rail] = "both"
    # dummy rows for the pair only
    group = Group(plan.name, polarity, devices, pattern, rows, columns, rail, sides, plan.name == PAIR_GROUP,
                  stub_slots)
    return build_group(layout, unit, group)


def pair_grid(counts):
    first, second = counts.values()
    if first != second:
        raise LayoutError(f"the input pair has {first} and {second} units")
    total = first + second
    for rows in (8, 10, 12, 14, 16, 6):
        columns = total // rows
        if rows * columns == total and columns % 4 == 0:
            return rows, columns
    raise LayoutError(f"no point-symmetric grid of even rows and columns a multiple of 4 holds {total} units")


def bank_side(net):
    """A bank in the central column takes each half's nets out on that half's side, and VSS on both."""
    if net in SUPPLIES:
        return "both"
    found = side_of(net)
    return "left" if found == "common" else found


def resistor_bank(layout, name, resistors, cells, side, currents):
    """Resistors side by side, each head joined through a stub to a track below or above and on to a side bus."""
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    x = 2.0
    placed = []
    for resistor in resistors:
        child = cells[resistor.cell]
        frame = child.dbbox()
        origin = (x - frame.left, -frame.bottom)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*origin)))
        heads = head_boxes(layout, child)
        placed.append((resistor, [head.moved(db.DVector(*origin)) for head in heads]))
        x += frame.width() + RESISTOR_GAP
    body_right = x - RESISTOR_GAP
    height = max(heads[1].top for _, heads in placed)

    bottom_nets = sorted({resistor.minus for resistor, _ in placed})
    top_nets = sorted({resistor.plus for resistor, _ in placed})
    nets = sorted(set(bottom_nets) | set(top_nets))
    bus_x = {}
    left_nets = [net for net in nets if side(net) in ("left", "both")]
    right_nets = [net for net in nets if side(net) in ("right", "both")]
    for number, net in enumerate(left_nets):
        bus_x[(net, "left")] = 1.0 - (number + 0.5) * BUS_PITCH
    for number, net in enumerate(right_nets):
        bus_x[(net, "right")] = body_right + 1.0 + (number + 0.5) * BUS_PITCH

    # each track carries its net's current and holds its via2 cuts in a column on every bus
    widths = {net: max(HEAD_TRACK_WIDTH, stack_width(cuts(currents.get(net, 0.0), VIA2_LIMIT)),
                       snap(currents.get(net, 0.0) / METAL2_LIMIT)) for net in nets}
    bottom_y = {}
    y = -HEAD_TRACK_GAP
    for net in bottom_nets:
        bottom_y[net] = snap(y - widths[net] / 2)
        y -= widths[net] + HEAD_TRACK_SPACE
    top_y = {}
    y = height + HEAD_TRACK_GAP
    for net in top_nets:
        top_y[net] = snap(y + widths[net] / 2)
        y += widths[net] + HEAD_TRACK_SPACE

    left = min(min(bus_x.values()) - BUS_WIDTH / 2, 2.0)
    right = max(max(bus_x.values()) + BUS_WIDTH / 2, body_right)
    for resistor, heads in placed:
        for head, net, tracks in ((heads[0], resistor.minus, bottom_y), (heads[1], resistor.plus, top_y)):
            y = tracks[net]
            middle = snap((head.left + head.right) / 2)
            count = cuts(currents.get(net, 0.0), VIA1_LIMIT)
            half = max(VIA1_PAD, stack_width(count)) / 2
            edge = head.bottom + 0.5 if y < head.bottom else head.top - 0.5
            draw.box(MET1, middle - half, min(edge, y - VIA1_PAD / 2), middle + half, max(edge, y + VIA1_PAD / 2))
            for number in range(count):
                draw.via1(snap(middle + (number - (count - 1) / 2) * CUT_PITCH), y)
    for tracks in (bottom_y, top_y):
        for net, y in tracks.items():
            draw.box(MET2, left, y - widths[net] / 2, right, y + widths[net] / 2)
            count = cuts(currents.get(net, 0.0), VIA2_LIMIT)
            for (bus_net, _), x_bus in bus_x.items():
                if bus_net == net:
                    for number in range(count):
                        draw.via2(x_bus, snap(y + (number - (count - 1) / 2) * CUT_PITCH))

    low = min(y - widths[net] / 2 for net, y in bottom_y.items()) - 0.5
    high = max(y + widths[net] / 2 for net, y in top_y.items()) + 0.5
    buses = []
    for (net, _), x_bus in bus_x.items():
        draw.box(MET3, x_bus - BUS_WIDTH / 2, low, x_bus + BUS_WIDTH / 2, high)
        buses.append(Bus(net, x_bus, low, high))

    # substrate ring
    outer = (left - 1.6, low - 1.6, right + 1.6, high + 1.6)
    draw.ring(PSDM, outer, RING_WIDTH, 0.13, CONTACT_PITCH)
    ring_sides = {bus_side for _, bus_side in bus_x} | ({"left", "right"} if side("VSS") == "both" else {side("VSS")})
    for ring_side in sorted(ring_sides):
        ring_x = outer[0] + RING_WIDTH / 2 if ring_side == "left" else outer[2] - RING_WIDTH / 2
        y = outer[1] + RING_WIDTH + 1.0
        while y <= outer[3] - RING_WIDTH - 1.0:
            draw.stack(ring_x, y)
            y += 2.0
        draw.box(MET3, ring_x - 0.25, outer[1] + RING_WIDTH + 0.7, ring_x + 0.25, outer[3] - RING_WIDTH - 0.7)
        buses.append(Bus("VSS", ring_x, outer[1] + RING_WIDTH + 0.7, outer[3] - RING_WIDTH - 0.7, RING_WIDTH))
    return cell, buses


def head_boxes(layout, cell):
    met1 = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
    boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in met1.each()), key=lambda box: box.bottom)
    if len(boxes) != 2:
        raise LayoutError(f"resistor cell {cell.name} has {len(boxes)} metal1 heads, expected 2")
    return boxes


def cap_field(layout, name, capacitors, cells, columns, channel):
    """Capacitors in rows; each top plate reaches the channel side on a metal4 lane of its own in the gap above."""
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    child = cells[capacitors[0].cell]
    frame = child.dbbox()
    plate = plate_box(layout, child)
    lanes_height = columns * LANE_PITCH + LANE_PITCH
    pitch_x = frame.width() + CAP_GAP
    pitch_y = frame.height() + lanes_height
    rows = -(-len(capacitors) // columns)
    span = columns * pitch_x - CAP_GAP
    edge = span if channel == "right" else 0.0
    terminals = []
    for number, capacitor in enumerate(capacitors):
        row = number // columns
        # the cap nearest the channel takes the lowest lane, so that no lane crosses another cap's jog
        rank = number % columns
        slot = columns - 1 - rank if channel == "right" else rank
        x = slot * pitch_x
        y = row * pitch_y
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x - frame.left, y - frame.bottom)))
        top_plate = plate.moved(db.DVector(x - frame.left, y - frame.bottom))
        lane_y = snap(y + frame.height() + (rank + 1) * LANE_PITCH)
        middle = snap((top_plate.left + top_plate.right) / 2)
        draw.box(MET4, middle - LANE_WIDTH / 2, top_plate.top - 1.0, middle + LANE_WIDTH / 2, lane_y + LANE_WIDTH / 2)
        draw.box(MET4, min(middle, edge) - LANE_WIDTH / 2, lane_y - LANE_WIDTH / 2,
                 max(middle, edge) + LANE_WIDTH / 2, lane_y + LANE_WIDTH / 2)
        terminals.append(Terminal(capacitor.top, edge, lane_y, lane_y, channel, MET4))

    # bottom plates and their bus
    bottom_net = capacitors[0].bottom
    height = rows * pitch_y - lanes_height
    # straps cross only the slots that hold a capacitor, so none runs over an empty slot of the last row
    occupied = {}
    for number in range(len(capacitors)):
        rank = number % columns
        slot = columns - 1 - rank if channel == "right" else rank
        occupied.setdefault(number // columns, []).append(slot)
    for row, slots in occupied.items():
        y = row * pitch_y + frame.height() / 2
        low_x = min(slots) * pitch_x if channel == "right" else 0.0
        high_x = span if channel == "right" else max(slots) * pitch_x + frame.width()
        draw.box(MET3, low_x, y - 1.0, high_x, y + 1.0)
    for slot in range(columns):
        rows_with_slot = [row for row, slots in occupied.items() if slot in slots]
        x = slot * pitch_x + frame.width() / 2
        draw.box(MET3, x - 1.0, 0.0, x + 1.0, max(rows_with_slot) * pitch_y + frame.height())
    bus_x = edge + (1.0 if channel == "right" else -1.0)
    draw.box(MET3, min(edge, bus_x) - 0.5, 0.0, max(edge, bus_x) + 0.5, height)
    for row in range(rows):
        y = row * pitch_y + frame.height() / 2
        draw.box(MET3, min(edge, bus_x), y - 1.0, max(edge, bus_x), y + 1.0)
    terminals.append(Terminal(bottom_net, bus_x, 1.0, height - 1.0, channel, MET3))
    return cell, terminals


def plate_box(layout, cell):
    met4 = db.Region(cell.begin_shapes_rec(layout.layer(*MET4))).merged()
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*CAPM))).bbox()
    for polygon in met4.each():
        if polygon.bbox().overlaps(capm):
            return polygon.bbox().to_dtype(layout.dbu)
    raise LayoutError(f"capacitor cell {cell.name} has no metal4 plate over its capm")


def block_terminals(block, x=0.0, y=0.0):
    """Each bus of a block placed at x, y as a terminal, facing the channel on its side."""
    box = block.cell.dbbox()
    middle = (box.left + box.right) / 2
    terminals = []
    for bus in block.buses:
        if isinstance(bus, Terminal):
            terminals.append(Terminal(bus.net, bus.x + x, bus.bottom + y, bus.top + y, block.column, bus.layer))
            continue
        if block.column == "left":
            channel = "left"
        elif block.column == "right":
            channel = "right"
        else:
            channel = "left" if bus.x < middle else "right"
        terminals.append(Terminal(bus.net, bus.x + x, bus.bottom + y, bus.top + y, channel))
    return terminals


def stack_column(rows, top, x_edge, align):
    """Rows of blocks one under the other from the given top. In the central column the middle block of a row of
    three, or the first of a row of two, stands on the axis and the others beside it."""
    y = top
    for row in rows:
        widths = [block.cell.dbbox().width() for block in row]
        span = sum(widths) + BLOCK_GAP * (len(row) - 1)
        if align == "centre":
            anchor = len(row) // 2 if len(row) % 2 else 0
            x = x_edge - widths[anchor] / 2 - sum(widths[:anchor]) - BLOCK_GAP * anchor
        elif align == "right":
            x = x_edge - span
        else:
            x = x_edge
        height = max(block.cell.dbbox().height() for block in row)
        for block, width in zip(row, widths):
            box = block.cell.dbbox()
            block.x = snap(x - box.left)
            block.y = snap(y - box.top)
            x += width + BLOCK_GAP
        y -= height + BLOCK_GAP
    return y


class Router:
    def __init__(self, draw, currents):
        self.draw = draw
        self.currents = currents
        self.stubs = []

    def cuts(self, net):
        return cuts(self.currents.get(net, 0.0), VIA3_LIMIT)

    def width(self, net):
        return max(STUB_WIDTH, stack_width(self.cuts(net)))

    def free(self, net, y, left, right):
        width = self.width(net)
        for other_net, other_y, other_left, other_right, other_width in self.stubs:
            if other_right + 0.5 < left or right < other_left - 0.5:
                continue
            if other_net == net and round(other_y, 3) == round(y, 3):
                continue
            if abs(other_y - y) < (width + other_width) / 2 + STUB_SPACE:
                return False
        return True

    def place(self, terminal, trunk_x, fixed=False):
        left = min(terminal.x, trunk_x) - 0.5
        right = max(terminal.x, trunk_x) + 0.5
        width = self.width(terminal.net)
        low = terminal.bottom + width / 2 + 0.2
        high = terminal.top - width / 2 - 0.2
        if fixed:
            candidates = [terminal.bottom]
        else:
            middle = (low + high) / 2
            steps = int((high - low) / 0.1) + 1
            candidates = sorted((snap(low + step * 0.1) for step in range(max(steps, 1))),
                                key=lambda value: abs(value - middle))
        for y in candidates:
            if self.free(terminal.net, y, left, right):
                self.stubs.append((terminal.net, y, left, right, width))
                return y
        raise LayoutError(f"no room for a metal4 stub of {terminal.net} from x = {terminal.x:.2f} to the trunk at "
                          f"{trunk_x:.2f} between y = {terminal.bottom:.2f} and {terminal.top:.2f}")

    def stub(self, terminal, trunk_x, y):
        width = self.width(terminal.net)
        self.draw.box(MET4, min(terminal.x, trunk_x) - 0.2, y - width / 2, max(terminal.x, trunk_x) + 0.2,
                      y + width / 2)
        if terminal.layer == MET3:
            self.vias(terminal.net, terminal.x, y)
        self.vias(terminal.net, trunk_x, y)

    def vias(self, net, x, y):
        count = self.cuts(net)
        for number in range(count):
            self.draw.via3(x, snap(y + (number - (count - 1) / 2) * CUT_PITCH))


def build(netlist_path, sizing_path, cells_dir, out_path, report_path):
    netlist = read_netlist(netlist_path)
    currents = drawn_currents(read_sizing(sizing_path), netlist)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("csa")
    draw = Drawing(layout, top)
    cells_dir = Path(cells_dir)

    # device cells from Magic
    unit_cells = {}
    for transistor in netlist.transistors.values():
        if transistor.kind not in unit_cells:
            name = transistor.cell
            unit_cells[transistor.kind] = load_cell(layout, cells_dir / f"{name}.gds", name)
    passives = {}
    for device in list(netlist.resistors.values()) + list(netlist.capacitors.values()):
        if device.cell not in passives:
            passives[device.cell] = load_cell(layout, cells_dir / f"{device.cell}.gds", device.cell)

    # matched groups and single devices
    blocks = {}
    grids = {}
    for plan in GROUPS:
        group = group_cell(layout, unit_cells, plan, netlist)
        blocks[plan.name] = Block(plan.name, group.cell, plan.column, group.buses)
        grids[plan.name] = {"rows": group.rows, "columns": group.columns,
                            "empty": sum(owner is None for owner in group.pattern.values())}

    # resistors and capacitors
    resistors = netlist.resistors
    capacitors = netlist.capacitors
    banks = (
        ("degeneration_p", ("RB5", "R3"), "centre"),
        ("degeneration_n", ("R4",), "centre"),
        ("cmfb_degeneration_p", ("RC1",), "centre"),
        ("cmfb_degeneration_n", ("RC2",), "centre"),
        ("filters", ("RFT", "RFN", "RFL", "RFP", "RFS", "RB7", "RB9"), "left"),
        ("feedback_p", ("RF1",), "left"),
        ("feedback_n", ("RF2",), "right"),
    )
    for name, members, column in banks:
        side = bank_side if column == "centre" else (lambda net, column=column: "right" if column == "left" else "left")
        cell, buses = resistor_bank(layout, name, [resistors[member] for member in members], passives, side,
                                    currents)
        blocks[name] = Block(name, cell, column, buses)
    fields = (
        ("filter_caps_n", [capacitors[name] for name in capacitors if capacitors[name].bottom == "VSS"], 2, "left"),
        ("filter_caps_p", [capacitors[name] for name in capacitors if capacitors[name].bottom == "VDD"], 2, "right"),
        ("feedback_cap_p", [capacitors["CF1"]], 1, "left"),
        ("feedback_cap_n", [capacitors["CF2"]], 1, "right"),
    )
    for name, members, columns, column in fields:
        channel = "right" if column == "left" else "left"
        cell, terminals = cap_field(layout, name, members, passives, columns, channel)
        blocks[name] = Block(name, cell, column, terminals)

    # floorplan
    centre = [[blocks[name] for name in row] for row in CENTRE_ROWS]
    left = [[blocks[name]] for name in LEFT_COLUMN]
    right = [[blocks[name]] for name in RIGHT_COLUMN]

    # the stubs of blocks that share a row cross each other's height, so each group of such a row is drawn again
    # with buses long enough for every stub of the row
    plans = {plan.name: plan for plan in GROUPS}
    for row in centre:
        if len(row) < 2:
            continue
        slots = sum(len(block.buses) for block in row) + 1
        for block in row:
            if block.name in plans:
                layout.delete_cell(block.cell.cell_index())
                group = group_cell(layout, unit_cells, plans[block.name], netlist, slots)
                block.cell = group.cell
                block.buses = group.buses
    stack_column(centre, 0.0, 0.0, "centre")
    centre_left = min(block.box.left for row in centre for block in row)
    centre_right = max(block.box.right for row in centre for block in row)

    # a net with one bus only, such as INP, keeps to that bus and stays out of the channels
    terminals = [terminal for block in blocks.values() for terminal in block_terminals(block)]
    counts = {}
    for terminal in terminals:
        counts[terminal.net] = counts.get(terminal.net, 0) + 1
    lone = {net for net, count in counts.items() if count == 1}
    channel_nets = {"left": set(), "right": set()}
    for terminal in terminals:
        if terminal.net not in lone:
            channel_nets[terminal.channel].add(terminal.net)
    widths = {channel: sum(SUPPLY_TRUNK_WIDTH + 0.6 if net in SUPPLIES else TRUNK_PITCH for net in nets)
              for channel, nets in channel_nets.items()}
    left_channel = (centre_left - CHANNEL_GAP - widths["left"], centre_left - CHANNEL_GAP)
    right_channel = (centre_right + CHANNEL_GAP, centre_right + CHANNEL_GAP + widths["right"])
    stack_column(left, 0.0, left_channel[0] - CHANNEL_GAP, "right")
    stack_column(right, 0.0, right_channel[1] + CHANNEL_GAP, "left")
    for block in blocks.values():
        top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(block.x, block.y)))

    trunk_x = {}
    for channel, (low, high) in (("left", left_channel), ("right", right_channel)):
        x = low
        # supplies outermost, right channel mirrored
        order = sorted(channel_nets[channel], key=lambda net: (net not in SUPPLIES, mirror_name(net)))
        for net in order if channel == "left" else list(reversed(order)):
            pitch = SUPPLY_TRUNK_WIDTH + 0.6 if net in SUPPLIES else TRUNK_PITCH
            trunk_x[(channel, net)] = snap(x + pitch / 2)
            x += pitch

    # stubs, fixed lanes first, then the shortest buses, which have the fewest heights to choose from
    router = Router(draw, currents)
    terminals = [terminal for block in blocks.values() for terminal in block_terminals(block, block.x, block.y)]
    reach = {}
    lone_terminals = {}
    for terminal in sorted(terminals, key=lambda terminal: (terminal.layer != MET4, terminal.top - terminal.bottom)):
        if terminal.net in lone:
            lone_terminals[terminal.net] = terminal
            continue
        x = trunk_x[(terminal.channel, terminal.net)]
        y = router.place(terminal, x, fixed=terminal.layer == MET4)
        router.stub(terminal, x, y)
        reach.setdefault((terminal.channel, terminal.net), []).append(y)

    # nets on both sides cross above every block, and the supplies below every block too, so that each side's
    # supply trunk is fed from both ends
    shared = sorted(channel_nets["left"] & channel_nets["right"])
    top_y = max(block.box.top for block in blocks.values()) + CROSSING_GAP
    bottom_y = min(block.box.bottom for block in blocks.values()) - CROSSING_GAP
    crossings = []
    for net in shared:
        width = router.width(net)
        crossings.append((net, snap(top_y + width / 2)))
        top_y += width + CROSSING_SPACE
    for net in shared:
        if net in SUPPLIES:
            width = router.width(net)
            crossings.append((net, snap(bottom_y - width / 2)))
            bottom_y -= width + CROSSING_SPACE
    for net, y in crossings:
        left_x = trunk_x[("left", net)]
        right_x = trunk_x[("right", net)]
        width = router.width(net)
        draw.box(MET4, left_x - 0.2, y - width / 2, right_x + 0.2, y + width / 2)
        router.vias(net, left_x, y)
        router.vias(net, right_x, y)
        reach[("left", net)].append(y)
        reach[("right", net)].append(y)

    for (channel, net), ys in reach.items():
        x = trunk_x[(channel, net)]
        width = SUPPLY_TRUNK_WIDTH if net in SUPPLIES else TRUNK_WIDTH
        draw.box(MET3, x - width / 2, min(ys) - 0.6, x + width / 2, max(ys) + 0.6)

    # one label for each net
    labelled = set()
    for (channel, net), ys in sorted(reach.items()):
        if net in labelled:
            continue
        x = trunk_x[(channel, net)]
        y = (min(ys) + max(ys)) / 2
        draw.label(MET3, net, x, y)
        labelled.add(net)
    for net, terminal in sorted(lone_terminals.items()):
        y = snap((terminal.bottom + terminal.top) / 2)
        draw.box(terminal.layer, terminal.x - 0.2, y - 0.2, terminal.x + 0.2, y + 0.2)
        draw.label(terminal.layer, net, terminal.x, y)
        labelled.add(net)
    missing = sorted(set(netlist.ports) - labelled)
    if missing:
        raise LayoutError(f"ports with no metal to label: {', '.join(missing)}")

    layout.write(str(out_path))
    box = top.dbbox()
    report = {
        "width_um": round(box.width(), 3),
        "height_um": round(box.height(), 3),
        "area_um2": round(box.width() * box.height(), 1),
        "blocks": {name: [round(value, 3) for value in (block.box.left, block.box.bottom, block.box.right,
                                                        block.box.top)] for name, block in blocks.items()},
        "grids": grids,
        "trunks": {channel: sorted(nets) for channel, nets in channel_nets.items()},
    }
    Path(report_path).write_text(json.dumps(report, indent=1) + "\n")
    print(f"csa: {len(blocks)} blocks, {box.width():.2f} x {box.height():.2f} um, {report['area_um2']:.0f} um2")


def main():
    parser = argparse.ArgumentParser(description="place and wire the csa")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--report", required=True)
    arguments = parser.parse_args()
    try:
        build(arguments.netlist, arguments.sizing, arguments.cells, arguments.out, arguments.report)
    except LayoutError as error:
        sys.exit(f"csa: {error}")


if __name__ == "__main__":
    main()
