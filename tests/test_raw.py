import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from ivex.spice.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases"

R1 = 1e3
C1 = 1e-12


def run_ngspice(tmp_path: Path, deck: str, *options: str) -> str:
    shutil.copy(CASES / deck, tmp_path / deck)
    environment = dict(os.environ, HOME=str(tmp_path))  # keep ~/.spiceinit out of the run
    result = subprocess.run(
        ["ngspice", "-b", *options, deck],
        cwd=tmp_path,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def data_rows(log: str) -> list[int]:
    return [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", log)]


def assert_matches_spicelib(path: Path, plots) -> None:
    reference = RawRead(str(path), dialect="ngspice", verbose=False)
    assert reference.get_plot_names() == [plot.plotname for plot in plots]

    for plot, expected in zip(plots, reference.plots):
        assert expected.get_trace_names() == plot.names
        assert expected.nPoints == plot.n_points
        for name in plot.names:
            ours = plot.vectors[name]
            theirs = expected.get_wave(name)
            assert ours.dtype == theirs.dtype, name
            assert ours.shape == (plot.n_points,), name
            assert np.array_equal(ours, theirs), name
            assert ours.tobytes() == theirs.tobytes(), name


@pytest.fixture
def rc_raw(tmp_path):
    log = run_ngspice(tmp_path, "raw_rc_tran_ac.sp")
    return tmp_path / "rc.raw", log


# READING NGSPICE OUTPUT

def test_tran_and_ac_plots(rc_raw):
    path, log = rc_raw
    plots = read_raw(path)

    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.n_points for plot in plots] == data_rows(log)
    tran, ac = plots
    assert tran.title == "rc lowpass, tran and ac plots in one raw file"
    assert tran.flags == ["real"] and not tran.is_complex
    assert ac.flags == ["complex"] and ac.is_complex
    assert tran.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert tran.types == ["time", "voltage", "voltage", "current"]
    assert ac.names == ["frequency", "v(in)", "v(out)", "i(vin)"]
    assert ac.types == ["frequency", "voltage", "voltage", "current"]
    assert tran.vector("time").dtype == np.float64
    assert ac.vector("v(out)").dtype == np.complex128

    assert_matches_spicelib(path, plots)


def test_ac_plot_against_hand_calculation(rc_raw):
    path, _ = rc_raw
    ac = read_raw(path)[1]

    # a swapped real and imaginary part fails this first-order lowpass check
    frequency = ac.vector("frequency")
    assert np.all(frequency.imag == 0)
    expected = 1 / (1 + 2j * np.pi * frequency.real * R1 * C1)
    assert np.allclose(ac.vector("v(out)"), expected, rtol=1e-9, atol=0)
    assert np.allclose(ac.vector("i(vin)"), -(1 - expected) / R1, rtol=1e-9, atol=0)


def test_two_tran_plots(tmp_path):
    log = run_ngspice(tmp_path, "raw_rc_tran_twice.sp")
    path = tmp_path / "rc_tran.raw"
    plots = read_raw(path)

    assert [plot.plotname for plot in plots] == ["Transient Analysis", "Transient Analysis"]
    assert [plot.n_points for plot in plots] == data_rows(log)
    assert plots[0].n_points != plots[1].n_points
    assert plots[0].vector("time")[-1] == pytest.approx(20e-9, rel=1e-6, abs=0)
    assert plots[1].vector("time")[-1] == pytest.approx(10e-9, rel=1e-6, abs=0)

    assert_matches_spicelib(path, plots)


def test_batch_raw_file(tmp_path):
    log = run_ngspice(tmp_path, "raw_rc_batch.sp", "-r", "batch.raw")
    path = tmp_path / "batch.raw"
    plots = read_raw(path)

    assert [plot.plotname for plot in plots] == ["AC Analysis", "Operating Point", "Transient Analysis"]
    assert [plot.n_points for plot in plots] == data_rows(log)
    op = plots[1]
    assert op.names == ["v(in)", "v(out)", "i(vin)"]
    assert op.vector("v(out)")[0] == pytest.approx(0.5, abs=1e-12)

    assert_matches_spicelib(path, plots)


def test_ascii_plots(rc_raw):
    path, _ = rc_raw
    ascii_path = path.with_name("rc_ascii.raw")
    plots = read_raw(ascii_path)
    binary = read_raw(path)

    assert_matches_spicelib(ascii_path, plots)

    # ngspice prints 16 significant digits, one short of a float64 round trip
    for plot, reference in zip(plots, binary):
        assert plot.names == reference.names
        for name in plot.names:
            assert np.allclose(plot.vectors[name], reference.vectors[name], rtol=1e-15, atol=0), name


def test_divider_against_hand_calculation(tmp_path):
    run_ngspice(tmp_path, "raw_divider_writes.sp")
    (plot,) = read_raw(tmp_path / "divider.raw")

    assert plot.plotname == "DC transfer characteristic"
    assert plot.names[0] == "v(v-sweep)"
    assert np.array_equal(plot.vector("v(v-sweep)"), [0, 0.25, 0.5, 0.75, 1])
    assert np.allclose(plot.vector("v(out)"), plot.vector("v(in)") * 2 / 3, rtol=1e-12, atol=1e-15)


def test_vector_lookup(rc_raw):
    path, _ = rc_raw
    tran = read_raw(path)[0]

    assert tran.vector("V(OUT)") is tran.vectors["v(out)"]
    assert tran.vector("Time") is tran.vectors["time"]
    with pytest.raises(KeyError, match=r"v\(nope\).*Transient Analysis.*v\(out\)"):
        tran.vector("v(nope)")


# DAMAGED FILES

def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawError, match=re.escape(str(path))):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize(
    ("cut", "found"),
    [(1, 20), (5, 20), (64, 20), (65, 19)],  # a complex row of four variables is 64 bytes
)
def test_truncated_data(rc_raw, cut, found):
    path, _ = rc_raw
    short = path.with_name("short.raw")
    short.write_bytes(path.read_bytes()[:-cut])

    with pytest.raises(RawError, match=re.escape(str(short)) + rf".*plot 2 \(AC Analysis\) with {found} of 21 points"):
        read_raw(short)


