import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gonsa import spice
from gonsa.csa import benches, post
from gonsa.csa.schematic import CELL, read_sizing
from gonsa.rawfile import RawFileError, read_raw

GM_TOLERANCE = 0.05
GAIN_TOLERANCE_DB = 2.0
NODE_TOLERANCE_V = 0.020
ENC_TOLERANCE = 0.10
PHASE_TOLERANCE_DEG = 5.0
CM_ERROR_TOLERANCE_MV = 10.0
LOOP_GAIN_TOLERANCE_DB = 3.0
CROSSING_BENCHES = ("margins", "cm", "loop", "noise", "startup")

# the runs of every corner: the compared ones, and the decks of the figures that name the schematic's devices
RUNS = benches.COMPARED + ("margins", "cascodes")
SHARES_SHOWN = 5

# the runs that take longest, longest first: on one core a noise run takes 19 to 45 s at the corners, a startup
# run 39 s at tt, a cascodes run 24 to 34 s and a loop run 5 to 15 s
LONGEST = ("noise", "startup", "cascodes", "loop")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Item:
    case: str
    kind: str
    name: str
    predicted: float
    measured: float
    unit: str
    tolerance: float
    relative: bool

    @property
    def error(self):
        if self.relative:
            return (self.measured - self.predicted) / abs(self.predicted) if self.predicted else math.inf
        return self.measured - self.predicted

    @property
    def missed(self):
        return not abs(self.error) <= self.tolerance

    def line(self):
        error = f"{100 * self.error:+.1f}%" if self.relative else f"{self.error:+.3g} {self.unit}"
        verdict = "MISS" if self.missed else "ok"
        return (f"  {verdict:4} {self.kind:5} {self.name:8} predicted {self.predicted:.4g} {self.unit}, "
                f"ngspice {self.measured:.4g} {self.unit}, {error}")


def operating_figures(folder):
    path = Path(folder) / "operating.raw"
    try:
        plot = read_raw(path)[0]
    except RawFileError as error:
        raise CompareError(str(error)) from None
    nodes, gm = {}, {}
    for name, values in plot.vectors.items():
        # ngspice writes a let vector that holds a voltage as v(name)
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if not name.startswith(("node_", "gm_")):
            continue
        if values.size != 1 or not math.isfinite(float(values[0].real)):
            raise CompareError(f"{path}: {name} is not one finite value")
        if name.startswith("node_"):
            nodes[name.removeprefix("node_").upper()] = float(values[0].real)
        elif name.startswith("gm_"):
            gm[name.removeprefix("gm_").upper()] = float(values[0].real)
    if not nodes or not gm:
        raise CompareError(f"{path} holds no node voltages or no gm")
    return nodes, gm


def decibels(gain):
    """A magnitude in dB, or nan for one that is not positive and finite, which the comparison then misses."""
    if not math.isfinite(gain) or gain <= 0:
        return math.nan
    return 20 * math.log10(gain)


def items(case, predicted, measured):
    """Every compared figure of one case, from the prediction and from ngspice."""
    found = []
    nodes, gm = measured["operating"]
    for name in sorted(predicted["gm_ms"]):
        if name not in gm:
            raise CompareError(f"ngspice gave no gm of {name} at {case}")
        found.append(Item(case, "gm", name, predicted["gm_ms"][name], 1000 * gm[name], "mS", GM_TOLERANCE, True))
    for name in sorted(predicted["nodes"]):
        if name == "VSS":
            continue
        if name not in nodes:
            raise CompareError(f"ngspice gave no voltage of {name} at {case}")
        found.append(Item(case, "node", name, predicted["nodes"][name], nodes[name], "V", NODE_TOLERANCE_V, False))
    found.append(Item(case, "gain", "openloop", predicted["gain_db"], measured["openloop"]["gain_db"], "dB",
                      GAIN_TOLERANCE_DB, False))
    found.append(Item(case, "pm", "diff", predicted["pm_deg"], measured["loop"]["pm_deg"], "deg",
                      PHASE_TOLERANCE_DEG, False))
    found.append(Item(case, "pm", "cm", predicted["pm_cm_deg"], measured["loop"]["pm_cm_deg"], "deg",
                      PHASE_TOLERANCE_DEG, False))
    found.append(Item(case, "enc", "noise", predicted["enc_e"], measured["noise"]["enc_e"], "e",
                      ENC_TOLERANCE, True))
    found.append(Item(case, "cm", "error", predicted["cm_error_mv"], 1000 * (nodes["VON1"] - nodes["VOCM"]), "mV",
                      CM_ERROR_TOLERANCE_MV, False))
    found.append(Item(case, "cm", "loop", decibels(predicted["cm_loop_100hz"]),
                      decibels(measured["loop"]["gain_cm_100hz"]), "dB", LOOP_GAIN_TOLERANCE_DB, False))
    return found


def run_bench(job):
    name, case, folder, bench_dir, netlist, sizing_path = job
    sizing = read_sizing(sizing_path)
    printed = spice.run(Path(bench_dir) / f"{name}.spice", CELL, netlist, case, folder)
    return schematic_figures(name, folder, sizing, printed)


def schematic_figures(name, folder, sizing, printed=None):
    """A run's figures as gonsa compare reads them on the schematic, with those that name its devices, which
    signoff's posts leave out since extraction renumbers the devices."""
    if name == "operating":
        return operating_figures(folder)
    if name == "margins":
        figures, least = post.margin_figures(folder)
        return dict(figures, least=least)
    if name == "cascodes":
        return post.cascode_figures(folder, sizing)
    if name == "noise":
        return post.noise_figures(folder)
    if name not in benches.POSTED:
        return printed
    return post.figures(name, folder, sizing)


