import math
from fractions import Fraction

import klayout.db as db

from gonsa.layout.geometry import (CONDUCTORS, CheckStopped, Gate, Geometry, centroid, extract, has_shapes,
                                   layer_name, mean_squares, read, region, top_labels)
from gonsa.layout.groups import PAIR_GROUP
from gonsa.layout.layers import DIFF, NSDM, NWELL, PSDM, VIA3
from gonsa.layout.netlist import NetlistError, read_netlist
from gonsa.layout.shapes import (POSITIONS_SHOWN, TOLERANCE_NM, check_label_nets, dummy_rows, ring_nets,
                                 rings_around, tap_region)

GROUP_LAYERS = [(name, layer) for name, layer in CONDUCTORS.items() if name != "capm"] + [
    ("diff", DIFF), ("via3", VIA3), ("nwell", NWELL), ("nsdm", NSDM), ("psdm", PSDM)]

# a ratio of radii of gyration. The csa's devices of equal units read at most 1.28 (cmfb_pairs, since the pattern
# solver fixes the first moment only) and the loads with M8 nested inside M9 read 2.67, so the limit stands between.
SPREAD_RATIO = Fraction(3, 2)


def check_groups(report, netlist_path, groups):
    layout, top = read(report.path, report.cell)
    try:
        netlist = read_netlist(netlist_path, report.cell)
    except NetlistError as error:
        raise CheckStopped(f"cannot read the netlist: {error}") from None
    units = sum(device.units for device in netlist.transistors.values())
    report.figures.append(f"netlist {netlist_path}: {len(netlist.transistors)} transistors of {units} units")

    geometry = Geometry(layout.dbu)
    labels, ignored = top_labels(layout, top)
    if ignored:
        report.figures.append(f"labels in subcells, ignored: {ignored}")
    missing = [f"{name} {layer_name(layer)}" for name, layer in GROUP_LAYERS if not has_shapes(layout, top, layer)]
    if missing:
        raise CheckStopped(f"no {', '.join(missing)} shapes in cell {report.cell}")

    extraction = extract(layout, top)
    nets = extraction.nets
    names = sorted({label.text for label in labels})
    report.figures.append(f"labels: {len(labels)} in the top cell, {len(names)} names")
    check_label_nets(report, geometry, labels, nets, names)
    needed = {net for device in netlist.transistors.values()
              for net in (device.drain, device.gate, device.source, device.body)}
    unlabelled = sorted(needed - set(names))
    if unlabelled:
        noun = "net" if len(unlabelled) == 1 else "nets"
        report.failures.append(f"no label in cell {report.cell} names the {noun} {', '.join(unlabelled)}")

    gates = classify_transistors(report, geometry, extraction, netlist)
    if not gates:
        raise CheckStopped(f"no gates (poly 66/20 AND diff 65/20) in cell {report.cell}")
    dummies = sum(1 for gate in gates if gate.kind == "dummy")
    report.figures.append(f"gates: {len(gates)}, {len(gates) - dummies} of devices and {dummies} dummies")

    taps = {kind: tap_region(layout, top, kind) for kind in ("n", "p")}
    frames = list(region(layout, top, CONDUCTORS["tap"]).merged().each())
    grouped = set()
    for plan in groups:
        _check_group(report, geometry, netlist, gates, nets, taps, frames, plan)
        grouped.update(plan.devices)
    for name in netlist.transistors:
        if name not in grouped:
            report.failures.append(f"{name} belongs to no group of gonsa/layout/groups.py")


def _label_of(net):
    return next(iter(net.labels)) if len(net.labels) == 1 else None


def classify_transistors(report, geometry, extraction, netlist):
    """Each gate as a dummy or as the one device of the netlist with its gate net and its two diffusion nets."""
    devices = {}
    for device in netlist.transistors.values():
        devices.setdefault((device.gate, frozenset((device.source, device.drain))), []).append(device.name)

    gates = []
    misses = {}
    for transistor in extraction.transistors:
        gate = transistor.gate
        one, two = transistor.sides
        if transistor.polygon is None:
            report.failures.append(f"the transistor at {geometry.point(transistor.position)} um has no gate shape")
            continue
        if gate is one and gate is two:
            gates.append(Gate(transistor.polygon, "dummy"))
            continue
        terminals = (_label_of(gate), _label_of(one), _label_of(two))
        found = devices.get((terminals[0], frozenset(terminals[1:])), []) if None not in terminals else []
        if len(found) == 1:
            gates.append(Gate(transistor.polygon, found[0]))
        else:
            key = (terminals[0], tuple(sorted(terminals[1:], key=str)), tuple(found))
            misses.setdefault(key, []).append(transistor.polygon)

    for (gate, sides, found), polygons in sorted(misses.items(), key=str):
        nets = [name or "an unlabelled net" for name in (gate, *sides)]
        matches = f"match {' and '.join(found)}" if found else "match no device of the netlist"
        report.failures.append(
            f"{_count(polygons, 'gate')} with the gate on {nets[0]} and diffusion on {nets[1]} and {nets[2]} "
            f"{matches}, at {_positions(geometry, polygons)}"
        )
    if extraction.unextracted:
        report.failures.append(
            f"{_count(extraction.unextracted, 'gate')} without diffusion on both sides form no transistor, "
            f"at {_positions(geometry, extraction.unextracted)}"
        )
    return gates


