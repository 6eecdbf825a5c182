# chipnotchmixer model

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, root

from .raw import spice_number

LO = 1.75e9
RF = 2.025e9
IMAGE = 1.475e9
IF = 275e6
RIPPLE = 2 * LO
SOURCE_OHMS = 50.0
BAND = np.linspace(1.3e9, 2.2e9, 37)
PHASE_BAND = np.linspace(1.475e9, 2.025e9, 23)
HIGH_BAND = PHASE_BAND + RIPPLE
SIDEBANDS = (-2, -1, 0, 1)
PORTS = ("g", "s", "a", "m", "b", "if")
UNITS = (1, 2, 4, 8)


class BlockError(ValueError):
    """A block simulation result that is missing or cannot be read."""


def omega(frequency):
    return 2 * math.pi * np.asarray(frequency, dtype=float)


# Coils

def coil_impedance(inductance, frequency, quality=10.0):
    """Lumped coil: series loss set for its Q (10 in the macro) at 1.5 GHz."""
    resistance = 2 * math.pi * 1.5e9 * inductance / quality
    return resistance + 1j * omega(frequency) * inductance


def macro_coils(path):
    """Lg, Ls, L1 and L2 of the macro netlist, in henries."""
    values = {}
    names = {"xlgp": "lg", "xlsp": "ls", "xl1p": "l1", "xl2p": "l2"}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            match = re.search(r"\bl\s*=\s*(\S+)", line)
            if not match:
                raise BlockError(f"{path}: no inductance on {words[0]}")
            values[names[words[0].lower()]] = spice_value(match.group(1))
    if set(values) != set(names.values()):
        raise BlockError(f"{path}: coils {sorted(set(names.values()) - set(values))} not found")
    return values


# Lossless bridged-T

def lossless_zero(inductance, bridge, shunt):
    """Notch of the lossless bridged-T (C1 across two coils L, C2 from their middle to ground).

    The transfer vanishes where w^4 C1 C2 L^2 - 2 w^2 C1 L + 1 = 0. The upper root is the notch,
    which needs C1 > C2."""
    if bridge <= shunt:
        raise ValueError("the bridged-T has a real notch only for C1 above C2")
    square = (1 + math.sqrt(1 - shunt / bridge)) / (inductance * shunt)
    return math.sqrt(square) / (2 * math.pi)


def find_null(frequency, response):
    """Frequency of the least magnitude, refined by a parabola through its neighbours."""
    magnitude = np.abs(response)
    lowest = int(np.argmin(magnitude))
    if lowest in (0, len(magnitude) - 1):
        return math.nan
    left, middle, right = np.log(magnitude[lowest - 1:lowest + 2])
    curvature = left - 2 * middle + right
    step = frequency[1] - frequency[0]
    offset = 0.5 * (left - right) / curvature if curvature > 0 else 0.0
    return float(frequency[lowest] + offset * step)


# Transconductor

TRANSCONDUCTOR = ("coupling_f", "bias_s", "input_f", "feedback_f", "gm_s", "delay_s", "output_s", "source_f",
                  "gate_f", "channel_ohm", "drain_source_f", "pin_f")


def fold(full, keep):
    """Admittances at the kept nodes once every other node is eliminated."""
    inner = [node for node in range(full.shape[1]) if node not in keep]
    outer = full[:, keep][:, :, keep]
    if not inner:
        return outer
    across = full[:, keep][:, :, inner]
    back = full[:, inner][:, :, keep]
    return outer - across @ np.linalg.solve(full[:, inner][:, :, inner], back)


def transconductor_matrix(parameters, frequency, internal=False):
    """Admittances of one transconductor side at g, s, a (and its gate nodes when internal).

    g reaches the gate x through the coupling capacitor, and x sees the bias resistor and its own
    capacitance to ground. The channel resistance leads from x to the intrinsic gate y, which holds Cgs
    plus Cex (input_f) to s and Cgd (feedback_f) to a. The drain current is gm exp(-jw delay) (vy - vs),
    with the output conductance and capacitance from a to s. The source and the pin g have their own
    capacitance to ground."""
    coupling, bias, cin, cgd, gm, delay, gds, csource, cgate, channel, cds, cpin = parameters
    w = omega(frequency)
    jw = 1j * w
    full = np.zeros((len(w), 5, 5), dtype=complex)
    g, s, a, x, y = range(5)

    def branch(one, two, admittance):
        full[:, one, one] += admittance
        full[:, two, two] += admittance
        full[:, one, two] -= admittance
        full[:, two, one] -= admittance

    branch(g, x, jw * coupling)
    branch(x, y, 1 / channel)
    branch(y, s, jw * cin)
    branch(y, a, jw * cgd)
    branch(a, s, gds + jw * cds)
    full[:, x, x] += bias + jw * cgate
    full[:, s, s] += jw * csource
    full[:, g, g] += jw * cpin
    transfer = gm * np.exp(-jw * delay)
    full[:, a, y] += transfer
    full[:, a, s] -= transfer
    full[:, s, y] -= transfer
    full[:, s, s] += transfer
    if internal:
        return full
    return fold(full, [g, s, a])


