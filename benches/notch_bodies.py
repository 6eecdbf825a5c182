#!/usr/bin/env python3
# Notch with the resistor bodies on their nets

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blocks import simulate  # noqa: E402
from chipnotchmixer.bodies import join_bodies  # noqa: E402
from model import bench_deck  # noqa: E402


def say(text):
    print(f"notch_bodies: {text}", file=sys.stderr, flush=True)


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Join each floating body to its resistor
    text, joins = join_bodies(Path(netlist).read_text())
    for join in joins:
        say(f"body {join.body} of {join.resistor}, {join.farads * 1e15:.2f} fF, {join.other * 1e15:.2f} fF of it "
            f"to other nets, {join.lost * 1e15:.2f} fF hidden while it floats, joined to {join.node}")
    if not joins:
        say("no resistor body floats in this netlist")
    joined = folder / "bodies.spice"
    joined.write_text(text)

    # Run the notch bench on the joined netlist at the corner's trim code
    log = simulate(folder, "notch", bench_deck("notch.sp", header, joined))
    found = dict(re.findall(r"^(offset_mhz|fnull_mhz|b_stopped_v) = (\S+)$", log, re.MULTILINE))
    if set(found) != {"offset_mhz", "fnull_mhz", "b_stopped_v"}:
        raise RuntimeError("the notch bench printed no null")
    print(f"fnull_mhz = {float(found['fnull_mhz']):.2f}")
    print(f"offset_mhz = {float(found['offset_mhz']):.2f}")
    print(f"bodies = {len(joins)}")
    print(f"body_lost_ff = {max((join.lost for join in joins), default=0.0) * 1e15:.3f}")


if __name__ == "__main__":
    try:
        run()
    except (OSError, ValueError, LookupError, RuntimeError) as error:
        print(f"Error: notch_bodies: {error}", file=sys.stderr)
        sys.exit(1)
