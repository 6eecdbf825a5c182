# chipnotchmixer

chipnotchmixer is a hard macro for the 2 GHz heterodyne receiver of a radio chip. It is a double-balanced Gilbert down-conversion mixer on SKY130 that converts RF at 1.95 to 2.1 GHz to an IF of 200 to 350 MHz with a 1.75 GHz LO. A bridged-T LC notch on each side, between the transconductor and the switching quad, shunts the image band (1.4 to 1.55 GHz) to ground before it is commutated. The bridging capacitor C1 is trimmed by a 4-bit code, so the notch can be put back on 1.475 GHz at every process corner, and a small resistor R1 in its branch cancels the coil loss so that the notch is a true null. The macro is a core of five leaf cells plus eight lumped coils.

```
            Lg          A     L1    M     L2    B
 rf_p ---coil--[transconductor]--coil--+--coil--[quad]--- if_p, if_n
                   |    |              |        |   ^
                  coil  +--R1--[C1 bank]--------+   | gate_p, gate_n
                   Ls                 C2            |
                   |                   |         [bias]<-- lo_p, lo_n, iref
                  vss                 vss
 (rf_n side mirrors this; trim0..trim3 drive both C1 banks)
```

## Results

Every figure below comes from the schematic (the five xschem cells with estimated wire loads, no layout), from `signoff run signoff/chipnotchmixer.toml` as `make test` runs it on the committed design with the committed trim codes. `signoff sim signoff/chipnotchmixer.toml BENCH --corner CORNER` gives the same figures one bench and one corner at a time. The worst corner is given with its name. The core is not drawn yet, so no figure is from an extracted layout.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Conversion gain | at least 8 dB | 16.0 dB | 10.5 dB (ff_hot) | conversion |
| Image rejection, 2.025 against 1.475 GHz | at least 20 dB | 46.2 dB | 31.9 dB (ss_cold) | conversion |
| Notch offset from 1.475 GHz, LO stopped | at most 25 MHz | 5.5 MHz | 19.5 MHz (ff_hot) | notch |
| IIP3, tones at 2.000 and 2.050 GHz | at least -12 dBm | -6.1 dBm | -10.8 dBm (ss_hot) | iip3 |
| Power at 1.8 V, 27 C, tt | at most 22 mW | 13.4 mW | | conversion |
| S11, 1.95 to 2.1 GHz (stretch) | at most -10 dB | -15.6 dB | -10.1 dB (ff_hot) | sparam |
| Largest S11, 0.1 to 10 GHz | below 0 dB | -0.045 dB | -0.042 dB (ss_hot) | sparam |
| Quad current a side | 1.7 to 2.3 mA | 2.05 mA | 1.95 and 2.16 mA | conversion |
| B with the LO stopped | at least 0.35 V | 0.54 V | 0.49 V (ff_cold) | notch |

The largest S11 lies at 10 GHz, where the input is nearly a pure reactance (the Lg coil), so it sits just below 0 dB at every corner. The input resistance stays positive.

The committed trim codes, found by `make trim` at 27 C, are:

| Trim twin | Code | Residual image at the IF |
|---|---|---|
| tt | 0101 | -33.5 dB |
| ss (process, passives and 1.62 V of ss_cold and ss_hot) | 1101 | -20.1 dB |
| ff (process, passives and 1.98 V of ff_cold and ff_hot) | 0010 | -24.7 dB |

The mismatch row (8 fixed-seed samples at tt) uses the committed tt code for every sample. It does not trim each sample again.

## Ports

| Port | Use |
|---|---|
| rf_p, rf_n | RF input, driven through 50 ohm a side in antiphase. The transconductor blocks DC. |
| lo_p, lo_n | LO input, a square of 1 V peak-to-peak a side with 50 ps edges through 50 ohm. Each source starts at its mean. |
| if_p, if_n | IF output, loaded in every bench by an nfet_01v8 source follower a side on its own supply |
| trim0 to trim3 | C1 code, trim3 the most significant. A 1 is vdd. |
| iref | 100 uA reference current sunk into the macro |
| vdd, vss | 1.62 to 1.98 V supply and ground |

## Blocks

| Block | Source | Contents |
|---|---|---|
| transconductor | xschem/transconductor.sch | two 100 um nfet_01v8 at 3.5 mA a side, DC-blocking MIMs, res_high_po gate bias from vg, Cex for the match |
| notch | xschem/notch.sch | C2, 1.10 pF a side |
| c1_bank | xschem/c1_bank.sch | R1 (8 ohm res_generic_po), a fixed 1.16 pF MIM and four binary units, each two MIMs in series with an nfet_01v8 between them whose terminals are held at vss |
| quad | xschem/quad.sch | four 200 um nfet_01v8 switches, 1.5 mA PMOS bleeders into B, res_high_po loads near 192 ohm, IF shunt MIMs |
| bias | xschem/bias.sch | iref mirrors, replica legs for vg, vbleed and vlo, LO coupling MIMs and gate resistors |
| core | spice/core.spice | the five cells and the estimated wire loads (spice/wireload.spice) |
| macro | spice/chipnotchmixer.spice | the core and eight coils (spice/coil.spice, Q = 10 at 1.5 GHz): Lg 14 nH, Ls 0.39 nH, L1 = L2 = 14 nH a side |

## Tools

You need the machine's EDA tools: ngspice, xschem, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the project's sign-off command. Python 3 needs numpy, scipy, scikit-rf, matplotlib and pytest. `.ci/run` checks the tools and installs the Python packages.

`signoff run` judges every row at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the case today: the drawn core, the model and its rows, the sweeps, the yield record, the crossings run and the datasheet are not built yet.

## Use

Run the whole mixer at 1.8 V, 27 C and tt, and print gain, image rejection and power:

```
make typ
```

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in signoff/, then the open items):

```
make test
```

Find the trim code of one trim twin and write it into trim/codes.spice with its log in trim/:

```
make trim CORNER=ss
```

Run one trim twin at a time, because every `signoff sim` run empties its own build folder.

## Documents

doc/design_review.rst holds the design review table with the test or run that covers each finding. doc/failures.rst holds each design failure with its cause and fix.
