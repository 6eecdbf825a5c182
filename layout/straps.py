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


# Where each strap sits: the net it leaves, and a test for the device terminals it feeds
def placements(side):
    other = "n" if side == "p" else "p"
    bank = f"xbankp" if side == "p" else "xbankn"
    places = {
        "branch A": (f"a_{side}", lambda line: "res_generic_m4 w=2 l=17" in line),
        "branch B": (f"b_{side}", lambda line: "res_generic_m4 w=4 l=8.5" in line),
        "M": (f"m_{side}", lambda line: "res_generic_m4 w=8 l=4" in line),
        "C2 return": ("vss", lambda line: "res_generic_m3 w=10 l=4" in line and f"xnotch_r{side}" in line.split()),
        "transconductor drain": (f"a_{side}", lambda line: "nfet_01v8" in line and f"xgm_gate_{side}" in line.split()),
        "quad input": (f"b_{side}", lambda line: ("nfet_01v8" in line or "pfet_01v8" in line)),
    }
    for unit in range(4):
        places[f"unit {unit}"] = (f"{bank}_na{unit}", lambda line: "res_high_po_" in line)
    return places


def owner(cell, name, side):
    """The place of a strap, from the cell that printed it and its name; None for one left out."""
    if cell == "c1_bank":
        if name == "x strap":
            return "branch A"
        if name == "y strap":
            return "branch B"
        unit = re.search(r"(?:CA|CB|na|sa|sb)(\d)", name)
        return f"unit {unit.group(1)}" if unit else None
    if cell == "notch":
        if name.endswith(f" {side.upper()}") or name == f"m_{side} pin":
            return "M" if ("M strap" in name or "pin" in name) else "C2 return"
        return None
    if cell == "chipnotchmixer_core":
        if not (f"_{side} " in name + " " or name.endswith(f" {side}")):
            return None
        if "pin to R1" in name:
            return "branch A"
        if "pin to R2" in name:
            return "branch B"
        return None
    return None


def core_rows(rows, side):
    """The core's A-to-transconductor and B-to-quad leads are printed once a side, in that order."""
    leads = [row for row in rows if row["cell"] == "chipnotchmixer_core" and row["name"].startswith(("A to gm", "B to quad"))]
    half = len(leads) // 2
    return leads[:half] if side == "p" else leads[half:]


def insert(netlist, side, totals):
    """Put each place's strap resistance in series with the terminals it feeds."""
    lines = netlist.splitlines()
    added = []
    for place, (net, test) in placements(side).items():
        ohms = totals.get(place, 0.0)
        if ohms <= 0:
            continue
        inner = f"{net}_strap_{side}_{len(added)}"
        hits = 0
        for index, line in enumerate(lines):
            tokens = line.split()
            if not tokens or tokens[0].startswith(("*", ".", "C")) or net not in tokens[1:] or not test(line):
                continue
            if place == "quad input" and f"xgm_gate_{side}" in tokens:
                continue
            tokens = [tokens[0]] + [inner if token == net else token for token in tokens[1:]]
            lines[index] = " ".join(tokens)
            hits += 1
        if hits == 0:
            raise ValueError(f"no device terminal on {net} for the {place} strap of side {side}")
        added.append(f"Rstrap{side}{len(added)} {net} {inner} {ohms:.6g}")
    end = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def totals(rows, side):
    """Ohms in series at each place of one side."""
    sums = {}
    for row in rows:
        place = owner(row["cell"], row["name"], side)
        if place:
            sums[place] = sums.get(place, 0.0) + row["ohms"]
    for row in core_rows(rows, side):
        place = "transconductor drain" if row["name"].startswith("A to gm") else "quad input"
        sums[place] = sums.get(place, 0.0) + row["ohms"]
    return sums


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def run_copy(source, target, netlist, bench):
    """Run one signoff run folder again with another netlist, then its post script."""
    target.mkdir(parents=True, exist_ok=True)
    for item in source.iterdir():
        if item.is_file() and not item.name.endswith(".raw"):
            (target / item.name).write_bytes(item.read_bytes())
    (target / "cells.spice").write_text(netlist)
    deck = (target / "run.sp").read_text().replace(str(source), str(target))
    (target / "run.sp").write_text(deck)
    with open(target / "rerun.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=output, stderr=subprocess.STDOUT)
    text = (target / "rerun.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", text):
        raise RuntimeError(f"ngspice failed in {target}; see rerun.log")
    values = figures(text)
    if bench == "conversion":
        post = subprocess.run([sys.executable, str(ROOT / "benches/conversion.py"), "--start", "12n", "--length", "40n"],
                              cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(target)), capture_output=True, text=True)
        if post.returncode != 0:
            raise RuntimeError(f"the conversion post failed in {target}: {post.stderr[-500:]}")
        values.update(figures(post.stdout))
    return values


