import math
import os
import re
import shutil
import statistics
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../.."))
FOLDER = os.path.join(ROOT, "build/second_review/mirror_mismatch_tt_mm")

DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
WIDTH = 20.0
LENGTH = 0.5
FINGERS = 4
UNIT = "w={0:g} l={1:g} nf={2}".format(WIDTH, LENGTH, FINGERS)
UNITS_M25 = 34
UNITS_M5 = 68
CURRENT_M25 = 0.5e-3
SAMPLES = 100
SEED = 7

# the plan's figure: 2 mV of common-mode error per microampere of imbalance on one side
MV_PER_UA = 2.0
LIMIT_MV = 30.0


def coefficient():
    # the kit's threshold mismatch of one instance is this figure over sqrt(l w), in V um
    with open(os.path.join(KIT, "continuous/models_global.spice")) as handle:
        match = re.search(r"sw_mm_vth0_{0}\s*=\s*(\S+)".format(DEVICE), handle.read())
    if not match:
        sys.exit("no threshold mismatch coefficient of {0} in the kit".format(DEVICE))
    return float(match.group(1))


def mirror_subcircuit():
    lines = [".subckt mirror vdd", "i25 d25 0 {:g}".format(CURRENT_M25)]
    for unit in range(UNITS_M25):
        lines.append("x25_{0} d25 d25 vdd vdd {1} {2}".format(unit, DEVICE, UNIT))

    # The drain of M5 follows the drain of M25, as the plan matches the two within 0.1 V.
    lines.append("e5 d5 0 d25 0 1")
    for unit in range(UNITS_M5):
        lines.append("x5_{0} d5 d25 vdd vdd {1} {2}".format(unit, DEVICE, UNIT))
    lines.append(".ends mirror")
    return lines


def deck():
    lines = ["tail mirror M25:M5 over threshold mismatch"]
    lines.append(".lib {0}/sky130.lib.spice tt_mm".format(KIT))
    lines.append(".options seed={0}".format(SEED))
    lines.append(".temp 27")
    lines += mirror_subcircuit()
    lines.append("vdd vdd 0 1.8")
    for sample in range(SAMPLES):
        lines.append("x{0} vdd mirror".format(sample))
    lines += [".control", "set num_threads=1", "op"]
    for sample in range(SAMPLES):
        lines.append("print i(e.x{0}.e5)".format(sample))
    probe = "@m.x0.x5_0.m{0}".format(DEVICE)
    lines.append("print {0}[gm] {0}[id] {0}[vdsat]".format(probe))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    shutil.rmtree(FOLDER, ignore_errors=True)
    os.makedirs(FOLDER)
    shutil.copy(os.path.join(KIT, "spinit"), os.path.join(FOLDER, ".spiceinit"))
    with open(os.path.join(FOLDER, "mirror.sp"), "w") as handle:
        handle.write(deck())

    done = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=FOLDER, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    with open(os.path.join(FOLDER, "run.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"^error", log, re.I | re.M):
        sys.exit("mirror run failed, see {0}/run.log".format(FOLDER))

    # read the tail currents
    currents = {}
    for match in re.finditer(r"^i\(e\.x(\d+)\.e5\)\s*=\s*(\S+)", log, re.M):
        currents[int(match.group(1))] = abs(float(match.group(2)))
    if sorted(currents) != list(range(SAMPLES)):
        sys.exit("mirror run printed {0} of {1} tail currents".format(len(currents), SAMPLES))

    unit = {}
    for name in ("gm", "id", "vdsat"):
        match = re.search(r"\[{0}\]\s*=\s*(\S+)".format(name), log)
        if not match:
            sys.exit("mirror run printed no {0} of the M5 unit".format(name))
        unit[name] = abs(float(match.group(1)))

    # tail error and common-mode error
    nominal = CURRENT_M25 * UNITS_M5 / UNITS_M25
    errors = [currents[sample] / nominal - 1 for sample in range(SAMPLES)]
    mean = statistics.fmean(errors)
    sigma = statistics.stdev(errors)
    per_side_ua = [error * nominal / 2 * 1e6 for error in errors]
    cm_mv = [MV_PER_UA * current for current in per_side_ua]
    cm_figure = abs(statistics.fmean(cm_mv)) + 3 * statistics.stdev(cm_mv)

    area_m25 = UNITS_M25 * WIDTH * LENGTH
    area_m5 = UNITS_M5 * WIDTH * LENGTH
    avt = 1000 * coefficient()
    sigma_dvth = math.hypot(avt / math.sqrt(area_m25), avt / math.sqrt(area_m5))

    print("result samples {0} seed {1} corner tt_mm 27 C".format(SAMPLES, SEED))
    print("result M25 {0} x ({1}), M5 {2} x ({3}), gate area {4:g} and {5:g} um2".format(
        UNITS_M25, UNIT, UNITS_M5, UNIT, area_m25, area_m5))
    print("result M5 unit gm/ID {0:.1f} 1/V, vdsat {1:.3f} V".format(unit["gm"] / unit["id"], unit["vdsat"]))
    print("result kit coefficient {0:.2f} mV um, threshold difference sigma {1:.3f} mV".format(avt, sigma_dvth))
    print("result tail error mean {0:+.3f} %, sigma {1:.3f} %, range {2:+.3f} to {3:+.3f} %".format(
        100 * mean, 100 * sigma, 100 * min(errors), 100 * max(errors)))
    print("result threshold difference that explains the sigma {0:.3f} mV".format(
        1000 * sigma / (unit["gm"] / unit["id"])))
    print("result common-mode error from the tail alone, abs(mean) + 3 sigma {0:.1f} mV against {1:g} mV".format(
        cm_figure, LIMIT_MV))


if __name__ == "__main__":
    main()
