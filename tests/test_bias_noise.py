import copy
import math
from dataclasses import replace

import numpy as np
import pytest

from cases.direct import unit_lines
from gonsa import kit
from gonsa.csa import loops, noise, report
from gonsa.csa.devices import SizingError
from gonsa.network import ELECTRON, enc_electrons, frequency_grid
from gonsa.ngspice import run_ngspice
from gonsa.rawfile import read_raw


def total(design, op, name, column):
    return design.transistors[name].units * op["devices"][name][column]


def follower_gains(design, op):
    gains = []
    for follower, load, body in (("MFN", "MSN", True), ("MFP", "MLP", False)):
        gm = total(design, op, follower, "gm")
        gains.append(gm / (gm + (total(design, op, follower, "gmb") if body else 0.0)
                           + total(design, op, follower, "gds") + total(design, op, load, "gds")))
    return gains


def filter_of(design, line):
    resistor = next(resistor for resistor in design.resistors.values() if resistor.minus == line)
    capacitors = [capacitor for capacitor in design.capacitors.values() if capacitor.top == line]
    return resistor, capacitors


def test_every_mirror_of_both_halves_sits_on_a_filtered_line(sizing):
    filtered = {resistor.minus for resistor in sizing.design.resistors.values()
                if resistor.role.endswith("bias filter")}
    for name in ("M3", "M4", "M8", "M9", "M26A", "M26B", "M27A", "M27B", "MSN", "MLP"):
        assert sizing.design.transistors[name].gate in filtered, name


def test_one_filtered_line_by_hand(sizing, typical_point, spec):
    """MB3's white noise current, turned into a voltage by its own gm and the filters on VBP, reaches OUTN through
    MLP's share of the mirror and the filter RFP, whose corner lies far below the shaper's band, so the attenuation
    is 1 / (w R C)."""
    tables, op = typical_point
    d = sizing.design
    quiet = copy.deepcopy(op)
    quiet["devices"]["MB3"]["sid_flicker"] = 0.0
    frequencies = frequency_grid()
    sources = noise.common_mode_sources(d, quiet, tables, frequencies, held=("O", "VCP"))
    gains = follower_gains(d, op)
    charge_gain, decay = 1 / tables.capacitance(d.capacitors["CF1"]), tables.capacitance(
        d.capacitors["CF1"]) * op["resistors"]["RF1"]
    model = enc_electrons(frequencies, sources["MB3"][1] / (sum(gains) / 2) ** 2, charge_gain, spec.peaking, decay)

    resistor, capacitors = filter_of(d, "VBPF")
    capacitance = sum(tables.capacitance(capacitor) for capacitor in capacitors) + total(d, op, "MLP", "cgg")
    tau_filter = op["resistors"][resistor.name] * capacitance
    current = d.transistors["MB3"].units * op["devices"]["MB3"]["sid_white"]

    # in the shaper's band the filtered lines sit at AC ground, so their resistors load VBP beside MB3
    filters = sum(1 / op["resistors"][resistor.name] for resistor in d.resistors.values()
                  if resistor.role.endswith("bias filter") and resistor.plus == "VBP")
    mirror = total(d, op, "MLP", "gm") / (total(d, op, "MB3", "gm") + filters)
    output = total(d, op, "MFP", "gm") + total(d, op, "MFP", "gds") + total(d, op, "MLP", "gds")

    # white noise through 1 / (w tau_filter) and the CR-RC shaper: the integral of
    # (tau / tau_filter)^2 / (1 + (w tau)^2)^2 over frequency is (tau / tau_filter)^2 / (8 tau)
    tau = spec.peaking
    density = current * mirror ** 2 / output ** 2 / (sum(gains) / 2) ** 2
    rms = math.sqrt(density * (tau / tau_filter) ** 2 / (8 * tau))

    # the peak of a unit charge's step, which decays with Rf Cf, through the CR-RC shaper
    time = np.linspace(0, 20 * tau, 200001)
    step = time[1] - time[0]
    impulse = (1 - time / tau) * np.exp(-time / tau) / tau
    response = np.convolve(np.exp(-time / decay), impulse)[:len(time)] * step
    peak = charge_gain * response.max()
    hand = rms / peak / ELECTRON
    assert model == pytest.approx(hand, rel=0.1)


