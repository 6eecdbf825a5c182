#!/usr/bin/env python3
# Block simulations for the model

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chipnotchmixer import model  # noqa: E402
from chipnotchmixer.codes import code_text, read_codes  # noqa: E402

PORTS = ("g", "s", "a", "m", "b", "if")
PHASES = 24
FINE = 3 * PHASES
HARMONICS = (1, 3, 5, 7)
CODES_FILE = ROOT / "trim" / "codes.spice"
TWINS = ("tt", "ss", "ff")
SHIFT = 0.02

HEAD = """* model blocks: {title}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/coil.spice"
.param code = {bits}
.include "{root}/benches/trim_pins.spice"
vdd vdd 0 {{vdd}}
vddif vdd_if 0 {{vdd}}
iref vdd iref 100u
"""

# Coils of the macro between the outer nodes of the core's pins
COILS = """xlgp rfx_p gx_p coil l={lg}
xlgn rfx_n gx_n coil l={lg}
xlsp sx_p 0 coil l={ls}
xlsn sx_n 0 coil l={ls}
xl1p ax_p mx_p coil l={l1}
xl2p mx_p bx_p coil l={l2}
xl1n ax_n mx_n coil l={l1}
xl2n mx_n bx_n coil l={l2}
"""

# LO coupling: gates free, LO driven through 50 ohm, RF side quiet
LO_DECK = HEAD + COILS + """rsrfp rfx_p 0 50
rsrfn rfx_n 0 50
vlop losrc_p 0 dc 0 ac 0.5
vlon losrc_n 0 dc 0 ac 0.5 180
rslop losrc_p lo_p 50
rslon losrc_n lo_n 50
xcore gx_p gx_n sx_p sx_n ax_p ax_n mx_p mx_n bx_p bx_n if_p if_n lo_p lo_n gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer_core
.control
op
let vlo = v(gate_p)
echo "block lo_mean_v = $&vlo"
{sweeps}
.endc
.end
"""


def port_lines():
    """Each pin of the core behind its own source, its outer node held by 1 F."""
    lines = []
    for port in PORTS:
        for side, phase in (("p", 0), ("n", 180)):
            lines.append(f"c{port}x_{side} {port}x_{side} 0 1")
            lines.append(f"v{port}_{side} {port}x_{side} {port}_{side} dc {{d{port}}} ac {{e{port}_{side}}} {phase}")
    lines.append(".param " + " ".join(f"d{port}=0 e{port}_p=0 e{port}_n=0" for port in PORTS))
    return ("\n".join(lines) + "\n").replace("{", "{{").replace("}", "}}")


BLOCK_DECK = HEAD + COILS + port_lines() + """rsrfp rfx_p 0 50
rsrfn rfx_n 0 50
rslop lo_p 0 50
rslon lo_n 0 50
vgatep gate_p 0 dc {{vgp}}
vgaten gate_n 0 dc {{vgn}}
.param vgp = {gate_high} vgn = {gate_low}
xcore g_p g_n s_p s_n a_p a_n m_p m_n b_p b_n if_p if_n lo_p lo_n gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer_core
.control
set wr_singlescale
{steps}
.endc
.end
"""

CURRENTS = " ".join(f"i(v{port}_p)" for port in PORTS)


def excite(port):
    """Lines that drive one pin pair differentially and quiet the rest."""
    lines = []
    for other in PORTS:
        on = 1 if other == port else 0
        lines += [f"alterparam e{other}_p = {on}", f"alterparam e{other}_n = {on}"]
    return lines


def block_steps(codes):
    """Pin admittances with the p pair held on, then the C1 branch at each code with A driven."""
    steps = []
    for port in PORTS:
        steps += excite(port) + ["reset", "ac lin 37 1.3e9 2.2e9", f"wrdata held_{port}.txt {CURRENTS}"]
    steps += excite("a")
    for code in codes:
        steps += [f"alterparam code = {code_text(code)}", "reset", "ac lin 37 1.3e9 2.2e9", f"wrdata bank_{code}.txt i(vb_p) i(va_p)"]
    steps.append(f"alterparam code = {code_text(codes[0])}")
    return steps


