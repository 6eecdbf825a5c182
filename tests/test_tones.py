# Tone measurement tests

from pathlib import Path

import numpy as np
import pytest

from chipnotchmixer.raw import load
from chipnotchmixer.tones import ToneError, Window, cycles, phasor, power_dbm

# raw files written by conftest.py from the decks in tests/cases
CASES = Path(__file__).resolve().parents[1] / "build" / "cases"


def uneven_time(stop, shortest=2e-12, longest=30e-12, seed=7):
    """Time points with random steps, as an adaptive transient writes them."""
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * stop / shortest))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[: np.searchsorted(time, stop) + 1]


def test_sine_amplitude_and_phase():
    time = uneven_time(50e-9)
    signal = 1.4 + 0.37 * np.cos(2 * np.pi * 275e6 * time + 0.6)

    value = phasor(time, signal, 275e6, 5e-9, 40e-9)
    print(f"amplitude {abs(value):.6f}, phase {np.angle(value):.6f} rad")

    assert abs(value) == pytest.approx(0.37, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.6, abs=1e-4)


def test_sine_source_phase():
    time = uneven_time(45e-9)
    signal = 0.01 * np.sin(2 * np.pi * 2.025e9 * time)

    value = phasor(time, signal, 2.025e9, 2e-9, 40e-9)

    assert abs(value) == pytest.approx(0.01, rel=1e-4)
    assert np.angle(value) == pytest.approx(-np.pi / 2, abs=1e-4)


def test_phase_is_taken_in_simulation_time():
    time = uneven_time(60e-9)
    signal = 0.2 * np.cos(2 * np.pi * 300e6 * time - 1.1)

    early = phasor(time, signal, 300e6, 2e-9, 20e-9)
    late = phasor(time, signal, 300e6, 33.3e-9, 20e-9)

    assert early == pytest.approx(late, abs=1e-5)
    assert np.angle(early) == pytest.approx(-1.1, abs=1e-4)


def test_close_tones_are_separated():
    time = uneven_time(42e-9)
    signal = np.cos(2 * np.pi * 250e6 * time) + 0.01 * np.cos(2 * np.pi * 275e6 * time + 2.0)

    window = Window(time, signal, 2e-9, 40e-9)
    strong, weak = window.phasor(250e6), window.phasor(275e6)
    print(f"250 MHz {abs(strong):.6f}, 275 MHz {abs(weak):.6f}")

    assert abs(strong) == pytest.approx(1.0, rel=1e-4)
    assert abs(weak) == pytest.approx(0.01, rel=1e-3)
    assert np.angle(weak) == pytest.approx(2.0, abs=1e-3)
    assert abs(window.phasor(300e6)) < 1e-6


def test_ngspice_transient():
    plot = load(CASES / "conversion_rf.raw", "time", "v(rf_p)", "v(rf_n)")
    steps = np.diff(plot["time"])
    print(f"steps from {steps.min():.3g} to {steps.max():.3g} s")

    value = phasor(plot["time"], plot["v(rf_p)"] - plot["v(rf_n)"], 2.025e9, 2e-9, 40e-9)

    assert steps.max() > 10 * steps.min()
    assert abs(value) == pytest.approx(0.02, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-60, abs=0.05)


def test_frequency_off_the_window_fails():
    time = uneven_time(42e-9)
    signal = np.cos(2 * np.pi * 260e6 * time)

    with pytest.raises(ToneError, match="not a whole number"):
        phasor(time, signal, 260e6, 2e-9, 40e-9)
    with pytest.raises(ToneError, match="positive"):
        cycles(0, 40e-9)
    assert cycles(275e6, 40e-9) == 11


@pytest.mark.parametrize("start, length", [(-1e-9, 40e-9), (5e-9, 40e-9), (2e-9, 0.0), (50e-9, 20e-9)])
def test_window_outside_the_data_fails(start, length):
    time = uneven_time(42e-9)
    signal = np.cos(2 * np.pi * 275e6 * time)

    with pytest.raises(ToneError):
        phasor(time, signal, 275e6, start, length)


def test_missing_tone_fails():
    time = uneven_time(42e-9)
    window = Window(time, 1.4 + 0.1 * np.cos(2 * np.pi * 250e6 * time), 2e-9, 40e-9, "v(if)")

    assert abs(window.tone(250e6)) == pytest.approx(0.1, rel=1e-4)
    with pytest.raises(ToneError, match="no tone at 275 MHz in v\\(if\\)"):
        window.tone(275e6)
    with pytest.raises(ToneError, match="no tone"):
        Window(time, np.full_like(time, 1.4), 2e-9, 40e-9).tone(275e6)


def test_sparse_data_fails():
    time = np.linspace(0, 42e-9, 300)

    with pytest.raises(ToneError, match="too few"):
        phasor(time, np.cos(2 * np.pi * 2.025e9 * time), 2.025e9, 2e-9, 40e-9)


def test_bad_data_fails():
    time = uneven_time(42e-9)

    with pytest.raises(ToneError, match="backwards"):
        phasor(time[::-1], np.cos(time), 275e6, 2e-9, 40e-9)
    with pytest.raises(ToneError):
        phasor(time, np.cos(time)[:-1], 275e6, 2e-9, 40e-9)
    with pytest.raises(ToneError, match="finite"):
        phasor(time, np.where(time > 20e-9, np.nan, 0.0), 275e6, 2e-9, 40e-9)


def test_power_dbm():
    assert power_dbm(1.0, 50) == pytest.approx(10.0)
    assert power_dbm(-1j * np.sqrt(0.2), 100) == pytest.approx(0.0)
