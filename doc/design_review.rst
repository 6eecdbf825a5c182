Design review
=============

The plan was reviewed against the specification before design work began, and
again later on a second reading. Each finding below is a case worked through the
plan that failed, with the fix that was taken and the test or run that covers it
now. A finding whose test does not exist yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The least-IF trim walks C1 down toward C2 with Q = 10 coils, because the
       lossy notch deepens there, so the trimmed notch lands 20 to 55 MHz low.
     - serious
     - R1 in series with the C1 branch, sized with the bank switches' own
       resistance, cancels the coil loss and restores a true null. R1 ended
       at 8 ohm (0.6 R_coil) to keep the low-capacitance twin balanced.
     - notch row at every corner with the committed codes (CI). The notch
       network with and without R1 is recorded in the failure notes.
   * - 2
     - The first bank step is larger than planned and the low-capacitance
       corner runs out of codes.
     - serious
     - The bank was sized with the lossy, balanced network and the least-IF
       rule, so the low-capacitance twin lands on code 1 or above and the
       high one on 14 or below.
     - trim logs of the three twins (``make trim``), and the 16-code notch
       sweep at every corner (``make sweeps``, sweeps/notch_codes.csv).
   * - 3
     - Image rejection at the high-capacitance corner falls to 18 to 21 dB.
     - serious
     - Balanced null, match sized for IIP3 and S11, budget held at the
       high-capacitance corner.
     - image_rejection at every corner and image_rejection_mismatch (CI).
   * - 4
     - The AC-coupled LO cannot hold one switch pair on, and B sits lower with
       the LO stopped.
     - serious
     - The notch is read at the quad input with the LO stopped. The LO
       coupling sits in the bias block, so the quad's gates are DC ports.
     - notch_headroom row: B with the LO stopped at every corner (CI). The
       model bench holds each pair on through gate_p and gate_n for its
       .noise runs and steps the gates through the LO cycle (CI).
   * - 5
     - The quad current is the difference of two mirrors at unlike drain
       voltages and collapses.
     - serious
     - Replica legs at the working node voltages set the quad current.
     - quad_current row: 1.7 to 2.3 mA a side at every corner (CI), and at
       the crossings (``make crossings``, crossings/record.md).
   * - 6
     - The model leaves out the input network and the node admittances.
     - serious
     - The model holds every element from block simulations of the extracted
       core at the same corner: the input network, the transconductor and its
       curvature, the C1 units, the admittances at A, M and B, and the quad
       as a two-port between B and the IF at each LO phase.
     - model_agreement row at every corner (CI), with the model's gain
       beside the transistors'. Unit tests of the lossless zero and of
       missing or garbled block results.
   * - 7
     - At the matched gain the RF current exceeds the quad current near
       -27 dBm a tone.
     - moderate
     - IIP3 is taken from two levels below the starvation point.
     - iip3 row at every corner, with both slopes printed (CI).
   * - 8
     - A zero-mean PULSE LO starts at a rail and the coupling capacitors start
       0.5 V off.
     - moderate
     - Each LO source starts at its mean, and every transient bench fails unless
       the gate means and B have settled to 10 mV when its window opens.
     - settling and settling_b rows on the conversion bench, and the iip3
       post fails past 10 mV (CI).
   * - 9
     - The largest load drop is at ss_hot, not ss_cold.
     - moderate
     - Headroom and the IF pole are budgeted at the highest R_L.
     - conversion and iip3 rows at ss_hot and ss_cold (CI).
   * - 10
     - Codes keyed to process alone give the crossings the wrong code.
     - moderate
     - Each corner names its trim twin (trim_set).
     - ``make crossings`` trims each crossing at its own twin
       (crossings/record.md).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - With one MIM and one switch a unit, the closed switch sits at the A and B
       level of about 0.7 V, so at ss_cold and 1.62 V it has only about 0.9 V of
       gate drive and its resistance moves severalfold with temperature.
     - serious
     - Each unit is two MIMs in series with the switch between them, and both
       switch terminals are held at vss through res_high_po, so a closed switch
       sees the whole supply.
     - bank_switch_level row: every bank switch terminal stays near vss with
       the LO running, at every corner (CI). A scratch DC run of the 24 um MSB
       switch at ss, 1.62 V gate drive, gave 37 ohm at -40 C and 55 ohm at
       105 C with its terminals at vss, against 561 and 316 ohm with them at
       0.7 V, so the case held for the plan's bank.
   * - 2
     - A capacitance-only extraction leaves out the wire resistance in series
       with C2 and the bank, which raises the R1 that the null needs by about
       2.6 times that resistance, so the extracted image rejection reads several
       dB better than the chip.
     - serious
     - The resistance that the null depends on is drawn as kit metal
       resistors, which the extraction keeps, and R1 and the trim codes are set
       with them on the extracted core. Extraction stays capacitance only.
     - R1, R2, the M strap and the C2 return are kit metal resistors that the
       capacitance-only extraction keeps, and ``make straps`` puts every
       plain-metal strap of the notch path back into the extracted core once
       (layout/straps.rst).

