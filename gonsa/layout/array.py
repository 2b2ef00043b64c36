from dataclasses import dataclass, field

import klayout.db as db

from gonsa.layout.drawing import VIA1_PAD, Drawing, snap
from gonsa.layout.groups import mirror_name
from gonsa.layout.layers import DIFF, LI, LICON, MET1, MET2, MET3, NSDM, NWELL, PSDM, TAP

TRACK_WIDTH = 0.32

# met2 spacing is 0.14 um, and a via pad is no wider than its track, so this leaves margin
TRACK_SPACE = 0.2
GATE_PITCH = 0.7
BUS_WIDTH = 0.6
BUS_PITCH = 1.1
RING_WIDTH = 0.5
ROW_GAP = 0.3

# heights above a unit's top edge
GATE_OFFSET = 0.435
TAP_STRIP = (0.435, 0.935)

# NMOS units have no well frame, so their pitch is their diffusion and this gap, which keeps the 0.27 um diffusion
# spacing
DIFF_GAP = 0.33

# the p-tap ring sits as far past the n-well as the well reaches past the n-tap ring
WELL_MARGIN = 0.6
PTAP_GAP = 2 * WELL_MARGIN
IMPLANT_MARGIN = 0.13
BUS_MARGIN = 0.6

# bus height for one stub
STUB_ROOM = 1.4

# taps and rings are contacted sparsely, since they carry no current and every contact is a node of the rc
# extraction
CONTACT_PITCH = 4.0


class LayoutError(Exception):
    pass


@dataclass
class Bus:
    net: str
    x: float
    bottom: float
    top: float
    width: float = BUS_WIDTH


@dataclass
class Group:
    name: str
    polarity: str
    devices: dict
    pattern: dict
    rows: int
    columns: int
    rail: str
    sides: dict
    dummy_rows: bool = False
    stub_slots: int = 0
    cell: object = None
    buses: list = field(default_factory=list)


def unit_geometry(layout, unit):
    met1 = db.Region(unit.begin_shapes_rec(layout.layer(*MET1))).merged()
    boxes = sorted((polygon.bbox() for polygon in met1.each()), key=lambda box: (box.left, box.bottom))
    dbu = layout.dbu
    tallest = max(box.height() for box in boxes)
    stripes = [box for box in boxes if box.height() == tallest]
    pads = [box for box in boxes if box.height() != tallest]

    # the wiring takes the middle stripe as the source and the outer two as drains, so a unit has two fingers
    if len(stripes) != 3 or len(pads) != 2:
        raise LayoutError(f"unit {unit.name} has {len(stripes)} metal1 stripes and {len(pads)} gate pads, "
                          f"expected 3 and 2")
    stripe_x = [(box.left + box.right) / 2 * dbu for box in stripes]
    pad_box = db.DBox(pads[0].left * dbu, pads[0].bottom * dbu, pads[1].right * dbu, pads[1].top * dbu)
    return stripe_x, stripes[0].bottom * dbu, stripes[0].top * dbu, pad_box


def unit_pitch(layout, unit, polarity):
    frame = unit.dbbox()
    if polarity == "p":
        return snap(frame.width())
    diffusion = db.Region(unit.begin_shapes_rec(layout.layer(*DIFF))).bbox().to_dtype(layout.dbu)
    return snap(diffusion.width() + DIFF_GAP)


def track_offsets(count, stripe_bottom, stripe_top):
    pitch = (stripe_top - stripe_bottom) / count
    if pitch < TRACK_WIDTH + TRACK_SPACE:
        raise LayoutError(f"metal1 stripes of {stripe_top - stripe_bottom:.3f} um leave no room for {count} tracks "
                          f"of {TRACK_WIDTH} um at {TRACK_SPACE} um spacing")
    return [snap(stripe_bottom + (track + 0.5) * pitch) for track in range(count)]


def ordered_nets(group):
    """Source and drain nets, then gate nets, each in mirror order: the first half's nets, the shared ones, and the
    second half's in reverse, so that F1 and F2 or VON1 and VOP1 sit at mirrored places."""
    channel = set()
    gates = set()
    for drain, gate, source in group.devices.values():
        channel.update((drain, source))
        gates.add(gate)
    channel.add(group.rail)

    def order(nets):
        left = sorted(net for net in nets if group.sides.get(net) == "left")
        right = sorted((net for net in nets if group.sides.get(net) == "right"), key=mirror_name, reverse=True)
        shared = sorted(net for net in nets if group.sides.get(net) not in ("left", "right"))
        return left + shared + right
    return order(channel), order(gates)


