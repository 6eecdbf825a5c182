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

* trim code of the corner's trim twin, as the fixture sets it
.include ../trim/codes.spice
.param trim_set = 0
.param code = {trim_set == 0 ? code_tt : (trim_set == 1 ? code_ss : code_ff)}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

* supplies, reference and sources
vdd vdd 0 {vdd}
vddif vdd_if 0 {vdd}
vbuf vddbuf 0 {vdd}
iref vdd iref 100u
vrfp rfsrc_p 0 dc 0 ac 1
vrfn rfsrc_n 0 dc 0 ac 1 180
rsrfp rfsrc_p rf_p 50
rsrfn rfsrc_n rf_n 50
rslop losrc_p lo_p 50
rslon losrc_n lo_n 50

* IF buffer as in the fixture
xbufp vddbuf if_p ifb_p 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xbufn vddbuf if_n ifb_n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
ibufp ifb_p 0 500u
ibufn ifb_n 0 500u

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
