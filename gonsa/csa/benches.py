import argparse
import math
import shutil
from pathlib import Path

from gonsa.csa import schematic as csa_schematic
from gonsa.csa.sheet import Sheet
from gonsa.spec import SpecError, read_spec
from gonsa.xschem import SchematicError, netlist

SPEC = Path("specs/csa.toml")

# pulse and noise runs
STEP_DELAY = 10e-9
PULSE_STEP = 0.01
PULSE_STOP = 150e-9
NOISE_CHARGE = 7e-15
NOISE_STOP = 200e-9
SHAPER_CAPACITANCE = 1e-12

# the smallest step is 0.1 V, since every step up to the largest linear charge must lie within 1% of the fitted
# line and the 6 mV peak of a 0.01 V step is read only to about 1% through the simulator's tolerances
LINEARITY_STEPS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)

# positive into INP, then negative into INN
LINEARITY_SIDES = (("INP", 1), ("INN", -1))

# each run stops well past its output's peak, which comes at most 17 ns after a linearity step on the schematic
# and 110 ns after the APD pulse's start, and gonsa post fails a run whose output still rises at its end
LINEARITY_STOP = 50e-9
APD_STOP = 200e-9

# APD current samples
APD_SAMPLE = 1e-9
APD_SPAN = 400e-9

# start-up ramp
RAMP = 1e-6
STARTUP_STOP = 40e-6
STARTUP_STEP = 20e-9

# open-loop drive
INDUCTOR = "1G"
COUPLING = "1"

# the kit's res_xhigh_po body is a behavioural source in ngspice-45 and gives no thermal noise, so the noise
# bench measures each Rf and puts a copy's noise current into its FBP or FBN with no signal through it
NOISE_COPY = """\
alter itestp dc = 1e-7
alter itestn dc = -1e-7
op
let rfp = (v(inp) - v(xdut.von1)) / 1e-7
let rfn = (v(xdut.vop1) - v(inn)) / 1e-7
alter rnoisep = $&rfp
alter rnoisen = $&rfn
alter itestp dc = 0
alter itestn dc = 0
"""


NAMES = ("openloop", "loop", "noise", "offset", "supply", "cm", "headroom", "pulse", "linearity", "apd",
         "startup")

# benches that gonsa post reads
POSTED = ("openloop", "loop", "noise", "headroom", "pulse", "linearity", "apd", "startup")

# schematic-only decks that name devices
SCHEMATIC = ("operating", "margins", "cascodes")

HEADROOM_TABLE = "headroom.txt"
CASCODES = ("M6", "M7")


def dut(sheet, joins):
    nets = {port: port for port, _ in csa_schematic.PORTS}
    nets.update(joins)
    nets["VSS"] = "0"
    sheet.place("csa.sym", "name=xdut", nets)


def picofarads(capacitance):
    return f"{capacitance / 1e-12:.6g}p"


def loads(spec, detector_net="INP", balance_net="INN"):
    """The detector, balance and load capacitors as (name, value, net)."""
    return (("Cdetector", picofarads(spec.cd), detector_net), ("Cbalance", picofarads(spec.balance), balance_net),
            ("Cloadp", picofarads(spec.cl), "OUTP"), ("Cloadn", picofarads(spec.cl), "OUTN"))


def supplies(sheet, sizing, spec, detector_net="INP", balance_net="INN"):
    sheet.element("vsource", "Vdd", "{vdd}", "VDD", "0")
    sheet.element("isource", "Ibias", f"{sizing['currents']['reference']:.6g}", "VDD", "IBIAS")
    sheet.element("vsource", "Vocm", f"{sizing['vocm']:.6g}", "VOCM", "0")
    for name, value, net in loads(spec, detector_net, balance_net):
        sheet.element("capa", name, value, net, "0")


def closed(sheet, sizing, spec):
    dut(sheet, {"FBP": "INP", "FBN": "INN", "TAILG": "CMFB"})
    supplies(sheet, sizing, spec)


def sense_vector(side):
    """The current that a step source's injection capacitor drives into its input."""
    return f"i(vsense{side[-1].lower()})"


def step_source(sheet, spec, side, height, capacitance):
    """A step through the injection capacitor into INP or INN, with a zero-volt source in series whose current
    the post-processing integrates into the charge that enters the input."""
    delay, rise = STEP_DELAY, spec.step_rise
    letter = side[-1].lower()
    sheet.element("vsource", f"Vq{letter}", f"dc 0 ac 1 pwl(0 0 {delay:g} 0 {delay + rise:g} {height})",
                  f"Q{side}", "0")
    sheet.element("capa", f"Cinjection{letter}", capacitance, f"Q{side}", f"SENSE{side}")
    sheet.element("vsource", f"Vsense{letter}", "0", f"SENSE{side}", side)


