# Trim search and notch sweep tests

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


trim = module("trim")
sweeps = module("sweeps")


# Trim search
def residuals(best, depth=-30.0):
    return {code: -5.0 - abs(code - best) + (depth if code == best else 0.0) for code in range(16)}


@pytest.mark.parametrize("best", [1, 7, 14])
def test_least_picks_the_deepest_code(best):
    assert trim.least(residuals(best)) == best


def test_least_ignores_the_order_of_the_codes():
    values = residuals(9)
    reversed_order = dict(reversed(list(values.items())))
    assert trim.least(values) == trim.least(reversed_order) == 9


@pytest.mark.parametrize("edge", [0, 15])
def test_least_fails_on_an_edge_code(edge):
    with pytest.raises(RuntimeError, match="edge code"):
        trim.least(residuals(edge))


def test_least_fails_on_a_missing_code():
    values = residuals(6)
    del values[3]
    with pytest.raises(ValueError, match="all 16 codes"):
        trim.least(values)


# Notch sweep
def write_code(folder, code, null, floor=1e-4, peak=(0.5, 0.8, 1.0)):
    """A V-shaped null at null Hz on the grid of the sweep deck, and three band points."""
    frequency = np.linspace(1.25e9, 1.75e9, 1001)
    magnitude = floor + np.abs(frequency - null) / 1e9
    np.savetxt(folder / f"notch_{code:04b}", np.column_stack([frequency, magnitude]))
    np.savetxt(folder / f"band_{code:04b}", np.column_stack([sweeps.BAND, peak]))


def test_figures_of_a_known_null(tmp_path):
    write_code(tmp_path, 3, 1.4605e9)
    row = sweeps.figures(tmp_path, 3)
    assert row["fnull_mhz"] == pytest.approx(1460.5)
    assert row["offset_mhz"] == pytest.approx(-14.5)
    assert row["depth_db"] == pytest.approx(20 * math.log10(0.8 / 1e-4), abs=0.01)
    image = 1e-4 + 14.5e6 / 1e9
    assert row["image_db"] == pytest.approx(20 * math.log10(0.8 / image), abs=0.01)
    # B over the 2 V differential drive
    assert row["b_1950_db"] == pytest.approx(20 * math.log10(0.25), abs=0.01)
    assert row["b_2100_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_figures_of_a_null_above_the_image(tmp_path):
    write_code(tmp_path, 5, 1.5e9)
    assert sweeps.figures(tmp_path, 5)["offset_mhz"] == pytest.approx(25.0)


def test_figures_without_a_null_in_the_window(tmp_path):
    write_code(tmp_path, 0, 1.2e9)
    assert math.isnan(sweeps.figures(tmp_path, 0)["fnull_mhz"])


def test_figures_fail_on_a_garbled_table(tmp_path):
    write_code(tmp_path, 2, 1.47e9)
    (tmp_path / "notch_0010").write_text("1.25e9 0.1\n1.2505e9 garbage\n")
    with pytest.raises(ValueError):
        sweeps.figures(tmp_path, 2)


def test_figures_fail_on_a_missing_table(tmp_path):
    write_code(tmp_path, 2, 1.47e9)
    (tmp_path / "band_0010").unlink()
    with pytest.raises(OSError):
        sweeps.figures(tmp_path, 2)


def test_figures_fail_on_wrong_band_points(tmp_path):
    write_code(tmp_path, 4, 1.47e9)
    np.savetxt(tmp_path / "band_0100", np.column_stack([[1.9e9, 2.0e9, 2.1e9], [1, 1, 1]]))
    with pytest.raises(ValueError, match="2.025"):
        sweeps.figures(tmp_path, 4)


def test_case_follows_the_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* The cells of bench sweeps\n* chipnotchmixer_core, extracted by Magic\n.subckt chipnotchmixer_core a b\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench sweeps\n* c1_bank\n.subckt c1_bank a b\n")
    assert sweeps.case_of(extracted) == "extracted"
    assert sweeps.case_of(schematic) == "schematic"


def test_case_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        sweeps.case_of(tmp_path / "none.spice")


def sweep_log(folder, case, corner, codes=range(16)):
    lines = [f"sweep {case} {corner} code {code:04b} fnull_mhz={1400 + 10 * code:.2f} offset_mhz={10 * code - 75:.2f} "
             f"depth_db=40.00 image_db=30.00 b_1950_db=-0.10 b_2025_db=1.00 b_2100_db=1.20" for code in codes]
    path = folder / f"{case}.{corner}.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_collect_writes_the_codes_in_their_written_form(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "RECORD", tmp_path / "notch_codes.csv")
    monkeypatch.setattr(sweeps, "PLOT", tmp_path / "notch_codes.png")
    logs = [sweep_log(tmp_path, case, corner) for case in sweeps.CASES for corner in sweeps.CORNERS]

    sweeps.collect(logs)

    rows = [line.split(",") for line in (tmp_path / "notch_codes.csv").read_text().splitlines() if not line.startswith("#")]
    assert rows[0][:3] == ["case", "corner", "code"]
    assert [row[2] for row in rows[1:17]] == [f"{code:04b}" for code in range(16)]
    assert rows[12][:5] == ["extracted", "tt", "1011", "1510.00", "35.00"]


def test_collect_refuses_a_code_that_is_not_four_binary_digits(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "RECORD", tmp_path / "notch_codes.csv")
    logs = [sweep_log(tmp_path, case, corner) for case in sweeps.CASES for corner in sweeps.CORNERS]
    logs[0].write_text(logs[0].read_text().replace("code 0101 ", "code 5 "))

    with pytest.raises(ValueError, match="'5'"):
        sweeps.collect(logs)
    assert not (tmp_path / "notch_codes.csv").exists()
