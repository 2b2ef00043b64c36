import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace

from gonsa import kit
from gonsa.csa.devices import DESIGN_CORNER, RESISTOR_KINDS, CornerTables, Design, SizedResistor, SizingError
from gonsa.csa.judge import judge
from gonsa.csa.loops import loop_gain, solve_degeneration
from gonsa.csa.noise import enc_figures
from gonsa.csa.operating import output_capacitance, solve_operating_point
from gonsa.csa.predict import crossing_cases, enc_cases, enc_target, extreme, predict, worst
from gonsa.csa.sizing import (OUTPUT_ESTIMATE, SLEW_FACTOR, bias_current, budget_split, build, family_lengths, quantum,
                              round_up, slew_currents)
from gonsa.network import NetworkError, frequency_grid
from gonsa.pelgrom import PelgromError
from gonsa.spec import Corner


PAIR_GM_IDS = (13.0, 15.0, 17.0, 19.0, 21.0)

# rounds of the budget split
SPLIT_ROUNDS = 3

# reach of the tail trim, in units of M5
TAIL_TRIM = 8


def enc_at(design, spec, passives, table_root, frequencies):
    """The worst ENC over the resistor and capacitor corners at ss, 85 C, and where it falls."""
    found = {}
    for case in enc_cases(spec):
        tables = CornerTables(case, passives, table_root)
        op = solve_operating_point(design, tables)
        loop = loop_gain(design, op, tables, "diff", "n", frequencies)
        found[case.name] = enc_figures(design, op, tables, spec, frequencies, loop)
    name, value = worst(found, "enc_e", pick=max)
    return value, name, found


def branch_minimums(spec, output):
    unit = quantum(spec)
    cascode, follower = slew_currents(spec, output)
    return round_up(cascode, 2 * unit), round_up(follower, unit)


def choose_vocm(spec, passives, table_root, design):
    """VOCM between the specification's bounds, from M5's room at the slow, cold, low-supply crossing and
    the NMOS cascodes' room at the lowest output."""
    crossing = Corner("ss_cold_low", "ss", spec.vdd_low, extreme(spec, "ff", min).temp)
    tables = CornerTables(crossing, passives, table_root)
    t = design.transistors
    pair = design.currents["pair"]
    tail_point = tables.at_current(t["M5"], design.currents["tail"], 0.25, 0.0)
    need = max(tail_point["vdsat"] + spec.headroom, spec.tail_low_supply)

    # at the bound M5 keeps just what it needs, which fixes the tail node and the pair's body bias
    tail = spec.vdd_low - need
    vsg = tables.at_current(t["M1"], pair, tail - design.targets["fold"], spec.vdd_low - tail)["vgs"]
    upper = tail - vsg
    swing = spec.rows["max_charge"] * 1e-15 / (2 * spec.cf)
    design_tables = CornerTables(replace(DESIGN_CORNER, vdd=spec.vdd), passives, table_root)
    cascode = design_tables.at_current(t["M6"], design.currents["cascode"], 0.3, design.targets["fold"])
    lower = design.targets["fold"] + cascode["vdsat"] + swing
    place = f"ss, {crossing.temp:g} C, {spec.vdd_low:g} V"
    notes = [f"M5 keeps {need * 1e3:.0f} mV at {place} up to VOCM = {upper:.3f} V "
             f"(VSG1 {vsg:.3f} V, Vdsat5 {tail_point['vdsat']:.3f} V)",
             f"the NMOS cascodes stay saturated at the lowest output of {swing:.3f} V below VOCM from "
             f"VOCM = {lower:.3f} V"]
    if upper < spec.vocm_min:
        raise SizingError(f"the VOCM range {spec.vocm_min:g} to {spec.vocm_max:g} V leaves M5 "
                          f"{(upper - spec.vocm_min) * 1e3:.0f} mV short of the {need * 1e3:.0f} mV it needs at "
                          f"{place}; the best VOCM for M5 would be {upper:.3f} V")
    high = min(upper, spec.vocm_max)
    low = max(lower, spec.vocm_min)
    if low > high:
        vocm = high
        notes.append(f"the two bounds cross, so VOCM = {vocm:.3f} V keeps M5's room and gives up the "
                     "cascodes' room at the largest charge")
    else:
        middle = (low + high) / 2
        vocm = max(low, 0.005 * math.floor(middle / 0.005 + 1e-9))
        notes.append(f"VOCM = {vocm:.3f} V, the midpoint {middle:.4f} V of the room between them on the 5 mV step "
                     "below it")
    return vocm, notes


