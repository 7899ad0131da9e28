* two legs whose inner nets the extraction names by position
.subckt rep out g vss
X1 out g net_7_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4
X2 net_7_3 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=16
X3 out g net_9_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4
X4 net_9_3 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=16
.ends
