"""Rawfile reader tests"""

import math

import numpy as np
import pytest

from measure import RawFileError, f3db_hz, read_plots, read_raw

TAU = 1e-6
EDGE = 1e-9
RESISTANCE = 1e3
CORNER_HZ = 1 / (2 * math.pi * TAU)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory, run_ngspice):
    return run_ngspice("meas_rc.sp", tmp_path_factory.mktemp("rc_binary"), "binary")


def test_file_format(rc_raw):
    assert b"Binary:" in rc_raw.read_bytes()


def test_ascii_refused(tmp_path, run_ngspice):
    ascii_raw = run_ngspice("meas_rc.sp", tmp_path, "ascii")
    assert b"Values:" in ascii_raw.read_bytes()
    with pytest.raises(RawFileError, match="ASCII"):
        read_plots(ascii_raw)


def test_both_plots(rc_raw):
    names = sorted(plot.name for plot in read_plots(rc_raw))
    assert names == ["AC Analysis", "Transient Analysis"]


def test_rc_step(rc_raw):
    name, vectors = read_raw(rc_raw, "transient")
    assert name == "Transient Analysis"
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(v1)"}
    time = vectors["time"]
    assert vectors["v(out)"].dtype == float

    # Check one time constant, with the edge taken as a delay of half its width
    expected = 1 - math.exp(-(TAU - EDGE / 2) / TAU)
    measured = np.interp(TAU, time, vectors["v(out)"])
    print(f"v(out) at tau {measured:.5f} V, expected {expected:.5f} V")
    assert measured == pytest.approx(expected, abs=5e-4)

    # Check the source current and its sign
    current = np.interp(TAU, time, vectors["i(v1)"])
    assert current == pytest.approx(-(1 - expected) / RESISTANCE, rel=2e-3)
    assert vectors["v(in)"][-1] == pytest.approx(1.0)
    assert time[-1] == pytest.approx(5e-6)


def test_rc_ac(rc_raw):
    name, vectors = read_raw(rc_raw, "ac")
    assert name == "AC Analysis"
    frequency = vectors["frequency"]
    output = vectors["v(out)"]
    assert frequency.dtype == float and output.dtype == complex

    # Compare with the single pole
    expected = 1 / (1 + 1j * frequency / CORNER_HZ)
    assert np.allclose(output, expected, rtol=1e-6, atol=1e-12)
    assert np.all(output.imag < 0)

    corner = f3db_hz(frequency, output)
    print(f"RC corner {corner:.1f} Hz, expected {CORNER_HZ:.1f} Hz")
    assert corner == pytest.approx(CORNER_HZ, rel=2e-4)


def test_plot_choice(rc_raw):
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(rc_raw)
    with pytest.raises(RawFileError, match="no plot"):
        read_raw(rc_raw, "noise")
    assert read_raw(rc_raw, 0)[0] in ("AC Analysis", "Transient Analysis")


@pytest.mark.parametrize("fraction", [0.01, 0.2, 0.45, 0.6, 0.85, 0.999])
def test_truncated(rc_raw, tmp_path, fraction):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: int(len(data) * fraction)])
    print(f"truncated to {cut.stat().st_size} of {len(data)} bytes")
    with pytest.raises(RawFileError):
        read_plots(cut)


def test_last_byte_missing(rc_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_raw.read_bytes()[:-1])
    with pytest.raises(RawFileError):
        read_plots(cut)


def _overwrite(data):
    middle = len(data) // 2
    return data[:middle] + b"\xff" * 16 + data[middle + 16 :]


def _insert(data):
    middle = len(data) // 2
    return data[:middle] + b"garbage\n" + data[middle:]


def _delete(data):
    # Cut across at least one line end, since a cut inside an ASCII number can leave a valid number
    middle = len(data) // 2
    return data[:middle] + data[middle + 40 :]


def _count(data):
    return data.replace(b"No. Variables: 4", b"No. Variables: ?", 1)


def _variable(data):
    return data.replace(b"\t2\tv(out)", b"\t7\tv(out)", 1)


# spicelib 1.6.4 takes the variable list by position and does not check its index column
VARIABLE_INDEX_MISS = pytest.mark.xfail(
    reason="listed miss: spicelib 1.6.4 reads a renumbered variable line without error", strict=True
)


@pytest.mark.parametrize(
    "garble", [_overwrite, _insert, _delete, _count, pytest.param(_variable, marks=VARIABLE_INDEX_MISS)]
)
def test_garbled(rc_raw, tmp_path, garble):
    data = rc_raw.read_bytes()
    garbled = garble(data)
    assert garbled != data
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(garbled)
    with pytest.raises(RawFileError) as error:
        read_plots(bad)
    print(f"{garble.__name__}: {error.value}")


def test_empty(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_plots(empty)
    empty.write_bytes(b"\n \n")
    with pytest.raises(RawFileError, match="empty"):
        read_plots(empty)


def test_missing(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_plots(tmp_path / "absent.raw")


def test_no_points(tmp_path):
    header = (
        "Title: empty run\nPlotname: Transient Analysis\nFlags: real\n"
        "No. Variables: 2\nNo. Points: 0\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n"
    )
    raw = tmp_path / "none.raw"
    raw.write_bytes(header.encode())
    with pytest.raises(RawFileError, match="(?i)points: 0|no. points"):
        read_plots(raw)
