import argparse
import sys
from dataclasses import replace

from gonsa.csa import devices, search, sizing
from gonsa.passives.values import values
from gonsa.pelgrom import Mismatch, coefficients
from gonsa.spec import read_spec

# the tail mirror's length and the common-mode margin that the degeneration is solved for
VARIANTS = ((0.5, 10.0), (0.75, 10.0), (1.0, 10.0), (0.5, 5.0), (0.35, 10.0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-mode error of the sized csa against the tail mirror")
    parser.add_argument("--spec", default="specs/csa.toml")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    spec = read_spec(arguments.spec)
    passives = values()
    mismatch = Mismatch(coefficients())
    names = [corner.name for corner in spec.corners]
    print("L5 (um)  margin (deg)  RC (Ohm)  " + "  ".join(f"{name:>8}" for name in names) + "  least pm_cm")
    for length, margin in VARIANTS:
        sizing.MIRROR_LENGTH = length
        variant = replace(spec, values=dict(spec.values, phase=margin))
        try:
            sizing = search.size(variant, passives, mismatch, "build/tables", jobs=arguments.jobs)
        except devices.SizingError as error:
            print(f"{length:7.2f}  {margin:12.1f}  no sizing: {error}")
            continue
        errors = "  ".join(f"{sizing.figures[name]['cm_error_mv']:8.1f}" for name in names)
        least = min(sizing.figures[name]["pm_cm_deg"] for name in names)
        print(f"{length:7.2f}  {margin:12.1f}  {sizing.design.resistors['RC1'].ohms:8.0f}  {errors}  {least:11.1f}")
        for name in ("sf", "fs"):
            figures = sizing.figures[name]
            print(f"         {name}: Ids25/Ids5 {figures['ratio']:.3f}, VSD5 - VSD25 "
                  f"{figures['drain_mismatch_v']:+.3f} V")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
