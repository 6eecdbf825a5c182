#!/usr/bin/env python3
# Datasheet from the recorded runs

import argparse
import ast
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# Import the project's package from a plain clone
sys.path.insert(0, str(ROOT))

from chipnotchmixer.codes import code_text, parse_code, read_codes  # noqa: E402
from chipnotchmixer.intercept import PRODUCT_SLOPE_TOLERANCE, third_order_intercept  # noqa: E402
from chipnotchmixer.raw import spice_number  # noqa: E402

LIMITS = "signoff/chipnotchmixer.limits.toml"
CONFIG = "signoff/chipnotchmixer.toml"
CORE_LIMITS = "signoff/chipnotchmixer_core.limits.toml"
CORE_CONFIG = "signoff/chipnotchmixer_core.toml"
CODES = "trim/codes.spice"
MACRO = "spice/chipnotchmixer.spice"
COIL = "spice/coil.spice"
CORE_NETLIST = "spice/core.spice"
FILL = "layout/fillblock.py"
LAYOUT_PICTURE = "doc/plots/layout.png"
NOTCH_PICTURE = "doc/plots/notch_codes.png"
BAND_MHZ = (1950, 2025, 2100)
LO_MHZ = 1750
TWINS = ("tt", "ss", "ff")
NETLISTS = ("configured", "layout", "schematic")
PLOT_BYTES = 100_000
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:cyan", "ff_cold": "tab:red", "ff_hot": "tab:orange"}

# Columns of each record, by kind of value
VALUES = {"row": "text", "where": "text", "value": "number", "unit": "any", "netlist": NETLISTS}
REPORT = {"row": "text", "status": ("met", "missed", "met (stretch)", "missed (stretch)", "not measured"),
          "worst": "number or blank", "unit": "any", "where": "any", "margin": "number or blank"}
BAND = {"corner": "corner", "rf_mhz": BAND_MHZ, "gain_db": "number", "ir_db": "number"}
LINES = {"corner": "corner", "pin_dbm": "number", "fund_lower_dbm": "number", "fund_upper_dbm": "number",
         "im3_lower_dbm": "number", "im3_upper_dbm": "number", "iip3_dbm": "number"}
MODEL = {"corner": "corner", "code": "code", "model_gain_db": "number", "model_ir_db": "number",
         "model_fnull_mhz": "number", "model_offset_mhz": "number", "model_nf_db": "number",
         "transistor_gain_db": "number", "transistor_ir_db": "number", "ir_error_db": "number"}
YIELD = {"twin": TWINS, "sample": "count", "seed": "count", "code": "code", "ir_db": "number",
         "offset_mhz": "number", "meets": ("yes", "no")}
EDGES = ("left", "top", "bottom", "right", "inside")
PINS = {"pin": "text", "layer": "text", "edge": EDGES, "position_um": "number", "width_um": "number",
        "depth_um": "number", "x1_um": "number", "y1_um": "number", "x2_um": "number", "y2_um": "number"}
STRAP_CASES = ("alone", "ground_step", "supply_step", "ground_largest", "supply_largest")
STRAP_FIGURES = ("offset_mhz", "ir_db", "gain_db", "quad_ma")
STRAP_BENCHES = ("notch", "conversion")
STRAPS = {"case": STRAP_CASES, "net": ("vss", "vdd vdd_if"), "pins": "text", "series_ohm": "number or blank",
          "corner": "corner or blank", **{name: "number or blank" for name in STRAP_FIGURES},
          "kept": ("yes", "no"), "missed": "any"}
LEADS = {"twin": TWINS, "lead_ff": "number", "trim_vdd": "number", "code": "code", "residual_db": "number",
         "temp": "number", "vdd": "number", "fnull_mhz": "number", "offset_mhz": "number"}
NOTCH = {"case": ("extracted", "schematic"), "corner": "corner", "code": "code", "fnull_mhz": "number or nan",
         "offset_mhz": "number or nan", "depth_db": "number", "image_db": "number", "b_1950_db": "number",
         "b_2025_db": "number", "b_2100_db": "number"}

# Record files, their columns and the target that writes each
RECORDS = {
    "signoff": ("signoff_chipnotchmixer.csv", VALUES, "make corners"),
    "report": ("report_chipnotchmixer.csv", REPORT, "make corners"),
    "core": ("signoff_chipnotchmixer_core.csv", VALUES, "make corners"),
    "core_report": ("report_chipnotchmixer_core.csv", REPORT, "make corners"),
    "band": ("band.csv", BAND, "make band"),
    "lines": ("iip3_lines.csv", LINES, "make iip3-lines"),
    "model": ("model.csv", MODEL, "the model target"),
    "yield": ("yield.csv", YIELD, "the yield target"),
    "pins": ("pins.csv", PINS, "make layout"),
    "straps": ("straps.csv", STRAPS, "make straps"),
    "leads": ("leads.csv", LEADS, "make leads"),
}


class RecordError(ValueError):
    """A record that is missing or cannot be read."""


def say(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


@dataclass
class Record:
    path: Path
    header: list
    rows: list

    @property
    def name(self):
        try:
            return str(self.path.relative_to(ROOT))
        except ValueError:
            return str(self.path)


def convert(kind, text, where, corners):
    """One field of a record, checked against its kind."""
    text = text.strip()
    if kind == "any":
        return text
    if kind == "text":
        if not text:
            raise RecordError(f"{where} is empty")
        return text
    if kind == "number or blank" and not text:
        return None
    if kind in ("number", "number or nan", "number or blank"):
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where} reads '{text}', which is not a number") from None
        if math.isinf(value) or (math.isnan(value) and kind == "number"):
            raise RecordError(f"{where} reads '{text}', which is not a finite number")
        return value
    if kind == "code":
        try:
            return parse_code(text, where)
        except ValueError as error:
            raise RecordError(str(error)) from None
    if kind == "count":
        if not re.fullmatch(r"\d+", text):
            raise RecordError(f"{where} reads '{text}', which is not a whole number")
        return int(text)
    if kind == "corner or blank":
        if not text:
            return None
        kind = "corner"
    choices = corners if kind == "corner" else kind
    value = int(text) if all(isinstance(choice, int) for choice in choices) and re.fullmatch(r"\d+", text) else text
    if value not in choices:
        raise RecordError(f"{where} reads '{text}', which is not one of {', '.join(str(c) for c in choices)}")
    return value


def read_record(path, columns, target, corners):
    """A CSV record with its leading '#' header, every field checked."""
    if not path.is_file():
        raise RecordError(f"{path} is missing; {target} writes it")
    lines = path.read_text().splitlines()
    header = []
    while lines and lines[0].startswith("#"):
        header.append(lines.pop(0).lstrip("#").strip())
    if not " ".join(header).strip():
        raise RecordError(f"{path} has no leading '#' line naming the command that wrote it")

    # Check the column names
    reader = csv.reader(lines)
    names = next(reader, None)
    if names != list(columns):
        raise RecordError(f"{path} has the columns {names}, not {list(columns)}")

    # Read every row
    rows = []
    for number, fields in enumerate(reader, start=len(header) + 2):
        if len(fields) != len(columns):
            raise RecordError(f"{path}, line {number}: {len(fields)} fields, not {len(columns)}")
        rows.append({name: convert(kind, text, f"{path}, line {number}, {name},", corners)
                     for (name, kind), text in zip(columns.items(), fields)})
    if not rows:
        raise RecordError(f"{path} holds no data row")
    return Record(path, header, rows)


def load_rows(*paths):
    rows, corners = [], []
    for path in paths:
        config = tomllib.loads((ROOT / path).read_text())
        rows += config.get("spec", [])
        corners += [corner["name"] for corner in config.get("corner", [])]
    return rows, corners


