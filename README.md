# chipnotchmixer

chipnotchmixer is a hard macro for the 2 GHz heterodyne receiver of a radio chip. It is a double-balanced Gilbert down-conversion mixer on SKY130 that converts RF at 1.95 to 2.1 GHz to an IF of 200 to 350 MHz with a 1.75 GHz LO. A bridged-T LC notch on each side, between the transconductor and the switching quad, shunts the image band (1.4 to 1.55 GHz) to ground before it is commutated. The bridging capacitor C1 is trimmed by a 4-bit code, so the notch can be put back on 1.475 GHz at every process corner. Each bank unit carries a resistor with the same RC as every other unit, so the branch resistance rises with the code and cancels the coil loss at every code, which keeps the notch a true null. The macro is a drawn core of six leaf cells plus eight lumped coils.

```
            Lg          A     L1    M     L2    B
 rf_p ---coil--[transconductor]--coil--+--coil--[quad]--- if_p, if_n
                   |    |              |        |   ^
                  coil  +--R1--[C1 bank]--R2----+   | gate_p, gate_n
                   Ls                 C2            |
                   |                   |         [bias]<-- lo_p, lo_n, iref
                  vss                 vss
 (rf_n side mirrors this; trim0..trim3 drive both C1 banks)
```

![The drawn core](doc/plots/layout.png)

## Results

doc/datasheet.rst is the datasheet: every row with its limit, typical value, worst corner and margin, the plots, the model against the transistors and the trim yield, each figure with the run that made it. It is written by `make datasheet` from the records in runs/.

