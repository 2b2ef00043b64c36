import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gonsa import schematic
from gonsa.pair import ARRAY, MODEL, PairArray

PORTS = ["INP", "INN", "D1", "D2", "TAIL", "VDD", "VSS"]
A_NETS = ("D1", "INP", "TAIL", "VDD")
B_NETS = ("D2", "INN", "TAIL", "VDD")
DUMMY_NETS = ("VDD", "VDD", "VDD", "VDD")


def read_subckt(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    end = lines.index(".ends", start)
    header = lines[start].split()
    instances = []
    for line in lines[start + 1:end]:
        if not line.strip() or line.startswith("*"):
            continue
        tokens = line.split()
        assert tokens[0].startswith("X"), line
        parameters = dict(token.split("=") for token in tokens[6:])
        instances.append((tuple(tokens[1:5]), tokens[5], parameters))
    return header, instances


def count_by_nets(instances):
    counts = {}
    for nets, _, _ in instances:
        counts[nets] = counts.get(nets, 0) + 1
    return counts


def assert_units(instances, array):
    for _, model, parameters in instances:
        assert model == MODEL
        assert float(parameters["L"]) == array.length
        assert float(parameters["W"]) == array.fingers * array.finger_width
        assert int(parameters["nf"]) == array.fingers
        assert parameters.get("m", "1") == "1"
        assert parameters.get("mult", "1") == "1"


def put_on_path(directory, name, script):
    directory.mkdir(exist_ok=True)
    path = directory / name
    path.write_text(script)
    path.chmod(0o755)


# the written netlist

def test_command_writes_expected_units(tmp_path, capsys):
    out = tmp_path / "schematic"
    assert schematic.main(["--cell", "input_pair", "--out", str(out)]) == 0
    assert (out / "input_pair.sch").is_file()
    assert (out / "input_pair.sym").is_file()

    _, instances = read_subckt((out / "input_pair.spice").read_text())
    assert count_by_nets(instances) == {
        A_NETS: ARRAY.units_per_device,
        B_NETS: ARRAY.units_per_device,
        DUMMY_NETS: ARRAY.dummies,
    }
    assert len(instances) == 2 * ARRAY.units_per_device + ARRAY.dummies
    assert_units(instances, ARRAY)
    assert f"{ARRAY.units_per_device} A units" in capsys.readouterr().out


def test_port_order(tmp_path):
    spice, _ = schematic.build(tmp_path)
    header, _ = read_subckt(spice.read_text())
    assert header == [".subckt", "input_pair"] + PORTS


def test_other_array_size_changes_counts(tmp_path):
    small = PairArray(rows=2, columns=4)
    spice, counts = schematic.build(tmp_path, small)
    _, instances = read_subckt(spice.read_text())
    assert count_by_nets(instances) == {A_NETS: 4, B_NETS: 4, DUMMY_NETS: 16}
    assert counts == {"A": 4, "B": 4, "dummy": 16}
    assert_units(instances, small)


def test_rerun_replaces_netlist(tmp_path):
    schematic.build(tmp_path)
    spice, _ = schematic.build(tmp_path, PairArray(rows=2, columns=4))
    _, instances = read_subckt(spice.read_text())
    assert len(instances) == 24


def test_home_without_xschem_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "nohome"))
    _, counts = schematic.build(tmp_path / "out")
    assert counts["A"] == ARRAY.units_per_device


# failures of the run

def test_missing_xschem_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SystemExit, match="xschem is not on PATH"):
        schematic.main(["--cell", "input_pair", "--out", str(tmp_path / "out")])