def candidate_enc(arguments):
    spec, passives, table_root, vocm, cascode, follower, gm_id, lengths, pair_current, cmfb_ohms = arguments
    tables = CornerTables(replace(DESIGN_CORNER, vdd=spec.vdd), passives, table_root)
    try:
        design = build(spec, passives, tables, vocm, cascode, follower, gm_id, lengths, pair_current, cmfb_ohms)
        value, name, _ = enc_at(design, spec, passives, table_root, frequency_grid())
    except (SizingError, NetworkError) as error:
        return gm_id, None, None, str(error)
    return gm_id, value, name, None


def corner_op(arguments):
    design, case, passives, table_root = arguments
    return solve_operating_point(design, CornerTables(case, passives, table_root))


def case_figures(arguments):
    design, case, spec, passives, coefficients, table_root = arguments
    tables = CornerTables(case, passives, table_root)
    try:
        return case.name, predict(design, tables, spec, coefficients, frequency_grid()), None
    except (SizingError, NetworkError, PelgromError) as error:
        return case.name, None, str(error)


def read_tables(spec, passives, table_root):
    """Read every table that the cases need here, before the pools fork, so that no worker reads one again."""
    for case in crossing_cases(spec):
        tables = CornerTables(case, passives, table_root)
        for device in kit.DEVICES:
            tables.table(device)


def run_all(function, tasks, jobs):
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(tasks)))
    if workers == 1:
        return [function(task) for task in tasks]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, tasks))


@dataclass
class Sizing:
    spec: object
    design: Design
    cases: list
    figures: dict
    errors: dict
    choices: list
    candidates: list
    rows: list = field(default_factory=list)


def choose_pair(spec, passives, table_root, vocm, cascode, follower, lengths, jobs, pair_current=None, cmfb_ohms=None):
    tasks = [(spec, passives, table_root, vocm, cascode, follower, gm_id, lengths, pair_current, cmfb_ohms)
             for gm_id in PAIR_GM_IDS]
    results = run_all(candidate_enc, tasks, jobs)
    usable = [result for result in results if result[1] is not None]
    if not usable:
        raise SizingError("no pair gm/ID gives a design: " + "; ".join(result[3] for result in results))
    best = min(usable, key=lambda result: result[1])
    return best, results


