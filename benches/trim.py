#!/usr/bin/env python3
# Production trim search

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer.codes import CODES, EDGES, code_text, least_code, parse_code, read_codes, write_codes  # noqa: E402
from chipnotchmixer.raw import load  # noqa: E402
from chipnotchmixer.tones import Window  # noqa: E402

IMAGE = 1.475e9
IF = 275e6
LEVEL_DBM = -30
START, LENGTH = 12e-9, 40e-9
TWINS = ("tt", "ss", "ff")
CODES_FILE = ROOT / "trim" / "codes.spice"

DECK = """* trim search, code {bits}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/chipnotchmixer.spice"
.include "{root}/benches/fixture.spice"
.include "{root}/benches/lo.spice"
.param code = {bits}
.param arf = {{sqrt(200*1e-3*pow(10, {level}/10))}}
vrfp rfsrc_p 0 dc 0 sin(0 {{arf}} {image})
vrfn rfsrc_n 0 dc 0 sin(0 {{-arf}} {image})
.options reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_p) v(if_n)
.control
tran 4p {stop} 0 4p
write trim_{code:02d}.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
"""


def say(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def simulate(folder, code, header=None, netlist=None):
    """Run one code and return the image's IF over its level at the pins, in dB."""
    deck = folder / f"trim_{code:02d}.sp"
    deck.write_text(DECK.format(code=code, bits=code_text(code), header=header or os.environ["SIGNOFF_HEADER"],
                                netlist=netlist or os.environ["SIGNOFF_NETLIST"], root=ROOT, level=LEVEL_DBM,
                                image=IMAGE, stop=START + LENGTH))
    log = folder / f"trim_{code:02d}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|\s*error:", line) or "Timestep too small" in line]
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed on code {code_text(code)}: {trouble[:1] or ['exit code %d' % done.returncode]}; see {log}")

    # Measure the image at the pins and at the IF
    plot = load(folder / f"trim_{code:02d}.raw", "time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)")
    time = plot["time"]
    image = Window(time, plot["v(rf_p)"] - plot["v(rf_n)"], START, LENGTH, "image at the pins").tone(IMAGE)
    output = Window(time, plot["v(if_p)"] - plot["v(if_n)"], START, LENGTH, "IF").tone(IF)
    return 20 * math.log10(abs(output) / abs(image))


def least(residual):
    """The code with the least image at the IF. An edge code means the bank ran out of range."""
    best = least_code(residual)
    if best in EDGES:
        raise RuntimeError(f"the least IF lies on the edge code {code_text(best)}, so the bank ran out of range")
    return best


def search():
    folder = Path(os.environ["SIGNOFF_DIR"])
    process = os.environ["SIGNOFF_PROCESS"]
    jobs = int(os.environ.get("TRIM_JOBS", "4"))
    say(f"{os.environ.get('SIGNOFF_CORNER')} at {os.environ.get('SIGNOFF_TEMP')} C, 16 codes, {jobs} at a time")

    # Run every code
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        residual = dict(zip(CODES, pool.map(lambda code: simulate(folder, code), CODES)))

    # Keep the code with the least IF
    for code, value in residual.items():
        print(f"code {code_text(code)} residual {value:.2f} dB")
    best = least(residual)
    print(f"code = {best}")
    print(f"residual_db = {residual[best]:.2f}")
    print(f"{process} code={code_text(best)} residual={residual[best]:.1f} dB")


def record(twin, log, codes_file=CODES_FILE):
    """Write the code that a trim run found into trim/codes.spice, with the run's log."""
    text = Path(log).read_text()
    found = re.findall(rf"(?m)^{twin} code=(\S+) residual=(\S+) dB$", text)
    if len(found) != 1:
        raise RuntimeError(f"{log} holds {len(found)} result lines for {twin}, not one")
    bits, residual = found[0]
    codes = read_codes(codes_file, TWINS)
    codes[twin] = parse_code(bits, f"{log}, the result line of {twin},")
    write_codes(codes_file, "Trim codes of the three trim twins", "make trim (benches/trim.py)", codes, TWINS)
    header = f"Run log of make trim CORNER={twin}, written by benches/trim.py from the signoff trim bench\n"
    (Path(codes_file).parent / f"{twin}.log").write_text(header + text)
    print(f"{twin} code={bits} residual={residual} dB")


def main():
    parser = argparse.ArgumentParser(description="Trim search under signoff, or --record TWIN LOG to keep its result.")
    parser.add_argument("--record", nargs=2, metavar=("TWIN", "LOG"))
    arguments = parser.parse_args()
    if arguments.record:
        twin, log = arguments.record
        if twin not in TWINS:
            raise RuntimeError(f"{twin} is not a trim twin; use one of {', '.join(TWINS)}")
        record(twin, log)
    else:
        search()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError, RuntimeError, KeyError) as error:
        print(f"Error: trim: {error}", file=sys.stderr)
        sys.exit(1)