def build_group(layout, unit, group):
    """A group's units with a dummy at both ends of each row, dummy rows if the group has them, and its tracks,
    buses and rings."""
    cell = layout.create_cell(group.name)
    draw = Drawing(layout, cell)
    frame = unit.dbbox()
    shift = (-frame.left, -frame.bottom)
    stripe_x, stripe_bottom, stripe_top, pads = unit_geometry(layout, unit)
    stripe_x = [x + shift[0] for x in stripe_x]
    stripe_bottom += shift[1]
    stripe_top += shift[1]
    pads = pads.moved(db.DVector(*shift))
    centre_x = (pads.left + pads.right) / 2
    unit_top = frame.height()
    pitch_x = unit_pitch(layout, unit, group.polarity)

    channel_nets, gate_nets = ordered_nets(group)
    channel_heights = track_offsets(len(channel_nets), stripe_bottom, stripe_top)
    gate_heights = [snap(unit_top + GATE_OFFSET + number * GATE_PITCH) for number in range(len(gate_nets))]
    pitch_y = snap(max(gate_heights[-1] + TRACK_WIDTH / 2, unit_top + TAP_STRIP[1]) + ROW_GAP)

    # buses inside the inner ring
    nets = list(dict.fromkeys(channel_nets + gate_nets))
    left_nets = [net for net in nets if group.sides.get(net, "common") in ("left", "both", "common")]
    right_nets = [net for net in nets if group.sides.get(net, "common") in ("right", "both")]
    edge_rows = 1 if group.dummy_rows else 0
    all_rows = group.rows + 2 * edge_rows
    all_columns = group.columns + 2
    array_left = BUS_MARGIN + len(left_nets) * BUS_PITCH
    array_right = array_left + all_columns * pitch_x
    left_bus = {net: BUS_MARGIN / 2 + (number + 0.5) * BUS_PITCH for number, net in enumerate(left_nets)}
    right_bus = {net: array_right + BUS_MARGIN / 2 + (number + 0.5) * BUS_PITCH
                 for number, net in enumerate(reversed(right_nets))}
    inner_right = array_right + BUS_MARGIN + len(right_nets) * BUS_PITCH
    array_bottom = 1.5
    array_top = array_bottom + all_rows * pitch_y

    # buses run past a short array, so that each stub of the group, and of a block beside it whose stubs cross it,
    # can take a height of its own
    slots = max(len(left_nets) + len(right_nets) + 1, group.stub_slots)
    bus_top = snap(max(array_top, array_bottom + slots * STUB_ROOM))
    inner = (0.0, 0.0, snap(inner_right), snap(bus_top + 1.0))

    implant_layer = PSDM if group.polarity == "p" else NSDM
    tap_implant = NSDM if group.polarity == "p" else PSDM
    implant = db.Region(unit.begin_shapes_rec(layout.layer(*implant_layer))).bbox().to_dtype(layout.dbu)
    implant = implant.moved(db.DVector(*shift))

    for grid_row in range(all_rows):
        origin_y = array_bottom + grid_row * pitch_y
        dummy_row = group.dummy_rows and grid_row in (0, all_rows - 1)

        # odd rows reverse the track order, so that the nets of the two halves trade places from row to row
        reverse = grid_row % 2 == 1
        channel_order = list(reversed(channel_nets)) if reverse else channel_nets
        gate_order = list(reversed(gate_nets)) if reverse else gate_nets
        tracks = dict(zip(channel_order, channel_heights))
        gate_tracks = dict(zip(gate_order, gate_heights))
        if dummy_row:
            tracks = {group.rail: tracks[group.rail]}
            gate_tracks = {}

        for grid_column in range(all_columns):
            origin_x = array_left + grid_column * pitch_x
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(origin_x + shift[0], origin_y + shift[1])))
            owner = None
            if not dummy_row and grid_column not in (0, all_columns - 1):
                owner = group.pattern[(grid_row - edge_rows, grid_column - 1)]
            wire_unit(draw, group, owner, origin_x, origin_y, tracks, gate_tracks, stripe_x, stripe_top, pads,
                      centre_x)

        # implant and tap strip
        draw.box(implant_layer, array_left, origin_y + implant.bottom, array_right, origin_y + implant.top)
        strip_bottom, strip_top = (snap(origin_y + unit_top + edge) for edge in TAP_STRIP)
        draw.box(TAP, array_left, strip_bottom, array_right, strip_top)
        draw.box(tap_implant, array_left - IMPLANT_MARGIN, strip_bottom - IMPLANT_MARGIN,
                 array_right + IMPLANT_MARGIN, strip_top + IMPLANT_MARGIN)
        draw.box(LI, inner[0], strip_bottom, inner[2], strip_top)
        draw.contact_row(LICON, 0.17, CONTACT_PITCH, array_left, array_right, (strip_bottom + strip_top) / 2, True)

        # tracks, ring to ring
        for net, offset in list(tracks.items()) + list(gate_tracks.items()):
            y = origin_y + offset
            draw.box(MET2, inner[0] - RING_WIDTH, y - TRACK_WIDTH / 2, inner[2] + RING_WIDTH, y + TRACK_WIDTH / 2)
            for buses in (left_bus, right_bus):
                if net in buses:
                    draw.via2(buses[net], y)

        # rail track to the ring
        y = origin_y + tracks[group.rail]
        draw.via1(inner[0] - RING_WIDTH / 2, y)
        draw.via1(inner[2] + RING_WIDTH / 2, y)

    for buses in (left_bus, right_bus):
        for net, x in buses.items():
            draw.box(MET3, x - BUS_WIDTH / 2, array_bottom, x + BUS_WIDTH / 2, bus_top)
            group.buses.append(Bus(net, x, array_bottom, bus_top))

    # rings
    inner_outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    if group.polarity == "p":
        draw.ring(NSDM, inner_outer, RING_WIDTH, IMPLANT_MARGIN, CONTACT_PITCH)
        draw.box(NWELL, inner_outer[0] - WELL_MARGIN, inner_outer[1] - WELL_MARGIN,
                 inner_outer[2] + WELL_MARGIN, inner_outer[3] + WELL_MARGIN)
        gap = PTAP_GAP
        outer = (inner_outer[0] - gap - RING_WIDTH, inner_outer[1] - gap - RING_WIDTH,
                 inner_outer[2] + gap + RING_WIDTH, inner_outer[3] + gap + RING_WIDTH)
        draw.ring(PSDM, outer, RING_WIDTH, IMPLANT_MARGIN, CONTACT_PITCH)
    else:
        outer = inner_outer
        draw.ring(PSDM, outer, RING_WIDTH, IMPLANT_MARGIN, CONTACT_PITCH)

    # an outer p-tap ring reaches metal3 on both sides for the substrate tie at the level above, while an NMOS
    # group's only ring carries the rail tracks and is tied through the rail's buses
    if group.polarity == "p":
        for x in (outer[0] + RING_WIDTH / 2, outer[2] - RING_WIDTH / 2):
            bottom = outer[1] + RING_WIDTH + 1.0
            top = outer[3] - RING_WIDTH - 1.0
            y = bottom
            while y <= top:
                draw.stack(x, y)
                y += 2.0
            draw.box(MET3, x - RING_WIDTH / 2, bottom - 0.3, x + RING_WIDTH / 2, top + 0.3)
            group.buses.append(Bus("VSS", x, bottom - 0.3, top + 0.3, RING_WIDTH))

    group.cell = cell
    return group


def wire_unit(draw, group, owner, origin_x, origin_y, tracks, gate_tracks, stripe_x, stripe_top, pads, centre_x):
    # gate pads
    draw.box(MET1, origin_x + pads.left, origin_y + pads.bottom, origin_x + pads.right, origin_y + pads.top)

    if owner is None:
        # dummy on the rail
        middle = origin_x + stripe_x[1]
        draw.box(MET1, middle - 0.115, origin_y + stripe_top - 0.1, middle + 0.115, origin_y + pads.bottom + 0.1)
        for x in stripe_x:
            draw.via1(origin_x + x, origin_y + tracks[group.rail])
        return

    drain, gate, source = group.devices[owner]
    draw.via1(origin_x + stripe_x[1], origin_y + tracks[source])
    for x in (stripe_x[0], stripe_x[2]):
        draw.via1(origin_x + x, origin_y + tracks[drain])

    # gate stub
    stub_top = origin_y + gate_tracks[gate] + VIA1_PAD / 2
    draw.box(MET1, origin_x + centre_x - VIA1_PAD / 2, origin_y + pads.bottom,
             origin_x + centre_x + VIA1_PAD / 2, stub_top)
    draw.via1(origin_x + centre_x, origin_y + gate_tracks[gate])
