from dataclasses import replace

from gonsa.csa.devices import SizingError
from gonsa.csa.loops import loop_gain, margins, named_poles, open_loop_gain, restoring_conductance
from gonsa.csa.noise import enc_figures
from gonsa.csa.offset import offset_figures
from gonsa.csa.operating import solve_operating_point
from gonsa.loopgain import LOW_FREQUENCY
from gonsa.network import NetworkError
from gonsa.spec import Corner


# devices that must stay saturated
SATURATED = ("M1", "M5", "M25", "MR", "M3", "M6", "M8", "M10", "M21", "M22", "M26A", "M26B", "MFN", "MSN", "MFP",
             "MLP", "MB2", "MB3", "MB3C", "MB4", "MB4C", "MB5", "MB5C", "MB6", "MB8")

# CMFB devices of the fault copy are this many times smaller
FAULT_SHRINK = 5

OPPOSITE = {"high": "low", "low": "high", "nominal": "nominal"}


def extreme(spec, process, pick):
    found = [corner for corner in spec.corners if corner.process == process]
    if not found:
        raise SizingError(f"the limits file has no {process} corner")
    return pick(found, key=lambda corner: corner.temp)


def crossing_cases(spec):
    """The specification's corners, then the crossings run outside CI: ss cold and ff hot at
    the low supply, the hottest ss corner at its other resistor and capacitor corners, and the coldest ff
    corner at its opposite ones."""
    cases = list(spec.corners)
    hot = extreme(spec, "ss", max)
    cold = extreme(spec, "ff", min)
    cases.append(Corner("ss_cold_low", "ss", spec.vdd_low, cold.temp))
    cases.append(Corner("ff_hot_low", "ff", spec.vdd_low, hot.temp))
    cases += [case for case in enc_cases(spec) if (case.res, case.cap) != (hot.res, hot.cap)]
    cases.append(replace(cold, name=f"{cold.name}_opposite", res=OPPOSITE[cold.res], cap=OPPOSITE[cold.cap]))
    return cases


def enc_cases(spec):
    """The hottest ss corner at both resistor corners and both capacitor corners, where the sizing holds its
    ENC margin."""
    hot = extreme(spec, "ss", max)
    return [replace(hot, name=f"{hot.name}_r_{res}_c_{cap}", res=res, cap=cap)
            for res in ("high", "low") for cap in ("high", "low")]


def enc_target(spec):
    return spec.rows["enc"] * (1 - spec.enc)


def worst(figures, key, pick=min):
    """The case with the least (or greatest) figure, and the figure."""
    if not figures:
        raise SizingError(f"no case gives {key}")
    name = pick(figures, key=lambda case: figures[case][key])
    return name, figures[name][key]


def predict(design, tables, spec, coefficients, frequencies):
    op = solve_operating_point(design, tables)
    t = design.transistors
    p = op["devices"]
    loops = margins(design, op, tables, frequencies)
    figures = {
        "gain_db": open_loop_gain(design, op, tables),
        "pm_deg": loops["diff"][0],
        "fc_hz": loops["diff"][1],
        "pm_cm_deg": loops["cm"][0],
        "fc_cm_hz": loops["cm"][1],
        "idd_ma": op["supply"] * 1e3,
        "cm_error_mv": (op["nodes"]["VON1"] - design.vocm) * 1e3,
        "ratio": op["currents"]["M25"] / op["currents"]["M5"],
        "nodes": dict(sorted(op["nodes"].items())),
        "currents_ua": {name: value * 1e6 for name, value in sorted(op["currents"].items())},
        "gm_ms": {name: t[name].units * p[name]["gm"] * 1e3 for name in t},
        "gm_id": {name: p[name]["gm"] / p[name]["id"] for name in t},
        "margin_mv": {name: (p[name]["vds"] - p[name]["vdsat"]) * 1e3 for name in SATURATED},
        "resistors_ohm": dict(op["resistors"]),
    }
    figures["poles_hz"] = named_poles(design, op, tables)
    figures["restoring_ms"] = restoring_conductance(design, op, tables) * 1e3
    figures["cm_loop_100hz"] = float(abs(loop_gain(design, op, tables, "cm", "n", [LOW_FREQUENCY])[0]))
    figures["least_margin_mv"] = min(figures["margin_mv"].values())
    figures["least_margin_device"] = min(figures["margin_mv"], key=figures["margin_mv"].get)
    # drain mismatch of M5 and M25
    figures["drain_mismatch_v"] = op["nodes"]["D25"] - op["nodes"]["TAIL"]
    loop = loop_gain(design, op, tables, "diff", "n", frequencies)
    figures.update(enc_figures(design, op, tables, spec, frequencies, loop))
    figures.update(offset_figures(design, op, coefficients))

    # largest charge with cascodes saturated
    nodes = op["nodes"]
    down = nodes["VON1"] - nodes["F1"] - p["M6"]["vdsat"]
    up = nodes["X1"] - p["M10"]["vdsat"] - nodes["VON1"]
    cf = tables.capacitance(design.capacitors["CF1"])
    figures["qmax_fc"] = 2 * cf * min(down, up) * 1e15

    # copy with a cut CMFB ratio
    copy = replace(design, transistors=dict(design.transistors), notes=[])
    for name in ("M25", "M26A", "M26B", "M27A", "M27B"):
        copy.transistors[name] = replace(design.transistors[name], units=design.transistors[name].units / FAULT_SHRINK)
    try:
        fault_op = solve_operating_point(copy, tables)
        fault = margins(copy, fault_op, tables, frequencies)
        figures["fault_ratio"] = fault_op["currents"]["M25"] / fault_op["currents"]["M5"]
        figures["fault_pm_deg"] = fault["diff"][0]
        figures["fault_pm_cm_deg"] = fault["cm"][0]
        figures["fault_fc_cm_hz"] = fault["cm"][1]
        figures["fault_poles_hz"] = named_poles(copy, fault_op, tables)
    except (SizingError, NetworkError) as error:
        figures["fault_pm_cm_deg"] = None
        figures["fault_note"] = str(error)
    return figures
