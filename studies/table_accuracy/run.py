import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from cases.direct import direct_point
from gonsa import kit
from gonsa.tables import lookup

ROOT = Path("build/table_accuracy")
POINTS = 120
SEED = 7

# below this current a unit of 10 um is far under any bias that the csa or the integrator uses
WEAK_CURRENT = 1e-9


def draw(rng):
    points = []
    for number in range(POINTS):
        device = str(rng.choice(list(kit.DEVICES)))
        corner = str(rng.choice(list(kit.CORNERS)))
        length = float(rng.choice(kit.DEVICES[device].lengths))
        vsb = round(float(rng.uniform(0, 0.8)), 3)

        # one point in three in triode at low VDS
        if number % 3 == 0:
            vds = round(float(rng.uniform(0.01, 0.15)), 4)
        else:
            vds = round(float(rng.uniform(0.05, 1.8 - vsb)), 4)
        vgs = round(float(rng.uniform(0.1, 1.8 - vsb)), 4)
        points.append((number, device, corner, length, vgs, vds, vsb))
    return points


def compare(point):
    number, device, corner, length, vgs, vds, vsb = point
    direct = direct_point(ROOT / f"point{number}", device, corner, length, vgs, vds, vsb)
    table = lookup.lookup(device, corner, length, vds, vsb, vgs=vgs)
    white = direct["noise_total_1e+07"] - direct["noise_flicker_1e+07"]
    flicker = table["sid_flicker"] / 1e3 ** table["flicker_exponent"]
    errors = {
        "id": table["id"] / direct["id"] - 1,
        "gm": table["gm"] / direct["gm"] - 1,
        "gds": table["gds"] / direct["gds"] - 1,
        "cgg": table["cgg"] / direct["cgg_total"] - 1,
        "white": table["sid_white"] / white - 1,
        "flicker": flicker / direct["noise_flicker_1000"] - 1,
    }
    return point, table["id"], errors


def main():
    jobs = max(1, len(os.sched_getaffinity(0)) - 1)
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(compare, draw(np.random.default_rng(SEED))))

    limits = {"id": 0.01, "gm": 0.01, "gds": 0.01, "cgg": 0.01, "white": 0.10, "flicker": 0.10}
    for region, keep in (("above 1 nA", lambda current: current > WEAK_CURRENT),
                         ("below 1 nA", lambda current: current <= WEAK_CURRENT)):
        chosen = [(point, errors) for point, current, errors in results if keep(current)]
        print(f"{len(chosen)} points with ID {region} per unit")
        for name, limit in limits.items():
            values = [errors[name] for _, errors in chosen]
            misses = sum(abs(value) > limit for value in values)
            worst = max(values, key=abs) if values else 0.0
            print(f"  {name}: largest error {worst:+.2%}, {misses} over {limit:.0%}")
        for point, errors in chosen:
            over = [name for name, limit in limits.items() if abs(errors[name]) > limit]
            if over:
                shown = ", ".join(f"{name} {errors[name]:+.1%}" for name in over)
                print(f"  miss: {point[1]} {point[2]} L = {point[3]:g} um, VGS {point[4]:g}, VDS {point[5]:g}, "
                      f"VSB {point[6]:g} V: {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
