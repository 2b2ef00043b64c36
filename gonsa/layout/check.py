from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

from gonsa.layout.geometry import (CONDUCTORS, LABEL_LAYERS, CheckStopped, Gate, Geometry, centroid, extract,
                                   layer_name, read, region, top_labels)
from gonsa.layout.layers import DIFF, NSDM, NWELL, PSDM

PORTS = ("INP", "INN", "D1", "D2", "TAIL", "VDD", "VSS")
KINDS = {"INP": "A", "INN": "B", "VDD": "dummy"}
TOLERANCE_NM = 5
POSITIONS_SHOWN = 4
IMAGES_SHOWN = 2


@dataclass
class LayoutCheck:
    path: Path
    cell: str
    figures: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    def lines(self):
        verdict = "PASS" if self.passed else "FAIL"
        return (
            self.figures
            + [f"fail: {reason}" for reason in self.failures]
            + [f"check-layout: {verdict}"]
        )


def check_layout(path, cell="input_pair"):
    report = LayoutCheck(Path(path), cell)
    report.figures.append(f"check-layout: {path}, cell {cell}")
    try:
        _check(report)
    except CheckStopped as stop:
        report.failures.append(str(stop))
    return report


def _check(report):
    layout, top = read(report.path, report.cell)
    geometry = Geometry(layout.dbu)
    labels, ignored = top_labels(layout, top)
    if ignored:
        report.figures.append(f"labels in subcells, ignored: {ignored}")
    top.flatten(-1, True)

    for name, layer in (("poly", CONDUCTORS["poly"]), ("diff", DIFF)):
        if region(layout, top, layer).is_empty():
            raise CheckStopped(f"no {name} {layer_name(layer)} shapes in cell {report.cell}")

    nets = extract(layout, top)
    _check_labels(report, geometry, labels, nets)
    gates = _classify(report, geometry, nets)
    if not gates:
        raise CheckStopped(f"no gates (poly 66/20 AND diff 65/20) on a net in cell {report.cell}")

    _check_centroids(report, geometry, gates)
    check_symmetry(report, geometry, gates)
    rings = _check_ring(report, layout, top, nets, gates)
    _check_ptap_ring(report, layout, top, nets, gates, rings)
    _check_dummies(report, geometry, gates)


def _check_labels(report, geometry, labels, nets):
    for port in ("INP", "INN"):
        if not any(label.text == port for label in labels):
            raise CheckStopped(f"no {port} label in cell {report.cell} on the label layers")

    attached = {(each.text, each.layer, each.point.x, each.point.y) for net in nets for each in net.label_shapes}
    for label in labels:
        if (label.text, label.layer, label.point.x, label.point.y) not in attached:
            metal = LABEL_LAYERS[label.layer]
            report.failures.append(
                f"label {label.text} on {layer_name(label.layer)} at {geometry.point(label.point)} um "
                f"sits on no {metal} shape"
            )

    for port in PORTS:
        count = sum(1 for net in nets if port in net.labels)
        if count > 1:
            report.failures.append(f"label {port} names {count} separate nets")
    for net in nets:
        ports = sorted(net.labels & set(PORTS))
        if len(ports) > 1:
            report.failures.append(f"one net carries the labels {', '.join(ports)}")


def _net_name(net):
    ports = sorted(net.labels & set(PORTS))
    if len(ports) == 1:
        return ports[0]
    if ports:
        return " and ".join(ports)
    return None


def _classify(report, geometry, nets):
    gates = []
    for net in nets:
        if not net.gates:
            continue
        name = _net_name(net)
        kind = KINDS.get(name)
        if kind is not None:
            gates.extend(Gate(polygon, kind) for polygon in net.gates)
            continue

        if name is None and net.labels:
            where = f"on net {', '.join(sorted(net.labels))}"
        elif name is None:
            where = "on an unlabelled net"
        else:
            where = f"on net {name}"
        positions = ", ".join(geometry.centre(polygon.bbox()) for polygon in net.gates[:POSITIONS_SHOWN])
        more = len(net.gates) - POSITIONS_SHOWN
        tail = f" and {more} more" if more > 0 else ""
        noun = "gate" if len(net.gates) == 1 else "gates"
        report.failures.append(
            f"{len(net.gates)} {noun} {where}, not INP, INN or VDD, at {positions} um{tail}"
        )
    return gates