def corner_table(path):
    """Every corner with its conditions and the committed code of the trim twin that its trim_set names."""
    try:
        codes = read_codes(ROOT / CODES, TWINS)
    except ValueError as error:
        raise RecordError(str(error)) from None
    rows, corner_codes = [], {}
    for corner in tomllib.loads((ROOT / path).read_text())["corner"]:
        twin = TWINS[corner["params"]["trim_set"]]
        corner_codes[corner["name"]] = codes[twin]
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     {"typ": "typical"}.get(corner.get("res", "typ"), corner.get("res")),
                     twin, code_text(codes[twin])])
    return rows, corner_codes


# Numbers and words

def number(value):
    """A figure with the digits that a datasheet needs, two significant ones below 1."""
    if value == 0:
        return "0"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.{1 - math.floor(math.log10(abs(value)))}f}"


def um(value):
    """A length in um with the record's three decimals at most."""
    return f"{round(value, 3):g}"


def count_text(count):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve")
    return words[count] if count < len(words) else str(count)


def listing(items):
    """Items joined by commas and a last "and"."""
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def provenance(record):
    """Where a figure comes from, quoting the record's own header."""
    words = " ".join(record.header).replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`")
    if not words.endswith("."):
        words += "."
    return f"{record.name}, whose header reads: *{words}*"


# Rows against the sign-off record

def where_of(text, corners, path):
    """Corner and mismatch sample of a where field such as tt, tt sample 3 or tt_sample_3."""
    match = re.fullmatch(r"(\w+?)[ _]sample[ _](\d+)", text)
    corner, sample = (match[1], int(match[2])) if match else (text, None)
    if corner not in corners:
        raise RecordError(f"{path} gives a value at '{text}', which is no corner of the configuration")
    return corner, sample


def judge(record, report, rows, corners, has_layout):
    """Typical value of every row, with the worst value, its place, its margin and its status from signoff's report."""
    verdicts = verdicts_of(report, rows, corners)
    entries = {}
    for value in record.rows:
        corner, sample = where_of(value["where"], corners, record.name)
        entries.setdefault(value["row"], []).append((corner, sample, value))
    names = {row["name"] for row in rows}
    unknown = sorted(set(entries) - names)
    if unknown:
        raise RecordError(f"{record.name} holds rows that its configuration does not: {', '.join(unknown)}")

    results = []
    for row in rows:
        found = entries.get(row["name"])
        if not found:
            raise RecordError(f"{record.name} has no value for row {row['name']}")
        held = row.get("corners", corners)

        # Check that every corner or sample the row needs is there, once
        if "samples" in row:
            samples = [entry for entry in found if entry[1] is not None]
            if len(samples) != len(found):
                raise RecordError(f"{record.name}: row {row['name']} is judged on samples, yet gives a corner value")
            if len({(corner, sample) for corner, sample, _ in samples}) != len(samples):
                raise RecordError(f"{record.name}: row {row['name']} gives a sample twice")
        else:
            places = [corner for corner, sample, _ in found]
            if any(sample is not None for _, sample, _ in found):
                raise RecordError(f"{record.name}: row {row['name']} gives a mismatch sample but has none")
            for corner in held:
                if places.count(corner) != 1:
                    raise RecordError(f"{record.name}: row {row['name']} has {places.count(corner)} values at {corner}, not 1")
            extra = sorted(set(places) - set(held))
            if extra:
                raise RecordError(f"{record.name}: row {row['name']} has values at {', '.join(extra)}, where it is not held")

        # Check units and netlists
        for corner, sample, value in found:
            if value["unit"] != row.get("unit", ""):
                raise RecordError(f"{record.name}: row {row['name']} is in {value['unit'] or 'no unit'}, "
                                  f"not {row.get('unit', 'no unit')}")
        netlists = {value["netlist"] for _, _, value in found}
        if len(netlists) != 1:
            raise RecordError(f"{record.name}: row {row['name']} mixes netlists {sorted(netlists)}")

        # Take the typical value, then signoff's worst
        points = [(corner if sample is None else f"{corner} sample {sample}", value["value"])
                  for corner, sample, value in found]
        typical = [value for place, value in points if place == "tt"]
        unit = row.get("unit", "")
        if typical:
            typical_text = f"{number(typical[0])} {unit}".strip()
        else:
            mean = float(np.mean([value for _, value in points]))
            typical_text = f"{number(mean)} {unit} (mean of {len(points)} samples)".replace("  ", " ")
        judged = verdicts[row["name"]]
        results.append({
            "row": row,
            "typical": typical_text,
            "worst": judged["worst"],
            "place": judged["where"],
            "margin": judged["margin"],
            "missed": judged["status"].startswith("missed"),
            "source": source(row, netlists.pop(), has_layout),
        })
    return results


def verdicts_of(report, rows, corners):
    """Status, worst value, its place and margin of every row, from the record of signoff's report."""
    verdicts = {}
    for entry in report.rows:
        if entry["row"] in verdicts:
            raise RecordError(f"{report.name} gives row {entry['row']} twice")
        verdicts[entry["row"]] = entry
    names = [row["name"] for row in rows]
    unknown = sorted(set(verdicts) - set(names))
    missing = [name for name in names if name not in verdicts]
    if unknown or missing:
        raise RecordError(f"{report.name} " + (f"holds rows that its configuration does not: {', '.join(unknown)}"
                                                 if unknown else f"has no verdict for row {missing[0]}"))
    for row in rows:
        entry = verdicts[row["name"]]
        if entry["status"] == "not measured":
            raise RecordError(f"{report.name}: row {row['name']} was not measured, so it has no worst value")
        if entry["worst"] is None or entry["margin"] is None:
            raise RecordError(f"{report.name}: row {row['name']} is {entry['status']} without a worst value and margin")
        if entry["status"].endswith("(stretch)") != bool(row.get("stretch")):
            raise RecordError(f"{report.name}: row {row['name']} is {entry['status']}, which does not fit its configuration")
        if entry["unit"] != row.get("unit", ""):
            raise RecordError(f"{report.name}: row {row['name']} is in {entry['unit'] or 'no unit'}, not {row.get('unit', 'no unit')}")
        where_of(entry["where"], corners, report.name)
    return verdicts


def source(row, netlist, has_layout):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against the extracted core" if "error" in row["figure"] else "model"
    if netlist == "schematic" or not has_layout:
        return "schematic"
    return "extracted core"


def rows_table(results):
    body = []
    for result in results:
        row = result["row"]
        unit = row.get("unit", "")
        name = f"``{row['name']}``" + (" (stretch)" if row.get("stretch") else "")
        spare_text = f"{number(result['margin'])} {'dB' if unit == 'dBm' else unit}".strip()
        if result["missed"]:
            spare_text += " (missed" + (", stretch row)" if row.get("stretch") else ")")
        body.append([name, row["about"], limit_text(row), result["typical"],
                     f"{number(result['worst'])} {unit} ({result['place']})".replace("  ", " "), spare_text,
                     result["source"]])
    return table(["Row", "What it holds", "Limit", "Typical", "Worst", "Margin", "Source"], body)


# Checks of the other records

def check_band(record, corners):
    seen = [(row["corner"], row["rf_mhz"]) for row in record.rows]
    for corner in corners:
        for rf_mhz in BAND_MHZ:
            if seen.count((corner, rf_mhz)) != 1:
                raise RecordError(f"{record.name} has {seen.count((corner, rf_mhz))} rows for {corner} at {rf_mhz} MHz, not 1")


def check_lines(record):
    """Every corner's lines, with the intercept of the record checked against the levels."""
    lines = {}
    for row in record.rows:
        lines.setdefault(row["corner"], []).append(row)
    for corner, rows in lines.items():
        levels = [row["pin_dbm"] for row in rows]
        if len(set(levels)) < 3 or len(set(levels)) != len(levels):
            raise RecordError(f"{record.name} gives {len(levels)} levels at {corner}, not three or more distinct ones")
        intercepts = {row["iip3_dbm"] for row in rows}
        if len(intercepts) != 1:
            raise RecordError(f"{record.name} gives {len(intercepts)} intercepts at {corner}, not 1")
        result = third_order_intercept(
            levels,
            [[row["fund_lower_dbm"], row["fund_upper_dbm"]] for row in rows],
            [[row["im3_lower_dbm"], row["im3_upper_dbm"]] for row in rows],
        )
        recorded = intercepts.pop()
        if abs(result.iip3_dbm - recorded) > 0.02:
            raise RecordError(f"{record.name}: the intercept at {corner} disagrees with its levels "
                              f"({result.iip3_dbm:.2f} dBm from the levels)")
        lines[corner] = (sorted(rows, key=lambda row: row["pin_dbm"]), result, recorded)
    return lines


def check_model(record, corners):
    seen = [row["corner"] for row in record.rows]
    for corner in corners:
        if seen.count(corner) != 1:
            raise RecordError(f"{record.name} has {seen.count(corner)} rows for {corner}, not 1")


def check_yield(record, ir_limit, offset_limit):
    """Every twin present, each sample once, and meets agreeing with the limits."""
    keys = [(row["twin"], row["sample"]) for row in record.rows]
    if len(set(keys)) != len(keys):
        raise RecordError(f"{record.name} lists a sample of a twin twice")
    for twin in TWINS:
        if not any(row["twin"] == twin for row in record.rows):
            raise RecordError(f"{record.name} has no sample of twin {twin}")

    # Allow for the rounding of the printed figures at the limits
    slack = 0.01
    for row in record.rows:
        clear = row["ir_db"] >= ir_limit + slack and abs(row["offset_mhz"]) <= offset_limit - slack
        short = row["ir_db"] < ir_limit - slack or abs(row["offset_mhz"]) > offset_limit + slack
        if (row["meets"] == "yes" and short) or (row["meets"] == "no" and clear):
            raise RecordError(f"{record.name}: twin {row['twin']} sample {row['sample']} says meets {row['meets']} "
                              f"with {row['ir_db']:g} dB and {row['offset_mhz']:g} MHz")


def check_leads(record, offset_limit):
    """Each twin, lead and trim supply once, with one code and the same set of notch conditions, and the
    least and greatest offset of each twin and lead."""
    cases = {}
    for row in record.rows:
        key = (row["twin"], row["lead_ff"], row["trim_vdd"])
        case = cases.setdefault(key, {"codes": set(), "conditions": [], "offsets": []})
        case["codes"].add(row["code"])
        case["conditions"].append((row["temp"], row["vdd"]))
        case["offsets"].append(row["offset_mhz"])
        if abs(row["fnull_mhz"] - 1475.0 - row["offset_mhz"]) > 0.01:
            raise RecordError(f"{record.name}: a null at {row['fnull_mhz']:g} MHz with an offset of {row['offset_mhz']:g} MHz")
    conditions = None
    for key, case in cases.items():
        if len(case["codes"]) != 1:
            raise RecordError(f"{record.name}: the {key[0]} twin with {key[1]:g} fF trimmed at {key[2]:g} V keeps "
                              f"{len(case['codes'])} codes")
        found = sorted(case["conditions"])
        if len(set(found)) != len(found) or (conditions is not None and found != conditions):
            raise RecordError(f"{record.name}: the {key[0]} twin with {key[1]:g} fF trimmed at {key[2]:g} V is read "
                              "at other conditions than the rest")
        conditions = found
    twins = {key[0] for key in cases}
    leads = sorted({key[1] for key in cases})
    supplies = sorted({key[2] for key in cases})
    if twins != set(TWINS) or len(cases) != len(TWINS) * len(leads) * len(supplies):
        raise RecordError(f"{record.name} does not hold every twin at every lead and trim supply")
    summary = []
    for twin in TWINS:
        for lead in leads:
            chosen = [cases[(twin, lead, supply)] for supply in supplies]
            offsets = [offset for case in chosen for offset in case["offsets"]]
            codes = sorted({code for case in chosen for code in case["codes"]})
            summary.append({"twin": twin, "lead_ff": lead, "codes": codes, "least": min(offsets),
                            "greatest": max(offsets)})
    worst = max(max(abs(entry["least"]), abs(entry["greatest"])) for entry in summary)
    return {"summary": summary, "supplies": supplies, "temps": sorted({temp for temp, _ in conditions}),
            "vdds": sorted({vdd for _, vdd in conditions}), "worst": worst, "meets": worst <= offset_limit}


def leads_text(leads, checked, offset_limit):
    """The M lead allowance, from the leads record."""
    rows = [[entry["twin"], number(entry["lead_ff"]), ", ".join(code_text(code) for code in entry["codes"]),
             number(entry["least"]), number(entry["greatest"])] for entry in checked["summary"]]
    supplies = listing([f"{supply:g}" for supply in checked["supplies"]]) + " V"
    temps = listing([f"{temp:g}" for temp in checked["temps"]]) + " C"
    vdds = listing([f"{vdd:g}" for vdd in checked["vdds"]]) + " V"
    largest = max(entry["lead_ff"] for entry in checked["summary"])
    verdict = (f"Every case keeps the notch within {number(checked['worst'])} MHz of 1.475 GHz, inside the "
               f"{offset_limit:g} MHz of the notch row, so each M lead may carry up to {largest:g} fF."
               if checked["meets"] else
               f"A case puts the notch {number(checked['worst'])} MHz from 1.475 GHz, past the {offset_limit:g} MHz "
               "of the notch row, so keep the M leads below the lead of that case.")
    return [
        "M leads",
        "~~~~~~~",
        "",
        "The lead from each m pin to the tap between L1 and L2 adds to C2, so it moves the notch down. You trim "
        "each die with its leads in place, so the trim takes them back as far as the code steps allow. make leads "
        "puts the same capacitance on both m pins of the extracted core, runs the production trim at each twin at "
        f"27 C and at {supplies}, and reads the notch with the kept code at {temps}, each at {vdds}. Keep the two leads "
        f"alike. The figures come from the extracted core, in {provenance(leads)}",
        "",
        *table(["Twin", "Lead a pin (fF)", "Code kept", "Least offset (MHz)", "Greatest offset (MHz)"], rows),
        verdict,
        "",
    ]


def check_notch(record, corners):
    seen = [(row["case"], row["corner"], row["code"]) for row in record.rows]
    for corner in corners:
        for code in range(16):
            if seen.count(("extracted", corner, code)) != 1:
                raise RecordError(f"{record.name} has no single extracted row for {corner} at code {code}")


# Views for the integrator

EDGE_TOLERANCE = 0.01
STRAP_SLACK = 0.01
TEST_PINS = ("gate_p", "gate_n")


def text_of(path):
    if not (ROOT / path).is_file():
        raise RecordError(f"{path} is missing")
    return (ROOT / path).read_text()


def core_size(record):
    """Width and height of the core, from the pin record's header."""
    found = re.search(r"Core ([0-9.]+) x ([0-9.]+) um", " ".join(record.header))
    if not found:
        raise RecordError(f"{record.name} gives no core size in its header")
    return float(found[1]), float(found[2])


def check_pins(record, width, height, ports):
    """Every port of the core and nothing else, each rectangle on the edge that it names."""
    names = {row["pin"] for row in record.rows}
    missing = [port for port in ports if port not in names]
    if missing:
        raise RecordError(f"{record.name} has no pin {missing[0]}, which is a port of the core")
    extra = sorted(names - set(ports))
    if extra:
        raise RecordError(f"{record.name} holds pins that the core does not have: {', '.join(extra)}")
    tolerance = EDGE_TOLERANCE
    for row in record.rows:
        x1, y1, x2, y2 = (row[key] for key in ("x1_um", "y1_um", "x2_um", "y2_um"))
        where = f"{record.name}: pin {row['pin']} at {row['position_um']:g} um"
        if not (-tolerance <= x1 < x2 <= width + tolerance and -tolerance <= y1 < y2 <= height + tolerance):
            raise RecordError(f"{where} lies outside the {width:g} by {height:g} um core")

        # Check the edge, then the position, width and depth along it
        meets = {"left": abs(x1) <= tolerance, "right": abs(x2 - width) <= tolerance,
                 "bottom": abs(y1) <= tolerance, "top": abs(y2 - height) <= tolerance}
        edge = row["edge"]
        if (edge == "inside") == any(meets.values()) or (edge != "inside" and not meets[edge]):
            raise RecordError(f"{where} is given on the {edge} edge, which its rectangle does not fit")
        vertical = edge in ("left", "right")
        expected = ((y1 + y2) / 2, y2 - y1, x2 - x1) if vertical else ((x1 + x2) / 2, x2 - x1, y2 - y1)
        given = (row["position_um"], row["width_um"], row["depth_um"])
        if any(abs(first - second) > tolerance for first, second in zip(expected, given)):
            raise RecordError(f"{where}: its position, width or depth disagrees with its rectangle")


def subcircuit(path, name):
    """Ports and element lines of one subcircuit, with continuation lines joined."""
    lines = []
    for line in text_of(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, elements = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and words[1:2] == [name]:
                ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            return ports, elements
        else:
            elements.append(words)
    raise RecordError(f"{path} holds no complete subcircuit {name}")


def nets_of(words):
    if words[0][0].lower() == "x":
        return [word for word in words[1:] if "=" not in word][:-1]
    return words[1:3]


def coil_loss():
    """Frequency and Q at which the coil model sets its series resistance."""
    found = re.search(r"rcoil\s*=\s*\{\s*2\s*\*\s*3\.14159\d*\s*\*\s*([0-9.eE+-]+)\s*\*\s*l\s*/\s*([0-9.]+)\s*\}",
                      text_of(COIL))
    if not found:
        raise RecordError(f"{COIL} gives no series resistance of the form 2 pi f L / Q")
    return float(found[1]), float(found[2])


def macro_view():
    """The core's ports, the pins that the macro leaves open and the coils, from the macro netlist."""
    core_ports, _ = subcircuit(CORE_NETLIST, "chipnotchmixer_core")
    macro_ports, elements = subcircuit(MACRO, "chipnotchmixer")
    cores = [words for words in elements if words[0][0].lower() == "x"
             and [word for word in words[1:] if "=" not in word][-1:] == ["chipnotchmixer_core"]]
    if len(cores) != 1:
        raise RecordError(f"{MACRO} places chipnotchmixer_core {len(cores)} times, not once")
    nets = nets_of(cores[0])
    if len(nets) != len(core_ports):
        raise RecordError(f"{MACRO} gives the core {len(nets)} nets for its {len(core_ports)} ports")
    used = set(macro_ports)
    for words in elements:
        if words is not cores[0]:
            used |= set(nets_of(words))
    open_pins = [port for port, net in zip(core_ports, nets) if net not in used]
    if open_pins != list(TEST_PINS):
        raise RecordError(f"{MACRO} leaves {listing(open_pins) if open_pins else 'no pin'} of the core unconnected, "
                          f"not the test pins {listing(list(TEST_PINS))}")

    # Read each coil with its loss
    frequency, quality = coil_loss()
    coils = []
    for words in elements:
        if words[0][0].lower() != "x" or [word for word in words[1:] if "=" not in word][-1:] != ["coil"]:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            henries = spice_number(values["l"])
        except (KeyError, ValueError):
            raise RecordError(f"{MACRO}: coil {words[0]} has no inductance that can be read") from None
        first, second = nets_of(words)
        name = words[0][1:].lower()
        label, side = ("L" + name[1:-1], name[-1]) if name[-1] in "pn" else ("L" + name[1:], "")
        coils.append({"label": label, "side": side, "ends": (first, second), "henries": henries,
                      "ohms": 2 * math.pi * frequency * henries / quality})
    if not coils:
        raise RecordError(f"{MACRO} holds no coil")
    ports_by_net = {}
    for port, net in zip(core_ports, nets):
        ports_by_net.setdefault(net, []).append(port)
    return {"core_ports": core_ports, "macro_ports": macro_ports, "open": open_pins, "coils": coils,
            "ports_by_net": ports_by_net, "frequency": frequency, "quality": quality}


def coil_ends(coil, view, pin_rows):
    """The pin rectangle at each end of a coil, None for a macro port. A net with several
    pins (vss) takes the one on the same edge beside the coil's other end."""
    ends = []
    for net in coil["ends"]:
        ports = view["ports_by_net"].get(net, [])
        if not ports:
            if net not in view["macro_ports"]:
                raise RecordError(f"{MACRO}: coil {coil['label']} reaches {net}, which is neither a pin nor a port")
            ends.append((net, None))
            continue
        rows = [row for row in pin_rows if row["pin"] in ports]
        ends.append((net, rows))
    single = [rows[0] for _, rows in ends if rows and len(rows) == 1]
    placed = []
    for net, rows in ends:
        if rows is None or len(rows) == 1:
            placed.append((net, rows[0] if rows else None))
            continue
        if len(single) != 1:
            raise RecordError(f"{MACRO}: coil {coil['label']} joins {net}, whose pins cannot be told apart")
        beside = [row for row in rows if row["edge"] == single[0]["edge"]]
        if not beside:
            raise RecordError(f"the pin record has no {net} pin on the {single[0]['edge']} edge beside "
                              f"{single[0]['pin']}, where coil {coil['label']} returns")
        placed.append((net, min(beside, key=lambda row: abs(row["position_um"] - single[0]["position_um"]))))
    return placed


def fill_layers():
    """The fill-block layers with their clearances, from the script that draws them."""
    source = text_of(FILL)
    try:
        tree = ast.parse(source)
        assigned = [node.value for node in tree.body if isinstance(node, ast.Assign)
                    and any(isinstance(target, ast.Name) and target.id == "LAYERS" for target in node.targets)]
        layers = ast.literal_eval(assigned[0])
        for metal, drawn, block, clearance, smallest in layers:
            if not (isinstance(metal, str) and len(drawn) == 2 and len(block) == 2
                    and clearance > 0 and smallest > 0):
                raise ValueError
    except (SyntaxError, IndexError, ValueError, TypeError):
        raise RecordError(f"{FILL} holds no LAYERS table that can be read") from None
    return layers


def place(point, net, pin_rows, record):
    """The pin rectangle of a network point such as pin_left or pin_right_p; p is the upper one."""
    found = re.fullmatch(r"pin_(left|right|top|bottom)(?:_([pn]))?", point)
    if not found:
        raise RecordError(f"{record.name} ties {net} at {point}, which names no edge")
    edge, side = found.groups()
    rows = sorted((row for row in pin_rows if row["pin"] == net and row["edge"] == edge),
                  key=lambda row: row["position_um"])
    if side is None and len(rows) == 1:
        return rows[0]
    if side and edge in ("left", "right") and len(rows) == 2:
        return rows[1] if side == "p" else rows[0]
    raise RecordError(f"{record.name} ties {net} at {point}, which fits {len(rows)} {net} pins on the {edge} "
                      "edge in the pin record")


def pin_order(row):
    return EDGES.index(row["edge"]), row["position_um"], row["pin"]


def pin_text(row):
    if row["edge"] == "inside":
        return f"{row['pin']} inside the outline"
    return f"{row['pin']} on the {row['edge']} edge at {um(row['position_um'])} um"


def strap_limits(rows):
    """The row that judges each figure of the straps record at every corner, on the benches that the record runs."""
    limits = {}
    for name in STRAP_FIGURES:
        judged = [row for row in rows if row["figure"].split(".")[-1] == name
                  and row["figure"].split(".")[0] in STRAP_BENCHES and "samples" not in row and "corners" not in row]
        if len(judged) != 1:
            raise RecordError(f"{len(judged)} rows of {CONFIG} judge {name} at every corner, not 1")
        limits[name] = judged[0]
    return limits


def outside(value, row, slack):
    """Whether a figure lies beyond its row's limit by more than slack."""
    return ("min" in row and value < row["min"] - slack) or ("max" in row and value > row["max"] + slack)


def check_straps(record, pin_rows, limits, known):
    """The tied-pin runs, the series steps and the largest series resistance, each checked against the rest."""
    runs, largest = {}, {}
    for line, row in enumerate(record.rows, start=len(record.header) + 2):
        where = f"{record.name}, line {line}"
        expected_net = "vss" if row["case"] in ("alone", "ground_step", "ground_largest") else "vdd vdd_if"
        if row["net"] != expected_net:
            raise RecordError(f"{where}: a {row['case']} row is on {row['net']}, not {expected_net}")
        if row["case"].endswith("_largest"):
            if row["corner"] is not None or any(row[name] is not None for name in STRAP_FIGURES):
                raise RecordError(f"{where}: a {row['case']} row gives a corner or a figure")
            if row["case"] in largest:
                raise RecordError(f"{where}: {row['case']} is given twice")
            largest[row["case"]] = row
            continue
        if row["series_ohm"] is None or row["corner"] is None or any(row[name] is None for name in STRAP_FIGURES):
            raise RecordError(f"{where}: a {row['case']} row lacks its series resistance, corner or a figure")

        # Check the kept flag and the missed row against the limits
        beyond = [name for name in STRAP_FIGURES if outside(row[name], limits[name], STRAP_SLACK)]
        inside = all(not outside(row[name], limits[name], -STRAP_SLACK) for name in STRAP_FIGURES)
        if row["kept"] == "yes" and (beyond or row["missed"]):
            raise RecordError(f"{where} says kept, yet misses {', '.join(beyond) or row['missed']}")
        if row["kept"] == "no" and (inside or row["missed"] not in STRAP_FIGURES
                                    or not outside(row[row["missed"]], limits[row["missed"]], -STRAP_SLACK)):
            raise RecordError(f"{where} says missed {row['missed'] or 'nothing'}, which its figures do not show")
        key = (row["case"], row["pins"], row["series_ohm"])
        if row["corner"] in runs.setdefault(key, {}):
            raise RecordError(f"{where}: {row['case']} at {row['pins']}, {row['series_ohm']:g} ohm, "
                              f"{row['corner']} is given twice")
        runs[key][row["corner"]] = row

    # Check that every run holds the same corners
    corners = [corner for corner in known if any(corner in run for run in runs.values())]
    for (case, tied, ohms), run in runs.items():
        if sorted(run) != sorted(corners):
            raise RecordError(f"{record.name}: {case} at {tied}, {ohms:g} ohm, runs {', '.join(sorted(run))}, "
                              f"not {', '.join(corners)}")

    # Check that every vss pin is tied alone once
    alone = {tied: run for (case, tied, _), run in runs.items() if case == "alone"}
    if any(ohms != 0 for case, _, ohms in runs if case == "alone"):
        raise RecordError(f"{record.name}: a pin tied alone has series resistance")
    placed = {tied: place(tied, "vss", pin_rows, record) for tied in alone}
    for row in pin_rows:
        if row["pin"] == "vss" and not any(found is row for found in placed.values()):
            raise RecordError(f"{record.name} never ties {pin_text(row)} alone")

    # Check each step series and its largest resistance
    steps = {}
    for kind, case in (("ground", "ground_step"), ("supply", "supply_step")):
        series = sorted(((ohms, tied, run) for (found, tied, ohms), run in runs.items() if found == case),
                        key=lambda item: item[0])
        if not series or series[0][0] != 0:
            raise RecordError(f"{record.name} holds no {case} at 0 ohm")
        tied = {item[1] for item in series}
        if len(tied) != 1:
            raise RecordError(f"{record.name}: the {case} rows tie {len(tied)} sets of pins, not 1")
        tied = tied.pop()
        for point in tied.split():
            for net in (("vss",) if kind == "ground" else ("vdd", "vdd_if")):
                place(point, net, pin_rows, record)
        if kind == "ground":
            if tied not in alone:
                raise RecordError(f"{record.name}: the ground steps tie {tied}, which is never tied alone")
            least = min(alone, key=lambda point: min(row["ir_db"] for row in alone[point].values()))
            if min(row["ir_db"] for row in alone[tied].values()) > min(row["ir_db"] for row in alone[least].values()):
                raise RecordError(f"{record.name}: the ground steps tie {tied}, not {least}, the pin with the "
                                  "least image rejection")
        best, missed = None, []
        for ohms, _, run in series:
            missed = sorted({row["missed"] for row in run.values() if row["kept"] == "no"})
            if missed:
                break
            best = ohms
        entry = largest.get(f"{kind}_largest")
        if entry is None:
            raise RecordError(f"{record.name} has no {kind}_largest row")
        if entry["pins"] != tied or entry["series_ohm"] != best or entry["kept"] != ("no" if best is None else "yes") \
                or entry["missed"].split() != missed:
            raise RecordError(f"{record.name}: {kind}_largest disagrees with its steps, which keep the rows up to "
                              f"{'no step' if best is None else f'{best:g} ohm'}")
        steps[kind] = {"tied": tied, "series": series, "largest": best, "missed": missed,
                       "next": next((ohms for ohms, _, _ in series if best is None or ohms > best), None)}
    return {"corners": corners, "alone": alone, "placed": placed, "steps": steps}


def integration_text(pins, straps, view, size, checked, fill, limits):
    """The section for the integrator: pins, coils, ground and supply resistance, fill."""
    width, height = size
    pin_rows = sorted(pins.rows, key=pin_order)
    table_rows = []
    for row in pin_rows:
        if row["edge"] == "inside":
            position = f"{um((row['x1_um'] + row['x2_um']) / 2)}, {um((row['y1_um'] + row['y2_um']) / 2)}"
        else:
            position = um(row["position_um"])
        table_rows.append([row["pin"], row["layer"], row["edge"], position, um(row["width_um"]),
                           um(row["depth_um"])])
    reach = min(row["depth_um"] for row in pins.rows if row["edge"] != "inside")
    coil_count = count_text(len(view["coils"]))
    open_rows = [row for row in pin_rows if row["pin"] in view["open"]]
    open_names = listing([f"``{name}``" for name in view["open"]])
    inside = all(row["edge"] == "inside" for row in open_rows)
    text = [
        "Integration",
        "-----------",
        "",
        f"The core is a hard macro of {um(width)} by {um(height)} um. The chip's ground and supplies, the RF and "
        f"LO inputs, the IF outputs and the trim lines reach it at the pins below, and the {coil_count} coils are "
        "placed outside its outline. Positions are measured from the core's lower-left corner along the edge "
        f"named, to the centre of the pin, and every pin on an edge reaches at least {um(reach)} um into the core. "
        "For a pin inside the outline the position is its centre (x, y), the width its extent in x and the depth "
        "its extent in y. The table comes from the LEF abstract of the drawn layout that make layout writes, in "
        f"{provenance(pins)}",
        "",
        *table(["Pin", "Layer", "Edge", "Position (um)", "Width (um)", "Depth (um)"], table_rows),
        f"{open_names} are test pins, which a block simulation of the core uses to hold a switch pair of the quad "
        f"on. {'They lie inside the outline, and the' if inside else 'The'} macro netlist ({MACRO}) leaves them "
        "unconnected, so you must leave them open and route nothing to them.",
        "",
    ]

    # Coils
    coil_rows = []
    rank = {}
    for coil in view["coils"]:
        rank.setdefault(coil["label"], len(rank))
    for coil in sorted(view["coils"], key=lambda coil: (rank[coil["label"]], "pn".find(coil["side"]))):
        ends = coil_ends(coil, view, pins.rows)
        cells = [f"{net}, a macro port" if row is None else pin_text(row) for net, row in ends]
        rows = [row for _, row in ends]
        if all(rows) and rows[0]["edge"] == rows[1]["edge"] and rows[0]["edge"] != "inside":
            centre = abs(rows[0]["position_um"] - rows[1]["position_um"])
            gap = centre - (rows[0]["width_um"] + rows[1]["width_um"]) / 2
            spacing = f"{um(centre)} ({um(gap)})"
        else:
            spacing = "one end off the core"
        coil_rows.append([coil["label"], *cells, spacing, number(coil["henries"] * 1e9), number(coil["ohms"])])
    text += [
        "Coils",
        "~~~~~",
        "",
        f"The {coil_count} coils are not drawn in the core. Each joins the pins given in the macro netlist "
        f"({MACRO}), and you place it outside the core's outline, with its leads landing on those pins from the "
        "edge. The spacing is measured between the pin centres along the edge, with the gap between the pins in brackets. "
        f"The pins come from {pins.name} (drawn layout), and the inductance and resistance from the macro "
        f"netlist and the coil model ({COIL}), as every testbench simulates them on the schematic and on the "
        "extracted core.",
        "",
        *table(["Coil", "From", "To", "Pin spacing (um)", "Inductance (nH)", "Series resistance (ohm)"],
               coil_rows),
        f"Each coil carries the series resistance that gives it Q = {view['quality']:g} at "
        f"{view['frequency'] / 1e9:g} GHz, and every figure in this datasheet includes it. That resistance is part "
        "of the design, so the coil must reach it with its own leads included. Any wire between a coil and its "
        "pins adds to it.",
        "",
    ]

    # Ground and supply resistance
    corners = listing(checked["corners"])
    names = {name: f"``{limits[name]['name']}``" for name in STRAP_FIGURES}
    alone_rows = []
    for tied, run in sorted(checked["alone"].items(), key=lambda item: pin_order(checked["placed"][item[0]])):
        for corner in checked["corners"]:
            row = run[corner]
            alone_rows.append([pin_text(checked["placed"][tied]), corner, number(row["offset_mhz"]),
                               number(row["ir_db"]), number(row["gain_db"]), number(row["quad_ma"]),
                               "kept" if row["kept"] == "yes" else f"misses {names[row['missed']]}"])
    failing = [pin_text(row) for tied, row in sorted(checked["placed"].items(), key=lambda item: pin_order(item[1]))
               if any(entry["kept"] == "no" for entry in checked["alone"][tied].values())]
    verdict = ("Every vss pin keeps every row when it is tied alone, so you can tie any one of them." if not failing
               else f"Tied alone, {listing(failing)} misses a row, so you must tie more than that pin.")
    limit_rows = []
    for kind, title in (("ground", "vss, one pin alone"), ("supply", "vdd and vdd_if, every pin")):
        step = checked["steps"][kind]
        nets = ("vss",) if kind == "ground" else ("vdd", "vdd_if")
        tied = listing([pin_text(place(point, net, pins.rows, straps))
                        for net in nets for point in step["tied"].split()])
        largest = "none, the first step misses" if step["largest"] is None else f"{step['largest']:g} ohm"
        if step["missed"]:
            beyond = f"{step['next']:g} ohm, misses {listing([names[name] for name in step['missed']])}"
        else:
            beyond = "none run, every step keeps the rows"
        limit_rows.append([title, tied, largest, beyond])
    text += [
        "Ground and supply resistance",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "The capacitance-only extraction joins every piece of vss, vdd and vdd_if into one ideal node. make "
        "straps puts the drawn notch straps and the drawn ground and supply networks back into a copy of the "
        "extracted core, ties only the pins named, and runs the notch and conversion testbenches with the "
        f"committed codes at {corners}. A row is kept when the notch offset, image rejection, conversion gain and "
        f"quad current meet the limits of the {listing(list(names.values()))} rows. The figures come from the "
        f"extracted layout, in {provenance(straps)}",
        "",
        "With each vss pin tied alone and the supplies ideal, the core gives the following.",
        "",
        *table(["Tied vss pin", "Corner", "Notch offset (MHz)", "Image rejection (dB)", "Gain (dB)",
                "Quad current (mA)", "Rows"], alone_rows),
        verdict,
        "",
        "A resistor is then placed in series with the tied pins and stepped up until a row is missed. For the "
        "ground it is the one vss pin with the least image rejection, tied alone. For the supplies every vss pin "
        "is tied and each vdd and vdd_if pin gets its own resistor. The largest step that keeps every row at "
        f"{corners} is the most resistance that your ground or supply may add at those pins.",
        "",
        *table(["Network", "Tied at", "Largest series resistance that keeps the rows", "Next step"], limit_rows),
    ]

    # Fill
    fill_rows = [[name, f"{drawn[0]}/{drawn[1]}", f"{block[0]}/{block[1]}", f"{clearance:g}", f"{smallest:g}"]
                 for name, drawn, block, clearance, smallest in fill]
    text += [
        "Fill",
        "~~~~",
        "",
        "The core carries the PDK's fill-block layers over every part of its outline that its own metal leaves "
        "free, so the chip's fill cannot land on the core where the extraction never saw it. make layout draws "
        f"the block from the core's GDS ({FILL}) and writes the core again with the block as a cell of its own. "
        "The block keeps the clearance below from the drawn metal of the same layer and drops pieces smaller than "
        "the area given. The core's own metal is as drawn, so the chip's fill around the core must meet the "
        "density rules in the windows that overlap it.",
        "",
        *table(["Metal", "Drawn layer (GDS)", "Fill-block layer (GDS)", "Clearance (um)", "Smallest piece (um2)"],
               fill_rows),
    ]
    return text


def ground_port(pins, checked):
    """The vss entry of the port table, from the pin and straps records."""
    edges = [edge for edge in EDGES if any(row["pin"] == "vss" and row["edge"] == edge for row in pins.rows)]
    text = f"Ground. The core has vss pins on its {listing(edges)} edges, joined inside the core by a ground ring."
    if all(row["kept"] == "yes" for run in checked["alone"].values() for row in run.values()):
        return text + " Every row holds with any one of them tied alone, so you may tie any one (see Integration)."
    return text + " Not every pin keeps the rows when it is tied alone (see Integration)."


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    size = path.stat().st_size
    if size > PLOT_BYTES:
        raise RecordError(f"{path} came out at {size} bytes, over {PLOT_BYTES}; make the plot smaller")
    say(f"wrote {path.name}, {size // 1000} kB")


def plot_band(record, corners, gain_limit, ir_limit, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.1), dpi=100)
    for corner in corners:
        rows = sorted((row for row in record.rows if row["corner"] == corner), key=lambda row: row["rf_mhz"])
        frequencies = [row["rf_mhz"] for row in rows]
        axes[0].plot(frequencies, [row["gain_db"] for row in rows], "o-", color=COLOURS.get(corner), label=corner,
                     linewidth=1, markersize=3)
        axes[1].plot(frequencies, [row["ir_db"] for row in rows], "o-", color=COLOURS.get(corner), linewidth=1,
                     markersize=3)
    axes[0].axhline(gain_limit, color="0.6", linestyle="--", linewidth=0.8)
    axes[1].axhline(ir_limit, color="0.6", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("conversion gain (dB)")
    axes[1].set_ylabel("image rejection (dB)")
    for axis in axes:
        axis.set_xlabel("RF (MHz)")
        axis.set_xticks(BAND_MHZ)
        axis.grid(color="0.9")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=len(corners), fontsize=7, frameon=False,
                  bbox_to_anchor=(0.5, 0.94))
    figure.suptitle("make band, extracted core, committed codes (dashed: limit of the 2.025 GHz row)", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.9))
    save(figure, path)
    plt.close(figure)


def plot_lines(lines, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(lines), figsize=(3.8 * len(lines), 3.2), dpi=100, squeeze=False)
    for axis, (corner, (rows, result, intercept)) in zip(axes[0], lines.items()):
        side = ("lower", "upper")[result.side]
        level = np.array([row["pin_dbm"] for row in rows])
        fundamental = np.array([row[f"fund_{side}_dbm"] for row in rows])
        product = np.array([row[f"im3_{side}_dbm"] for row in rows])

        # Extend both lines to the intercept at slopes of 1 and 3
        gain = float(np.mean(fundamental - level))
        span = np.linspace(level.min() - 2, intercept + 2, 50)
        axis.plot(level, fundamental, "o", color="k", markersize=3, label="fundamental")
        axis.plot(level, product, "s", color="tab:red", markersize=3, label="IM3 product")
        axis.plot(span, span + gain, "-", color="k", linewidth=0.8)
        axis.plot(span, 3 * span - 2 * intercept + gain, "-", color="tab:red", linewidth=0.8)
        axis.plot([intercept], [intercept + gain], "x", color="tab:blue", markersize=6)
        axis.set_ylim(min(product.min(), fundamental.min()) - 10, intercept + gain + 10)
        axis.set_title(f"{corner}: IIP3 {intercept:.1f} dBm ({side} side)", fontsize=9)
        axis.set_xlabel("input per tone (dBm)")
        axis.set_ylabel("IF output (dBm, 100 ohm)")
        axis.grid(color="0.9")
        axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("make iip3-lines, extracted core, tones at 2.000 and 2.050 GHz", fontsize=9)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# The document

PORTS = [
    ["rf_p, rf_n", "RF input. Drive it through 50 ohm a side in antiphase. The transconductor blocks DC."],
    ["lo_p, lo_n", "LO input. Drive each pin with a square of 1 V peak-to-peak and 50 ps edges through 50 ohm, "
                   "starting at its mean."],
    ["if_p, if_n", "IF output. Every figure here is taken with an nfet_01v8 source follower on each pin, "
                   "fed from its own supply, whose tail is an nfet_01v8 mirror of a 100 uA reference carrying "
                   "about 500 uA."],
    ["trim0 to trim3", "C1 code, trim3 the most significant bit. A 1 is vdd."],
    ["iref", "100 uA reference current, sunk into the macro"],
    ["vdd", "Supply of the transconductor, the bleeders and the bias"],
    ["vdd_if", "Supply of the two load resistors, at the vdd level. Its current is the quad current of both sides."],
    ["vss", "Ground"],
]

CONDITIONS = [
    ["Supply, vdd and vdd_if", "1.62 to 1.98 V"],
    ["Temperature", "-40 to 105 C"],
    ["LO", "1.75 GHz square, 1 V peak-to-peak a side, 50 ps edges, through 50 ohm a side"],
    ["RF", "1.95 to 2.1 GHz through 50 ohm a side in antiphase, -30 dBm available for the gain and image figures"],
    ["Image band", "1.4 to 1.55 GHz"],
    ["IF", "200 to 350 MHz"],
    ["Reference current", "100 uA into iref"],
]


def write_datasheet(out, records, pictures):
    signoff, report, core, core_report, band, lines_record, model, yields, notch, pins, straps, leads = (
        records[key] for key in ("signoff", "report", "core", "core_report", "band", "lines", "model", "yield", "notch",
                                 "pins", "straps", "leads"))
    rows, corners = load_rows(LIMITS, CONFIG)
    core_rows, core_corners = load_rows(CORE_LIMITS, CORE_CONFIG)
    by_name = {row["name"]: row for row in rows}
    corner_rows, codes = corner_table(LIMITS)

    # Check every record before anything is written
    results = judge(signoff, report, rows, corners, has_layout=True)
    core_results = judge(core, core_report, core_rows, core_corners, has_layout=True)
    check_band(band, corners)
    lines = check_lines(lines_record)
    check_model(model, corners)
    ir_limit = by_name["image_rejection"]["min"]
    offset_limit = by_name["notch"]["max"]
    check_yield(yields, ir_limit, offset_limit)
    check_notch(notch, corners)
    view = macro_view()
    size = core_size(pins)
    check_pins(pins, *size, view["core_ports"])
    limits = strap_limits(rows)
    checked = check_straps(straps, pins.rows, limits, corners)
    fill = fill_layers()
    integration = integration_text(pins, straps, view, size, checked, fill, limits)
    lead_check = check_leads(leads, offset_limit)
    lead_lines = leads_text(leads, lead_check, offset_limit)
    fill_at = integration.index("Fill")
    integration = integration[:fill_at] + lead_lines + integration[fill_at:]
    ports = [entry if entry[0] != "vss" else ["vss", ground_port(pins, checked)] for entry in PORTS]
    for picture in pictures:
        if not picture.is_file():
            raise RecordError(f"{picture} is missing; make layout and make sweeps draw the pictures")
    say("every record reads cleanly")

    # Draw the plots
    plots = out / "plots"
    plot_band(band, corners, by_name["conversion_gain"]["min"], ir_limit, plots / "band.png")
    plot_lines(lines, plots / "iip3_lines.png")

    names = ", ".join(record.name for record in records.values())
    text = [
        f".. Generated by make datasheet (doc/datasheet.py) from {names}, {LIMITS}, {CONFIG}, {CORE_LIMITS}, "
        f"{CODES}, {MACRO}, {COIL}, {CORE_NETLIST} and {FILL}. Do not edit it by hand. Run make datasheet again "
        "instead.",
        "",
        "chipnotchmixer datasheet",
        "========================",
        "",
        "chipnotchmixer is a double-balanced Gilbert down-conversion mixer, delivered as a hard macro on SKY130. "
        "It converts RF at 1.95 to 2.1 GHz to an IF of 200 to 350 MHz with a 1.75 GHz LO. A bridged-T LC notch on "
        "each side, between the transconductor and the switching quad, shunts the image band (1.4 to 1.55 GHz) to "
        "ground before the quad commutates it. The bridging capacitor C1 is trimmed by a 4-bit code on the trim pins, "
        "so you can put the notch back on 1.475 GHz at every process corner. The macro is a drawn core of six leaf "
        "cells plus eight lumped coils, and it holds no logic.",
        "",
        ".. figure:: plots/layout.png",
        "   :width: 60%",
        "",
        "   The drawn core, as make layout draws it in Magic.",
        "",
        "Ports",
        "-----",
        "",
        *table(["Port", "Use"], ports),
        "Operating conditions",
        "--------------------",
        "",
        "The macro is specified over the conditions below.",
        "",
        *table(["Condition", "Range"], CONDITIONS),
        "Trim",
        "----",
        "",
        "You trim each die once at 27 C. Inject a 1.475 GHz image, step the code over all 16 values and keep the "
        "code that gives the least IF at 275 MHz. The same code then serves at both temperature ends. The figures "
        "in this datasheet use the codes that this procedure (make trim) found on the extracted core for the three "
        "trim twins. Each twin has the process, passives and supply of its corners, at 27 C.",
        "",
        "Performance",
        "-----------",
        "",
        "Every figure is taken at the corners below, each with the committed code of its trim twin. The resistor "
        "and capacitor corners of the PDK move together.",
        "",
        *table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors", "Trim twin", "Code"],
               corner_rows),
        "The table below gives every row that the macro is signed off against. The typical value is the one at tt. "
        "The worst value, where it lies and whether the row is met are those that signoff reports for the row over "
        "the corners or mismatch samples, and the margin is the distance of that worst value from the limit. A "
        "stretch row is printed but gates nothing. The figures come from signoff run on the macro's configuration, "
        f"as make corners runs it. The values are in {provenance(signoff)} The worst values are in "
        f"{provenance(report)}",
        "",
        *rows_table(results),
        "The drawn core is also signed off on its own for DRC, LVS and extraction, with the row below on the "
        f"extracted core and the lumped coils. The values are in {provenance(core)} The worst value is in "
        f"{provenance(core_report)}",
        "",
        *rows_table(core_results),
    ]

    # Notch against the code
    committed = []
    for corner in corners:
        code = codes[corner]
        row = next(row for row in notch.rows if row["case"] == "extracted" and row["corner"] == corner
                   and row["code"] == code)
        committed.append([corner, code_text(code), number(row["fnull_mhz"]), number(row["offset_mhz"]),
                          number(row["depth_db"])])
    text += [
        "Notch and trim code",
        "-------------------",
        "",
        "Each step of the code moves the null upwards. The steps grow towards the fast end of the bank, where C1 "
        "comes close to C2, so the fast corners keep the largest offset after trim. The plot and the table come "
        "from the notch testbench at all 16 codes with the LO stopped and the quad held on, on the extracted core "
        f"(solid) and on the schematic (dashed), in {provenance(notch)}",
        "",
        ".. figure:: plots/notch_codes.png",
        "   :width: 100%",
        "",
        "   Null frequency and depth against the code, make sweeps.",
        "",
        "At the committed codes the extracted core gives the following nulls.",
        "",
        *table(["Corner", "Code", "Null (MHz)", "Offset from 1.475 GHz (MHz)", "Depth below 2.025 GHz (dB)"],
               committed),
    ]

    # Across the band
    band_rows = []
    for corner in corners:
        values = {row["rf_mhz"]: row for row in band.rows if row["corner"] == corner}
        band_rows.append([corner] + [f"{number(values[rf]['gain_db'])} / {number(values[rf]['ir_db'])}"
                                     for rf in BAND_MHZ])
    least = min(band.rows, key=lambda row: row["ir_db"])
    below = [row for row in band.rows if row["ir_db"] < ir_limit]
    if below:
        places = listing([f"{row['rf_mhz']} MHz at {row['corner']} ({number(row['ir_db'])} dB)" for row in below])
        shortfall = [
            f"Note that the rejection at {places} lies below the {ir_limit:g} dB that the image_rejection row holds "
            "at 2.025 GHz. The notch is trimmed onto 1.475 GHz, and the images of the band edges lie 75 MHz from "
            "it. The specification holds the rejection at 2.025 GHz only, so no row judges these points.",
            "",
        ]
    else:
        shortfall = []
    text += [
        "Across the RF band",
        "------------------",
        "",
        "The conversion testbench drives one RF tone at -30 dBm and then its image at the same level, and compares "
        "the two IF amplitudes. The sign-off rows hold this at 2.025 GHz against 1.475 GHz. The same measurement at "
        "the band edges, with each tone against its own image at 3.5 GHz less the RF, shows how the rejection "
        f"falls away from the centre of the notch. The least rejection is {number(least['ir_db'])} dB, at "
        f"{least['rf_mhz']} MHz and {least['corner']}. The figures come from the extracted core with the committed "
        f"codes, in {provenance(band)}",
        "",
        ".. figure:: plots/band.png",
        "   :width: 100%",
        "",
        "   Conversion gain and image rejection across the RF band, make band.",
        "",
        *table(["Corner", *(f"{rf} MHz against {2 * LO_MHZ - rf} MHz, gain / rejection (dB)" for rf in BAND_MHZ)],
               band_rows),
        *shortfall,
    ]

    # Two-tone lines
    line_rows, bent = [], []
    for corner, (rows_at, result, intercept) in lines.items():
        if abs(result.slope_im3 - 3) > PRODUCT_SLOPE_TOLERANCE:
            bent.append(f"{corner} ({result.slope_im3:.2f} dB per dB)")
        line_rows.append([corner, f"{number(rows_at[0]['pin_dbm'])} to {number(rows_at[-1]['pin_dbm'])} dBm",
                          str(len(rows_at)), f"{number(intercept)} dBm",
                          ("lower", "upper")[result.side], f"{result.slope_fund:.2f}", f"{result.slope_im3:.2f}"])
    text += [
        "Linearity",
        "---------",
        "",
        "Two tones at 2.000 and 2.050 GHz, of equal available power, give IF fundamentals at 250 and 300 MHz and "
        "third-order products at 200 and 350 MHz. The sign-off row takes the intercept from two levels, -32 and "
        "-27 dBm a tone. The lines below cover a wider range of levels, at tt and at the corner with the least "
        "intercept, and show the side that sets the intercept. The intercept is the mean over the levels, as the "
        "sign-off testbench takes it, so it can differ from the sign-off figure. The figures come from the "
        f"extracted core with the committed codes, in {provenance(lines_record)}",
        "",
        ".. figure:: plots/iip3_lines.png",
        "   :width: 100%",
        "",
        "   Fundamental and third-order product against the input level, make iip3-lines.",
        "",
        *table(["Corner", "Levels", "Count", "IIP3", "Side", "Fundamental slope", "Product slope"], line_rows),
    ]
    if bent:
        text += [
            f"Note that the product does not rise at 3 dB per dB over these levels at {listing(bent)}. The "
            "intercept then depends on the levels that it is taken from, so compare it with the sign-off row only "
            "at the same levels.",
            "",
        ]

    # Model and noise
    model_rows = [[row["corner"], code_text(row["code"]), number(row["model_gain_db"]), number(row["transistor_gain_db"]),
                   number(row["model_ir_db"]), number(row["transistor_ir_db"]), number(row["ir_error_db"]),
                   number(row["model_fnull_mhz"]), number(row["model_offset_mhz"]), number(row["model_nf_db"])]
                  for corner in corners for row in model.rows if row["corner"] == corner]
    agreement = by_name["model_agreement"]
    text += [
        "Model agreement and noise",
        "-------------------------",
        "",
        "The Python model covers the lossy notch, the code-to-notch map, the quad gain and the folding of RF-band "
        "and image-band noise. Its parameters come from block simulations at the same corner. Its image "
        f"rejection must lie within {agreement['max']:g} dB of the extracted core's at every corner. The noise "
        "figure is an SSB estimate from .noise with each switch pair held on, because ngspice has no periodic noise "
        "analysis. It is not a measured noise figure of the switching mixer. The model figures come from the model "
        f"and the transistor figures from the extracted core, in {provenance(model)}",
        "",
        *table(["Corner", "Code", "Gain, model (dB)", "Gain, extracted (dB)", "Rejection, model (dB)",
                "Rejection, extracted (dB)", "Rejection error (dB)", "Null, model (MHz)", "Offset, model (MHz)",
                "SSB noise figure, .noise estimate with each switch pair held on (dB)"], model_rows),
    ]

    # Trim yield
    share_rows, misses = [], []
    for twin in TWINS:
        samples = [row for row in yields.rows if row["twin"] == twin]
        meets = [row for row in samples if row["meets"] == "yes"]
        share_rows.append([twin, str(len(samples)), str(len(meets)), f"{100 * len(meets) / len(samples):.0f} %"])
        misses += [row for row in samples if row["meets"] == "no"]
    text += [
        "Trim yield",
        "----------",
        "",
        "The trim-yield record holds mismatch samples of each trim twin, each with its own seed and code. A sample "
        f"meets when its image rejection is at least {ir_limit:g} dB and its notch lies within {offset_limit:g} MHz "
        f"of 1.475 GHz. The image rejection comes from the model. The figures are in {provenance(yields)}",
        "",
        *table(["Twin", "Samples", "Meeting both", "Share"], share_rows),
    ]
    if misses:
        text += ["The samples below miss.", ""]
        text += table(["Twin", "Sample", "Seed", "Code", "Rejection (dB)", "Offset (MHz)"],
                      [[row["twin"], str(row["sample"]), str(row["seed"]), code_text(row["code"]), number(row["ir_db"]),
                        number(row["offset_mhz"])] for row in misses])
    else:
        text += ["Every sample meets both limits.", ""]
    text += integration

    path = out / "datasheet.rst"
    path.write_text("\n".join(text).rstrip() + "\n")
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst and its plots from the recorded runs.")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs", help="folder of the records")
    parser.add_argument("--notch", type=Path, default=ROOT / "sweeps" / "notch_codes.csv", help="notch sweep record")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.rst and plots/")
    arguments = parser.parse_args(argv)

    # Read every record
    _, corners = load_rows(LIMITS)
    records = {}
    for key, (name, columns, target) in RECORDS.items():
        core = key.startswith("core")
        known = load_rows(CORE_LIMITS)[1] if core else corners
        records[key] = read_record(arguments.runs / name, columns, target, known)
        say(f"read {records[key].name}, {len(records[key].rows)} rows")
    records["notch"] = read_record(arguments.notch, NOTCH, "make sweeps", corners)
    say(f"read {records['notch'].name}, {len(records['notch'].rows)} rows")

    write_datasheet(arguments.out, records, [ROOT / LAYOUT_PICTURE, ROOT / NOTCH_PICTURE])


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        sys.exit(1)
