# Model and yield records

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL = bench("model")
YIELD = bench("trim_yield")
FIGURES = {"code": 5, "model_gain_db": 17.8, "model_ir_db": 37.4, "model_fnull_mhz": 1470.9, "model_offset_mhz": 4.1,
           "nf_db": 4.3, "transistor_gain_db": 17.9, "transistor_ir_db": 38.7, "transistor_offset_mhz": 3.5, "ir_error_db": 1.3}


def write_model_log(folder, corner, figures=FIGURES):
    path = folder / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text("model: fit of the bank: worst error 0.11%\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_model_record_from_every_corner(tmp_path):
    print("model record from five corner logs")
    for corner in MODEL.CORNERS:
        write_model_log(tmp_path / "runs", corner)
    MODEL.collect(tmp_path / "runs", tmp_path / "model.csv")
    lines = (tmp_path / "model.csv").read_text().splitlines()
    assert lines[0].startswith("#")
    rows = [line for line in lines if not line.startswith("#")]
    assert rows[0] == ",".join(MODEL.FIELDS)
    assert rows[1] == "tt,0101,17.80,37.40,1470.90,4.10,4.30,17.90,38.70,1.30"
    assert len(rows) == 6


def test_model_record_missing_corner_fails(tmp_path):
    for corner in MODEL.CORNERS[:-1]:
        write_model_log(tmp_path, corner)
    with pytest.raises(ValueError, match="missing"):
        MODEL.collect(tmp_path, tmp_path / "model.csv")


def test_model_log_without_a_figure_fails(tmp_path):
    write_model_log(tmp_path, "tt", {name: value for name, value in FIGURES.items() if name != "nf_db"})
    with pytest.raises(ValueError, match="nf_db"):
        MODEL.read_log(tmp_path / "tt" / "command.log")


def write_sample(folder, twin, sample, rejection, offset, code=5, edge=0):
    path = folder / f"{twin}_sample_{sample}"
    path.mkdir(parents=True)
    (path / "header.spice").write_text(f"* corner\n.option seed={100 + sample}\n")
    (path / "command.log").write_text(f"code = {code}\nresidual_db = -22.8\nir_db = {rejection}\noffset_mhz = {offset}\nedge_code = {edge}\n")


def test_yield_record_lists_misses(tmp_path):
    print("yield record of three twins with one miss of each kind")
    for twin in YIELD.TWINS:
        for sample in range(1, 31):
            write_sample(tmp_path / "runs", twin, sample, 37.0, 4.0)
    (tmp_path / "runs" / "ss_twin_sample_7" / "command.log").write_text(
        "code = 11\nresidual_db = -10\nir_db = 19.5\noffset_mhz = 12\nedge_code = 0\n")
    (tmp_path / "runs" / "ff_twin_sample_3" / "command.log").write_text(
        "code = 0\nresidual_db = -10\nir_db = 30\noffset_mhz = 26\nedge_code = 1\n")
    YIELD.collect(tmp_path / "runs", tmp_path / "yield.csv", tmp_path / "yield.md")
    rows = [line.split(",") for line in (tmp_path / "yield.csv").read_text().splitlines() if not line.startswith("#")][1:]
    assert len(rows) == 90
    assert [row[:2] + row[-1:] for row in rows if row[-1] == "no"] == [["ss", "7", "no"], ["ff", "3", "no"]]
    summary = (tmp_path / "yield.md").read_text()
    assert "| ss | 30 | 29 | 97% |" in summary
    assert "| ff | 3 | 103 | 0000 | 30.00 | 26.00 | notch offset, code at the end of the range |" in summary


def test_yield_needs_thirty_samples(tmp_path):
    for twin in YIELD.TWINS:
        for sample in range(1, 30):
            write_sample(tmp_path, twin, sample, 37.0, 4.0)
    with pytest.raises(ValueError, match="at least 30"):
        YIELD.collect(tmp_path, tmp_path / "yield.csv", tmp_path / "yield.md")


def test_yield_unfinished_search_fails(tmp_path):
    for twin in YIELD.TWINS:
        for sample in range(1, 31):
            write_sample(tmp_path, twin, sample, 37.0, 4.0)
    (tmp_path / "tt_sample_4" / "command.log").write_text("code = 5\n")
    with pytest.raises(ValueError, match="finished search"):
        YIELD.collect(tmp_path, tmp_path / "yield.csv", tmp_path / "yield.md")


def test_yield_takes_its_limits_from_the_locked_rows(tmp_path):
    print("yield record judged against a limits file with tighter rows")
    for twin in YIELD.TWINS:
        for sample in range(1, 31):
            write_sample(tmp_path / "runs", twin, sample, 37.0, 4.0)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "image_rejection"\nfigure = "conversion.ir_db"\nmin = 37.5\n'
                      '[[spec]]\nname = "notch"\nfigure = "notch.offset_mhz"\nmax = 3.5\n')
    YIELD.collect(tmp_path / "runs", tmp_path / "yield.csv", tmp_path / "yield.md", limits)
    summary = (tmp_path / "yield.md").read_text()
    assert "| tt | 30 | 0 | 0% |" in summary
    assert "at least 37.5 dB of image rejection and a notch within 3.5 MHz" in summary
    assert YIELD.limits() == (20, 25)


def test_yield_without_the_rows_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "image_rejection"\nfigure = "conversion.ir_db"\nmin = 20\n')
    with pytest.raises(ValueError, match="notch"):
        YIELD.limits(limits)
