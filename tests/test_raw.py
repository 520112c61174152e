"""ngspice raw reader on one run written in both formats."""

import pathlib

import numpy as np
import pytest

from horam.raw import RawError, normalise, read

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BINARY = CASES / "rc_step_binary.rawfile"
ASCII = CASES / "rc_step_ascii.rawfile"
NAMES = {"in", "xstage.mid", "out", "i(vin)"}


def test_names_are_normalised():
    assert normalise("v(xmacro.wl0)") == "xmacro.wl0"
    assert normalise("V(CLK)") == "clk"
    assert normalise("I(VVDD)") == "i(vvdd)"
    assert normalise("time") == "time"


@pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
def test_case_reads(path):
    time, vectors = read(path)
    print(f"{path.name}: {time.size} points, vectors {sorted(vectors)}")
    assert set(vectors) == NAMES
    assert time.size == 75
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9)

    # the pulse is at 1.2 V from 1.1 ns to 4.1 ns
    assert np.interp(2e-9, time, vectors["in"]) == pytest.approx(1.2)
    assert np.interp(8e-9, time, vectors["in"]) == pytest.approx(0.0)
    assert 0 < vectors["xstage.mid"].max() < 1.2
    assert vectors["out"].max() < vectors["xstage.mid"].max()


def test_binary_and_ascii_agree():
    binary_time, binary = read(BINARY)
    ascii_time, text = read(ASCII)
    assert binary_time == pytest.approx(ascii_time, rel=1e-14, abs=0)
    for name in NAMES:
        assert binary[name] == pytest.approx(text[name], rel=1e-14, abs=1e-30), name


@pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
def test_truncated_copy_fails(tmp_path, path):
    content = path.read_bytes()
    copy = tmp_path / path.name
    copy.write_bytes(content[:len(content) - 200])
    with pytest.raises(RawError, match="truncated"):
        read(copy)


@pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
def test_trailing_data_fails(tmp_path, path):
    copy = tmp_path / path.name
    copy.write_bytes(path.read_bytes() + path.read_bytes()[-80:])
    with pytest.raises(RawError, match="after the data block"):
        read(copy)


@pytest.mark.parametrize("field, garbled, reason", [
    (b"No. Points: 75", b"No. Points: seventy", "not a number"),
    (b"No. Variables: 5\n", b"", "no. variables"),
    (b"Flags: real", b"Flags: complex", "only real data"),
    (b"Plotname: Transient Analysis", b"Plotname: AC Analysis", "not a transient"),
    (b"\t4\ti(vin)\tcurrent\n", b"", "4 variables listed"),
    (b"\t2\tv(xstage.mid)", b"\t7\tv(xstage.mid)", "unreadable variable line"),
    (b"Binary:\n", b"Data:\n", "unreadable header line|no Binary"),
])
def test_garbled_header_fails(tmp_path, field, garbled, reason):
    content = BINARY.read_bytes()
    assert field in content
    copy = tmp_path / "garbled.rawfile"
    copy.write_bytes(content.replace(field, garbled, 1))
    with pytest.raises(RawError, match=reason):
        read(copy)


@pytest.mark.parametrize("offset, value, reason", [
    (2, "nan", "non-finite"),
    (3, "1.2.3", "unreadable number"),
])
def test_bad_value_fails(tmp_path, offset, value, reason):
    text = ASCII.read_text().splitlines(keepends=True)
    values = text.index("Values:\n")
    text[values + offset] = f"\t{value}\n"
    copy = tmp_path / "value.rawfile"
    copy.write_text("".join(text))
    with pytest.raises(RawError, match=reason):
        read(copy)


def test_single_point_fails(tmp_path):
    text = ASCII.read_text()
    head, values = text.split("Values:\n")
    first_point = values.split("\n\n")[0] + "\n"
    copy = tmp_path / "short.rawfile"
    copy.write_text(head.replace("No. Points: 75", "No. Points: 1") + "Values:\n" + first_point)
    with pytest.raises(RawError, match="at least 2"):
        read(copy)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="no such file"):
        read(tmp_path / "absent.raw")


def test_mislabelled_point_fails(tmp_path):
    text = ASCII.read_text().replace("\n 3\t", "\n 4\t", 1)
    copy = tmp_path / "label.rawfile"
    copy.write_text(text)
    with pytest.raises(RawError, match="point 3 is labelled '4'"):
        read(copy)