Every figure below comes from the drawn core as Magic extracts it (capacitance only, with Magic's plate-to-plate capacitance beside every MIM) and the eight lumped coils, at every corner with the committed trim codes (tt 0110, ss 1101, ff 0011). The rows are from the `make corners` run of `signoff run signoff/chipnotchmixer.toml`, recorded in runs/signoff_chipnotchmixer.csv and runs/report_chipnotchmixer.csv. `signoff sim signoff/chipnotchmixer.toml BENCH --samples 0` gives the same figures one bench at a time. The model's figures come from the model bench in the same run (runs/model.csv), fitted to block simulations of the extracted core at each corner. The worst corner is named.

| Row | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| Conversion gain | at least 8 dB | 16.07 dB | 12.63 dB (ff_hot) | conversion |
| Image rejection, 2.025 against 1.475 GHz | at least 20 dB | 40.54 dB | 34.98 dB (ff_cold) | conversion |
| Image rejection, eight fixed-seed mismatch samples at tt | at least 20 dB | 40.14 to 41.13 dB | 40.14 dB | conversion |
| Notch offset from 1.475 GHz, LO stopped | at most 25 MHz | 2.5 MHz | 6.5 MHz (ff_cold) | notch |
| Notch offset with every resistor body joined to its resistor | at most 25 MHz | 2.0 MHz | 5.5 MHz (ff_cold) | notch_bodies |
| Capacitance that a floating resistor body hides | at most 1 fF | 0.41 fF | 0.41 fF | notch_bodies |
| IIP3, tones at 2.000 and 2.050 GHz | at least -12 dBm | -4.75 dBm | -6.58 dBm (ff_cold) | iip3 |
| Power at 1.8 V, 27 C, tt, both supplies | at most 22 mW | 12.79 mW | | conversion |
| S11, 1.95 to 2.1 GHz (stretch) | at most -10 dB | -16.91 dB | -11.87 dB (ss_hot) | sparam |
| Largest S11, 0.1 to 10 GHz | below 0 dB | -0.042 dB | -0.027 dB (ff_cold) | sparam |
| Quad current a side, from vdd_if | 1.7 to 2.3 mA | 2.018 mA | 1.923 (ff_cold) and 2.113 mA (ss_hot) | conversion |
| B with the LO stopped | at least 0.35 V | 0.475 V | 0.418 V (ff_cold) | notch |
| Model image rejection against the extracted figure | at most 3 dB | 1.51 dB | 1.51 dB (tt) | model |
| SSB noise figure, a .noise estimate with each switch pair held on (stretch) | at most 12 dB | 3.64 dB | 4.40 dB (ff_hot) | model |

The largest S11 from 0.1 to 10 GHz stays just below 0 dB at every corner, so the input resistance stays positive, but the figure shows no margin in ohms.

At the committed codes the notch lies 2.5 MHz high at tt, 4.5 MHz high at ss_cold and 1 MHz low at ss_hot, and 6.5 and 4.5 MHz high at ff_cold and ff_hot (notch bench, extracted). The steps between codes grow towards the fast end of the bank, where C1 comes close to C2: the fast twin's code 0011 lies 47.5 MHz above 0010 and 38.5 MHz below 0100 at ff_cold (`make sweeps`, sweeps/notch_codes.csv and doc/plots/notch_codes.png). The schematic lacks Magic's MIM capacitance and the wiring at M, so its notch sits 42.5 to 76.5 MHz higher at the same codes.

The drawn core is 448.6 by 250.1 um (112,188 um2) with 4.13 pF of wiring capacitance in its extraction, the decoupling MIMs' bottom plates included.

The trim yield (`make yield`, runs/yield.md) trims 30 fixed-seed mismatch samples of the extracted core at each trim twin with the model. Every sample keeps its twin's committed code and meets 20 dB and 25 MHz: 38.1 to 40.0 dB and 1.7 to 3.0 MHz at tt, 45.2 to 49.1 dB and 1.6 to 2.6 MHz at the slow twin, and 35.0 to 36.4 dB and 4.9 to 6.7 MHz at the fast twin, all from the model.

`make straps` (layout/straps.rst and runs/straps.csv) puts the plain-metal straps of the notch path and the drawn ground and supply networks back into the extracted core, and joins the resistor bodies. With the straps and bodies in place the notch lies 0.5 to 5 MHz from 1.475 GHz and the image rejection is 35.6 to 43.5 dB at the five corners. Tied alone, every vss pin keeps every row at tt and ss_hot, so any one of them may be tied. The rows hold with up to 10 ohm in series with the vss pin that has the least image rejection (the left pin, beside the s pins), where the quad current sets the limit, and with up to 300 ohm at each supply pin.

The crossings of the specification's ranges (slow transistors with typical passives, cold and hot, fast transistors hot at 1.62 V, and each transistor corner with the opposite passives) are run by `make crossings`, each with its own trim, and recorded in crossings/record.md. Every row holds at every crossing on the extracted core: the notch lies within 4 MHz of 1.475 GHz, the image rejection is 38.3 to 55.3 dB, the gain 11.9 to 16.4 dB and the quad current 1.85 to 2.23 mA.

## Ports

| Port | Use |
|---|---|
| rf_p, rf_n | RF input, driven through 50 ohm a side in antiphase. The transconductor blocks DC. |
| lo_p, lo_n | LO input, a square of 1 V peak-to-peak a side with 50 ps edges through 50 ohm. Each source starts at its mean. |
| if_p, if_n | IF output, loaded in every bench by an nfet_01v8 source follower a side on its own supply |
| trim0 to trim3 | C1 code, trim3 the most significant. A 1 is vdd. |
| iref | 100 uA reference current sunk into the macro |
| vdd | 1.62 to 1.98 V supply of the transconductor, the bleeders and the bias |
| vdd_if | supply of the two load resistors, at the vdd level. Its current is the quad current of both sides. |
| vss | ground. The core has vss pins on all four edges, one of them on the left edge between the s pins for the Ls return, all joined inside the core by a ground ring, so any one of them may be tied alone. |

The core (chipnotchmixer_core) has the macro's ports but rf_p and rf_n, plus the coil pins (g, s, a, m and b of each side) and the quad gates gate_p and gate_n, so that a block simulation can hold a switch pair on. gate_p and gate_n are test pins inside the core, on the gate joins beside the switches, and the macro leaves them unconnected. The pins are listed under Layout.

## Blocks

| Block | Source | Contents |
|---|---|---|
| transconductor | xschem/transconductor.sch, layout/transconductor.tcl | two 168 um nfet_01v8 at L = 0.18 um, 3.5 mA a side, interdigitated ABBA; DC-blocking MIMs; res_high_po gate bias from vg through 10 kohm; Cex of 0.46 pF for the match |
| notch | xschem/notch.sch, layout/notch.tcl | C2 of 23.2 um a side, the two plates back to back on the centre line with their returns (res_generic_m3) joined across a vss strip between them, and each M strap from its top plate to the core's edge: RM (res_generic_m5, 10 by 69 um) over a metal4 shield tied to the top plate, then plain metal5 to the pin |
| c1_bank | xschem/c1_bank.sch, layout/c1_bank.tcl | R1 (res_generic_m4, 1 by 24.7 um, over a metal3 shield on A) and R2 (res_generic_m4, 2 by 4.25 um), 1.3 ohm together, with a plain metal3 and metal4 run that carries A across the M channel to R1, a fixed 22.62 um MIM, and four units of 1, 2, 4 and 8 MIM plates of 7.7 um a side, each with a res_high_po and an nfet_01v8 switch between its plates, the switch held at vss |
| quad | xschem/quad.sch, layout/quad.tcl | four 200 um nfet_01v8 switches as one common-centroid array with end dummies, 1.4 mA PMOS bleeders into B as a common-centroid quad with the bleeder replica, the LO replica, res_high_po loads near 192 ohm on vdd_if in halves (dummy, A, B, B, A, dummy), IF shunt MIMs |
| bias | xschem/bias.sch, layout/bias.tcl | iref mirrors, replica legs for vg, vbleed and vlo, LO coupling MIMs and gate resistors. The layout draws the mirrors, the LO coupling and the vg replica as three cells, and the bleeder and LO replicas in the quad. |
| decap | xschem/decap.sch, layout/decap.tcl | four 30 um MIMs from vdd to vss and four from vdd_if to vss, 7.2 pF each |
| core | spice/core.spice, layout/core.tcl | the six cells, mirrored about the centre line |
| macro | spice/chipnotchmixer.spice | the core and eight coils (spice/coil.spice, Q = 10 at 1.5 GHz): Lg 10.6 nH, Ls 1.08 nH, L1 = L2 = 14 nH a side |

There is no logic in the macro. The trim bits are pins, so there is no logic testbench and no OpenROAD flow.

## Layout

layout/core.tcl draws the core in Magic from the leaf scripts, each of which uses the kit's device generators. The core is mirrored about its horizontal centre line, p above and n below. From the left edge it holds the vg replica and the transconductor, the A sheets, the notch's M channel with C2P and C2N back to back on the centre line, the two C1 banks with the trim and vss rails crossing the gap between them, the B sheets, a channel for the trim lines and a ground spoke, the bias mirrors on the centre line, the quad, the vdd_if straps and the LO coupling at the right edge. The A run to R1 crosses the M channel under the plain part of the M strap. The decoupling MIMs sit above and below the bias and the quad.

The image current of the two notches closes between C2P and C2N through RRP, RRN and the vss strip between them, inside the core. A ground ring of metal1 and metal2 runs round the edge with vss pins on all four sides, a trunk on the centre line joins the transconductor, the C2 strip and the banks' vss rail to a spoke, and a second spoke beside the quad takes the quad and the decaps. The vg replica's source sits on the vss pin between the s pins, where the Ls coils return, so the transconductor's bias follows that ground. vdd reaches each bleeder row from its own pin at the top or bottom edge over a 10 um strap, and the bleeder replica (MPR) takes its source from the upper row's strap. A link joins the two rows and feeds the bias. vdd_if reaches the loads from a pin on each edge over a 10 um strap. Each supply has 7.2 pF of MIM decoupling, which holds the 3.5 GHz ripple of a tt conversion run (0.19 mA peak on vdd, 0.34 mA peak on vdd_if) to about 1 and 2 mV peak on the rail.

Pins are on metal4 and metal5 and reach at least 3 um into the core. Positions are from the core's lower left corner, along the edge named. `make layout` writes the same table from the LEF to runs/pins.csv.

| Pin | Layer | Edge | Position (um) | Width (um) |
|---|---|---|---|---|
| g_p, s_p, s_n, g_n | metal5 | left | 152.44, 130.94, 119.14, 97.64 | 2.4 |
| vss | metal5 | left | 125.04 | 5.0 |
| a_p, m_p, b_p | metal5 | top | 90.90, 118.16, 205.03 | 20, 10, 20 |
| a_n, m_n, b_n | metal5 | bottom | 90.90, 118.16, 205.03 | 20, 10, 20 |
| iref | metal4 | top | 227.03 | 1.2 |
| trim0, trim1, trim2, trim3 | metal4 | bottom | 220.03, 222.03, 224.03, 226.03 | 1.2 |
| vdd | metal5 | top and bottom | 313.96 | 10 |
| if_p, if_n | metal4 | top, bottom | 394.27 | 2.0 |
| vdd_if | metal5 | top and bottom | 409.20 | 10 |
| vss | metal5 | top and bottom | 36.48 | 10 |
| vss | metal5 | right | 110.04 and 140.04 | 10 |
| lo_p, lo_n | metal5 | right | 128.14, 121.94 | 2.84 |
| gate_p, gate_n | metal5 | inside, test pins | (365.14, 150.44), (368.34, 99.65) | 1.6 |

The coils are outside the core: L1 and L2 of the p side above the top edge between a_p, m_p and b_p, those of the n side mirrored below the bottom edge, Lg and Ls left of the left edge. The lead from each m pin to its coil's tap adds to C2. Keep each M lead under 3 fF and the two alike, which is about 20 um of a 10 um metal5 lead. `make leads` (runs/leads.csv, extracted core) trims each twin again with 0, 1.5 and 3 fF on each m pin, at 1.62 and at 1.98 V, and reads the notch with the code it keeps at -40, 27 and 105 C at both supplies: every case lies within 9 MHz of 1.475 GHz, and 3 fF moves the null about 3 MHz down at tt and 5 MHz at the fast twin. Resistance in the M lead spoils the null (on an earlier extraction 0.36 ohm cost 3.8 dB of its depth), so keep it under 0.05 ohm. The a and b leads add to the coils' loss (13.2 ohm at 14 nH) and to the shunt capacitance at A and B, which does not move the zero, and each should stay under 0.2 ohm. Keep chip metal off the core, which the LEF covers with obstructions on every layer.

`make layout` writes build/layout/chipnotchmixer_core.lef with Magic's `lef write -hide` from the GDS that it has just written, and signoff/chipnotchmixer_core.toml lists it, so signoff's lef check judges its size, pins and cover. The core carries the kit's metal1 to metal5 fill-block layers over every part of its outline that its own metal leaves free, so chip fill cannot land unextracted over the notch, the bank or the RF devices. layout/fillblock.py draws them from the GDS that Magic has written, 0.5 um clear of the metal of the same layer (0.6 um on metal3 and metal4, 2 um on metal5), and Magic writes the core again with the block as a cell of its own. The clearance is needed because Magic reads a fill block back as an obstruction type, and one that touches the metal round a via trips its via rules. The chip's fill must reach the density rules in the windows around the core, and the core's own metal is as drawn.

`make antenna` runs Magic's antennacheck with the kit's rules on the core's GDS and fails on any violation or on a log that it cannot read. The trim rails reach each bank switch over a metal4 jumper, and the vg line reaches MR over a metal4 hop, so that no long line meets a small gate before metal4 is drawn. signoff runs no antenna rules on a drawn block, which signoff/pending records under antenna.

Magic's sky130 technology extracts the body of a kit metal resistor onto a net of its own that reaches neither terminal. Each M strap's resistor therefore runs over a metal4 shield tied to its C2 top plate, and R1 over a metal3 shield on A, so the body's capacitance lands on its own resistor and the shield carries the capacitance to the substrate on a net of the extracted core. The rest of each run is plain metal. The notch_bodies bench joins every floating body to its resistor and runs the notch bench again, and its body_float row holds what a floating body still hides from the extracted core under 1 fF.

## Model

chipnotchmixer/model.py is the macro written as its equations, one side of the differential circuit at a time. The input network is the 50 ohm source, Lg and Ls with their loss, and the transconductor as a small-signal circuit (coupling capacitor, bias resistor, Cgs plus Cex, Cgd, gm with its channel resistance, output conductance). The notch is the lossy bridged-T: L1 and L2 with their loss, C2 behind its strap and return at M, and the C1 branch as R1 plus R2 in series with the fixed MIM and the four units, each its own resistance and capacitance. A and B carry their own node admittances, and the coupling between A and M, where the A run crosses under the M strap, is a branch across L1. The quad is taken across the LO cycle: its current against B gives the ripple at twice the LO by harmonic balance, that ripple moves the transconductor's bias and converts the image to the RF frequency, and the quad joins the sidebands at B to the IF in both directions. Gain and image rejection come from the RF and image tones with their sidebands solved together. The SSB noise figure is an estimate from .noise with each switch pair held on, with the noise at B in the RF and image bands folded to the IF through the quad's first LO harmonic.

Every element comes from block simulations of the extracted core at the same corner, driven through the core's pins (benches/blocks.py): the pin admittances with one pair held on through gate_p and gate_n, the C1 branch at codes 0, 1, 2, 4 and 8, the transconductor's drain current on a grid of pin levels, the quad's current against B at 72 LO phases, and the quad's admittances at 24 LO phases with B at its running level. The model bench (benches/model.py) runs them, then the conversion transients and the notch bench on the same netlist, and prints ir_error_db for the model_agreement row and nf_db for the noise_figure row. A run takes about 2.5 minutes of CPU at one corner.

Print the model's figures beside the transistors' at one corner:

```
make model CORNER=tt
```

`make yield` trims 30 fixed-seed mismatch samples of the extracted core at each trim twin (tt, and the slow and fast twins at 27 C) and writes runs/yield.csv and runs/yield.md. A transistor trim steps 16 codes through an image transient each and would take about 10 minutes of CPU a sample, so the model does the search: it is fitted to each sample's block simulations, steps the codes with the image injected and keeps the code with the least image at the IF. The code, image rejection and notch offset of each sample are the model's. The target runs outside CI and took 3.5 hours of CPU, 46 minutes with five jobs (YIELD_JOBS).

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project, rebuilds and simulates. Its first lines say what the slip is.

| Fault | Slip | Caught by |
|---|---|---|
| bank_msb_resistors_as_lsb | the MSB unit's resistors pasted from the LSB unit, in the schematic and the layout | notch row (signoff/chipnotchmixer.toml) |
| bank_fixed_mim_short | CF1 pasted at 20.62 um instead of 22.62 um, in the schematic and the layout | notch row (signoff/chipnotchmixer.toml) |
| core_trim_pins_swapped | the trim2 and trim3 pins swapped in layout/core.tcl | LVS (signoff/chipnotchmixer_core.toml) |

bank_fixed_mim_short moves the model with the circuit. One `signoff sim signoff/chipnotchmixer.toml model --corner tt --samples 0` run on a patched copy put the model's notch 67.0 MHz below 1.475 GHz with 23.3 dB of image rejection, and the extracted transistors read 67.5 MHz and 23.3 dB. The same bench on the unpatched core gives 2.3 MHz and 39.0 dB in the model (runs/model.csv).

## Tools

You need the machine's EDA tools: ngspice, xschem, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the project's sign-off command. Python 3 needs numpy, scipy, scikit-rf, matplotlib and pytest. `.ci/run` checks the tools and installs the Python packages.

`signoff run` judges every row at every corner, and for the drawn core also DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. Both configurations end in SIGNOFF PASS in the `make corners` run recorded in runs/report_chipnotchmixer.csv and runs/report_chipnotchmixer_core.csv. signoff/pending holds two open items that no row judges: the antenna check, which signoff does not make (its reason starts with 'tool:', and `make antenna` stands in), and the project's own noise figure goal of 3.2 dB, which the estimate misses.

## Use

Run the whole mixer at 1.8 V, 27 C and tt on the extracted core, and print gain, image rejection and power:

```
make typ
```

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in signoff/, then the open items):

