Design failures
===============

Each failure met while designing the macro is kept here with its cause and fix.
Figures come from ``signoff sim`` runs of one bench at one corner on the
schematic, unless a note says otherwise.

Conversion gain of -0.7 dB on the first whole-mixer run
-------------------------------------------------------

The first integration (4.6 nH notch coils, 40 um quad switches) gave -0.7 dB of
conversion gain at tt against a budget near 17 dB, while image rejection was
already 27.7 dB. The differential swing at B was 8 mV for 14 mV at the pins.

Cause: the quad's input resistance R_B was about 70 ohm, because a 40 um switch
at 2 mA sits in strong inversion (1/gm of 68 ohm in a DC sweep of the kit
model). The 4.6 nH notch network has impedances of 20 to 60 ohm at 2 GHz, so
most of the RF current returned to ground through C2 at M. A hand calculation of
the network into R_B gave -15.8 dB at 70 ohm and -5.4 dB at 20 ohm.

Fix: the quad switches were widened to 200 um (R_B near 35 ohm in moderate
inversion), and the notch coils were raised from 4.6 nH to 14 nH with C2, C1
and R1 scaled to keep the null on 1.475 GHz. The gain at tt rose to 13.6 dB.

Thin gain margin at ff_hot
--------------------------

After that fix the gain at ff_hot was 8.05 dB against the 8 dB row. The
transconductance falls at the hot fast corner (37 mS against 47 mS at tt for a
60 um device at 3 mA), and the load resistors are low there.

Fix: the transconductor was widened to 100 um at 3.5 mA a side (bleeders
1.5 mA a side, so the quad still carries 2 mA), Cex was reduced to 0.38 pF, and
the match coils were set to Lg = 14 nH and Ls = 0.39 nH. The gain at ff_hot is
now 10.5 dB, and IIP3 keeps at least 1.2 dB of margin at ss_hot. Raising the
current alone (3.5 mA at 60 um) gained only 0.1 dB.

Fast trim twin landing 25 to 29 MHz high
----------------------------------------

With R1 at 10.6 ohm (0.8 R_coil of a 14 nH coil) the ff trim picked code 0010
and the notch bench read 1500 MHz at ff_cold and 1504 MHz at ff_hot.

Cause: at the low-capacitance corner C1 is close to C2, where the exact null
needs only about 2 R_coil sqrt(1 - C2/C1), near 4.5 ohm. The over-balanced
branch left a shallow null (-19.3 dB residual), and the least-IF search chose
the step above the null by 0.6 dB.

Fix: R1 was reduced to 8 ohm. The ff residual deepened to -24.7 dB, the code
stayed 0010, and the notch moved to 1491 and 1494.5 MHz. The high-capacitance
twin, which needs the most resistance, still trims to a -20.1 dB residual and
keeps 31.9 dB of image rejection at ss_cold.

Notch network with and without R1
---------------------------------

The notch and one C1 bank were run alone in AC (current drive into A, 20 ohm
from B to a 0.7 V source, 50 fF at M, the 14 nH coil model) with the least-IF
rule at 1.475 GHz over all 16 codes, once as drawn and once with R1 shorted.
This was a scratch block run outside the project's benches.

.. list-table::
   :header-rows: 1

   * - Capacitance corner
     - Code, with R1
     - Null, with R1
     - Code, R1 shorted
     - Null, R1 shorted
     - Image depth change without R1
   * - typical
     - 0101
     - 1469.5 MHz
     - 0101
     - 1446.0 MHz
     - 17 dB shallower
   * - high
     - 1101
     - 1468.5 MHz
     - 1110
     - 1459.5 MHz
     - 12 dB shallower
   * - low
     - 0001
     - 1467.5 MHz
     - 0010
     - 1454.0 MHz
     - 12 dB shallower

Without R1 the trimmed null lands 16 to 29 MHz low, as the first design review
predicted, so R1 stays in every bank.

Generated symbols that reordered the ports
------------------------------------------

Plain box symbols written by xschem's make_symbol for notch, c1_bank, quad and
bias listed their pins in another order than the schematics. xschem takes the
port order of a netlist from the symbol, so the core was wired to the wrong
ports, and the trim search found no IF tone.

Fix: the generated symbols were removed, and the netlist step now fails when a
netlist's port order differs from the order of the schematic's pins.
