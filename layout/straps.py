#!/usr/bin/env python3
# Strap, ground and supply resistance check

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer.bodies import join_bodies  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
LOG = ROOT / "build" / "layout" / "core.log"
EXTRACTED = ROOT / "build" / "extracted" / "chipnotchmixer_core.spice"
CONFIG = ROOT / "signoff" / "chipnotchmixer.toml"
WORK = ROOT / "build" / "straps"
RECORD = ROOT / "layout" / "straps.rst"
FIGURES_RECORD = ROOT / "runs" / "straps.csv"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NETWORK_CORNERS = ("tt", "ss_hot")
BENCHES = ("notch", "conversion")
JOBS = int(os.environ.get("STRAPS_JOBS", "2"))

# Series resistance stepped at the tied pins, in ohms
GROUND_STEPS = (1, 2, 4, 6, 8, 10, 15, 20)
SUPPLY_STEPS = (3, 10, 30, 100, 300)

# Rows that the networks must keep (the specification's and the quad current's)
ROWS = {
    "offset_mhz": (None, 25.0),
    "ir_db": (20.0, None),
    "gain_db": (8.0, None),
    "quad_ma": (1.7, 2.3),
}

# Kit parameter of each layer's sheet resistance and each cut's resistance
SHEETS = {"li": "rl1", "m1": "rm1", "m2": "rm2", "m3": "rm3", "m4": "rm4", "m5": "rm5"}
CUTS = {"mcon": "rcl1", "via1": "rcvia", "via2": "rcvia2", "via3": "rcvia3", "mimcc": "rcvia3", "via4": "rcvia4"}
ROW = re.compile(r"^strap  (.{22}) (.{9}) +([0-9.]+) +([0-9.]+) +(\S+)  (.{24}) (.*)$")
PATH = re.compile(r"^path (\S+) +(\S+) +(\S+) +(\S+) +([0-9.]+) +([0-9.]+) +(\S+) *(.*)$")
TIE = re.compile(r"^tie (\S+) (\S+) (.+)$")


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


def sheet_ohms(layer, kit):
    """Sheet resistance of one layer or of layers in parallel, such as m4+m5."""
    layers = [part.strip() for part in layer.split("+")]
    if any(part not in SHEETS for part in layers):
        raise ValueError(f"unknown layer {layer}")
    return 1 / sum(1 / kit[SHEETS[part]] for part in layers)


def cut_ohms(end, kit, unit):
    """Resistance of the cuts named at one end of a strap, such as '16 via1 per head' or
    '1 via4, 1 via3', the groups in series.

    A count per stripe or per plate repeats over the 2^k switch fingers or plates
    of bank unit k, and a count per head over the unit's resistors (two in unit 3)."""
    total = 0.0
    for count, kind, _, per in re.findall(r"(\d+) (mcon|via1|via2|via3|via4|mimcc)( per (stripe|plate|head))?", end):
        count = int(count)
        if count == 0:
            continue
        if per in ("stripe", "plate"):
            count *= 2 ** unit
        elif per == "head":
            count *= 2 if unit == 3 else 1
        total += kit[CUTS[kind]] / count
    return total


def strap_rows(log, kit):
    """Every plain-metal strap of the printed notch tables, with its ohms. Kit resistor devices are skipped."""
    rows = []
    cell = None
    for line in log.splitlines():
        header = re.match(r"^(\w+): notch path resistors and straps", line)
        if header:
            cell = header.group(1)
            continue
        if not line.startswith("strap  ") or line.startswith("strap  name "):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"an unreadable strap line in {LOG}: {line}")
        name, layer, width, length, squares, first, second = (part.strip() for part in match.groups())
        if "(res)" in layer:
            continue
        try:
            sheet = sheet_ohms(layer, kit)
        except ValueError as error:
            raise ValueError(f"strap {name} of {cell}: {error}") from None
        digit = re.search(r"\d", name)
        unit = int(digit.group(0)) if digit else 0
        ohms = float(squares) * sheet + cut_ohms(first, kit, unit) + cut_ohms(second, kit, unit)
        rows.append({"cell": cell, "name": name, "layer": layer, "width": float(width), "length": float(length),
                     "squares": float(squares), "ohms": ohms})
    if not rows:
        raise ValueError(f"{LOG} holds no strap table")
    return rows


