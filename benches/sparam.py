#!/usr/bin/env python3
# Differential input reflection

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

# Import the project's package from a plain clone
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer.raw import load, spice_number  # noqa: E402

DECK = ROOT / "benches" / "sparam.sp"
MACRO = ROOT / "spice" / "chipnotchmixer.spice"
COILS = ("xlgp", "xlgn", "xlsp", "xlsn", "xl1p", "xl2p", "xl1n", "xl2n")
REFERENCE = 100.0
RF_BAND = (1.95e9, 2.1e9)
STABILITY_BAND = (0.1e9, 10e9)

# A dec sweep ends a few ulp short of its stop frequency
EDGE_TOLERANCE = 1e-6

# Floor the magnitude at -240 dB so that an exact match still prints a number
FLOOR = 1e-12


def say(text):
    print(f"sparam: {text}", file=sys.stderr, flush=True)


def coils(path):
    """Inductance of each of the eight coils in a netlist, by instance name."""
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in COILS:
            match = re.search(r"\bl\s*=\s*(\S+)", line)
            if not match:
                raise ValueError(f"{path}: {words[0]} gives no inductance")
            if words[0].lower() in values:
                raise ValueError(f"{path}: {words[0]} is placed twice")
            values[words[0].lower()] = spice_number(match.group(1))
    missing = sorted(set(COILS) - set(values))
    if missing:
        raise ValueError(f"{path}: no coil {', '.join(missing)}")
    return values


def check_coils(deck, macro):
    """Fail unless the deck's coils are the macro's."""
    ours, theirs = coils(deck), coils(macro)
    differ = [name for name in COILS if abs(ours[name] - theirs[name]) > 1e-6 * theirs[name]]
    if differ:
        listed = ", ".join(f"{name} {ours[name] * 1e9:g} nH against {theirs[name] * 1e9:g} nH" for name in differ)
        raise ValueError(f"{deck.name} places other coils than {macro.name}: {listed}")
    say(f"the deck's coils match {macro.name}")


def worst_db(frequency, s11, band):
    """Largest S11 in dB over a band, with the band edges interpolated."""
    low, high = band
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(
            f"the sweep runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
            f"and does not cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    inside = s11[(frequency >= low) & (frequency <= high)]
    edges = np.interp(band, frequency, s11.real) + 1j * np.interp(band, frequency, s11.imag)
    magnitude = np.maximum(np.abs(np.concatenate([inside, edges])), FLOOR)
    return float(20 * np.log10(magnitude.max()))


def main():
    parser = argparse.ArgumentParser(description="Input S11 against 100 ohm from sparam.raw in $SIGNOFF_DIR.")
    parser.add_argument("--emf", type=spice_number, required=True, help="AC EMF of each side's source, such as 1")
    arguments = parser.parse_args()
    if arguments.emf == 0:
        raise ValueError("--emf must not be 0")

    check_coils(DECK, MACRO)

    # Find the run folder
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    path = Path(folder) / "sparam.raw"

    # Read the sweep
    plot = load(path, "frequency", "v(rf_p)", "v(rf_n)")
    if not plot.complex:
        raise ValueError(f"{path}: the {plot.name} plot is not an AC sweep")
    frequency = plot["frequency"]
    if np.iscomplexobj(frequency) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: the frequency must be real and rising")
    say(f"{path.name} holds {len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")

    # Form the differential input impedance
    pins = plot["v(rf_p)"] - plot["v(rf_n)"]
    current = (2 * arguments.emf - pins) / REFERENCE
    if np.any(np.abs(current) == 0):
        raise ValueError(f"{path}: the pins draw no current at some frequency")
    impedance = pins / current

    # Reduce to S11 against 100 ohm
    network = skrf.Network.from_z(
        impedance.reshape(-1, 1, 1), frequency=skrf.Frequency.from_f(frequency, unit="hz"), z0=REFERENCE
    )
    s11 = network.s[:, 0, 0]
    figures = {
        "s11_db": worst_db(frequency, s11, RF_BAND),
        "s11_max_db": worst_db(frequency, s11, STABILITY_BAND),
    }
    say(f"S11 at {frequency[0] / 1e9:g} GHz is {20 * np.log10(max(abs(s11[0]), FLOOR)):.2f} dB")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError) as error:
        print(f"Error: sparam: {error}", file=sys.stderr)
        sys.exit(1)