def _check_centroids(report, geometry, gates):
    centroids = {}
    areas = {}
    for kind, net in (("A", "INP"), ("B", "INN"), ("dummy", "VDD")):
        title = f"{kind} gates ({net})"
        polygons = [gate.polygon for gate in gates if gate.kind == kind]
        if not polygons:
            report.figures.append(f"{title}: 0")
            if kind != "dummy":
                report.failures.append(f"no {kind} gates: no gate sits on the {net} net")
            continue
        area, x, y = centroid(polygons)
        area_um2 = float(area * geometry.dbu * geometry.dbu)
        line = f"{title}: {len(polygons)}, area {area_um2:.3f} um2"
        if kind != "dummy":
            line += f", centroid ({geometry.um(x)}, {geometry.um(y)}) um"
            centroids[kind] = (x, y)
            areas[kind] = area
        report.figures.append(line)

    if len(centroids) < 2:
        return

    # a missing finger near the centre moves no centroid, so the areas are compared as well
    if areas["A"] != areas["B"]:
        report.failures.append(
            f"A and B gate areas differ: A {float(areas['A'] * geometry.dbu**2):.3f} um2, "
            f"B {float(areas['B'] * geometry.dbu**2):.3f} um2"
        )
    dx = geometry.nm(centroids["A"][0] - centroids["B"][0])
    dy = geometry.nm(centroids["A"][1] - centroids["B"][1])
    difference = f"dx = {float(dx):+.3f} nm, dy = {float(dy):+.3f} nm"
    report.figures.append(f"centroid A - B: {difference} (limit {TOLERANCE_NM} nm)")
    if abs(dx) > TOLERANCE_NM or abs(dy) > TOLERANCE_NM:
        report.failures.append(f"A and B centroids differ by more than {TOLERANCE_NM} nm: {difference}")


def check_symmetry(report, geometry, gates):
    pair = [gate for gate in gates if gate.kind in ("A", "B")]
    if not pair:
        return

    # doubled coordinates keep the centre and the images on the database grid
    centres = numpy.array(
        [(gate.box.left + gate.box.right, gate.box.bottom + gate.box.top) for gate in pair], dtype=numpy.int64
    )
    bound = db.Box()
    for gate in pair:
        bound += gate.box
    centre = numpy.array([bound.left + bound.right, bound.bottom + bound.top], dtype=numpy.int64)
    images = 2 * centre - centres
    distances = ((images[:, None, :] - centres[None, :, :]) ** 2).sum(axis=2)
    kinds = numpy.array([gate.kind for gate in pair])

    # a tie with a gate of the other kind counts against the gate
    mirrored = {"A": [], "B": []}
    for number, gate in enumerate(pair):
        nearest = kinds[distances[number] == distances[number].min()]
        if (nearest != gate.kind).any():
            mirrored[gate.kind].append(gate)

    own = len(pair) - len(mirrored["A"]) - len(mirrored["B"])
    report.figures.append(f"point symmetry: {own} of {len(pair)} pair gates have an image of their own kind")
    about = geometry.centre(bound)
    for kind, other in (("A", "a B"), ("B", "an A")):
        wrong = sorted(mirrored[kind], key=lambda gate: (gate.box.bottom, gate.box.left))
        if not wrong:
            continue
        positions = ", ".join(geometry.centre(gate.box) for gate in wrong[:IMAGES_SHOWN])
        more = len(wrong) - IMAGES_SHOWN
        tail = f" and {more} more" if more > 0 else ""
        noun = "gate has" if len(wrong) == 1 else "gates have"
        report.failures.append(
            f"pattern not point-symmetric: {len(wrong)} {kind} {noun} {other} gate nearest the point image "
            f"about {about} um, at {positions} um{tail}"
        )


def _check_ring(report, layout, top, nets, gates):
    pair = _pair_region(gates)
    if pair.is_empty():
        return []
    return _closed_tap_rings(
        report, layout, top, nets, "n", NSDM, "nsdm", pair,
        title="closed n-tap rings around the pair",
        what="every A and B gate",
        net="VDD",
        untied="the n-tap ring around the pair is not tied to VDD",
    )


def _check_ptap_ring(report, layout, top, nets, gates, ntap_rings):
    pair = _pair_region(gates)
    if pair.is_empty():
        return

    # without an n-tap ring around the pair the p-tap ring still has to hold the pair
    if ntap_rings:
        enclosed, around, what = db.Region(ntap_rings), "the n-tap ring", "the n-tap ring around the pair"
    else:
        enclosed, around, what = pair, "the pair gates", "every A and B gate"
    _closed_tap_rings(
        report, layout, top, nets, "p", PSDM, "psdm", enclosed,
        title=f"closed p-tap rings around {around}",
        what=what,
        net="VSS",
        untied="the p-tap ring is not on VSS",
    )