def _count(items, noun):
    return f"{len(items)} {noun}" + ("" if len(items) == 1 else "s")


def _positions(geometry, polygons):
    boxes = sorted((polygon.bbox() for polygon in polygons), key=lambda box: (box.bottom, box.left))
    shown = ", ".join(geometry.centre(box) for box in boxes[:POSITIONS_SHOWN])
    more = f" and {len(boxes) - POSITIONS_SHOWN} more" if len(boxes) > POSITIONS_SHOWN else ""
    return f"{shown} um{more}"


def _check_group(report, geometry, netlist, gates, nets, taps, frames, plan):
    title = f"group {plan.name}"
    absent = [name for name in plan.devices if name not in netlist.transistors]
    if absent:
        report.failures.append(f"{title} names {', '.join(absent)}, which the netlist does not hold")
        return
    devices = [netlist.transistors[name] for name in plan.devices]
    active = [gate for gate in gates if gate.kind in plan.devices]
    spreads = group_spreads({device.name: [gate.polygon for gate in active if gate.kind == device.name]
                             for device in devices})

    centroids = {}
    for device in devices:
        polygons = [gate.polygon for gate in active if gate.kind == device.name]
        if not polygons:
            report.figures.append(f"{plan.name} {device.name}: 0 gates")
            report.failures.append(f"{title}: {device.name} has no gates")
            continue
        area, x, y = centroid(polygons)
        centroids[device.name] = (x, y)
        spread_x, spread_y = (_radius(geometry, square) for square in spreads[device.name])
        report.figures.append(
            f"{plan.name} {device.name}: {len(polygons)} gates, area {_um2(geometry, area)} um2, "
            f"centroid ({geometry.um(x)}, {geometry.um(y)}) um, spread ({spread_x:.3f}, {spread_y:.3f}) um"
        )

        # a missing unit near the centre moves no centroid, so the area is held to the netlist's
        drawn = round(device.units * device.width * device.length / float(geometry.dbu) ** 2)
        if area != drawn:
            report.failures.append(
                f"{title}: {device.name} has a gate area of {_um2(geometry, area)} um2, and its {device.units} units "
                f"of W {device.width:g} um and L {device.length:g} um make {_um2(geometry, drawn)} um2"
            )
    if not active:
        return

    parts = [", ".join(plan.devices)]
    if plan.matched and len(centroids) > 1:
        parts.append(check_centroid_spread(report, geometry, title, centroids))
        parts.append(check_spread_ratio(report, geometry, title, spreads,
                                        {device.name: device.units for device in devices}))
    parts.extend(_check_group_rows(report, geometry, gates, active, frames, plan, title))
    parts.extend(_check_group_rings(report, nets, taps, devices, active, title))
    report.figures.append(f"{title}: " + ", ".join(parts))


def _um2(geometry, area):
    return f"{float(area * geometry.dbu * geometry.dbu):.3f}"


def check_centroid_spread(report, geometry, title, centroids):
    """The largest difference between the centroids of any two devices, in x and in y, held to the limit."""
    order = list(centroids)
    spread = []
    for axis, name in ((0, "x"), (1, "y")):
        low = min(order, key=lambda device: centroids[device][axis])
        high = max(order, key=lambda device: centroids[device][axis])
        difference = geometry.nm(centroids[high][axis] - centroids[low][axis])
        spread.append(f"{float(difference):.3f} nm in {name}")
        if difference > TOLERANCE_NM:
            first, second = sorted((low, high), key=order.index)
            report.failures.append(
                f"{title}: {first} and {second} centroids differ by more than {TOLERANCE_NM} nm in {name} "
                f"({float(difference):.3f} nm)"
            )
    return f"centroids apart by at most {spread[0]} and {spread[1]} (limit {TOLERANCE_NM} nm)"


def group_spreads(polygons):
    """Each device's mean square distance of its gate area from the group's centroid, in x and in y.

    polygons maps each device to its gate shapes; a device without any is left out."""
    drawn = {device: each for device, each in polygons.items() if each}
    if not drawn:
        return {}
    _, x, y = centroid([polygon for each in drawn.values() for polygon in each])
    return {device: mean_squares(each, x, y) for device, each in drawn.items()}


def _radius(geometry, square):
    return math.sqrt(square) * float(geometry.dbu)