def group_ohms(cuts, kit):
    """Resistance of cut groups in series, written KIND*COUNT joined by +, or - for none."""
    if cuts == "-":
        return 0.0
    total = 0.0
    for group in cuts.split("+"):
        found = re.fullmatch(r"(mcon|via1|via2|via3|via4|mimcc)\*(\d+)", group)
        if not found or int(found.group(2)) == 0:
            raise ValueError(f"an unreadable cut group {group!r}")
        total += kit[CUTS[found.group(1)]] / int(found.group(2))
    return total


def with_bodies(netlist):
    """The netlist with every floating resistor body joined to its resistor."""
    return join_bodies(netlist)[0]


def networks(log, kit):
    """The ground and supply networks that the layout prints: segments with ohms, and tie rules, by net."""
    found = {}
    for line in log.splitlines():
        if line.startswith("path "):
            match = PATH.match(line)
            if not match:
                raise ValueError(f"an unreadable path line in {LOG}: {line}")
            net, first, second, layer, width, length, cuts, name = match.groups()
            width, length = float(width), float(length)
            metal = 0.0
            if layer != "-":
                if width <= 0:
                    raise ValueError(f"path {first} to {second} of {net} has no width")
                metal = length / width * sheet_ohms(layer, kit)
            ohms = metal + group_ohms(cuts, kit)
            entry = found.setdefault(net, {"paths": [], "ties": []})
            entry["paths"].append({"from": first, "to": second, "layer": layer, "width": width, "length": length,
                                   "cuts": cuts, "name": name.strip(), "ohms": ohms})
        elif line.startswith("tie "):
            match = TIE.match(line)
            if not match:
                raise ValueError(f"an unreadable tie line in {LOG}: {line}")
            net, point, patterns = match.groups()
            found.setdefault(net, {"paths": [], "ties": []})["ties"].append((point, patterns.split()))
    for net, entry in found.items():
        if not entry["paths"] or not entry["ties"]:
            raise ValueError(f"the {net} network in {LOG} has no segments or no ties")
    return found


def pins(network):
    points = {path[end] for path in network["paths"] for end in ("from", "to")}
    return sorted(point for point in points if point.startswith("pin_"))


def connected(network, start):
    """Every point reached from start over the network's segments."""
    reached = {start}
    grown = True
    while grown:
        grown = False
        for path in network["paths"]:
            if (path["from"] in reached) != (path["to"] in reached):
                reached |= {path["from"], path["to"]}
                grown = True
    return reached