# Quad at one LO phase with B held at its running level; B, IF or the gates driven
PHASE_DECK = HEAD + COILS + """rsrfp rfx_p 0 50
rsrfn rfx_n 0 50
rslop lo_p 0 50
rslon lo_n 0 50
vbxp bx_p 0 dc {{level}}
vbxn bx_n 0 dc {{level}}
vbp b_p 0 dc {{level}} ac {{drive_b}}
vbn b_n 0 dc {{level}} ac {{drive_b}} 180
cax_p ax_p 0 1
cax_n ax_n 0 1
cifx_p ifx_p 0 1
cifx_n ifx_n 0 1
vif_p ifx_p if_p dc 0 ac {{drive_if}}
vif_n ifx_n if_n dc 0 ac {{drive_if}} 180
vgatep gate_p 0 dc {{vgp}} ac {{drive_gate}}
vgaten gate_n 0 dc {{vgn}} ac {{drive_gate}} 180
.param level = 0.7 vgp = 1.2 vgn = 1.2 drive_b = 1 drive_if = 0 drive_gate = 0
xcore gx_p gx_n sx_p sx_n ax_p ax_n mx_p mx_n b_p b_n if_p if_n lo_p lo_n gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer_core
.control
{steps}
.endc
.end
"""


def phase_steps(gates, levels):
    """Quad held at each LO phase with B at its running level: the pins B and IF driven in turn, each
    differential with the other held, and the gates driven against each other."""
    steps = ["set wr_singlescale"]
    for index, ((high, low), level) in enumerate(zip(gates, levels)):
        steps += [f"alterparam vgp = {high:.6f}", f"alterparam vgn = {low:.6f}", f"alterparam level = {level:.6f}", "reset",
                  "ac lin 23 1.475e9 2.025e9", f"wrdata phase_{index}.txt i(vbp) i(vif_p) i(vif_n)",
                  "ac lin 23 4.975e9 5.525e9", f"wrdata phase_high_{index}.txt i(vbp) i(vif_p) i(vif_n)",
                  "alterparam drive_b = 0", "alterparam drive_if = 1", "reset",
                  "ac lin 1 275e6 275e6", f"wrdata phase_if_{index}.txt i(vbp) i(vif_p) i(vif_n)",
                  "alterparam drive_if = 0", "alterparam drive_gate = 1", "reset",
                  "ac lin 1 1.75e9 1.75e9", f"wrdata phase_gate_{index}.txt i(vbp)",
                  "alterparam drive_b = 1", "alterparam drive_gate = 0"]
    return steps


def shift_steps(shift=SHIFT):
    """Drain current of the transconductor on a grid of drain and source pin levels."""
    steps = []
    for drain in (-1, 0, 1):
        for source in (-1, 0, 1):
            steps += [f"alterparam da = {drain * shift}", f"alterparam ds = {source * shift}", "reset", "op",
                      "let current = i(va_p)", "let drain = v(a_p)", "let source = v(s_p)",
                      f'echo "block grid {drain} {source} id = $&current va = $&drain vs = $&source"']
    return steps + ["alterparam da = 0", "alterparam ds = 0"]


def lo_steps(harmonics=(1, 3, 5, 7)):
    """Gate voltages per volt of LO source at its odd harmonics."""
    steps = ["set wr_singlescale"]
    for harmonic in harmonics:
        frequency = harmonic * model.LO
        steps += [f"ac lin 1 {frequency:.6e} {frequency:.6e}", f"wrdata lo_{harmonic}.txt v(gate_p) v(gate_n)"]
    return steps


# Noise: the macro as built, one switch pair held on through the gate pins
NOISE_DECK = HEAD + COILS + """rsrfp rfsrc_p rfx_p 50
rsrfn rfsrc_n rfx_n 50
vrf rfsrc_p 0 dc 0 ac 1
vrfq rfsrc_n 0 dc 0
rslop lo_p 0 50
rslon lo_n 0 50
vgatep gate_p 0 dc {gate_p}
vgaten gate_n 0 dc {gate_n}
xcore gx_p gx_n sx_p sx_n ax_p ax_n mx_p mx_n bx_p bx_n if_p if_n lo_p lo_n gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer_core
.control
noise v(bx_p, bx_n) vrf lin 1 {rf:.6e} {rf:.6e} 1
setplot noise1
print all > noise_rf.txt
destroy all
noise v(bx_p, bx_n) vrf lin 1 {image:.6e} {image:.6e} 1
setplot noise1
print all > noise_image.txt
destroy all
noise v(if_p, if_n) vrf lin 1 {middle:.6e} {middle:.6e} 1
setplot noise1
print all > noise_if.txt
.endc
.end
"""

# Quad current with B held at fixed levels, gates at each LO phase
RIPPLE_DECK = HEAD + COILS + """rsrfp rfx_p 0 50
rsrfn rfx_n 0 50
rslop lo_p 0 50
rslon lo_n 0 50
vbp b_p 0 dc 0.7
ebn b_n 0 b_p 0 1
vgatep gate_p 0 dc {{vgp}}
vgaten gate_n 0 dc {{vgn}}
.param vgp = 1.2 vgn = 1.2
xcore gx_p gx_n sx_p sx_n ax_p ax_n mx_p mx_n b_p b_n if_p if_n lo_p lo_n gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer_core
.control
{steps}
.endc
.end
"""