Review of the first cut
-----------------------

The first cut, at the schematic level, was read again before the core was
drawn, together with the plan for the drawn core. These findings continue the
numbering of the specification's design review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 11
     - R1 balances the coil loss only near code 3 or 4, so at the codes the
       twins use the null is 33 to 44 dB deep and the least-IF trim keeps the
       fast twin on code 2 with the notch at 1495 MHz at ff_hot.
     - serious
     - Each bank unit has a res_high_po in series with its plates and switch,
       all units with one RC, so the branch resistance rises with the code as
       the exact null needs.
     - ``make sweeps`` (sweeps/notch_codes.csv and doc/plots/notch_codes.png,
       all 16 codes at the five corners); the notch row at every corner (CI).
   * - 12
     - Gain margin of 2.5 dB at ff_hot and IIP3 margin of 1.2 dB at ss_hot,
       which extraction will eat.
     - moderate
     - vlo lowered for switch headroom, the transconductor made 168 um at
       L = 0.18 um with Cex re-centred, the bleeders reduced to 1.4 mA.
     - conversion_gain and iip3 rows at every corner on the extracted core
       (CI); the schematic margins are in the failure notes.
   * - 13
     - The extracted netlist renumbers devices, so reading the quad current
       from the switches' drain currents voids every conversion run.
     - serious
     - The loads have their own supply port vdd_if. The conversion bench reads
       the quad current as half of that port's current and sums both supplies
       for power.
     - quad_current and power rows on the extracted core (CI).
   * - 14
     - res_generic_po has no head resistance, so the drawn R1 would be 17 to
       19 ohm against 8 ohm simulated, and plain-metal straps in the notch are
       invisible to a capacitance-only extraction.
     - serious
     - R1, R2, the M strap and the C2 return are kit metal resistors that
       Magic extracts as devices, the unit resistors are res_high_po, and the
       balance is sized with them. Every other strap in the notch path is
       printed by the layout scripts.
     - LVS of the core (CI); the one-off strap check ``make straps``, whose
       record is in layout/straps.rst.
   * - 15
     - Drawn M carries about 5 fF, not 50 fF, which takes the fast twin's code
       0 out of range, and Magic's 4.2% on every MIM would hide that.
     - serious
     - The bank is widened (7.7 um plates, CF1 22.4 um) so the fast twin lands
       on code 2 or above and the slow one on 13 or below with and without
       the MIM parasitics. The trim search fails on code 0 or 15.
     - trim logs of the three twins on the extracted core (trim/); ``make
       sweeps`` with the MIMs as drawn and grown by 4.2%; tests of the trim
       pick (tests/test_notch_search.py).
   * - 16
     - Once the core replaces the leaves, the quad's gates are inner nets, so a
       block simulation cannot hold a switch pair on.
     - moderate
     - gate_p and gate_n are core ports.
     - the model bench drives both through the core's pins (model_agreement
       and noise_figure rows, CI).

Review of the drawn core as a hard macro
----------------------------------------

