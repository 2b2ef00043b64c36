import math
import subprocess

import numpy as np
import pytest

from gonsa.rawfile import RawFileError, device_name, read_raw

DIVIDER = """* divider
v1 in 0 dc 2 ac 1
r1 in out 1k
r2 out 0 3k
c1 out 0 1n
.control
set filetype=binary
op
write op.raw
dc v1 0 1 0.5
set appendwrite
write op.raw
ac lin 1 {corner} {corner}
write op.raw
.endc
.end
"""

# the pole of 1 nF across 750 Ohm
CORNER = 1 / (2 * math.pi * 750 * 1e-9)


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("divider")
    (run_dir / "divider.sp").write_text(DIVIDER.format(corner=f"{CORNER:.6f}"))
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=run_dir, check=True, capture_output=True,
                   stdin=subprocess.DEVNULL)
    return run_dir / "op.raw"


def test_plots_of_a_real_run_match_the_hand_values(divider):
    op, dc, ac = read_raw(divider)
    assert op["v(out)"] == pytest.approx([1.5])
    assert dc["v(v-sweep)"] == pytest.approx([0, 0.5, 1])
    assert dc["v(out)"] == pytest.approx([0, 0.375, 0.75])
    gain = ac["v(out)"][0] / 0.75
    assert abs(gain) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert np.degrees(np.angle(gain)) == pytest.approx(-45, abs=0.01)


def test_missing_vector_is_named(divider):
    with pytest.raises(RawFileError, match=r"has no vector v\(nowhere\)"):
        read_raw(divider)[0]["v(nowhere)"]


def test_missing_file_stops(tmp_path):
    with pytest.raises(RawFileError, match=r"no raw file"):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("cut, message", [
    (lambda data: data[:-8], r"is truncated"),
    (lambda data: data[:data.index(b"Variables:")], r"ends inside a header"),
])
def test_real_file_cut_short_stops(divider, tmp_path, cut, message):
    (tmp_path / "short.raw").write_bytes(cut(divider.read_bytes()))
    with pytest.raises(RawFileError, match=message):
        read_raw(tmp_path / "short.raw")


VARIABLE = b"Title: x\nNo. Variables: {count}\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"


@pytest.mark.parametrize("data, message", [
    (b"", r"holds no plot"),
    (b"Title: x\nthis line has no colon\nBinary:\n", r"unparsed header line: this line has no colon"),
    (b"Title: x\nPlotname: Operating Point\nBinary:\n", r"header without its counts"),
    (VARIABLE.replace(b"{count}", b"2") + b"Binary:\n" + bytes(16), r"unparsed variable line: Binary:"),
    (VARIABLE.replace(b"{count}", b"1") + b"Values:\n0\t1.0\n", r"is an ASCII raw file"),
])
def test_garbled_file_stops(tmp_path, data, message):
    (tmp_path / "garbled.raw").write_bytes(data)
    with pytest.raises(RawFileError, match=message):
        read_raw(tmp_path / "garbled.raw")


def test_saved_device_parameters_lose_their_wrapper():
    assert device_name("i(@m.x1.msky130_fd_pr__nfet_01v8[id])") == "@m.x1.msky130_fd_pr__nfet_01v8[id]"
    assert device_name("v(@m.x1.msky130_fd_pr__nfet_01v8[vth])") == "@m.x1.msky130_fd_pr__nfet_01v8[vth]"
    assert device_name("v(out)") == "v(out)"