def terminals(tokens):
    """Indices of the net tokens of one element line of the extracted netlist."""
    kind = tokens[0][0].upper()
    if kind in "CR" and len(tokens) >= 4 and not tokens[3].startswith("sky130"):
        return [1, 2]
    if kind in "XR":
        model = next((index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise ValueError(f"no model on the element line: {' '.join(tokens)}")
        return list(range(1, model))
    raise ValueError(f"an element the check cannot read: {' '.join(tokens)}")


def point_of(net, nets, ties, turns):
    """The point whose tie rule first matches one of the element's other nets. A rule
    with several points, comma-separated, deals its elements out to them in turn."""
    others = [name for name in nets if name not in (net, "0")]
    for number, (points, patterns) in enumerate(ties):
        if any(pattern == "*" for pattern in patterns) or any(
                re.fullmatch(pattern.replace("*", ".*"), name) for name in others for pattern in patterns):
            choices = points.split(",")
            turn = turns.get(number, 0)
            turns[number] = turn + 1
            return choices[turn % len(choices)]
    return None


def apply_network(netlist, net, network, tied, series):
    """Put one network back in place of the ideal node: each element on the net moves to its point,
    the segments join the points, and only the tied pins reach the port, each through series ohms."""
    lines = netlist.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt chipnotchmixer_core"))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends") and index > start)
    body = start + 1
    while body < end and lines[body].startswith("+"):
        body += 1
    used = set()
    turns = {}
    for index in range(body, end):
        tokens = lines[index].split()
        if not tokens or tokens[0].startswith(("*", ".", "+")):
            continue
        places = terminals(tokens)
        nets = [tokens[place] for place in places]
        if net not in nets:
            continue
        point = point_of(net, nets, network["ties"], turns)
        if point is None:
            raise ValueError(f"no {net} tie matches the element {tokens[0]} on {' '.join(nets)}")
        used.add(point)
        for place in places:
            if tokens[place] == net:
                tokens[place] = f"{net}__{point}"
        lines[index] = " ".join(tokens)
    reach = set()
    for pin in tied:
        reach |= connected(network, pin)
    missing = sorted(used - reach)
    if missing:
        raise ValueError(f"the {net} points {', '.join(missing)} reach no tied pin")
    added = [f"* {net} network from the layout's segments, tied at {', '.join(tied)}"]
    for number, path in enumerate(network["paths"]):
        added.append(f"Rnet_{net}_{number} {net}__{path['from']} {net}__{path['to']} {max(path['ohms'], 1e-4):.6g}")
    for pin in tied:
        added.append(f"Rpin_{net}_{pin} {net}__{pin} {net} {max(series, 1e-4):.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# Where each notch strap sits: the net it leaves, and a test on the element's nets and model for
# the device terminals it feeds
def placements(side):
    bank = "xbankp" if side == "p" else "xbankn"
    def device(model, *nets):
        return lambda tokens: model in " ".join(tokens) and all(name in tokens for name in nets)
    places = {
        "branch A": (f"a_{side}", device("res_generic_m4", f"a_{side}", f"{bank}_x")),
        "branch B": (f"b_{side}", device("res_generic_m4", f"b_{side}", f"{bank}_y")),
        "M": (f"m_{side}", device("res_generic_m5", f"m_{side}", f"xnotch_t{side}")),
        "transconductor drain": (f"a_{side}", device("nfet_01v8", f"xgm_gate_{side}")),
        "quad input": (f"b_{side}", lambda tokens: ("nfet_01v8" in " ".join(tokens) or "pfet_01v8" in " ".join(tokens))
                       and f"xgm_gate_{side}" not in tokens),
    }
    for unit in range(4):
        places[f"unit {unit}"] = (f"{bank}_na{unit}", device("res_high_po_"))
    return places


def owner(cell, name, side):
    """The place of a strap, from the cell that printed it and its name; None for one left out."""
    if cell == "c1_bank":
        if name in ("a run", "x strap"):
            return "branch A"
        if name == "y strap":
            return "branch B"
        unit = re.search(r"(?:CA|CB|na|sa|sb)(\d)", name)
        return f"unit {unit.group(1)}" if unit else None
    if cell == "notch":
        if name in (f"M strap {side.upper()}", f"M landing {side.upper()}", f"M plate {side.upper()}"):
            return "M"
        return None
    if cell == "chipnotchmixer_core":
        if name == f"a_{side} pin to R1":
            return "branch A"
        if name == f"b_{side} pin to R2":
            return "branch B"
        return None
    return None


def core_rows(rows, side):
    """The core's A-to-transconductor and B-to-quad leads are printed once a side, in that order."""
    leads = [row for row in rows if row["cell"] == "chipnotchmixer_core" and row["name"].startswith(("A to gm", "B to quad"))]
    half = len(leads) // 2
    return leads[:half] if side == "p" else leads[half:]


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


def insert(netlist, side, sums):
    """Put each place's strap resistance in series with the terminals it feeds."""
    lines = netlist.splitlines()
    added = []
    for place, (net, test) in placements(side).items():
        ohms = sums.get(place, 0.0)
        if ohms <= 0:
            continue
        inner = f"{net}_strap_{side}_{len(added)}"
        hits = 0
        for index, line in enumerate(lines):
            tokens = line.split()
            if not tokens or tokens[0].startswith(("*", ".", "C", "+")) or net not in tokens[1:] or not test(tokens):
                continue
            tokens = [tokens[0]] + [inner if token == net else token for token in tokens[1:]]
            lines[index] = " ".join(tokens)
            hits += 1
        if hits == 0:
            raise ValueError(f"no device terminal on {net} for the {place} strap of side {side}")
        added.append(f"Rstrap{side}{len(added)} {net} {inner} {ohms:.6g}")
    end = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def post_command(bench):
    """The post script of a bench as the macro's configuration runs it."""
    config = tomllib.loads(CONFIG.read_text())
    for entry in config.get("bench", []):
        if entry.get("name") == bench:
            return entry.get("post")
    raise LookupError(f"{CONFIG.relative_to(ROOT)} has no bench {bench}")


FRESH = set()


def base_folder(bench, corner):
    """Run one bench at one corner under signoff once a check and keep its run folder."""
    kept = WORK / "signoff" / bench / corner
    if (bench, corner) in FRESH:
        return kept

    # Run it again on every check, because a folder kept from an earlier one
    # holds the benches and cells of that day
    FRESH.add((bench, corner))
    if kept.exists():
        shutil.rmtree(kept)
    say(f"{bench} at {corner} under signoff sim, to keep its run folder")
    done = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    source = ROOT / f"build/signoff/chipnotchmixer.sim.{bench}" / "spec" / bench / corner

    # Keep a run whose simulation finished though a row of its own failed,
    # because only the deck is reused and every rerun is judged here
    if done.returncode != 0:
        if not (source / "run.sp").exists() or "Not a sign-off. Configured netlists" not in done.stdout:
            raise RuntimeError(f"signoff sim {bench} at {corner} failed: {done.stdout[-500:]}")
        for line in done.stdout.splitlines():
            if line.startswith("row ") and ", met:" not in line:
                say(f"{bench} at {corner} under signoff sim: {line}")
    kept.mkdir(parents=True, exist_ok=True)
    for item in source.iterdir():
        if item.is_file() and not item.name.endswith(".raw"):
            (kept / item.name).write_bytes(item.read_bytes())
    init = ROOT / f"build/signoff/chipnotchmixer.sim.{bench}" / "spice/.spiceinit"
    (kept / ".spiceinit").write_bytes(init.read_bytes())
    return kept


def run_copy(bench, corner, netlist, label):
    """Run a kept run folder again with another core netlist, then the bench's post script."""
    source = WORK / "signoff" / bench / corner
    target = WORK / "runs" / label / bench / corner
    target.mkdir(parents=True, exist_ok=True)
    for item in source.iterdir():
        if item.is_file() and not item.name.endswith(".raw"):
            (target / item.name).write_bytes(item.read_bytes())
    cells = (source / "cells.spice").read_text().split("* chipnotchmixer_core")[0] + netlist
    (target / "cells.spice").write_text(cells)
    deck = (target / "run.sp").read_text().replace(str(source), str(target))
    (target / "run.sp").write_text(deck)
    with open(target / "rerun.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=output, stderr=subprocess.STDOUT)
    text = (target / "rerun.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error", text):
        raise RuntimeError(f"ngspice failed in {target}; see rerun.log")
    values = figures(text)
    post = post_command(bench)
    if post:
        done = subprocess.run(post.split(), cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(target)),
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"the {bench} post failed in {target}: {done.stderr[-500:]}")
        values.update(figures(done.stdout))
    return values


def keeps(values):
    """Whether a run keeps every row it measures, and the first row it misses."""
    for name, (low, high) in ROWS.items():
        if name not in values:
            continue
        value = values[name]
        if not math.isfinite(value) or (low is not None and value < low) or (high is not None and value > high):
            return False, name
    return True, None


class Runner:
    """Runs each case's benches at its corners, two ngspice runs at a time."""

    def __init__(self):
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=JOBS)

    def run(self, label, netlist, corners, benches=BENCHES):
        for bench in benches:
            for corner in corners:
                base_folder(bench, corner)
        (WORK / "netlists").mkdir(parents=True, exist_ok=True)
        (WORK / "netlists" / f"{label}.spice").write_text(netlist)
        jobs = {(bench, corner): self.pool.submit(run_copy, bench, corner, netlist, label)
                for bench in benches for corner in corners}
        results = {}
        for (bench, corner), job in jobs.items():
            results.setdefault(corner, {}).update(job.result())
        for corner in corners:
            values = results[corner]
            needed = ("offset_mhz",) if benches == ("notch",) else ("offset_mhz", "ir_db", "gain_db", "quad_ma")
            for name in needed:
                if name not in values or not math.isfinite(values[name]):
                    raise ValueError(f"no {name} from the {label} run at {corner}")
            text = ", ".join(f"{name} {values[name]:.4g}" for name in needed)
            say(f"{label} at {corner}: {text}")
        return results


