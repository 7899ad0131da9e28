.subckt ota VDD VSS inp inn out vgp vbn vcn
XMI1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=8
XMI2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=8
.ends
.subckt bgr_core VDD VSS ota_out vgp icore ibias kick sense
xota VDD VSS vb va ota_out vgp vbn vcn ota
.ends bgr_core