def check_spread_ratio(report, geometry, title, spreads, units):
    """The largest ratio of two spreads among devices of equal unit counts, in x and in y, held to the limit.

    Devices of unequal counts are not compared, since their spreads differ by nature: a device of one unit has only
    its own unit's spread."""
    order = list(spreads)
    classes = {}
    for device in order:
        classes.setdefault(units[device], []).append(device)
    classes = [members for members in classes.values() if len(members) > 1]
    if not classes:
        return "no two devices of equal units to compare spreads"

    ratios = []
    for axis, name in ((0, "x"), (1, "y")):
        worst = None
        for members in classes:
            low = min(members, key=lambda device: spreads[device][axis])
            high = max(members, key=lambda device: spreads[device][axis])
            ratio = spreads[high][axis] / spreads[low][axis]
            if worst is None or ratio > worst[0]:
                worst = (ratio, low, high)
        ratio, low, high = worst
        ratios.append(f"{math.sqrt(ratio):.3f} in {name}")

        # radii of gyration compare through their squares, which are exact
        if ratio > SPREAD_RATIO ** 2:
            first, second = sorted((low, high), key=order.index)
            report.failures.append(
                f"{title}: {first} and {second} spreads differ by more than {float(SPREAD_RATIO):g} times in {name} "
                f"({_radius(geometry, spreads[first][axis]):.3f} um and {_radius(geometry, spreads[second][axis]):.3f} "
                f"um)"
            )
    return f"spread ratio of devices of equal units at most {ratios[0]} and {ratios[1]} (limit {float(SPREAD_RATIO):g})"


def _check_group_rows(report, geometry, gates, active, frames, plan, title):
    bound = db.Box()
    for gate in active:
        bound += gate.box

    # the innermost tap around the group, closed or not, tells its rows from those of the groups beside it
    around = [frame.bbox() for frame in frames if bound.inside(frame.bbox())]
    if not around:
        report.failures.append(f"{title}: no tap shape surrounds its gates, so its rows cannot be found")
        return ["rows not found"]
    window = min(around, key=lambda box: box.area())
    inside = [gate for gate in gates if gate.box.inside(window)]

    for kind in sorted({gate.kind for gate in inside if gate.kind != "dummy" and gate.kind not in plan.devices}):
        polygons = [gate.polygon for gate in inside if gate.kind == kind]
        report.failures.append(f"{title}: {_count(polygons, 'gate')} of {kind} inside its tap, at "
                               f"{_positions(geometry, polygons)}")

    rows = dummy_rows(geometry, inside, plan.name == PAIR_GROUP)
    report.failures.extend(f"{title}: {failure}" for failure in rows.failures)
    texts = [f"{rows.rows} rows", f"dummies at both ends of {rows.ended} of {rows.active} active rows"]
    if plan.name != PAIR_GROUP:
        return texts
    for side in ("above", "below"):
        found = rows.sides.get(side)
        texts.append(f"{found[0]} dummy gates in the row {side}" if found else f"no dummy row {side}")
    return texts


def _check_group_rings(report, nets, taps, devices, active, title):
    kinds = sorted({"p" if device.model.startswith("pfet") else "n" for device in devices})
    wells = sorted({device.body for device in devices})
    if len(kinds) > 1:
        report.failures.append(f"{title} mixes nfet and pfet devices, so its rings cannot be checked")
        return ["rings not checked"]
    if len(wells) > 1:
        report.failures.append(f"{title}: its devices have the bodies {', '.join(wells)}, so its rings cannot be "
                               f"checked")
        return ["rings not checked"]

    texts = []
    enclosed = db.Region([gate.polygon for gate in active])
    what = "its gates"
    if kinds == ["p"]:
        rings, text = _group_ring(report, nets, taps["n"], enclosed, "n", wells[0], what, title)
        texts.append(text)
        if rings:
            enclosed = db.Region(rings)
            what = "its n-tap ring"
    texts.append(_group_ring(report, nets, taps["p"], enclosed, "p", "VSS", what, title)[1])
    return texts


def _group_ring(report, nets, taps, enclosed, kind, net, what, title):
    rings = rings_around(taps, enclosed)
    if not rings:
        implant = "nsdm 93/44 inside" if kind == "n" else "psdm 94/20 outside"
        report.failures.append(
            f"{title}: no closed {kind}-tap ring (tap 65/44 AND {implant} nwell 64/20) has a hole that holds {what}"
        )
        return rings, f"no closed {kind}-tap ring"
    names = ring_nets(nets, rings, _label_of)
    tied = ", ".join(name or "unlabelled" for name in names)
    if net not in names:
        report.failures.append(f"{title}: the {kind}-tap ring around {what} is not on {net} (net {tied})")
    return rings, f"{kind}-tap ring on {tied}"
