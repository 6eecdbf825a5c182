* Bench fixture around the macro
* The deck sets vdd, trim_set, the RF sources and the LO sources.

* trim code of the corner's trim twin
.include ../trim/codes.spice
.param trim_set = 0
.param code = {trim_set == 0 ? code_tt : (trim_set == 1 ? code_ss : code_ff)}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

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
