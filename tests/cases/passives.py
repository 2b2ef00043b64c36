from pathlib import Path

from cases.direct import run_deck
from gonsa import kit
from gonsa.passives.values import CAPACITOR, RESISTORS

DIRECT_VOLTS = 0.05
DIRECT_FREQUENCY = 1e5

# the made-up kit: R = scale (end + per_length L) (1 + tc1 (T - 27) + tc2 (T - 27)^2) with ngspice's tnom of 27 C,
# and C = scale (area W L + edge 2 (W + L) + corner)
FAKE_END = 100.0
FAKE_PER_LENGTH = {"xhigh_po_0p35": 3000.0, "high_po_0p35": 1000.0, "high_po_5p73": 60.0}
FAKE_TC1 = 1e-3
FAKE_TC2 = 1e-5
FAKE_AREA = 2e-15
FAKE_EDGE = 0.15e-15
FAKE_CORNER = 0.05e-15
FAKE_SCALES = {"tt": 1.0, "hh": 1.1, "ll": 0.9}


def direct_run(run_dir, section, temp, kind, length, width, side):
    """One resistor by .op and one MIM capacitor by .ac in a single ngspice run of the kit."""
    model = RESISTORS[kind].model
    deck = "\n".join([
        "* direct passives",
        f'.lib "{kit.library()}" {section}',
        f".temp {temp:g}",
        f"vr r 0 {DIRECT_VOLTS:g}",
        f"xr r 0 0 {model} l={length:g}",
        "vc c 0 dc 0 ac 1",
        f"xc c 0 {CAPACITOR} w={width:g} l={side:g}",
        ".control",
        "op",
        f"let ohms = -{DIRECT_VOLTS:g} / i(vr)",
        "echo direct_ohms = $&ohms",
        f"ac lin 1 {DIRECT_FREQUENCY:g} {DIRECT_FREQUENCY:g}",
        f"let farads = -imag(i(vc)) / (2 * pi * {DIRECT_FREQUENCY:g})",
        "echo direct_farads = $&farads",
        ".endc",
        ".end",
    ]) + "\n"
    values = run_deck(run_dir, deck, ("direct_",), 2)
    return values["direct_ohms"], values["direct_farads"]


def fake_resistance(kind, length, section, temp):
    delta = temp - 27.0
    return (FAKE_SCALES[section] * (FAKE_END + FAKE_PER_LENGTH[kind] * length)
            * (1 + FAKE_TC1 * delta + FAKE_TC2 * delta ** 2))


GENERATOR = """proc sky130::{model}_defaults {{}} {{
    return {{w {width} l 2.00 m 1 nx 1 {limits} class {kind} \\
		compatible {{{model} other}} guard 1}}
}}
"""


def fake_kit(pdk_root, scales=FAKE_SCALES, mim_limits="lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0"):
    """A made-up sky130A of plain resistors and capacitors under pdk_root, one models file a section."""
    combined = Path(pdk_root) / kit.KIT / kit.LIBRARY.parent
    combined.mkdir(parents=True)
    library = []
    for section, scale in scales.items():
        library += [f".lib {section}", f".include models_{section}.spice", f".endl {section}", ""]
        lines = []
        for kind, per_length in FAKE_PER_LENGTH.items():
            lines += [
                f".subckt {RESISTORS[kind].model} r0 r1 sub mult=1 l=1",
                f"r0 r0 r1 {{{scale} * ({FAKE_END} + {per_length} * l)}} tc1={FAKE_TC1:g} tc2={FAKE_TC2:g}",
                f".ends {RESISTORS[kind].model}",
            ]
        lines += [
            f".subckt {CAPACITOR} c0 c1 mult=1 w=1 l=1",
            f"c1 c0 c1 {{{scale} * ({FAKE_AREA:g} * w * l + {FAKE_EDGE:g} * 2 * (w + l) + {FAKE_CORNER:g})}}",
            f".ends {CAPACITOR}",
        ]
        (combined / f"models_{section}.spice").write_text("\n".join(lines) + "\n")
    (combined / kit.LIBRARY.name).write_text("\n".join(library))

    magic = Path(pdk_root) / kit.KIT / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    procs = [GENERATOR.format(model=resistor.model, width=f"{resistor.width:.3f}", kind="resistor",
                              limits=f"wmin {resistor.width:.3f} wmax {resistor.width:.3f} lmin 0.50")
             for resistor in RESISTORS.values()]
    if mim_limits is not None:
        procs.append(GENERATOR.format(model=CAPACITOR, width="2.00", kind="capacitor", limits=mim_limits))
    (magic / f"{kit.KIT}.tcl").write_text("\n".join(procs))
    return Path(pdk_root)
