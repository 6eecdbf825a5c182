* Bench harness: trim pins, supplies, sources and the IF buffer
* The deck places the macro or the core with its coils.

* trim code of the corner's trim twin
* Each twin starts at -1, so the check below also stops a run whose
* trim/codes.spice lacks a twin.
.param code_tt = -1 code_ss = -1 code_ff = -1
.include ../trim/codes.spice
.param trim_set = 0
.param code = {trim_set == 0 ? code_tt : (trim_set == 1 ? code_ss : code_ff)}

* stop on a committed code that is not four binary digits
.csparam code_tt_bad = {not_trim_code(code_tt)}
.csparam code_ss_bad = {not_trim_code(code_ss)}
.csparam code_ff_bad = {not_trim_code(code_ff)}
.csparam code_tt_read = {code_tt}
.csparam code_ss_read = {code_ss}
.csparam code_ff_read = {code_ff}
.control
if code_tt_bad
  echo "Error: trim/codes.spice gives code_tt as $&code_tt_read, which is not a 4-bit code of four binary digits (0000 to 1111); -1 means that it gives none"
  quit 1
end
if code_ss_bad
  echo "Error: trim/codes.spice gives code_ss as $&code_ss_read, which is not a 4-bit code of four binary digits (0000 to 1111); -1 means that it gives none"
  quit 1
end
if code_ff_bad
  echo "Error: trim/codes.spice gives code_ff as $&code_ff_read, which is not a 4-bit code of four binary digits (0000 to 1111); -1 means that it gives none"
  quit 1
end
.endc
.include trim_pins.spice

* supplies and reference
vdd vdd 0 {vdd}
vddif vdd_if 0 {vdd}
vbuf vddbuf 0 {vdd}
iref vdd iref 100u

* source resistances
rsrfp rfsrc_p rf_p 50
rsrfn rfsrc_n rf_n 50
rslop losrc_p lo_p 50
rslon losrc_n lo_n 50

* IF buffer, one nfet_01v8 source follower a side on its own supply
* The tails mirror a 100 uA bench reference at five times its width.
ibufref vddbuf bufref 100u
xbufref bufref bufref 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=36 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 nrd=0.00806 nrs=0.00806
xbufp vddbuf if_p ifb_p 0 sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.00362 nrs=0.00362
xbufn vddbuf if_n ifb_n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.00362 nrs=0.00362
xtailp ifb_p bufref 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=180 nf=40 ad=26.1 as=27.4 pd=191.6 ps=201.2 nrd=0.00161 nrs=0.00161
xtailn ifb_n bufref 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=180 nf=40 ad=26.1 as=27.4 pd=191.6 ps=201.2 nrd=0.00161 nrs=0.00161
