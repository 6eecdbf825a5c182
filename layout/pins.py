#!/usr/bin/env python3
# Pin table from the core's LEF

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "layout" / "chipnotchmixer_core.lef"
RECORD = ROOT / "runs" / "pins.csv"
FIELDS = ("pin", "layer", "edge", "position_um", "width_um", "depth_um", "x1_um", "y1_um", "x2_um", "y2_um")
EDGE_TOLERANCE = 0.005


class LefError(ValueError):
    """A LEF that does not give the macro's size and pins."""


def say(text):
    print(f"pins: {text}", file=sys.stderr, flush=True)


def read_lef(text, macro="chipnotchmixer_core"):
    """Size and pin rectangles of one macro, in um from its lower-left corner."""
    body = re.search(rf"(?ms)^\s*MACRO {re.escape(macro)}\s*$(.*?)^\s*END {re.escape(macro)}\s*$", text)
    if not body:
        raise LefError(f"the LEF holds no macro {macro}")
    body = body.group(1)
    size = re.search(r"SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;", body)
    if not size:
        raise LefError(f"macro {macro} gives no SIZE")
    origin = re.search(r"ORIGIN\s+([-0-9.]+)\s+([-0-9.]+)\s*;", body)
    shift_x, shift_y = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)
    width, height = float(size.group(1)), float(size.group(2))

    pins = []
    for pin in re.finditer(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body):
        name, text_of_pin = pin.group(1), pin.group(2)
        layer = None
        found = 0
        for line in text_of_pin.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) < 6 or words[5] != ";":
                    raise LefError(f"pin {name} has a rectangle that cannot be read: {line.strip()}")
                x1, y1, x2, y2 = (float(value) for value in words[1:5])
                pins.append((name, layer, x1 + shift_x, y1 + shift_y, x2 + shift_x, y2 + shift_y))
                found += 1
        if not found:
            raise LefError(f"pin {name} has no rectangle")
    if not pins:
        raise LefError(f"macro {macro} has no pins")
    return width, height, pins


def edge_of(rect, width, height):
    """The edge that a pin rectangle meets, its centre along that edge, its width along it and its depth."""
    x1, y1, x2, y2 = rect
    touches = []
    if abs(x1) <= EDGE_TOLERANCE:
        touches.append(("left", (y1 + y2) / 2, y2 - y1, x2 - x1))
    if abs(x2 - width) <= EDGE_TOLERANCE:
        touches.append(("right", (y1 + y2) / 2, y2 - y1, x2 - x1))
    if abs(y1) <= EDGE_TOLERANCE:
        touches.append(("bottom", (x1 + x2) / 2, x2 - x1, y2 - y1))
    if abs(y2 - height) <= EDGE_TOLERANCE:
        touches.append(("top", (x1 + x2) / 2, x2 - x1, y2 - y1))
    if not touches:
        return ("inside", (x1 + x2) / 2, x2 - x1, y2 - y1)
    return touches[0]


def table(width, height, pins):
    rows = []
    for name, layer, x1, y1, x2, y2 in pins:
        edge, position, along, depth = edge_of((x1, y1, x2, y2), width, height)
        rows.append({"pin": name, "layer": layer, "edge": edge, "position_um": f"{position:.3f}",
                     "width_um": f"{along:.3f}", "depth_um": f"{depth:.3f}",
                     "x1_um": f"{x1:.3f}", "y1_um": f"{y1:.3f}", "x2_um": f"{x2:.3f}", "y2_um": f"{y2:.3f}"})
    return rows


def write(rows, width, height, path, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as output:
        output.write(f"# Written by layout/pins.py (make layout) from {source}; run it again rather than editing.\n")
        output.write(f"# Core {width:.3f} x {height:.3f} um; positions from the lower-left corner, along the pin's edge.\n")
        writer = csv.DictWriter(output, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="Write the core's pin table from its LEF abstract.")
    parser.add_argument("lef", nargs="?", default=str(LEF))
    parser.add_argument("--out", default=str(RECORD))
    args = parser.parse_args()
    lef = Path(args.lef)
    say(f"reading {lef}")
    width, height, pins = read_lef(lef.read_text())
    rows = table(width, height, pins)
    source = lef.relative_to(ROOT) if lef.is_relative_to(ROOT) else lef
    write(rows, width, height, Path(args.out), source)
    say(f"wrote {len(rows)} pin rectangles of a {width:.1f} x {height:.1f} um core to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, LefError) as error:
        print(f"Error: pins: {error}", file=sys.stderr)
        sys.exit(1)