def strapped(extracted, rows):
    """The extracted core with the notch straps in series, each side its own."""
    return insert(insert(extracted, "p", totals(rows, "p")), "n", totals(rows, "n"))


def with_networks(netlist, found, ground, supply=None):
    """The netlist with the ground network tied at the given pins and series ohms, and the supplies likewise."""
    tied, ohms = ground
    netlist = apply_network(netlist, "vss", found["vss"], tied, ohms)
    if supply is not None:
        for net in ("vdd", "vdd_if"):
            netlist = apply_network(netlist, net, found[net], pins(found[net]), supply)
    return netlist


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        for column, cell in enumerate(row):
            lines.append(f"   {'* -' if column == 0 else '  -'} {cell}")
    return lines + [""]


def ohms_text(ohms):
    return f"{ohms * 1000:.1f} mohm" if ohms < 1 else f"{ohms:.2f} ohm"


def step_search(runner, label, build, steps, corners):
    """Step the series ohms up until a row is missed, and return every step's figures."""
    found = []
    for ohms in steps:
        results = runner.run(f"{label}_{ohms:g}ohm", build(ohms), corners)
        found.append((ohms, results))
        if not all(keeps(results[corner])[0] for corner in corners):
            break
    return found


def main():
    parser = argparse.ArgumentParser(description="Put the layout's straps, ground and supply networks back into the extracted core and run the notch and conversion testbenches.")
    parser.add_argument("--quick", action="store_true", help="run the tied-pin cases at tt and ss_hot only, and write no record")
    arguments = parser.parse_args()
    kit = kit_values()
    log = LOG.read_text()
    rows = strap_rows(log, kit)
    found = networks(log, kit)
    for net in ("vss",) if arguments.quick else ("vss", "vdd", "vdd_if"):
        if net not in found:
            raise ValueError(f"{LOG} prints no {net} network")
    extracted = EXTRACTED.read_text()
    bodies = join_bodies(extracted)[1]
    notch = strapped(extracted, rows)

    # Join the bodies before the straps and networks rename their resistors' nets
    joined = strapped(with_bodies(extracted), rows)
    runner = Runner()
    record = {"rows": rows, "bodies": bodies, "networks": found}

    # Ground: every pin alone, then the series ohms at the worst one
    ground = {}
    for pin in pins(found["vss"]):
        ground[pin] = runner.run(f"ground_{pin}", with_networks(notch, found, ([pin], 0.0)), NETWORK_CORNERS)
    record["ground"] = ground
    if arguments.quick:
        return
    worst = min(ground, key=lambda pin: min(ground[pin][corner]["ir_db"] for corner in NETWORK_CORNERS))
    record["worst"] = worst
    record["ground_steps"] = step_search(
        runner, f"ground_{worst}", lambda ohms: with_networks(notch, found, ([worst], ohms)), GROUND_STEPS, NETWORK_CORNERS)

    # Supply: every pin tied, then series ohms at both supply ports
    all_ground = (pins(found["vss"]), 0.0)
    record["supply"] = runner.run("supply", with_networks(notch, found, all_ground, 0.0), NETWORK_CORNERS)
    record["supply_steps"] = step_search(
        runner, "supply", lambda ohms: with_networks(notch, found, all_ground, ohms), SUPPLY_STEPS, NETWORK_CORNERS)
    record["whole"] = runner.run("whole", with_networks(joined, found, ([worst], 0.0), 0.0),
                                 NETWORK_CORNERS)

    # Notch straps, then resistor bodies, at every corner
    record["plain"] = runner.run("extracted", extracted, CORNERS)
    record["notch"] = runner.run("notch", notch, CORNERS)
    record["bodies_run"] = runner.run("bodies", joined, CORNERS)
    record["supply_pins"] = sorted(set(pins(found["vdd"])) | set(pins(found["vdd_if"])))
    write_record(record)
    write_figures(record)