def largest_shares(figures, count=SHARES_SHOWN):
    shares = sorted(((value, key) for key, value in figures.items() if key.startswith("share_")), reverse=True)
    return [(key.removeprefix("share_").removesuffix("_e").upper(), value) for value, key in shares[:count]]


def schematic_lines(measured):
    """The lines of a corner's figures that name the schematic's devices."""
    lines = []
    if "margins" in measured:
        margins = measured["margins"]
        lines.append(f"  margins: least {margins['margin_mv']:.1f} mV at {margins['least']}, "
                     f"Ids25/Ids5 {margins['ratio']:.3f}")
    if "cascodes" in measured:
        lines.append(f"  cascodes: least {measured['cascodes']['least_cascode_ua']:.1f} uA")
    if "noise" in measured:
        lines.append("  noise shares: " + ", ".join(f"{name} {value:.0f} e"
                                                    for name, value in largest_shares(measured["noise"])))
    return lines


def case_of(sizing, name):
    for case in sizing["cases"]:
        if case["name"] == name:
            return case
    raise CompareError(f"the sizing has no case {name}")


def longest_first(jobs):
    """The jobs with the runs that take longest first, each kind in the order given, so that no long run starts
    last and keeps the pool waiting on it alone."""
    return sorted(jobs, key=lambda job: LONGEST.index(job[0]) if job[0] in LONGEST else len(LONGEST))


def run_all(jobs, workers):
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {(job[0], job[1]["name"]): pool.submit(run_bench, job) for job in longest_first(jobs)}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except Exception as error:
                results[key] = CompareError(f"{key[0]} at {key[1]}: {error}")
    return results


def pending_keys(path):
    if not path.is_file():
        raise SystemExit(f"gonsa compare: no pending list {path}, so misses cannot be judged")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa compare", description="hold the csa's predicted figures to "
                                                                       "ngspice at every corner")
    parser.add_argument("--sizing", type=Path, default=Path("build/csa/sizing.json"))
    parser.add_argument("--benches", type=Path, default=Path("build/benches"))
    parser.add_argument("--netlist", type=Path, default=Path("build/schematic/csa.spice"))
    parser.add_argument("--out", type=Path, default=Path("build/compare"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--crossings", action="store_true",
                        help="run the margins, cm, loop, noise and startup decks at the crossings instead, "
                             "outside CI")
    arguments = parser.parse_args(argv)
    sizing = read_sizing(arguments.sizing)
    names = [case["name"] for case in sizing["cases"]]
    corners = [name for name in names if any(check["in_ci"] and check["case"] == name for check in sizing["checks"])]
    if arguments.crossings:
        return crossings(arguments, sizing, corners)

    jobs = [(name, case_of(sizing, corner), arguments.out / corner / name, arguments.benches, arguments.netlist,
             arguments.sizing) for corner in corners for name in RUNS]
    results = run_all(jobs, arguments.jobs)

    misses, failures = [], []
    for corner in corners:
        print(f"{corner}:")
        measured = {}
        for name in RUNS:
            result = results[(name, corner)]
            if isinstance(result, Exception):
                failures.append(str(result))
                print(f"  FAIL  {result}")
            else:
                measured[name] = result
        for line in schematic_lines(measured):
            print(line)
        if any(name not in measured for name in benches.COMPARED):
            continue
        try:
            found = items(corner, sizing["figures"][corner], measured)
        except (CompareError, KeyError) as error:
            failures.append(f"{corner}: {error}")
            print(f"  FAIL  {error}")
            continue
        for item in found:
            if item.missed or item.kind in ("gain", "pm", "enc", "cm"):
                print(item.line())
        shown = sum(1 for item in found if item.kind in ("gm", "node") and not item.missed)
        print(f"  ok    {shown} gm and node figures within their tolerances")
        misses += [item for item in found if item.missed]

    keys = pending_keys(arguments.pending)
    unlisted = sorted({f"gonsa:compare:{item.kind}" for item in misses} - keys)
    print(f"compare: {len(misses)} misses over {len(corners)} corners, {len(failures)} runs failed")
    sys.stdout.flush()
    if failures:
        raise SystemExit("gonsa compare: runs failed: " + "; ".join(failures))
    if unlisted:
        raise SystemExit(f"gonsa compare: misses not listed in {arguments.pending}: " + ", ".join(unlisted))
    return 0


def crossings(arguments, sizing, corners):
    cases = [case for case in sizing["cases"] if case["name"] not in corners]
    jobs = [(name, case, arguments.out / "crossings" / case["name"] / name, arguments.benches, arguments.netlist,
             arguments.sizing) for case in cases for name in CROSSING_BENCHES]
    results = run_all(jobs, arguments.jobs)
    failed = False
    for case in cases:
        print(f"{case['name']}: {case['process']}, {case['vdd']:g} V, {case['temp']:g} C, res {case['res']}, "
              f"cap {case['cap']}")
        for name in CROSSING_BENCHES:
            result = results[(name, case["name"])]
            if isinstance(result, Exception):
                failed = True
                print(f"  FAIL  {result}")
                continue
            shown = {key: value for key, value in result.items() if key == "margin_mv" or not key.startswith("margin_")}
            if name == "noise":
                shares = sorted((value, key) for key, value in shown.items() if key.startswith("share_"))[-3:]
                shown = {"enc_e": shown["enc_e"], "charge_gain_v_per_fc": shown["charge_gain_v_per_fc"]}
                shown.update({key: value for value, key in reversed(shares)})
            print("  " + name + ": " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                                 for key, value in shown.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
