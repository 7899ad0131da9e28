* blocks as at the top level, trim code 25, SEARCH low, core loop open at ota_out and vgp

vdd vdd 0 {vdd}

* code 25 and search low through standard cells
vhigh high 0 {vdd}
xbs 0 0 0 vdd vdd search sky130_fd_sc_hd__buf_2
xb5 0 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 high 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 high 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 0 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 0 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 high 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2

* blocks
xcore vdd 0 ota_out vgp icore ibias vtrim sense bgr_core
xtrim vdd 0 icore vtrim vtrim imaster icopy idle sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias
xcmp vdd 0 itest itest icopy idle search cmp cmp_vc cmp_vc comparator

* tester on ITEST
iitest 0 itest 1u
ritest itest 0 100meg
citest itest 0 100p

* wires between blocks
cw_vgp vgp 0 10f
cw_icore icore 0 15f
cw_ibias ibias 0 15f
cw_vtrim vtrim 0 60f
cw_sense sense 0 10f
cw_imaster imaster 0 15f
cw_icopy icopy 0 10f
cw_idle idle 0 10f
cw_vbn vbn 0 40f
cw_vcn vcn 0 40f
cw_cmp cmp 0 5f
