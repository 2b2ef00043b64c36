from scipy.optimize import brentq

from gonsa.csa.devices import SizingError


def settle(function, start, tolerance=1e-4, limit=40, what="a node"):
    """The fixed point of a node's update, by secant steps on the update's residual, which also
    converges where the plain iteration would swing."""
    previous, residual_previous = start, function(start) - start
    if abs(residual_previous) < tolerance:
        return previous + residual_previous
    value = previous + residual_previous
    for _ in range(limit):
        residual = function(value) - value
        if abs(residual) < tolerance:
            return value + residual
        slope = (residual - residual_previous) / (value - previous) if value != previous else -1.0
        step = -residual / slope if slope < -1e-3 or slope > 1e-3 else residual
        previous, residual_previous = value, residual
        value = value + max(-0.2, min(0.2, step))
    raise SizingError(f"{what} did not settle in {limit} steps")


def solve_operating_point(design, tables):
    """Node voltages, currents and each device's table point at one case, from the reference current."""
    vdd = tables.case.vdd
    t = design.transistors
    r = {name: tables.resistance(resistor) for name, resistor in design.resistors.items()}
    nodes = {"VDD": vdd, "VSS": 0.0, "VOCM": design.vocm}
    points = {}
    currents = {}

    def diode(name, current, source=0.0, body=0.0):
        device = t[name]
        vsb = abs(source - body)
        point = tables.diode(device, current, vsb)
        points[name] = point
        currents[name] = current
        return point["vgs"]

    def mirror(name, vgs, vds, vsb=0.0):
        point, current = tables.at_vgs(t[name], vgs, vds, vsb)
        points[name] = point
        currents[name] = current
        return current

    # reference
    nodes["VBN"] = diode("MB1", design.currents["reference"])

    # PMOS cascode bias
    def pcascode(vcp):
        current = mirror("MB8", nodes["VBN"], vcp)
        drop = current * r["RB9"]
        return vdd - drop - diode("MB9", current, source=vdd - drop, body=vdd)
    nodes["VCP"] = settle(pcascode, 0.5, what="VCP")
    nodes["SB9"] = vdd - currents["MB8"] * r["RB9"]

    def cascoded_source(cascode, current, drain, start, what):
        """The source of a cascode, its gate on its bias line, that carries a current into a drain."""
        sign = t[cascode].polarity
        rail = 0.0 if sign > 0 else vdd

        def update(source):
            points[cascode] = tables.at_current(t[cascode], current, sign * (drain - source), sign * (source - rail))
            currents[cascode] = current
            return nodes[t[cascode].gate] - sign * points[cascode]["vgs"]
        return settle(update, start, what=what)

    # PMOS reference under its cascode
    def pmos_reference(vbp):
        current = mirror("MB2", nodes["VBN"], vbp)
        nodes["DB3"] = cascoded_source("MB3C", current, vbp, nodes.get("DB3", vdd - 0.3), "the reference's drain")
        points["MB3"] = tables.at_current(t["MB3"], current, vdd - nodes["DB3"], 0.0)
        currents["MB3"] = current
        return vdd - points["MB3"]["vgs"]
    nodes["VBP"] = settle(pmos_reference, vdd - 1.2, what="VBP")
    vsg_p = vdd - nodes["VBP"]

    def replica_diode(mirror_name, diode_name, resistor_name, start, what):
        """A PMOS mirror into a unit replica diode on its resistor, settled at the diode's gate."""
        def update(gate):
            current = mirror(mirror_name, vsg_p, vdd - gate)
            drop = current * r[resistor_name]
            return drop + diode(diode_name, current, source=drop)
        gate = settle(update, start, what=what)
        return gate, currents[mirror_name] * r[resistor_name]

    # NMOS cascode bias
    nodes["VCN"], nodes["SB7"] = replica_diode("MB6", "MB7", "RB7", 1.1, "VCN")

    # sink replica under its cascode
    def sink_replica(gate):
        def feed(drain):
            current = mirror("MB4", vsg_p, vdd - drain)
            return cascoded_source("MB4C", current, gate, drain, "the sink feed's drain")
        nodes["DB4"] = settle(feed, nodes.get("DB4", vdd - 0.3), what="the sink feed's drain")
        current = currents["MB4"]
        drop = current * r["RB5"]
        nodes["DB5"] = cascoded_source("MB5C", current, gate, nodes.get("DB5", design.targets["fold"]),
                                       "the replica's drain")
        points["MB5"] = tables.at_current(t["MB5"], current, nodes["DB5"] - drop, drop)
        currents["MB5"] = current
        return drop + points["MB5"]["vgs"]
    nodes["VBNS"] = settle(sink_replica, 0.9, what="VBNS")
    nodes["SB5"] = currents["MB4"] * r["RB5"]

    rcm = r.get("RC1", 0.0)

    def output(vo):
        # loads and PMOS cascodes
        def load_node(vx):
            current = mirror("M8", vsg_p, vdd - vx)
            point = tables.at_current(t["M10"], current, vx - vo, vdd - vx)
            points["M10"] = point
            currents["M10"] = current
            return nodes["VCP"] + point["vgs"]
        nodes["X1"] = settle(load_node, nodes.get("X1", vdd - design.targets["load_drop"]), what="the load node")
        load = currents["M8"]

        # NMOS cascode and fold node
        def fold_node(vf):
            point = tables.at_current(t["M6"], load, vo - vf, vf)
            points["M6"] = point
            currents["M6"] = load
            return nodes["VCN"] - point["vgs"]
        nodes["F1"] = settle(fold_node, nodes.get("F1", design.targets["fold"]), what="the fold node")
        vf = nodes["F1"]

        # degenerated sink
        sink = currents.get("M3", design.currents["sink"])
        for _ in range(40):
            drop = sink * r["R3"]
            point, found = tables.at_vgs(t["M3"], nodes["VBNS"] - drop, vf - drop, drop)
            step = (found - sink) / (1 + t["M3"].units * (point["gm"] + point["gmb"]) * r["R3"])
            sink += step
            if abs(step) < 2e-7:
                break
        else:
            raise SizingError("the sink current did not settle")
        points["M3"] = point
        currents["M3"] = sink
        nodes["S3"] = sink * r["R3"]
        pair = sink - load
        if pair <= 0:
            raise SizingError(f"the loads carry {load * 1e3:.3f} mA, more than the sinks' {sink * 1e3:.3f} mA")

        # input pair and tail
        def tail_node(vt):
            point = tables.at_current(t["M1"], pair, vt - vf, vdd - vt)
            points["M1"] = point
            return vo + point["vgs"]
        nodes["TAIL"] = settle(tail_node, nodes.get("TAIL", design.targets["tail_node"]), what="TAIL")
        currents["M1"] = pair
        tail = 2 * pair
        point = tables.at_current(t["M5"], tail, vdd - nodes["TAIL"], 0.0)
        points["M5"] = point
        currents["M5"] = tail
        vsg = point["vgs"]
        nodes["CMFB"] = vdd - vsg

        # M25's drain on the replica's source
        def replica_source(vd):
            current = mirror("M25", vsg, vdd - vd)
            points["MR"] = tables.at_current(t["MR"], current, vd - nodes["CMFB"], vdd - vd)
            currents["MR"] = current
            return design.vocm + points["MR"]["vgs"]
        nodes["D25"] = settle(replica_source, nodes.get("D25", nodes["TAIL"]), what="the replica's source")
        m25 = currents["M25"]

        # sensing pairs with split tails
        sense = m25 / 2

        def sense_source(vs):
            point = tables.at_current(t["M22"], sense, nodes["CMFB"] - vs, vs)
            points["M22"] = point
            return design.vocm - point["vgs"]
        nodes["C2"] = settle(sense_source, nodes.get("C2", design.targets["cmfb_source"]), what="the CMFB source")
        tail_b = mirror("M26B", nodes["VBN"], nodes["C2"])
        through = tail_b - sense
        nodes["C1"] = nodes["C2"] + through * rcm
        tail_a = mirror("M26A", nodes["VBN"], nodes["C1"])
        # hold a pair that would turn off at a trace of current, so that the search stays defined
        other = max(tail_a + through, 1e-9)
        nodes["CMD"] = vdd - diode("M28", 2 * other)
        point = tables.at_current(t["M21"], other, nodes["CMD"] - nodes["C1"], nodes["C1"])
        points["M21"] = point
        currents["M21"] = other
        currents["M22"] = sense
        return nodes["C1"] + point["vgs"]

    # output balance, near VOCM first
    def residual(value):
        return output(value) - value
    vo = None
    for reach in (0.06, 0.45):
        low, high = design.vocm - reach, design.vocm + reach
        if residual(low) * residual(high) <= 0:
            vo = brentq(residual, low, high, xtol=1e-5)
            break
    if vo is None:
        raise SizingError(f"the output common mode finds no balance within 0.45 V of VOCM at {tables.case.name}")
    output(vo)
    for name in ("VON1", "VOP1", "INP", "INN", "FBP", "FBN"):
        nodes[name] = vo
    nodes["TAILG"] = nodes["CMFB"]
    nodes["IBIAS"] = nodes["VBN"]
    for resistor in design.resistors.values():
        if resistor.role.endswith("bias filter"):
            nodes[resistor.minus] = nodes[resistor.plus]
    for twin, name in (("M4", "M3"), ("M7", "M6"), ("M9", "M8"), ("M11", "M10"), ("M2", "M1"),
                       ("M24", "M21"), ("M23", "M22"), ("M27A", "M26A"), ("M27B", "M26B")):
        points[twin] = points[name]
        currents[twin] = currents[name]
    for twin, name in (("F2", "F1"), ("X2", "X1"), ("S4", "S3"), ("C4", "C1"), ("C3", "C2")):
        nodes[twin] = nodes[name]

    # followers
    def sink_node(outp):
        current = mirror("MSN", nodes["VBN"], outp)
        point = tables.at_current(t["MFN"], current, vdd - outp, outp)
        points["MFN"] = point
        currents["MFN"] = current
        return vo - point["vgs"]
    nodes["OUTP"] = settle(sink_node, vo - 0.5, what="OUTP")

    def load_node(outn):
        current = mirror("MLP", vsg_p, vdd - outn)
        point = tables.at_current(t["MFP"], current, outn, 0.0)
        points["MFP"] = point
        currents["MFP"] = current
        return vo + point["vgs"]
    nodes["OUTN"] = settle(load_node, vo + 0.5, what="OUTN")

    # every device with its noise
    terminals = {}
    for name, device in t.items():
        d, g, s, b = (nodes[net] for net in (device.drain, device.gate, device.source, device.body))
        sign = device.polarity
        vgs, vds, vsb = sign * (g - s), sign * (d - s), sign * (s - b)
        terminals[name] = (vgs, vds, vsb)
        points[name] = tables.point(device.device, device.length, vds, vsb, noise=True, strict=True,
                                   id_w=currents[name] / device.width)
    supply = (currents["M5"] + 2 * currents["M8"] + currents["M25"] + 2 * currents["M21"] + currents["MFN"]
              + currents["MLP"] + design.currents["reference"] + currents["MB2"] + currents["MB4"] + currents["MB6"]
              + currents["MB8"])
    return {"nodes": nodes, "devices": points, "currents": currents, "terminals": terminals, "supply": supply,
            "resistors": r}


def output_capacitance(design, op):
    t = design.transistors
    p = op["devices"]
    total = t["M6"].units * p["M6"]["cdd"] + t["M10"].units * p["M10"]["cdd"]
    total += t["M21"].units * p["M21"]["cgg"]
    total += max(t["MFN"].units * p["MFN"]["cgg"], t["MFP"].units * p["MFP"]["cgg"])
    return total
