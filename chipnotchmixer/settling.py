# Settling and DC levels of a transient

import numpy as np

from .tones import ToneError


def level(time, values, start, length):
    """Mean of a waveform over [start, start + length], from its linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + length
    if not length > 0:
        raise ToneError(f"a level needs a positive length, not {length:g} s")
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise ToneError("a level needs matching time and value vectors of two points or more")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ToneError(f"the span {start * 1e9:g} to {stop * 1e9:g} ns lies outside the data "
                        f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")

    # Integrate the interpolated waveform over the span
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [min(stop, time[-1])]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (grid[-1] - grid[0]))


def drift(time, values, start, length, span):
    """How far the mean at the window's opening lies from the mean at its end.

    Each mean is taken over span seconds, which should hold whole cycles of the
    large periodic parts (the LO and its harmonics)."""
    if not 0 < span <= length:
        raise ToneError(f"the span {span * 1e9:g} ns must lie within the {length * 1e9:g} ns window")
    opening = level(time, values, start, span)
    closing = level(time, values, start + length - span, span)
    return abs(opening - closing)


# Nodes whose settling every transient bench prints
GATES = ("v(xdut.gate_p)", "v(xdut.gate_n)")
QUAD_INPUTS = ("v(xdut.b_p)", "v(xdut.b_n)")
SPAN = 8e-9


def settled(plot, start, length):
    """Largest drift of the gate means and of B across the window, in volts.

    The figures are printed for the settling rows to judge, so an unsettled run keeps its other figures."""
    time = plot["time"]
    gate = max(drift(time, plot[name], start, length, SPAN) for name in GATES)
    quad = max(drift(time, plot[name], start, length, SPAN) for name in QUAD_INPUTS)
    return gate, quad
