# Third-order intercept

from dataclasses import dataclass

import numpy as np

FUNDAMENTAL_SLOPE_TOLERANCE = 0.2
PRODUCT_SLOPE_TOLERANCE = 0.5


@dataclass(frozen=True)
class Intercept:
    """Input-referred IIP3 of the worse side, with the fitted slopes.

    Side i pairs tone i with its own product at 2 f_i - f_other. The slopes of a side are
    dB out per dB in: the fundamental against its own tone, the product against
    (2 P_i + P_other) / 3, so that a clean cubic gives 1 and 3 whatever the tone levels.
    """

    iip3_dbm: float
    side: int
    iip3_by_side: tuple
    slope_fund: float
    slope_im3: float
    slopes_fund: tuple
    slopes_im3: tuple
    warnings: tuple


def third_order_intercept(input_dbm, fundamental_dbm, product_dbm):
    """IIP3 from two-tone levels.

    input_dbm holds the available power per tone at each level, either one column
    (equal tones) or two. fundamental_dbm holds the output power of each tone at each
    level, and product_dbm the output power of the product next to each tone, so
    column i of every array belongs to the same tone. Any output reference will do,
    because only output differences enter.
    """
    fundamental = _table(fundamental_dbm, "fundamental_dbm")
    product = _table(product_dbm, "product_dbm")
    drive = np.asarray(input_dbm, dtype=float)
    if drive.ndim == 1:
        drive = np.column_stack([drive, drive])
    drive = _table(drive, "input_dbm")

    # Check the tables
    levels = len(drive)
    if fundamental.shape != drive.shape or product.shape != drive.shape:
        raise ValueError(
            f"input, fundamental and product tables must all be {levels} levels by 2 tones, "
            f"not {drive.shape}, {fundamental.shape} and {product.shape}"
        )
    if levels < 2:
        raise ValueError(f"slopes need two or more levels, not {levels}")

    # Find the intercept of each side at each level, for slopes of 1 and 3
    other = drive[:, ::-1]
    by_level = (fundamental - product + drive + other) / 2
    by_side = by_level.mean(axis=0)

    # Fit the slopes of each side
    slopes_fund = tuple(_slope(drive[:, i], fundamental[:, i], "tone", i) for i in range(2))
    slopes_im3 = tuple(_slope((2 * drive[:, i] + other[:, i]) / 3, product[:, i], "product drive", i) for i in range(2))

    # Take the worse side
    side = int(np.argmin(by_side))
    warnings = []
    for i in range(2):
        if abs(slopes_fund[i] - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
            warnings.append(f"fundamental {i} rises {slopes_fund[i]:.2f} dB per dB, not 1")
        if abs(slopes_im3[i] - 3) > PRODUCT_SLOPE_TOLERANCE:
            warnings.append(f"third-order product {i} rises {slopes_im3[i]:.2f} dB per dB, not 3")

    return Intercept(
        iip3_dbm=float(by_side[side]),
        side=side,
        iip3_by_side=tuple(float(value) for value in by_side),
        slope_fund=slopes_fund[side],
        slope_im3=slopes_im3[side],
        slopes_fund=slopes_fund,
        slopes_im3=slopes_im3,
        warnings=tuple(warnings),
    )


def _table(values, name):
    table = np.asarray(values, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError(f"{name} must be levels by 2 tones, not of shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{name} holds a value that is not finite")
    return table


def _slope(drive, power, what, side):
    if np.ptp(drive) < 1e-6:
        raise ValueError(f"the {what} of side {side} is the same at every level, so no slope can be fitted")
    return float(np.polyfit(drive, power, 1)[0])