FITTED = [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 0), (2, 1)]


def fit_transconductor(frequency, measured):
    """Fit the transconductor's elements to the measured g, s, a pin admittances (every term but the drain's own)."""
    start = np.array([1.8e-12, 2e-4, 4e-13, 5e-14, 0.04, 5e-12, 2e-3, 1e-13, 5e-14, 5.0, 2e-14, 5e-14])
    scale = np.abs(np.array([measured[:, i, j] for i, j in FITTED])).mean(axis=1)

    def residual(logs):
        model = transconductor_matrix(start * np.exp(logs), frequency)
        error = np.concatenate([(model[:, i, j] - measured[:, i, j]) / scale[k] for k, (i, j) in enumerate(FITTED)])
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.zeros(len(start)), method="lm", max_nfev=6000)
    parameters = start * np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    return parameters, worst


# C1 bank

def bank_admittance(parameters, frequency, code):
    """C1 branch: R1 + R2 in series with the fixed MIM, the off units and every unit that the code turns on.

    Each unit on is its two plates in series with its res_high_po and switch (resistance, capacitance);
    off, it leaves a small capacitance that the fixed part already holds at code 0."""
    series, fixed = parameters[0], parameters[1]
    w = omega(frequency)
    jw = 1j * w
    core = jw * fixed
    for bit in range(4):
        if (code >> bit) & 1:
            resistance, capacitance, off = parameters[2 + 3 * bit: 5 + 3 * bit]
            core = core + 1 / (resistance + 1 / (jw * capacitance)) - jw * off
    return 1 / (series + 1 / core)


def fit_bank(frequency, measured):
    """Fit R1 + R2, the fixed capacitance and each unit to the branch admittance at codes 0, 1, 2, 4 and 8.

    The start comes from the data: code 0 gives the series resistance and the fixed capacitance, and
    each unit's code gives its own step. The fit may then move each element by up to a factor of 20."""
    w = omega(frequency)
    middle = len(frequency) // 2
    empty = 1 / measured[0][middle]
    series = max(empty.real * 0.5, 0.05)
    fixed = -1 / (w[middle] * (empty - series).imag)
    start = [series, fixed]
    for unit in UNITS:
        step = 1 / (1 / measured[unit][middle] - series) - 1j * w[middle] * fixed
        impedance = 1 / step
        start += [max(impedance.real, 1.0), -1 / (w[middle] * impedance.imag), 0.1 * (-1 / (w[middle] * impedance.imag))]
    start = np.array(start)
    codes = [0, *UNITS]

    def residual(logs):
        parameters = start * np.exp(logs)
        error = np.concatenate([(bank_admittance(parameters, frequency, code) - measured[code]) / np.abs(measured[code])
                                for code in codes])
        return np.concatenate([error.real, error.imag])

    limit = math.log(20)
    result = least_squares(residual, np.zeros(len(start)), bounds=(-limit, limit), method="trf", max_nfev=8000)
    parameters = start * np.exp(result.x)
    return parameters, float(np.max(np.abs(residual(result.x))))


# Node admittances

def shunt_branch(parameters, frequency):
    """M to ground: C2 behind its strap and return resistance, with the capacitance of M itself."""
    node, resistance, capacitance = parameters
    jw = 1j * omega(frequency)
    return jw * node + 1 / (resistance + 1 / (jw * capacitance))


def fit_shunt(frequency, measured):
    start = np.array([20e-15, 2.0, 1.1e-12])

    def residual(logs):
        error = (shunt_branch(start * np.exp(logs), frequency) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.zeros(3), method="lm", max_nfev=4000)
    return start * np.exp(result.x), float(np.max(np.abs(residual(result.x))))


def node_admittance(parameters, frequency):
    """A node to ground: a conductance and a capacitance."""
    conductance, capacitance = parameters
    return conductance + 1j * omega(frequency) * capacitance


