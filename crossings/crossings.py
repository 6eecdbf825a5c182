#!/usr/bin/env python3
# Crossings run and record

import csv
import io
import math
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer.codes import EDGES, code_text, read_codes, write_codes  # noqa: E402
from chipnotchmixer.raw import spice_number  # noqa: E402

CONFIG = "crossings/chipnotchmixer.toml"
HERE = ROOT / "crossings"
LOGS = ROOT / "build" / "crossings"
BENCHES = ("notch", "conversion")
GENERATOR = "crossings/crossings.py"

# figures that each run must print
FIGURES = {
    "trim": ("code", "residual_db"),
    "notch": ("b_stopped_v", "fnull_mhz", "offset_mhz"),
    "conversion": ("power_mw", "quad_ma", "b_running_v", "gain_db", "image_gain_db", "ir_db",
                   "settle_gate_mv", "settle_b_mv", "bank_switch_v"),
}

FIGURE = re.compile(r"(\w+) = (\S+)")
VALUES = ["row", "where", "value", "unit", "netlist"]
STATUSES = ("met", "missed", "met (stretch)", "missed (stretch)")


class RunError(RuntimeError):
    pass


def say(text):
    print(f"crossings: {text}", file=sys.stderr, flush=True)


def product_rows():
    """Rows of the macro's configuration, locked limits included, on the figures of the benches run here."""
    rows = []
    for path in ("signoff/chipnotchmixer.limits.toml", "signoff/chipnotchmixer.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return [row for row in rows if row["figure"].split(".")[0] in BENCHES]


def check_rows(rows):
    """Refuse rows that differ from the macro's, because their limits are the specification's."""
    own = {row["name"]: row for row in rows if row["figure"].split(".")[0] in BENCHES}
    product = {row["name"]: row for row in product_rows()}
    for name in sorted(own.keys() | product.keys()):
        if own.get(name) != product.get(name):
            raise RunError(f"row {name} of {CONFIG} differs from the macro's configuration; copy it again")


def load_config():
    """Crossings (corners that name their own code) and rows of the configuration."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    crossings = [corner for corner in config["corner"] if "code" in corner.get("params", {})]
    if not crossings:
        raise RunError(f"{CONFIG} has no corner with its own code, so there is no crossing to run")
    for corner in crossings:
        expected = f"{{code_{corner['name']}}}"
        if corner["params"]["code"] != expected:
            raise RunError(f"corner {corner['name']} takes code {corner['params']['code']}, not {expected}")
    check_rows(config["spec"])
    return config.get("name", "crossings"), crossings, config["spec"]


def spec_folder(name, bench):
    """Folder of signoff's values files for one bench of one signoff sim run."""
    return ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec"


def run_folder(name, bench, corner):
    """Folder of the one run of a bench at a crossing; the trim runs at 27 C."""
    place = f"{corner}_temp_27.0" if bench == "trim" else corner
    return spec_folder(name, bench) / bench / place


def read_values(folder, corner):
    """Value of every row at the crossing, from signoff's spec/values.csv."""
    path = folder / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing, so the run left no values")
    table = list(csv.reader(path.read_text().splitlines()))
    if not table or table[0] != VALUES:
        raise RunError(f"{path} has the columns {table[0] if table else None}, not {VALUES}")
    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUES):
            raise RunError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES)}")
        row, where, value = fields[:3]
        if where != corner:
            raise RunError(f"{path}, line {number}: a value at {where}, not at {corner}")
        if row in values:
            raise RunError(f"{path} gives row {row} twice")
        try:
            values[row] = float(value)
        except ValueError:
            raise RunError(f"{path}, line {number}: row {row} reads '{value}', which is not a number") from None
        if not math.isfinite(values[row]):
            raise RunError(f"{path}: row {row} is {value}")
    return values