def _pair_region(gates):
    return db.Region([gate.polygon for gate in gates if gate.kind in ("A", "B")])


def _closed_tap_rings(report, layout, top, nets, kind, implant, implant_name, enclosed, title, what, net, untied):
    # an n-tap ring lies in the n-well, a p-tap ring outside it
    well = "inside" if kind == "n" else "outside"
    needed = [("tap", CONDUCTORS["tap"]), (implant_name, implant)]
    if kind == "n":
        needed.append(("nwell", NWELL))
    missing = [f"{name} {layer_name(layer)}" for name, layer in needed if region(layout, top, layer).is_empty()]

    rings = []
    if missing:
        report.failures.append(f"no {kind}-tap ring: no {' or '.join(missing)} shapes in cell {report.cell}")
    else:
        nwell = region(layout, top, NWELL).merged()
        taps = (region(layout, top, CONDUCTORS["tap"]) & region(layout, top, implant)).merged()
        taps = taps.inside(nwell) if kind == "n" else taps.outside(nwell)
        rings = _rings_around(taps, enclosed)

    names = _ring_nets(nets, rings)
    tied = ", ".join(name or "unlabelled" for name in names)
    report.figures.append(f"{title}: {len(rings)}" + (f" (net {tied})" if rings else ""))
    if not rings and not missing:
        report.failures.append(
            f"no closed {kind}-tap ring (tap 65/44 AND {implant_name} {layer_name(implant)} {well} nwell 64/20) "
            f"has a hole that holds {what}"
        )
    if rings and net not in names:
        report.failures.append(f"{untied} (net {tied})")
    return rings


def _rings_around(taps, enclosed):
    rings = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (enclosed - inside).is_empty():
                rings.append(polygon)
                break
    return rings


def _ring_nets(nets, rings):
    names = []
    for ring in rings:
        owner = next((net for net in nets if not db.Region(net.taps).interacting(db.Region(ring)).is_empty()), None)
        names.append(_net_name(owner) if owner else None)
    return names


def _rows(gates):
    rows = []
    for gate in sorted(gates, key=lambda each: each.box.bottom):
        if rows and gate.box.bottom < rows[-1]["top"]:
            rows[-1]["gates"].append(gate)
            rows[-1]["top"] = max(rows[-1]["top"], gate.box.top)
        else:
            rows.append({"gates": [gate], "bottom": gate.box.bottom, "top": gate.box.top})
    return rows


def _row_name(geometry, rows, number):
    row = rows[number]
    return f"row {number + 1} from the bottom (y {geometry.um(row['bottom'])} to {geometry.um(row['top'])} um)"


def _check_dummies(report, geometry, gates):
    rows = _rows(gates)
    active = [number for number, row in enumerate(rows) if any(gate.kind != "dummy" for gate in row["gates"])]
    if not active:
        return

    ended = 0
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
                    report.failures.append(
                        f"{_row_name(geometry, rows, number)}: the {side} gate at "
                        f"{geometry.centre(gate.box)} um is {gate.kind}, not a dummy"
                    )
        ended += good
    report.figures.append(f"active rows with a dummy at both ends: {ended} of {len(active)}")

    pair = [gate for gate in gates if gate.kind != "dummy"]
    left = min(gate.box.left for gate in pair)
    right = max(gate.box.right for gate in pair)
    for side, outer, number in (("above", active[-1], active[-1] + 1), ("below", active[0], active[0] - 1)):
        if number < 0 or number >= len(rows):
            report.figures.append(f"dummy row {side}: none")
            report.failures.append(f"no dummy row {side} {_row_name(geometry, rows, outer)}")
            continue
        row = rows[number]["gates"]
        row_left = min(gate.box.left for gate in row)
        row_right = max(gate.box.right for gate in row)
        report.figures.append(
            f"dummy row {side}: {len(row)} gates, x {geometry.um(row_left)} to {geometry.um(row_right)} um"
        )
        if row_left > left or row_right < right:
            report.failures.append(
                f"the dummy {_row_name(geometry, rows, number)} spans x {geometry.um(row_left)} to "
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
            report.failures.append(
                f"the dummy {_row_name(geometry, rows, number)} has no gate over the active gates at x {shown} um{more}"
            )
