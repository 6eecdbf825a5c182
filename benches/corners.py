#!/usr/bin/env python3
# Records of a whole signoff run

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "make corners (benches/corners.py)"
VALUES = ["row", "where", "value", "unit", "netlist"]
REPORT = ["row", "status", "worst", "unit", "where", "margin"]

# A row's text in the report, such as "19 MHz (at most 25) at ff_hot; 5 values from 2.5 to 19"
JUDGED = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^(\s]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+?)(?:; .*)?")
STRETCH = re.compile(r"stretch row (?P<name>\w+), (?P<verdict>met|missed): (?P<text>.*)")


class RecordError(ValueError):
    """A signoff run whose report or values cannot be recorded."""


def say(text):
    print(f"corners: {text}", file=sys.stderr, flush=True)


def rows_of(config):
    """Rows of a configuration with those of the files that it includes."""
    rows, pending = [], [Path(config)]
    while pending:
        path = pending.pop(0)
        data = tomllib.loads((ROOT / path).read_text())
        rows += data.get("spec", [])
        included = data.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return rows


def margin(row, value):
    """Distance of a value from the row's limit, positive when it lies inside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise RecordError(f"row {row['name']} has no limit")
    return min(distances)


def report_rows(report, rows, where_from):
    """Status, worst value and its place of every row, as signoff's report.json gives them."""
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        figures = report["figures"]
        notes = spec.get("notes", [])
    except (KeyError, TypeError):
        raise RecordError(f"{where_from} has no spec check with items, notes and figures") from None
    stretched = {}
    for note in notes:
        found = STRETCH.fullmatch(note)
        if found:
            stretched[found["name"]] = (found["verdict"], found["text"])

    records = []
    for row in rows:
        name = row["name"]

        # Find the row's verdict and text
        if row.get("stretch"):
            if name not in stretched:
                raise RecordError(f"{where_from} has no note on the stretch row {name}")
            verdict, text = stretched[name]
            status = f"{verdict} (stretch)"
        else:
            if name not in items:
                raise RecordError(f"{where_from} has no item for row {name}")
            text = items[name].get("text", "")
            status = {"pass": "met", "fail": "missed"}.get(items[name].get("status"))
            if status is None:
                raise RecordError(f"{where_from}: row {name} has the status {items[name].get('status')!r}")

        # Take the worst value and its place
        found = JUDGED.fullmatch(text)
        if not found:
            if status == "missed":
                records.append([name, "not measured", "", row.get("unit", ""), "", ""])
                continue
            raise RecordError(f"{where_from}: cannot read the text of row {name}: {text!r}")
        worst = figures.get(f"spec.{name}")
        if not isinstance(worst, (int, float)) or isinstance(worst, bool) or not math.isfinite(worst):
            raise RecordError(f"{where_from} gives no figure spec.{name}")
        records.append([name, status, f"{worst:g}", row.get("unit", ""), found["where"], f"{margin(row, worst):g}"])
    return records


def collect(name, build=ROOT / "build" / "signoff", runs=ROOT / "runs"):
    """Write runs/signoff_NAME.csv from spec/values.csv and runs/report_NAME.csv from report.json of one run."""
    folder = Path(build) / name
    config = f"signoff/{name}.toml"
    command = f"signoff run {config}"

    # Read the report
    path = folder / "report.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing, so {command} did not finish")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not JSON: {error}") from None
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise RecordError(f"{path} gives the verdict {verdict!r}, so it is not the report of a whole run")
    records = report_rows(report, rows_of(config), path)

    # Read the values
    values = folder / "spec" / "values.csv"
    if not values.is_file() or not values.read_text().strip():
        raise RecordError(f"{values} is missing, so {command} left no values")
    lines = values.read_text().splitlines()
    if next(csv.reader(lines[:1]), None) != VALUES:
        raise RecordError(f"{values} has the header {lines[0]!r}, not {','.join(VALUES)}")

    # Write both records only once both are read
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    source = "The configured netlist is the extracted core (capacitance only) with the lumped coils."
    (runs / f"signoff_{name}.csv").write_text(
        f"# Copied by {GENERATOR} from build/signoff/{name}/spec/values.csv after {command}.\n# {source}\n"
        + "\n".join(lines) + "\n")
    handle = io.StringIO()
    handle.write(f"# Written by {GENERATOR} from build/signoff/{name}/report.json after {command}, "
                 f"whose verdict was SIGNOFF {verdict}.\n")
    handle.write("# status, worst and where are signoff's for each row. margin is the worst value's distance from the row's "
                 "limit, positive inside it.\n")
    handle.write(f"# {source}\n")
    table = csv.writer(handle, lineterminator="\n")
    table.writerow(REPORT)
    table.writerows(records)
    (runs / f"report_{name}.csv").write_text(handle.getvalue())
    say(f"wrote runs/signoff_{name}.csv and runs/report_{name}.csv ({len(records)} rows, SIGNOFF {verdict})")


def main():
    parser = argparse.ArgumentParser(description="Keep the values and the report of signoff run on signoff/NAME.toml in runs/.")
    parser.add_argument("names", nargs="+", metavar="NAME")
    arguments = parser.parse_args()
    for name in arguments.names:
        collect(name)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"Error: corners: {error}", file=sys.stderr)
        sys.exit(1)
