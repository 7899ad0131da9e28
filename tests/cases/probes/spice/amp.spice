.subckt unit d g s
xn d g mid s sky130_fd_pr__nfet_01v8 w=1 l=2
xc mid g s s sky130_fd_pr__nfet_01v8 w=1 l=2
.ends

.subckt amp vdd vss in out
xin out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xld out out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xu1 out in vss unit
.ends
