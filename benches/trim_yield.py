#!/usr/bin/env python3
# Trim yield of mismatch samples

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blocks import characterize, corner_code, say  # noqa: E402
from chipnotchmixer import model  # noqa: E402
from chipnotchmixer.codes import CODES, EDGES, code_text, least_code  # noqa: E402

TWINS = {"tt": "tt", "ss_twin": "ss", "ff_twin": "ff"}
RECORD = ROOT / "runs" / "yield.csv"
SUMMARY = ROOT / "runs" / "yield.md"
FIELDS = ("twin", "sample", "seed", "code", "ir_db", "offset_mhz", "meets")
LIMITS = ROOT / "signoff" / "chipnotchmixer.limits.toml"


def limits(path=LIMITS):
    """Least image rejection and largest notch offset, from the rows image_rejection and notch of the locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return float(rows["image_rejection"]["min"]), float(rows["notch"]["max"])
    except KeyError as error:
        raise ValueError(f"{path} has no row image_rejection with a min and notch with a max ({error} is missing)") from None


def search():
    """Fit the model to this sample's blocks, then trim it as production does: least image at the IF."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    mixer, _, _ = characterize(folder, header, netlist, corner_code(header), noise=False)

    # Step the code with the image injected
    residual = {}
    for code in CODES:
        image, pin = mixer.output(model.IMAGE, code)
        residual[code] = 20 * math.log10(abs(image) / abs(pin))
        say(f"code {code_text(code)} residual {residual[code]:.2f} dB")
    best = least_code(residual)

    # Judge the kept code
    _, rejection = mixer.conversion(code=best)
    _, offset = mixer.notch(best)
    print(f"code = {best}")
    print(f"residual_db = {residual[best]:.4f}")
    print(f"ir_db = {rejection:.4f}")
    print(f"offset_mhz = {abs(offset) / 1e6:.4f}")
    print(f"edge_code = {int(best in EDGES)}")


def collect(root, record=RECORD, summary=SUMMARY, limits_file=LIMITS):
    """Write the record and its summary from the run folders of make yield."""
    least_ir_db, most_offset_mhz = limits(limits_file)
    rows = []
    for log in sorted(Path(root).glob("*/command.log")):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", log.parent.name)
        if not match or match.group(1) not in TWINS:
            raise ValueError(f"{log.parent.name} is not a sample of a trim twin")
        text = log.read_text()
        values = dict(re.findall(r"^(code|ir_db|offset_mhz|edge_code) = (\S+)$", text, re.MULTILINE))
        if set(values) != {"code", "ir_db", "offset_mhz", "edge_code"}:
            raise ValueError(f"{log} does not hold a finished search")
        seed = re.search(r"^\.option seed=(\d+)", (log.parent / "header.spice").read_text(), re.MULTILINE)
        if not seed:
            raise ValueError(f"{log.parent / 'header.spice'} names no seed")
        rejection, offset = float(values["ir_db"]), float(values["offset_mhz"])
        meets = rejection >= least_ir_db and offset <= most_offset_mhz
        rows.append({"twin": TWINS[match.group(1)], "sample": int(match.group(2)), "seed": int(seed.group(1)),
                     "code": code_text(int(values["code"])), "ir_db": f"{rejection:.2f}", "offset_mhz": f"{offset:.2f}",
                     "meets": "yes" if meets else "no", "edge": values["edge_code"] == "1"})
    order = list(TWINS.values())
    rows.sort(key=lambda row: (order.index(row["twin"]), row["sample"]))
    counts = {twin: sum(row["twin"] == twin for row in rows) for twin in order}
    if min(counts.values()) < 30:
        raise ValueError(f"the yield needs at least 30 samples a twin, not {counts}")

    # Write the record
    record, summary = Path(record), Path(summary)
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "w", newline="") as output:
        output.write("# Trim yield, written by make yield (benches/trim_yield.py). Each row is one mismatch sample of the extracted\n")
        output.write("# core at a trim twin (27 C). The code, image rejection and notch offset come from the model fitted to that sample.\n")
        writer = csv.DictWriter(output, fieldnames=FIELDS, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)

    # Write the summary with every miss
    lines = ["# Trim yield", "",
             "Written with runs/yield.csv by `make yield` (benches/trim_yield.py --collect) from its run folders. Each sample is the extracted core with",
             "its own fixed-seed mismatch at a trim twin at 27 C. The model is fitted to the sample's block simulations and",
             "steps the 16 codes with the image injected, keeping the code with the least image at the IF, as `make trim`",
             "does on the transistors. Image rejection and notch offset are the model's at that code. A sample meets when",
             f"it has at least {least_ir_db:g} dB of image rejection and a notch within {most_offset_mhz:g} MHz, the limits of the",
             "image_rejection and notch rows. A search that keeps code 0000",
             "or 1111 has run out of range, and such a sample is listed as a miss of the trim even where it meets.", "",
             "| Twin | Samples | Meet | Share | Image rejection (dB) | Notch offset (MHz) |", "|---|---|---|---|---|---|"]
    for twin in order:
        chosen = [row for row in rows if row["twin"] == twin]
        good = sum(row["meets"] == "yes" for row in chosen)
        rejections = [float(row["ir_db"]) for row in chosen]
        offsets = [float(row["offset_mhz"]) for row in chosen]
        lines.append(f"| {twin} | {len(chosen)} | {good} | {100 * good / len(chosen):.0f}% | {min(rejections):.1f} to {max(rejections):.1f} "
                     f"| {min(offsets):.1f} to {max(offsets):.1f} |")
    misses = [row for row in rows if row["meets"] == "no" or row["edge"]]
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Twin | Sample | Seed | Code | Image rejection (dB) | Notch offset (MHz) | Miss |", "|---|---|---|---|---|---|---|"]
        for row in misses:
            reasons = [text for test, text in ((float(row["ir_db"]) < least_ir_db, "image rejection"),
                                               (float(row["offset_mhz"]) > most_offset_mhz, "notch offset"),
                                               (row["edge"], "code at the end of the range")) if test]
            lines.append(f"| {row['twin']} | {row['sample']} | {row['seed']} | {row['code']} | {row['ir_db']} | {row['offset_mhz']} "
                         f"| {', '.join(reasons)} |")
    else:
        lines.append("No sample missed.")
    summary.write_text("\n".join(lines) + "\n")
    say(f"wrote {record} and {summary}")


def main():
    parser = argparse.ArgumentParser(description="Model trim of one mismatch sample under signoff, or --collect FOLDER to write the record.")
    parser.add_argument("--collect", metavar="FOLDER")
    arguments = parser.parse_args()
    if arguments.collect:
        collect(arguments.collect)
    else:
        search()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError, RuntimeError) as error:
        print(f"Error: trim_yield: {error}", file=sys.stderr)
        sys.exit(1)
