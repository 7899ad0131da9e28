* amp drawn, in two fingers for xin with drain and source swapped on one
.subckt amp vdd vss in out
X0 out out vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 xu1_mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X6 out in xu1_mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2

X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 out vss 1.2e-15
.ends

.subckt bias vdd vss b
xm1 b b vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.ends
