# Trim code tests

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "codes"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import blocks  # noqa: E402
import datasheet  # noqa: E402
from chipnotchmixer.codes import CodeError, code_text, least_code, parse_code, read_codes, write_codes  # noqa: E402

TWINS = ("tt", "ss", "ff")
BAD = [
    ("decimal.spice", "code_tt, reads '5'"),
    ("twenty_one.spice", "code_ss, reads '21'"),
    ("letter.spice", "code_ss, reads '1O11'"),
    ("empty.spice", "gives no code for tt, ss, ff"),
]


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def project(tmp_path, case):
    """A folder laid out as the project, with a case as trim/codes.spice."""
    (tmp_path / "trim").mkdir()
    shutil.copy(CASES / case, tmp_path / "trim" / "codes.spice")
    return tmp_path / "trim" / "codes.spice"


# The written form

@pytest.mark.parametrize("code, text", [(0, "0000"), (2, "0010"), (5, "0101"), (11, "1011"), (15, "1111")])
def test_written_form_round_trips(code, text):
    assert code_text(code) == text
    assert parse_code(text, "test") == code


@pytest.mark.parametrize("code", [-1, 16, 21, 2.0, "5", True])
def test_only_a_4_bit_code_is_written(code):
    with pytest.raises(CodeError, match="not a 4-bit trim code"):
        code_text(code)


@pytest.mark.parametrize("text", ["1011 ", "101", "01011", "21", "1O11", "0x5", "", "-101"])
def test_only_four_binary_digits_are_read(text):
    with pytest.raises(CodeError, match="four binary digits"):
        parse_code(text, "test")


def test_committed_form_reads_as_binary(tmp_path):
    codes = read_codes(project(tmp_path, "committed.spice"), TWINS)

    # 1011 is code 11, never one thousand and eleven, nor its low four bits (0011)
    assert codes == {"tt": 5, "ss": 11, "ff": 2}


@pytest.mark.parametrize("case, words", BAD)
def test_bad_codes_file_names_the_file(tmp_path, case, words):
    path = project(tmp_path, case)

    with pytest.raises(CodeError, match="trim/codes.spice") as error:
        read_codes(path, TWINS)
    assert words in str(error.value)


@pytest.mark.parametrize("text, words", [
    (".param code_tt = 0101\n.param code_ss = 1011\n", "gives no code for ff"),
    (".param code_tt = 0101\n.param code_tt = 0110\n.param code_ss = 1011\n.param code_ff = 0010\n", "code_tt twice"),
    (".param code_tt = 0101\n.param code_ss = 1011\n.param code_ff = 0010\n.param code_xx = 0001\n", "xx"),
    (".param code_tt = 0101 code_ss = 1011\n.param code_ff = 0010\n", "line 1"),
    ("code_tt = 0101\n", "line 1"),
])
def test_garbled_codes_file_fails(tmp_path, text, words):
    path = tmp_path / "codes.spice"
    path.write_text(text)

    with pytest.raises(CodeError, match=words):
        read_codes(path, TWINS)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(CodeError, match="is missing"):
        read_codes(tmp_path / "trim" / "codes.spice", TWINS)


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "codes.spice"
    write_codes(path, "Trim codes", "a test", {"ff": 2, "tt": 5, "ss": 11}, TWINS)

    assert read_codes(path, TWINS) == {"tt": 5, "ss": 11, "ff": 2}
    assert ".param code_ss = 1011" in path.read_text().splitlines()


# The least code, as the trim and the trim yield pick it

def residuals(best):
    return {code: -5.0 - abs(code - best) - (30 if code == best else 0) for code in range(16)}


@pytest.mark.parametrize("best", [0, 3, 12, 15])
def test_least_code_in_either_order(best):
    values = residuals(best)
    assert least_code(values) == least_code(dict(reversed(list(values.items())))) == best


def test_least_code_takes_the_lower_of_equals():
    values = {code: 0.0 for code in range(16)}
    values[9] = values[4] = -20.0
    assert least_code(values) == least_code(dict(reversed(list(values.items())))) == 4


def test_least_code_refuses_a_missing_code_or_a_nan():
    values = residuals(6)
    del values[3]
    with pytest.raises(CodeError, match="all 16 codes"):
        least_code(values)
    with pytest.raises(CodeError, match="0101"):
        least_code({**residuals(6), 5: float("nan")})


# Every Python reader of trim/codes.spice

def header(tmp_path, trim_set):
    path = tmp_path / "header.spice"
    path.write_text(f"* corner\n.param vdd=1.8\n.param trim_set={trim_set}\n")
    return path