def test_truncated_right_after_binary_line(rc_raw):
    path, _ = rc_raw
    data = path.read_bytes()
    short = path.with_name("short.raw")
    short.write_bytes(data[: data.index(b"Binary:\n") + 8])

    with pytest.raises(RawError, match=re.escape(str(short)) + r".*plot 1 \(Transient Analysis\) with 0 of 232 points"):
        read_raw(short)


@pytest.mark.parametrize("plot_index", [0, 1])
def test_truncated_header(rc_raw, plot_index):
    path, _ = rc_raw
    data = path.read_bytes()
    title = [match.start() for match in re.finditer(rb"Title:", data)][plot_index]
    middle = (title + data.index(b"Binary:\n", title)) // 2
    short = path.with_name("short.raw")
    short.write_bytes(data[:middle])

    with pytest.raises(RawError, match=re.escape(str(short)) + rf".*header of plot {plot_index + 1}"):
        read_raw(short)


@pytest.mark.parametrize("tail", [b"\x00", b"garbage\n", b"\n"])
def test_trailing_bytes(rc_raw, tail):
    path, _ = rc_raw
    long = path.with_name("long.raw")
    long.write_bytes(path.read_bytes() + tail)

    with pytest.raises(RawError, match=re.escape(str(long)) + rf".*the {len(tail)} bytes after plot 2"):
        read_raw(long)


def test_trailing_title_only(rc_raw):
    path, _ = rc_raw
    long = path.with_name("long.raw")
    long.write_bytes(path.read_bytes() + b"Title: rc lowpass\n")

    with pytest.raises(RawError, match=re.escape(str(long)) + r".*ends inside the header of plot 3"):
        read_raw(long)


@pytest.mark.parametrize("points", [231, 233])
def test_wrong_point_count(rc_raw, points):
    path, _ = rc_raw
    data = path.read_bytes()
    bad = path.with_name("bad.raw")
    bad.write_bytes(data.replace(b"No. Points: 232", b"No. Points: %d" % points, 1))

    # one real row of four variables is 32 bytes
    end = data.index(b"Binary:\n") + 8 + 32 * points
    with pytest.raises(RawError, match=re.escape(str(bad)) + rf": the {len(data) - end} bytes after plot 1 \(from offset {end}\)"):
        read_raw(bad)


