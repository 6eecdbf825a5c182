#!/usr/bin/env python3
# Two-tone input intercept

import argparse
import os
import re
import sys
from pathlib import Path

# Import the project's package from a plain clone
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chipnotchmixer.intercept import third_order_intercept  # noqa: E402
from chipnotchmixer.raw import load, spice_number  # noqa: E402
from chipnotchmixer.settling import GATES, QUAD_INPUTS, settled  # noqa: E402
from chipnotchmixer.tones import Window, cycles, power_dbm  # noqa: E402

LO = 1.75e9
TONES = (2.000e9, 2.050e9)
FUNDAMENTALS = tuple(tone - LO for tone in TONES)
PRODUCTS = (2 * TONES[0] - TONES[1] - LO, 2 * TONES[1] - TONES[0] - LO)

SIDES = ("lower", "upper")
LEVEL = re.compile(r"tone_(lower|upper)_dbm_(\d+) = (\S+)")

# The differential IF voltage is read as dBm across 100 ohm. The reference
# cancels in the slopes and in the input-referred intercept.
REFERENCE = 100.0


def say(text):
    print(f"iip3: {text}", file=sys.stderr, flush=True)


def run_levels(folder):
    """Available power of each tone in every run, as the deck echoed it into run.log, with each run's raw file.

    The deck numbers its runs from 1 and writes iip3_N.raw for run N, so every file must have its levels
    and every level its file."""
    log = folder / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no deck log, so the levels of the runs are not known")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LEVEL.fullmatch(line.strip())
        if not match:
            continue
        key = (int(match[2]), match[1])
        if key in found:
            raise ValueError(f"{log} gives tone_{match[1]}_dbm_{match[2]} twice")
        found[key] = spice_number(match[3])

    # Check that the levels and the raw files pair up
    count = max((run for run, _ in found), default=0)
    expected = {(run, side) for run in range(1, count + 1) for side in SIDES}
    if set(found) != expected:
        missing = sorted(expected - set(found))
        raise ValueError(f"{log} gives no tone_{missing[0][1]}_dbm_{missing[0][0]}" if missing else f"{log} gives no level")
    if count < 2:
        raise ValueError(f"{log} gives the levels of {count} run, and an intercept needs two or more")
    files = [folder / f"iip3_{run}.raw" for run in range(1, count + 1)]
    stray = sorted(path.name for path in folder.glob("iip3_*.raw") if path not in files)
    if stray:
        raise ValueError(f"{folder} holds {', '.join(stray)}, for which {log.name} gives no level")
    levels = [[found[run, side] for side in SIDES] for run in range(1, count + 1)]
    return levels, files


def measure(path, start, length):
    """IF power of the two fundamentals and the two products, in dBm."""
    plot = load(path, "time", "v(if_p)", "v(if_n)", *GATES, *QUAD_INPUTS)
    time = plot["time"]
    drifts = settled(plot, start, length)
    say(f"{path.name} holds {len(time)} points from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    window = Window(time, plot["v(if_p)"] - plot["v(if_n)"], start, length, f"v(if_p) - v(if_n) of {path.name}")
    fundamentals = [power_dbm(window.tone(frequency), REFERENCE) for frequency in FUNDAMENTALS]
    products = [power_dbm(window.tone(frequency), REFERENCE) for frequency in PRODUCTS]
    say(
        f"{path.name}: fundamentals {fundamentals[0]:.2f} and {fundamentals[1]:.2f} dBm, "
        f"products {products[0]:.2f} and {products[1]:.2f} dBm"
    )
    return fundamentals, products, drifts


def main():
    parser = argparse.ArgumentParser(description="IIP3 from iip3_1.raw, iip3_2.raw and so on in $SIGNOFF_DIR, "
                                     "at the levels that the deck echoed into run.log.")
    parser.add_argument("--start", type=spice_number, required=True, help="window start, such as 12n")
    parser.add_argument("--length", type=spice_number, required=True, help="window length, such as 20n")
    arguments = parser.parse_args()

    # Find the run folder and the levels of its runs
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    levels, files = run_levels(Path(folder))

    # Check the window against every tone of the bench
    for frequency in (LO, *TONES, *FUNDAMENTALS, *PRODUCTS):
        cycles(frequency, arguments.length)
    say(f"window {arguments.start * 1e9:g} to {(arguments.start + arguments.length) * 1e9:g} ns")

    # Measure every level
    fundamentals, products, drifts = [], [], []
    for (lower, upper), path in zip(levels, files):
        say(f"{path.name} at {lower:g} and {upper:g} dBm a tone")
        fundamental, product, drift = measure(path, arguments.start, arguments.length)
        drifts.append(drift)
        fundamentals.append(fundamental)
        products.append(product)

    # Take the intercept of the worse side
    result = third_order_intercept(levels, fundamentals, products)
    side = SIDES[result.side]
    say(f"intercepts {result.iip3_by_side[0]:.2f} dBm (lower side) and {result.iip3_by_side[1]:.2f} dBm (upper side)")
    say(f"the {side} side sets the intercept")
    for warning in result.warnings:
        say(f"warning: {warning}")

    print(f"iip3_dbm = {result.iip3_dbm:.4f}")
    print(f"slope_fund = {result.slope_fund:.4f}")
    print(f"slope_im3 = {result.slope_im3:.4f}")
    print(f"settle_gate_mv = {1e3 * max(drift[0] for drift in drifts):.3f}")
    print(f"settle_b_mv = {1e3 * max(drift[1] for drift in drifts):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError) as error:
        print(f"Error: iip3: {error}", file=sys.stderr)
        sys.exit(1)
