* Fixture probe: the bench fixture around a stand-in macro of resistors
* Copied beside benches/fixture.spice, benches/harness.spice and benches/trim_pins.spice, with a codes file
* at ../trim/codes.spice. A good file puts each trim pin at 0 or vdd as its digit of
* the corner's code says; a bad one must stop the run.
.param vdd = 1.8

.subckt chipnotchmixer rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 iref vdd vdd_if vss
rrfp rf_p vss 1k
rrfn rf_n vss 1k
rlop lo_p vss 1k
rlon lo_n vss 1k
rifp vdd_if if_p 200
rifn vdd_if if_n 200
rt0 trim0 vss 1meg
rt1 trim1 vss 1meg
rt2 trim2 vss 1meg
rt3 trim3 vss 1meg
rref iref vss 10k
rdd vdd vss 1k
.ends chipnotchmixer

.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0
rds d s 10k
rgs g s 1meg
rbs b s 1meg
.ends sky130_fd_pr__nfet_01v8

.include fixture.spice

.control
op
let pins = v(trim3)*1000 + v(trim2)*100 + v(trim1)*10 + v(trim0)
let code = pins/1.8
echo "pins = $&code"
.endc
.end