def test_garbled_point_count(rc_raw):
    path, _ = rc_raw
    bad = path.with_name("bad.raw")
    bad.write_bytes(path.read_bytes().replace(b"No. Points: 232", b"No. Points: 2x2", 1))

    with pytest.raises(RawError, match=re.escape(str(bad)) + r".*No\. Points: value '2x2' is not an integer"):
        read_raw(bad)


@pytest.mark.parametrize(
    ("flags", "message"),
    [
        (b"Flags: rael", r"unknown flag 'rael'"),
        (b"Flags: real forward", r"unknown flag 'forward'"),
        (b"Flags: real complex", r"exactly one of real or complex"),
        (b"Flags:", r"exactly one of real or complex"),
        (b"Flags real", r"header line 'Flags real' does not parse"),
        (b"Fl@gs: real", r"header line 'Fl@gs: real' has an unknown key"),
    ],
)
def test_garbled_flags(rc_raw, flags, message):
    path, _ = rc_raw
    bad = path.with_name("bad.raw")
    bad.write_bytes(path.read_bytes().replace(b"Flags: real", flags, 1))

    with pytest.raises(RawError, match=re.escape(str(bad)) + r": plot 1 .*" + message):
        read_raw(bad)


def test_padded_flag_accepted(rc_raw):
    path, _ = rc_raw
    padded = path.with_name("padded.raw")
    padded.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: real padded", 1))

    assert read_raw(padded)[0].flags == ["real", "padded"]


@pytest.mark.parametrize(
    ("dimensions", "message"),
    [
        (b"8,29", None),  # 232 points
        (b"8,30", r"Dimensions: 8,30 do not multiply to 232 points"),
        (b"8;29", r"Dimensions: value '8;29' does not parse"),
    ],
)
def test_dimensions_line(rc_raw, dimensions, message):
    path, _ = rc_raw
    changed = path.with_name("dimensions.raw")
    changed.write_bytes(
        path.read_bytes().replace(b"No. Points: 232\n", b"No. Points: 232\nDimensions: " + dimensions + b"\n", 1)
    )

    if message is None:
        assert read_raw(changed)[0].dimensions == (8, 29)
    else:
        with pytest.raises(RawError, match=re.escape(str(changed)) + r": plot 1 " + message):
            read_raw(changed)


def test_garbled_variable_line(rc_raw):
    path, _ = rc_raw
    bad = path.with_name("bad.raw")
    bad.write_bytes(path.read_bytes().replace(b"\t2\tv(out)\tvoltage", b"\t3\tv(out)\tvoltage", 1))

    with pytest.raises(RawError, match=re.escape(str(bad)) + r": plot 1 variable line .* \(expected index 2 of 4"):
        read_raw(bad)


def test_too_many_variables(rc_raw):
    path, _ = rc_raw
    bad = path.with_name("bad.raw")
    bad.write_bytes(path.read_bytes().replace(b"No. Variables: 4", b"No. Variables: 5", 1))

    with pytest.raises(RawError, match=re.escape(str(bad)) + r".*variable line 'Binary:' does not parse"):
        read_raw(bad)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    shutil.copy(CASES / "raw_rc_batch.sp", path)

    with pytest.raises(RawError, match=re.escape(str(path)) + ".*does not begin with a Title: line"):
        read_raw(path)


def test_repeated_name_refused(tmp_path):
    run_ngspice(tmp_path, "raw_divider_writes.sp")
    path = tmp_path / "divider_twice.raw"

    with pytest.raises(RawError, match=re.escape(str(path)) + r".*names 'v\(out\)' twice \(variables 1 and 2\)"):
        read_raw(path)


def test_unpadded_refused(tmp_path):
    run_ngspice(tmp_path, "raw_divider_writes.sp")
    path = tmp_path / "divider_unpadded.raw"

    with pytest.raises(RawError, match=re.escape(str(path)) + r".*unpadded"):
        read_raw(path)


def test_short_ascii_plot(rc_raw):
    path, _ = rc_raw
    ascii_path = path.with_name("rc_ascii.raw")
    data = ascii_path.read_bytes()
    second = data.index(b"Title:", 1)
    short = path.with_name("short_ascii.raw")
    short.write_bytes(data[: data.rindex(b"\n 231\t", 0, second)] + data[second:])

    with pytest.raises(RawError, match=re.escape(str(short)) + r".*plot 1 \(Transient Analysis\) with 231 of 232 points"):
        read_raw(short)
