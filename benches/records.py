# Recorded runs outside CI

import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "runs/chipnotchmixer.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")


class RecordError(ValueError):
    """A run that cannot be recorded."""


def say(text):
    print(f"records: {text}", file=sys.stderr, flush=True)


def configuration():
    """Name and corners of the configuration of the recorded runs."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return config["name"], config["corner"]


def run_folder(name, bench, corner):
    return ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner


def figures(folder):
    """Figures that a post printed in one run folder, after checking that the run simulated the extracted core."""
    cells = folder / "cells.spice"
    log = folder / "post.log"
    for path in (cells, log):
        if not path.is_file():
            raise RecordError(f"{path} is missing, so the run did not finish")
    if "extracted by Magic" not in cells.read_text()[:2000]:
        raise RecordError(f"{cells} is not the extracted core; run the bench without --schematic")

    # Read every "name = value" line once
    values = {}
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        if found[1] in values:
            raise RecordError(f"{log} prints {found[1]} twice")
        value = float(found[2])
        if not math.isfinite(value):
            raise RecordError(f"{log} gives {found[1]} as {found[2]}")
        values[found[1]] = value
    if not values:
        raise RecordError(f"{log} holds no figure")
    return values


def write(path, header, fields, rows):
    """Write a record with its '#' header, only once every row is known."""
    handle = io.StringIO()
    for line in header:
        handle.write(f"# {line}\n")
    table = csv.writer(handle, lineterminator="\n")
    table.writerow(fields)
    for row in rows:
        table.writerow(row)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(handle.getvalue())
    say(f"wrote {path}, {len(rows)} rows")
