# Recorded runs outside CI

import sys
import tomllib
from pathlib import Path

import pytest

from test_posts import deck_log, failed, post

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import band  # noqa: E402
import iip3_lines  # noqa: E402
import records  # noqa: E402

BAND = {f"tone_{mhz}.raw": f"tone_{mhz}.raw" for mhz in (1950, 1550, 2025, 1475, 2100, 1400)}
BAND_WINDOW = ["--start", "2n", "--length", "40n"]
LINES = {"iip3_1.raw": "iip3_level1.raw", "iip3_2.raw": "iip3_level3.raw", "iip3_3.raw": "iip3_level2.raw"}
LINE_LEVELS = (-30, -25, -20)
LINES_WINDOW = ["--start", "2n", "--length", "20n"]


# Configuration

def test_corners_equal_the_signoff_corners():
    runs = tomllib.loads((ROOT / "runs" / "chipnotchmixer.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "chipnotchmixer.limits.toml").read_text())

    assert runs["name"] == "chipnotchmixer-runs"
    assert runs["corner"] == limits["corner"]
    assert runs["library"] == tomllib.loads((ROOT / "signoff" / "chipnotchmixer.toml").read_text())["library"]


# Band post

def test_band_figures(tmp_path):
    done = post("band.py", BAND_WINDOW, BAND, tmp_path)

    assert done.returncode == 0
    assert done.figures.pop("settle_gate_mv") < 1 and done.figures.pop("settle_b_mv") < 1
    assert done.figures == pytest.approx({
        "gain_1950_db": 14, "ir_1950_db": 25,
        "gain_2025_db": 13, "ir_2025_db": 29,
        "gain_2100_db": 12, "ir_2100_db": 33,
    }, abs=0.01)


def test_band_without_an_image_fails(tmp_path):
    files = {name: case for name, case in BAND.items() if name != "tone_1475.raw"}

    done = post("band.py", BAND_WINDOW, files, tmp_path)

    assert failed(done, "tone_1475.raw")


def test_band_swapped_tones_fail(tmp_path):
    files = dict(BAND, **{"tone_1550.raw": "tone_1950.raw", "tone_1950.raw": "tone_1550.raw"})

    done = post("band.py", BAND_WINDOW, files, tmp_path)

    assert failed(done, "no tone at 1950 MHz", "tone_1950.raw")


def test_band_garbled_raw_fails(tmp_path):
    files = dict(BAND, **{"tone_2100.raw": "raw_probe_truncated.raw"})

    done = post("band.py", BAND_WINDOW, files, tmp_path)

    assert failed(done, "tone_2100.raw", "cut short")


# Two-tone lines post

def test_lines_figures(tmp_path):
    deck_log(tmp_path, *LINE_LEVELS)

    done = post("iip3_lines.py", LINES_WINDOW, LINES, tmp_path)

    assert done.returncode == 0
    assert done.figures["iip3_dbm"] == pytest.approx(-11.5, abs=0.01)
    assert done.figures["slope_fund"] == pytest.approx(1, abs=0.01)
    assert done.figures["slope_im3"] == pytest.approx(3, abs=0.01)
    assert [done.figures[f"pin_dbm_{index}"] for index in (1, 2, 3)] == [-30, -25, -20]
    assert done.figures["fund_lower_dbm_1"] == pytest.approx(-20, abs=0.01)
    assert done.figures["fund_upper_dbm_1"] == pytest.approx(-21, abs=0.01)
    assert done.figures["im3_lower_dbm_3"] == pytest.approx(-30, abs=0.01)
    assert done.figures["im3_upper_dbm_3"] == pytest.approx(-28, abs=0.01)
    assert done.figures["settle_gate_mv"] < 1


def test_lines_sort_the_runs_by_level(tmp_path):
    files = {"iip3_1.raw": "iip3_level2.raw", "iip3_2.raw": "iip3_level1.raw", "iip3_3.raw": "iip3_level3.raw"}
    deck_log(tmp_path, -20, -30, -25)

    done = post("iip3_lines.py", LINES_WINDOW, files, tmp_path)

    assert done.returncode == 0
    assert [done.figures[f"pin_dbm_{index}"] for index in (1, 2, 3)] == [-30, -25, -20]
    assert done.figures["fund_lower_dbm_3"] == pytest.approx(-10, abs=0.01)
    assert done.figures["iip3_dbm"] == pytest.approx(-11.5, abs=0.01)


def test_lines_take_levels_from_the_run_log(tmp_path):
    deck_log(tmp_path, -30, -20, -25)

    done = post("iip3_lines.py", LINES_WINDOW, LINES, tmp_path)

    assert done.returncode == 0
    assert "warning: fundamental" in done.stderr
    assert done.figures["fund_lower_dbm_2"] == pytest.approx(-10, abs=0.01)


def test_lines_need_three_levels(tmp_path):
    deck_log(tmp_path, -30, -25)

    done = post("iip3_lines.py", LINES_WINDOW, {name: case for name, case in LINES.items() if name != "iip3_3.raw"}, tmp_path)

    assert failed(done, "fewer than 3")


def test_lines_refuse_unequal_tones(tmp_path):
    deck_log(tmp_path, -30, (-25, -26), -20)

    done = post("iip3_lines.py", LINES_WINDOW, LINES, tmp_path)

    assert failed(done, "iip3_2.raw", "differ in level")


def test_lines_refuse_a_stray_file(tmp_path):
    deck_log(tmp_path, *LINE_LEVELS)

    done = post("iip3_lines.py", LINES_WINDOW, dict(LINES, **{"iip3_low.raw": "iip3_level1.raw"}), tmp_path)

    assert failed(done, "iip3_low.raw")


# Collection from the run folders

def run_folder(tmp_path, corner, log, cells="* chipnotchmixer_core, extracted by Magic\n"):
    folder = tmp_path / corner
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench band\n" + cells)
    (folder / "post.log").write_text(log)
    return folder


def band_log(offset):
    lines = ["band: window 12 to 52 ns"]
    for rf_mhz in band.BAND_MHZ:
        lines += [f"gain_{rf_mhz}_db = {15 + offset:.4f}", f"ir_{rf_mhz}_db = {30 + offset + rf_mhz / 1000:.4f}"]
    return "\n".join(lines) + "\n"


def test_band_collect_writes_every_corner(tmp_path, monkeypatch):
    _, corners = records.configuration()
    for index, corner in enumerate(corners):
        run_folder(tmp_path, corner["name"], band_log(index))
    monkeypatch.setattr(band, "run_folder", lambda name, bench, corner: tmp_path / corner)
    monkeypatch.setattr(band, "RECORD", tmp_path / "band.csv")

    band.collect()

    text = (tmp_path / "band.csv").read_text().splitlines()
    assert text[0].startswith("# Written by make band")
    assert "extracted core" in text[1]
    rows = [line for line in text if not line.startswith("#")]
    assert rows[0] == "corner,rf_mhz,gain_db,ir_db"
    assert rows[1] == "tt,1950,15.00,31.95"
    assert rows[-1] == f"{corners[-1]['name']},2100,{15 + len(corners) - 1:.2f},{30 + len(corners) - 1 + 2.1:.2f}"
    assert len(rows) == 1 + 3 * len(corners)


def test_band_collect_refuses_a_missing_corner(tmp_path, monkeypatch):
    run_folder(tmp_path, "tt", band_log(0))
    monkeypatch.setattr(band, "run_folder", lambda name, bench, corner: tmp_path / corner)
    monkeypatch.setattr(band, "RECORD", tmp_path / "band.csv")

    with pytest.raises(records.RecordError, match="ss_cold"):
        band.collect()
    assert not (tmp_path / "band.csv").exists()


def test_figures_refuse_a_schematic_run(tmp_path):
    folder = run_folder(tmp_path, "tt", band_log(0), cells="* chipnotchmixer_core\n")

    with pytest.raises(records.RecordError, match="not the extracted core"):
        records.figures(folder)


def test_figures_refuse_a_figure_printed_twice(tmp_path):
    folder = run_folder(tmp_path, "tt", band_log(0) + "gain_1950_db = 3\n")

    with pytest.raises(records.RecordError, match="twice"):
        records.figures(folder)


def test_figures_refuse_an_unfinished_run(tmp_path):
    folder = run_folder(tmp_path, "tt", band_log(0))
    (folder / "post.log").unlink()

    with pytest.raises(records.RecordError, match="did not finish"):
        records.figures(folder)


def test_lines_collect_refuses_an_unknown_corner():
    with pytest.raises(records.RecordError, match="tt_hot"):
        iip3_lines.collect(["tt", "tt_hot"])
