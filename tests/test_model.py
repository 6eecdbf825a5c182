# Model tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TRANSCONDUCTOR = np.array([1.04e-12, 1.6e-3, 4.6e-13, 6.3e-14, 0.051, 1e-12, 2e-3, 2.4e-13, 1.5e-13, 8.4, 9.5e-15, 1e-15])


def lossless(inductance, bridge, shunt, load):
    """A mixer whose notch is the plain bridged-T: lossless coils, C1 alone, C2 alone."""
    return model.Mixer(
        coils={"lg": 14e-9, "ls": 0.39e-9, "l1": inductance, "l2": inductance, "quality": math.inf},
        transconductor=TRANSCONDUCTOR, bank=np.array([0.0, bridge] + [1.0, 1e-13, 1e-15] * 4),
        shunt=np.array([0.0, 0.0, shunt]), node_a=np.array([0.0, 0.0]), node_b=np.array([load, 0.0]), node_b_held=np.array([load, 0.0]), residual=None,
        draw_levels=np.linspace(0.5, 1.0, 5), draw_currents=np.ones((16, 5)) * 1e-3,
        tail=1e-3, bias={}, code=0)


@pytest.mark.parametrize("inductance, bridge, shunt", [(14e-9, 1.3e-12, 1.1e-12), (14e-9, 1.6e-12, 1.1e-12), (12e-9, 1.5e-12, 1.2e-12)])
def test_lossless_zero(inductance, bridge, shunt):
    print(f"lossless bridged-T, L = {inductance * 1e9:g} nH, C1 = {bridge * 1e12:g} pF, C2 = {shunt * 1e12:g} pF")
    expected = model.lossless_zero(inductance, bridge, shunt)
    null, _ = lossless(inductance, bridge, shunt, 1 / 35).notch()
    assert abs(null / expected - 1) < 1e-3


def test_lossless_zero_needs_bridge_above_shunt():
    with pytest.raises(ValueError):
        model.lossless_zero(14e-9, 1.0e-12, 1.1e-12)


def test_lossless_zero_ignores_the_load():
    first, _ = lossless(14e-9, 1.3e-12, 1.1e-12, 1 / 35).notch()
    second, _ = lossless(14e-9, 1.3e-12, 1.1e-12, 1 / 200).notch()
    assert abs(first / second - 1) < 1e-4


def test_missing_block_result_fails(tmp_path):
    print("characterising an empty folder")
    with pytest.raises(model.BlockError, match="missing"):
        model.characterize(tmp_path, "", {"lg": 14e-9, "ls": 0.39e-9, "l1": 14e-9, "l2": 14e-9}, 5)


def test_garbled_block_result_fails():
    print("reading a block table with a short, non-numeric row")
    with pytest.raises(model.BlockError, match="cannot be read|does not hold"):
        model.read_block(CASES, "garbled_block.txt", 1)


def test_block_result_with_wrong_width_fails(tmp_path):
    np.savetxt(tmp_path / "held_g.txt", np.ones((37, 5)))
    with pytest.raises(model.BlockError, match="does not hold"):
        model.read_block(tmp_path, "held_g.txt", 6)


def test_log_with_missing_lines_fails():
    text = "block grid 0 0 id = 1e-3 va = 0.7 vs = 0.0\n" * 8
    with pytest.raises(model.BlockError, match="8 drain current grid lines, not 9"):
        model.log_values(text, r"^block grid \S+ \S+ id = (\S+) va = (\S+) vs = (\S+)", 9, "drain current grid")


def test_curvature_of_a_known_quadratic():
    print("drain current grid from known gm, gds and second derivatives")
    truth = {"current": 3.4e-3, "gm": 0.044, "gds": 1.1e-3, "gm_gate": 0.31, "gm_drain": 0.01, "gds_drain": -6e-4}
    points = []
    for drain_step in (-0.02, 0, 0.02):
        for source_step in (-0.02, 0, 0.02):
            gate, drain = -source_step, drain_step - source_step
            current = (truth["current"] + truth["gm"] * gate + truth["gds"] * drain + truth["gm_gate"] * gate ** 2 / 2
                       + truth["gm_drain"] * gate * drain + truth["gds_drain"] * drain ** 2 / 2)
            points.append((current, 0.69 + drain_step, 0.001 + source_step))
    found = model.curvature(points)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_curvature_needs_a_grid():
    with pytest.raises(model.BlockError):
        model.curvature([(1e-3, 0.7, 0.0)] * 9)


def test_lo_harmonics_of_a_trapezoid():
    print("Fourier coefficients of the 1 V peak-to-peak LO with 50 ps edges")
    period, edge = 1 / 1.75e9, 50e-12
    found = model.source_harmonics(CASES / "square_lo.spice", (1, 3, 5))
    for harmonic in (1, 3, 5):
        argument = math.pi * harmonic * edge / period
        expected = 4 * 0.5 / (math.pi * harmonic) * math.sin(argument) / argument
        assert 2 * abs(found[harmonic]) == pytest.approx(expected, rel=2e-3)