def test_blocks_take_the_twin_code(tmp_path):
    codes = project(tmp_path, "committed.spice")
    assert [blocks.corner_code(header(tmp_path, trim_set), codes) for trim_set in (0, 1, 2)] == [5, 11, 2]


@pytest.mark.parametrize("case, words", BAD)
def test_blocks_refuse_a_bad_codes_file(tmp_path, case, words):
    codes = project(tmp_path, case)
    with pytest.raises(CodeError, match="trim/codes.spice"):
        blocks.corner_code(header(tmp_path, 1), codes)


def test_trim_record_keeps_the_other_twins(tmp_path):
    trim = bench("trim")
    codes = project(tmp_path, "committed.spice")
    log = tmp_path / "search.log"
    log.write_text("code 0110 residual -20.00 dB\ncode = 6\nresidual_db = -20.00\nss code=0110 residual=-20.0 dB\n")

    trim.record("ss", log, codes)

    assert read_codes(codes, TWINS) == {"tt": 5, "ss": 6, "ff": 2}
    assert (tmp_path / "trim" / "ss.log").read_text().startswith("Run log of make trim CORNER=ss")


@pytest.mark.parametrize("case, words", BAD)
def test_trim_record_refuses_a_bad_codes_file(tmp_path, case, words):
    trim = bench("trim")
    codes = project(tmp_path, case)
    before = codes.read_text()
    log = tmp_path / "search.log"
    log.write_text("tt code=0101 residual=-23.9 dB\n")

    with pytest.raises(CodeError, match="trim/codes.spice"):
        trim.record("tt", log, codes)
    assert codes.read_text() == before


def test_trim_record_refuses_a_result_that_is_no_code(tmp_path):
    trim = bench("trim")
    codes = project(tmp_path, "committed.spice")
    log = tmp_path / "search.log"
    log.write_text("tt code=21 residual=-23.9 dB\n")

    with pytest.raises(CodeError, match="'21'"):
        trim.record("tt", log, codes)


@pytest.mark.parametrize("case, words", BAD)
def test_datasheet_refuses_a_bad_codes_file(tmp_path, monkeypatch, case, words):
    monkeypatch.setattr(datasheet, "CODES", project(tmp_path, case))

    with pytest.raises(datasheet.RecordError, match="trim/codes.spice"):
        datasheet.corner_table(datasheet.LIMITS)


def test_datasheet_gives_the_codes_in_their_written_form(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CODES", project(tmp_path, "committed.spice"))

    rows, codes = datasheet.corner_table(datasheet.LIMITS)

    assert codes["ss_hot"] == 11
    assert [row[-1] for row in rows] == ["0101", "1011", "1011", "0010", "0010"]


# The bench fixture in ngspice

def fixture(tmp_path, case, trim_set=0):
    """Run the fixture around a stand-in macro with a case as its codes file."""
    project(tmp_path, case)
    folder = tmp_path / "benches"
    folder.mkdir()
    for name in ("fixture.spice", "harness.spice", "trim_pins.spice"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    deck = (CASES / "fixture_pins.sp").read_text().replace(".control", f".param trim_set = {trim_set}\n.control", 1)
    (folder / "probe.sp").write_text(deck)
    print(f"ngspice on the fixture with {case}, trim_set {trim_set}", flush=True)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    done.output = done.stdout + done.stderr
    print(done.output[-1500:])
    return done


@pytest.mark.parametrize("trim_set, pins", [(0, "101"), (1, "1011"), (2, "10")])
def test_fixture_drives_the_twin_code(tmp_path, trim_set, pins):
    done = fixture(tmp_path, "committed.spice", trim_set)

    assert done.returncode == 0
    assert f"pins = {pins}\n" in done.output


@pytest.mark.parametrize("case, words", [
    ("decimal.spice", "trim/codes.spice gives code_tt as 5,"),
    ("twenty_one.spice", "trim/codes.spice gives code_ss as 21,"),
    ("empty.spice", "trim/codes.spice gives code_tt as -1,"),
])
def test_fixture_stops_on_a_bad_code(tmp_path, case, words):
    done = fixture(tmp_path, case)

    assert done.returncode != 0
    assert "Error: " + words in done.output
    assert "pins =" not in done.output


def test_fixture_stops_on_a_letter(tmp_path):
    # ngspice itself stops on the letter and quotes the line, so the fixture's own check never runs
    done = fixture(tmp_path, "letter.spice")

    assert done.returncode != 0
    assert "code_ss=1o11" in done.output
    assert "pins =" not in done.output
