search_fall: master current after SEARCH falls, copy and comparator switched off

.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}

* code held while SEARCH falls at 20 us, first the unity code 25
.param fall=20u
.param b5=0 b4=1 b3=1 b2=0 b1=0 b0=1
vb5 b5_src 0 {b5*vdd}
vb4 b4_src 0 {b4*vdd}
vb3 b3_src 0 {b3*vdd}
vb2 b2_src 0 {b2*vdd}
vb1 b1_src 0 {b1*vdd}
vb0 b0_src 0 {b0*vdd}
vsearch search_src 0 pwl(0 {vdd} {fall} {vdd} {fall+1n} 0)
xbuf5 b5_src 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf4 b4_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf3 b3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf2 b2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf1 b1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf0 b0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbufs search_src 0 0 vdd vdd search sky130_fd_sc_hd__buf_2

* blocks wired as in revtrim
xcore vdd 0 vgp vgp icore ibias vtrim sense bgr_core
xtrim vdd 0 icore vtrim vtrim imaster icopy idle sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias
xcmp vdd 0 itest itest icopy idle search cmp cmp_vc cmp_vc comparator

* one dac at full scale into its channel mirror
xbd vdd 0 0 vdd vdd dcode sky130_fd_sc_hd__buf_2
xdac vdd 0 vbn vcn dcode dcode dcode dcode dcode dcode iout bias_dac
xload iout iout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin iout 0 50f

* tester on ITEST, forced throughout
iitest 0 itest 1u
ritest itest 0 100meg
citest itest 0 100p

* wires between blocks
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

.options klu noopiter reltol=1e-4 method=gear
.csparam fall_s = {fall}
.control
* the code nearest the tester current, as a search ends, so that the comparison
* node sits at its trip point when SEARCH falls
save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
op
let untrimmed = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
let code = floor(140 * 1u / untrimmed - 115 + 0.5)
let code = (code gt 0) * code
let code = (code lt 63) * code + (code ge 63) * 63
set code = $&code
let rest = code
foreach bit 5 4 3 2 1 0
  let weight = 2^$bit
  let level = floor(rest / weight)
  let rest = rest - level * weight
  alterparam b$bit = $&level
end
reset
save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
tran 50n 100u
rusage time
let master = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]

* final value from the last 2 us; before the edge, the last 2 us of search
let after = time ge fall_s
let tail = time ge 98u
let final = mean(master * tail) / mean(tail)
let head = (time ge fall_s - 2u) * (time lt fall_s)
let before = mean(master * head) / mean(head)
let deviation = abs(master - final) * after
let search_fall_dev_pct = 100 * vecmax(deviation) / final
let outside = (deviation gt 1m * final) * after
let late = vecmax(outside * time) - fall_s
let search_fall_settle_us = (late gt 0) * late * 1e6
let search_fall_step_pct = 100 * (final - before) / final
let master_ua = final * 1e6
echo "search_fall_settle_us = $&search_fall_settle_us"
echo "search_fall_dev_pct = $&search_fall_dev_pct"
echo "search_fall_step_pct = $&search_fall_step_pct"
echo "master_ua = $&master_ua"
echo "code = $code"
.endc
.end
