#!/usr/bin/env python3
# Notch against code

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer.codes import code_text, parse_code  # noqa: E402

IMAGE = 1.475e9
BAND = (1.95e9, 2.025e9, 2.1e9)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CASES = ("extracted", "schematic")
RECORD = ROOT / "sweeps" / "notch_codes.csv"
PLOT = ROOT / "doc" / "plots" / "notch_codes.png"
FIELDS = ("case", "corner", "code", "fnull_mhz", "offset_mhz", "depth_db", "image_db",
          "b_1950_db", "b_2025_db", "b_2100_db")

DECK = """* notch sweep over the 16 codes
.include "{header}"
.include "{netlist}"
.include "{root}/spice/chipnotchmixer.spice"
.include "{root}/benches/fixture.spice"
.param code = 0000
vlop losrc_p 0 dc 0
vlon losrc_n 0 dc 0
vrfp rfsrc_p 0 dc 0 ac 1
vrfn rfsrc_n 0 dc 0 ac 1 180
.control
set wr_singlescale
foreach step {codes}
alterparam code = $step
reset
ac lin 1001 1.25e9 1.75e9
let bdiff = mag(v(xdut.b_p) - v(xdut.b_n))
wrdata notch_$step bdiff
ac lin 3 1.95e9 2.1e9
let bdiff = mag(v(xdut.b_p) - v(xdut.b_n))
wrdata band_$step bdiff
end
.endc
.end
"""


def say(text):
    print(f"sweeps: {text}", file=sys.stderr, flush=True)


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def case_of(netlist):
    """extracted for Magic's netlist of the drawn core, schematic for the leaf netlists."""
    head = Path(netlist).read_text()[:2000]
    return "extracted" if "extracted by Magic" in head else "schematic"


def read_table(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is not a table of frequency and magnitude")
    return data[:, 0], data[:, 1]


def figures(folder, code):
    """Null, its depth below the RF band, and the B response, from one code's AC runs."""
    frequency, magnitude = read_table(folder / f"notch_{code_text(code)}")
    band_frequency, band = read_table(folder / f"band_{code_text(code)}")
    if len(band) != 3 or not np.allclose(band_frequency, BAND, rtol=1e-6):
        raise ValueError(f"band_{code_text(code)} does not hold 1.95, 2.025 and 2.1 GHz")
    if np.any(magnitude <= 0) or np.any(band <= 0):
        raise ValueError(f"code {code} gave a zero response")
    lowest = int(np.argmin(magnitude))
    if lowest in (0, len(magnitude) - 1):
        fnull = math.nan
    else:
        fnull = float(frequency[lowest])
    image = float(np.interp(IMAGE, frequency, magnitude))

    # Each response is the differential B voltage over the 2 V differential drive
    return {
        "fnull_mhz": fnull / 1e6,
        "offset_mhz": (fnull - IMAGE) / 1e6,
        "depth_db": 20 * math.log10(band[1] / magnitude[lowest]),
        "image_db": 20 * math.log10(band[1] / image),
        "b_1950_db": 20 * math.log10(band[0] / 2),
        "b_2025_db": 20 * math.log10(band[1] / 2),
        "b_2100_db": 20 * math.log10(band[2] / 2),
    }


def sweep():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    case = case_of(netlist)
    say(f"{corner}, {case}, 16 codes")

    # Run all codes in one deck
    deck = folder / f"sweep_{case}.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT,
                                codes=" ".join(code_text(code) for code in range(16))))
    log = folder / f"sweep_{case}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|\s*error:", line)]
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed: {trouble[:1] or ['exit code %d' % done.returncode]}; see {log}")

    # Print one row a code, then the code whose image response is least
    rows = [figures(folder, code) for code in range(16)]
    for code, row in enumerate(rows):
        print(f"sweep {case} {corner} code {code_text(code)} " + " ".join(f"{name}={value:.2f}" for name, value in row.items()))
    best = max(range(16), key=lambda code: rows[code]["image_db"])
    print(f"least_image_code = {best}")
    print(f"least_image_offset_mhz = {rows[best]['offset_mhz']:.2f}")
    print(f"least_image_depth_db = {rows[best]['depth_db']:.2f}")


def collect(logs):
    """Write the record and the plot from the logs of the sweep runs."""
    rows = []
    pattern = re.compile(r"^sweep (\w+) (\w+) code (\S+) (.*)$")
    for log in logs:
        found = 0
        for line in Path(log).read_text().splitlines():
            match = pattern.match(line)
            if not match:
                continue
            case, corner, code, rest = match.groups()
            values = dict(item.split("=") for item in rest.split())
            rows.append({"case": case, "corner": corner, "code": parse_code(code, f"{log}: {line}"), **{k: float(v) for k, v in values.items()}})
            found += 1
        if found != 16:
            raise ValueError(f"{log} holds {found} code rows, not 16")
    seen = {(row["case"], row["corner"]) for row in rows}
    missing = [(case, corner) for case in CASES for corner in CORNERS if (case, corner) not in seen]
    if missing:
        raise ValueError(f"no sweep for {missing}")

    # Write the record
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    with open(RECORD, "w", newline="") as output:
        output.write("# Notch bench AC at every code, written by make sweeps (benches/sweeps.py). extracted is the drawn core\n")
        output.write("# as Magic extracts it (MIM plate parasitics included), schematic the leaf netlists. Responses are B over the drive.\n")
        writer = csv.DictWriter(output, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in sorted(rows, key=lambda row: (CASES.index(row["case"]), CORNERS.index(row["corner"]), row["code"])):
            writer.writerow({key: (f"{row[key]:.2f}" if isinstance(row[key], float) else row[key]) for key in FIELDS}
                            | {"code": code_text(row["code"])})
    say(f"wrote {shown(RECORD)}")

    # Plot the null against the code
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for case, style in zip(CASES, ("-", "--")):
        for corner, colour in zip(CORNERS, ("k", "tab:blue", "tab:cyan", "tab:red", "tab:orange")):
            points = sorted((row["code"], row["fnull_mhz"], row["depth_db"]) for row in rows
                            if row["case"] == case and row["corner"] == corner)
            codes = [point[0] for point in points]
            label = corner if case == CASES[0] else None
            axes[0].plot(codes, [point[1] for point in points], style, color=colour, label=label, linewidth=1)
            axes[1].plot(codes, [point[2] for point in points], style, color=colour, linewidth=1)
    axes[0].axhspan(1450, 1500, color="0.9")
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("null (MHz)")
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("code")
    axes[1].set_ylabel("null depth below 2.025 GHz (dB)")
    figure.suptitle("Notch bench, extracted core (dashed: schematic, without the MIM parasitics)", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    say(f"wrote {shown(PLOT)}")


def main():
    parser = argparse.ArgumentParser(description="Notch sweep over the codes under signoff, or --collect LOG... to write the record.")
    parser.add_argument("--collect", nargs="+", metavar="LOG")
    arguments = parser.parse_args()
    if arguments.collect:
        collect(arguments.collect)
    else:
        sweep()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError, RuntimeError, KeyError) as error:
        print(f"Error: sweeps: {error}", file=sys.stderr)
        sys.exit(1)