def openloop(sheet, sizing, spec):
    dut(sheet, {"TAILG": "CMFB"})
    supplies(sheet, sizing, spec, "FBP", "FBN")
    for side, sign in (("P", 0.5), ("N", -0.5)):
        sheet.element("ind", f"Lopen{side.lower()}", INDUCTOR, f"FB{side}", f"IN{side}")
        sheet.element("capa", f"Cdrive{side.lower()}", COUPLING, f"DRIVE{side}", f"IN{side}")
        sheet.element("vsource", f"Vdrive{side.lower()}", f"dc 0 ac {sign}", f"DRIVE{side}", "0")
    return """\
.control
set filetype=binary
op
ac dec 20 1 10g
write openloop.raw v(outp) v(outn) v(inp) v(inn)
.endc
"""


def loop(sheet, sizing, spec):
    dut(sheet, {})
    supplies(sheet, sizing, spec, "FBP", "FBN")
    for probe, amplifier, feedback in (("p", "INP", "FBP"), ("n", "INN", "FBN"), ("c", "TAILG", "CMFB")):
        sheet.element("vsource", f"Vprobe{probe}", "dc 0 ac 0", amplifier, feedback)
        sheet.element("isource", f"Iprobe{probe}", "dc 0 ac 0", "0", amplifier)
    runs = []
    for voltages, currents in (((1, -1, 0), (0, 0, 0)), ((0, 0, 0), (1, -1, 0)),
                               ((0, 0, 1), (0, 0, 0)), ((0, 0, 0), (0, 0, 1))):
        lines = [f"alter @vprobe{probe}[acmag] = {value}" for probe, value in zip("pnc", voltages)]
        lines += [f"alter @iprobe{probe}[acmag] = {value}" for probe, value in zip("pnc", currents)]
        vectors = ("v(inp) v(inn) i(vprobep) i(vproben)" if voltages[2] == currents[2] == 0
                   else "v(tailg) i(vprobec)")
        runs.append("\n".join(lines) + f"\nac dec 20 100 10g\nwrite loop.raw {vectors}\n")
    return ".control\nset filetype=binary\nset appendwrite\nop\n" + "".join(runs) + ".endc\n"


def shaper(sheet, spec):
    resistance = spec.peaking / SHAPER_CAPACITANCE
    sheet.controlled("vcvs", "Eshaper1", "1", "SHAPER1", "0", "OUTP", "OUTN")
    sheet.element("capa", "Cshaper1", picofarads(SHAPER_CAPACITANCE), "SHAPER1", "SHAPER2")
    sheet.element("res", "Rshaper1", f"{resistance:g} noisy=0", "SHAPER2", "0")
    sheet.controlled("vcvs", "Eshaper2", "1", "SHAPER3", "0", "SHAPER2", "0")
    sheet.element("res", "Rshaper2", f"{resistance:g} noisy=0", "SHAPER3", "SHAPER4")
    sheet.element("capa", "Cshaper2", picofarads(SHAPER_CAPACITANCE), "SHAPER4", "0")
    sheet.controlled("vcvs", "Eshaper3", "1", "SHAPED", "0", "SHAPER4", "0")


def noise(sheet, sizing, spec):
    closed(sheet, sizing, spec)
    shaper(sheet, spec)

    # the known charge enters as a current, because an injection capacitor on INP alone would unbalance the inputs
    # during .noise and turn the bias lines' common-mode noise into differential noise
    rise = spec.step_rise
    level = NOISE_CHARGE / rise
    start, end, edge = STEP_DELAY, STEP_DELAY + rise, rise / 100
    pulse = f"{start:g} 0 {start + edge:g} {level:.6g} {end:g} {level:.6g} {end + edge:g} 0"
    sheet.element("isource", "Iq", f"dc 0 ac 1 pwl(0 0 {pulse})", "0", "INP")
    for side in ("p", "n"):
        net = "INP" if side == "p" else "INN"
        sheet.element("isource", f"Itest{side}", "dc 0", "0", net)
        sheet.element("res", f"Rnoise{side}", "1e6", net, f"COPY{side.upper()}")
        sheet.controlled("vcvs", f"Ecopy{side}", "1", f"COPY{side.upper()}", "0", net, "0")

    # after noise the current plot is the integrated one, which ngspice numbers on from the plots before it
    return f"""\
.control
set filetype=binary
op
{NOISE_COPY}op
noise v(shaped) iq dec 20 1k 10g 1
write noise.raw all
tran 0.1n {NOISE_STOP / 1e-9:g}n
let charge = {NOISE_CHARGE:.6g}
write charge.raw v(shaped) charge
.endc
"""


