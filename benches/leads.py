#!/usr/bin/env python3
# Trim and notch with the integrator's M leads

import argparse
import concurrent.futures
import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blocks import simulate as run_deck  # noqa: E402
from chipnotchmixer.codes import CODES, code_text, parse_code  # noqa: E402
from model import bench_deck  # noqa: E402
from trim import least, simulate as trim_code  # noqa: E402

# Lead capacitance at each m pin, within the README's allowance, in fF
LEADS = (0.0, 1.5, 3.0)
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 27, 105)
TWINS = {"tt": "tt", "ss_cold": "ss", "ff_cold": "ff"}
RECORD = ROOT / "runs" / "leads.csv"
FIELDS = ("twin", "lead_ff", "trim_vdd", "code", "residual_db", "temp", "vdd", "fnull_mhz", "offset_mhz")
LIMIT_MHZ = 25.0


def say(text):
    print(f"leads: {text}", file=sys.stderr, flush=True)


def with_lead(netlist, farads):
    """The core with the same lead capacitance from each m pin to vss."""
    text = Path(netlist).read_text()
    start = text.index(".subckt chipnotchmixer_core")
    end = text.index("\n.ends", start)
    lead = f"\n* integrator's M leads\nClead_p m_p vss {farads:.6g}\nClead_n m_n vss {farads:.6g}"
    return text[:end] + lead + text[end:]


def at(header, temp, vdd):
    """The corner's header at another temperature and supply."""
    text = Path(header).read_text()
    for name, pattern, value in (("temperature", r"(?m)^\.temp\s+\S+$", f".temp {temp}"),
                                 ("vdd", r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}")):
        text, count = re.subn(pattern, value, text)
        if count != 1:
            raise ValueError(f"{header} sets the {name} on {count} lines, not one")
    return text


def case(folder, header, netlist, lead, supply, jobs):
    """Trim at 27 C with the lead, then the notch at every temperature and supply with the kept code."""
    work = folder / f"lead_{lead:g}fF_{supply:g}V"
    work.mkdir(parents=True, exist_ok=True)
    core = work / "core.spice"
    core.write_text(with_lead(netlist, lead * 1e-15))
    trim_header = work / "trim_header.spice"
    trim_header.write_text(at(header, 27, supply))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        residual = dict(zip(CODES, pool.map(lambda code: trim_code(work, code, trim_header, core), CODES)))
    code = least(residual)
    say(f"lead {lead:g} fF, trim at {supply:g} V keeps {code_text(code)} ({residual[code]:.2f} dB)")

    rows = []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            notch_header = work / f"header_{temp}_{vdd:g}.spice"
            notch_header.write_text(at(header, temp, vdd))
            deck = bench_deck("notch.sp", notch_header, core).replace("\n.end\n", f"\n.param code = {code_text(code)}\n.end\n")
            log = run_deck(work, f"notch_{temp}_{vdd:g}", deck)
            found = re.findall(r"^fnull_mhz = (\S+)$", log, re.MULTILINE)
            if len(found) != 1:
                raise RuntimeError(f"the notch bench printed no null in {work}")
            fnull = float(found[0])
            rows.append({"lead_ff": lead, "trim_vdd": supply, "code": code_text(code), "residual_db": residual[code],
                         "temp": temp, "vdd": vdd, "fnull_mhz": fnull, "offset_mhz": fnull - 1475.0})
    return rows


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in TWINS:
        raise ValueError(f"{corner} is not a trim twin; run the leads bench at {', '.join(TWINS)}")
    jobs = int(os.environ.get("TRIM_JOBS", "4"))
    rows = []
    for lead in LEADS:
        for supply in SUPPLIES:
            rows += case(folder, header, netlist, lead, supply, jobs)
    for row in rows:
        print(f"lead {TWINS[corner]} " + " ".join(f"{name}={row[name]}" if isinstance(row[name], str) else
                                                   f"{name}={row[name]:g}" for name in FIELDS[1:]))
    print(f"worst_offset_mhz = {max(abs(row['offset_mhz']) for row in rows):.2f}")


def collect(logs, record=RECORD):
    """Write the leads record from the command logs of the three twins."""
    rows = []
    pattern = re.compile(r"^lead (tt|ss|ff) (.*)$")
    for log in logs:
        found = 0
        for line in Path(log).read_text().splitlines():
            match = pattern.match(line)
            if not match:
                continue
            values = dict(item.split("=") for item in match.group(2).split())
            if set(values) != set(FIELDS[1:]):
                raise ValueError(f"{log}: a lead line without every figure: {line}")
            parse_code(values["code"], f"{log}: {line}")
            rows.append({"twin": match.group(1), **values})
            found += 1
        expected = len(LEADS) * len(SUPPLIES) * len(TEMPERATURES) * len(SUPPLIES)
        if found != expected:
            raise ValueError(f"{log} holds {found} lead lines, not {expected}")
    twins = sorted({row["twin"] for row in rows})
    if twins != sorted(TWINS.values()):
        raise ValueError(f"the logs cover the twins {', '.join(twins)}, not tt, ss and ff")
    record = Path(record)
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "w", newline="") as output:
        output.write("# Written by make leads (benches/leads.py --collect) from signoff sim signoff/chipnotchmixer.toml leads at the\n")
        output.write("# three trim twins. Extracted core with the lumped coils and a lead capacitor from each m pin to vss. Each\n")
        output.write("# case trims at 27 C and trim_vdd with the lead, then runs the notch bench with the kept code at temp and vdd.\n")
        writer = csv.DictWriter(output, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    worst = max(rows, key=lambda row: abs(float(row["offset_mhz"])))
    say(f"wrote {record.relative_to(ROOT) if record.is_relative_to(ROOT) else record}; worst offset "
        f"{float(worst['offset_mhz']):+.1f} MHz ({worst['twin']} twin, {worst['lead_ff']} fF, {worst['temp']} C, {worst['vdd']} V)")
    missed = [row for row in rows if abs(float(row["offset_mhz"])) > LIMIT_MHZ]
    for row in missed:
        say(f"misses the notch row: {row}")
    return missed


def main():
    parser = argparse.ArgumentParser(description="Trim and notch with M leads under signoff, or --collect LOG... to write runs/leads.csv.")
    parser.add_argument("--collect", nargs="+", metavar="LOG")
    arguments = parser.parse_args()
    if arguments.collect:
        if collect(arguments.collect):
            sys.exit(1)
    else:
        run()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, LookupError, RuntimeError) as error:
        print(f"Error: leads: {error}", file=sys.stderr)
        sys.exit(1)
