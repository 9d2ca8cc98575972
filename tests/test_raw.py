from pathlib import Path

import numpy as np
import pytest

from drive_couple.spice.raw import RawFileError, read_raw, read_single

CASES = Path(__file__).parent / "cases"
TRAN = CASES / "rc_tran.raw"
AC = CASES / "rc_ac.raw"


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def data_offset(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def expect_error(path, *words):
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# TRANSIENT PLOT


def test_transient_header_and_names():
    plots = read_raw(TRAN)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.title == "rc ramp transient"
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.date
    assert plot.names == ["time", "v(in)", "v(out)", "i(vin)"]
    assert plot.units == ["time", "voltage", "voltage", "current"]
    assert list(plot.vectors) == plot.names


def test_transient_values():
    plot = read_single(TRAN)
    time = plot.vector("time")
    output = plot.vector("v(out)")
    assert time.dtype == np.float64
    assert len(time) == 65
    assert all(len(plot.vector(name)) == 65 for name in plot.names)
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(600e-12, rel=1e-9, abs=0)
    assert np.all(np.diff(time) > 0)
    assert abs(output[-1] - 1.8) < 1e-3
    assert plot.vector("v(in)")[-1] == pytest.approx(1.8, abs=1e-9)
    assert output[0] == 0.0


def test_lookup_ignores_case():
    plot = read_single(TRAN)
    assert "V(OUT)" in plot
    assert "v(nowhere)" not in plot
    assert np.array_equal(plot.vector("V(Out)"), plot.vector("v(out)"))
    assert np.array_equal(plot.vector("I(VIN)"), plot.vector("i(vin)"))


def test_missing_vector_names_file_and_vector():
    plot = read_single(TRAN)
    with pytest.raises(RawFileError) as caught:
        plot.vector("v(nowhere)")
    assert str(TRAN) in str(caught.value)
    assert "v(nowhere)" in str(caught.value)


# AC PLOT


def test_ac_plot_is_complex():
    plot = read_single(AC, analysis="ac")
    assert plot.flags == "complex"
    assert plot.names == ["frequency", "v(out)"]
    frequency = plot.vector("frequency")
    output = plot.vector("v(out)")
    assert np.iscomplexobj(frequency)
    assert output.dtype == np.complex128
    assert len(frequency) == len(output) == 31
    assert frequency.real[0] == pytest.approx(1e3, rel=1e-9, abs=0)
    assert frequency.real[-1] == pytest.approx(1e9, rel=1e-9, abs=0)


def test_ac_low_frequency_response():
    output = read_single(AC).vector("v(out)")
    assert abs(output[0]) == pytest.approx(1.0, abs=1e-6)
    assert np.angle(output[0]) < 0
    assert abs(output[-1]) < 0.2
    assert np.all(np.diff(np.abs(output)) < 0)


# SEVERAL PLOTS


def test_several_plots_in_one_file(tmp_path):
    path = write(tmp_path, "both.raw", TRAN.read_bytes() + AC.read_bytes())
    plots = read_raw(path)
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert read_single(path, analysis="tran").flags == "real"
    assert read_single(path, analysis="AC").flags == "complex"

    with pytest.raises(RawFileError) as caught:
        read_single(path)
    assert str(path) in str(caught.value)
    with pytest.raises(RawFileError) as caught:
        read_single(path, analysis="op")
    assert str(path) in str(caught.value)
    with pytest.raises(RawFileError) as caught:
        read_single(path, analysis="transient")
    assert str(path) in str(caught.value)


# DAMAGED FILES


def test_truncated_mid_data(tmp_path):
    data = TRAN.read_bytes()
    cut = data_offset(data) + (len(data) - data_offset(data)) // 2 + 3
    path = write(tmp_path, "cut.raw", data[:cut])
    expect_error(path, "truncated")


def test_point_count_larger_than_data(tmp_path):
    data = TRAN.read_bytes()
    assert b"No. Points: 65 " in data
    path = write(tmp_path, "count.raw", data.replace(b"No. Points: 65 ", b"No. Points: 66 "))
    expect_error(path, "truncated", "66 points")


def test_point_count_smaller_than_data(tmp_path):
    data = TRAN.read_bytes()
    path = write(tmp_path, "short.raw", data.replace(b"No. Points: 65 ", b"No. Points: 64 "))
    expect_error(path, "bytes after plot 1")


def test_garbled_header_line(tmp_path):
    data = TRAN.read_bytes().replace(b"Flags: real", b"Flogs: real")
    path = write(tmp_path, "garbled.raw", data)
    expect_error(path, "Flogs")


def test_header_line_without_colon(tmp_path):
    data = TRAN.read_bytes().replace(b"Flags: real", b"Flags real")
    expect_error(write(tmp_path, "colon.raw", data), "garbled")


def test_ascii_values_refused(tmp_path):
    data = TRAN.read_bytes()
    data = data[: data.index(b"Binary:")] + b"Values:\n 0\t0.0\n"
    expect_error(write(tmp_path, "ascii.raw", data), "ASCII")


def test_missing_binary_line(tmp_path):
    data = TRAN.read_bytes()
    data = data[: data.index(b"Binary:")]
    expect_error(write(tmp_path, "nobinary.raw", data), "Binary:")


def test_bad_counts(tmp_path):
    data = TRAN.read_bytes()
    expect_error(write(tmp_path, "points.raw", data.replace(b"No. Points: 65 ", b"No. Points: 6x ")), "No. Points")
    expect_error(write(tmp_path, "zero.raw", data.replace(b"No. Points: 65 ", b"No. Points: 0  ")), "No. Points")
    expect_error(write(tmp_path, "variables.raw", data.replace(b"No. Variables: 4", b"No. Variables: 5")), "variable")


def test_variable_line_that_does_not_parse(tmp_path):
    data = TRAN.read_bytes().replace(b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage")
    expect_error(write(tmp_path, "index.raw", data), "variable line 2")
    data = TRAN.read_bytes().replace(b"\t2\tv(out)\tvoltage", b"\t2\tv(out)\t\t")
    expect_error(write(tmp_path, "fields.raw", data), "variable line 2")


def test_unknown_flags(tmp_path):
    data = TRAN.read_bytes().replace(b"Flags: real", b"Flags: rael")
    expect_error(write(tmp_path, "flags.raw", data), "rael")


def test_padding_after_last_plot(tmp_path):
    expect_error(write(tmp_path, "padded.raw", TRAN.read_bytes() + b"\n"), "bytes after plot 1")
    expect_error(write(tmp_path, "zeros.raw", AC.read_bytes() + bytes(16)), "bytes after plot 1")


def test_garbled_second_plot(tmp_path):
    ac = AC.read_bytes().replace(b"No. Variables: 2", b"No Variables: 2")
    expect_error(write(tmp_path, "second.raw", TRAN.read_bytes() + ac), "plot 2")


def test_empty_and_absent_files(tmp_path):
    expect_error(write(tmp_path, "empty.raw", b""), "empty")
    expect_error(tmp_path / "absent.raw", "cannot read")