def read_statuses(folder, rows):
    """Status of every row, from signoff's spec/table.md, which names a row by its about text."""
    path = folder / "table.md"
    if not path.is_file():
        raise RunError(f"{path} is missing, so the run left no verdicts")
    names = {}
    for row in rows:
        if row["about"] in names:
            raise RunError(f"rows {names[row['about']]} and {row['name']} of {CONFIG} share their about text")
        names[row["about"]] = row["name"]
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not set(lines[1]) <= set("|-"):
        raise RunError(f"{path} does not open with the table's header")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise RunError(f"{path}: cannot read the line {line}")
        about, status = cells[0], cells[-1]
        if about not in names:
            raise RunError(f"{path} judges a row '{about}' that {CONFIG} does not hold")
        if status not in STATUSES:
            raise RunError(f"{path}: row {names[about]} is {status}")
        statuses[names[about]] = status.split()[0]
    return statuses


def read_figures(path):
    """Every "name = number" line that a deck, post or command printed into its log."""
    if not path.is_file():
        raise RunError(f"{path} is missing, so the run did not finish")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.fullmatch(line.strip())
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            try:
                value = spice_number(found.group(2))
            except ValueError:
                continue
        if found.group(1) in figures:
            raise RunError(f"{path} prints {found.group(1)} twice")
        if not math.isfinite(value):
            raise RunError(f"{path} gives {found.group(1)} as {found.group(2)}")
        figures[found.group(1)] = value
    return figures


def has_post(bench):
    """Whether the bench runs a post script after its deck, which then leaves post.log."""
    benches = tomllib.loads((HERE / Path(CONFIG).name).read_text()).get("bench", [])
    found = [entry for entry in benches if entry.get("name") == bench]
    if len(found) != 1:
        raise RunError(f"{CONFIG} holds {len(found)} benches named {bench}, not one")
    return "post" in found[0]


def results(name, bench, corner, rows, returncode):
    """Figures and row verdicts of one signoff sim run, from its values files and its run folder."""
    folder = run_folder(name, bench, corner)
    if bench == "trim":
        figures, verdicts = read_figures(folder / "command.log"), {}
    else:
        figures = read_figures(folder / "run.log")
        if has_post(bench):
            figures.update(read_figures(folder / "post.log"))
        on_bench = [row for row in rows if row["figure"].split(".")[0] == bench]
        judged = [row for row in on_bench if held(row, corner)[0]]
        values = read_values(spec_folder(name, bench), corner)
        verdicts = read_statuses(spec_folder(name, bench), on_bench)
        for row in judged:
            if row["name"] not in values or row["name"] not in verdicts:
                raise RunError(f"{bench} at {corner}: signoff gives no value for row {row['name']}")
            figures[row["figure"].split(".")[1]] = values[row["name"]]

    # Check that the run is complete and its exit code agrees
    missing = [figure for figure in FIGURES[bench] if figure not in figures]
    if missing:
        raise RunError(f"{bench} at {corner}: no value for {', '.join(missing)}")
    missed = "missed" in verdicts.values()
    if returncode not in (0, 1) or returncode != int(missed):
        raise RunError(f"{bench} at {corner}: signoff sim exited with {returncode} and "
                       f"{'a missed row' if missed else 'no missed row'}")
    return figures, verdicts


def held(row, corner):
    """Whether a row is judged at this crossing by a plain run, and why not."""
    if "samples" in row:
        return False, "mismatch samples, not run at the crossings"
    if "corners" in row and corner not in row["corners"]:
        return False, f"held at {', '.join(row['corners'])} only"
    return True, ""


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def simulate(bench, corner, *extra):
    """Run one bench at one crossing and keep its output in build/crossings."""
    log = LOGS / f"{corner}.{bench}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra, "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(f"$ {' '.join(command)}\n{text}exit {done.returncode}\n")
    return text, done.returncode


def applied_code(name, bench, corner):
    """The last definition of code in the deck that ran, which is the one ngspice keeps."""
    deck = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner / "run.sp"
    if not deck.is_file():
        raise RunError(f"{bench} at {corner}: no deck at {deck}")
    found = re.findall(r"(?m)^\.param code\s*=\s*(.*?)\s*$", deck.read_text())
    if not found:
        raise RunError(f"{bench} at {corner}: {deck} defines no code")
    return found[-1]


