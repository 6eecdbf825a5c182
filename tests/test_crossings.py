# Crossings record parser tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

from crossings import RunError, check_rows, held, limit, load_config, parse  # noqa: E402

NOTCH = """notch ss_hot_lowrc: b_stopped_v=0.48881, fnull=1.514e+09, fnull_mhz=1514, offset_mhz=39
row notch, missed on the schematic: 39 MHz (at most 25) at ss_hot_lowrc
row notch_headroom, met on the schematic: 0.48881 V (at least 0.35) at ss_hot_lowrc
Not a sign-off. Schematic of transconductor, notch, c1_bank, quad, bias; runs in build/signoff/x.sim.notch/spec
"""
CRASH = """notch ss_hot_lowrc: ngspice: ERROR: fatal error in ngspice, exit(1); see build/run.log
row notch, not measured: 1 of 1 runs gave no value: at ss_hot_lowrc, ngspice: ERROR: fatal error in ngspice, exit(1); see build/run.log
Not a sign-off. Schematic of transconductor, notch, c1_bank, quad, bias; runs in build/signoff/x.sim.notch/spec
"""


def test_reads_figures_and_verdicts():
    figures, verdicts = parse("notch", "ss_hot_lowrc", NOTCH, 1)
    assert figures == {"b_stopped_v": 0.48881, "fnull": 1.514e9, "fnull_mhz": 1514, "offset_mhz": 39}
    assert verdicts == {"notch": "missed", "notch_headroom": "met"}


def test_reads_the_extracted_core_verdicts():
    text = NOTCH.replace(" on the schematic", "").replace("Schematic of transconductor, notch, c1_bank, quad, bias", "Configured netlists")
    figures, verdicts = parse("notch", "ss_hot_lowrc", text, 1)
    assert figures["offset_mhz"] == 39
    assert verdicts == {"notch": "missed", "notch_headroom": "met"}


def test_reads_the_trim_result():
    text = "trim ff_hot_1v62 temp=27.0: code=2, residual_db=-24.7\nNot a sign-off. Schematic\n"
    figures, verdicts = parse("trim", "ff_hot_1v62", text, 0)
    assert figures == {"code": 2, "residual_db": -24.7}
    assert verdicts == {}


@pytest.mark.parametrize("text, returncode, words", [
    (NOTCH.replace("offset_mhz=39", "offset_mhz=nan"), 1, "cannot read"),
    (NOTCH.replace(", offset_mhz=39", ""), 1, "no value for offset_mhz"),
    (NOTCH.replace("fnull_mhz=1514", "fnull_mhz=1.5e+"), 1, "cannot read"),
    (NOTCH, 0, "exited with 0"),
    (NOTCH.replace("missed", "met"), 1, "exited with 1"),
    (NOTCH, 2, "exited with 2"),
    (NOTCH.replace("Not a sign-off.", "Stopped."), 1, "unexpected line"),
    ("\n".join(NOTCH.splitlines()[:-1]), 1, "no closing line"),
    (CRASH, 1, "cannot read"),
    ("\n".join(CRASH.splitlines()[1:]), 1, "unexpected line"),
    (NOTCH.replace("at ss_hot_lowrc\nrow notch_headroom", "at ss_cold_typrc\nrow notch_headroom"), 1, "unexpected line"),
    (NOTCH + NOTCH.splitlines()[1] + "\n", 1, "judged twice"),
])
def test_refuses_a_broken_run(text, returncode, words):
    with pytest.raises(RunError, match=words):
        parse("notch", "ss_hot_lowrc", text, returncode)


def test_holds_rows_by_corner_and_samples():
    assert held({"name": "notch"}, "ss_hot_lowrc") == (True, "")
    assert held({"name": "power", "corners": ["tt"]}, "ss_hot_lowrc") == (False, "held at tt only")
    assert held({"name": "image_rejection_mismatch", "samples": 8}, "ss_hot_lowrc")[0] is False


def test_writes_limits():
    assert limit({"min": 1.7, "max": 2.3, "unit": "mA"}) == "1.7 to 2.3 mA"
    assert limit({"min": 20, "unit": "dB"}) == "at least 20 dB"
    assert limit({"max": 25, "unit": "MHz"}) == "at most 25 MHz"


def test_rows_equal_the_macro_rows():
    name, crossings, rows = load_config()
    assert name == "chipnotchmixer-crossings"
    assert [corner["name"] for corner in crossings] == [
        "ss_cold_typrc", "ss_hot_typrc", "ff_hot_1v62", "ss_hot_lowrc", "ff_hot_highrc"]
    changed = [dict(row, max=30) if row["name"] == "notch" else row for row in rows]
    with pytest.raises(RunError, match="row notch"):
        check_rows(changed)
    with pytest.raises(RunError, match="row settling_b"):
        check_rows([row for row in rows if row["name"] != "settling_b"])
