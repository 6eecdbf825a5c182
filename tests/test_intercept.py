# Intercept tests

import numpy as np
import pytest

from chipnotchmixer.intercept import third_order_intercept
from chipnotchmixer.tones import Window, power_dbm

LEVELS = np.array([-35.0, -30.0, -25.0])
GAIN = 12.0
IIP3 = -7.3


def two_tone(levels_low, levels_high, gain=GAIN, iip3=IIP3, product_offsets=(0.0, 0.0)):
    """Output table of a clean third-order system, in dBm, side by side."""
    low, high = np.asarray(levels_low, dtype=float), np.asarray(levels_high, dtype=float)
    fundamental = np.column_stack([gain + low, gain + high])
    product = np.column_stack(
        [
            gain + 2 * low + high - 2 * iip3 + product_offsets[0],
            gain + low + 2 * high - 2 * iip3 + product_offsets[1],
        ]
    )
    return np.column_stack([low, high]), fundamental, product


def test_known_intercept_and_slopes():
    drive, fundamental, product = two_tone(LEVELS, LEVELS)

    result = third_order_intercept(LEVELS, fundamental, product)
    print(result)

    assert result.iip3_dbm == pytest.approx(IIP3, abs=1e-9)
    assert result.slope_fund == pytest.approx(1, abs=1e-9)
    assert result.slope_im3 == pytest.approx(3, abs=1e-9)
    assert result.warnings == ()


def test_tone_order_does_not_matter():
    drive, fundamental, product = two_tone(LEVELS, LEVELS + 1, product_offsets=(0.0, 1.2))

    forward = third_order_intercept(drive, fundamental, product)
    backward = third_order_intercept(drive[:, ::-1], fundamental[:, ::-1], product[:, ::-1])

    assert forward.iip3_dbm == pytest.approx(backward.iip3_dbm, abs=1e-12)
    assert forward.iip3_by_side == pytest.approx(backward.iip3_by_side[::-1], abs=1e-12)
    assert forward.side == 1 - backward.side
    assert (forward.slope_fund, forward.slope_im3) == pytest.approx((backward.slope_fund, backward.slope_im3))


def test_unequal_tone_powers_give_one_intercept():
    drive, fundamental, product = two_tone(LEVELS - 4, LEVELS)

    result = third_order_intercept(drive, fundamental, product)

    assert result.iip3_by_side == pytest.approx((IIP3, IIP3), abs=1e-9)
    assert result.slopes_im3 == pytest.approx((3, 3), abs=1e-9)


@pytest.mark.parametrize("worse", [0, 1])
@pytest.mark.parametrize("reverse", [False, True])
def test_worse_side_is_taken(worse, reverse):
    offsets = [0.0, 0.0]
    offsets[worse] = 3.0
    drive, fundamental, product = two_tone(LEVELS - 2, LEVELS + 2, product_offsets=offsets)
    if reverse:
        drive, fundamental, product = drive[:, ::-1], fundamental[:, ::-1], product[:, ::-1]

    result = third_order_intercept(drive, fundamental, product)
    print(f"worse {worse}, reverse {reverse}: {result.iip3_by_side}, side {result.side}")

    assert result.iip3_dbm == pytest.approx(IIP3 - 1.5, abs=1e-9)
    assert result.side == (1 - worse if reverse else worse)
    assert max(result.iip3_by_side) == pytest.approx(IIP3, abs=1e-9)


def test_cubic_nonlinearity():
    time = np.cumsum(np.random.default_rng(3).uniform(2e-12, 30e-12, 20000))
    time = time[time < 24e-9]
    reference = 50.0
    a3 = 4 / 3 / (2 * reference * 1e-3)

    # Drive y = x - a3 x^3, whose IIP3 is 0 dBm, with the upper tone 3 dB above the lower
    drive, fundamental, product = [], [], []
    for level in (-40.0, -35.0):
        low = np.sqrt(2 * reference * 1e-3 * 10 ** (level / 10))
        high = low * 10 ** (3 / 20)
        x = low * np.cos(2 * np.pi * 250e6 * time + 0.3) + high * np.cos(2 * np.pi * 300e6 * time - 1.0)
        window = Window(time, x - a3 * x**3, 2e-9, 20e-9)
        drive.append([power_dbm(low, reference), power_dbm(high, reference)])
        fundamental.append([power_dbm(window.tone(frequency), reference) for frequency in (250e6, 300e6)])
        product.append([power_dbm(window.tone(frequency), reference) for frequency in (200e6, 350e6)])

    result = third_order_intercept(drive, fundamental, product)
    print(result)

    assert result.iip3_by_side == pytest.approx((0.0, 0.0), abs=0.05)
    assert result.slopes_fund == pytest.approx((1, 1), abs=0.01)
    assert result.slopes_im3 == pytest.approx((3, 3), abs=0.01)


def test_bent_slopes_are_reported():
    drive, fundamental, product = two_tone(LEVELS, LEVELS)
    product[:, 1] = product[0, 1] + 2 * (LEVELS - LEVELS[0])
    fundamental[:, 0] = fundamental[0, 0] + 0.6 * (LEVELS - LEVELS[0])

    result = third_order_intercept(LEVELS, fundamental, product)
    print(result.warnings)

    assert result.slopes_im3[1] == pytest.approx(2)
    assert result.slopes_fund[0] == pytest.approx(0.6)
    assert any("product 1 rises 2.00" in warning for warning in result.warnings)
    assert any("fundamental 0 rises 0.60" in warning for warning in result.warnings)


def test_bad_tables_fail():
    drive, fundamental, product = two_tone(LEVELS, LEVELS)

    with pytest.raises(ValueError, match="two or more levels"):
        third_order_intercept(LEVELS[:1], fundamental[:1], product[:1])
    with pytest.raises(ValueError, match="same at every level"):
        third_order_intercept([-30, -30, -30], fundamental, product)
    with pytest.raises(ValueError, match="must all be"):
        third_order_intercept(LEVELS, fundamental[:2], product)
    with pytest.raises(ValueError, match="levels by 2 tones"):
        third_order_intercept(LEVELS, fundamental[:, :1], product)
    with pytest.raises(ValueError, match="not finite"):
        third_order_intercept(LEVELS, fundamental, np.where(product > -60, product, -np.inf))
