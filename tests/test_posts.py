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
sys.path.insert(0, str(ROOT / "benches"))

import conversion as conversion_bench  # noqa: E402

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


def hold_node(start, stop):
    """Mean from start to stop of the decaying bank terminal of conversion_tones.cir, 30 mV + 200 mV exp(-t / 20 ns)."""
    tau = 20e-9
    return 30e-3 + 0.2 * tau / (stop - start) * (np.exp(-start / tau) - np.exp(-stop / tau))


def test_conversion_figures(tmp_path):
    done = post("conversion.py", WINDOW, CONVERSION, tmp_path)

    assert done.returncode == 0
    settling = {name: done.figures.pop(name) for name in ("settle_gate_mv", "settle_b_mv")}
    bank = {name: done.figures.pop(name) for name in ("bank_switch_v", "bank_switch_drift_mv")}
    assert done.figures == pytest.approx({"gain_db": 14, "image_gain_db": -11, "ir_db": 25}, abs=0.01)
    assert all(0 <= value < 1 for value in settling.values())

    # The window closes at 42 ns, so the level is the decaying terminal's over 38 to 42 ns, not its window mean
    assert bank["bank_switch_v"] == pytest.approx(hold_node(38e-9, 42e-9), abs=2e-4)
    assert bank["bank_switch_v"] < 0.6 * hold_node(2e-9, 42e-9)
    assert bank["bank_switch_drift_mv"] == pytest.approx(1e3 * (hold_node(34e-9, 38e-9) - hold_node(38e-9, 42e-9)), abs=0.1)


def test_conversion_unsettled_gate_is_printed_for_its_row(tmp_path):
    files = {"rf.raw": "conversion_rf.raw", "image.raw": "conversion_unsettled.raw"}

    done = post("conversion.py", WINDOW, files, tmp_path)

    # A gate that ramps 20 mV over 52 ns moves 32 ns of that between the means of the window's ends
    assert done.returncode == 0
    assert done.figures["settle_gate_mv"] == pytest.approx(20 * 32 / 52, abs=0.3)
    assert done.figures["gain_db"] == pytest.approx(14, abs=0.01)


@pytest.mark.parametrize("levels, closing, drift", [
    ([(0.005, 0.006), (0.057, 0.063), (-0.02, -0.021)], 0.057, 6.0),
    ([(0.005, 0.006), (-0.08, -0.07), (0.03, 0.03)], 0.08, 10.0),
])
def test_bank_level_is_the_terminal_farthest_from_vss(levels, closing, drift):
    for order in (levels, levels[::-1]):
        figures = conversion_bench.bank_levels(order)
        assert figures["bank_switch_v"] == pytest.approx(closing)
        assert figures["bank_switch_drift_mv"] == pytest.approx(drift)


def test_bank_level_without_terminals_fails():
    with pytest.raises(ValueError, match="no bank switch terminal"):
        conversion_bench.bank_levels([])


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


