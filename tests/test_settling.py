# Settling and level tests

import numpy as np
import pytest

from chipnotchmixer.settling import drift, level, settled
from chipnotchmixer.tones import ToneError


def uneven_time(stop, points, seed=3):
    """A time axis with uneven steps, as ngspice writes it."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def test_level_of_a_ramp_is_its_midpoint():
    time = uneven_time(10e-9, 4000)
    assert level(time, 2.0 + 1e8 * time, 2e-9, 4e-9) == pytest.approx(2.4, abs=1e-9)


def test_square_wave_over_whole_periods_has_its_mean():
    time = uneven_time(20e-9, 40000)
    period = 1 / 1.75e9
    square = 1.3 + 0.5 * np.sign(np.sin(2 * np.pi * time / period))
    assert level(time, square, 4e-9, 14 * period) == pytest.approx(1.3, abs=2e-3)


def test_settled_tone_shows_no_drift():
    time = uneven_time(52e-9, 60000)
    settled = 0.8 + 0.03 * np.sin(2 * np.pi * 2.025e9 * time)
    assert drift(time, settled, 12e-9, 40e-9, 8e-9) < 1e-3


def test_exponential_drift_is_measured():
    time = uneven_time(52e-9, 20000)
    tau = 4e-9
    settling = 1.3 - 0.1 * np.exp(-time / tau)
    expected = (0.1 * tau / 8e-9) * (np.exp(-12e-9 / tau) - np.exp(-20e-9 / tau)) \
        - (0.1 * tau / 8e-9) * (np.exp(-44e-9 / tau) - np.exp(-52e-9 / tau))
    assert drift(time, settling, 12e-9, 40e-9, 8e-9) == pytest.approx(abs(expected), rel=1e-3)
    assert drift(time, settling, 12e-9, 40e-9, 8e-9) > 2e-3


def test_span_outside_the_data_fails():
    time = uneven_time(30e-9, 1000)
    with pytest.raises(ToneError):
        level(time, np.ones_like(time), 25e-9, 10e-9)
    with pytest.raises(ToneError):
        drift(time, np.ones_like(time), 12e-9, 10e-9, 20e-9)


class Plot(dict):
    pass


def test_unsettled_gate_is_measured_not_refused():
    time = uneven_time(52e-9, 20000)
    ramp = 1.3 + 20e-3 * time / 52e-9
    plot = Plot({"time": time, "v(xdut.gate_p)": ramp, "v(xdut.gate_n)": np.full_like(time, 1.3),
                 "v(xdut.b_p)": np.full_like(time, 0.75), "v(xdut.b_n)": np.full_like(time, 0.75)})

    gate, quad = settled(plot, 12e-9, 40e-9)

    # The means of 12 to 20 ns and of 44 to 52 ns lie 32 ns apart on the ramp
    assert gate == pytest.approx(20e-3 * 32 / 52, rel=1e-3)
    assert quad == pytest.approx(0, abs=1e-9)
