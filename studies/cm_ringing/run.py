import argparse
import re
from pathlib import Path

import numpy as np

from gonsa import spice
from gonsa.csa.schematic import CELL
from gonsa.rawfile import read_raw

# the linearity bench at its largest step, with the input stage's outputs saved and written for 1 us
CONTROL = """.save v(vocm) v(xdut.vop1) v(xdut.von1)
.control
set filetype=binary
alterparam height_inp = 1.0
reset
tran 0.2n 1u
write ringing.raw v(vocm) v(xdut.vop1) v(xdut.von1)
.endc
"""
CASES = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0},
    "ss_hot": {"name": "ss_hot", "process": "ss", "vdd": 1.8, "temp": 85.0, "res": "high", "cap": "high"},
    "fs": {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27.0},
    "ss_cold_low": {"name": "ss_cold_low", "process": "ss", "vdd": 1.71, "temp": -20.0},
}
STEP = 10e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description="output common mode of the csa after 700 fC")
    parser.add_argument("--benches", type=Path, default=Path("build/benches"))
    parser.add_argument("--netlist", type=Path, default=Path("build/schematic/csa.spice"))
    parser.add_argument("--out", type=Path, default=Path("build/studies/cm_ringing"))
    arguments = parser.parse_args(argv)
    deck = (arguments.benches / "linearity.spice").read_text()
    text, count = re.subn(r"\.control.*?\.endc\n", CONTROL, deck, flags=re.DOTALL)
    if count != 1:
        raise SystemExit("the linearity bench has no single control block")
    arguments.out.mkdir(parents=True, exist_ok=True)
    bench = arguments.out / "ringing.spice"
    bench.write_text(text)
    for name, case in CASES.items():
        folder = arguments.out / name
        spice.run(bench, CELL, arguments.netlist, case, folder)
        plot = read_raw(folder / "ringing.raw")[0]
        time = plot["time"].real
        common = 1000 * ((plot["v(xdut.vop1)"] + plot["v(xdut.von1)"]).real / 2 - plot["v(vocm)"].real)
        samples = np.interp(np.arange(STEP, 1e-6, STEP), time, common)
        samples -= samples[0]
        print(f"{name}: output common mode less its value at 10 ns, in mV every 10 ns from 10 ns")
        print("  " + " ".join(f"{value:+.0f}" for value in samples[:40]))


if __name__ == "__main__":
    raise SystemExit(main())