def figure_cells(values, names):
    formats = {"offset_mhz": "{:.1f} MHz", "ir_db": "{:.1f} dB", "gain_db": "{:.2f} dB", "quad_ma": "{:.3f} mA"}
    return [formats[name].format(values[name]) for name in names]


def write_record(record):
    names = ("offset_mhz", "ir_db", "gain_db", "quad_ma")
    header = ["Notch offset", "Image rejection", "Gain", "Quad current"]
    rows, found = record["rows"], record["networks"]
    lines = [
        "Strap, ground and supply resistance",
        "===================================",
        "",
        ".. This file is written by layout/straps.py (make straps). Run it again rather than editing it.",
        "",
        "The capacitance-only extraction keeps the notch's kit metal resistors (R1, R2, the M straps RM",
        "and the C2 returns RR) and the unit resistors, but not the plain metal between them, and it",
        "joins every piece labelled vss, vdd or vdd_if into one ideal node. This check takes the squares",
        "and cuts that the layout scripts print for every strap in the notch path and for every segment",
        "of the ground and supply networks, turns them into ohms with the kit's typical sheet and cut",
        "resistances, puts them back into a copy of the extracted core, and runs the notch and",
        "conversion testbenches with the committed trim codes. Each device's ground or supply terminal",
        "is moved to the point where its block ties to the network, and only the pins named are tied to",
        "the bench, so a pin left open reaches the others only through the core. The Ls coils return to",
        "the bench ground, as they do in the macro. Every figure comes from the extracted core.",
        "",
        "Notch straps a side",
        "-------------------",
        "",
    ]
    sums = totals(rows, "p")
    lines += table(["Place", "Added in series"], [[place, ohms_text(ohms)] for place, ohms in sums.items()])
    lines += [
        "Magic extracts the body of a kit metal resistor onto a floating net of its own. The M straps run",
        "over metal4 shields tied to C2 and R1 over a metal3 shield on A, so most of each body's",
        "capacitance reaches its own resistor. The table gives each body of the extracted core, its",
        "capacitance, the part of it to other nets, and what the floating body hides of that part. The",
        "last section joins each body to its resistor.",
        "",
    ]
    lines += table(["Body net", "Resistor", "Joined to", "Capacitance", "To other nets", "Hidden"],
                   [[body.body, body.resistor, body.node, f"{body.farads * 1e15:.2f} fF", f"{body.other * 1e15:.2f} fF",
                     f"{body.lost * 1e15:.2f} fF"] for body in record["bodies"]])
    for net, title in (("vss", "Ground network"), ("vdd", "vdd network"), ("vdd_if", "vdd_if network")):
        lines += [title, "-" * len(title), ""]
        lines += table(["From", "To", "Segment", "Resistance"],
                       [[path["from"], path["to"], path["name"], ohms_text(path["ohms"])] for path in found[net]["paths"]])
    lines += [
        "One ground pin alone",
        "--------------------",
        "",
        "Each vss pin is tied alone, the supplies are ideal, and the rest of the ground reaches it only",
        "through the drawn network.",
        "",
    ]
    table_rows = []
    for pin, results in record["ground"].items():
        for corner in NETWORK_CORNERS:
            table_rows.append([pin, corner] + figure_cells(results[corner], names))
    lines += table(["Tied pin", "Corner"] + header, table_rows)
    worst = record["worst"]
    lines += [
        "Series resistance at the tied pin",
        "---------------------------------",
        "",
        f"The pin with the least image rejection, {worst}, is tied through a resistor stepped up until a row",
        "is missed. The core's own DC ground current (the bias, about 0.4 mA) then lifts the core's ground",
        "above the Ls return, and the vg replica lifts the transconductor's bias with it, so the quad",
        "current sets the limit.",
        "",
    ]
    lines += step_table(record["ground_steps"], names, header)
    lines += [
        "Supplies put back",
        "-----------------",
        "",
        "Every vss pin is tied, and the vdd and vdd_if networks are put back with both pins of each tied,",
        "first directly and then through a series resistor at each port, stepped until a row is missed.",
        "",
    ]
    lines += table(["Corner"] + header, [[corner] + figure_cells(record["supply"][corner], names) for corner in NETWORK_CORNERS])
    lines += step_table(record["supply_steps"], names, header)
    lines += [
        "Everything put back",
        "-------------------",
        "",
        f"The notch straps, the resistor bodies, the supplies, and the ground with {worst} alone tied:",
        "",
    ]
    lines += table(["Corner"] + header, [[corner] + figure_cells(record["whole"][corner], names) for corner in NETWORK_CORNERS])
    lines += [
        "Notch straps and resistor bodies at every corner",
        "------------------------------------------------",
        "",
    ]
    table_rows = []
    for corner in CORNERS:
        for label, key in (("extracted", "plain"), ("with the straps", "notch"), ("and the bodies", "bodies_run")):
            table_rows.append([corner, label] + figure_cells(record[key][corner], names))
    lines += table(["Corner", "Netlist"] + header, table_rows)
    RECORD.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {RECORD.relative_to(ROOT)}")