def operating_deck(figure, expression):
    """A closed-loop bench that prints one figure of its operating point."""
    def write(sheet, sizing, spec):
        closed(sheet, sizing, spec)
        return f".control\nop\nlet {figure} = {expression}\nprint {figure}\n.endc\n"
    return write


offset = operating_deck("vos_mv", "1000 * (v(inp) - v(inn))")
supply = operating_deck("idd_ma", "-1000 * i(vdd)")
cm = operating_deck("error_mv", "1000 * ((v(xdut.vop1) + v(xdut.von1)) / 2 - v(vocm))")


def netlist_units(sizing):
    """The units of each transistor as the csa's schematic draws them, which are the sizing's except in a copy
    that a fault patch changes."""
    units = {}
    for part in csa_schematic.parts(sizing):
        units[part.device] = units.get(part.device, 0) + 1
    return units


def device_vector(device, quantity):
    return f"@m.xdut.x{device['name'].lower()}_1.msky130_fd_pr__{device['device']}[{quantity}]"


def operating_raw(raw, vectors):
    """A control block that solves the operating point and writes the given vectors, each from its expression."""
    lines = [".control", "set filetype=binary", "op"]
    lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
    lines += [f"write {raw} {' '.join(vectors)}", ".endc"]
    return "\n".join(lines) + "\n"


def headroom(sheet, sizing, spec):
    closed(sheet, sizing, spec)

    # show m lists every transistor
    return f".control\nop\nshow m : vds vdsat id > {HEADROOM_TABLE}\n.endc\n"


def margins(sheet, sizing, spec):
    """The schematic-only deck of each device's VDS less its Vdsat and of the CMFB ratio, by instance name."""
    closed(sheet, sizing, spec)
    units = netlist_units(sizing)
    by_name = {device["name"]: device for device in sizing["transistors"]}
    vectors = {"ratio": f"({units['M25']} * abs({device_vector(by_name['M25'], 'id')})) / "
                        f"({units['M5']} * abs({device_vector(by_name['M5'], 'id')}))"}
    for device in sizing["transistors"]:
        vectors[f"margin_{device['name'].lower()}"] = (f"abs({device_vector(device, 'vds')}) - "
                                                       f"abs({device_vector(device, 'vdsat')})")
    return operating_raw("margins.raw", vectors)


def pulse(sheet, sizing, spec):
    closed(sheet, sizing, spec)
    step_source(sheet, spec, "INP", PULSE_STEP, f"{spec.injection:g}")
    return f"""\
.control
set filetype=binary
tran 0.1n {PULSE_STOP / 1e-9:g}n
write pulse.raw v(outp) v(outn) {sense_vector("INP")}
.endc
"""


def linearity(sheet, sizing, spec):
    closed(sheet, sizing, spec)

    # both inputs have an injection path, and a run sets the capacitor of the input that it does not step to zero,
    # so that this input carries its detector or balance capacitor alone
    injection = spec.injection
    first = LINEARITY_SIDES[0][0]
    parameters = {}
    for side, _ in LINEARITY_SIDES:
        parameters[f"height_{side.lower()}"] = LINEARITY_STEPS[0] if side == first else 0
        parameters[f"injection_{side.lower()}"] = injection if side == first else 0
        step_source(sheet, spec, side, f"{{height_{side.lower()}}}", f"{{injection_{side.lower()}}}")
    sheet.code("parameters", ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()))

    # runs of each side
    runs = []
    for side, sign in LINEARITY_SIDES:
        for height in LINEARITY_STEPS:
            lines = []
            for other, _ in LINEARITY_SIDES:
                stepped = other == side
                lines.append(f"alterparam height_{other.lower()} = {sign * height if stepped else 0:g}")
                lines.append(f"alterparam injection_{other.lower()} = {injection if stepped else 0:g}")
            runs.append("\n".join(lines) + f"\nreset\ntran 0.1n {LINEARITY_STOP / 1e-9:g}n\n"
                        f"write linearity.raw v(outp) v(outn) {sense_vector(side)}\n")

    # save only the written vectors
    senses = " ".join(sense_vector(side) for side, _ in LINEARITY_SIDES)
    sheet.code("save", f".save v(outp) v(outn) {senses}")
    return ".control\nset filetype=binary\nset appendwrite\n" + "".join(runs) + ".endc\n"


