import math


def mismatch_sigma(coefficients, transistor):
    """The sigma of a device's threshold and of its current factor, from the measured coefficients."""
    area = transistor.width * transistor.length
    entry = coefficients.lookup(transistor.device, transistor.length)
    return entry["avt_mv_um"] * 1e-3 / math.sqrt(area), entry["abeta_pct_um"] * 1e-2 / math.sqrt(area)


def offset_figures(design, op, coefficients):
    """Input offset and common-mode error, as sigma over mismatch, from the Pelgrom coefficients."""
    t = design.transistors
    p = op["devices"]
    r = op["resistors"]
    c = op["currents"]

    def sigma(name):
        return mismatch_sigma(coefficients, t[name])

    def current_sigma(name):
        vt, beta = sigma(name)
        gm = t[name].units * p[name]["gm"]
        return math.hypot(gm * vt, c[name] * beta)

    gm1 = t["M1"].units * p["M1"]["gm"]
    vt1, beta1 = sigma("M1")
    sink = p["M3"]
    through = t["M3"].units * (sink["gm"] + sink["gmb"] + sink["gds"]) * r["R3"]
    resistor_sigma = coefficients.resistor(design.resistors["R3"])
    terms = {
        "pair": math.hypot(vt1, c["M1"] / gm1 * beta1),
        "sinks": current_sigma("M3") / (1 + through) / gm1,
        "sink resistors": c["M3"] * resistor_sigma * through / (1 + through) / gm1,
        "loads": current_sigma("M8") / gm1,
    }
    offset = math.sqrt(2) * math.sqrt(sum(value ** 2 for value in terms.values()))

    # common-mode error
    # the sensing pairs turn a current error of M25 into an output shift, and average their own offsets
    gm21 = t["M21"].units * p["M21"]["gm"]
    conductance = 1 / (2 / gm21 + r["RC1"])
    mirror = t["M25"].units * p["M25"]["gm"] * math.hypot(sigma("M25")[0], sigma("M5")[0])
    ratio = c["M25"] / c["M5"]
    branches = math.sqrt(2) * math.hypot(current_sigma("M3") / (1 + through), current_sigma("M8"))

    # the bias chain scales all sinks or all loads together, and so the tail current that M25 must mirror,
    # while the CMFB tails hang on VBN alone
    def relative(name):
        return current_sigma(name) / c[name]

    sinks, loads = 2 * c["M3"], 2 * c["M8"]
    replica = t["MB5"].units * (p["MB5"]["gm"] + p["MB5"]["gmb"] + p["MB5"]["gds"]) * r["RB5"]
    chain = math.sqrt((relative("MB2") * (sinks - loads)) ** 2 + (relative("MB3") * (sinks - loads)) ** 2
                      + (relative("MB4") * sinks) ** 2 + (relative("MB5") / (1 + replica) * sinks) ** 2
                      + (coefficients.resistor(design.resistors["RB5"]) * replica / (1 + replica) * sinks) ** 2)
    cm_terms = {
        "tail mirror": mirror / (2 * conductance),
        "sensing pairs": sigma("M21")[0],
        "CMFB tails": current_sigma("M26A") * math.hypot(1 / gm21, 1 / gm21 + r["RC1"]) / math.sqrt(2),
        "sinks and loads": ratio * branches / (2 * conductance),
        "bias chain": ratio * chain / (2 * conductance),
    }
    cm = math.sqrt(sum(value ** 2 for value in cm_terms.values()))
    return {"offset_sigma_mv": offset * 1e3, "offset_3sigma_mv": 3 * offset * 1e3,
            "offset_terms_mv": {name: value * 1e3 for name, value in terms.items()},
            "cm_sigma_mv": cm * 1e3, "cm_3sigma_mv": 3 * cm * 1e3,
            "cm_terms_mv": {name: value * 1e3 for name, value in cm_terms.items()}}
