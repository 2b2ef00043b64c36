import argparse
import sys
from pathlib import Path

from gonsa import spice
from gonsa.csa import post
from gonsa.csa.schematic import CELL

# the noise bench's shaper input, and the inner nodes that stand in for it in the second run
SHAPER_INPUT = "Eshaper1 SHAPER1 0 OUTP OUTN 1"
STAGE_OUTPUTS = "Eshaper1 SHAPER1 0 xdut.VOP1 xdut.VON1 1"
CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0},
    "sf": {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27.0},
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC of the csa through the followers and at the input stage")
    parser.add_argument("--benches", type=Path, default=Path("build/benches"))
    parser.add_argument("--netlist", type=Path, default=Path("build/schematic/csa.spice"))
    parser.add_argument("--out", type=Path, default=Path("build/studies/enc_followers"))
    arguments = parser.parse_args(argv)
    deck = (arguments.benches / "noise.spice").read_text()
    if SHAPER_INPUT not in deck:
        raise SystemExit(f"the noise bench has no line '{SHAPER_INPUT}'")
    variants = {"OUTP - OUTN": deck, "VOP1 - VON1": deck.replace(SHAPER_INPUT, STAGE_OUTPUTS)}
    for corner, case in CORNERS.items():
        for label, text in variants.items():
            folder = arguments.out / corner / label.split()[0].lower()
            folder.mkdir(parents=True, exist_ok=True)
            bench = folder / "noise.spice"
            bench.write_text(text)
            spice.run(bench, CELL, arguments.netlist, case, folder / "run")
            figures = post.noise_figures(folder / "run")
            shares = sorted(((value, key) for key, value in figures.items() if key.startswith("share_")),
                            reverse=True)[:4]
            listed = ", ".join(f"{key.removeprefix('share_').removesuffix('_e').upper()} {value:.0f} e"
                               for value, key in shares)
            print(f"{corner}  {label:12}  ENC {figures['enc_e']:6.0f} e  largest shares: {listed}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