def cascodes(sheet, sizing, spec):
    """The schematic-only deck of the cascodes' currents through the linearity bench's largest step of each
    sign, where its runs carry the least."""
    closed(sheet, sizing, spec)
    names = [f"{quantity}_{side.lower()}" for side, _ in LINEARITY_SIDES for quantity in ("height", "injection")]
    for side, _ in LINEARITY_SIDES:
        step_source(sheet, spec, side, f"{{height_{side.lower()}}}", f"{{injection_{side.lower()}}}")
    sheet.code("parameters", ".param " + " ".join(f"{name}=0" for name in names))

    # device currents are kept in a transient only when the netlist asks for them
    by_name = {device["name"]: device for device in sizing["transistors"]}
    currents = " ".join(device_vector(by_name[name], "id") for name in CASCODES)
    sheet.code("save", f".save {currents}")
    runs = []
    for side, sign in LINEARITY_SIDES:
        lines = []
        for other, _ in LINEARITY_SIDES:
            stepped = other == side
            lines.append(f"alterparam height_{other.lower()} = {sign * LINEARITY_STEPS[-1] if stepped else 0:g}")
            lines.append(f"alterparam injection_{other.lower()} = {spec.injection if stepped else 0:g}")
        runs.append("\n".join(lines) + f"\nreset\ntran 0.1n {LINEARITY_STOP / 1e-9:g}n\n"
                    f"write cascodes.raw {currents}\n")
    return ".control\nset filetype=binary\nset appendwrite\n" + "".join(runs) + ".endc\n"


def apd_points(spec):
    """The APD-like current of the specification as PWL points, a linear rise and then an exponential decay,
    sampled every APD_SAMPLE and at the end of the rise."""
    rise, decay = spec.apd_rise, spec.apd_decay
    peak = spec.apd_charge / (rise / 2 + decay)
    times = [step * APD_SAMPLE for step in range(1, round(APD_SPAN / APD_SAMPLE) + 1)]
    if not any(math.isclose(time, rise, rel_tol=1e-9) for time in times):
        times = sorted(times + [rise])
    points = [(0.0, 0.0), (STEP_DELAY, 0.0)]
    for time in times:
        if time <= rise:
            value = peak * time / rise
        else:
            value = peak * math.exp(-(time - rise) / decay)
        points.append((STEP_DELAY + time, value))
    return points


def apd(sheet, sizing, spec):
    closed(sheet, sizing, spec)
    points = " ".join(f"{time:.4g} {value:.6g}" for time, value in apd_points(spec))
    sheet.element("isource", "Iapd", f"dc 0 pwl({points})", "0", "INP")
    return f"""\
.control
set filetype=binary
tran 0.1n {APD_STOP / 1e-9:g}n
write apd.raw v(outp) v(outn)
.endc
"""


def node_vector(node):
    """A node of the csa as the closed-loop benches reach it: ports by the bench's net, inner nodes inside xdut."""
    ports = {port for port, _ in csa_schematic.PORTS}
    joined = {"FBP": "INP", "FBN": "INN", "TAILG": "CMFB", "VSS": "0"}
    node = csa_schematic.NET_NAMES.get(node, node)
    if node in ports:
        return f"v({joined.get(node, node).lower()})"
    return f"v(xdut.{node.lower()})"


def startup_probes(sizing):
    """The vectors of the outputs and bias lines that the start-up bench holds to their operating point: the
    followers' gates and sources, the tail's gate, the cascodes' gates and both ends of every bias filter."""
    nodes = set()
    for device in sizing["transistors"]:
        if device["role"] == "source follower":
            nodes.update((device["gate"], device["source"]))
        elif device["role"] in ("tail", "NMOS cascode", "PMOS cascode"):
            nodes.add(device["gate"])
    for resistor in sizing["resistors"]:
        if resistor["role"].endswith("bias filter"):
            nodes.update((resistor["plus"], resistor["minus"]))
    if not nodes:
        raise SchematicError("the sizing has no follower, tail or bias filter for the start-up bench to probe")
    return sorted({node_vector(node) for node in nodes})


