from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

from gonsa.layout.geometry import (CONDUCTORS, CheckStopped, Gate, Geometry, centroid, extract, layer_name, read,
                                   region, top_labels)
from gonsa.layout.groupcheck import check_groups
from gonsa.layout.groups import GROUPS
from gonsa.layout.layers import DIFF, NSDM, NWELL, PSDM
from gonsa.layout.shapes import (POSITIONS_SHOWN, TOLERANCE_NM, check_label_nets, dummy_rows, ring_nets,
                                 rings_around, tap_region)

PORTS = ("INP", "INN", "D1", "D2", "TAIL", "VDD", "VSS")
KINDS = {"INP": "A", "INN": "B", "VDD": "dummy"}
IMAGES_SHOWN = 2

# the test cell of the input pair has a check of its own, and every other cell is checked by its groups
PAIR_CELL = "input_pair"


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


def check_layout(path, cell=PAIR_CELL, netlist=None, groups=GROUPS):
    report = LayoutCheck(Path(path), cell)
    report.figures.append(f"check-layout: {path}, cell {cell}")
    try:
        if cell == PAIR_CELL:
            _check(report)
        else:
            netlist = Path(netlist) if netlist else Path("build/schematic") / f"{cell}.spice"
            check_groups(report, netlist, groups)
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

    nets = extract(layout, top).nets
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
    check_label_nets(report, geometry, labels, nets, PORTS)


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
        rings = rings_around(tap_region(layout, top, kind), enclosed)

    names = ring_nets(nets, rings, _net_name)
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


def _check_dummies(report, geometry, gates):
    rows = dummy_rows(geometry, gates)
    if not rows.active:
        return
    report.figures.append(f"active rows with a dummy at both ends: {rows.ended} of {rows.active}")
    for side in ("above", "below"):
        if rows.sides[side] is None:
            report.figures.append(f"dummy row {side}: none")
        else:
            count, left, right = rows.sides[side]
            report.figures.append(f"dummy row {side}: {count} gates, x {geometry.um(left)} to {geometry.um(right)} um")
    report.failures.extend(rows.failures)

