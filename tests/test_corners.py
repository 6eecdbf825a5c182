# Records of make corners and the figures of make typ

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "corners"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT))

import corners  # noqa: E402
import datasheet  # noqa: E402
import typ  # noqa: E402
from chipnotchmixer.codes import code_text, read_codes  # noqa: E402

ROWS = [
    {"name": "gain", "figure": "conversion.gain_db", "min": 8, "unit": "dB"},
    {"name": "offset", "figure": "notch.offset_mhz", "max": 25, "unit": "MHz"},
    {"name": "current", "figure": "conversion.quad_ma", "min": 1.7, "max": 2.3, "unit": "mA"},
    {"name": "rejection", "figure": "conversion.ir_db", "min": 20, "unit": "dB", "samples": 8},
    {"name": "s11", "figure": "sparam.s11_db", "max": -10, "unit": "dB", "stretch": True},
]
REPORT = {
    "verdict": "FAIL",
    "figures": {"spec.gain": 12.5, "spec.offset": 27.0, "spec.current": 1.75, "spec.rejection": 37.2, "spec.s11": -9.5},
    "checks": {"spec": {
        "status": "fail",
        "items": [
            {"name": "gain", "status": "pass", "text": "12.5 dB (at least 8) at ff_hot; 5 values from 12.5 to 19"},
            {"name": "offset", "status": "fail", "text": "27 MHz (at most 25) at ff_hot; 5 values from 3 to 27, 1 outside"},
            {"name": "current", "status": "pass", "text": "1.75 mA (at least 1.7, at most 2.3) at ss_cold; 5 values from 1.75 to 2.1"},
            {"name": "rejection", "status": "pass", "text": "37.2 dB (at least 20) at tt sample 4; 8 values from 37.2 to 38.6"},
            {"name": "corners", "status": "pass", "text": "tt, ss_cold, ss_hot, ff_cold, ff_hot"},
        ],
        "notes": ["stretch row s11, missed: -9.5 dB (at most -10) at ss_cold; 5 values from -13 to -9.5, 1 outside"],
    }},
}


def test_report_rows_keep_signoffs_worst():
    rows = corners.report_rows(REPORT, ROWS, "report.json")

    assert rows == [
        ["gain", "met", "12.5", "dB", "ff_hot", "4.5"],
        ["offset", "missed", "27", "MHz", "ff_hot", "-2"],
        ["current", "met", "1.75", "mA", "ss_cold", "0.05"],
        ["rejection", "met", "37.2", "dB", "tt sample 4", "17.2"],
        ["s11", "missed (stretch)", "-9.5", "dB", "ss_cold", "-0.5"],
    ]


def test_unmeasured_row_is_kept_as_such():
    report = json.loads(json.dumps(REPORT))
    report["checks"]["spec"]["items"][1] = {"name": "offset", "status": "fail",
                                            "text": "1 of 5 runs gave no value: at tt, ngspice: Error; see run.log"}

    rows = corners.report_rows(report, ROWS, "report.json")

    assert rows[1] == ["offset", "not measured", "", "MHz", "", ""]


@pytest.mark.parametrize("row, value, expected", [
    ({"name": "a", "min": 20}, 18.5, -1.5),
    ({"name": "b", "max": 25}, 20, 5),
    ({"name": "c", "min": 1.7, "max": 2.3}, 2.4, -0.1),
    ({"name": "d", "min": 1.7, "max": 2.3}, 1.75, 0.05),
])
def test_margin_is_the_distance_from_the_nearer_limit(row, value, expected):
    assert corners.margin(row, value) == pytest.approx(expected)


def damaged(change):
    report = json.loads(json.dumps(REPORT))
    change(report)
    return report


@pytest.mark.parametrize("report, words", [
    (damaged(lambda report: report["checks"].pop("spec")), "no spec check"),
    (damaged(lambda report: report["checks"]["spec"]["items"].pop(0)), "no item for row gain"),
    (damaged(lambda report: report["checks"]["spec"]["notes"].clear()), "no note on the stretch row s11"),
    (damaged(lambda report: report["checks"]["spec"]["items"][0].update(status="skipped")), "status 'skipped'"),
    (damaged(lambda report: report["checks"]["spec"]["items"][0].update(text="met somewhere")), "cannot read the text of row gain"),
    (damaged(lambda report: report["figures"].pop("spec.current")), "no figure spec.current"),
    (damaged(lambda report: report["figures"].update({"spec.gain": "12.5"})), "no figure spec.gain"),
])
def test_broken_report_fails(report, words):
    with pytest.raises(corners.RecordError, match=words):
        corners.report_rows(report, ROWS, "report.json")


