import re
import shutil
import subprocess

import numpy as np
import pytest

from ufpadskew.sim import raw
from ufpadskew.sim.raw import RawError

SOURCE_TIMES = [0.0, 10e-12, 30e-12, 100e-12]
SOURCE_VOLTS = [0.0, 0.0, 1.0, 1.0]

RC = """* rc for the raw reader
v1 a 0 dc 0 ac 1 pwl(0 0 10p 0 30p 1 100p 1)
r1 a b 1k
c1 b 0 10f
.control
{control}
.endc
.end
"""

ONE_PLOT = """set filetype=binary
tran 1p 100p
write out.raw v(a) v(b) i(v1)"""

SEVERAL_PLOTS = """tran 1p 100p
set filetype=ascii
write ascii.raw v(a) v(b) i(v1)
set filetype=binary
write several.raw v(a) v(b) i(v1)
ac dec 5 1g 100g
write ac.raw v(a) v(b)
set appendwrite
write several.raw v(a) v(b)
set filetype=ascii
write ascii.raw v(a) v(b)"""


def _ngspice(folder, control):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    (folder / "deck.sp").write_text(RC.format(control=control))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    return _ngspice(tmp_path_factory.mktemp("rc"), ONE_PLOT) / "out.raw"


@pytest.fixture(scope="module")
def plots(tmp_path_factory):
    return _ngspice(tmp_path_factory.mktemp("plots"), SEVERAL_PLOTS)


# one transient plot

def test_rc_transient(rc):
    waves = raw.read(rc)
    assert waves.names == ["time", "v(a)", "v(b)", "i(v1)"]
    assert waves.plot == "Transient Analysis"

    time = waves.vector("time")
    assert time[0] == 0 and time[-1] == pytest.approx(100e-12)
    assert np.all(np.diff(time) > 0)
    assert len(time) > 50

    a, b = waves.vector("v(a)"), waves.vector("v(b)")
    assert a == pytest.approx(np.interp(time, SOURCE_TIMES, SOURCE_VOLTS), abs=1e-9)
    assert waves.vector("i(v1)") == pytest.approx(-(a - b) / 1e3, rel=1e-6, abs=1e-12)
    assert 0.99 < b[-1] < 1


@pytest.mark.parametrize("name", ["a", "v(a)", "V(A)", " v(a) "])
def test_both_forms_of_a_node(rc, name):
    waves = raw.read(rc)
    assert np.array_equal(waves.vector(name), waves.data[:, 1])


def test_unknown_vector_fails(rc):
    with pytest.raises(RawError, match=r"no vector 'v\(c\)'.*time, v\(a\), v\(b\), i\(v1\)"):
        raw.read(rc).vector("v(c)")


# several plots

@pytest.mark.parametrize("name", ["several.raw", "ascii.raw"])
def test_transient_among_several_plots(plots, name):
    waves = raw.read(plots / name)
    assert waves.plot == "Transient Analysis"
    assert waves.names == ["time", "v(a)", "v(b)", "i(v1)"]
    time = waves.vector("time")
    assert waves.vector("a") == pytest.approx(np.interp(time, SOURCE_TIMES, SOURCE_VOLTS), abs=1e-9)


def test_ascii_matches_binary(plots):
    ascii_waves, binary_waves = raw.read(plots / "ascii.raw"), raw.read(plots / "several.raw")
    assert ascii_waves.data.shape == binary_waves.data.shape
    assert ascii_waves.data == pytest.approx(binary_waves.data, rel=1e-12, abs=1e-24)


def test_no_transient_plot_fails(plots):
    with pytest.raises(RawError, match="no transient plot, only AC Analysis"):
        raw.read(plots / "ac.raw")


# broken files

@pytest.mark.parametrize("cut", [100, 8, 0.9])
def test_truncated_file_fails(rc, tmp_path, cut):
    data = rc.read_bytes()
    kept = int(len(data) * cut) if isinstance(cut, float) else len(data) - cut
    (tmp_path / "cut.raw").write_bytes(data[:kept])
    with pytest.raises(RawError, match="cut short"):
        raw.read(tmp_path / "cut.raw")


def test_file_cut_in_its_header_fails(rc, tmp_path):
    data = rc.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:data.index(b"Variables:\n") + 15])
    with pytest.raises(RawError, match="no complete header line"):
        raw.read(tmp_path / "cut.raw")


@pytest.mark.parametrize("pattern, replacement, message", [
    (rb"No\. Points: *\d+", b"No. Points: many", "no. points 'many' is not a whole number"),
    (rb"No\. Points: *(\d+)", lambda match: b"No. Points: %d" % (int(match[1]) + 1), "cut short"),
    (rb"No\. Points: *(\d+)", lambda match: b"No. Points: %d" % (int(match[1]) - 1), "bytes after plot 1 start no plot"),
    (rb"No\. Variables: 4", b"No. Variables: 5", "not variable 4"),
    (rb"No\. Variables: 4", b"No. Variables: 3", "not a raw file header line"),
    (rb"Flags: real\n", b"", "header has no flags"),
    (rb"Flags: real", b"Flags: rael", "not ngspice's real or complex"),
    (rb"Plotname: ", b"Plot name ", "not a raw file header line"),
    (rb"\A", b"\x00\x7f\x12\n", "not an ngspice raw file"),
    (rb"Binary:", b"Binary", "'Binary' is not a raw file header line"),
])
def test_garbled_header_fails(rc, tmp_path, pattern, replacement, message):
    data, count = re.subn(pattern, replacement, rc.read_bytes(), count=1)
    assert count == 1
    (tmp_path / "garbled.raw").write_bytes(data)
    with pytest.raises(RawError, match=re.escape(message)):
        raw.read(tmp_path / "garbled.raw")


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_empty_file_fails(tmp_path, text):
    (tmp_path / "empty.raw").write_text(text)
    with pytest.raises(RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read the raw file"):
        raw.read(tmp_path / "absent.raw")


# operating point

def test_operating_point(tmp_path):
    folder = _ngspice(tmp_path, "set filetype=binary\nop\nwrite op.raw")
    waves = raw.read(folder / "op.raw", "operating point")
    assert waves.data.shape[0] == 1
    assert waves.vector("b")[0] == pytest.approx(0.0, abs=1e-9)


def test_operating_point_is_not_a_transient(tmp_path):
    folder = _ngspice(tmp_path, "set filetype=binary\nop\nwrite op.raw")
    with pytest.raises(RawError, match="no transient plot, only Operating Point"):
        raw.read(folder / "op.raw")


def test_unknown_plot_kind_fails(rc):
    with pytest.raises(RawError, match="no plot kind 'noise'"):
        raw.read(rc, "noise")
