# trim clock TCLK, 50 kHz
create_clock -name tclk -period 20000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks tclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks tclk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set tester_inputs [get_ports {rst_n search trim[*]}]
set tester_outputs [get_ports {code[*] done}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $tester_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_load 0.05 $tester_outputs
set_load 0.02 [get_ports {code_sel[*]}]

# tester pins
# The tester drives its inputs within 0.5 us after the TCLK rising edge and strobes the outputs
# from 1 us before the next one. rst_n is asynchronous, but the tester releases it in the same
# way with SEARCH low, so recovery and removal are timed against these delays.
set_input_delay -clock tclk -max 500 $tester_inputs
set_input_delay -clock tclk -min 0 $tester_inputs
set_output_delay -clock tclk -max 1000 $tester_outputs
set_output_delay -clock tclk -min 0 $tester_outputs

# analog loop
# A code step on code_sel must settle within 1 us of the edge. The trim mirror then takes 3 us and
# the comparator 15 us, so cmp arrives 19 us after the edge and the logic has the last 1 us.
set_output_delay -clock tclk -max 19000 [get_ports {code_sel[*]}]
set_output_delay -clock tclk -min 0 [get_ports {code_sel[*]}]
set_input_delay -clock tclk -max 19000 [get_ports cmp]
set_input_delay -clock tclk -min 0 [get_ports cmp]
