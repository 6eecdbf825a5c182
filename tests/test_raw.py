# Raw file reader tests

from pathlib import Path

import numpy as np
import pytest

from chipnotchmixer.raw import MissingVectorError, RawFileError, load, read, spice_number

# raw files written by conftest.py from the decks in tests/cases
CASES = Path(__file__).resolve().parents[1] / "build" / "cases"
RESISTANCE = 1e3
CAPACITANCE = 1e-12


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_both_plots_are_read(kind):
    plots = read(CASES / f"raw_probe_{kind}.raw")
    print(f"{kind}: {[(plot.name, plot.names, len(plot)) for plot in plots]}")

    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.complex for plot in plots] == [False, True]
    assert plots[0].names == ["time", "v(a)", "v(b)"]
    assert plots[1].names == ["frequency", "v(b)", "i(va)"]
    assert len(plots[0]) > 40 and len(plots[1]) == 21


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_transient_holds_the_source(kind):
    transient = read(CASES / f"raw_probe_{kind}.raw")[0]
    time = transient["time"]

    assert time.dtype == float and np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(2e-9)
    np.testing.assert_allclose(transient["v(a)"], np.sin(2 * np.pi * 1e9 * time), rtol=0, atol=1e-12)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_holds_the_rc_response(kind):
    ac = read(CASES / f"raw_probe_{kind}.raw")[1]
    frequency = ac["frequency"]
    expected = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)

    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    np.testing.assert_allclose(ac["v(b)"], expected, rtol=1e-9, atol=1e-15)

    # Check the sign of the source current, which ngspice counts into the + node
    np.testing.assert_allclose(ac["i(va)"], -(1 - expected) / RESISTANCE, rtol=1e-9, atol=1e-18)


def test_binary_and_ascii_agree():
    for binary, ascii in zip(read(CASES / "raw_probe_binary.raw"), read(CASES / "raw_probe_ascii.raw")):
        assert binary.names == ascii.names
        for name in binary.names:
            np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-300)


def test_names_ignore_case():
    plot = load(CASES / "raw_probe_binary.raw", "TIME", "V(A)")

    assert plot.name == "Transient Analysis"
    assert plot["v(b)"] is plot["V( B )"]
    assert plot["a"] is plot["v(a)"]
    assert "V(A)" in plot and "v(c)" not in plot


def test_load_needs_one_plot():
    with pytest.raises(MissingVectorError, match="2 plots hold v\\(b\\)"):
        load(CASES / "raw_probe_binary.raw", "v(b)")
    assert load(CASES / "raw_probe_binary.raw", "frequency", "v(b)").complex


def test_missing_vector_is_named():
    with pytest.raises(MissingVectorError, match="v\\(if_p\\)"):
        load(CASES / "raw_probe_binary.raw", "time", "v(if_p)")
    with pytest.raises(MissingVectorError, match="v\\(rf_n\\)"):
        load(CASES / "iip3_level1.raw", "time", "v(rf_n)")
    with pytest.raises(MissingVectorError, match="no vector v\\(c\\)"):
        read(CASES / "raw_probe_binary.raw")[0]["v(c)"]


def test_missing_file_is_named(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.raw"):
        read(tmp_path / "absent.raw")


def test_committed_truncated_copy_fails():
    with pytest.raises(RawFileError, match="cut short"):
        read(CASES / "raw_probe_truncated.raw")


def _edit(source, old, new, count=1):
    data = (CASES / source).read_bytes()
    assert old in data
    return data.replace(old, new, count)


def _points(source):
    return str(len(read(CASES / source)[0])).encode()


GARBLED = {
    "empty file": lambda: b"\n\n",
    "text that is no raw file": lambda: b"* a deck, not a raw file\nr1 a 0 1k\n",
    "misspelt title": lambda: _edit("raw_probe_binary.raw", b"Title:", b"Tilte:"),
    "header line without a key": lambda: _edit("raw_probe_ascii.raw", b"Flags: real", b"Flags real"),
    "unknown flags": lambda: _edit("raw_probe_binary.raw", b"Flags: real", b"Flags: reel"),
    "no point count": lambda: _edit("raw_probe_binary.raw", b"No. Points:", b"No. Pts:"),
    "point count not a number": lambda: _edit("raw_probe_ascii.raw", b"No. Points: ", b"No. Points: x"),
    "one variable too many": lambda: _edit("raw_probe_binary.raw", b"No. Variables: 3", b"No. Variables: 4"),
    "one variable too few": lambda: _edit("raw_probe_ascii.raw", b"No. Variables: 3", b"No. Variables: 2"),
    "variable out of order": lambda: _edit("raw_probe_binary.raw", b"\t1\tv(a)", b"\t2\tv(a)"),
    "binary, one point too many": lambda: _edit(
        "raw_probe_binary.raw", b"No. Points: " + _points("raw_probe_binary.raw"),
        b"No. Points: " + str(int(_points("raw_probe_binary.raw")) + 1).encode()),
    "binary, one point too few": lambda: _edit(
        "raw_probe_binary.raw", b"No. Points: " + _points("raw_probe_binary.raw"),
        b"No. Points: " + str(int(_points("raw_probe_binary.raw")) - 1).encode()),
    "ascii, one point too many": lambda: _edit(
        "raw_probe_ascii.raw", b"No. Points: " + _points("raw_probe_ascii.raw"),
        b"No. Points: " + str(int(_points("raw_probe_ascii.raw")) + 1).encode()),
    "ascii, point index skipped": lambda: _edit("raw_probe_ascii.raw", b"\n 3\t", b"\n 4\t"),
    "ascii, unparsable number": lambda: _edit("raw_probe_ascii.raw", b"e-03\n", b"e-O3\n"),
    "ascii, half a complex value": lambda: _edit("raw_probe_ascii.raw", b",0.000000000000000e+00\n", b"\n"),
    "ascii, cut short": lambda: (CASES / "raw_probe_ascii.raw").read_bytes()[:2000],
    "binary, stray bytes at the end": lambda: (CASES / "raw_probe_binary.raw").read_bytes() + b"\x01\x02\x03",
    "binary, not a number": lambda: _nan_in_binary(),
}


def _nan_in_binary():
    data = bytearray((CASES / "raw_probe_binary.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = np.array([np.nan]).tobytes()
    return bytes(data)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, case):
    path = tmp_path / "garbled.raw"
    path.write_bytes(GARBLED[case]())

    with pytest.raises(RawFileError) as failure:
        read(path)
    print(f"{case}: {failure.value}")
    assert str(path) in str(failure.value)


@pytest.mark.parametrize(
    "text, value",
    [("12n", 12e-9), ("40ns", 40e-9), ("1meg", 1e6), ("2.5G", 2.5e9), ("-30", -30), ("1e-9", 1e-9), ("3m", 3e-3), (".5u", 5e-7)],
)
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n12", "1.2.3", "twelve"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)
