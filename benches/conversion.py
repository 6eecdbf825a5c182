#!/usr/bin/env python3
# Conversion gain and image rejection

import argparse
import math
import os
import sys
from pathlib import Path

# Import the project's package from a plain clone
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chipnotchmixer.raw import load, spice_number  # noqa: E402
from chipnotchmixer.settling import GATES, QUAD_INPUTS, level, settled  # noqa: E402
from chipnotchmixer.tones import Window, cycles  # noqa: E402

LO = 1.75e9
RF = 2.025e9
IMAGE = 1.475e9
IF = 275e6
VECTORS = ("time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)", *GATES, *QUAD_INPUTS)
BANK = tuple(f"v(xdut.xcore.xbankp_s{side}{bit})" for side in "ab" for bit in range(4))

# The off units' hold nodes decay for tens of ns after the LO starts, so the bank
# terminals are read over the last 4 ns of the window (7 LO cycles), and the
# span before it shows how far they still move.
BANK_SPAN = 4e-9


def say(text):
    print(f"conversion: {text}", file=sys.stderr, flush=True)


def measure(path, frequency, start, length, extra=(), intermediate=IF):
    """Differential RF phasor at the drive frequency, IF phasor at the intermediate frequency, settling,
    and the closing level of each extra node with its level one span earlier."""
    plot = load(path, *VECTORS)
    time = plot["time"]
    say(f"{path.name} holds {len(time)} points from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")

    rf = Window(time, plot["v(rf_p)"] - plot["v(rf_n)"], start, length, f"v(rf_p) - v(rf_n) of {path.name}")
    output = Window(time, plot["v(if_p)"] - plot["v(if_n)"], start, length, f"v(if_p) - v(if_n) of {path.name}")
    rf_tone, if_tone = rf.tone(frequency), output.tone(intermediate)
    say(f"{path.name}: {abs(rf_tone) * 1e3:.4g} mV at {frequency / 1e6:g} MHz in, {abs(if_tone) * 1e3:.4g} mV at IF out")

    # Read the drifts, then the closing levels asked for
    drifts = settled(plot, start, length)
    say(f"{path.name}: the gate means drift {drifts[0] * 1e3:.2f} mV and B {drifts[1] * 1e3:.2f} mV across the window")
    levels = []
    if extra:
        plot = load(path, *extra, "time")
        stop = start + length
        levels = [(level(plot["time"], plot[name], stop - BANK_SPAN, BANK_SPAN),
                   level(plot["time"], plot[name], stop - 2 * BANK_SPAN, BANK_SPAN)) for name in extra]
    return rf_tone, if_tone, drifts, levels


def gains(rf_in, rf_out, image_in, image_out):
    """Conversion gain, image gain and image rejection in dB from the RF and IF phasors of both runs."""
    return {
        "gain_db": 20 * math.log10(abs(rf_out) / abs(rf_in)),
        "image_gain_db": 20 * math.log10(abs(image_out) / abs(image_in)),
        "ir_db": 20 * math.log10(abs(rf_out) / abs(image_out)),
    }


def bank_levels(levels):
    """The bank terminal farthest from vss at the window's close, either sign, and the most that any terminal
    moved over the span before, from (closing, earlier) levels."""
    if not levels:
        raise ValueError("no bank switch terminal was read")
    closing, _ = max(levels, key=lambda pair: abs(pair[0]))
    return {"bank_switch_v": abs(closing),
            "bank_switch_drift_mv": 1e3 * max(abs(closing - earlier) for closing, earlier in levels)}


def main():
    parser = argparse.ArgumentParser(description="Conversion gain and image rejection from rf.raw and image.raw in $SIGNOFF_DIR.")
    parser.add_argument("--start", type=spice_number, required=True, help="window start, such as 12n")
    parser.add_argument("--length", type=spice_number, required=True, help="window length, such as 40n")
    arguments = parser.parse_args()

    # Find the run folder
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(folder)

    # Check the window against every tone of the bench
    for frequency in (LO, RF, IMAGE, IF):
        cycles(frequency, arguments.length)
    cycles(LO, BANK_SPAN)
    say(f"window {arguments.start * 1e9:g} to {(arguments.start + arguments.length) * 1e9:g} ns")

    # Measure both runs
    rf_in, rf_out, rf_drift, bank = measure(folder / "rf.raw", RF, arguments.start, arguments.length, BANK)
    image_in, image_out, image_drift, _ = measure(folder / "image.raw", IMAGE, arguments.start, arguments.length)

    # Print only once every figure is known
    figures = {
        **gains(rf_in, rf_out, image_in, image_out),
        "settle_gate_mv": 1e3 * max(rf_drift[0], image_drift[0]),
        "settle_b_mv": 1e3 * max(rf_drift[1], image_drift[1]),
        **bank_levels(bank),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError) as error:
        print(f"Error: conversion: {error}", file=sys.stderr)
        sys.exit(1)
