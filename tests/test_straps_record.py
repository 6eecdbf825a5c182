# Straps figures record

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import straps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet" / "straps.csv"
NAMES = ("offset_mhz", "ir_db", "gain_db", "quad_ma")


def figures(tt, ss_hot):
    return {"tt": dict(zip(NAMES, tt)), "ss_hot": dict(zip(NAMES, ss_hot))}


# Known runs: pin_right_n is the worst pin, 5 ohm at it lifts the quad current at ss_hot
# to 2.31 mA, and the supplies keep the rows at every step
RECORD = {
    "ground": {
        "pin_bottom": figures((3.0, 38.3, 17.6, 2.05), (4.0, 45.4, 18.84, 2.15)),
        "pin_left": figures((3.0, 38.25, 17.58, 2.046), (4.0, 45.35, 18.84, 2.139)),
        "pin_right_n": figures((3.5, 38.2, 17.64, 2.075), (4.0, 45.3, 18.86, 2.164)),
        "pin_right_p": figures((3.5, 38.21, 17.64, 2.075), (4.0, 45.5, 18.86, 2.164)),
        "pin_top": figures((3.0, 38.3, 17.6, 2.055), (4.0, 45.4, 18.84, 2.147)),
    },
    "worst": "pin_right_n",
    "ground_steps": [
        (2, figures((3.5, 38.4, 17.7, 2.12), (4.0, 45.0, 18.88, 2.21))),
        (5, figures((3.5, 38.6, 17.8, 2.19), (4.0, 44.7, 18.9, 2.31))),
    ],
    "supply": figures((3.0, 38.1, 17.63, 2.089), (4.0, 46.0, 18.83, 2.175)),
    "supply_steps": [
        (10, figures((3.0, 38.1, 17.6, 2.081), (4.0, 46.1, 18.77, 2.166))),
        (30, figures((3.0, 38.1, 17.56, 2.072), (4.0, 46.2, 18.59, 2.156))),
    ],
    "supply_pins": ["pin_bottom", "pin_top"],
}


def test_writes_the_known_figures(tmp_path):
    path = tmp_path / "straps.csv"
    straps.write_figures(RECORD, path)
    lines = path.read_text().splitlines()
    print("\n".join(lines))

    assert lines[0].startswith("# Written by layout/straps.py (make straps) from the extracted core")
    assert lines[1] == ",".join(straps.FIGURE_COLUMNS)
    assert "alone,vss,pin_left,0,tt,3.00,38.25,17.580,2.0460,yes," in lines
    assert "ground_step,vss,pin_right_n,0,ss_hot,4.00,45.30,18.860,2.1640,yes," in lines
    assert "ground_step,vss,pin_right_n,5,ss_hot,4.00,44.70,18.900,2.3100,no,quad_ma" in lines
    assert "ground_step,vss,pin_right_n,5,tt,3.50,38.60,17.800,2.1900,yes," in lines
    assert "supply_step,vdd vdd_if,pin_bottom pin_top,0,tt,3.00,38.10,17.630,2.0890,yes," in lines
    assert lines[-2] == "ground_largest,vss,pin_right_n,2,,,,,,yes,quad_ma"
    assert lines[-1] == "supply_largest,vdd vdd_if,pin_bottom pin_top,30,,,,,,yes,"
    assert len(lines) == 2 + 5 * 2 + 3 * 2 + 3 * 2 + 2


def test_case_record_holds_the_writers_lines(tmp_path):
    path = tmp_path / "straps.csv"
    straps.write_figures(RECORD, path)

    written = path.read_text().splitlines()[1:]
    case = [line for line in CASE.read_text().splitlines() if not line.startswith("#")]
    assert case == written


def test_largest_when_the_first_step_misses():
    steps = [(0, figures((3.0, 38.0, 17.6, 2.0), (30.0, 45.0, 18.8, 2.1))),
             (1, figures((3.0, 38.0, 17.6, 2.0), (31.0, 45.0, 18.8, 2.1)))]

    assert straps.largest(steps) == (None, ["offset_mhz"])


def test_largest_names_every_row_missed_at_the_next_step():
    steps = [(0, figures((3.0, 38.0, 17.6, 2.0), (4.0, 45.0, 18.8, 2.1))),
             (4, figures((3.0, 19.0, 17.6, 2.0), (4.0, 45.0, 18.8, 2.4)))]

    assert straps.largest(steps) == (0, ["ir_db", "quad_ma"])


def test_largest_when_every_step_keeps():
    steps = [(0, figures((3.0, 38.0, 17.6, 2.0), (4.0, 45.0, 18.8, 2.1))),
             (3, figures((3.0, 38.0, 17.6, 2.0), (4.0, 45.0, 18.8, 2.2)))]

    assert straps.largest(steps) == (3, [])


def test_missing_corner_stops_the_writer(tmp_path):
    broken = dict(RECORD, supply={"tt": RECORD["supply"]["tt"]})
    path = tmp_path / "straps.csv"

    with pytest.raises(KeyError, match="ss_hot"):
        straps.write_figures(broken, path)
    assert not path.exists()
