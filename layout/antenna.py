#!/usr/bin/env python3
# Antenna check of the drawn core

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = "chipnotchmixer_core"
GDS = ROOT / "build" / "layout" / f"{CELL}.gds"
WORK = ROOT / "build" / "antenna"
RCFILE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# Magic reads the written GDS, not the session's cells, so the check sees what signoff sees.
# Without "antennacheck debug" the violations go silently into feedback entries.
SCRIPT = f"""gds readonly true
gds read {GDS}
load {CELL}
select top cell
extract do local
extract all
antennacheck debug
antennacheck
quit -noprompt
"""

START = "Running antenna checks."
END = "antennacheck finished."
UNIT = 0.005
VIOLATION = (
    re.compile(r"^Cell: (\S+)$"),
    re.compile(r"^Antenna violation detected at plane (\S+)$"),
    re.compile(r"^Effective antenna ratio ([0-9.eE+-]+) > limit ([0-9.eE+-]+)$"),
    re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"),
    re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"),
)


def say(text):
    print(f"antenna: {text}", flush=True)


def violations(output, errors):
    """The violations that antennacheck printed, or an error for a log that is not whole.

    Magic writes its progress to stdout and each violation, five lines, to stderr."""
    lines = [line.strip() for line in output.splitlines()]
    if START not in lines or END not in lines or lines.index(START) > lines.index(END):
        raise ValueError(f"the Magic log holds no whole antenna check (no '{START}' then '{END}')")
    report = [line.strip() for line in errors.splitlines()
              if line.strip().startswith(("Cell:", "Antenna", "Effective", "Gate rect"))]
    found = []
    while report:
        block, report = report[:len(VIOLATION)], report[len(VIOLATION):]
        matches = [pattern.match(line) for pattern, line in zip(VIOLATION, block)]
        if len(block) < len(VIOLATION) or not all(matches):
            raise ValueError(f"an antenna report that the check cannot read: {block}")
        cell, plane, ratio, gate, antenna = matches
        found.append({
            "device": cell.group(1),
            "plane": plane.group(1),
            "ratio": float(ratio.group(1)),
            "limit": float(ratio.group(2)),
            "gate": [int(value) * UNIT for value in gate.groups()],
            "antenna": [int(value) * UNIT for value in antenna.groups()],
        })
    return found


def main():
    if not GDS.exists():
        raise FileNotFoundError(f"{GDS.relative_to(ROOT)} is missing; run make layout")
    WORK.mkdir(parents=True, exist_ok=True)
    for old in WORK.glob("*.ext"):
        old.unlink()
    say(f"checking {GDS.relative_to(ROOT)} with the kit's antenna rules")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE)], input=SCRIPT,
                          cwd=WORK, capture_output=True, text=True)
    (WORK / "magic.log").write_text(done.stdout + "\n* stderr\n" + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"Magic stopped with exit code {done.returncode}; see build/antenna/magic.log")
    found = violations(done.stdout, done.stderr)
    for one in found:
        x1, y1, x2, y2 = one["gate"]
        say(f"violation at {one['device']} on {one['plane']}: ratio {one['ratio']:.1f} against {one['limit']:.0f}, "
            f"gate at ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f}) um")
    if found:
        print(f"Error: antenna: {len(found)} violation(s) in {CELL}; see build/antenna/magic.log", file=sys.stderr)
        sys.exit(1)
    say(f"no violation in {CELL}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"Error: antenna: {error}", file=sys.stderr)
        sys.exit(1)