def trim(name, corner):
    """Trim one crossing at 27 C and keep its log with the crossings."""
    say(f"{corner}: trim at 27 C")
    text, returncode = simulate("trim", corner, "--at", "temp=27")
    if returncode != 0:
        raise RunError(f"trim at {corner} failed (exit {returncode}):\n{text}")
    figures, _ = results(name, "trim", corner, [], returncode)
    code, residual = figures["code"], figures["residual_db"]
    if code != int(code) or int(code) not in range(16):
        raise RunError(f"trim at {corner} gave code {code:g}, not one of 0 to 15")
    code = int(code)

    # Check the search log against the result
    search = run_folder(name, "trim", corner) / "command.log"
    lines = search.read_text()
    steps = re.findall(r"(?m)^code [01]{4} residual (\S+) dB$", lines)
    if len(steps) != 16 or f"code = {code}\n" not in lines:
        raise RunError(f"{search} holds {len(steps)} of 16 codes or another result than code {code_text(code)}")
    header = f"Run log of the trim of crossing {corner} at 27 C, written by {GENERATOR} from the crossings trim bench\n"
    (HERE / "trim").mkdir(exist_ok=True)
    (HERE / "trim" / f"{corner}.log").write_text(header + lines)
    say(f"{corner}: code {code_text(code)}, residual {residual:.2f} dB")
    return code, residual


def save_codes(codes, order):
    write_codes(HERE / "codes.spice", "Trim codes of the crossings", f"make crossings ({GENERATOR})",
                codes, [corner for corner in order if corner in codes])


def run():
    name, crossings, rows = load_config()
    order = [corner["name"] for corner in crossings]
    codes = read_codes(HERE / "codes.spice", order)
    shutil.rmtree(LOGS, ignore_errors=True)
    LOGS.mkdir(parents=True)
    say(f"{len(order)} crossings: {', '.join(order)}")

    results_by_corner = {}
    for corner in order:
        # Trim, then keep the code where the fixture finds it
        code, residual = trim(name, corner)
        codes[corner] = code
        save_codes(codes, order)
        if read_codes(HERE / "codes.spice", order)[corner] != code:
            raise RunError(f"crossings/codes.spice does not hold code {code_text(code)} for {corner}")
        results_by_corner[corner] = {"trim": ({"code": code, "residual_db": residual}, {})}

        # Run the benches and check which code they took
        for bench in BENCHES:
            say(f"{corner}: {bench}")
            _, returncode = simulate(bench, corner)
            figures, verdicts = results(name, bench, corner, rows, returncode)
            taken = applied_code(name, bench, corner)
            if taken != f"{{code_{corner}}}":
                raise RunError(f"{bench} at {corner} took code {taken}, not code_{corner}")
            results_by_corner[corner][bench] = (figures, verdicts)
            shown = [f"{row['name']} {verdicts[row['name']]}" for row in rows if row["name"] in verdicts and held(row, corner)[0]]
            say(f"{corner}: {bench}: " + ", ".join(shown))

    # Check that every row held at a crossing was judged there
    judged = {}
    for corner in order:
        for row in rows:
            bench, figure = row["figure"].split(".")
            if bench not in BENCHES:
                continue
            holds = held(row, corner)[0]
            verdict = results_by_corner[corner][bench][1].get(row["name"])
            if holds and verdict is None:
                raise RunError(f"row {row['name']} has no verdict at {corner}")
            judged[corner, row["name"]] = verdict if holds else None

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    write_record(crossings, rows, results_by_corner, judged, cpu)
    say(f"record written in crossings/record.md and crossings/record.csv, {cpu:.0f} s of CPU")

    # Name every miss, which the record keeps and the target does not stop on
    misses = [f"{name} at {corner}" for (corner, name), verdict in judged.items() if verdict == "missed"]
    say(f"missed rows: {', '.join(misses) if misses else 'none'}")


def shown(bench, figure, value):
    """A figure as the record writes it, the trim code in its written form."""
    return code_text(int(value)) if (bench, figure) == ("trim", "code") else f"{value:g}"


