from gonsa.csa.predict import FAULT_SHRINK, enc_cases, enc_target
from gonsa.csa.sizing import SLEW_FACTOR, slew_currents
from gonsa.passives.values import RESISTORS


# unit site scaled from the drawn input pair with its dummies and rings, and the passives' allowance for
# spacing and guard rings
SITE_AREA = 5363.5 / 264
SITE_LENGTH = 0.35
SITE_PITCH = 0.9
PASSIVE_SPACING = 2.0


def area_estimate(design):
    total = 0.0
    for device in design.transistors.values():
        total += device.units * SITE_AREA * (device.length + SITE_PITCH) / (SITE_LENGTH + SITE_PITCH)
    for resistor in design.resistors.values():
        total += PASSIVE_SPACING * (RESISTORS[resistor.kind].width + 1.0) * (resistor.length + 2.0)
    for capacitor in design.capacitors.values():
        total += PASSIVE_SPACING * capacitor.side ** 2
    return total


# row, predicted figure and sense of its bound
ROW_FIGURES = (
    ("gain", "gain_db", "min"),
    ("phase_margin", "pm_deg", "min"),
    ("cm_phase_margin", "pm_cm_deg", "min"),
    ("enc", "enc_e", "max"),
    ("offset", "offset_3sigma_mv", "max"),
    ("supply_current", "idd_ma", "max"),
    ("cm_error", "cm_error_mv", "abs"),
    ("max_charge", "qmax_fc", "min"),
)
STRETCH = ("max_charge", "area", "apd_peaking")

# drain match of M5 and M25, in V
DRAIN_MATCH = 0.1


def typical_corner(spec):
    """The name of the specification's corner at typical process, where offset is taken over mismatch."""
    return next((corner.name for corner in spec.corners if corner.process == "tt"), None)


def margin_of(value, limit, sense):
    if sense == "min":
        return value - limit
    if sense == "max":
        return limit - value
    return limit - abs(value)


def judge(sizing):
    """Every row at every case against its limit, with the margin, and the sizing's own checks."""
    spec = sizing.spec
    locked = {corner.name for corner in spec.corners}
    typical = typical_corner(spec)
    rows = []
    for case in sizing.cases:
        in_ci = case.name in locked
        figures = sizing.figures.get(case.name)
        for row, key, sense in ROW_FIGURES:
            if row == "offset" and case.name != typical:
                continue
            entry = {"row": row, "case": case.name, "in_ci": in_ci, "stretch": row in STRETCH,
                     "limit": spec.rows[row], "sense": sense}
            if figures is None:
                entry.update(value=None, margin=None, passed=False, note=sizing.errors[case.name])
            else:
                value = figures[key]
                margin = margin_of(value, spec.rows[row], sense)
                entry.update(value=value, margin=margin, passed=margin >= 0)
            rows.append(entry)
    area = area_estimate(sizing.design)
    rows.append({"row": "area", "case": "all", "in_ci": True, "stretch": True, "limit": spec.rows["area"],
                 "sense": "max", "value": area, "margin": spec.rows["area"] - area,
                 "passed": area <= spec.rows["area"]})
    rows.append({"row": "apd_peaking", "case": "all", "in_ci": True, "stretch": True,
                 "limit": spec.rows["apd_peaking"], "sense": "max", "value": None, "margin": None, "passed": False,
                 "note": "not predicted: the peaking time of the APD-like pulse needs a transient run"})

    # the sizing's own checks
    needed, _ = slew_currents(spec, sizing.design.targets["output_capacitance"])
    cascode = sizing.design.currents["cascode"]
    rows.append({"row": "slewing", "case": "design", "in_ci": True, "stretch": False, "limit": needed * 1e6,
                 "sense": "min", "value": cascode * 1e6, "margin": (cascode - needed) * 1e6,
                 "passed": cascode >= needed,
                 "note": f"each cascode branch against {SLEW_FACTOR:g} times what slewing its output takes, in uA"})
    for case in sizing.cases:
        figures = sizing.figures.get(case.name)
        if figures is None:
            continue
        rows.append({"row": "headroom", "case": case.name, "in_ci": case.name in locked, "stretch": False,
                     "limit": spec.headroom * 1e3, "sense": "min", "value": figures["least_margin_mv"],
                     "margin": figures["least_margin_mv"] - spec.headroom * 1e3,
                     "passed": figures["least_margin_mv"] >= spec.headroom * 1e3,
                     "note": f"least VDS - Vdsat, {figures['least_margin_device']}"})
        rows.append({"row": "drain_match", "case": case.name, "in_ci": case.name in locked, "stretch": False,
                     "limit": DRAIN_MATCH, "sense": "abs", "value": figures["drain_mismatch_v"],
                     "margin": DRAIN_MATCH - abs(figures["drain_mismatch_v"]),
                     "passed": abs(figures["drain_mismatch_v"]) <= DRAIN_MATCH,
                     "note": f"VSD5 against VSD25, which the plan matches within {DRAIN_MATCH:g} V"})
        fault = figures.get("fault_pm_cm_deg")
        if case.name in locked:
            rows.append({"row": "fault_cmfb_ratio", "case": case.name, "in_ci": True, "stretch": False,
                         "limit": spec.rows["cm_phase_margin"], "sense": "below", "value": fault,
                         "margin": None if fault is None else spec.rows["cm_phase_margin"] - fault,
                         "passed": fault is not None and fault < spec.rows["cm_phase_margin"],
                         "note": f"the copy with Ids25/Ids5 cut to {spec.ratio / FAULT_SHRINK:g} must fail the "
                                 "cm phase margin row"})
    for variant in enc_cases(spec):
        name = next((case.name for case in sizing.cases if (case.process, case.temp, case.vdd, case.res, case.cap)
                     == (variant.process, variant.temp, variant.vdd, variant.res, variant.cap)), None)
        figures = sizing.figures.get(name)
        if figures is None:
            rows.append({"row": "enc_margin", "case": variant.name, "in_ci": False, "stretch": False,
                         "limit": enc_target(spec), "sense": "max", "value": None, "margin": None,
                         "passed": False, "note": sizing.errors.get(name, "not predicted")})
            continue
        target = enc_target(spec)
        rows.append({"row": "enc_margin", "case": name, "in_ci": False, "stretch": False, "limit": target,
                     "sense": "max", "value": figures["enc_e"], "margin": target - figures["enc_e"],
                     "passed": figures["enc_e"] <= target,
                     "note": f"ENC held {spec.enc:.0%} under the row at ss, 85 C at every resistor and capacitor "
                             "corner"})
    return rows