def base_folder(bench, corner):
    """Run one bench at one corner under signoff and keep its run folder."""
    say(f"{bench} at {corner} on the extracted core")
    done = subprocess.run(["signoff", "sim", "signoff/chipnotchmixer.toml", bench, "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim {bench} at {corner} failed: {done.stdout[-500:]}")
    source = ROOT / f"build/signoff/chipnotchmixer.sim.{bench}" / "spec" / bench / corner
    kept = WORK / "signoff" / bench / corner
    kept.mkdir(parents=True, exist_ok=True)
    for item in source.iterdir():
        if item.is_file() and not item.name.endswith(".raw"):
            (kept / item.name).write_bytes(item.read_bytes())
    init = ROOT / f"build/signoff/chipnotchmixer.sim.{bench}" / "spice/.spiceinit"
    (kept / ".spiceinit").write_bytes(init.read_bytes())
    return kept


def write_record(rows, sums, results):
    lines = [
        "Notch strap resistance",
        "======================",
        "",
        ".. This file is written by layout/straps.py (make straps). Run it again rather than editing it.",
        "",
        "The capacitance-only extraction keeps the notch's kit metal resistors (R1, R2, RM, RR) and the",
        "unit resistors, but not the plain metal between them. This check takes the squares and cuts that",
        "the layout scripts print for every strap in the notch path, turns them into ohms with the kit's",
        "typical sheet and cut resistances, puts them in series in a copy of the extracted core, and runs",
        "the notch and conversion testbenches on both netlists with the committed trim codes. The figures",
        "come from the extracted core.",
        "",
        "Strap resistance a side",
        "-----------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Place",
        "     - Added in series",
    ]
    for place, ohms in sums.items():
        lines += [f"   * - {place}", f"     - {ohms * 1000:.1f} mohm" if ohms < 1 else f"     - {ohms:.2f} ohm"]
    lines += [
        "",
        "The notch's vss spine (one 1.2 um line of metal3 between the two C2 returns) is left out, because",
        "both returns reach the core's vss pins directly. The macro's ground must tie the top and bottom vss",
        "pins with low resistance.",
        "",
        "Cost at each corner",
        "-------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Notch offset, extracted",
        "     - With the straps",
        "     - Image rejection, extracted",
        "     - With the straps",
        "     - Gain, extracted",
        "     - With the straps",
    ]
    for corner in CORNERS:
        plain, strapped = results[corner]
        lines += [f"   * - {corner}",
                  f"     - {plain['offset_mhz']:.1f} MHz", f"     - {strapped['offset_mhz']:.1f} MHz",
                  f"     - {plain['ir_db']:.1f} dB", f"     - {strapped['ir_db']:.1f} dB",
                  f"     - {plain['gain_db']:.2f} dB", f"     - {strapped['gain_db']:.2f} dB"]
    RECORD.write_text("\n".join(lines) + "\n")
    say(f"wrote {RECORD.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Cost of the notch straps, from the layout's strap tables and the extracted core.")
    parser.parse_args()
    kit = kit_values()
    rows = strap_rows(LOG, kit)
    netlist = EXTRACTED.read_text()
    sums = totals(rows, "p")
    if totals(rows, "n") != sums:
        say("note: the two sides' straps differ; each side gets its own")
    strapped = insert(insert(netlist, "p", sums), "n", totals(rows, "n"))
    (WORK / "strapped.spice").parent.mkdir(parents=True, exist_ok=True)
    (WORK / "strapped.spice").write_text(strapped)

    # Run both netlists from the same run folders
    results = {}
    for corner in CORNERS:
        both = []
        for netlist_text, label in ((None, "extracted"), (strapped, "strapped")):
            merged = {}
            for bench in ("notch", "conversion"):
                source = WORK / "signoff" / bench / corner
                if not (source / "run.sp").exists():
                    base_folder(bench, corner)
                cells = (source / "cells.spice").read_text() if netlist_text is None else \
                    (source / "cells.spice").read_text().split("* chipnotchmixer_core")[0] + netlist_text
                merged.update(run_copy(source, WORK / label / bench / corner, cells, bench))
            for name in ("offset_mhz", "ir_db", "gain_db"):
                if name not in merged or not math.isfinite(merged[name]):
                    raise ValueError(f"no {name} from the {label} run at {corner}")
            both.append(merged)
            say(f"{corner} {label}: notch {merged['offset_mhz']:.1f} MHz, image rejection {merged['ir_db']:.1f} dB")
        results[corner] = both
    write_record(rows, sums, results)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError, RuntimeError) as error:
        print(f"Error: straps: {error}", file=sys.stderr)
        sys.exit(1)
