.subckt bgr_core VDD VSS ota_out vgp icore ibias kick sense
X63 xota_f1 vb xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=18 l=8
X76 xota_f1 vb xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=18 l=8
X30 xota_f2 va xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=18 l=8
.ends