```
make test
```

Find the trim code of one trim twin on the extracted core and write it into trim/codes.spice with its log in trim/:

```
make trim CORNER=ss
```

Run one trim twin at a time, because every `signoff sim` run empties its own build folder.

| Target | Does |
|---|---|
| `make corners` | every row at every corner with the committed codes (`signoff run` on the macro, then on the core alone), keeping each run's spec/values.csv with a header as runs/signoff_chipnotchmixer.csv and runs/signoff_chipnotchmixer_core.csv, and the model bench's figures as runs/model.csv |
| `make model CORNER=c` | the model bench at one corner, with the model's gain, image rejection, notch offset and noise figure beside the transistors' |
| `make yield` | the model's trim of 30 mismatch samples at each trim twin (runs/yield.csv, runs/yield.md) |
| `make layout` | draws the core in Magic (build/layout/chipnotchmixer_core.gds), its LEF abstract (build/layout/chipnotchmixer_core.lef) and its picture (doc/plots/layout.png) |
| `make pex` | writes the extracted core, build/extracted/chipnotchmixer_core.spice |
| `make sweeps` | the notch bench at all 16 codes and five corners, on the extracted core and on the schematic (sweeps/notch_codes.csv) |
| `make leads` | the production trim at each trim twin with 0, 1.5 and 3 fF of M lead, at 1.62 and 1.98 V, then the notch bench with the kept code at -40, 27 and 105 C at both supplies (runs/leads.csv). It takes about 4 hours of CPU, 36 minutes on eight cores, and runs outside CI. |
| `make crossings` | trims each crossing and runs the notch and conversion benches there (crossings/record.md) |
| `make straps` | the notch path's plain-metal straps, the ground and supply networks and the resistor bodies put back into the extracted core (layout/straps.rst, runs/straps.csv); about 1.6 hours of CPU, 53 minutes with three jobs (STRAPS_JOBS, two unless you set it) |
| `make antenna` | Magic's antennacheck with the kit's rules on the core's GDS, failing on any violation; `make test` runs it |
| `make band` | conversion gain and image rejection at 1.95, 2.025 and 2.1 GHz, each tone at -30 dBm against its image at 3.5 GHz less the RF, on the extracted core at every corner (runs/band.csv). It takes about 21 minutes of CPU, 14 minutes with two jobs, and runs outside CI. |
| `make iip3-lines` | the two-tone testbench at seven levels from -40 to -25 dBm a tone, at tt and at ss_hot, the corner with the least intercept (runs/iip3_lines.csv). It runs outside CI. |
| `make datasheet` | writes doc/datasheet.rst and its plots in doc/plots from the records in runs/ and sweeps/notch_codes.csv. It simulates nothing, and it stops with an error on a record that is missing or cannot be read. |

`signoff sim` simulates the extraction without comparing it with the schematic, so after any change to a layout script run `signoff run signoff/chipnotchmixer_core.toml --only drc,lvs` before you trust an extracted figure.

## Documents

doc/design_review.rst holds the design review table with the test or run that covers each finding. doc/failures.rst holds each design failure with its cause and fix. doc/datasheet.rst is the user's datasheet, written by `make datasheet` from the recorded runs, so never edit it by hand.

The records outside CI (`make band`, `make iip3-lines`) run the benches of runs/chipnotchmixer.toml, whose corners must stay equal to those of signoff/chipnotchmixer.limits.toml. Its runs go to build/signoff/chipnotchmixer-runs.sim.BENCH, so they never empty the macro's build folders. Run each target again after a change to the design, and commit the CSV that it writes.
