import argparse
import sys

import klayout.db as db

from gonsa.layout.array import LayoutError, unit_geometry
from gonsa.layout.drawing import VIA1_PAD, Drawing, snap
from gonsa.layout.layers import LI, LICON, MET1, MET2, MET3, NSDM, NWELL, PSDM, TAP
from gonsa.pair import ARRAY

TRACK_WIDTH = 0.5
TRACK_SPACE = 0.2
BUS_WIDTH = 0.6
BUS_PITCH = 1.1
RING_WIDTH = 0.5
ROW_GAP = 0.3

# gate tracks above the unit's top edge
GATE_TRACKS = (0.435, 1.135)

# n-tap strip above the unit's top edge keeps every p-diffusion within the latch-up distance of a tap
TAP_STRIP = (0.435, 0.935)


def track_offsets(stripe_bottom, stripe_top, unit_top):
    pitch = (stripe_top - stripe_bottom) / 4
    if pitch < TRACK_WIDTH + TRACK_SPACE:
        sys.exit(f"input_pair: metal1 stripes of {stripe_top - stripe_bottom:.3f} um leave no room for four "
                 f"tracks of {TRACK_WIDTH} um over the channel; the finger width is too small")
    channel = tuple(snap(stripe_bottom + (track + 0.5) * pitch) for track in range(4))
    gates = tuple(snap(unit_top + offset) for offset in GATE_TRACKS)
    return channel, gates


def row_tracks(row, channel, gates):
    # odd rows swap the drain tracks and the gate tracks, so that D1 and D2, INP and INN have the same neighbours
    drains = ("D1", "D2") if row % 2 == 0 else ("D2", "D1")
    gate_nets = ("INP", "INN") if row % 2 == 0 else ("INN", "INP")
    nets = ("TAIL",) + drains + ("VDD",) + gate_nets
    return dict(zip(nets, channel + gates))