FIGURE_COLUMNS = ("case", "net", "pins", "series_ohm", "corner", "offset_mhz", "ir_db", "gain_db", "quad_ma",
                  "kept", "missed")
FIGURE_FORMATS = {"offset_mhz": "{:.2f}", "ir_db": "{:.2f}", "gain_db": "{:.3f}", "quad_ma": "{:.4f}"}


def largest(steps, corners=NETWORK_CORNERS):
    """The largest series ohms up to which every step keeps the rows at every corner, or None when the
    first step misses, and the rows missed at the step after it (none when every step keeps them)."""
    best = None
    for ohms, results in steps:
        missed = sorted({keeps(results[corner])[1] for corner in corners if not keeps(results[corner])[0]})
        if missed:
            return best, missed
        best = ohms
    return best, []


def write_figures(record, path=FIGURES_RECORD, corners=NETWORK_CORNERS):
    """The tied-pin runs, the series steps and the largest series ohms as a CSV for the datasheet."""
    worst = record["worst"]
    supply_pins = " ".join(record["supply_pins"])

    # Start each step series at 0 ohm, which is the worst pin alone for the ground
    # and the supplies put back without series resistance
    ground_steps = [(0.0, record["ground"][worst])] + list(record["ground_steps"])
    supply_steps = [(0.0, record["supply"])] + list(record["supply_steps"])

    def run_rows(case, net, tied, ohms, results):
        rows = []
        for corner in corners:
            kept, missed = keeps(results[corner])
            rows.append([case, net, tied, f"{ohms:g}", corner]
                        + [FIGURE_FORMATS[name].format(results[corner][name]) for name in FIGURE_FORMATS]
                        + ["yes" if kept else "no", missed or ""])
        return rows

    rows = []
    for pin, results in record["ground"].items():
        rows += run_rows("alone", "vss", pin, 0.0, results)
    for ohms, results in ground_steps:
        rows += run_rows("ground_step", "vss", worst, ohms, results)
    for ohms, results in supply_steps:
        rows += run_rows("supply_step", "vdd vdd_if", supply_pins, ohms, results)
    for case, net, tied, steps in (("ground_largest", "vss", worst, ground_steps),
                                   ("supply_largest", "vdd vdd_if", supply_pins, supply_steps)):
        best, missed = largest(steps, corners)
        rows.append([case, net, tied, "" if best is None else f"{best:g}", "", "", "", "", "",
                     "no" if best is None else "yes", " ".join(missed)])

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as output:
        output.write("# Written by layout/straps.py (make straps) from the extracted core with the drawn notch straps, "
                     "ground and supply networks put back and the committed trim codes; run it again rather than "
                     "editing.\n")
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(FIGURE_COLUMNS)
        writer.writerows(rows)
    say(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def step_table(steps, names, header):
    table_rows = []
    for ohms, results in steps:
        for corner in NETWORK_CORNERS:
            kept, missed = keeps(results[corner])
            table_rows.append([f"{ohms:g} ohm", corner] + figure_cells(results[corner], names) + ["kept" if kept else f"misses {missed}"])
    last_kept = [ohms for ohms, results in steps if all(keeps(results[corner])[0] for corner in NETWORK_CORNERS)]
    text = (f"The rows hold up to {last_kept[-1]:g} ohm." if last_kept else "The rows are missed at the first step.")
    if len(last_kept) == len(steps):
        text = f"The rows hold at every step, up to {steps[-1][0]:g} ohm."
    return table(["Series", "Corner"] + header + ["Rows"], table_rows) + [text, ""]


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError, RuntimeError, KeyError) as error:
        print(f"Error: straps: {error}", file=sys.stderr)
        sys.exit(1)
