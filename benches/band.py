#!/usr/bin/env python3
# Gain and image rejection across the RF band

import argparse
import os
import sys
from pathlib import Path

# Import the project's package from a plain clone
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chipnotchmixer.raw import spice_number  # noqa: E402
from chipnotchmixer.tones import cycles  # noqa: E402
from conversion import LO, gains, measure  # noqa: E402
from records import CONFIG, ROOT, RecordError, configuration, figures, run_folder, write  # noqa: E402

BAND_MHZ = (1950, 2025, 2100)
RECORD = ROOT / "runs" / "band.csv"


def say(text):
    print(f"band: {text}", file=sys.stderr, flush=True)


def image_mhz(rf_mhz):
    """Image of an RF tone, as far below the LO as the tone is above it."""
    return round(2 * LO / 1e6) - rf_mhz


def post(start, length):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(folder)

    # Check the window against every tone of the bench
    cycles(LO, length)
    for rf_mhz in BAND_MHZ:
        for frequency in (rf_mhz * 1e6, image_mhz(rf_mhz) * 1e6, rf_mhz * 1e6 - LO):
            cycles(frequency, length)
    say(f"window {start * 1e9:g} to {(start + length) * 1e9:g} ns")

    # Measure each RF tone against its image
    results, drifts = {}, []
    for rf_mhz in BAND_MHZ:
        intermediate = rf_mhz * 1e6 - LO
        rf_in, rf_out, rf_drift, _ = measure(folder / f"tone_{rf_mhz}.raw", rf_mhz * 1e6, start, length,
                                             intermediate=intermediate)
        image = image_mhz(rf_mhz)
        image_in, image_out, image_drift, _ = measure(folder / f"tone_{image}.raw", image * 1e6, start, length,
                                                      intermediate=intermediate)
        drifts += [rf_drift, image_drift]
        results[rf_mhz] = gains(rf_in, rf_out, image_in, image_out)
        say(f"{rf_mhz} MHz against {image} MHz: gain {results[rf_mhz]['gain_db']:.2f} dB, "
            f"image rejection {results[rf_mhz]['ir_db']:.2f} dB")

    # Print only once every figure is known
    for rf_mhz, values in results.items():
        print(f"gain_{rf_mhz}_db = {values['gain_db']:.4f}")
        print(f"ir_{rf_mhz}_db = {values['ir_db']:.4f}")
    print(f"settle_gate_mv = {1e3 * max(drift[0] for drift in drifts):.3f}")
    print(f"settle_b_mv = {1e3 * max(drift[1] for drift in drifts):.3f}")


def collect():
    name, corners = configuration()
    rows = []
    for corner in corners:
        values = figures(run_folder(name, "band", corner["name"]))
        for rf_mhz in BAND_MHZ:
            keys = (f"gain_{rf_mhz}_db", f"ir_{rf_mhz}_db")
            missing = [key for key in keys if key not in values]
            if missing:
                raise RecordError(f"the band run at {corner['name']} gave no {', '.join(missing)}")
            rows.append([corner["name"], rf_mhz, f"{values[keys[0]]:.2f}", f"{values[keys[1]]:.2f}"])
        say(f"{corner['name']}: " + ", ".join(f"{row[1]} MHz {row[2]} dB gain, {row[3]} dB rejection"
                                              for row in rows[-len(BAND_MHZ):]))

    header = [
        "Written by make band (benches/band.py --collect) from "
        f"signoff sim {CONFIG} band --corner CORNER --samples 0 at every corner.",
        "Figures come from the extracted core (capacitance only, with the lumped coils) and the committed trim codes.",
        "Each RF tone at -30 dBm is run against its image at 3500 MHz less rf_mhz, as the conversion testbench runs 2025 MHz.",
    ]
    write(RECORD, header, ["corner", "rf_mhz", "gain_db", "ir_db"], rows)


def main():
    parser = argparse.ArgumentParser(description="Gain and image rejection at each RF tone in $SIGNOFF_DIR, "
                                     "or --collect to write runs/band.csv from the runs.")
    parser.add_argument("--start", type=spice_number, help="window start, such as 12n")
    parser.add_argument("--length", type=spice_number, help="window length, such as 40n")
    parser.add_argument("--collect", action="store_true")
    arguments = parser.parse_args()
    if arguments.collect:
        collect()
    elif arguments.start is None or arguments.length is None:
        parser.error("--start and --length are needed to measure a run")
    else:
        post(arguments.start, arguments.length)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError) as error:
        print(f"Error: band: {error}", file=sys.stderr)
        sys.exit(1)
