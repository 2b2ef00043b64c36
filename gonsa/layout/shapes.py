from dataclasses import dataclass, field

import klayout.db as db

from gonsa.layout.geometry import CONDUCTORS, LABEL_LAYERS, layer_name, region
from gonsa.layout.layers import NSDM, NWELL, PSDM

TOLERANCE_NM = 5
POSITIONS_SHOWN = 4


def check_label_nets(report, geometry, labels, nets, names):
    attached = {(each.text, each.layer, each.point.x, each.point.y) for net in nets for each in net.label_shapes}
    for label in labels:
        if (label.text, label.layer, label.point.x, label.point.y) not in attached:
            metal = LABEL_LAYERS[label.layer]
            report.failures.append(
                f"label {label.text} on {layer_name(label.layer)} at {geometry.point(label.point)} um "
                f"sits on no {metal} shape"
            )

    for port in names:
        count = sum(1 for net in nets if port in net.labels)
        if count > 1:
            report.failures.append(f"label {port} names {count} separate nets")
    for net in nets:
        ports = sorted(net.labels & set(names))
        if len(ports) > 1:
            report.failures.append(f"one net carries the labels {', '.join(ports)}")


def tap_region(layout, top, kind):
    nwell = region(layout, top, NWELL).merged()
    implant = NSDM if kind == "n" else PSDM
    taps = (region(layout, top, CONDUCTORS["tap"]) & region(layout, top, implant)).merged()
    return taps.inside(nwell) if kind == "n" else taps.outside(nwell)


def rings_around(taps, enclosed):
    rings = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (enclosed - inside).is_empty():
                rings.append(polygon)
                break
    return rings


def ring_nets(nets, rings, name):
    names = []
    for ring in rings:
        owner = next((net for net in nets if not db.Region(net.taps).interacting(db.Region(ring)).is_empty()), None)
        names.append(name(owner) if owner else None)
    return names


def gate_rows(gates):
    rows = []
    for gate in sorted(gates, key=lambda each: each.box.bottom):
        if rows and gate.box.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], gate.box.top)
        else:
            rows.append({"gates": [gate], "bottom": gate.box.bottom, "top": gate.box.top})
    return rows


def row_name(geometry, rows, number):
    row = rows[number]
    return f"row {number + 1} from the bottom (y {geometry.um(row['bottom'])} to {geometry.um(row['top'])} um)"


@dataclass
class DummyRows:
    rows: int = 0
    active: int = 0
    ended: int = 0
    sides: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def dummy_rows(geometry, gates, edge_rows=True):
    """Dummies at both ends of every row that holds an active gate, and a dummy row above and below where asked."""
    rows = gate_rows(gates)
    result = DummyRows(len(rows))
    active = [number for number, row in enumerate(rows) if any(gate.kind != "dummy" for gate in row["gates"])]
    if not active:
        return result

    result.active = len(active)
    for number in active:
        row = rows[number]["gates"]
        left = min(gate.box.left for gate in row)
        right = max(gate.box.right for gate in row)
        ends = [("leftmost", [g for g in row if g.box.left == left]), ("rightmost", [g for g in row if g.box.right == right])]
        good = True
        for side, end in ends:
            for gate in end:
                if gate.kind != "dummy":
                    good = False
                    result.failures.append(
                        f"{row_name(geometry, rows, number)}: the {side} gate at "
                        f"{geometry.centre(gate.box)} um is {gate.kind}, not a dummy"
                    )
        result.ended += good

    if not edge_rows:
        return result
    pair = [gate for gate in gates if gate.kind != "dummy"]
    left = min(gate.box.left for gate in pair)
    right = max(gate.box.right for gate in pair)
    for side, outer, number in (("above", active[-1], active[-1] + 1), ("below", active[0], active[0] - 1)):
        if number < 0 or number >= len(rows):
            result.sides[side] = None
            result.failures.append(f"no dummy row {side} {row_name(geometry, rows, outer)}")
            continue
        row = rows[number]["gates"]
        row_left = min(gate.box.left for gate in row)
        row_right = max(gate.box.right for gate in row)
        result.sides[side] = (len(row), row_left, row_right)
        if row_left > left or row_right < right:
            result.failures.append(
                f"the dummy {row_name(geometry, rows, number)} spans x {geometry.um(row_left)} to "
                f"{geometry.um(row_right)} um, short of the active gates at x {geometry.um(left)} to {geometry.um(right)} um"
            )

        # a full extent can still hide a missing unit, so every active column needs a dummy gate
        bare = sorted(
            {
                (gate.box.left, gate.box.right)
                for gate in pair
                if not any(dummy.box.left < gate.box.right and dummy.box.right > gate.box.left for dummy in row)
            }
        )
        if bare:
            shown = ", ".join(f"{geometry.um(a)} to {geometry.um(b)}" for a, b in bare[:POSITIONS_SHOWN])
            more = f" and {len(bare) - POSITIONS_SHOWN} more" if len(bare) > POSITIONS_SHOWN else ""
            result.failures.append(
                f"the dummy {row_name(geometry, rows, number)} has no gate over the active gates at x {shown} um{more}"
            )
    return result
