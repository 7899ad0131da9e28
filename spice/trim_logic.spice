.subckt trim_logic VDD VSS tclk rst_n search cmp t5 t4 t3 t2 t1 t0
+ code5 code4 code3 code2 code1 code0 done c5 c4 c3 c2 c1 c0 search_out

* pins into the event-driven logic
aadc [tclk rst_n search cmp t5 t4 t3 t2 t1 t0]
+ [d_tclk d_rst_n d_search d_cmp d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* search state machine and code select, compiled from rtl/
acosim [d_tclk d_rst_n d_search d_cmp d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trimlogic
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"]

adac [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [n_code5 n_code4 n_code3 n_code2 n_code1 n_code0 n_done n_c5 n_c4 n_c3 n_c2 n_c1 n_c0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* output drivers
xbq5 n_code5 VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_2
xbq4 n_code4 VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_2
xbq3 n_code3 VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
xbq2 n_code2 VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
xbq1 n_code1 VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
xbq0 n_code0 VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2
xbdone n_done VSS VSS VDD VDD done sky130_fd_sc_hd__buf_2

* code and search into the analog blocks
xbc5 n_c5 VSS VSS VDD VDD c5 sky130_fd_sc_hd__buf_2
xbc4 n_c4 VSS VSS VDD VDD c4 sky130_fd_sc_hd__buf_2
xbc3 n_c3 VSS VSS VDD VDD c3 sky130_fd_sc_hd__buf_2
xbc2 n_c2 VSS VSS VDD VDD c2 sky130_fd_sc_hd__buf_2
xbc1 n_c1 VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2
xbc0 n_c0 VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2
xbsearch search VSS VSS VDD VDD search_out sky130_fd_sc_hd__buf_2

* cell-to-cell wiring
cw5 c5 VSS 5f
cw4 c4 VSS 5f
cw3 c3 VSS 5f
cw2 c2 VSS 5f
cw1 c1 VSS 5f
cw0 c0 VSS 5f
cwsearch search_out VSS 8f
.ends
