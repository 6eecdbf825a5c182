#!/usr/bin/env python3
# Two-tone lines over a range of levels

import argparse
import os
import sys
from pathlib import Path

# Import the project's package from a plain clone
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chipnotchmixer.intercept import third_order_intercept  # noqa: E402
from chipnotchmixer.raw import spice_number  # noqa: E402
from chipnotchmixer.tones import cycles  # noqa: E402
from iip3 import FUNDAMENTALS, LO, PRODUCTS, TONES, measure, run_levels  # noqa: E402
from records import CONFIG, ROOT, RecordError, configuration, figures, run_folder, write  # noqa: E402

RECORD = ROOT / "runs" / "iip3_lines.csv"
FIELDS = ("pin_dbm", "fund_lower_dbm", "fund_upper_dbm", "im3_lower_dbm", "im3_upper_dbm")
LEAST_LEVELS = 3


def say(text):
    print(f"iip3_lines: {text}", file=sys.stderr, flush=True)


def post(start, length):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set, so there is no run folder to read")
    levels, files = run_levels(Path(folder))
    if len(levels) < LEAST_LEVELS:
        raise ValueError(f"{folder} holds {len(levels)} runs, fewer than {LEAST_LEVELS}")
    unequal = [path.name for (lower, upper), path in zip(levels, files) if abs(lower - upper) > 1e-6]
    if unequal:
        raise ValueError(f"the tones of {', '.join(unequal)} differ in level, and the record holds one level a run")

    # Check the window against every tone of the bench
    for frequency in (LO, *TONES, *FUNDAMENTALS, *PRODUCTS):
        cycles(frequency, length)
    say(f"window {start * 1e9:g} to {(start + length) * 1e9:g} ns, {len(files)} levels")

    # Measure every level, lowest first, then take the intercept over all of them
    runs = sorted(zip(levels, files), key=lambda run: run[0][0])
    fundamentals, products, drifts = [], [], []
    for _, path in runs:
        fundamental, product, drift = measure(path, start, length)
        fundamentals.append(fundamental)
        products.append(product)
        drifts.append(drift)
    pins = [lower for (lower, _), _ in runs]
    result = third_order_intercept(pins, fundamentals, products)
    say(f"intercepts {result.iip3_by_side[0]:.2f} dBm (lower side) and {result.iip3_by_side[1]:.2f} dBm (upper side)")
    for warning in result.warnings:
        say(f"warning: {warning}")

    for index, pin in enumerate(pins, start=1):
        values = (pin, *fundamentals[index - 1], *products[index - 1])
        for name, value in zip(FIELDS, values):
            print(f"{name}_{index} = {value:.4f}")
    print(f"iip3_dbm = {result.iip3_dbm:.4f}")
    print(f"slope_fund = {result.slope_fund:.4f}")
    print(f"slope_im3 = {result.slope_im3:.4f}")
    print(f"settle_gate_mv = {1e3 * max(drift[0] for drift in drifts):.3f}")
    print(f"settle_b_mv = {1e3 * max(drift[1] for drift in drifts):.3f}")


def collect(corners):
    name, known = configuration()
    unknown = [corner for corner in corners if corner not in {corner["name"] for corner in known}]
    if unknown:
        raise RecordError(f"{', '.join(unknown)} is not a corner of {CONFIG}")

    rows = []
    for corner in corners:
        values = figures(run_folder(name, "iip3_lines", corner))
        count = 0
        while f"pin_dbm_{count + 1}" in values:
            count += 1
        if count < LEAST_LEVELS or "iip3_dbm" not in values:
            raise RecordError(f"the iip3_lines run at {corner} gave {count} levels and "
                              f"{'an' if 'iip3_dbm' in values else 'no'} intercept")
        for index in range(1, count + 1):
            keys = [f"{field}_{index}" for field in FIELDS]
            missing = [key for key in keys if key not in values]
            if missing:
                raise RecordError(f"the iip3_lines run at {corner} gave no {', '.join(missing)}")
            rows.append([corner, *(f"{values[key]:.2f}" for key in keys), f"{values['iip3_dbm']:.2f}"])
        say(f"{corner}: {count} levels, IIP3 {values['iip3_dbm']:.2f} dBm, slopes {values['slope_fund']:.2f} "
            f"and {values['slope_im3']:.2f}")

    header = [
        "Written by make iip3-lines (benches/iip3_lines.py --collect) from "
        f"signoff sim {CONFIG} iip3_lines --corner {','.join(corners)} --samples 0.",
        "Figures come from the extracted core (capacitance only, with the lumped coils) and the committed trim codes.",
        "pin_dbm is the available power of each tone at 2.000 and 2.050 GHz. fund_lower and fund_upper are the IF tones",
        "at 250 and 300 MHz, im3_lower and im3_upper the products at 200 and 350 MHz, each in dBm across 100 ohm",
        "differential. iip3_dbm is the intercept of the worse side over every level, as benches/iip3.py takes it.",
    ]
    write(RECORD, header, ["corner", *FIELDS, "iip3_dbm"], rows)


def main():
    parser = argparse.ArgumentParser(description="Two-tone powers at every level in $SIGNOFF_DIR, "
                                     "or --collect CORNER... to write runs/iip3_lines.csv from the runs.")
    parser.add_argument("--start", type=spice_number, help="window start, such as 12n")
    parser.add_argument("--length", type=spice_number, help="window length, such as 20n")
    parser.add_argument("--collect", nargs="+", metavar="CORNER")
    arguments = parser.parse_args()
    if arguments.collect:
        collect(arguments.collect)
    elif arguments.start is None or arguments.length is None:
        parser.error("--start and --length are needed to measure a run")
    else:
        post(arguments.start, arguments.length)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError) as error:
        print(f"Error: iip3_lines: {error}", file=sys.stderr)
        sys.exit(1)