def plan_currents(spec, passives, table_root, tables, lengths, jobs=None, cmfb_ohms=None):
    """VOCM, the pair's gm/ID and the split of the budget, each chosen for the least ENC at the hottest ss
    corner, with the notes that explain them and the CMFB degeneration that the candidates carried; a budget
    that cannot hold the ENC target stops."""
    # branch currents from a first design, VOCM from a second
    middle = PAIR_GM_IDS[len(PAIR_GM_IDS) // 2]
    centre = (spec.vocm_min + spec.vocm_max) / 2
    cascode, follower = branch_minimums(spec, OUTPUT_ESTIMATE)
    first = build(spec, passives, tables, centre, cascode, follower, middle, lengths)
    output = output_capacitance(first, solve_operating_point(first, tables))
    cascode, follower = branch_minimums(spec, output)
    choices = [f"cascode branches {cascode * 1e6:.0f} uA and followers {follower * 1e6:.0f} uA: {SLEW_FACTOR:g} "
               f"times what slewing {spec.rows['max_charge']:g} fC in {spec.step_rise * 1e9:g} ns needs with the "
               f"{output * 1e12:.3f} pF that a first design puts on each output besides Cf"]
    first = build(spec, passives, tables, centre, cascode, follower, middle, lengths)
    vocm, notes = choose_vocm(spec, passives, table_root, first)
    choices += notes

    # the candidates carry the CMFB degeneration of a design at this VOCM, since the common-mode loop's
    # gain sets how much of the tail's and the CMFB's noise reaches the outputs
    ohms = cmfb_ohms
    if ohms is None:
        probe = build(spec, passives, tables, vocm, cascode, follower, middle, lengths)
        corner_tables = [CornerTables(case, passives, table_root) for case in spec.corners]
        degenerate(probe, spec, passives, table_root, corner_tables, spec.rows["cm_phase_margin"] + spec.phase, jobs)
        ohms = probe.resistors["RC1"].ohms

    # pair gm/ID for the least ENC
    (gm_id, enc, where, _), candidates = choose_pair(spec, passives, table_root, vocm, cascode, follower, lengths, jobs,
                                                     cmfb_ohms=ohms)
    choices.append(f"pair gm/ID {gm_id:g} gives the least ENC at ss, 85 C, {enc:.0f} e at {where}")

    # more current in cascodes or followers
    step = 2 * quantum(spec)
    for _ in range(SPLIT_ROUNDS):
        splits = [(cascode + step, follower), (cascode, follower + step)]
        tasks = [(spec, passives, table_root, vocm, more_cascode, more_follower, gm_id, lengths, None, ohms)
                 for more_cascode, more_follower in splits]
        best = None
        for (more_cascode, more_follower), (_, other, _, error) in zip(splits, run_all(candidate_enc, tasks, jobs)):
            candidates.append((gm_id, other, None, error))
            if other is not None and other < enc and (best is None or other < best[2]):
                best = (more_cascode, more_follower, other)
        if best is None:
            break
        cascode, follower, enc = best
        choices.append(f"{cascode * 1e6:.0f} uA in each cascode and {follower * 1e6:.0f} uA in each follower "
                       f"lowers the ENC to {enc:.0f} e")
    choices.append(f"a further {step * 1e6:.0f} uA in the cascodes or the followers lowers the ENC no more")

    target = enc_target(spec)
    if enc > target:
        raise SizingError(f"ENC at ss, 85 C cannot be held to {target:.0f} e ({spec.enc:.0%} under the row's "
                          f"{spec.rows['enc']:g} e) within {spec.current * 1e3:g} mA: the best is {enc:.0f} e at "
                          f"{where}, with the pair at gm/ID {gm_id:g}")
    choices.append(f"the ENC target at ss, 85 C is {target:.0f} e")
    return vocm, gm_id, cascode, follower, enc, candidates, choices, ohms


def degenerate(design, spec, passives, table_root, corner_tables, wanted, jobs):
    """Set RC1 and RC2 to the least resistor that keeps the wanted common-mode margin at every corner, and
    return the rule.

    The operating points are those of the resistor already in the design, whose own small shift of the pairs'
    sources the predictions then include."""
    ops = run_all(corner_op, [(design, case, passives, table_root) for case in spec.corners], jobs)
    ohms = solve_degeneration(design, ops, corner_tables, wanted, frequency_grid())
    length = passives.length_for(RESISTOR_KINDS["cmfb"], ohms)
    rule = (f"{ohms:.0f} Ohm between each pair's sources is the least that keeps {wanted:g} deg of common-mode "
            f"margin at every corner")
    for name, plus, minus in (("RC1", "C1", "C2"), ("RC2", "C3", "C4")):
        design.resistors[name] = SizedResistor(name, RESISTOR_KINDS["cmfb"], ohms, length, plus, minus,
                                               "CMFB degeneration", rule)
    return rule


def center_tail(design, corner_tables):
    """Trim M5 by whole units to the count whose worst common-mode error over the corners is least, since the
    mirrors' small systematic errors add to an imbalance that the loop's transconductance turns into volts."""
    base = design.transistors["M5"]
    found = []
    for step in range(-TAIL_TRIM, TAIL_TRIM + 1):
        design.transistors["M5"] = replace(base, units=base.units + step)
        try:
            errors = [solve_operating_point(design, tables)["nodes"]["VON1"] - design.vocm
                      for tables in corner_tables]
        except SizingError:
            continue
        found.append((max(abs(error) for error in errors), step))
    if not found:
        design.transistors["M5"] = base
        raise SizingError(f"no trim of M5 within {TAIL_TRIM} units gives an operating point at every corner")
    worst, step = min(found)
    design.transistors["M5"] = replace(base, units=base.units + step,
                                       rule=f"{base.rule}, trimmed by {step:+d} units")
    return (f"M5 trimmed by {step:+d} to {base.units + step} units, where the worst predicted common-mode error "
            f"over the corners is least, {worst * 1e3:.1f} mV")


def size(spec, passives, coefficients, table_root, jobs=None):
    """Size the csa for the specification and predict its figures at every corner and crossing."""
    design_case = replace(DESIGN_CORNER, vdd=spec.vdd)
    tables = CornerTables(design_case, passives, table_root)
    lengths = family_lengths(spec, tables)
    read_tables(spec, passives, table_root)
    planned = plan_currents(spec, passives, table_root, tables, lengths, jobs)
    vocm, gm_id, cascode, follower, _, candidates, choices, _ = planned
    design = build(spec, passives, tables, vocm, cascode, follower, gm_id, lengths)

    # CMFB degeneration at every corner, the tail trimmed, and the degeneration again on the trimmed tail
    corner_tables = [CornerTables(case, passives, table_root) for case in spec.corners]
    wanted = spec.rows["cm_phase_margin"] + spec.phase
    degenerate(design, spec, passives, table_root, corner_tables, wanted, jobs)
    choices.append(center_tail(design, corner_tables))
    choices.append(degenerate(design, spec, passives, table_root, corner_tables, wanted, jobs))

    # slewing on the sized outputs
    op = solve_operating_point(design, tables)
    output = output_capacitance(design, op)
    needed, _ = slew_currents(spec, output)
    choices.append(f"the sized outputs carry {output * 1e12:.3f} pF besides Cf, so the cascodes need "
                   f"{needed * 1e6:.0f} uA, {SLEW_FACTOR:g} times what slewing takes, of their "
                   f"{design.currents['cascode'] * 1e6:.0f} uA")
    design.targets["output_capacitance"] = output
    design.notes = choices

    cases = crossing_cases(spec)
    results = run_all(case_figures, [(design, case, spec, passives, coefficients, table_root) for case in cases], jobs)
    figures = {name: value for name, value, error in results if value is not None}
    errors = {name: error for name, value, error in results if error is not None}
    sizing = Sizing(spec, design, cases, figures, errors, choices, candidates)
    sizing.rows = judge(sizing)
    return sizing


def needed_budget(spec, passives, table_root, jobs=None, resolution=5e-6):
    """The least current budget at which the sizing still holds its ENC target, with every choice made as
    the sizing makes it, found by halving between a budget that fails and the specification's; returns the
    supply current that the design draws there and its ENC.

    The CMFB degeneration that the candidates carry is solved once, at the specification's budget, since it is
    the slowest step and moves little with the budget."""
    tables = CornerTables(replace(DESIGN_CORNER, vdd=spec.vdd), passives, table_root)
    lengths = family_lengths(spec, tables)
    solved = {}

    def attempt(budget):
        trial = replace(spec, values=dict(spec.values, current=budget))
        try:
            _, _, cascode, follower, enc, _, _, ohms = plan_currents(trial, passives, table_root, tables, lengths, jobs,
                                                                    solved.get("ohms"))
        except SizingError:
            return None
        solved.setdefault("ohms", ohms)
        pair = budget_split(trial, cascode, follower, bias_current(trial))
        return 2 * pair * (1 + 2 * spec.ratio) + 2 * cascode + 2 * follower + bias_current(trial), enc

    found = attempt(spec.current)
    if found is None:
        raise SizingError(f"the sizing cannot hold its ENC target at the budget of {spec.current * 1e3:g} mA")
    low, high = 0.5 * spec.current, spec.current
    if attempt(low) is not None:
        raise SizingError(f"the sizing holds its ENC target even at {low * 1e3:g} mA")
    while high - low > resolution:
        middle = (low + high) / 2
        result = attempt(middle)
        if result is None:
            low = middle
        else:
            high, found = middle, result
    return found
