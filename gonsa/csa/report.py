import argparse
import json
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from gonsa.csa.devices import SizingError
from gonsa.csa.judge import ROW_FIGURES, area_estimate, typical_corner
from gonsa.csa.predict import FAULT_SHRINK
from gonsa.csa.search import size
from gonsa.network import NetworkError
from gonsa.passives.values import PassivesError, values
from gonsa.pelgrom import Mismatch, PelgromError, coefficients
from gonsa.spec import SpecError, read_spec
from gonsa.tables.grid import TABLES

OUT = Path("build/csa")

# the figures of the report table, with their units and the rows they answer
REPORT = (
    ("gain_db", "open-loop gain", "dB", "gain"),
    ("pm_deg", "phase margin", "deg", "phase_margin"),
    ("fc_hz", "crossover", "MHz", None),
    ("pm_cm_deg", "cm phase margin", "deg", "cm_phase_margin"),
    ("fc_cm_hz", "cm crossover", "MHz", None),
    ("fault_pm_cm_deg", "cm phase margin, ratio {fault_ratio:g} copy", "deg", None),
    ("enc_e", "ENC", "e", "enc"),
    ("enc_extracted_e", "ENC without distributed R_g", "e", None),
    ("offset_3sigma_mv", "offset, 3 sigma", "mV", "offset"),
    ("cm_3sigma_mv", "cm error over mismatch, 3 sigma", "mV", None),
    ("idd_ma", "supply current", "mA", "supply_current"),
    ("cm_error_mv", "cm error", "mV", "cm_error"),
    ("restoring_ms", "cm restoring conductance", "mS", None),
    ("cm_loop_100hz", "cm loop gain at 100 Hz", "", None),
    ("ratio", "Ids25/Ids5", "", None),
    ("least_margin_mv", "least VDS - Vdsat", "mV", None),
    ("qmax_fc", "largest charge, cascodes saturated", "fC", "max_charge"),
)


def scaled(key, value):
    if value is None:
        return None
    return value / 1e6 if key.endswith("_hz") else value


def plain(value):
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, float) or hasattr(value, "item"):
        value = float(value)
        return value if math.isfinite(value) else None
    return value


def as_json(sizing):
    design = sizing.design
    return plain({
        "spec": str(sizing.spec.path),
        "limits": str(sizing.spec.limits_path),
        "values": sizing.spec.values,
        "rows": sizing.spec.rows,
        "vocm": design.vocm,
        "currents": design.currents,
        "targets": design.targets,
        "transistors": [dict(asdict(device), width=device.width, **at_typical(sizing, device.name))
                        for device in design.transistors.values()],
        "resistors": [asdict(resistor) for resistor in design.resistors.values()],
        "capacitors": [asdict(capacitor) for capacitor in design.capacitors.values()],
        "area_um2": area_estimate(design),
        "choices": sizing.choices,
        "candidates": [{"pair_gm_id": gm_id, "enc_e": enc, "case": case, "error": error}
                       for gm_id, enc, case, error in sizing.candidates],
        "cases": [asdict(case) for case in sizing.cases],
        "figures": sizing.figures,
        "errors": sizing.errors,
        "checks": sizing.rows,
        "failing": failing(sizing),
    })


# the sizing's own checks, which signoff/pending lists under gonsa:size
OWN_CHECKS = ("headroom", "drain_match", "fault_cmfb_ratio", "enc_margin", "slewing")


def at_typical(sizing, name):
    """A device's current and gm/ID at the specification's typical corner."""
    figures = sizing.figures.get(typical_corner(sizing.spec))
    if figures is None:
        return {}
    return {"current_ua": figures["currents_ua"][name], "gm_id": figures["gm_id"][name]}


def failing(sizing):
    return sorted({f"{row['row']} at {row['case']}" for row in sizing.rows if not row["passed"]})


def pending_key(row):
    """The row of signoff/pending that must list a predicted failure, or None for a stretch row, which
    gates nothing."""
    if row["row"] in OWN_CHECKS:
        return f"gonsa:size:{row['row']}"
    if row["stretch"]:
        return None
    if not row["in_ci"]:
        return "gonsa:crossings"
    return f"csa:spec:{row['row']}"


def read_pending(path):
    if not path.is_file():
        raise SystemExit(f"gonsa size: no pending list {path}, so predicted failures cannot be judged")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def unlisted(sizing, keys):
    """Each predicted failure whose pending row is missing, as "row at case (key)"."""
    found = []
    for row in sizing.rows:
        key = pending_key(row)
        if not row["passed"] and key is not None and key not in keys:
            found.append(f"{row['row']} at {row['case']} ({key})")
    return sorted(set(found))


