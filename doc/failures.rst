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

Null depth falling away from the balanced code
----------------------------------------------

With one R1 for every code, the branch resistance balanced the coil loss only
near code 3 or 4. At the codes that the twins used the null was 44 dB (tt),
33 dB (ss) and 36 to 41 dB (ff) below the RF response, so the least-IF search
traded position for depth and kept the fast twin on code 2 with the notch at
1495 MHz at ff_hot.

Cause: the exact null needs a branch resistance of about
2 R_coil sqrt(1 - C2/C1), which rises about 2.5 times across the codes in use,
while R1 stayed fixed.

Fix: each bank unit got a res_high_po in series with its plates and switch,
sized so that every unit has the same RC. The branch resistance is then
R1 + RC C_on / C1^2, which follows the square root closely from code 2 up, and
R1 shrank to the 0.5 ohm of the A and B straps. ``make sweeps`` on the
schematic, before the core was drawn (CF1 22.4 um), showed the null 37 to 76 dB
deep at the codes in use, against 29 to 78 dB over codes 2 to
13, and the trimmed notch moved to within 15.5 MHz at every corner (schematic,
committed codes 0100, 1001, 0010).

The aim of a null within 6 dB of its best over codes 2 to 13 is met at ss_hot
(4 dB) and ff_cold (0 dB) and missed at ff_hot (9 dB), ss_cold (13 dB) and tt
(16 dB). In each miss the best is one code where the balance happens to be
exact and the 0.5 MHz grid reads 66 to 78 dB, while the code in use still reads
44 dB or more, so the least-IF search picks by position. On the extracted core
with the committed codes the null is 40 to 47 dB deep at the codes in use, within
6 dB of the best of codes 2 to 13 at tt (5.2 dB), ff_cold and ff_hot (0 dB), and
7 and 15 dB short of it at ss_cold and ss_hot, where one far code balances
exactly (``make sweeps``).

Fast twin out of range once M is drawn
--------------------------------------

The wire-load estimate put 50 fF at M. Drawn, M carries C2's top plate and a
short strap, about 5 fF, and with that the fast twin's code 0 sat at 1509 to
1522 MHz. The 4.2% plate-to-plate capacitance that Magic adds to every MIM
would have hidden the shortfall on the extracted core.

Fix: the estimate at M is 5 fF, the bank units are 1, 2, 4 and 8 plates of
7.7 um a side and CF1 is 22.4 um. ``make sweeps`` runs every code with and
without the MIMs grown by 4.2%. Without, the fast twin lands on code 2 and the
slow one on code 9 or 10. With, they land on 3 and 12 or 13 (notch bench AC, least image
response at 1.475 GHz). The trim search now fails when the least IF lies on
code 0 or 15.

The zero equation sets the price. The MIM corners and the extracted parasitics
need C1 to move the zero over a ratio of 1.33 in C2, and two spare codes at each
end leave the steps near C1 = C2 at about 50 MHz. The fast twin therefore lands
between codes, and the trimmed notch there stays 14 to 16 MHz off.

Notch target of 12 MHz at the fast corners
------------------------------------------

The notch row is 25 MHz. The aim before drawing was 12 MHz at every corner,
and three sizings of the bank were tried against it. Each was a scratch run
of the notch network outside the project's benches (AC at all 16 codes at the
five corners and at the 27 C twins, with the MIMs as drawn and grown by 4.2%,
code taken by the least response at 1.475 GHz).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes tried
     - Worst offset after trim
   * - 1
     - unit plate 7.7 um, CF1 from 22.25 to 22.5 um
     - 15 MHz at CF1 = 22.4 um, up to 29 MHz at the others
   * - 2
     - unit plate 7.55 um, CF1 from 22.4 to 22.6 um
     - 15 MHz at CF1 = 22.5 um
   * - 3
     - unit resistor length 1.9 to 2.7 um at CF1 = 22.4 um
     - 16 MHz at both ends, since the length moves the null depth but not its position

The 50 MHz step at the fast end and the 31 MHz that the MIM parasitics move
the zero leave at best about 10 MHz either way, and the spread between -40 and
105 C adds 3 MHz. The design kept a 7.7 um plate. On the schematic the best
figure was 15.5 MHz at ff_hot with CF1 = 22.4 um. The extracted core then moved
the zero by 35 MHz rather than 31, and CF1 became 22.62 um to split the two
views (see below), so the best figures are now 19 MHz at ff_hot on the
extracted core and 17.5 MHz at ff_cold on the schematic, against the 25 MHz
row.