def fit_node(frequency, measured):
    w = omega(frequency)
    basis = np.column_stack([np.ones_like(w), w])
    conductance = np.linalg.lstsq(basis, measured.real, rcond=None)[0]
    capacitance = np.linalg.lstsq(basis[:, 1:], measured.imag, rcond=None)[0]
    parameters = np.array([conductance[0] + conductance[1] * w.mean(), capacitance[0]])
    worst = float(np.max(np.abs(node_admittance(parameters, frequency) - measured) / np.abs(measured)))
    return parameters, worst


# Block results

def read_block(folder, name, vectors, real=False):
    """Sweep values and vectors (complex unless real) of one wrdata table."""
    path = Path(folder) / name
    if not path.is_file():
        raise BlockError(f"block result {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"block result {path} cannot be read: {error}") from None
    width = 1 + (1 if real else 2) * vectors
    if data.shape[0] == 0 or data.shape[1] != width or not np.all(np.isfinite(data)):
        raise BlockError(f"block result {path} does not hold its sweep and {vectors} {'real' if real else 'complex'} vectors")
    if real:
        return data[:, 0], data[:, 1:]
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def pin_matrix(folder, prefix, ports=PORTS):
    """Admittance matrix of the core's pins, one table for each driven pin.

    Each pin sits behind a source whose outer node is held by 1 F, so a unit source puts -1 V on its pin
    and the currents into the pins are minus the admittances."""
    columns = []
    frequency = None
    for port in ports:
        got, currents = read_block(folder, f"{prefix}_{port}.txt", len(PORTS))
        if frequency is not None and not np.allclose(got, frequency):
            raise BlockError(f"{prefix}_{port}.txt has other frequencies than {prefix}_{ports[0]}.txt")
        frequency = got
        columns.append(-currents)
    return frequency, np.stack(columns, axis=2)


# LO drive at the gates

def source_harmonics(path, harmonics):
    """Complex Fourier coefficients of the p-side LO source, read from its PWL in the bench's LO file."""
    text = Path(path).read_text()
    match = re.search(r"^vlop\s+\S+\s+\S+\s+pwl\(([^)]*)\)\s*r\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BlockError(f"{path} has no repeating PWL on vlop")
    words = [spice_value(word) for word in match.group(1).split()]
    times, levels = np.array(words[0::2]), np.array(words[1::2])
    repeat = spice_value(match.group(2))
    period = times[-1] - repeat
    if abs(period * LO - 1) > 1e-3:
        raise BlockError(f"{path}: the LO repeats every {period:.4g} s, not at {LO:g} Hz")
    grid = repeat + np.arange(4096) * period / 4096
    wave = np.interp(grid, times, levels)
    spectrum = np.fft.fft(wave) / len(grid)
    phase = np.exp(-2j * math.pi * np.array(harmonics) * repeat / period)
    return {harmonic: spectrum[harmonic] * phase[index] for index, harmonic in enumerate(harmonics)}


def spice_value(word):
    """A SPICE number of a netlist or source, as a block error when it cannot be read."""
    try:
        return spice_number(word)
    except ValueError:
        raise BlockError(f"cannot read the number {word!r}") from None


def gate_levels(mean, transfer, source, phases):
    """Gate voltages of both pairs at each LO phase: the mean plus every harmonic through its coupling."""
    wave = np.full(len(phases), float(mean))
    for harmonic, gain in transfer.items():
        wave = wave + 2 * np.real(gain * source[harmonic] * np.exp(1j * harmonic * phases))
    swing = wave - mean
    return mean + swing, mean - swing


# Transconductor curvature

def curvature(points):
    """gm, gds and the second derivatives of the drain current from a grid of pin levels.

    Each point is (drain current, drain pin, source pin). The gate is held by its bias resistor, so vgs
    moves against the source pin and vds with the drain less the source."""
    points = np.asarray(points, dtype=float)
    centre = points[np.argmin(np.abs(points[:, 1] - np.median(points[:, 1])) + np.abs(points[:, 2] - np.median(points[:, 2])))]
    gate = -(points[:, 2] - centre[2])
    drain = (points[:, 1] - points[:, 2]) - (centre[1] - centre[2])
    basis = np.column_stack([np.ones_like(gate), gate, drain, gate ** 2 / 2, gate * drain, drain ** 2 / 2])
    if len(points) < 6 or np.linalg.matrix_rank(basis) < 6:
        raise BlockError("the drain current grid does not span the gate and drain levels")
    coefficients = np.linalg.lstsq(basis, points[:, 0], rcond=None)[0]
    return dict(zip(("current", "gm", "gds", "gm_gate", "gm_drain", "gds_drain"), coefficients))


# Whole mixer

@dataclass
class Mixer:
    """Every element of one side of the mixer, as fitted to the block simulations of one corner."""
    coils: dict
    transconductor: np.ndarray
    bank: np.ndarray
    shunt: np.ndarray
    node_a: np.ndarray
    node_b: np.ndarray
    node_b_held: np.ndarray
    residual: np.ndarray
    draw_levels: np.ndarray
    draw_currents: np.ndarray
    tail: float
    bias: dict
    code: int
    fit: dict = field(default_factory=dict)
    bridge_am: np.ndarray = None
    quad_conductance: np.ndarray = None
    quad_capacitance: np.ndarray = None
    steering: dict = None
    gate_coupling: np.ndarray = None
    gate_swing: np.ndarray = None
    backward: np.ndarray = None
    output_admittance: np.ndarray = None
    waveforms: dict = field(default_factory=dict)

    def node_b_harmonic(self, harmonic, frequency):
        """Fourier coefficient of the quad's input admittance across the LO cycle."""
        conductance = np.fft.fft(self.quad_conductance)[harmonic] / len(self.quad_conductance)
        capacitance = np.fft.fft(self.quad_capacitance)[harmonic] / len(self.quad_capacitance)
        return conductance + 1j * omega(frequency) * capacitance

    def pin_residual(self, frequency):
        """What the transconductor's pins simulated beyond its fitted elements, inside the simulated band.

        The drain's own term holds the C1 branch and node A, so it is left to them."""
        inside = (frequency >= BAND[0] - 1) & (frequency <= BAND[-1] + 1)
        result = np.zeros((len(frequency), 3, 3), dtype=complex)
        if self.residual is None or not inside.any():
            return result
        for i in range(3):
            for j in range(3):
                if (i, j) != (2, 2):
                    values = self.residual[:, i, j]
                    result[inside, i, j] = (np.interp(frequency[inside], BAND, values.real)
                                            + 1j * np.interp(frequency[inside], BAND, values.imag))
        return result

    def network(self, frequency, code=None, quad=True):
        """Nodal admittance matrix of one side: pin, g, s, a, m, b, then the transconductor's gates x and y."""
        code = self.code if code is None else code
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        count = len(frequency)
        matrix = np.zeros((count, 8, 8), dtype=complex)
        pin, g, s, a, m, b, x, y = range(8)

        def branch(one, two, admittance):
            matrix[:, one, one] += admittance
            matrix[:, one, two] -= admittance
            matrix[:, two, one] -= admittance
            matrix[:, two, two] += admittance

        # Source, input coils and the transconductor
        matrix[:, pin, pin] += 1 / SOURCE_OHMS
        quality = self.coils.get("quality", 10.0)
        branch(pin, g, 1 / coil_impedance(self.coils["lg"], frequency, quality))
        matrix[:, s, s] += 1 / coil_impedance(self.coils["ls"], frequency, quality)
        inner = transconductor_matrix(self.transconductor, frequency, internal=True)
        place = [g, s, a, x, y]
        matrix[np.ix_(range(count), place, place)] += inner
        matrix[np.ix_(range(count), [g, s, a], [g, s, a])] += self.pin_residual(frequency)

        # Notch: C1 branch, the two coils, C2 at M and the nodes' own admittances
        branch(a, b, bank_admittance(self.bank, frequency, code))
        branch(a, m, 1 / coil_impedance(self.coils["l1"], frequency, quality))
        branch(m, b, 1 / coil_impedance(self.coils["l2"], frequency, quality))
        matrix[:, m, m] += shunt_branch(self.shunt, frequency)
        matrix[:, a, a] += node_admittance(self.node_a, frequency)
        if self.bridge_am is not None:
            branch(a, m, node_admittance(self.bridge_am, frequency))
        if not quad:
            matrix[:, b, b] += 1j * omega(frequency) * self.node_b_held[1]
        elif self.quad_conductance is None:
            matrix[:, b, b] += node_admittance(self.node_b, frequency)
        else:
            matrix[:, b, b] += self.node_b_harmonic(0, frequency)
        return matrix

    def transfer(self, frequency, code=None):
        """Node voltages of one side for 1 V at its source."""
        matrix = self.network(frequency, code)
        drive = np.zeros(matrix.shape[:2], dtype=complex)
        drive[:, 0] = 1 / SOURCE_OHMS
        return np.linalg.solve(matrix, drive[..., None])[..., 0]

    def driving_point(self, frequency, code=None):
        """Admittance that the network offers B, with the capacitance of the held pair at B but not its conductance.

        The IF pins are held for that capacitance, because their shunt capacitors short them at twice the LO
        and above."""
        impedance = np.linalg.inv(self.network(frequency, code, quad=False))[:, 5, 5]
        return 1 / impedance

    def b_waveform(self, code=None):
        key = (self.code if code is None else code, self.gate_coupling is not None)
        if key not in self.waveforms:
            self.waveforms[key] = self.solve_b(code)
        return self.waveforms[key]

    def solve_b(self, code=None):
        """B across one LO period with the LO running, by harmonic balance.

        The core's B pin passes the current of its table at each phase and level. The network takes the
        tail current at DC and its driving-point admittance at every harmonic of the LO."""
        count = self.draw_currents.shape[0]
        harmonics = np.arange(count // 2 + 1)
        admittance = np.zeros(len(harmonics), dtype=complex)
        admittance[1:] = self.driving_point(harmonics[1:] * LO, code)

        def current(levels):
            return np.array([np.interp(level, self.draw_levels, row) for level, row in zip(levels, self.draw_currents)])

        # Charge that the gate swing pushes through the switches' capacitance into B
        injected = np.zeros(count)
        if self.gate_coupling is not None:
            coupling = np.fft.irfft(np.fft.rfft(self.gate_coupling), count) * count / len(self.gate_coupling)
            coarse = np.arange(len(self.gate_swing) // 2 + 1)
            slope = np.fft.irfft(1j * coarse * np.fft.rfft(self.gate_swing), count) * count / len(self.gate_swing) * 2 * math.pi * LO
            injected = coupling * slope

        def residual(levels):
            return current(levels) + injected - self.tail - np.fft.irfft(admittance * np.fft.rfft(levels), count)

        mean = self.draw_currents.mean(axis=0)
        order = np.argsort(mean)
        start = np.full(count, np.interp(self.tail, mean[order], self.draw_levels[order]))
        result = root(residual, start, method="hybr")
        if not result.success or np.max(np.abs(residual(result.x))) > 1e-6:
            raise BlockError(f"the harmonic balance of B did not converge: {result.message}")
        if result.x.min() < self.draw_levels[0] or result.x.max() > self.draw_levels[-1]:
            raise BlockError("B leaves the swept levels over the LO period")
        return result.x

    def ripple(self, code=None):
        """Common-mode node voltages at twice the LO, set by the commutation of the quad at B."""
        levels = self.b_waveform(code)
        target = 2 * np.fft.fft(levels)[2] / len(levels)
        matrix = self.network([RIPPLE], code)
        drive = np.zeros((1, 8), dtype=complex)
        drive[0, 5] = 1
        unit = np.linalg.solve(matrix, drive[..., None])[0, :, 0]
        return unit * target / unit[5]

    def coupling(self, ripple):
        """Currents out of each node at f + 2 LO for voltages at f, where the ripple (half its phasor) moves the
        transconductor's bias."""
        gate_ripple = ripple[7] - ripple[2]
        drain_ripple = ripple[3] - ripple[2]
        bias = self.bias
        on_gate = bias["gm_gate"] * gate_ripple + bias["gm_drain"] * drain_ripple
        on_drain = bias["gm_drain"] * gate_ripple + bias["gds_drain"] * drain_ripple
        row = np.zeros(8, dtype=complex)
        row[7] += on_gate
        row[2] -= on_gate + on_drain
        row[3] += on_drain
        matrix = np.zeros((8, 8), dtype=complex)
        matrix[3] += row
        matrix[2] -= row
        return matrix

    def quad_coefficient(self, harmonic, frequency):
        """Fourier coefficient of the quad's B admittance for a signal at a signed frequency."""
        if frequency < 0:
            return np.conj(self.node_b_harmonic(-harmonic, -frequency))
        return self.node_b_harmonic(harmonic, frequency)

    def forward(self, harmonic, frequency):
        """Switch current into the differential IF per volt at B, at a signed input frequency."""
        for key, values in self.steering.items():
            if abs(key - abs(frequency)) < 1e3:
                coefficient = np.fft.fft(values)[(harmonic if frequency > 0 else -harmonic) % len(values)] / len(values)
                return coefficient if frequency > 0 else np.conj(coefficient)
        raise ValueError(f"the quad's steering was not simulated at {frequency:g} Hz")

    def at_if(self, values, harmonic, frequency):
        """Coefficient of a quantity simulated at the IF, for a signal at +IF or -IF."""
        coefficient = np.fft.fft(values)[(harmonic if frequency > 0 else -harmonic) % len(values)] / len(values)
        return coefficient if frequency > 0 else np.conj(coefficient)

    def steer(self, harmonic, frequency):
        """Differential IF voltage per differential B voltage through one LO harmonic, the IF on its own load."""
        target = frequency + harmonic * LO
        return -self.forward(harmonic, frequency) / self.at_if(self.output_admittance, 0, target)

    def tone(self, frequency, code=None):
        """Node voltages of every sideband f + 2n LO, and the IF, for 1 V at the source at f, solved together.

        Each node holds the analytic amplitude of its sideband, so a negative frequency stands for the
        conjugate of the tone at its magnitude. The quad's B admittance couples sidebands through its
        even LO harmonics, and the transconductor's bias ripple couples neighbours. The quad joins every
        sideband at B to the IF (275 MHz above or below zero) through its odd harmonics both ways. The IF
        unknown is half the differential IF voltage, as B is one side of the differential B."""
        signed = [frequency + 2 * order * LO for order in SIDEBANDS]
        target = IF if frequency > LO else -IF
        count = len(signed)
        size = 8 * count + 1
        ripple = self.ripple(code)
        up, down = self.coupling(ripple / 2), self.coupling(np.conj(ripple) / 2)
        system = np.zeros((size, size), dtype=complex)
        for row, own in enumerate(signed):
            matrix = self.network([abs(own)], code)[0]
            system[8 * row:8 * row + 8, 8 * row:8 * row + 8] = matrix if own > 0 else np.conj(matrix)
            for column, other in enumerate(signed):
                if column == row:
                    continue
                harmonic = 2 * (SIDEBANDS[row] - SIDEBANDS[column])
                system[8 * row + 5, 8 * column + 5] += self.quad_coefficient(harmonic, other)
                if harmonic == 2:
                    system[8 * row:8 * row + 8, 8 * column:8 * column + 8] += up
                elif harmonic == -2:
                    system[8 * row:8 * row + 8, 8 * column:8 * column + 8] += down

            # The quad between this sideband at B and the IF
            to_if = round((target - own) / LO)
            system[-1, 8 * row + 5] += self.forward(to_if, own)
            system[8 * row + 5, -1] += self.at_if(self.backward, -to_if, target)
        system[-1, -1] += self.at_if(self.output_admittance, 0, target)
        drive = np.zeros(size, dtype=complex)
        drive[8 * SIDEBANDS.index(0)] = 1 / SOURCE_OHMS
        solution = np.linalg.solve(system, drive)
        return dict(zip(signed, solution[:-1].reshape(count, 8))), solution[-1]

    def output(self, frequency, code=None):
        """Half the differential IF and the pin voltage of one side, for a tone at the source."""
        voltages, value = self.tone(frequency, code)
        return value, voltages[frequency][0]

    def conversion(self, rf=RF, code=None):
        """Conversion gain over the pins and image rejection, both in dB."""
        wanted, pin = self.output(rf, code)
        unwanted, _ = self.output(2 * LO - rf, code)
        return 20 * math.log10(abs(wanted) / abs(pin)), 20 * math.log10(abs(wanted) / abs(unwanted))

    def notch(self, code=None):
        """Null of B for a drive at the pins with the quad at its mean admittance, and its offset from the image."""
        frequency = np.arange(1.30e9, 1.70e9 + 1, 0.25e6)
        voltages = self.transfer(frequency, code)
        null = find_null(frequency, voltages[:, 5])
        return null, null - IMAGE


def log_values(text, pattern, count=None, what="block"):
    """Numbers of every log line that matches, failing on none or on the wrong count."""
    found = re.findall(pattern, text, re.MULTILINE)
    rows = [tuple(float(value) for value in ((match,) if isinstance(match, str) else match)) for match in found]
    if not rows or (count is not None and len(rows) != count):
        raise BlockError(f"the block log holds {len(rows)} {what} lines, not {count or 'any'}")
    return rows


def characterize(folder, log, coils, code):
    """Fit the model's passive network, transconductor and large-signal quad to the block results.

    The quad's small-signal admittance and steering across the LO cycle come later from add_phases,
    because they are simulated at the B levels that this model's harmonic balance finds."""
    folder = Path(folder)
    fit = {}

    # Pin admittances with the p pair held on
    frequency, held = pin_matrix(folder, "held")
    if not np.allclose(frequency, BAND):
        raise BlockError("the held-pair tables do not span 1.3 to 2.2 GHz in 25 MHz steps")
    transconductor, fit["transconductor"] = fit_transconductor(frequency, held[:, :3, :3])
    residual = held[:, :3, :3] - transconductor_matrix(transconductor, frequency)

    # Bank units
    units = {}
    for unit_code in (0, *UNITS):
        got, currents = read_block(folder, f"bank_{unit_code}.txt", 2)
        if not np.allclose(got, BAND):
            raise BlockError(f"bank_{unit_code}.txt does not span the band")
        units[unit_code] = currents[:, 0]
    bank, fit["bank"] = fit_bank(frequency, units)
    branch = bank_admittance(bank, frequency, code)

    # Nodes A, M and B with the pair held on. A crosses under the M strap, so
    # their coupling is a branch across L1 and not a load on either node.
    bridge_am = None
    if np.max(np.abs(held[:, 2, 3])) > 1e-3 * np.max(np.abs(held[:, 3, 3])):
        bridge_am, fit["bridge_am"] = fit_node(frequency, -held[:, 2, 3])
    shunt, fit["shunt"] = fit_shunt(frequency, held[:, 3, 3] + held[:, 2, 3])
    drain = transconductor_matrix(transconductor, frequency)[:, 2, 2]
    node_a, fit["node_a"] = fit_node(frequency, held[:, 2, 2] + held[:, 2, 3] - branch - drain)
    output = held[:, 5, 5]
    node_b, fit["node_b"] = fit_node(frequency, held[:, 4, 4] - held[:, 4, 5] * held[:, 5, 4] / output - branch)
    node_b_held, _ = fit_node(frequency, held[:, 4, 4] - branch)

    # Current out of B at each LO phase and each held B level
    drawn = []
    while (folder / f"draw_{len(drawn)}.txt").is_file():
        levels, currents = read_block(folder, f"draw_{len(drawn)}.txt", 1, real=True)
        if len(levels) < 5 or np.any(np.diff(levels) <= 0):
            raise BlockError(f"draw_{len(drawn)}.txt is not a sweep of the B level")
        drawn.append(currents[:, 0])
    if len(drawn) < 16:
        raise BlockError(f"the block folder holds {len(drawn)} sweeps of the quad current, fewer than 16")

    # Transconductor curvature; its drain current is the tail that B passes at DC
    grid = log_values(log, r"^block grid \S+ \S+ id = (\S+) va = (\S+) vs = (\S+)", 9, "drain current grid")
    bias = curvature(grid)

    return Mixer(coils=coils, transconductor=transconductor, bank=bank, shunt=shunt, node_a=node_a, node_b=node_b,
                 node_b_held=node_b_held, residual=residual, bridge_am=bridge_am,
                 draw_levels=levels, draw_currents=np.array(drawn),
                 tail=float(bias["current"]), bias=bias, code=code, fit=fit)


def add_phases(mixer, folder, count, swing):
    """Quad at each LO phase, simulated with B held at its running level.

    B is driven differentially by sources of +1 V with the IF pins held, which gives the B admittance and
    the switches' current into the IF pins, around the RF band and around the sidebands 2 LO above it.
    Then the IF pins are driven at 275 MHz with B held, through series sources that put -1 V on if_p,
    which gives the IF admittance and the current that the IF voltage sends back into B. A is held
    throughout, so the C1 branch is taken out of the B admittance."""
    frequency = np.concatenate([PHASE_BAND, HIGH_BAND])
    conductance, capacitance = [], []
    forward = np.zeros((count, len(frequency)), dtype=complex)
    backward, output = np.zeros(count, dtype=complex), np.zeros(count, dtype=complex)
    worst = 0.0
    for index in range(count):
        currents = []
        for band, suffix in ((PHASE_BAND, ""), (HIGH_BAND, "high_")):
            got, held = read_block(folder, f"phase_{suffix}{index}.txt", 3)
            if not np.allclose(got, band):
                raise BlockError(f"phase_{suffix}{index}.txt has the wrong frequencies")
            currents.append(held)
        currents = np.concatenate(currents)
        value, error = fit_node(frequency, -currents[:, 0] - bank_admittance(mixer.bank, frequency, mixer.code))
        worst = max(worst, error)
        conductance.append(value[0])
        capacitance.append(value[1])
        forward[index] = (currents[:, 1] - currents[:, 2]) / 2
        got, driven = read_block(folder, f"phase_if_{index}.txt", 3)
        if not np.allclose(got, [IF]):
            raise BlockError(f"phase_if_{index}.txt is not at the IF")
        backward[index] = driven[0, 0]
        output[index] = -(driven[0, 1] - driven[0, 2]) / 2
    coupling = []
    for index in range(count):
        _, currents = read_block(folder, f"phase_gate_{index}.txt", 1)
        coupling.append(currents[0, 0].imag / (2 * math.pi * LO))
    mixer.gate_coupling = np.array(coupling)
    mixer.gate_swing = np.asarray(swing, dtype=float)
    mixer.quad_conductance = np.array(conductance)
    mixer.quad_capacitance = np.array(capacitance)
    mixer.steering = {key: forward[:, index] for index, key in enumerate(frequency)}
    mixer.backward = backward
    mixer.output_admittance = output
    mixer.waveforms.clear()
    mixer.fit["quad"] = worst
    return mixer


# Noise

NOISE_PART = re.compile(r"(_thermal|_1overf|\.msky130\S*\.\w+)$")


def noise_tables(folder):
    """Output noise density of each device in the rf, image and if tables of a noise run, in V/sqrt(Hz)."""
    tables = {}
    for name in ("rf", "image", "if"):
        path = Path(folder) / f"noise_{name}.txt"
        if not path.is_file():
            raise BlockError(f"noise table {path} is missing")
        values, total = {}, None
        for line in path.read_text(errors="replace").splitlines():
            if not line.strip().startswith(("onoise", "inoise")):
                continue
            match = re.match(r"^(\S+) = ([-+0-9.eE]+)$", line.strip())
            if not match:
                raise BlockError(f"{path} holds a line that cannot be read: {line.strip()[:60]}")
            key, value = match.group(1), float(match.group(2))
            if key == "onoise_spectrum":
                total = value
            elif key.startswith("onoise") and not NOISE_PART.search(key):
                device = re.search(r"xcore\.(x\d+|r\w+?)(?:\.|$)", key)
                device = device.group(1) if device else key.split("onoise_", 1)[-1]
                values[device] = values.get(device, 0.0) + value ** 2
        if total is None or not values:
            raise BlockError(f"the noise table {path} has no total or no devices")
        if abs(sum(values.values()) / total ** 2 - 1) > 0.01:
            raise BlockError(f"the devices of the noise table {path} do not add up to its total")
        tables[name] = values
    return tables


def netlist_devices(path):
    """Nodes and model of every device of the core netlist, by lower-case instance name."""
    devices = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "chipnotchmixer_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxRr":
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = (plain[:-1], plain[-1])
    return devices


def noise_figure(mixer, states, devices):
    """SSB noise figure from .noise with each switch pair held on, folded over the RF and image bands.

    B's noise at the RF and image frequencies reaches the IF through the quad's first LO harmonic. The
    switches and loads add their own noise at the IF. Only the source resistors' RF-band part is signal."""
    quad = {name for name, (nodes, _) in devices.items() if {"if_p", "if_n"} & set(nodes)}
    upper, lower = abs(mixer.steer(-1, RF)) ** 2, abs(mixer.steer(-1, IMAGE)) ** 2
    output = reference = 0.0
    for tables in states:
        for name in tables["rf"]:
            if name not in devices and not re.match(r"(rsrf|rslo|r\.xl)", name):
                raise BlockError(f"the noise log names {name}, which is neither a device of the core nor a coil or source")
        folded = {band: sum(value for name, value in tables[band].items() if name not in quad) for band in ("rf", "image")}
        output += upper * folded["rf"] + lower * folded["image"] + sum(tables["if"].get(name, 0.0) for name in quad)
        reference += upper * sum(value for name, value in tables["rf"].items() if name.startswith("rsrf"))
    return 10 * math.log10(output / reference)


def poly_noise(tables, devices):
    """Share of the RF-band noise at B that comes from the res_high_po resistors."""
    poly = {name for name, (_, device) in devices.items() if "res_high_po" in device}
    values = tables["rf"]
    return sum(values.get(name, 0.0) for name in poly) / sum(values.values())