def write_record(crossings, rows, results, judged, cpu):
    order = [corner["name"] for corner in crossings]
    source = "Every figure comes from the extracted core (the drawn core as Magic extracts it, capacitance only, with the lumped coils)"

    # List every figure, with the row that judges it
    handle = io.StringIO()
    handle.write(f"# Written by {GENERATOR} (make crossings); run it again rather than editing this file.\n")
    handle.write(f"# {source}, from signoff sim {CONFIG} with --samples 0.\n")
    table = csv.writer(handle, lineterminator="\n")
    table.writerow(["crossing", "bench", "figure", "value", "row", "limit", "status"])
    for corner in order:
        for bench in ("trim", *BENCHES):
            for figure, value in results[corner][bench][0].items():
                judges = [row for row in rows if row["figure"] == f"{bench}.{figure}" and judged.get((corner, row["name"]))]
                for row in judges or [None]:
                    if row is None:
                        table.writerow([corner, bench, figure, shown(bench, figure, value), "", "", ""])
                    else:
                        table.writerow([corner, bench, figure, shown(bench, figure, value), row["name"], limit(row),
                                        judged[corner, row["name"]]])

    # Lay out the readable record
    lines = [
        "# Crossings record",
        "",
        f"This file is written by {GENERATOR}, which `make crossings` runs. Run the target again rather than editing it.",
        "",
        f"{source}. Each crossing was trimmed first by "
        f"`signoff sim {CONFIG} trim --corner CROSSING --at temp=27 --samples 0`, "
        f"and its notch and conversion benches were then run by "
        f"`signoff sim {CONFIG} BENCH --corner CROSSING --samples 0`. The runs took {cpu:.0f} s of CPU.",
        "",
        "## Crossings and their codes",
        "",
        "| Crossing | Process | Supply | Temperature | Resistors and capacitors | Code | Residual image at the IF |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in crossings:
        figures = results[corner["name"]]["trim"][0]
        code = figures["code"]
        edge = " (edge of the bank)" if code in EDGES else ""
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typ')} | {code_text(code)}{edge} | {figures['residual_db']:.2f} dB |")

    lines += ["", "## Rows", "", "| Row | Limit | " + " | ".join(order) + " |", "|---|---|" + "---|" * len(order)]
    misses, skipped = [], []
    for row in rows:
        bench, figure = row["figure"].split(".")
        if bench not in BENCHES:
            continue
        cells = []
        for corner in order:
            verdict = judged[corner, row["name"]]
            value = results[corner][bench][0][figure]
            if verdict is None:
                cells.append(f"{value:g}, not judged")
                reason = held(row, corner)[1]
                if (row["name"], reason) not in skipped:
                    skipped.append((row["name"], reason))
            else:
                cells.append(f"{value:g}, {verdict}")
                if verdict == "missed":
                    misses.append(f"{row['name']} at {corner}: {value:g} {row.get('unit', '')} against {limit(row)}")
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["No row is missed at any crossing."]
    lines += ["", "## Rows not judged at the crossings", ""]
    lines += [f"- {name}: {reason}" for name, reason in skipped] or ["Every row is judged at every crossing."]

    lines += ["", "## Figures", "", "| Bench | Figure | " + " | ".join(order) + " |", "|---|---|" + "---|" * len(order)]
    for bench in ("trim", *BENCHES):
        names = list(results[order[0]][bench][0])
        for figure in names:
            values = [results[corner][bench][0].get(figure) for corner in order]
            if any(value is None for value in values):
                raise RunError(f"{bench}.{figure} is printed at some crossings only")
            lines.append(f"| {bench} | {figure} | " + " | ".join(shown(bench, figure, value) for value in values) + " |")

    # Write both only once everything is known
    (HERE / "record.csv").write_text(handle.getvalue())
    (HERE / "record.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        run()
    except (OSError, KeyError, ValueError, RunError, tomllib.TOMLDecodeError) as error:
        print(f"Error: crossings: {error}", file=sys.stderr)
        sys.exit(1)