def test_failing_xschem_fails(tmp_path, monkeypatch):
    put_on_path(tmp_path / "bin", "xschem", "#!/bin/sh\nexit 1\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SystemExit, match="xschem exited with 1"):
        schematic.main(["--cell", "input_pair", "--out", str(tmp_path / "out")])


def test_silent_xschem_leaves_no_stale_netlist(tmp_path, monkeypatch):
    out = tmp_path / "out"
    schematic.build(out)
    put_on_path(tmp_path / "bin", "xschem", "#!/bin/sh\nexit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SystemExit, match="xschem wrote no"):
        schematic.main(["--cell", "input_pair", "--out", str(out)])


def garble_truncate(text):
    return text[: len(text) // 3]


def garble_quote(text):
    return text.replace("{name=MA1 L=", '{name=MA1 "L=', 1)


def garble_symbol(text):
    return text.replace("pfet_01v8_lvt.sym", "pfet_01v8_nokit.sym", 1)


def garble_text(text):
    return "not a schematic {\n"


def garble_label(text):
    return text.replace("sig_type=std_logic lab=D1}", "sig_type=std_logic lab=D2}", 1)


@pytest.mark.parametrize("garble", [garble_truncate, garble_quote, garble_symbol, garble_text, garble_label])
def test_garbled_schematic_fails(tmp_path, monkeypatch, garble):
    original = schematic.schematic_text
    monkeypatch.setattr(schematic, "schematic_text", lambda array=ARRAY: garble(original(array)))
    with pytest.raises(SystemExit, match="gonsa schematic: "):
        schematic.main(["--cell", "input_pair", "--out", str(tmp_path / "out")])


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        schematic.main(["--cell", "input_pair", "--out", str(tmp_path / "out")])


def test_kit_without_xschem_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="the kit has no"):
        schematic.main(["--cell", "input_pair", "--out", str(tmp_path / "out")])


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as raised:
        schematic.main(["--cell", "nocell", "--out", str(tmp_path / "out")])
    assert raised.value.code == 2


# the netlist check

GOOD = """** sch_path: input_pair.sch
.subckt input_pair INP INN D1 D2 TAIL VDD VSS
*.PININFO INP:I INN:I D1:O D2:O TAIL:B VDD:B VSS:B
XMA1 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XMB1 D2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1
XMB2 D2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10
+ nf=2 m=1
""" + "".join(
    f"XMD{index} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1\n" for index in range(1, 13)
) + ".ends\n"
TINY = PairArray(rows=2, columns=2)


def test_check_accepts_good_netlist():
    assert TINY.units_per_device == 2 and TINY.dummies == 12
    assert schematic.check_netlist(GOOD, TINY) == {"A": 2, "B": 2, "dummy": 12}


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("XMA2 D1 INP", "XMA2 D2 INN", "XMA2 is on D2 INN"),
        ("XMB1 D2 INN", "XMB1 D1 INP", "XMB1 is on D1 INP"),
        ("XMD3 VDD VDD VDD VDD", "XMD3 VDD VDD TAIL VDD", "XMD3 is on"),
        ("XMA1 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1\n", "", "lacks 1 units, first XMA1"),
        ("XMD1 ", "XMD13 ", "unexpected instance XMD13"),
        ("XMD2 ", "XMD1 ", "XMD1 twice"),
        ("XMA1 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1", "XMA1 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=2", "m=2"),
        ("XMB1 D2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1", "XMB1 D2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 m=1 mult=2", "mult=2"),
        ("XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10", "XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.36 W=10", "L=0.36, expected 0.35"),
        ("XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10", "XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9.99", "W=9.99, expected 10"),
        ("XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10", "XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10.01", "W=10.01, expected 10"),
        ("W=10\n+ nf=2", "W=10\n+ nf=1", "nf=1, expected 2"),
        ("XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2", "XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10", "XMA2 has no nf"),
        ("XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt", "XMA2 D1 INP TAIL VDD sky130_fd_pr__pfet_01v8", "is a sky130_fd_pr__pfet_01v8,"),
        ("nf=2 m=1\nXMB1", "nf=2 m=1 ad=1\nXMB1", "unexpected parameters ad"),
        ("XMB1 D2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35", "XMB1 D2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=0.35u", "unparsed parameter 'L=0.35u'"),
        ("XMB1 D2 INN TAIL VDD", "XMB1 D2 INN TAIL", "XMB1 is on"),
        ("XMA1 ", "MA1 ", "unparsed netlist line"),
        ("*.PININFO", "*  MA3 -  pfet_01v8_nokit  IS MISSING !!!!\n*.PININFO", "missing symbol"),
        (".subckt input_pair INP INN D1 D2", ".subckt input_pair INN INP D1 D2", "no line '.subckt input_pair INP INN D1 D2 TAIL VDD VSS'"),
        (" VDD VSS\n", " VDD\n", "no line"),
        (".subckt input_pair", ".subckt other_pair", "no line"),
        (".ends\n", "", "no .ends"),
    ],
)
def test_check_rejects(old, new, message):
    text = GOOD
    assert old in text
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        schematic.check_netlist(text.replace(old, new, 1), TINY)


def test_check_rejects_empty_netlist():
    with pytest.raises(schematic.SchematicError, match="no line"):
        schematic.check_netlist("", TINY)


# the netlist simulates with the kit's models

def test_netlist_simulates(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    spice, _ = schematic.build(tmp_path)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = tmp_path / "pair_op.cir"
    # one unit beside the pair, at the same bias, is the second figure for the pair's currents
    deck.write_text(f"""input pair bias point
.lib {library} tt
.include {spice}
X1 INP INN D1 D2 TAIL VDD 0 input_pair
XUNIT UD INP UTAIL VDD {MODEL} L={ARRAY.length:g} W={ARRAY.unit_width:g} nf={ARRAY.fingers}
VDD VDD 0 1.8
VTAIL TAIL 0 1.3
VUTAIL UTAIL 0 1.3
VINP INP 0 0.9
VINN INN 0 0.9
VD1 D1 0 0.4
VD2 D2 0 0.4
VUD UD 0 0.4
.control
set num_threads=1
op
print -i(VTAIL)
print i(VD1)
print i(VD2)
print -i(VUTAIL)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "could not find a valid modelname" not in output
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", output, re.MULTILINE)}
    unit = values["-i(vutail)"]
    assert 1e-7 < unit < 1e-3
    assert values["-i(vtail)"] == pytest.approx(2 * ARRAY.units_per_device * unit, rel=1e-3)
    assert values["i(vd1)"] == pytest.approx(ARRAY.units_per_device * unit, rel=1e-3)
    assert values["i(vd2)"] == pytest.approx(ARRAY.units_per_device * unit, rel=1e-3)


def test_finger_width_option_sets_the_unit_width(tmp_path, capsys):
    from gonsa.schematic import main

    assert main(["--cell", "input_pair", "--out", str(tmp_path), "--finger-width", "3"]) == 0
    widths = {card.split("W=")[1].split()[0] for card in (tmp_path / "input_pair.spice").read_text().splitlines()
              if card.startswith("XM")}

    # two fingers of 3 um each, against 10 um for the default
    assert widths == {"6"}