def unit_kind(row, column):
    if (row + column // 2) % 2 == 0:
        return "A"
    return "B"


def placement(rows, columns):
    kinds = {}
    for row in range(rows):
        for column in range(columns):
            kinds[(row, column)] = unit_kind(row, column)
    return kinds


def build(unit_path, out_path):
    source = db.Layout()
    source.read(unit_path)
    unit_source = source.cell("pair_unit")
    if unit_source is None:
        sys.exit(f"input_pair: {unit_path} has no cell pair_unit")

    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("input_pair")
    unit = layout.create_cell("pair_unit")
    unit.copy_tree(unit_source)
    draw = Drawing(layout, top)

    frame = unit.dbbox()
    if abs(frame.left) > 1e-6 or abs(frame.bottom) > 1e-6:
        sys.exit(f"input_pair: unit origin is not its lower left corner ({frame})")
    try:
        stripe_x, stripe_bottom, stripe_top, pads = unit_geometry(layout, unit)
    except LayoutError as error:
        sys.exit(f"input_pair: {error}")
    centre_x = (pads.left + pads.right) / 2
    implant = db.Region(unit.begin_shapes_rec(layout.layer(*PSDM))).bbox().to_dtype(layout.dbu)

    pitch_x = frame.width()
    channel, gates = track_offsets(stripe_bottom, stripe_top, frame.height())
    pitch_y = snap(max(gates) + TRACK_WIDTH / 2 + ROW_GAP)

    rows = ARRAY.rows
    columns = ARRAY.columns
    kinds = placement(rows, columns)
    all_rows = rows + 2
    all_columns = columns + 2

    # buses inside the n-tap ring, left and right of the array
    array_left = 3 * BUS_PITCH + 0.6
    array_right = array_left + all_columns * pitch_x
    left_buses = {"INP": 0.6 + 0.5 * BUS_PITCH, "D1": 0.6 + 1.5 * BUS_PITCH, "TAIL": 0.6 + 2.5 * BUS_PITCH}
    right_buses = {
        "TAIL": array_right + 0.5 * BUS_PITCH,
        "D2": array_right + 1.5 * BUS_PITCH,
        "INN": array_right + 2.5 * BUS_PITCH,
    }
    ring_inner_right = array_right + 3 * BUS_PITCH + 0.6
    array_bottom = 1.5
    array_top = array_bottom + all_rows * pitch_y
    ring_inner = (-0.0, -0.0, ring_inner_right, array_top + 1.5)

    for grid_row in range(all_rows):
        origin_y = array_bottom + grid_row * pitch_y
        dummy_row = grid_row in (0, all_rows - 1)
        tracks = row_tracks(grid_row - 1, channel, gates)

        # dummy rows carry TAIL too, so that the gate tracks of the outer rows have the same neighbours as the rest
        if dummy_row:
            tracks = {net: tracks[net] for net in ("TAIL", "VDD")}
        for grid_column in range(all_columns):
            origin_x = array_left + grid_column * pitch_x
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(origin_x, origin_y)))
            dummy = dummy_row or grid_column in (0, all_columns - 1)
            kind = "dummy" if dummy else kinds[(grid_row - 1, grid_column - 1)]
            wire_unit(draw, kind, origin_x, origin_y, tracks, stripe_x, stripe_top, pads, centre_x)

        # implant under the row, n-tap strip above it
        draw.box(PSDM, array_left, origin_y + implant.bottom, array_right, origin_y + implant.top)
        strip_bottom, strip_top = (snap(origin_y + frame.height() + edge) for edge in TAP_STRIP)
        draw.box(TAP, array_left, strip_bottom, array_right, strip_top)
        draw.box(NSDM, array_left - 0.13, strip_bottom - 0.13, array_right + 0.13, strip_top + 0.13)
        draw.box(LI, ring_inner[0], strip_bottom, ring_inner[2], strip_top)
        draw.contact_row(LICON, 0.17, 1.0, array_left, array_right, (strip_bottom + strip_top) / 2, True)

        # tracks of equal length, ring to ring
        for offset in tracks.values():
            y = origin_y + offset
            draw.box(MET2, ring_inner[0] - RING_WIDTH, y - TRACK_WIDTH / 2,
                     ring_inner[2] + RING_WIDTH, y + TRACK_WIDTH / 2)

        # track ends on the ring and on the buses
        y = origin_y + tracks["VDD"]
        draw.via1(ring_inner[0] - RING_WIDTH / 2, y)
        draw.via1(ring_inner[2] + RING_WIDTH / 2, y)
        for buses in (left_buses, right_buses):
            for net, x in buses.items():
                if net in tracks:
                    draw.via2(x, origin_y + tracks[net])

    bus_bottom = array_bottom
    bus_top = array_top
    for buses in (left_buses, right_buses):
        for net, x in buses.items():
            draw.box(MET3, x - BUS_WIDTH / 2, bus_bottom, x + BUS_WIDTH / 2, bus_top)
            draw.label(MET3, net, x, (bus_bottom + bus_top) / 2)

    # well over the array
    ntap_outer = (ring_inner[0] - RING_WIDTH, ring_inner[1] - RING_WIDTH,
                  ring_inner[2] + RING_WIDTH, ring_inner[3] + RING_WIDTH)
    draw.ring(NSDM, ntap_outer, RING_WIDTH, 0.13)
    well_margin = 0.6
    draw.box(NWELL, ntap_outer[0] - well_margin, ntap_outer[1] - well_margin,
             ntap_outer[2] + well_margin, ntap_outer[3] + well_margin)
    draw.label(MET1, "VDD", ntap_outer[0] + RING_WIDTH / 2, (ntap_outer[1] + ntap_outer[3]) / 2)

    ptap_gap = well_margin + 0.6
    ptap_outer = (ntap_outer[0] - ptap_gap - RING_WIDTH, ntap_outer[1] - ptap_gap - RING_WIDTH,
                  ntap_outer[2] + ptap_gap + RING_WIDTH, ntap_outer[3] + ptap_gap + RING_WIDTH)
    draw.ring(PSDM, ptap_outer, RING_WIDTH, 0.13)
    draw.label(MET1, "VSS", ptap_outer[0] + RING_WIDTH / 2, (ptap_outer[1] + ptap_outer[3]) / 2)

    layout.write(out_path)
    box = top.dbbox()
    print(f"input_pair: {rows} x {columns} units and dummies, {box.width():.2f} x {box.height():.2f} um")


def wire_unit(draw, kind, origin_x, origin_y, tracks, stripe_x, stripe_top, pads, centre_x):
    # join both gate pads
    draw.box(MET1, origin_x + pads.left, origin_y + pads.bottom, origin_x + pads.right, origin_y + pads.top)

    if kind == "dummy":
        # gate, source and drains all to VDD
        middle = origin_x + stripe_x[1]
        draw.box(MET1, middle - 0.115, origin_y + stripe_top - 0.1, middle + 0.115, origin_y + pads.bottom + 0.1)
        for x in stripe_x:
            draw.via1(origin_x + x, origin_y + tracks["VDD"])
        return

    drain = "D1" if kind == "A" else "D2"
    gate = "INP" if kind == "A" else "INN"
    draw.via1(origin_x + stripe_x[1], origin_y + tracks["TAIL"])
    for x in (stripe_x[0], stripe_x[2]):
        draw.via1(origin_x + x, origin_y + tracks[drain])

    # gate stub up to its track
    stub_top = origin_y + tracks[gate] + VIA1_PAD / 2
    draw.box(MET1, origin_x + centre_x - VIA1_PAD / 2, origin_y + pads.bottom,
             origin_x + centre_x + VIA1_PAD / 2, stub_top)
    draw.via1(origin_x + centre_x, origin_y + tracks[gate])


def main():
    parser = argparse.ArgumentParser(description="place and wire the input-pair array")
    parser.add_argument("--unit", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    build(arguments.unit, arguments.out)


if __name__ == "__main__":
    main()