R1 simulated without its heads
------------------------------

R1 was res_generic_po, 12 um wide. The kit's model of that device has no head
term, so about 4.3 ohm of poly contacts a head were missing from simulation and
R1 would have been 17 to 19 ohm on silicon against 8 ohm simulated.

Fix: R1 and R2, the A and B straps of the bank, are res_generic_m4, and the M
strap and the C2 return are res_generic_m4 and res_generic_m3. Magic extracts
these as devices, so they stay in the capacitance-only netlist. The unit
resistors are res_high_po, whose model carries its heads.

IIP3 of -10.8 dBm at ss_hot
---------------------------

The fundamental grew only 0.92 dB per dB at the upper level of the iip3 bench.

Cause: at ss_hot, 1.62 V, the load drop left the IF at 1.14 V while B ran at
0.86 V, so an on switch had 0.28 V across it against about 0.38 V of overdrive
at the LO peak and sat in triode.

Fix: R0 in the vlo replica went from 42 to 36 um, which lowers vlo and B by
about 60 mV. B with the LO stopped stays at 0.42 V or more (notch_headroom).
A lower R0 cost S11 in the AC benches, whose transconductor then sits near
triode, so it went no further.

Gain of 9.7 dB at ff_hot after the vlo change
---------------------------------------------

Lower B cost the fast hot corner about 0.3 dB and left 1.7 dB of margin.
Raising the transconductor current to 4.5 mA gained only 0.5 dB, and moving
the input match toward the fast corner (Lg of 12 to 13 nH with a larger Cex)
lost S11 at ss_cold.

Fix: the transconductor was widened to 140 um with Cex reduced to keep the
match, and the bleeders to 1.4 mA so that the quad keeps 2 mA. The gain at
ff_hot rose to 11.3 dB.

Quad current of 2.47 mA at the fast, high-resistance crossing
-------------------------------------------------------------

``make crossings`` read 2.47 mA a side at ff transistors with high resistors
and capacitors, against the 2.3 mA of the quad_current row.

Cause: high resistors raise vlo through R0 and high capacitors raise the LO
swing at the gates, so B and A ran 0.1 V higher than at ff_hot, and the
0.15 um transconductor carried 0.4 mA more through its channel-length
modulation. The quad current is the difference of that and the bleeders, so
the whole error reached the switches.

Fix: the transconductor is 168 um at L = 0.18 um with Cex of 0.25 pF, and its
replica finger follows. The crossing now reads 2.20 mA, the five corners read
1.89 to 2.19 mA, and the gain at ff_hot rose to 11.9 dB.

Fast twin trimmed 37 MHz low on the extracted core
--------------------------------------------------

The first trim on the extracted core kept code 0010 for the fast twin, and the
notch bench read 1438.5 MHz at ff_cold and 1437 MHz at ff_hot, against the
25 MHz row.

Cause: Magic adds 4.4 to 6% beside every MIM, a little more on the 7.7 um
plates than on CF1 and C2, and the strap capacitance at M is 2.5 fF. At the
fast end one code moves the notch by about 50 MHz, and the extracted fast twin
fell between code 2 (1438.5 MHz) and code 3 (1489.5 MHz). The least-IF search
weighed code 2's deeper null against code 3's closer one and kept code 2 by
1.1 dB. Raising R1 from 0.4 to 0.7 ohm did not change the pick.

Fix: CF1 went from 22.4 to 22.62 um, which raises every notch by about 20 MHz.
On the extracted core the fast twin keeps code 2 with the notch 16.5 to 19 MHz
low, and on the schematic, which has none of Magic's MIM capacitance, it keeps
code 2 with the notch 14.5 to 17.5 MHz high (``make sweeps``). That split is
the best that a 50 MHz step allows for the two views together.

S11 of -7.5 dB at ss_cold on the extracted core
-----------------------------------------------

The drawn gate nets carry about 120 fF of wiring each, which lowered the input
match of every corner. The extracted S11 was -7.5 dB at ss_cold and -9.1 dB at
tt against the -10 dB stretch row.

Fix: Cex went from 11 to 9.4 um, which leaves every corner at -10.4 dB or
better on the extracted core.

