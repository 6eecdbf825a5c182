* sparam: input reflection at the running bias
.include ../spice/chipnotchmixer.spice
.include lo.spice

* The quad's gates are core pins that the macro leaves open, so the core is
* placed here with its coils, whose values must equal the macro's (sparam.py
* compares them).
xcore g_p g_n s_p s_n a_p a_n m_p m_n b_p b_n if_p if_n lo_p lo_n
+ gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer_core
xlgp rf_p g_p coil l=10.6n
xlgn rf_n g_n coil l=10.6n
xlsp s_p 0 coil l=1.08n
xlsn s_n 0 coil l=1.08n
xl1p a_p m_p coil l=14n
xl2p m_p b_p coil l=14n
xl1n a_n m_n coil l=14n
xl2n m_n b_n coil l=14n

* trim pins, supplies, source resistances and the IF buffer, as in the fixture
.include harness.spice

* RF drive
vrfp rfsrc_p 0 dc 0 ac 1
vrfn rfsrc_n 0 dc 0 ac 1 180

* Gate holds on the test pins. They stay open (1 Tohm) while the LO runs and
* close (1 mohm) for the sweep.
rholdp gate_p holdp 1e12
rholdn gate_n holdn 1e12
vholdp holdp 0 dc 0
vholdn holdn 0 dc 0

.options reltol=1e-4 method=gear
.save v(b_p) v(b_n) v(gate_p) v(gate_n) v(rf_p) v(rf_n)

.control
* find B and the gate trough with the LO running, over 14 LO cycles
tran 4p 20n 0 4p
meas tran b_running avg v(b_p) from=12n to=20n
meas tran gate_trough min v(gate_n) from=12n to=20n
meas tran gate_peak max v(gate_p) from=12n to=20n
echo "b_running_v = $&b_running"
echo "gate_peak_v = $&gate_peak"
set b_target = $&b_running
set trough = $&gate_trough

* hold pair n at the trough, and raise pair p until B sits at its running level
alter rholdp = 1e-3
alter rholdn = 1e-3
alter vholdn dc = $trough
dc vholdp 0.6 2.4 0.005
meas dc gate_held when v(b_p)=$b_target
echo "gate_held_v = $&gate_held"
set held = $&gate_held
alter vholdp dc = $held
op
let b_held = v(b_p)
echo "b_held_v = $&b_held"

* sweep the input
ac dec 100 1e8 1e10
write sparam.raw v(rf_p) v(rf_n)
.endc
.end
