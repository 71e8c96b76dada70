* output loads

xrp outp hp sky130_fd_pr__res_generic_po w=2 l=4.16
xrn outn hn sky130_fd_pr__res_generic_po w=2 l=4.16
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.param dvcm=0
vcmp hp vss {vcm + dvcm}
vcmn hn vss {vcm + dvcm}
