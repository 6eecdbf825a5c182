# Crossings record reader tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

import crossings  # noqa: E402
from crossings import RunError, check_rows, held, limit, load_config, results  # noqa: E402

NAME = "chipnotchmixer-crossings"
CORNER = "ss_hot_lowrc"
_, _, ROWS = load_config()
ABOUT = {row["name"]: row["about"] for row in ROWS}

VALUES = "row,where,value,unit,netlist\nnotch,ss_hot_lowrc,39.0,MHz,configured\nnotch_headroom,ss_hot_lowrc,0.48881,V,configured\n"
TABLE = f"""| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| {ABOUT['notch']} | at most 25 | 39 | MHz | ss_hot_lowrc | 39 | 39 | missed |
| {ABOUT['notch_headroom']} | at least 0.35 | 0.48881 | V | ss_hot_lowrc | 0.48881 | 0.48881 | met |
"""
RUN_LOG = """Circuit: * run at ss_hot_lowrc
b_stopped_v = 0.48881
fnull               =  1.514000e+09 at=  1.514000e+09
fnull_mhz = 1514
offset_mhz = 39
"""


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A project root holding the notch run of one crossing, as signoff sim leaves it."""
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    spec = crossings.spec_folder(NAME, "notch")
    run = crossings.run_folder(NAME, "notch", CORNER)
    run.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    (run / "run.log").write_text(RUN_LOG)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new))


def test_reads_figures_and_verdicts(root):
    figures, verdicts = results(NAME, "notch", CORNER, ROWS, 1)

    assert figures == {"b_stopped_v": 0.48881, "fnull_mhz": 1514, "offset_mhz": 39}
    assert verdicts == {"notch": "missed", "notch_headroom": "met"}


def test_row_values_come_from_the_values_file(root):
    edit(crossings.spec_folder(NAME, "notch") / "values.csv", "notch,ss_hot_lowrc,39.0", "notch,ss_hot_lowrc,38.5")

    figures, _ = results(NAME, "notch", CORNER, ROWS, 1)

    assert figures["offset_mhz"] == 38.5


def test_reads_the_trim_result(root):
    folder = crossings.run_folder(NAME, "trim", "ff_hot_1v62")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim: ff_hot_1v62 at 27.0 C\ncode 0010 residual -24.70 dB\ncode = 2\nresidual_db = -24.7\n")

    figures, verdicts = results(NAME, "trim", "ff_hot_1v62", ROWS, 0)

    assert figures == {"code": 2, "residual_db": -24.7}
    assert verdicts == {}


@pytest.mark.parametrize("name, old, new, returncode, words", [
    ("values.csv", "39.0,MHz", "nan,MHz", 1, "row notch is nan"),
    ("values.csv", "39.0,MHz", "39 MHz,MHz", 1, "not a number"),
    ("values.csv", "notch,ss_hot_lowrc,39.0", "notch,ss_cold_typrc,39.0", 1, "not at ss_hot_lowrc"),
    ("values.csv", "row,where,value", "row,place,value", 1, "columns"),
    ("values.csv", "notch_headroom,ss_hot_lowrc,0.48881,V,configured\n", "", 1, "no value for row notch_headroom"),
    ("table.md", "| missed |", "| not measured |", 1, "row notch is not measured"),
    ("table.md", ABOUT["notch"], "Notch offset", 1, "does not hold"),
    ("table.md", "| Row |", "| Name |", 1, "header"),
    ("run.log", "fnull_mhz = 1514\n", "", 1, "no value for fnull_mhz"),
    ("run.log", "fnull_mhz = 1514\n", "fnull_mhz = 1514\nfnull_mhz = 1515\n", 1, "twice"),
    ("run.log", "fnull_mhz = 1514", "fnull_mhz = inf", 1, "fnull_mhz as inf"),
    ("run.log", "", "", 0, "exited with 0"),
    ("table.md", "| missed |", "| met |", 1, "exited with 1"),
    ("run.log", "", "", 2, "exited with 2"),
])
def test_refuses_a_broken_run(root, name, old, new, returncode, words):
    folder = crossings.run_folder(NAME, "notch", CORNER) if name.endswith(".log") else crossings.spec_folder(NAME, "notch")
    if old:
        edit(folder / name, old, new)

    with pytest.raises(RunError, match=words):
        results(NAME, "notch", CORNER, ROWS, returncode)


def test_missing_post_log_fails_where_the_bench_has_a_post(root, monkeypatch):
    monkeypatch.setattr(crossings, "has_post", lambda bench: True)

    with pytest.raises(RunError, match="post.log is missing"):
        results(NAME, "notch", CORNER, ROWS, 1)

    (crossings.run_folder(NAME, "notch", CORNER) / "post.log").write_text("")
    figures, _ = results(NAME, "notch", CORNER, ROWS, 1)
    assert figures["fnull_mhz"] == 1514


def test_posts_follow_the_configuration():
    assert crossings.has_post("conversion")
    assert not crossings.has_post("notch")


@pytest.mark.parametrize("name", ["values.csv", "table.md", "run.log"])
def test_refuses_a_missing_file(root, name):
    folder = crossings.run_folder(NAME, "notch", CORNER) if name.endswith(".log") else crossings.spec_folder(NAME, "notch")
    (folder / name).unlink()

    with pytest.raises(RunError, match="is missing"):
        results(NAME, "notch", CORNER, ROWS, 1)


def test_holds_rows_by_corner_and_samples():
    assert held({"name": "notch"}, "ss_hot_lowrc") == (True, "")
    assert held({"name": "power", "corners": ["tt"]}, "ss_hot_lowrc") == (False, "held at tt only")
    assert held({"name": "image_rejection_mismatch", "samples": 8}, "ss_hot_lowrc")[0] is False


def test_writes_limits():
    assert limit({"min": 1.7, "max": 2.3, "unit": "mA"}) == "1.7 to 2.3 mA"
    assert limit({"min": 20, "unit": "dB"}) == "at least 20 dB"
    assert limit({"max": 25, "unit": "MHz"}) == "at most 25 MHz"


def test_writes_the_trim_code_in_its_written_form():
    assert crossings.shown("trim", "code", 11) == "1011"
    assert crossings.shown("notch", "offset_mhz", 11) == "11"


def test_rows_equal_the_macro_rows():
    name, corners, rows = load_config()
    assert name == NAME
    assert [corner["name"] for corner in corners] == [
        "ss_cold_typrc", "ss_hot_typrc", "ff_hot_1v62", "ss_hot_lowrc", "ff_hot_highrc"]
    changed = [dict(row, max=30) if row["name"] == "notch" else row for row in rows]
    with pytest.raises(RunError, match="row notch"):
        check_rows(changed)
    with pytest.raises(RunError, match="row settling_b"):
        check_rows([row for row in rows if row["name"] != "settling_b"])


def test_rows_not_run_at_a_crossing_need_no_value(root):
    rows = ROWS + [{"name": "notch_samples", "figure": "notch.offset_mhz", "max": 25, "about": "samples", "samples": 8},
                   {"name": "notch_typical", "figure": "notch.offset_mhz", "max": 25, "about": "typical", "corners": ["tt"]}]

    figures, verdicts = results(NAME, "notch", CORNER, rows, 1)

    assert figures["offset_mhz"] == 39
    assert set(verdicts) == {"notch", "notch_headroom"}