def startup(sheet, sizing, spec):
    dut(sheet, {"FBP": "INP", "FBN": "INN", "TAILG": "CMFB"})

    # the bias current and VOCM rise with the supply, while .op takes each source's dc value
    for kind, name, value, plus, minus in (("vsource", "Vdd", "{vdd}", "VDD", "0"),
                                           ("isource", "Ibias", f"{sizing['currents']['reference']:.6g}", "VDD",
                                            "IBIAS"),
                                           ("vsource", "Vocm", f"{sizing['vocm']:.6g}", "VOCM", "0")):
        sheet.element(kind, name, f"dc {value} pwl(0 0 {RAMP:g} {value})", plus, minus)
    for name, value, net in loads(spec):
        sheet.element("capa", name, value, net, "0")
    probes = " ".join(startup_probes(sizing))
    return f"""\
.control
set filetype=binary
op
write startup.raw {probes}
set appendwrite
tran {STARTUP_STEP:g} {STARTUP_STOP:g} 0 {STARTUP_STEP:g}
write startup.raw {probes}
.endc
"""


def operating(sheet, sizing, spec):
    closed(sheet, sizing, spec)
    units = netlist_units(sizing)
    vectors = {f"node_{node.lower()}": node_vector(node) for node in sorted(sizing["figures"]["tt"]["nodes"])
               if node != "VSS"}
    for device in sizing["transistors"]:
        vectors[f"gm_{device['name'].lower()}"] = f"{units[device['name']]} * {device_vector(device, 'gm')}"
    return operating_raw("operating.raw", vectors)


WRITERS = {"openloop": openloop, "loop": loop, "noise": noise, "offset": offset, "supply": supply, "cm": cm,
           "headroom": headroom, "pulse": pulse, "linearity": linearity, "apd": apd, "startup": startup,
           "operating": operating, "margins": margins, "cascodes": cascodes}
COMPARED = ("operating", "openloop", "loop", "noise")


def bench_text(name, sizing, symbol_dir, spec):
    sheet = Sheet(symbol_dir)
    control = WRITERS[name](sheet, sizing, spec)
    sheet.code("control", control)
    return sheet.text()


def write_benches(sizing, schematic_dir, out_dir, names=NAMES, spec=None):
    """Each named bench as a schematic and its deck, with the stimuli and capacitors of the given specification,
    by default SPEC read from the working folder."""
    if spec is None:
        spec = read_spec(SPEC)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    symbol = Path(schematic_dir) / f"{csa_schematic.CELL}.sym"
    if not symbol.is_file():
        raise SchematicError(f"no symbol {symbol}; run gonsa schematic --cell csa first")
    shutil.copyfile(symbol, out_dir / symbol.name)
    shutil.copyfile(Path(schematic_dir) / f"{csa_schematic.CELL}.sch", out_dir / f"{csa_schematic.CELL}.sch")
    decks = []
    for name in names:
        schematic = out_dir / f"{name}.sch"
        schematic.write_text(bench_text(name, sizing, out_dir, spec))
        decks.append(netlist(schematic, subckt=False))
    return decks


def check_sizing_spec(sizing, spec):
    """Stop on a sizing that was made from other values than the specification that the benches read."""
    made = sizing.get("values")
    if not isinstance(made, dict):
        raise SchematicError("the sizing records no specification values; run gonsa size")
    for key, value in spec.values.items():
        if key not in made:
            raise SchematicError(f"the sizing was made without the specification key {key}; run gonsa size")
        if not isinstance(made[key], (int, float)) or abs(made[key] - value) > 1e-9 * abs(value):
            raise SchematicError(f"the sizing was made with {key} = {made[key]!r}, and {spec.path} gives {value:g}; "
                                 f"run gonsa size")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gonsa benches", description="write the csa's benches and their decks")
    parser.add_argument("--spec", type=Path, default=SPEC)
    parser.add_argument("--sizing", type=Path, default=Path("build/csa/sizing.json"))
    parser.add_argument("--schematic", type=Path, default=Path("build/schematic"))
    parser.add_argument("--out", type=Path, default=Path("build/benches"))
    arguments = parser.parse_args(argv)
    try:
        spec = read_spec(arguments.spec)
        sizing = csa_schematic.read_sizing(arguments.sizing)
        check_sizing_spec(sizing, spec)
        decks = write_benches(sizing, arguments.schematic, arguments.out, NAMES + SCHEMATIC, spec)
    except (SchematicError, SpecError) as error:
        raise SystemExit(f"gonsa benches: {error}") from None
    for deck in decks:
        print(deck)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
