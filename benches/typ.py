#!/usr/bin/env python3
# Typical figures of one conversion run

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer.codes import code_text, read_codes  # noqa: E402

CORNER = "tt"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Rows of the conversion bench, in the order that they are printed
SHOWN = (("conversion_gain", "conversion gain"), ("image_rejection", "image rejection"), ("power", "power"))


class TypError(ValueError):
    """A conversion run whose figures cannot be shown."""


def read_values(path, corner=CORNER):
    """Value and unit of every row at the corner, from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TypError(f"{path} is missing, so the conversion run left no values")
    table = list(csv.reader(path.read_text().splitlines()))
    if not table or table[0] != COLUMNS:
        raise TypError(f"{path} has the columns {table[0] if table else None}, not {COLUMNS}")
    values = {}
    for fields in table[1:]:
        if len(fields) != len(COLUMNS):
            raise TypError(f"{path} holds the line {','.join(fields)}, which has {len(fields)} fields")
        if fields[1] == corner:
            try:
                values[fields[0]] = (float(fields[2]), fields[3])
            except ValueError:
                raise TypError(f"{path}: row {fields[0]} reads '{fields[2]}', which is not a number") from None
    return values


def netlist_of(run):
    """What the run simulated, from the head of the cells that signoff wrote into its folder."""
    cells = Path(run) / "cells.spice"
    if not cells.is_file():
        raise TypError(f"{cells} is missing, so the run did not finish")
    if "extracted by Magic" not in cells.read_text()[:2000]:
        raise TypError(f"{cells} is not the extracted core, so these are not the extracted figures")
    return "the extracted core (Magic, capacitance only) with the lumped coils"


def show(spec, command):
    """Print gain, image rejection and power of the typical corner, with where they come from."""
    spec = Path(spec).resolve()
    run = spec / "conversion" / CORNER
    values = read_values(spec / "values.csv")
    missing = [row for row, _ in SHOWN if row not in values]
    if missing:
        raise TypError(f"{spec / 'values.csv'} gives no {', '.join(missing)} at {CORNER}")
    source = netlist_of(run)
    code = read_codes(ROOT / "trim" / "codes.spice", ("tt", "ss", "ff"))["tt"]

    print(f"Whole mixer at 1.8 V, 27 C, {CORNER}, trim code {code_text(code)}, from {source}")
    print(f"Run: {command}, in {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}")
    for row, label in SHOWN:
        value, unit = values[row]
        print(f"  {label:16s} {value:8.2f} {unit}")


def main():
    parser = argparse.ArgumentParser(description="Print the typical figures of a signoff sim conversion run.")
    parser.add_argument("spec", help="the run's spec folder, such as build/signoff/chipnotchmixer.sim.conversion/spec")
    parser.add_argument("--command", required=True, help="the signoff sim command that made the run")
    arguments = parser.parse_args()
    show(arguments.spec, arguments.command)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"Error: typ: {error}", file=sys.stderr)
        sys.exit(1)
