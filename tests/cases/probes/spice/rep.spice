.subckt leg d g s
xt d g mid s sky130_fd_pr__nfet_01v8 w=1 l=4
xb mid g s s sky130_fd_pr__nfet_01v8 w=1 l=16
.ends

.subckt rep out g vss
xu0 out g vss leg
xu1 out g vss leg
.ends
