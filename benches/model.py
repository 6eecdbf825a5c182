#!/usr/bin/env python3
# Model against the transistors

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blocks import characterize, corner_code, say, simulate  # noqa: E402
from chipnotchmixer.codes import code_text  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RECORD = ROOT / "runs" / "model.csv"
FIELDS = ("corner", "code", "model_gain_db", "model_ir_db", "model_fnull_mhz", "model_offset_mhz", "model_nf_db",
          "transistor_gain_db", "transistor_ir_db", "ir_error_db")
PRINTED = ("code", "model_gain_db", "model_ir_db", "model_fnull_mhz", "model_offset_mhz", "nf_db",
           "transistor_gain_db", "transistor_ir_db", "transistor_offset_mhz", "ir_error_db")


def bench_deck(name, header, netlist):
    """A bench deck of the project made to run here, on this netlist and at the corner's trim code."""
    deck = (ROOT / "benches" / name).read_text()
    includes = {
        ".include ../spice/chipnotchmixer.spice": f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT}/spice/chipnotchmixer.spice"',
        ".include fixture.spice": f'.include "{ROOT}/benches/fixture.spice"',
        ".include lo.spice": f'.include "{ROOT}/benches/lo.spice"',
        ".include rf_tone.spice": f'.include "{ROOT}/benches/rf_tone.spice"',
    }
    for line, replacement in includes.items():
        if deck.count(line + "\n") > 1:
            raise ValueError(f"benches/{name} holds '{line}' more than once")
        deck = deck.replace(line + "\n", replacement + "\n")
    if str(netlist) not in deck:
        raise ValueError(f"benches/{name} no longer includes the macro as the model bench expects")

    # The fixture's own trim_set comes after the header, so the corner's is set again last
    trim_set = re.search(r"^\.param\s+trim_set\s*=\s*(\d+)", Path(header).read_text(), re.MULTILINE).group(1)
    return deck.replace("\n.end\n", f"\n.param trim_set = {trim_set}\n.end\n")


def transistors(folder, header, netlist):
    """Gain and image rejection of the conversion transients, and the notch bench's offset, on the same netlist."""
    say("notch bench")
    log = simulate(folder, "notch", bench_deck("notch.sp", header, netlist))
    offset = re.findall(r"^offset_mhz = (\S+)$", log, re.MULTILINE)
    if len(offset) != 1:
        raise RuntimeError("the notch bench printed no offset")

    say("conversion transients")
    simulate(folder, "conversion", bench_deck("conversion.sp", header, netlist))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion.py"), "--start", "12n", "--length", "40n"],
                          cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"the conversion measurement failed: {done.stderr.strip().splitlines()[-1:]}")
    figures = dict(re.findall(r"^(gain_db|ir_db) = (\S+)$", done.stdout, re.MULTILINE))
    if set(figures) != {"gain_db", "ir_db"}:
        raise RuntimeError("the conversion measurement printed no gain or image rejection")
    return float(figures["gain_db"]), float(figures["ir_db"]), float(offset[0])


def run():
    """Block simulations, the model, then the transistor benches of the same corner."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    code = corner_code(header)

    mixer, noise, poly = characterize(folder, header, netlist, code)
    gain, rejection = mixer.conversion()
    null, offset = mixer.notch()
    for name, worst in mixer.fit.items():
        say(f"fit of the {name.replace('_', ' ')}: worst error {100 * worst:.2f}%")
    say(f"res_high_po share of the noise at B in the RF band: {100 * poly:.1f}%")
    if not poly > 0:
        raise RuntimeError("the res_high_po resistors make no noise in the .noise run")

    transistor_gain, transistor_rejection, transistor_offset = transistors(folder, header, netlist)
    figures = {
        "code": code,
        "model_gain_db": gain,
        "model_ir_db": rejection,
        "model_fnull_mhz": null / 1e6,
        "model_offset_mhz": abs(offset) / 1e6,
        "nf_db": noise,
        "transistor_gain_db": transistor_gain,
        "transistor_ir_db": transistor_rejection,
        "transistor_offset_mhz": transistor_offset,
        "ir_error_db": abs(rejection - transistor_rejection),
    }
    say("nf_db is an estimate from .noise with each switch pair held on, folded over the RF and image bands")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def read_log(path):
    """Figures of one model bench run, failing unless every one is there."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing, so the model bench did not run there")
    values = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE))
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return {name: float(values[name]) for name in PRINTED}


def show(path):
    """The model's figures beside the transistors' for one corner."""
    values = read_log(path)
    print(f"code {code_text(int(values['code']))}, extracted core")
    print(f"{'':28s} {'model':>10s} {'transistors':>12s}")
    print(f"{'conversion gain (dB)':28s} {values['model_gain_db']:10.2f} {values['transistor_gain_db']:12.2f}")
    print(f"{'image rejection (dB)':28s} {values['model_ir_db']:10.2f} {values['transistor_ir_db']:12.2f}")
    print(f"{'notch offset (MHz)':28s} {values['model_offset_mhz']:10.1f} {values['transistor_offset_mhz']:12.1f}")
    print(f"{'SSB noise figure (dB)':28s} {values['nf_db']:10.2f} {'':>12s}")
    print(f"ir_error_db = {values['ir_error_db']:.2f}")
    print("The noise figure is an estimate from .noise with each switch pair held on, folded over the RF and image bands.")


def collect(folder, record=RECORD):
    """Write the model record from the model bench's run folder of every corner."""
    rows = []
    for corner in CORNERS:
        values = read_log(Path(folder) / corner / "command.log")
        rows.append({"corner": corner, "code": code_text(int(values["code"])), "model_nf_db": f"{values['nf_db']:.2f}",
                     **{name: f"{values[name]:.2f}" for name in FIELDS if name in values and name != "code"}})
    record = Path(record)
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "w", newline="") as output:
        output.write(f"# Model against the transistors, written by make corners (benches/model.py --collect) from {folder}.\n")
        output.write("# Block simulations and transistor figures are on the extracted core. model_nf_db is an estimate from .noise\n")
        output.write("# with each switch pair held on, folded over the RF and image bands.\n")
        writer = csv.DictWriter(output, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    say(f"wrote {record}")


def main():
    parser = argparse.ArgumentParser(description="Model bench under signoff, or --show LOG, or --collect FOLDER to write runs/model.csv.")
    parser.add_argument("--show", metavar="LOG")
    parser.add_argument("--collect", metavar="FOLDER")
    arguments = parser.parse_args()
    if arguments.show:
        show(arguments.show)
    elif arguments.collect:
        collect(arguments.collect)
    else:
        run()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError, RuntimeError) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        sys.exit(1)
