"""Raw file reader tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from measure.raw import RawFileError, read_last_plot, read_raw

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "rc_filter.cir"
RESISTANCE = 1e3
CAPACITANCE = 10e-12
PLOTNAMES = ["AC Analysis", "Operating Point", "Transient Analysis"]
TRANSIENT_POINTS = 67


def run_ngspice(directory, filetype):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH, and the raw file tests need it")

    # Simulate the deck into a raw file
    # The -D option sets an ngspice variable, the same as set filetype=... in a control block.
    raw = directory / f"rc_filter_{filetype}.raw"
    command = [
        executable,
        "-n",
        "-b",
        "-D",
        f"filetype={filetype}",
        "-D",
        "num_threads=1",
        "-r",
        str(raw),
        str(DECK),
    ]
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    if result.returncode != 0 or not raw.exists():
        pytest.fail(f"ngspice failed on {DECK.name} with {filetype} output:\n{result.stdout}\n{result.stderr}")
    print(f"simulated {DECK.name} into {raw.name}, {raw.stat().st_size} bytes")
    return raw


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    directory = tmp_path_factory.mktemp("raw")
    return {filetype: run_ngspice(directory, filetype) for filetype in ("binary", "ascii")}


def damaged_copy(source, directory, content):
    path = Path(directory) / f"damaged_{source.name}"
    path.write_bytes(content)
    return path


def overwrite(content, old, new):
    # Replace bytes in place, keeping the length
    assert len(old) == len(new)
    position = content.index(old)
    return content[:position] + new + content[position + len(new):]


def step_response(time):
    # Answer the RC filter to a 1 ns ramp starting at 1 ns
    tau = RESISTANCE * CAPACITANCE
    rise = 1e-9
    ramp = numpy.clip(time - 1e-9, 0.0, rise)
    during = (ramp - tau * (1 - numpy.exp(-ramp / tau))) / rise
    after = numpy.clip(time - 2e-9, 0.0, None)
    return during * numpy.exp(-after / tau) + (1 - numpy.exp(-after / tau))


def test_binary_and_ascii_hold_the_same_plots(raw_files):
    binary = raw_files["binary"].read_bytes()
    ascii_text = raw_files["ascii"].read_bytes()
    assert binary.count(b"\nBinary:\n") == 3 and b"Values:" not in binary
    assert ascii_text.count(b"\nValues:\n") == 3 and b"Binary:" not in ascii_text

    # Compare every variable of every plot
    binary_plots = read_raw(raw_files["binary"])
    ascii_plots = read_raw(raw_files["ascii"])
    assert [plot.plotname for plot in binary_plots] == PLOTNAMES
    assert [plot.plotname for plot in ascii_plots] == PLOTNAMES
    for binary_plot, ascii_plot in zip(binary_plots, ascii_plots):
        assert binary_plot.names == ascii_plot.names
        assert binary_plot.title == ascii_plot.title == "rc filter for the raw file tests"
        for name in binary_plot.names:
            first, second = binary_plot.data[name], ascii_plot.data[name]
            assert first.dtype == second.dtype
            assert numpy.allclose(first, second, rtol=1e-14, atol=0.0), (binary_plot.plotname, name)
        print(f"{binary_plot.plotname}: {', '.join(binary_plot.names)} agree in both formats")


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_known_answers_of_the_rc_filter(raw_files, filetype):
    sweep, operating, transient = read_raw(raw_files[filetype])
    print(f"{filetype}: {sweep}, {operating}, {transient}")

    # Check the operating point
    assert operating.plotname == "Operating Point"
    assert operating["v(out)"].shape == (1,)
    assert operating["v(out)"][0] == pytest.approx(0.5, rel=1e-9)
    assert operating["i(v1)"][0] == pytest.approx(0.0, abs=1e-15)

    # Check the AC sweep against the single pole
    frequency = sweep["frequency"]
    assert sweep.plotname == "AC Analysis"
    assert frequency.dtype == numpy.float64
    assert numpy.allclose(frequency, 10.0 ** numpy.arange(6.0, 9.01, 0.5), rtol=1e-12)
    expected = 1.0 / (1.0 + 2j * math.pi * frequency * RESISTANCE * CAPACITANCE)
    assert numpy.allclose(sweep["v(out)"], expected, rtol=1e-9)

    # Check the transient against the ramp response
    time = transient["time"]
    assert transient.plotname == "Transient Analysis"
    assert time.size == TRANSIENT_POINTS
    assert time[0] == 0.0 and time[-1] == pytest.approx(20e-9, rel=1e-12)
    assert numpy.all(numpy.diff(time) > 0)
    error = numpy.max(numpy.abs(transient["v(out)"] - step_response(time)))
    print(f"{filetype}: largest transient error {error:.2e} V")
    assert error < 5e-4


def test_names_are_case_insensitive_in_both_forms(raw_files):
    transient = read_last_plot(raw_files["binary"])
    column = transient.data["v(out)"]
    for name in ("v(out)", "V(OUT)", "out", "OUT", " Out "):
        assert transient[name] is column, name
    assert transient["I(V1)"] is transient.data["i(v1)"]
    assert "v(in)" in transient and "in" in transient and "v(nowhere)" not in transient
    with pytest.raises(KeyError, match="nowhere"):
        transient["nowhere"]
    print(f"lookups agree on {transient.names}")


def test_last_plot_is_the_transient(raw_files):
    for filetype, path in raw_files.items():
        plot = read_last_plot(path)
        assert plot.plotname == "Transient Analysis"
        assert plot.names == ["time", "v(in)", "v(out)", "i(v1)"]
        assert all(plot.data[name].dtype == numpy.float64 for name in plot.names)
        print(f"{filetype}: last plot is {plot}")


def test_ac_plot_reads_as_complex(raw_files):
    for filetype, path in raw_files.items():
        sweep = read_raw(path)[0]
        assert sweep.is_complex and sweep.flags == ["complex"]
        assert sweep.types == ["frequency", "voltage", "voltage", "current"]
        for name in ("v(in)", "v(out)", "i(v1)"):
            assert sweep[name].dtype == numpy.complex128
        assert numpy.all(sweep["v(out)"].imag < 0)
        print(f"{filetype}: {sweep} is complex")


def test_truncated_binary_data_names_the_points(raw_files, tmp_path):
    content = raw_files["binary"].read_bytes()
    data_start = content.rindex(b"\nBinary:\n") + len(b"\nBinary:\n")

    # Cut the transient after 40 points and a part of the 41st
    cut = damaged_copy(raw_files["binary"], tmp_path, content[: data_start + 40 * 4 * 8 + 13])
    with pytest.raises(RawFileError) as caught:
        read_raw(cut)
    message = str(caught.value)
    print(f"truncated binary: {message}")
    assert message.startswith(f"{cut}: ")
    assert "binary data of plot 3 (Transient Analysis) ends after 40 of 67 points" in message


@pytest.mark.parametrize(
    "marker, expected",
    [
        (b"No. Points:", "file ends inside the header of plot 3"),
        (b"\t2\tv(out)", r"file ends inside the header of plot 3 \(Transient Analysis\)"),
        (b"Binary:", r"file ends inside the header of plot 3 \(Transient Analysis\)"),
    ],
)
def test_truncated_binary_header(raw_files, tmp_path, marker, expected):
    content = raw_files["binary"].read_bytes()
    position = content.rindex(marker) + 3
    cut = damaged_copy(raw_files["binary"], tmp_path, content[:position])
    with pytest.raises(RawFileError, match=expected) as caught:
        read_raw(cut)
    print(f"truncated header at {marker!r}: {caught.value}")


def test_truncated_ascii_values_name_the_points(raw_files, tmp_path):
    content = raw_files["ascii"].read_bytes()
    values_start = content.rindex(b"\nValues:\n")
    position = content.index(b"\n25\t", values_start) + 1
    cut = damaged_copy(raw_files["ascii"], tmp_path, content[:position])
    with pytest.raises(RawFileError) as caught:
        read_raw(cut)
    message = str(caught.value)
    print(f"truncated ASCII: {message}")
    assert message.startswith(f"{cut}: ")
    assert "ASCII values of plot 3 (Transient Analysis) end after 25 of 67 points" in message


def test_ascii_file_cut_inside_its_last_value(raw_files, tmp_path):
    content = raw_files["ascii"].read_bytes().rstrip()
    cut = damaged_copy(raw_files["ascii"], tmp_path, content[:-6])
    with pytest.raises(RawFileError, match="end after 66 of 67 points") as caught:
        read_raw(cut)
    print(f"last value cut short: {caught.value}")


@pytest.mark.parametrize(
    "old, new, expected",
    [
        (b"No. Variables: 4", b"No. Variables: #", "not a whole number"),
        (b"No. Points: 67", b"No. Points: 6?", "not a whole number"),
        (b"Flags: real", b"Flags: r#@l", "not real or complex"),
        (b"Plotname: Transient", b"Plot%ame: Transient", "unknown header line"),
        (b"No. Points: 67", b"No. Points; 67", "cannot be parsed"),
        (b"\t2\tv(out)\tvoltage", b"\t#\tv(out)\tvoltage", "variable line 2"),
        (b"\t3\ti(v1)\tcurrent", b"\t3\ti(v1)\x00\x00\x00\x00\x00\x00\x00\x00", "variable line 3"),
        (b"Binary:\n", b"Bin#ry:\n", "where Binary: or Values: belongs"),
        (b"Title: rc filter", b"Tit\xffe: rc filter", "do not begin a plot"),
    ],
)
def test_garbled_binary_header(raw_files, tmp_path, old, new, expected):
    content = raw_files["binary"].read_bytes()

    # Garble the transient plot header in place
    header = content.rindex(b"Title:")
    garbled = content[:header] + overwrite(content[header:], old, new)
    path = damaged_copy(raw_files["binary"], tmp_path, garbled)
    with pytest.raises(RawFileError, match=expected) as caught:
        read_raw(path)
    assert str(caught.value).startswith(f"{path}: ")
    print(f"{old!r} -> {new!r}: {caught.value}")


def test_fewer_points_in_the_header_than_in_the_data(raw_files, tmp_path):
    content = raw_files["binary"].read_bytes()
    header = content.index(b"Plotname: Operating Point")
    garbled = content[:header] + overwrite(content[header:], b"No. Points: 1", b"No. Points: 0")
    path = damaged_copy(raw_files["binary"], tmp_path, garbled)
    with pytest.raises(RawFileError, match="after plot 2") as caught:
        read_raw(path)
    print(f"short point count: {caught.value}")


def ascii_value_span(content, plot, point, variable):
    # Locate one value of an ASCII plot
    values_start = 0
    for _ in range(plot):
        values_start = content.index(b"\nValues:\n", values_start + 1)
    line_start = content.index(b"\n" + str(point).encode() + b"\t", values_start) + 1
    for _ in range(variable):
        line_start = content.index(b"\n", line_start) + 1
    line_end = content.index(b"\n", line_start)
    token = content[line_start:line_end].split()[-1]
    start = content.index(token, line_start)
    return start, start + len(token)


@pytest.mark.parametrize(
    "plot, point, variable, filler, expected",
    [
        (3, 10, 2, b"x", "point 10, variable v(out): 'xxxxx"),
        (3, 0, 3, b"-", "point 0, variable i(v1)"),
        (1, 4, 2, b"7", "is not a complex pair"),
    ],
)
def test_non_numbers_in_ascii_values(raw_files, tmp_path, plot, point, variable, filler, expected):
    content = raw_files["ascii"].read_bytes()
    start, end = ascii_value_span(content, plot, point, variable)

    # Overwrite the value with filler bytes
    garbled = content[:start] + filler * (end - start) + content[end:]
    path = damaged_copy(raw_files["ascii"], tmp_path, garbled)
    with pytest.raises(RawFileError, match=expected.replace("(", r"\(").replace(")", r"\)")) as caught:
        read_raw(path)
    print(f"plot {plot}, point {point}, variable {variable}: {caught.value}")


def test_garbled_point_number(raw_files, tmp_path):
    content = raw_files["ascii"].read_bytes()
    values_start = content.rindex(b"\nValues:\n")
    position = content.index(b"\n31\t", values_start) + 1
    garbled = content[:position] + b"3x" + content[position + 2:]
    path = damaged_copy(raw_files["ascii"], tmp_path, garbled)
    with pytest.raises(RawFileError, match="where point number 31 belongs") as caught:
        read_raw(path)
    print(f"point number: {caught.value}")


def test_missing_empty_and_plotless_files(tmp_path):
    missing = tmp_path / "missing.raw"
    with pytest.raises(RawFileError, match="missing.raw: cannot be read"):
        read_raw(missing)

    # Try an empty file and a text file
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"\n\n")
    with pytest.raises(RawFileError, match="empty.raw: holds no plot"):
        read_raw(empty)
    text = tmp_path / "text.raw"
    text.write_bytes(b"Circuit: rc filter\nDoing analysis at TEMP = 27\n")
    with pytest.raises(RawFileError, match="do not begin a plot"):
        read_raw(text)
    assert issubclass(RawFileError, ValueError)
    print("missing, empty and plotless files raise RawFileError")
