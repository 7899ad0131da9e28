* bgr_core, extracted by Magic
.subckt bgr_core VDD VSS ota_out vgp icore ibias kick sense
X11 xota_f2 va xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=7.74 pd=36.86 as=7.74 ps=36.86 w=18 l=8
X63 xota_f1 vb xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=7.74 pd=36.86
+ as=7.74 ps=36.86 w=18 l=8
X76 xota_f1 vb xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=7.74 pd=36.86 as=7.74 ps=36.86 w=18 l=8
X30 xota_f2 va xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=7.74 pd=36.86 as=7.74 ps=36.86 w=18 l=8
X12 va vb VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
C1 va VSS 1.2f
.ends
