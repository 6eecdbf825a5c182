# M lead record tests

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import leads  # noqa: E402

CORE = ROOT / "tests" / "cases" / "bodies_core.spice"


def log_lines(twin, offset):
    """A twin's lead lines, every null the given offset from 1.475 GHz."""
    lines = []
    for lead in leads.LEADS:
        for supply in leads.SUPPLIES:
            for temp in leads.TEMPERATURES:
                for vdd in leads.SUPPLIES:
                    lines.append(f"lead {twin} lead_ff={lead:g} trim_vdd={supply:g} code=0011 residual_db=-26.5 "
                                 f"temp={temp} vdd={vdd:g} fnull_mhz={1475 + offset:g} offset_mhz={offset:g}")
    return lines


def write_logs(folder, offsets=None):
    offsets = offsets or {"tt": 2.5, "ss": -4.0, "ff": 6.5}
    paths = []
    for twin, offset in offsets.items():
        path = folder / f"{twin}.log"
        path.write_text("leads: progress\n" + "\n".join(log_lines(twin, offset)) + "\nworst_offset_mhz = 1\n")
        paths.append(path)
    return paths


def test_record_holds_every_case(tmp_path):
    record = tmp_path / "leads.csv"
    missed = leads.collect(write_logs(tmp_path), record)
    rows = list(csv.DictReader(line for line in record.read_text().splitlines() if not line.startswith("#")))

    assert missed == []
    assert len(rows) == 3 * len(leads.LEADS) * len(leads.SUPPLIES) * len(leads.TEMPERATURES) * len(leads.SUPPLIES)
    assert {row["twin"] for row in rows} == {"tt", "ss", "ff"}
    assert {float(row["offset_mhz"]) for row in rows if row["twin"] == "ff"} == {6.5}


@pytest.mark.parametrize("offsets", [{"tt": 2.5, "ss": -26.0, "ff": 6.5}, {"tt": 26.0, "ss": -4.0, "ff": 6.5}])
def test_offset_past_the_row_is_named_in_either_place(tmp_path, offsets):
    missed = leads.collect(write_logs(tmp_path, offsets), tmp_path / "leads.csv")

    assert len(missed) == len(leads.LEADS) * len(leads.SUPPLIES) * len(leads.TEMPERATURES) * len(leads.SUPPLIES)
    assert all(abs(float(row["offset_mhz"])) == 26.0 for row in missed)


def test_missing_twin_fails(tmp_path):
    with pytest.raises(ValueError, match="twins"):
        leads.collect(write_logs(tmp_path, {"tt": 2.5, "ss": -4.0})[:2], tmp_path / "leads.csv")


def test_short_log_fails(tmp_path):
    paths = write_logs(tmp_path)
    paths[0].write_text("\n".join(paths[0].read_text().splitlines()[:-5]) + "\n")

    with pytest.raises(ValueError, match="lead lines"):
        leads.collect(paths, tmp_path / "leads.csv")


def test_garbled_code_fails(tmp_path):
    paths = write_logs(tmp_path)
    paths[1].write_text(paths[1].read_text().replace("code=0011", "code=0O11", 1))

    with pytest.raises(ValueError):
        leads.collect(paths, tmp_path / "leads.csv")


def test_lead_lands_on_both_m_pins():
    text = leads.with_lead(CORE, 3e-15)
    body = text[text.index(".subckt chipnotchmixer_core"):text.index(".ends")]

    assert "Clead_p m_p vss 3e-15" in body
    assert "Clead_n m_n vss 3e-15" in body


def test_header_moves_to_the_case(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at ff\n.temp -40\n.param vdd=1.98\n.param trim_set=2\n")
    text = leads.at(header, 27, 1.62)

    assert ".temp 27\n" in text
    assert ".param vdd=1.62\n" in text
    assert ".param trim_set=2" in text


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at ff\n.temp -40\n")

    with pytest.raises(ValueError, match="vdd"):
        leads.at(header, 27, 1.62)
