# Pin table tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pins  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pins_core.lef"


def rows_by_pin():
    width, height, found = pins.read_lef(CASE.read_text())
    return width, height, pins.table(width, height, found)


def test_size_and_edges_from_the_lower_left_corner():
    width, height, rows = rows_by_pin()
    print(rows)

    assert (width, height) == (200.0, 100.0)
    edges = [(row["pin"], row["edge"], float(row["position_um"]), float(row["width_um"]), float(row["depth_um"]))
             for row in rows]
    assert edges == [
        ("a_p", "top", 20.0, 20.0, 3.0),
        ("vss", "left", 50.0, 10.0, 4.0),
        ("vss", "right", 50.0, 4.0, 4.0),
        ("lo_n", "bottom", 151.0, 2.0, 6.0),
        ("gate_p", "inside", 100.5, 1.0, 1.0),
    ]


def test_command_writes_the_record(tmp_path):
    out = tmp_path / "pins.csv"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "pins.py"), str(CASE), "--out", str(out)],
                          capture_output=True, text=True)
    print(done.stderr)

    assert done.returncode == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Written by layout/pins.py")
    assert lines[2].split(",")[:3] == ["pin", "layer", "edge"]
    assert len(lines) == 3 + 5


@pytest.mark.parametrize("damage", [
    ("SIZE 200.000 BY 100.000 ;", ""),
    ("RECT 10.000 47.000 30.000 50.000 ;", "RECT 10.000 47.000 30.000 ;"),
    ("MACRO chipnotchmixer_core", "MACRO other_core"),
])
def test_garbled_lef_fails(tmp_path, damage):
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(CASE.read_text().replace(*damage))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "pins.py"), str(garbled), "--out", str(tmp_path / "pins.csv")],
                          capture_output=True, text=True)

    assert done.returncode == 1
    assert "Error: pins" in done.stderr
    assert not (tmp_path / "pins.csv").exists()


def test_missing_lef_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "pins.py"), str(tmp_path / "none.lef"), "--out", str(tmp_path / "pins.csv")],
                          capture_output=True, text=True)

    assert done.returncode == 1
    assert "Error: pins" in done.stderr
