revtrim blocks with the trim code held, one operating point per temperature and supply
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/comparator.spice

.param trim5 = 0 trim4 = 1 trim3 = 1 trim2 = 0 trim1 = 0 trim0 = 1

vdd vdd 0 {vdd}

* held code and search low through standard cells
vtr5 tr5 0 {trim5 * vdd}
vtr4 tr4 0 {trim4 * vdd}
vtr3 tr3 0 {trim3 * vdd}
vtr2 tr2 0 {trim2 * vdd}
vtr1 tr1 0 {trim1 * vdd}
vtr0 tr0 0 {trim0 * vdd}
xbt5 tr5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbt4 tr4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbt3 tr3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbt2 tr2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbt1 tr1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbt0 tr0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbs 0 0 0 vdd vdd search_buf sky130_fd_sc_hd__buf_2

* dac codes 10, 20 and 5 into channel mirrors
xdc3 vdd 0 0 vdd vdd dcc3 sky130_fd_sc_hd__buf_2
xdc1 vdd 0 0 vdd vdd dcc1 sky130_fd_sc_hd__buf_2
xdo4 vdd 0 0 vdd vdd dota4 sky130_fd_sc_hd__buf_2
xdo2 vdd 0 0 vdd vdd dota2 sky130_fd_sc_hd__buf_2
xdf2 vdd 0 0 vdd vdd dfb2 sky130_fd_sc_hd__buf_2
xdf0 vdd 0 0 vdd vdd dfb0 sky130_fd_sc_hd__buf_2
xdac_cc vdd 0 vbn vcn 0 0 dcc3 0 dcc1 0 iout_cc bias_dac
xdac_ota vdd 0 vbn vcn 0 dota4 0 dota2 0 0 iout_ota bias_dac
xdac_fb vdd 0 vbn vcn 0 0 0 dfb2 0 dfb0 iout_fb bias_dac
xmcc iout_cc iout_cc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmota iout_ota iout_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb iout_fb iout_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* blocks wired as in revtrim
xcore vdd 0 vgp vgp icore ibias vtrim sense bgr_core
xtrim vdd 0 icore vtrim vtrim imaster icopy idle sense search_buf c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias
xcmp vdd 0 itest itest icopy idle search_buf cmp cmp_vc cmp_vc comparator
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

.control
foreach temperature 0 27 70
  option temp = $temperature
  foreach supply 1.62 1.80 1.98
    alter vdd dc = $supply
    op
    let master_ua = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
    echo "held $temperature $supply $&master_ua"
  end
end
rusage time
.endc
.end