def test_follower_noise_with_its_filtered_bias_against_ngspice(sizing, typical_point, spec, tmp_path):
    """With VOP1, VON1 and VCP held, the lines reach the outputs only through the followers' loads."""
    tables, op = typical_point
    d, n = sizing.design, op["nodes"]
    frequencies = frequency_grid()
    loop = loops.loop_gain(d, op, tables, "diff", "n", frequencies)
    shares, charge_gain, decay = noise.noise_shares(d, op, tables, frequencies, loop)
    gains = follower_gains(d, op)
    sources = noise.common_mode_sources(d, op, tables, frequencies, held=("O", "VCP"))
    lines_density = sum(density for _, density in sources.values()) / (sum(gains) / 2) ** 2
    predicted = enc_electrons(frequencies, shares["followers"] + lines_density, charge_gain, spec.peaking, decay)

    # both followers, the reference diodes, the filters and every gate on the two bias lines, each drain held
    lines = ["* followers with their filtered bias lines", f'.lib "{kit.library()}" tt', ".temp 27",
             f"vdd vdd 0 {n['VDD']:.4f}", f"vop vop1 0 {n['VOP1']:.5f} ac 1", f"von von1 0 {n['VON1']:.5f}",
             "iref vdd vbn 20u", f"vc1 c1 0 {n['C1']:.5f}", f"vc2 c2 0 {n['C2']:.5f}", f"vcp cp 0 {n['VCP']:.5f}",
             f"vx x 0 {n['X1']:.5f}", f"vdb4 db4 0 {n['DB4']:.5f}", f"vcn cn 0 {n['VCN']:.5f}"]
    lines += unit_lines(d, "MFN", "vdd", "vop1", "outp", "0") + unit_lines(d, "MSN", "outp", "vbnf", "0", "0")
    lines += unit_lines(d, "MFP", "0", "von1", "outn", "outn") + unit_lines(d, "MLP", "outn", "vbpf", "vdd", "vdd")
    lines += unit_lines(d, "MB1", "vbn", "vbn", "0", "0") + unit_lines(d, "MB2", "vbp", "vbn", "0", "0")
    lines += unit_lines(d, "MB3", "db3", "vbp", "vdd", "vdd") + unit_lines(d, "MB3C", "vbp", "cp", "db3", "vdd")
    for name, drain in (("M26A", "c1"), ("M26B", "c2"), ("M27A", "c2"), ("M27B", "c1")):
        lines += unit_lines(d, name, drain, "vbnt", "0", "0")
    lines += unit_lines(d, "MB8", "cp", "vbn", "0", "0")
    for name in ("M8", "M9"):
        lines += unit_lines(d, name, "x", "vbpl", "vdd", "vdd")
    lines += unit_lines(d, "MB4", "db4", "vbp", "vdd", "vdd") + unit_lines(d, "MB6", "cn", "vbp", "vdd", "vdd")
    for line, rail in (("VBNT", "0"), ("VBNF", "0"), ("VBPL", "vdd"), ("VBPF", "vdd")):
        resistor, capacitors = filter_of(d, line)
        held = sum(tables.capacitance(capacitor) for capacitor in capacitors)
        lines += [f"r{line.lower()} {resistor.plus.lower()} {line.lower()} {op['resistors'][resistor.name]:.6g}",
                  f"c{line.lower()} {line.lower()} {rail} {held:.6g}"]
    lines += [".control", "set filetype=binary", "set sqrnoise", "noise v(outp,outn) vop dec 40 1e2 1e11",
              "setplot noise1", "write noise.raw onoise_spectrum", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", tmp_path, "followers")
    plot = read_raw(tmp_path / "noise.raw")[-1]

    # both figures are referred to VOP1 - VON1 through the followers' mean gain from their own table values
    simulated = enc_electrons(np.real(plot["frequency"]), np.real(plot["onoise_spectrum"]) / (sum(gains) / 2) ** 2,
                              charge_gain, spec.peaking, decay)
    assert predicted == pytest.approx(simulated, rel=0.1)


def test_a_line_without_its_filter_fails(sizing, typical_point):
    tables, op = typical_point
    d = sizing.design
    resistors = {name: resistor for name, resistor in d.resistors.items() if resistor.minus != "VBPL"}
    with pytest.raises(SizingError, match="no bias filter feeds the line VBPL"):
        noise.common_mode_sources(replace(d, resistors=resistors), op, tables, np.array([1e6]))


def test_a_source_that_the_design_lacks_fails(sizing, typical_point, monkeypatch):
    tables, op = typical_point
    monkeypatch.setattr(noise, "COMMON_MODE", noise.COMMON_MODE + (("MX", "O", "0", None),))
    with pytest.raises(SizingError, match="no device MX"):
        noise.common_mode_sources(sizing.design, op, tables, np.array([1e6]))


def test_the_report_gives_each_enc_share(sizing):
    names = [case.name for case in sizing.cases]
    for share in ("bias chain", "common mode", "followers"):
        row = next(line for line in report.report_lines(sizing) if line.startswith(f"| {share} |"))
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        assert float(cells[2 + names.index("tt")]) == pytest.approx(sizing.figures["tt"]["enc_shares_e"][share],
                                                                    abs=0.5)
