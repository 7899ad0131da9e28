* TRIM pins held by the tester, code from the parameters trim5 to trim0
vtr5 tr5 0 {trim5 * vdd}
vtr4 tr4 0 {trim4 * vdd}
vtr3 tr3 0 {trim3 * vdd}
vtr2 tr2 0 {trim2 * vdd}
vtr1 tr1 0 {trim1 * vdd}
vtr0 tr0 0 {trim0 * vdd}
xbt5 tr5 0 0 vio vio TRIM5 sky130_fd_sc_hd__buf_2
xbt4 tr4 0 0 vio vio TRIM4 sky130_fd_sc_hd__buf_2
xbt3 tr3 0 0 vio vio TRIM3 sky130_fd_sc_hd__buf_2
xbt2 tr2 0 0 vio vio TRIM2 sky130_fd_sc_hd__buf_2
xbt1 tr1 0 0 vio vio TRIM1 sky130_fd_sc_hd__buf_2
xbt0 tr0 0 0 vio vio TRIM0 sky130_fd_sc_hd__buf_2
