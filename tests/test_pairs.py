# Pair capacitance tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pairs  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pairs_core.spice"


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "pairs.py"), str(path)], capture_output=True, text=True)


def test_known_pair_capacitance():
    table = pairs.pair_table(pairs.wiring(CASE.read_text()))
    print(table)

    assert table["lo"]["p"] == pytest.approx((10.0, 30.0))
    assert table["lo"]["n"] == pytest.approx((10.15, 30.15))
    assert table["gate"]["p"] == pytest.approx((40.0, 60.0))
    assert table["gate"]["n"] == pytest.approx((40.0, 72.0))
    assert table["b"]["n"] == pytest.approx((5.0, 5.0))


@pytest.mark.parametrize("first, second, expected", [
    (10.0, 10.15, True), (10.15, 10.0, True),
    (60.0, 72.0, False), (72.0, 60.0, False),
    (0.5, 1.2, True), (1.2, 0.5, True),
    (100.0, 102.5, False), (102.5, 100.0, False),
])
def test_agreement_in_both_orders(first, second, expected):
    assert pairs.agree(first, second) is expected


def test_command_names_the_pair_apart():
    done = run(CASE)
    print(done.stdout, done.stderr)

    assert done.returncode == 1
    assert "not gate" in done.stdout
    assert "lo " in done.stdout and "within" in done.stdout.splitlines()[1]


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path / "none.spice")

    assert done.returncode == 1
    assert "Error: pairs" in done.stderr


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Cw4 gate_p vss 4e-14", "Cw4 gate_p vss 4x-14"))
    done = run(garbled)

    assert done.returncode == 1
    assert "Error: pairs" in done.stderr


def test_missing_port_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text(CASE.read_text().replace(" lo_n\n", "\n"))
    done = run(cut)

    assert done.returncode == 1
    assert "lo_n" in done.stderr