def build_folder(tmp_path):
    """signoff's out folder of the core's run, from the report and values of tests/cases/corners."""
    folder = tmp_path / "build" / "chipnotchmixer_core"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", folder / "report.json")
    shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    return folder.parent


def test_collect_writes_records_that_the_datasheet_reads(tmp_path):
    corners.collect("chipnotchmixer_core", build=build_folder(tmp_path), runs=tmp_path)

    report = datasheet.read_record(tmp_path / "report_chipnotchmixer_core.csv", datasheet.REPORT, "make corners", [])
    assert report.rows == [{"row": "notch", "status": "met", "worst": 19.0, "unit": "MHz", "where": "ff_hot", "margin": 6.0}]
    assert "SIGNOFF PASS" in report.header[0] and "benches/corners.py" in report.header[0]
    values = datasheet.read_record(tmp_path / "signoff_chipnotchmixer_core.csv", datasheet.VALUES, "make corners",
                                   ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
    assert [row["value"] for row in values.rows] == [3.5, 2.5, 8.5, 16.5, 19.0]


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "report.json").unlink(), "report.json is missing"),
    (lambda folder: (folder / "report.json").write_text("{"), "not JSON"),
    (lambda folder: (folder / "report.json").write_text(json.dumps({"verdict": "PARTIAL"})), "not the report of a whole run"),
    (lambda folder: (folder / "spec" / "values.csv").write_text(""), "left no values"),
    (lambda folder: (folder / "spec" / "values.csv").write_text("row,where,value\n"), "header"),
])
def test_collect_refuses_a_broken_run(tmp_path, damage, words):
    build = build_folder(tmp_path)
    damage(build / "chipnotchmixer_core")

    with pytest.raises(corners.RecordError, match=words):
        corners.collect("chipnotchmixer_core", build=build, runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# make typ

VALUES = """row,where,value,unit,netlist
function_typ,tt,17.8561,dB,configured
image_rejection,tt,38.676,dB,configured
conversion_gain,tt,17.8561,dB,configured
power,tt,12.8805,mW,configured
quad_current,tt,2.04248,mA,configured
"""


def typ_run(tmp_path, values=VALUES, cells="* The cells of bench conversion\n* chipnotchmixer_core, extracted by Magic\n"):
    spec = tmp_path / "spec"
    (spec / "conversion" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (spec / "conversion" / "tt" / "cells.spice").write_text(cells)
    return spec


def test_typ_prints_gain_rejection_and_power_in_order(tmp_path, capsys):
    typ.show(typ_run(tmp_path), "signoff sim signoff/chipnotchmixer.toml conversion --corner tt --samples 0")

    lines = capsys.readouterr().out.splitlines()
    committed = read_codes(ROOT / "trim" / "codes.spice", ("tt", "ss", "ff"))["tt"]
    assert "extracted core" in lines[0] and f"trim code {code_text(committed)}" in lines[0]
    assert lines[1].startswith("Run: signoff sim signoff/chipnotchmixer.toml conversion --corner tt --samples 0, in ")
    assert lines[1].endswith("spec/conversion/tt")
    assert [line.split() for line in lines[2:]] == [
        ["conversion", "gain", "17.86", "dB"], ["image", "rejection", "38.68", "dB"], ["power", "12.88", "mW"]]


@pytest.mark.parametrize("values, cells, words", [
    (VALUES.replace("power,tt,12.8805,mW,configured\n", ""), None, "gives no power at tt"),
    (VALUES.replace("12.8805", "twelve"), None, "not a number"),
    (VALUES.replace("row,where", "name,where"), None, "columns"),
    (VALUES, "* The cells of bench conversion\n* chipnotchmixer_core\n", "not the extracted core"),
])
def test_typ_refuses_a_run_it_cannot_vouch_for(tmp_path, values, cells, words):
    spec = typ_run(tmp_path, values, cells) if cells else typ_run(tmp_path, values)

    with pytest.raises(typ.TypError, match=words):
        typ.show(spec, "signoff sim")
