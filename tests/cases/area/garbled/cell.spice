.subckt cell a b VSS
xm1 a b VSS VSS sky130_fd_pr__nfet_01v8 w= l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