def test_bank_fit_recovers_its_units():
    print("bank branch from known R1 + R2, fixed capacitance and units")
    truth = np.array([0.53, 1.09e-12, 1040, 5.7e-14, 2.4e-15, 533, 1.2e-13, 4.1e-15, 272, 2.44e-13, 6.6e-15, 137, 4.95e-13, 1.16e-14])
    measured = {code: model.bank_admittance(truth, model.BAND, code) for code in (0, 1, 2, 4, 8)}
    found, worst = model.fit_bank(model.BAND, measured)
    assert worst < 1e-6
    for code in range(16):
        assert np.allclose(model.bank_admittance(found, model.BAND, code), model.bank_admittance(truth, model.BAND, code), rtol=1e-5)


def write_noise(folder, tables):
    for name, values in tables.items():
        lines = [f"onoise_spectrum = {math.sqrt(sum(v ** 2 for v in values.values())):.10e}"]
        lines += [f"{key} = {value:.10e}" for key, value in values.items()]
        lines += [f"{key}_thermal = {value:.10e}" for key, value in values.items() if key.startswith("onoise_r")]
        (folder / f"noise_{name}.txt").write_text("\n".join(lines) + "\n")


class Steer:
    def __init__(self, upper, lower):
        self.upper, self.lower = upper, lower

    def steer(self, harmonic, frequency):
        assert harmonic == -1
        return self.upper if frequency > model.LO else self.lower


def test_noise_folding_of_known_tables(tmp_path):
    print("noise figure from tables with a source, a transconductor, a load and known steering")
    source, device, image, load = 1.0e-9, 1.5e-9, 0.5e-9, 4e-9
    write_noise(tmp_path, {
        "rf": {"onoise_rsrfp": source, "onoise.m.xcore.x3.msky130_fd_pr__nfet_01v8": device},
        "image": {"onoise_rsrfp": 0.1e-9, "onoise.m.xcore.x3.msky130_fd_pr__nfet_01v8": image},
        "if": {"onoise_r.xcore.x19.x0.rbody": load}})
    tables = model.noise_tables(tmp_path)
    devices = {"x3": (["a_p", "x", "s_p", "vss"], "sky130_fd_pr__nfet_01v8"), "x19": (["if_p", "vdd_if", "vss"], "sky130_fd_pr__res_high_po_5p73")}
    upper, lower = 3.0, 2.0
    expected = 10 * math.log10((upper ** 2 * (source ** 2 + device ** 2) + lower ** 2 * (0.1e-9 ** 2 + image ** 2) + load ** 2)
                               / (upper ** 2 * source ** 2))
    assert model.noise_figure(Steer(upper, lower), [tables], devices) == pytest.approx(expected, rel=1e-9)
    assert model.poly_noise(tables, devices) == 0


def test_noise_table_that_does_not_add_up_fails(tmp_path):
    write_noise(tmp_path, {"rf": {"onoise_rsrfp": 1e-9}, "image": {"onoise_rsrfp": 1e-9}, "if": {"onoise_rsrfp": 1e-9}})
    path = tmp_path / "noise_rf.txt"
    path.write_text(path.read_text().replace("onoise_spectrum = 1.0000000000e-09", "onoise_spectrum = 2.0000000000e-09"))
    with pytest.raises(model.BlockError, match="do not add up"):
        model.noise_tables(tmp_path)


def test_missing_noise_table_fails(tmp_path):
    write_noise(tmp_path, {"rf": {"onoise_rsrfp": 1e-9}, "image": {"onoise_rsrfp": 1e-9}})
    with pytest.raises(model.BlockError, match="missing"):
        model.noise_tables(tmp_path)


def test_macro_coils_read_spice_numbers(tmp_path):
    netlist = tmp_path / "macro.spice"
    netlist.write_text("xlgp rf_p g_p coil l=14n\nxlsp s_p vss coil l=0.39nH\nxl1p a_p m_p coil l=1.4e-8\n"
                       "xl2p m_p b_p coil l=0.014u\n")
    coils = model.macro_coils(netlist)
    assert coils == pytest.approx({"lg": 14e-9, "ls": 0.39e-9, "l1": 14e-9, "l2": 14e-9})


def test_macro_coils_refuse_a_garbled_inductance(tmp_path):
    netlist = tmp_path / "macro.spice"
    netlist.write_text("xlgp rf_p g_p coil l=14n\nxlsp s_p vss coil l=abc\nxl1p a_p m_p coil l=14n\nxl2p m_p b_p coil l=14n\n")
    with pytest.raises(model.BlockError, match="abc"):
        model.macro_coils(netlist)


def test_bridge_across_l1_moves_the_zero_as_the_network_says():
    inductance, bridge, shunt, across = 14e-9, 1.3e-12, 1.1e-12, 10e-15
    mixer = lossless(inductance, bridge, shunt, 1 / 35)
    mixer.bridge_am = np.array([0.0, across])
    null, _ = mixer.notch()
    print(f"lossless bridged-T with {across * 1e15:g} fF across L1: null at {null / 1e6:.2f} MHz")

    # L1 with the capacitor across it, in the zero equation of the plain network
    w = 2 * math.pi * null
    first = inductance / (1 - w * w * inductance * across)
    residual = w ** 4 * first * inductance * bridge * shunt - w * w * bridge * (first + inductance) + 1
    assert abs(residual) < 2e-3
    assert null < model.lossless_zero(inductance, bridge, shunt)
