.subckt bias vdd vss b
xm1 b b vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends
