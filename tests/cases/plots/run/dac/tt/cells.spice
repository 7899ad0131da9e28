* The cells of bench dac
* dac_bias
.subckt dac_bias VDD VSS
.ends
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 VDD VSS
.ends
* bias_dac
.subckt bias_dac VDD VSS
.ends
