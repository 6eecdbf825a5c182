#!/usr/bin/env python3
# Notch strap resistance check

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
LOG = ROOT / "build" / "layout" / "core.log"
EXTRACTED = ROOT / "build" / "extracted" / "chipnotchmixer_core.spice"
WORK = ROOT / "build" / "straps"
RECORD = ROOT / "layout" / "straps.rst"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# Kit parameter of each layer's sheet resistance and each cut's resistance
SHEETS = {"li": "rl1", "m1": "rm1", "m2": "rm2", "m3": "rm3", "m4": "rm4", "m5": "rm5"}
CUTS = {"mcon": "rcl1", "via1": "rcvia", "via2": "rcvia2", "via3": "rcvia3", "mimcc": "rcvia3", "via4": "rcvia4"}
ROW = re.compile(r"^strap  (.{22}) (.{9}) +([0-9.]+) +([0-9.]+) +(\S+)  (.{24}) (.*)$")


def say(text):
    print(f"straps: {text}", file=sys.stderr, flush=True)


def kit_values():
    """Sheet and cut resistances of the kit's typical corner, in ohms."""
    text = KIT.read_text()
    values = {}
    for name in set(SHEETS.values()) | set(CUTS.values()):
        found = re.search(rf"(?m)^\+\s*{name}\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise ValueError(f"{KIT} gives no {name}")
        values[name] = float(found.group(1))
    return values


def cut_ohms(end, kit, unit):
    """Resistance of the cuts named at one end of a strap, such as '16 via1 per head'.

    A count per stripe or per plate repeats over the 2^k switch fingers or plates
    of bank unit k, and a count per head over the unit's resistors (two in unit 3)."""
    found = re.search(r"(\d+) (mcon|via1|via2|via3|via4|mimcc)( per (stripe|plate|head))?", end)
    if not found or int(found.group(1)) == 0:
        return 0.0
    count = int(found.group(1))
    if found.group(4) in ("stripe", "plate"):
        count *= 2 ** unit
    elif found.group(4) == "head":
        count *= 2 if unit == 3 else 1
    return kit[CUTS[found.group(2)]] / count


def strap_rows(log, kit):
    """Every plain-metal strap of the printed tables, with its ohms. Kit resistor devices are skipped."""
    rows = []
    cell = None
    for line in Path(log).read_text().splitlines():
        header = re.match(r"^(\w+): notch path resistors and straps", line)
        if header:
            cell = header.group(1)
            continue
        if not line.startswith("strap  ") or line.startswith("strap  name "):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"an unreadable strap line in {log}: {line}")
        name, layer, width, length, squares, first, second = (part.strip() for part in match.groups())
        if "(res)" in layer:
            continue
        layers = [part.strip() for part in layer.split("+")]
        if any(part not in SHEETS for part in layers):
            raise ValueError(f"strap {name} of {cell} is on an unknown layer {layer}")
        sheet = 1 / sum(1 / kit[SHEETS[part]] for part in layers)
        digit = re.search(r"\d", name)
        unit = int(digit.group(0)) if digit else 0
        ohms = float(squares) * sheet + cut_ohms(first, kit, unit) + cut_ohms(second, kit, unit)
        rows.append({"cell": cell, "name": name, "layer": layer, "width": float(width), "length": float(length),
                     "squares": float(squares), "ohms": ohms})
    if not rows:
        raise ValueError(f"{log} holds no strap table")
    return rows
