* The cells of bench untrimmed
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 VDD VSS
.ends
* bgr_core
.subckt bgr_core VDD VSS
.ends
* trim_mirror
.subckt trim_mirror VDD VSS
.ends
* dac_bias
.subckt dac_bias VDD VSS
.ends
* comparator
.subckt comparator VDD VSS
.ends
