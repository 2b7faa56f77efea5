import shutil
import subprocess

import numpy as np
import pytest

from conftest import raw_text
from tavmeas.raw import RawFileError, read, read_plots

TIME = np.array([0.0, 1e-7, 2.5e-7, 7e-7])
VOUT = np.array([0.0, 0.125, -3.5e-3, 1.0 / 3.0])
IOUT = np.array([0.0, -6.25e-7, 2e-6, -1e-9])
FREQ = np.array([10.0, 100.0, 1e3])
HAC = np.array([1 - 0.01j, 0.5 - 0.5j, -0.25 + 2e-3j])


@pytest.mark.parametrize("binary", [True, False])
def test_real_plot_reads_exactly(write_raw, binary):
    path = write_raw("tran.raw", ["time", "V(out)", "i(vsrc)"], [TIME, VOUT, IOUT], binary=binary)
    x, vectors = read(path)
    assert list(vectors) == ["time", "v(out)", "i(vsrc)"]
    assert np.array_equal(x, TIME) and np.array_equal(vectors["v(out)"], VOUT)
    assert np.array_equal(vectors["i(vsrc)"], IOUT) and vectors["v(out)"].dtype == float


@pytest.mark.parametrize("binary", [True, False])
def test_complex_plot_reads_exactly(write_raw, binary):
    path = write_raw("ac.raw", ["frequency", "i(vout)"], [FREQ.astype(complex), HAC],
                     plotname="AC Analysis", binary=binary)
    x, vectors = read(path)
    assert x.dtype == float and np.array_equal(x, FREQ)
    assert np.array_equal(vectors["i(vout)"], HAC)


@pytest.mark.parametrize("binary", [True, False])
def test_several_plots(tmp_path, binary):
    path = tmp_path / "batch.raw"
    path.write_bytes(raw_text(["frequency", "v(out)"], [FREQ.astype(complex), HAC], "AC Analysis", binary)
                     + raw_text(["time", "v(out)"], [TIME, VOUT], "Transient Analysis", binary))
    plots = read_plots(path)
    assert [plot["plotname"] for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert np.array_equal(read(path)[1]["v(out)"], HAC)
    assert np.array_equal(read(path, plot=1)[1]["v(out)"], VOUT)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_raises(tmp_path, binary):
    good = raw_text(["time", "v(out)"], [TIME, VOUT], binary=binary)
    path = tmp_path / "cut.raw"
    for cut in (2, 20, 100):  # ngspice ends with a blank line: 1 byte less loses no data
        path.write_bytes(good[:-cut])
        with pytest.raises(RawFileError, match="truncated"):
            read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_more_points_announced_than_written_raises(tmp_path, binary):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_text(["time", "v(out)"], [TIME, VOUT], binary=binary, points=5))
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


GARBLES = [
    ("No. Points: 4       \n", "", "No. Points"),
    ("No. Points: 4       \n", "No. Points: four\n", "not a count"),
    ("No. Variables: 2\n", "", "No. Variables"),
    ("No. Variables: 2\n", "No. Variables: 2x\n", "not a count"),
    ("Variables:\n", "Vars:\n", "header line|Variables"),
    ("\t1\tv(out)\tvoltage\n", "\tone\tv(out)\tvoltage\n", "variable line"),
    ("\t1\tv(out)\tvoltage\n", "\t1\tv(out)\n", "variable line"),
    ("Plotname: Transient Analysis\n", "Plotname Transient Analysis\n", "header line"),
]


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("old, new, words", GARBLES)
def test_garbled_header_raises(tmp_path, binary, old, new, words):
    good = raw_text(["time", "v(out)"], [TIME, VOUT], binary=binary)
    assert old.encode() in good
    path = tmp_path / "garbled.raw"
    path.write_bytes(good.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawFileError, match=words):
        read(path)


@pytest.mark.parametrize("old, new", [
    ("\t1.250000000000000e-01\n", "\t1.25e-01x\n"),
    ("\t1.250000000000000e-01\n", "\t1.25e-01 2.0\n"),
    (" 1\t1.000000000000000e-07\n", " 7\t1.000000000000000e-07\n"),
])
def test_garbled_value_line_raises(tmp_path, old, new):
    good = raw_text(["time", "v(out)"], [TIME, VOUT], binary=False)
    assert old.encode() in good
    path = tmp_path / "garbled.raw"
    path.write_bytes(good.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawFileError, match="value line"):
        read(path)


def test_garbled_complex_value_raises(tmp_path):
    good = raw_text(["frequency", "v(out)"], [FREQ.astype(complex), HAC], binary=False)
    path = tmp_path / "garbled.raw"
    path.write_bytes(good.replace(b",-1.000000000000000e-02", b"", 1))
    with pytest.raises(RawFileError, match="value line"):
        read(path)


def test_empty_and_missing_files_raise(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")
    with pytest.raises(RawFileError, match="cannot be read"):
        read(tmp_path / "absent.raw")


DECK = """* rc for the raw reader
vsrc in 0 dc 0 sin(0 1 1k) ac 1
r1 in out 1k
c1 out 0 159n
.control
set filetype={form}
tran 10u 2m
write tran.raw v(out) i(vsrc)
wrdata tran.txt v(out) i(vsrc)
ac dec 5 10 100k
write ac.raw v(out) i(vsrc)
wrdata ac.txt v(out) i(vsrc)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_agrees_with_ngspice_wrdata(tmp_path, form):
    (tmp_path / "rc.sp").write_text(DECK.format(form=form))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    close = dict(rtol=6e-9, atol=0)  # wrdata prints 9 significant digits
    table = np.loadtxt(tmp_path / "tran.txt")
    x, vectors = read(tmp_path / "tran.raw")
    assert len(x) == len(table) > 100
    assert np.allclose(x, table[:, 0], **close) and np.allclose(vectors["v(out)"], table[:, 1], **close)
    assert np.allclose(vectors["i(vsrc)"], table[:, 3], **close)
    table = np.loadtxt(tmp_path / "ac.txt")
    x, vectors = read(tmp_path / "ac.raw")
    assert len(x) == len(table) == 21 and np.allclose(x, table[:, 0], **close)
    assert np.allclose(vectors["v(out)"].real, table[:, 1], **close)
    assert np.allclose(vectors["v(out)"].imag, table[:, 2], **close)
    assert np.allclose(vectors["i(vsrc)"].imag, table[:, 5], **close)