def deck_log(folder, *levels, extra=""):
    """The run.log of a two-tone deck that ran each level in turn and echoed it for both tones."""
    lines = ["Circuit: * iip3"]
    for run, level in enumerate(levels, start=1):
        lower, upper = level if isinstance(level, tuple) else (level, level)
        lines += [f"tone_lower_dbm_{run} = {lower}", f"tone_upper_dbm_{run} = {upper}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def test_iip3_figures(tmp_path):
    deck_log(tmp_path, -30, -20)

    done = post("iip3.py", IIP3_WINDOW, IIP3, tmp_path)

    assert done.returncode == 0
    assert done.figures.pop("settle_gate_mv") < 1 and done.figures.pop("settle_b_mv") < 1
    assert done.figures == pytest.approx({"iip3_dbm": -11.5, "slope_fund": 1, "slope_im3": 3}, abs=0.01)
    assert "upper side sets" in done.stderr


def test_iip3_takes_the_levels_of_the_run(tmp_path):
    # Raw files at -30, -25 and -20 dBm, none of them a level of the bench's deck
    files = {"iip3_1.raw": "iip3_level2.raw", "iip3_2.raw": "iip3_level3.raw", "iip3_3.raw": "iip3_level1.raw"}
    deck_log(tmp_path, -20, -25, -30)

    done = post("iip3.py", IIP3_WINDOW, files, tmp_path)

    assert done.returncode == 0
    assert done.figures["iip3_dbm"] == pytest.approx(-11.5, abs=0.01)
    assert done.figures["slope_fund"] == pytest.approx(1, abs=0.01)
    assert done.figures["slope_im3"] == pytest.approx(3, abs=0.01)
    assert "warning" not in done.stderr


def test_iip3_wrong_levels_in_the_log_are_reported(tmp_path):
    deck_log(tmp_path, -30, -25)

    done = post("iip3.py", IIP3_WINDOW, IIP3, tmp_path)

    assert done.figures["slope_fund"] == pytest.approx(2, abs=0.01)
    assert done.figures["slope_im3"] == pytest.approx(6, abs=0.01)
    assert "warning: fundamental 0 rises 2.00" in done.stderr


def test_iip3_unequal_tones(tmp_path):
    # Each side's intercept holds the mean of both tones' levels, so an upper tone logged 2 dB lower
    # at every level, with the same outputs, takes 1 dB off the intercept
    deck_log(tmp_path, (-30, -30), (-20, -20))
    done = post("iip3.py", IIP3_WINDOW, IIP3, tmp_path)
    deck_log(tmp_path, (-30, -32), (-20, -22))
    lowered = post("iip3.py", IIP3_WINDOW, IIP3, tmp_path)

    assert lowered.returncode == 0
    assert lowered.figures["iip3_dbm"] == pytest.approx(done.figures["iip3_dbm"] - 1, abs=0.01)


def test_iip3_without_run_log_fails(tmp_path):
    done = post("iip3.py", IIP3_WINDOW, IIP3, tmp_path)

    assert failed(done, "run.log", "levels")


def test_iip3_without_second_raw_file_fails(tmp_path):
    deck_log(tmp_path, -30, -20)

    done = post("iip3.py", IIP3_WINDOW, {"iip3_1.raw": "iip3_level1.raw"}, tmp_path)

    assert failed(done, "iip3_2.raw")


def test_iip3_raw_file_without_a_level_fails(tmp_path):
    deck_log(tmp_path, -30, -20)

    done = post("iip3.py", IIP3_WINDOW, dict(IIP3, **{"iip3_3.raw": "iip3_level3.raw"}), tmp_path)

    assert failed(done, "iip3_3.raw", "no level")


def test_iip3_one_level_fails(tmp_path):
    deck_log(tmp_path, -30)

    done = post("iip3.py", IIP3_WINDOW, IIP3, tmp_path)

    assert failed(done, "two or more")


@pytest.mark.parametrize("log, words", [
    ("tone_lower_dbm_1 = -30\ntone_upper_dbm_1 = -30\ntone_lower_dbm_2 = -20\n", "tone_upper_dbm_2"),
    ("tone_lower_dbm_1 = -30\ntone_upper_dbm_1 = -30\ntone_lower_dbm_2 = -20\ntone_upper_dbm_2 = -20\n"
     "tone_lower_dbm_2 = -25\n", "twice"),
    ("tone_lower_dbm_1 = -30\ntone_upper_dbm_1 = -30\ntone_lower_dbm_2 = minus20\ntone_upper_dbm_2 = -20\n",
     "minus20"),
])
def test_iip3_garbled_levels_fail(tmp_path, log, words):
    (tmp_path / "run.log").write_text(log)

    done = post("iip3.py", IIP3_WINDOW, IIP3, tmp_path)

    assert failed(done, words)


def test_iip3_without_tones_fails(tmp_path):
    files = {"iip3_1.raw": "conversion_rf.raw", "iip3_2.raw": "conversion_image.raw"}
    deck_log(tmp_path, -30, -20)

    done = post("iip3.py", ["--start", "2n", "--length", "40n"], files, tmp_path)

    assert failed(done, "no tone at 250 MHz", "iip3_1.raw")


def test_iip3_without_if_vector_fails(tmp_path):
    files = {"iip3_1.raw": "raw_probe_binary.raw", "iip3_2.raw": "iip3_level2.raw"}
    deck_log(tmp_path, -30, -20)

    done = post("iip3.py", IIP3_WINDOW, files, tmp_path)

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
