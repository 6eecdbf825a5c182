* Bench fixture around the macro
* The deck sets vdd, trim_set, the RF sources and the LO sources.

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

* macro
xdut rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer

* IF buffer, one source follower a side on its own supply
xbufp vddbuf if_p ifb_p 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xbufn vddbuf if_n ifb_n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
ibufp ifb_p 0 500u
ibufn ifb_n 0 500u
