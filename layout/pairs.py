#!/usr/bin/env python3
# Differential pair capacitance

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer.raw import spice_number  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "chipnotchmixer_core.spice"
PAIRS = ("lo", "gate", "a", "b", "if", "g", "s")
GROUND = "vss"
PERCENT = 2.0
FLOOR_FF = 1.0


def say(text):
    print(f"pairs: {text}", file=sys.stderr, flush=True)


def joined(text):
    """The netlist's lines with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def wiring(text):
    """Every wiring capacitor of the extracted netlist as (node, node, farads)."""
    found = []
    for line in joined(text):
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("C"):
            continue
        if len(tokens) < 4:
            raise ValueError(f"a capacitor line without two nodes and a value: {line}")
        found.append((tokens[1], tokens[2], spice_number(tokens[3])))
    if not found:
        raise ValueError("the netlist holds no wiring capacitance")
    return found


def ports(text):
    for line in joined(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            return tokens[2:]
    raise ValueError("the netlist holds no .subckt line")


def pair_table(capacitors, names=PAIRS, ground=GROUND):
    """Capacitance of each side of each pair to ground and in total, in fF."""
    table = {}
    for name in names:
        sides = {}
        for side in ("p", "n"):
            net = f"{name}_{side}"
            to_ground = sum(value for first, second, value in capacitors
                            if net in (first, second) and ground in (first, second))
            total = sum(value for first, second, value in capacitors if net in (first, second))
            sides[side] = (to_ground * 1e15, total * 1e15)
        table[name] = sides
    return table


def agree(first, second, percent=PERCENT, floor=FLOOR_FF):
    """True where two capacitances differ by no more than the floor or the percentage of the larger."""
    return abs(first - second) <= max(floor, percent / 100.0 * max(abs(first), abs(second)))


def main():
    parser = argparse.ArgumentParser(description="Print the p and n capacitance of each differential pair of the extracted core.")
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED))
    args = parser.parse_args()
    path = Path(args.netlist)
    say(f"reading {path}")
    text = path.read_text()
    known = ports(text)
    missing = [f"{name}_{side}" for name in PAIRS for side in ("p", "n") if f"{name}_{side}" not in known]
    if missing or GROUND not in known:
        raise ValueError(f"the core has no port {', '.join(missing + ([] if GROUND in known else [GROUND]))}")
    table = pair_table(wiring(text))

    print(f"{'pair':6s} {'p to vss':>10s} {'n to vss':>10s} {'p total':>10s} {'n total':>10s}  verdict")
    failed = []
    for name, sides in table.items():
        (p_ground, p_total), (n_ground, n_total) = sides["p"], sides["n"]
        ok = agree(p_ground, n_ground) and agree(p_total, n_total)
        if not ok:
            failed.append(name)
        print(f"{name:6s} {p_ground:8.2f}fF {n_ground:8.2f}fF {p_total:8.2f}fF {n_total:8.2f}fF  "
              f"{'within' if ok else 'apart'}")
    print(f"pairs agree within {PERCENT:g}% or {FLOOR_FF:g} fF: {'all' if not failed else 'not ' + ', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"Error: pairs: {error}", file=sys.stderr)
        sys.exit(1)