The signed-off core was read again as before tape-out, on the circuit, the
layout and extraction, the image rejection across the RF band, and the user's
commands. These findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 17
     - The C2 returns were the core's only vss pins, 303 um apart and joined
       inside by a 1.2 um metal3 spine, so the differential image current
       closed through the integrator's ground. With one vss pin tied the null
       moved 25 to 35 MHz and image rejection fell to about 21 dB at tt.
     - serious
     - C2p and C2n sit back to back on the centre line with their bottom plates
       joined by RRP and RRN (res_generic_m3), the M straps are res_generic_m5
       devices, and a ground ring carries vss pins on every edge, one between
       the s pins.
     - ``make straps`` (layout/straps.rst): notch and conversion at tt and
       ss_hot with the drawn ground network put back and each vss pin tied
       alone, and the largest series resistance at the pin that keeps the rows.
   * - 18
     - The bleeders' supply came through a 1 um riser, so the quad current
       reached 2.29 mA at ss_hot against the 2.3 mA ceiling.
     - serious
     - vdd and vdd_if straps 10 um wide with via arrays and equal paths to the
       bleeders, the bleeder reference's source on the bleeders' node, and
       decoupling MIMs on both supplies.
     - ``make straps``: the supply networks put back, with the quad current at
       tt and ss_hot and the largest supply resistance that keeps the rows.
   * - 19
     - trim0 broke the kit's antenna rule on metal3 (ratio 603 against 400),
       and the sign-off command runs no antenna rules on a drawn block.
     - serious
     - Each bank unit reaches its trim rail over a metal4 jumper beside its
       gate, and the vg replica over a metal4 hop.
     - ``make antenna`` in ``make test`` (CI), failing on any violation; the
       open item antenna in signoff/pending names the gap.
   * - 20
     - The transconductor's 740 ohm gate bias took about 45 ohm of the input's
       real part, 2.4 dB of gain and 2 dB of noise figure.
     - serious
     - The gates are biased through 10 kohm. The match was re-centred with
       Lg 10.6 nH, Ls 1.08 nH and Cex 0.46 pF, because a larger resistor alone
       left a negative input resistance at 0.25 to 0.65 GHz. The noise figure
       estimate at tt is 3.6 dB against the 3.2 dB goal, which is listed in
       signoff/pending.
     - conversion, sparam and model rows at every corner (CI); gain, S11 and
       noise figure before and after in the failure notes.
   * - 21
     - Decimal codes in trim/codes.spice against binary in ``make trim``, with
       no range check.
     - serious
     - One form (four binary digits, trim3 first), checked by every reader
       with an error that names the file.
     - tests/test_codes.py (1011 as decimal, 21, a letter, an empty file).
   * - 22
     - The IIP3 levels were typed in three places and never compared.
     - serious
     - The two-tone decks echo each level they run and the posts take the
       levels from the run.
     - tests of the iip3 and iip3_lines posts at other levels.
   * - 23
     - ``make typ`` ran the 8 mismatch samples and hid every failure behind
       "Error 1".
     - moderate
     - One conversion pair with gain, image rejection and power in that
       order and their source; every target that wraps signoff prints why it
       failed.
     - ``make typ``; the tools check and the log excerpt of each target.
   * - 24
     - The bias and LO coupling sat on the p half, so lo_p and lo_n differed
       by 26% in capacitance and gate_p and gate_n by 11%.
     - moderate
     - The bias and the LO coupling are on the centre line, lo_p and lo_n come
       out side by side on the right edge, and the gate lines are mirrored.
     - ``make pairs`` in ``make test`` (CI): every pair within 2% or 1 fF.
   * - 25
     - No end dummies, loads and bleeders not common-centroid, replicas far
       from the devices they set.
     - moderate
     - End dummies on the transconductor and quad rows, common-centroid loads
       and bleeders, each replica beside its devices.
     - image_rejection_mismatch and quad_current rows (CI).
   * - 26
     - The switches all sit below threshold at each LO crossing, and about
       4 dB of image rejection is lost through the 3.5 GHz ripple at A and B.
     - moderate
     - Not built yet: the ripple and crossing figures and a remedy belong to
       the channel-mode work.
     - none yet.
   * - 27
     - S11 and the input stability row were read with the LO stopped.
     - moderate
     - The sparam bench holds one switch pair on through gate_p and gate_n
       with B at its running level.
     - s11 and input_stability rows (CI).
   * - 28
     - With one trimmed code the image rejection falls to about 19 dB at RF
       1.95 GHz at ss.
     - moderate
     - Not built yet: a channel mode with a code per channel goes beyond the
       specification, which holds image rejection at 2.025 GHz.
     - ``make band`` (runs/band.csv) records the band edges with the trimmed
       code; no row judges them yet.
   * - 29
     - No LEF, no fill plan, shallow pins, and test pins beside the LO.
     - moderate
     - ``make layout`` writes the LEF, the core configuration lists it, pins
       are on metal4 and metal5, and a fill block covers the core.
     - lef check of the core configuration (CI); the datasheet's pin table
       and fill plan.

The lesser findings of this review (the bank switch level, the documents'
currents, the IF buffer's ideal tails, the settling post's own limit, the trim
yield's own pick and limits, the datasheet's own judging, the crossings
reading printed lines, three number parsers) are each mended and recorded in
the failure notes.

Review of the redrawn core
--------------------------

The redrawn core was read again as silicon, net by net in its extracted
netlist. The finding continues the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 30
     - The M straps' bodies floated in the extraction; joined to M, the fast
       code put the null 28.5 MHz low.
     - serious
     - Shielded straps, shorter R1 and R2, twins trimmed again.
     - notch_bodies and body_float rows (CI); ``make leads``.
