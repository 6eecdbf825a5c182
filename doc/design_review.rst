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
