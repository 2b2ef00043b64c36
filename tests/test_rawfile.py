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


def test_empty_file_stops(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match=r"holds no plot"):
        read_raw(tmp_path / "empty.raw")


def test_truncated_file_stops(divider, tmp_path):
    data = divider.read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-8])
    with pytest.raises(RawFileError, match=r"is truncated"):
        read_raw(tmp_path / "short.raw")


def test_file_cut_inside_a_header_stops(divider, tmp_path):
    data = divider.read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:data.index(b"Variables:")])
    with pytest.raises(RawFileError, match=r"ends inside a header"):
        read_raw(tmp_path / "short.raw")


def test_garbled_header_stops(tmp_path):
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nthis line has no colon\nBinary:\n")
    with pytest.raises(RawFileError, match=r"unparsed header line: this line has no colon"):
        read_raw(tmp_path / "garbled.raw")


def test_header_without_counts_stops(tmp_path):
    (tmp_path / "counts.raw").write_bytes(b"Title: x\nPlotname: Operating Point\nBinary:\n")
    with pytest.raises(RawFileError, match=r"header without its counts"):
        read_raw(tmp_path / "counts.raw")


def test_short_variable_list_stops(tmp_path):
    text = b"Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n" + bytes(16)
    (tmp_path / "short.raw").write_bytes(text)
    with pytest.raises(RawFileError, match=r"unparsed variable line|lists 1 of 2 variables"):
        read_raw(tmp_path / "short.raw")


def test_ascii_file_stops(tmp_path):
    text = b"Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n0\t1.0\n"
    (tmp_path / "ascii.raw").write_bytes(text)
    with pytest.raises(RawFileError, match=r"is an ASCII raw file"):
        read_raw(tmp_path / "ascii.raw")


def test_saved_device_parameters_lose_their_wrapper():
    assert device_name("i(@m.x1.msky130_fd_pr__nfet_01v8[id])") == "@m.x1.msky130_fd_pr__nfet_01v8[id]"
    assert device_name("v(@m.x1.msky130_fd_pr__nfet_01v8[vth])") == "@m.x1.msky130_fd_pr__nfet_01v8[vth]"
    assert device_name("v(out)") == "v(out)"