Transconductor drain left open in the drawn core
------------------------------------------------

After the Cex change the transconductor cell shrank, while layout/core.tcl
still held the old positions of its pins as numbers. The A lead missed one
drain segment a side. The notch bench then read B at the supply and 225 MHz of
offset, because ``signoff sim`` simulates the extraction without running LVS.

Fix: core.tcl reads the transconductor's and the bank's pin positions from the
drawn leaves, and every layout change is followed by
``signoff run signoff/chipnotchmixer_core.toml --only drc,lvs`` before a
figure is taken from the extracted core.

Model image rejection 4 to 8 dB away from the transistors
---------------------------------------------------------

The first model (the notch network with the quad at its held-pair admittance)
gave image rejection that tracks the notch bench, and the notch bench already
differs from the conversion transients by -7.6 to +3.8 dB across the corners
(``make sweeps`` against the conversion row). Fourier analysis of the image
transient at tt shows why. B carries 0.43 mV at 2.025 GHz for 0.35 mV at
1.475 GHz, because the common-mode ripple at twice the LO (43 mV at B, 38 mV at
A) moves the transconductor's bias and converts the image at A to the RF
frequency, where the notch does not stop it. The two paths reach the IF with
comparable size, so their phases decide the image rejection.

The attempts, each run with ``benches/model.py`` at the five corners on the
extracted core against the conversion transients of the same netlist:

1. The transconductor's curvature from a grid of drain and source levels, and
   the ripple from the quasi-static B level with the gates held at each LO
   phase. The ripple came out 1.44 times too large and 12 degrees late, and
   the error reached 4.6 dB at ss_hot.
2. The ripple by harmonic balance of B, with the quad's current against B and
   the LO phase as a table and the network's admittance at every LO harmonic.
   It matched the transient within 5% and 8 degrees at every node, but the
   error stayed at 3.8 to 6.2 dB at two corners. A slip was found on the way:
   the quad's B admittance still held the C1 branch (2.3 pF instead of
   0.75 pF).
3. Sidebands 2 LO apart solved together (two below the tone, one above), with
   the quad's B admittance at each LO phase. Every sideband at B then matched
   the transient, but the model read 3 to 5 dB less image rejection at every
   corner. Driving B alone in a transient at 1.475 and at 2.025 GHz showed
   that the quad's steering, simulated with the IF pins held, gave the right
   IF for the upper sideband and an IF 32 degrees off for the lower one.

Cause: the IF voltage acts back on B through the switches, and the image and
RF sidebands see different networks at B, so a quad that only steers B to the
IF misses a term that differs between them.

Fix: the quad is a two-port between B and the IF in the model, with its
forward and backward admittances and the IF's own admittance taken at each LO
phase with B at its running level. With that, the model agrees with the
transistors within 1.3 dB of image rejection and 0.4 dB of gain at every
corner (``make model`` at each corner, runs/model.csv). A fit of the bank
that drifted to 19% error at ff_hot was mended on the way by starting the fit
from the bank's own code-0 and unit steps.

Image current closing through the integrator's ground
------------------------------------------------------