def ripple_steps(gates, low=0.5, high=1.0, step=0.025):
    """Current that each B pin sends into the network at each LO phase, over a sweep of held B levels."""
    steps = ["set wr_singlescale"]
    for index, (gate_high, gate_low) in enumerate(gates):
        steps += [f"alterparam vgp = {gate_high:.6f}", f"alterparam vgn = {gate_low:.6f}", "reset",
                  f"dc vbp {low} {high} {step}", f"wrdata draw_{index}.txt i(vbp)"]
    return steps


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def simulate(folder, name, text):
    """Run one deck in the folder and return its log, failing on any ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    trouble = [line for line in body.splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b|\s*error:", line) or "Timestep too small" in line]
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed on {deck.name}: {trouble[:1] or ['exit code %d' % done.returncode]}; see {log}")
    return body


def corner_code(header, codes_file=CODES_FILE):
    """The committed trim code of the corner's trim twin, from the corner's trim_set."""
    match = re.search(r"^\.param\s+trim_set\s*=\s*(\d+)", Path(header).read_text(), re.MULTILINE)
    if not match or int(match.group(1)) >= len(TWINS):
        raise ValueError(f"{header} sets no trim_set of 0, 1 or 2")
    return read_codes(codes_file, TWINS)[TWINS[int(match.group(1))]]


def characterize(folder, header, netlist, code, noise=True):
    """Simulate the blocks of the core through its pins and fit the model to them."""
    coils = model.macro_coils(ROOT / "spice" / "chipnotchmixer.spice")
    common = dict(header=header, netlist=netlist, root=ROOT, bits=code_text(code),
                  **{name: f"{value * 1e9:.6g}n" for name, value in coils.items()})

    # Gate drive: LO coupling at its harmonics, then the gate levels across the cycle
    say(f"LO coupling, code {code_text(code)}")
    log = simulate(folder, "blocks_lo", LO_DECK.format(title="LO coupling", sweeps="\n".join(lo_steps(HARMONICS)), **common))
    mean = model.log_values(log, r"^block lo_mean_v = (\S+)", 1, "gate mean")[0][0]
    transfer = {harmonic: model.read_block(folder, f"lo_{harmonic}.txt", 2)[1][0, 0] / 0.5 for harmonic in HARMONICS}
    source = model.source_harmonics(ROOT / "benches" / "lo.spice", HARMONICS)
    phases = 2 * math.pi * np.arange(PHASES) / PHASES
    high, low = model.gate_levels(mean, transfer, source, phases)
    fine_high, fine_low = model.gate_levels(mean, transfer, source, 2 * math.pi * np.arange(FINE) / FINE)

    # Pins, bank units and the transconductor's bias grid
    say("pin admittances, bank units, bias grid")
    steps = block_steps([code, 0, *model.UNITS]) + shift_steps()
    log = simulate(folder, "blocks", BLOCK_DECK.format(title="pins", gate_high=high.max(), gate_low=low.min(),
                                                       steps="\n".join(steps), **common))

    # Quad current against B, then B across the cycle by harmonic balance
    say("quad current against B at each LO phase")
    simulate(folder, "blocks_quad", RIPPLE_DECK.format(title="quad current", steps="\n".join(ripple_steps(list(zip(fine_high, fine_low)))), **common))
    mixer = model.characterize(folder, log, coils, code)
    levels = mixer.b_waveform()[::FINE // PHASES]

    # Quad admittance and steering at those levels
    say("quad admittance and steering at each LO phase")
    simulate(folder, "blocks_phases", PHASE_DECK.format(title="quad phases", steps="\n".join(phase_steps(list(zip(high, low)), levels)), **common))
    model.add_phases(mixer, folder, PHASES, high - mean)

    if not noise:
        return mixer, None, None

    # Noise with each pair held on
    say(".noise with each switch pair held on")
    devices = model.netlist_devices(netlist)
    states = []
    for name, (gate_p, gate_n) in (("p", (high.max(), low.min())), ("n", (low.min(), high.max()))):
        log = simulate(folder, f"blocks_noise_{name}", NOISE_DECK.format(
            title=f"noise, pair {name} on", gate_p=gate_p, gate_n=gate_n, rf=model.RF, image=model.IMAGE, middle=model.IF, **common))

        # KLU gives wrong .noise results, so the run must have used the sparse solver
        if "Using SPARSE" not in log or "KLU" in log:
            raise RuntimeError(f"the .noise run of pair {name} did not use the sparse solver; see blocks_noise_{name}.log")
        states.append(model.noise_tables(folder))
    return mixer, model.noise_figure(mixer, states, devices), model.poly_noise(states[0], devices)
