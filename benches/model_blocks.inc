* core, trim mirror and dac bias for the model's block runs
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice

.param vnode = 0.9
.param trim5 = 0 trim4 = 0 trim3 = 0 trim2 = 0 trim1 = 0 trim0 = 0
vdd vdd 0 {vdd}

* code and search through standard cells
vtr5 tr5 0 {trim5 * vdd}
vtr4 tr4 0 {trim4 * vdd}
vtr3 tr3 0 {trim3 * vdd}
vtr2 tr2 0 {trim2 * vdd}
vtr1 tr1 0 {trim1 * vdd}
vtr0 tr0 0 {trim0 * vdd}
vsearch search_src 0 0
xbt5 tr5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbt4 tr4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbt3 tr3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbt2 tr2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbt1 tr1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbt0 tr0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbs search_src 0 0 vdd vdd search sky130_fd_sc_hd__buf_2

* blocks wired as in revtrim, core current through an ammeter
xcore vdd 0 vgp vgp icore_out ibias vtrim sense bgr_core
vicore icore_out icore 0
xtrim vdd 0 icore vtrim vtrim imaster icopy icopy sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias

* copy and its idle output held at the comparison node's voltage at the trip
vcopy icopy 0 {vnode}

* wires between blocks
cw_vgp vgp 0 10f
cw_icore icore 0 15f
cw_ibias ibias 0 15f
cw_vtrim vtrim 0 60f
cw_sense sense 0 10f
cw_imaster imaster 0 15f
cw_vbn vbn 0 40f
cw_vcn vcn 0 40f

.csparam vsup = {vdd}