With the ground network of the drawn core put back into the extracted core
(the straps record's method: the squares and cuts of every ground segment
between the blocks' ties and the pins, each device's vss terminal on its
block's tie) and only the top vss pin tied, the notch bench read 1440.5 MHz at
tt (34.5 MHz off) and 1452 MHz at ss_hot, and the conversion bench read 21.1 dB
of image rejection and 16.7 dB of gain at tt, 21.1 dB and 17.3 dB at ss_hot.
Tying only the bottom pin gave the same.

Cause: C2P sat at the top edge and C2N at the bottom edge, and their returns
met only through the notch's 1.2 um metal3 spine (252 squares) and a single
via2 on its tap, about 12 ohm from one return to the other. The image current
is differential, so it closed through that spine unless the integrator's
ground joined both pins.

Fix: C2P and C2N sit back to back on the centre line, their bottom plates
joined by RRP and RRN (res_generic_m3, 23.2 um wide, 2 mohm each) across a vss
strip between them, so the image current closes within 5 um. Each M strap runs
from its top plate to the coil pin at the edge as res_generic_m5 (10 by 91 um,
0.26 ohm), which raises the balance resistance that the null needs; R1 grew
from 17 to 50 um (0.4 to 1.2 ohm) as it crosses the M channel, which holds the
null 45 dB deep at tt on code 5. The M strap's capacitance moved the notch up
about 18 MHz at tt with C2 at 23.1 um, so C2 is 23.2 um, which puts every twin
back on its code (notch bench AC on the extracted core: tt code 5 at
1479.5 MHz, ss_cold and ss_hot code 11 at 1479.5 and 1474 MHz, ff_cold and
ff_hot code 2 at 1470 and 1469.5 MHz). The core has a ground ring of metal1
and metal2 with vss pins on all four edges. The straps record gives the
figures with each pin tied alone.

Quad current lifted by the core's ground
----------------------------------------

In the same run on the landed layout the quad current read 2.50 mA at tt and
2.53 mA at ss_hot, against the 2.3 mA ceiling, and the power 14.5 mW.

Cause: the bias returned its 0.4 mA to the one tied pin through the notch
spine and 1 um runners, about 10 mV, and the vg replica's source sat on that
ground while the transconductor's sources return through Ls to the bench
ground. The transconductor's 40 mS turns each mV of offset into about 40 uA a
side, all of which the quad carries.

Fix: the vg replica (MR, RN) is drawn beside the transconductor with MR's
source on the vss pin between the s pins, where Ls returns, and the bias ties
to a spoke of the ground ring. With any one pin tied the quad current stays
within 0.03 mA of its value on the ideal ground (straps record). A resistance
in series with the tied pin still lifts the whole core's ground above the Ls
return, so the datasheet's largest ground resistance is set by this current.

Antenna ratio of 603 on trim0
-----------------------------

``make antenna`` on the landed core found one violation: the unit-0 switch gate
of the n bank on metal3, ratio 603 against 400, the long trim0 riser counted
against a 3 by 0.15 um gate. After the redraw it found MR's gate on metal3,
ratio 533, once the vg line looped round the transconductor on metal3.

Fix: each bank unit reaches its trim rail over a metal4 jumper beside its
gate, and MR reaches the vg line over a metal4 hop beside its gate, so no long
metal3 or metal2 line meets a gate before metal4 is drawn. ``make antenna``
now finds no violation.

M strap capacitance missing from the extraction
-----------------------------------------------

The extracted core carries about 1 fF at m_p where the drawn M strap has
about 14 fF.

Cause: Magic's sky130 technology extracts the body of a kit metal resistor
onto a floating net, so the capacitance of the 91 um res_generic_m5 body
(12.8 fF a side, from the kit's area and edge values) reaches neither M nor the
top plate, and nor do R1's 4.5 fF. The capacitance-only extraction keeps the
resistance, which the null depth needs, at the cost of this capacitance, which
the notch position needs.

Fix at the time: none in the layout, because a plain-metal strap would lose
the resistance instead. The straps record put the bodies' capacitance back, half
at each terminal, beside the extracted figures. That did not hold at the fast
corners, as the next entry records, and its fix replaced this one.

Fast notch 28.5 MHz low with the resistor bodies on their nets
--------------------------------------------------------------

The notch_bodies bench (``signoff sim signoff/chipnotchmixer.toml
notch_bodies``, extracted core) joins each floating resistor body to its
resistor and runs the notch bench. With the fast code 0010 it put the null
28.5 MHz below 1.475 GHz at ff_cold and ff_hot, against 25 MHz, where the
notch row on the same extraction read 5 and 5.5 MHz. tt read 10 MHz and
ss_cold and ss_hot 6.5 and 12 MHz.

Cause: each 91 um M strap (res_generic_m5) left 13.0 fF to vss and 2.6 fF to
R1's body on a net that only capacitors touched, so 15.9 fF a side of the die's
capacitance at M was missing from the netlist that the codes were trimmed on.
At the fast end of the bank, where C1 comes close to C2, the codes step 69 MHz
from 0001 to 0010 and 45 MHz from 0010 to 0011, so 0010 and 0011 straddled
1.475 GHz at -28.5 and +16 MHz, and the least-IF search kept the deeper null
of 0010. The straps record already held the shifted figures, but no row
judged them.

Fix: the capacitance now lands on nets of the extraction.

- RM is 10 by 69 um of res_generic_m5 over a 12 um metal4 shield tied to its
  C2 top plate, so its body couples 54 fF to its own resistor and the shield
  carries the capacitance to the substrate. Plain metal5 carries M on to the
  pin, and the A run crosses under that plain part, so the A to M coupling
  (7.8 fF) is between real nets.
- R1 is 1 by 24.7 um (the same 1.165 ohm at tt) over a metal3 shield on A,
  beside CF1, with a plain metal3 and metal4 run 8 um wide from the A sheet.
  R2 is 2 by 4.25 um.
- What a floating body still hides, C_o^2 / (C_o + C_t), is 0.41 fF at most
  (the body_float row, under 1 fF), and the notch bench with and without the
  bodies joined agrees within 1 MHz at every corner.

A 30 um shield left 2.7 fF of the body to vss, against 4.9 fF with 12 um, but
moved the tt notch 9.5 MHz further down with its own capacitance, and the
body's coupling to its shield already carries the rest to the resistor, so the
12 um shield was kept. C2 stays at 23.2 um. The
larger capacitance at M moves the codes up by one at tt and the fast twin and
by two at the slow one. ``make trim`` now keeps tt 0110, ss 1101 and ff 0011,
which put the notch 2.5, 4.5, 1, 6.5 and 4.5 MHz from 1.475 GHz at tt,
ss_cold, ss_hot, ff_cold and ff_hot (notch bench, extracted), and 2, 4, 1, 5.5
and 3.5 MHz with the bodies joined. The fast twin now sits on code 3, where
the steps below and above are 47.5 and 38.5 MHz (``make sweeps``). ``make
leads`` trims each twin again with 0, 1.5 and 3 fF on each m pin, trimmed at
1.62 and at 1.98 V, and reads the notch at -40, 27 and 105 C at both supplies:
every case lies within 9 MHz of 1.475 GHz (runs/leads.csv).

Model 4.8 dB from the transistors at ff_hot with A under the M strap
--------------------------------------------------------------------

Once A ran under the plain M strap, ``make corners`` read the model's image
rejection 4.76 dB above the transistors' at ff_hot (44.34 against 39.57 dB),
against the 3 dB of the model_agreement row, and put the model's null 5 to
10 MHz below the notch bench at every corner.

Cause: the model took each pin's own admittance as a load to ground, so the
7.8 fF between A and M (the held-pair pin matrix at ff_hot reads -8.8 fF
between them at 1.475 GHz) loaded both nodes. Across L1 it raises L1's
effective inductance instead.

Fix: the model fits the A to M term of the pin matrix as a branch across L1
and takes it out of the loads at A and M. ``make model CORNER=ff_hot`` then
read 39.45 against 39.57 dB (0.12 dB) and a null 3.9 MHz off against the
notch bench's 4.5 MHz.

Unequal p and n capacitance of lo, gate and b
---------------------------------------------

On the landed core lo_p and lo_n had 21.9 and 28.4 fF to vss and gate_p and
gate_n 45.8 and 41.0 fF. After the bias and the LO coupling moved to the
centre line, b_p and b_n still differed by 2.2% to vss, because the bias has
vdd along its top edge and vss along its bottom edge, so each B lead saw a
different supply.

Fix: the LO coupling stacks each side's caps above and below the centre line
with both pins side by side on the right edge, the gate lines of the quad are
mirror images with p and n exchanged and join on metal5, and the B leads pass
a vss line beside the bias on the p side and a vdd line on the n side. On the
extracted core (``make pairs``) every pair agrees within 2% or 1 fF, to vss
and in total:

======  ========  ========  ========  ========
Pair    p to vss  n to vss  p total   n total
        (fF)      (fF)      (fF)      (fF)
======  ========  ========  ========  ========
lo      39.97     39.97     135.48    135.48
gate    34.51     34.69     176.97    177.31
a       38.00     37.79     92.64     92.82
b       76.00     75.08     228.33    229.04
if      42.78     42.06     163.52    162.21
g       19.12     19.13     99.93     99.92
s       16.03     15.34     94.02     92.97
======  ========  ========  ========  ========

The first redraw left a 1.88 fF (2.05%) apart in total, because the
transconductor's drain bus started over each side's first segment, which is a
p segment at the row's end and an n segment one pitch in, so a_p carried one
pitch more bus beside its source bus and over the substrate. Both drain buses
now start over the row's first segment, which gives the table above.

Fill block over the whole core tripping Magic's rules
------------------------------------------------------

With Magic's fillblock painted over the whole outline, signoff's Magic DRC
read via and metal2 errors in bank unit 2 (met2.5, via.5a) once the bank moved
by a fraction of a via pitch. Painting the per-layer obstruction types
(obsm3 to obsm5) instead erased the metal under them, and LVS lost vdd, vdd_if
and vss.

Cause: Magic reads each fill-block layer of the GDS back as an obstruction type
on its metal's plane, cut out of that metal. Where it touches the metal round a
via, the via rules see the obstruction in the enclosure.

Fix: layout/fillblock.py draws the block from the written GDS, clear of the
metal of the same layer by 0.5 um (0.6 um on metal3 and metal4, 2 um on
metal5) and without slivers, as a cell of its own, and Magic writes the core
again with that cell in it. A GDS rewritten by KLayout itself lost its ports in
Magic's LEF, which listed every probe label as a pin. DRC, LVS and the LEF
check pass, and the block covers 65 to 84% of the core on each metal.

IF buffer tails at 0.12 V at ss_cold
------------------------------------

The bench's IF buffer had ideal 500 uA sinks under its source followers, and
their outputs fell to 0.12 V at ss_cold, where no transistor tail would still
be saturated. A next stage would never see such a load.

Fix: each follower is fed by an nfet_01v8 tail (L = 0.5 um, W = 180 um) that
mirrors a 100 uA bench reference at five times its width, and the followers
were widened from 10 to 80 um for headroom. A first sizing (40 um followers,
90 um tails) left the tail only 76 mV above saturation at ss_hot with the LO
running. As built, the tails carry 472 to 517 uA a side and sit 191 mV above
saturation at ss_cold and 161 mV at ss_hot with the LO running. Gain and
image rejection moved by less than 0.03 dB at tt and ss_cold (conversion
bench, ``signoff sim`` with ``--samples 0``, extracted core).

Bank switch level read as the mean of a decaying transient
----------------------------------------------------------

The bank_switch_level figure was the mean of the switch terminals over the
whole 40 ns window, while the off unit's hold nodes were still decaying (82 mV
at 12 to 16 ns, 3 mV at 48 to 52 ns). The row says a DC level.

Fix: the figure is the terminal farthest from vss over the last 4 ns of the
window, and a second figure (bank_switch_drift_mv) gives how far the
terminals still move. At tt it reads 3.3 mV against 27.7 mV before, and at
ss_cold 8.2 mV against 40.5 mV.

Settling post that raised on its own limit
------------------------------------------

The settling measurement held a 10 mV limit of its own and raised when a run
passed it, so an unsettled run lost every figure of its bench instead of
failing its settling row.

Fix: the measurement prints the drift and leaves the judgement to the rows
(settling and settling_b for the conversion bench, settling_iip3 and
settling_iip3_b for the two-tone bench).

IIP3 levels typed in three places
---------------------------------

The two-tone levels were written in the deck's alterparam lines, in the tone
include and in the post's --levels option, and nothing compared them. Test
raw files at -30 and -20 dBm read with --levels -30,-25 gave -14.0 dBm for a
true -11.5 dBm, with exit 0.

Fix: each two-tone deck reads every tone's amplitude back from its source
after the reset and echoes the level with the raw file it writes, and the
posts take the levels from the run's log. A raw file without a level, or a
level without a file, is refused.

Trim codes written as decimal and printed as binary
---------------------------------------------------

trim/codes.spice held decimal codes while ``make trim`` printed binary, and no
reader checked the range. A code written as 1011 trimmed silently to 0011,
and 21 to 0101.

Fix: the file holds four binary digits, trim3 first, as ``make trim`` prints
them. The SPICE fixture stops the run with an error that names the file on a
code that is not four binary digits, and every Python reader checks the same
and names the file (tests/test_codes.py). ngspice drops trailing letters and
leading zeros, so a decimal 10 or 11 in the file passes the SPICE check; the
Python readers, which the model bench runs at every corner, catch it.

S11 read with the LO stopped
----------------------------

The sparam bench read S11 and the input stability row with the LO sources at
their mean, so all four switches sat near threshold at vlo. A then ran at
0.39 V against 0.66 V with the LO running, and the transconductor's gm was
34 mS against 37 mS, so the row judged an operating point that the mixer
never has.

Fix: the bench places the core with its coils and holds one switch pair on
through the test pins gate_p and gate_n. A 20 ns transient with the LO
running first gives B's running level (b_running_v, the mean over 14 LO
cycles) and the gate trough. Pair n is then held at the trough, and a DC
sweep of pair p finds the gate level that puts B at its running level (1.60 V
at tt, 1.49 to 1.70 V over the corners) before the AC sweep. The deck's coils
must equal the macro's, and the post fails if they differ. On the design as it
stood, ``signoff sim signoff/chipnotchmixer.toml sparam --samples 0`` on the
extracted core read:

Corner    S11, LO stopped (dB)        S11, running bias (dB)
tt        -12.40                      -11.92
ss_cold   -10.43                      -9.89
ss_hot    -11.49                      -10.98
ff_cold   -12.90                      -12.54
ff_hot    -13.00                      -12.79

The running bias reads 0.4 to 0.5 dB worse and misses the S11 row at ss_cold.

Gate bias resistor loading the RF input
---------------------------------------

The transconductor's gates were biased from vg through 740 ohm of res_high_po,
sized for a 2 ns bench settling. In parallel with the gate that resistor took
about 45 ohm of the differential input's real part, 2.4 dB of gain and 2 dB of
noise figure. The held-pair .noise run at tt on the extracted core read a spot
noise figure at B of 3.91 dB with it and 2.00 dB with 20 kohm.

Raising the resistor alone made the input resistance negative between 0.25 and
0.65 GHz at every corner. With 20 kohm and the match unchanged (Lg 14 nH, Ls
0.39 nH, Cex 9.4 um), the sparam decks of the run above, rerun in ngspice with
the resistor edited in the extracted netlist, read a largest S11 of +0.067 dB
at tt and +0.134 dB at ff_cold, where the input was -76 - j984 ohm at
0.55 GHz. The bench with the LO stopped read +0.077 and +0.127 dB. At
ff_cold the largest S11 rose with the resistor as follows:

