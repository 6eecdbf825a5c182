# Tone amplitude and phase

import numpy as np
from scipy.interpolate import CubicSpline

CYCLE_TOLERANCE = 1e-6

# Ask for 8 data points a cycle, where the spline reads a tone about 0.01 dB low
POINTS_PER_CYCLE = 8

# Call a tone missing 80 dB below the window's RMS, well above the spline's own floor
MISSING_BELOW = 1e-4


class ToneError(ValueError):
    """A tone that cannot be measured in the window asked for."""


def power_dbm(amplitude, resistance):
    """Power in dBm of a sine of this peak amplitude across a resistance."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def cycles(frequency, length):
    """Number of cycles of a tone in a window, which must be a whole number."""
    if not frequency > 0:
        raise ToneError(f"a tone needs a positive frequency, not {frequency:g} Hz")
    count = frequency * length
    whole = round(count)
    if whole < 1 or abs(count - whole) > CYCLE_TOLERANCE:
        raise ToneError(
            f"a {length * 1e9:g} ns window holds {count:.4f} cycles of {frequency / 1e6:g} MHz, "
            "not a whole number, so the tone would leak into its neighbours"
        )
    return whole


class Window:
    """A window of a transient, resampled onto a uniform grid.

    The phasor X of a tone at f describes abs(X) cos(2 pi f t + angle(X)) in simulation time t,
    so phases taken in windows that start at different times can be compared.
    """

    def __init__(self, time, values, start, length, label="the signal", points=None):
        time = np.asarray(time, dtype=float)
        values = np.asarray(values)
        self.start, self.length, self.label = float(start), float(length), label

        # Check the data
        if time.ndim != 1 or values.shape != time.shape:
            raise ToneError(f"{label} has {values.shape} values against {time.shape} time points")
        if len(time) < 4:
            raise ToneError(f"{label} has only {len(time)} time points")
        if np.iscomplexobj(values) or not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
            raise ToneError(f"{label} must be real and finite")
        if np.any(np.diff(time) < 0):
            raise ToneError(f"the time of {label} runs backwards")

        # Check the window against the data
        end = self.start + self.length
        slack = 1e-9 * self.length
        if not self.length > 0:
            raise ToneError(f"the window length must be positive, not {self.length:g} s")
        if self.start < time[0] - slack or end > time[-1] + slack:
            raise ToneError(
                f"the window {self.start * 1e9:g} to {end * 1e9:g} ns lies outside {label}, "
                f"which runs from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns"
            )

        # Keep the last of any repeated time points
        keep = np.append(np.diff(time) > 0, True)
        time, values = time[keep], values[keep]

        # Fit a spline over the window and a few points either side
        first = max(np.searchsorted(time, self.start, "right") - 4, 0)
        last = min(np.searchsorted(time, end, "left") + 4, len(time))
        spline = CubicSpline(time[first:last], values[first:last])
        self.count = int(np.count_nonzero((time >= self.start) & (time <= end)))

        # Resample at least twice as densely as the data
        if points is None:
            points = max(2 * self.count, 64)
        self.points = int(points)
        self.samples = spline(self.start + self.length * np.arange(self.points) / self.points)
        self.rms = float(np.std(self.samples))

        # Hold the floor above rounding noise, which is all that a steady signal carries
        self.floor = MISSING_BELOW * max(self.rms, 1e-9 * float(np.max(np.abs(self.samples))))

    def phasor(self, frequency):
        """Complex amplitude of the tone at a frequency."""
        whole = cycles(frequency, self.length)
        if 2 * whole >= self.points:
            raise ToneError(f"{frequency / 1e6:g} MHz is above half the resampling rate of {self.label}")
        if self.count < POINTS_PER_CYCLE * whole:
            raise ToneError(
                f"{self.label} has {self.count} time points in its window, too few for {whole} cycles "
                f"of {frequency / 1e6:g} MHz (set a smaller maximum step)"
            )
        kernel = np.exp(-2j * np.pi * whole * np.arange(self.points) / self.points)
        return complex(2 / self.points * np.dot(self.samples, kernel) * np.exp(-2j * np.pi * frequency * self.start))

    def tone(self, frequency):
        """As phasor, but a tone lost in the rest of the signal is an error."""
        value = self.phasor(frequency)
        if not abs(value) > self.floor:
            raise ToneError(f"there is no tone at {frequency / 1e6:g} MHz in {self.label}")
        return value


def phasor(time, values, frequency, start, length):
    """Complex amplitude of the tone at a frequency in one window of a transient."""
    return Window(time, values, start, length).phasor(frequency)
