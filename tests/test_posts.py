# Post script tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
# raw files written by conftest.py from the decks in tests/cases
CASES = ROOT / "build" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def post(script, arguments, files, folder, environment=None):
    """Run a post script on case files copied under the names that a bench writes."""
    for name, case in files.items():
        shutil.copy(CASES / case, folder / name)
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run(
        [sys.executable, f"benches/{script}", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    print(done.stderr)
    print(done.stdout)
    done.figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done


def failed(done, *words):
    """A clear failure: non-zero exit, no figure, and a message naming what is wrong."""
    return done.returncode != 0 and not done.figures and all(word in done.stderr for word in words)


# Conversion

CONVERSION = {"rf.raw": "conversion_rf.raw", "image.raw": "conversion_image.raw"}
WINDOW = ["--start", "2n", "--length", "40n"]


def test_conversion_figures(tmp_path):
    done = post("conversion.py", WINDOW, CONVERSION, tmp_path)

    assert done.returncode == 0
    settling = {name: done.figures.pop(name) for name in ("settle_gate_mv", "settle_b_mv")}
    assert done.figures == pytest.approx({"gain_db": 14, "image_gain_db": -11, "ir_db": 25, "bank_switch_v": 0.03}, abs=0.01)
    assert all(0 <= value < 1 for value in settling.values())


def test_conversion_unsettled_gate_fails(tmp_path):
    done = post("conversion.py", WINDOW, {"rf.raw": "conversion_rf.raw", "image.raw": "conversion_unsettled.raw"}, tmp_path)

    assert failed(done, "not settled", "image.raw")
    assert "gate means drift 12.5 mV" in done.stderr


def test_conversion_without_image_run_fails(tmp_path):
    done = post("conversion.py", WINDOW, {"rf.raw": "conversion_rf.raw"}, tmp_path)

    assert failed(done, "image.raw")


def test_conversion_without_rf_vector_fails(tmp_path):
    done = post("conversion.py", WINDOW, {"rf.raw": "iip3_level1.raw", "image.raw": "conversion_image.raw"}, tmp_path)

    assert failed(done, "v(rf_p)", "rf.raw")


def test_conversion_without_rf_tone_fails(tmp_path):
    done = post("conversion.py", WINDOW, {"rf.raw": "conversion_image.raw", "image.raw": "conversion_image.raw"}, tmp_path)

    assert failed(done, "no tone at 2025 MHz", "rf.raw")


def test_conversion_garbled_raw_fails(tmp_path):
    done = post("conversion.py", WINDOW, {"rf.raw": "conversion_rf.raw", "image.raw": "raw_probe_truncated.raw"}, tmp_path)

    assert failed(done, "image.raw", "cut short")


@pytest.mark.parametrize("window", [["--start", "2n", "--length", "30n"], ["--start", "15n", "--length", "40n"]])
def test_conversion_bad_window_fails(tmp_path, window):
    done = post("conversion.py", window, CONVERSION, tmp_path)

    assert failed(done, "window")


def test_conversion_without_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}

    done = post("conversion.py", WINDOW, {}, tmp_path, environment)

    assert failed(done, "SIGNOFF_DIR")


# IIP3

IIP3 = {"iip3_1.raw": "iip3_level1.raw", "iip3_2.raw": "iip3_level2.raw"}
IIP3_WINDOW = ["--start", "2n", "--length", "20n"]


def test_iip3_figures(tmp_path):
    done = post("iip3.py", [*IIP3_WINDOW, "--levels", "-30,-20"], IIP3, tmp_path)

    assert done.returncode == 0
    assert done.figures.pop("settle_gate_mv") < 1 and done.figures.pop("settle_b_mv") < 1
    assert done.figures == pytest.approx({"iip3_dbm": -11.5, "slope_fund": 1, "slope_im3": 3}, abs=0.01)
    assert "upper side sets" in done.stderr


def test_iip3_levels_in_either_order(tmp_path):
    files = {"iip3_1.raw": "iip3_level2.raw", "iip3_2.raw": "iip3_level1.raw"}

    done = post("iip3.py", [*IIP3_WINDOW, "--levels=-20,-30"], files, tmp_path)

    assert done.figures.pop("settle_gate_mv") < 1 and done.figures.pop("settle_b_mv") < 1
    assert done.figures == pytest.approx({"iip3_dbm": -11.5, "slope_fund": 1, "slope_im3": 3}, abs=0.01)


def test_iip3_wrong_levels_are_reported(tmp_path):
    done = post("iip3.py", [*IIP3_WINDOW, "--levels", "-30,-25"], IIP3, tmp_path)

    assert done.figures["slope_fund"] == pytest.approx(2, abs=0.01)
    assert done.figures["slope_im3"] == pytest.approx(6, abs=0.01)
    assert "warning: fundamental 0 rises 2.00" in done.stderr


def test_iip3_without_second_level_fails(tmp_path):
    done = post("iip3.py", [*IIP3_WINDOW, "--levels", "-30,-20"], {"iip3_1.raw": "iip3_level1.raw"}, tmp_path)

    assert failed(done, "iip3_2.raw")


def test_iip3_one_level_fails(tmp_path):
    done = post("iip3.py", [*IIP3_WINDOW, "--levels", "-30"], IIP3, tmp_path)

    assert failed(done, "two or more")


def test_iip3_without_tones_fails(tmp_path):
    files = {"iip3_1.raw": "conversion_rf.raw", "iip3_2.raw": "conversion_image.raw"}

    done = post("iip3.py", ["--start", "2n", "--length", "40n", "--levels", "-30,-20"], files, tmp_path)

    assert failed(done, "no tone at 250 MHz", "iip3_1.raw")


def test_iip3_without_if_vector_fails(tmp_path):
    files = {"iip3_1.raw": "raw_probe_binary.raw", "iip3_2.raw": "iip3_level2.raw"}

    done = post("iip3.py", [*IIP3_WINDOW, "--levels", "-30,-20"], files, tmp_path)

    assert failed(done, "iip3_1.raw", "v(if_p)")


# S-parameters

RC_BAND_EDGE = 1 / abs(1 + 2j * np.pi * 1.95e9 * 200 * 1e-12)
RC_LOW_END = 1 / abs(1 + 2j * np.pi * 0.1e9 * 200 * 1e-12)


def test_sparam_series_rc(tmp_path):
    done = post("sparam.py", ["--emf", "1"], {"sparam.raw": "sparam_rc.raw"}, tmp_path)

    assert done.returncode == 0
    assert done.figures["s11_db"] == pytest.approx(20 * np.log10(RC_BAND_EDGE), abs=0.01)
    assert done.figures["s11_max_db"] == pytest.approx(20 * np.log10(RC_LOW_END), abs=0.01)


def test_sparam_divider_at_half_emf(tmp_path):
    done = post("sparam.py", ["--emf", "500m"], {"sparam.raw": "sparam_divider.raw"}, tmp_path)

    assert done.figures == pytest.approx({"s11_db": 20 * np.log10(0.5), "s11_max_db": 20 * np.log10(0.5)}, abs=1e-4)


def test_sparam_short_sweep_fails(tmp_path):
    done = post("sparam.py", ["--emf", "1"], {"sparam.raw": "sparam_narrow.raw"}, tmp_path)

    assert failed(done, "does not cover 0.1 to 10 GHz")


def test_sparam_without_file_fails(tmp_path):
    done = post("sparam.py", ["--emf", "1"], {}, tmp_path)

    assert failed(done, "sparam.raw")


def test_sparam_without_sweep_fails(tmp_path):
    done = post("sparam.py", ["--emf", "1"], {"sparam.raw": "conversion_rf.raw"}, tmp_path)

    assert failed(done, "sparam.raw", "frequency")