Gate resistor   Largest S11 (dB)
740 ohm         -0.058 (at 10 GHz)
3.0 kohm        -0.027
5.0 kohm        +0.049
10 kohm         +0.105
20 kohm         +0.134

Cause: below the notch network's first resonance (near 0.8 GHz) the load at A
is inductive, because L1 and L2 run into the low impedance of B. Cgd then gives
the gate a negative conductance, which the 740 ohm resistor had hidden. A shunt
at the gate damps as the square of the gate reactance, and that square is only
about 8 times larger at 0.55 GHz than at 2.025 GHz, so no resistor size buys
both the damping and a light load. The common-mode input (both sources in phase) shows
the same negative resistance, so neutralizing Cgd with cross-coupled
capacitors, which helps only the differential mode, was not kept.

Fix: Rb is 10 kohm (0.35 by 9.3 um of res_high_po, drawn beside the row with
its vg heads joined on the centre line). It adds under 2 ohm to the input's
real part at 2.025 GHz and still lifts the least input resistance at ff_cold
from -16 to +16 ohm, so 20 kohm would leave less margin. Cex went from 9.4 to
15 um (0.46 pF, moved to the corner above the row's right end), which lowers
the negative conductance's weight against the gate reactance, and the match
was re-centred with Lg at 10.6 nH and Ls at 1.08 nH. The transconductor row
also got a shorted one-finger dummy at each end. The cell keeps its outline
and pin spans.

The price is Q_in, and with it the noise figure goal of 3.2 dB at tt is not
met. Copies of the tt model bench's block simulations, rerun with the sizes
edited in the extracted netlist, and the sparam decks at the five corners
(held pair, same method) gave:

Rb        Cex      Lg       Ls       Worst S11 (dB)   Least input R     Model NF, tt
20 kohm   9.4 um   14.3 nH  0.67 nH  -9.7             -82 ohm           2.56 dB
2.6 kohm  9.4 um   14 nH    0.55 nH  -10.3            +42 ohm           3.00 dB
10 kohm   14 um    11.1 nH  0.97 nH  -11.5            +4 ohm            3.37 dB
10 kohm   15 um    10.6 nH  1.08 nH  -11.9            +16 ohm           3.63 dB
10 kohm   16 um    10 nH    1.1 nH   -11.8            +20 ohm           3.83 dB

The least input resistance is differential, over 0.1 to 10 GHz, at the worst
corner (ff_cold). The last two rows are the drawn core as extracted. The design
keeps 10 kohm with Cex 15 um. Only a resistor near 2.6 kohm reaches the noise
goal with a positive input resistance, at the cost of the 10 kohm bias and of
IIP3 (-10.5 dBm at ss_hot in the same kind of copy, against -12 dBm).

LO gate resistors sized by a bench's settling
---------------------------------------------

RGP and RGN were 950 ohm (1.41 by 2.9 um), chosen for a 2 ns time constant
with the 2.1 pF of LO coupling. An AC run of the LO path at tt on the
extracted core (LO sources driven at 1 V differential EMF through 50 ohm, the
gates at vlo) read:

RG              Gate swing, 1.75 GHz    Transfer at 25 MHz    Gate noise, 275 MHz
950 ohm         -2.45 dB                0.31                  1.54 nV/rtHz
3.8 kohm        -2.24 dB                0.69                  1.19 nV/rtHz
10 kohm         -2.19 dB                0.78                  1.10 nV/rtHz
20 kohm         -2.18 dB                0.80                  1.07 nV/rtHz

The swing against the coupling and the switches' gate capacitance is about
-2.18 dB with no resistor. 950 ohm cost 0.27 dB of it and put the high-pass
corner near 60 MHz.

Fix: RG is 3.8 kohm, 0.35 by 2.9 um of res_high_po in the place of the old
device, because a longer one does not fit between the gate lines. It costs
0.06 dB of swing, puts the corner near 15 MHz and leaves the gate noise at the
IF within 11% of its figure with 20 kohm. The gate time constant is now about
8 ns, and the settling rows still hold (below).

The input and LO changes at every corner
----------------------------------------

Every figure is from the extracted core with the committed trim codes.
Before: the records of ``make corners`` (runs/signoff_chipnotchmixer.csv and
runs/model.csv), of which the tt conversion, the ss_hot iip3 and every S11
with the LO stopped were run again here and matched, and the running-bias S11
of the first entry above. After: ``signoff sim signoff/chipnotchmixer.toml
BENCH --samples 0`` for the conversion, iip3, notch, sparam and model benches,
with the old sparam deck run once more for the S11 with the LO stopped.

Corner    Gain (dB)       IIP3 (dBm)      S11, LO          S11, running      NF estimate
                                          stopped (dB)     bias (dB)         (dB)
tt        17.87 / 15.97   -7.22 / -5.00   -12.40 / -16.67  -11.92 / -17.24   4.28 / 3.63
ss_cold   19.95 / 17.52   -8.35 / -4.96   -10.43 / -12.45  -9.89 / -12.78    4.04 / 3.59
ss_hot    19.05 / 16.74   -9.57 / -6.26   -11.49 / -11.48  -10.98 / -11.94   4.42 / 4.29
ff_cold   15.94 / 14.12   -7.86 / -6.58   -12.90 / -13.07  -12.54 / -12.35   4.38 / 3.47
ff_hot    13.31 / 12.25   -5.68 / -4.87   -13.00 / -13.01  -12.79 / -12.77   5.05 / 4.51

Each cell reads before / after. The noise figure is the model's estimate from
.noise with each switch pair held on. The other rows after the change:

Corner    IR (dB)    Notch     Quad        Gate drift  B drift      B, LO        Model IR
                     (MHz)     (mA)        (mV)        (mV)         stopped (V)  error (dB)
tt        38.43      3.5       2.02        4.45        0.87         0.475        1.69
ss_cold   39.51      2.5       1.95        3.54        1.43         0.479        1.67
ss_hot    39.00      8.5       2.11        3.93        1.02         0.530        0.11
ff_cold   35.59      16.5      1.92        4.98        0.33         0.418        1.02
ff_hot    37.39      19        2.06        5.29        0.25         0.473        0.96

Power at tt is 12.79 mW. The largest S11 from 0.1 to 10 GHz is -0.027 dB at
ff_cold with the running bias and -0.019 dB with the LO stopped. The notch
did not move, so the committed trim codes still hold. The drift rows are the
conversion bench's settle_gate_mv and settle_b_mv, which were 3.4 to 5.3 mV
and 1.3 to 3.6 mV before.