def report_lines(sizing):
    design = sizing.design
    lines = ["# csa sizing", "", f"VOCM {design.vocm:.3f} V, supply current at the design point "
             f"{design.currents['supply'] * 1e3:.3f} mA of a budget of {sizing.spec.current * 1e3:g} mA.", "",
             "| device | kind | L (um) | W (um) | units | finger (um) | current (uA) | gm/ID | role |",
             "|---|---|---|---|---|---|---|---|---|"]
    for device in design.transistors.values():
        typical = at_typical(sizing, device.name)
        current = f"{typical['current_ua']:.1f}" if typical else "-"
        gm_id = f"{typical['gm_id']:.1f}" if typical else "-"
        lines.append(f"| {device.name} | {device.device} | {device.length:g} | {device.width:g} | {device.units} | "
                     f"{device.finger_width:g} | {current} | {gm_id} | {device.role} |")
    lines += ["", "| element | kind | value | size (um) | role |", "|---|---|---|---|---|"]
    for resistor in design.resistors.values():
        lines.append(f"| {resistor.name} | {resistor.kind} | {resistor.ohms:.0f} Ohm | L {resistor.length:g} | "
                     f"{resistor.role} |")
    for capacitor in design.capacitors.values():
        lines.append(f"| {capacitor.name} | cap_mim_m3_1 | {capacitor.farads * 1e12:g} pF | {capacitor.side:g} square | "
                     f"{capacitor.role} |")

    names = [case.name for case in sizing.cases]
    lines += ["", "| figure | unit | limit | " + " | ".join(names) + " |", "|---" * (3 + len(names)) + "|"]
    for key, label, unit, row in REPORT:
        limit = ""
        if row is not None:
            sense = next(sense for name, _, sense in ROW_FIGURES if name == row)
            limit = {"min": ">= ", "max": "<= ", "abs": "+/- "}[sense] + f"{sizing.spec.rows[row]:g}"
        cells = []
        for name in names:
            figures = sizing.figures.get(name)
            value = None if figures is None else scaled(key, figures.get(key))
            cells.append("failed" if figures is None else ("-" if value is None else f"{value:.3g}"))
        label = label.format(fault_ratio=sizing.spec.ratio / FAULT_SHRINK)
        lines.append(f"| {label} | {unit} | {limit} | " + " | ".join(cells) + " |")

    # each share of the ENC, in electrons
    shares = []
    for figures in sizing.figures.values():
        shares += [name for name in figures.get("enc_shares_e", {}) if name not in shares]
    lines += ["", "| ENC share | unit | " + " | ".join(names) + " |", "|---" * (2 + len(names)) + "|"]
    for share in shares:
        cells = []
        for name in names:
            value = (sizing.figures.get(name) or {}).get("enc_shares_e", {}).get(share)
            cells.append("-" if value is None else f"{value:.0f}")
        lines.append(f"| {share} | e | " + " | ".join(cells) + " |")
    lines += ["", f"Area estimate {area_estimate(design):.0f} um2 against at most {sizing.spec.rows['area']:g} um2.",
              "", "Cases whose name is not a corner of the limits file are crossings outside CI."]
    missed = failing(sizing)
    lines += ["", "Predicted to fail: " + (", ".join(missed) if missed else "nothing") + "."]
    for name, error in sizing.errors.items():
        lines.append(f"No figures at {name}: {error}.")
    return lines


def explain_lines(sizing):
    lines = ["How the csa was sized:"]
    lines += [f"  {choice}" for choice in sizing.choices]
    for device in sizing.design.transistors.values():
        lines.append(f"  {device.name}: {device.rule or device.role}")
    for element in list(sizing.design.resistors.values()) + list(sizing.design.capacitors.values()):
        lines.append(f"  {element.name}: {element.rule or element.role}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa size", description="size the csa and predict its figures")
    parser.add_argument("spec", type=Path, help="specification file, such as specs/csa.toml")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--passives", type=Path, default=Path("build/passives"))
    parser.add_argument("--pelgrom", type=Path, default=Path("build/pelgrom"))
    parser.add_argument("--jobs", type=int, help="cases sized side by side (default: one a core)")
    parser.add_argument("--explain", action="store_true", help="print how each device was chosen")
    parser.add_argument("--pending", type=Path, help="the pending list that must name every predicted failure "
                                                     "(default: signoff/pending beside the specs folder)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        spec = read_spec(arguments.spec)
        passives = values(arguments.passives)
        mismatch = Mismatch(coefficients(arguments.pelgrom))
        sizing = size(spec, passives, mismatch, arguments.tables, jobs=arguments.jobs)
    except (SpecError, PassivesError, PelgromError, SizingError, NetworkError) as error:
        raise SystemExit(f"gonsa size: {error}") from None

    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "sizing.json").write_text(json.dumps(as_json(sizing), indent=1) + "\n")
    lines = report_lines(sizing)
    (arguments.out / "report.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if arguments.explain:
        print()
        print("\n".join(explain_lines(sizing)))
    print(f"size: {arguments.out / 'sizing.json'} in {time.monotonic() - started:.1f} s")
    pending = arguments.pending or arguments.spec.resolve().parent.parent / "signoff" / "pending"
    missing = unlisted(sizing, read_pending(pending))
    sys.stdout.flush()
    if missing:
        raise SystemExit(f"gonsa size: predicted to fail and not listed in {pending}: " + ", ".join(missing))
    return 0
