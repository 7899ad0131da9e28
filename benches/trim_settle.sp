trim_settle: master and copy settling after trim code steps, search high
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}

* code sequence 31, 32, 31, 0, 63, 0, one step every 8 us from 10 us
.param slot=8u first=10u edge=1n
.param t1={first} t2={first+slot} t3={first+2*slot} t4={first+3*slot} t5={first+4*slot}
vb5 b5_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
vb4 b4_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
vb3 b3_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
vb2 b2_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
vb1 b1_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
vb0 b0_src 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
vsearch search_src 0 {vdd}
xbuf5 b5_src 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf4 b4_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf3 b3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf2 b2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf1 b1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf0 b0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbufs search_src 0 0 vdd vdd search sky130_fd_sc_hd__buf_2

* blocks wired as in revtrim
xcore vdd 0 vgp vgp icore ibias vtrim sense bgr_core
xtrim vdd 0 icore vtrim vtrim imaster icopy_out idle sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias
xcmp vdd 0 itest itest icopy idle search cmp cmp_vc cmp_vc comparator

* ammeter on the copy output
vcopy icopy_out icopy 0

* tester on ITEST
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

.options klu noopiter reltol=1e-4 method=gear
.csparam slot_s = {slot}
.csparam first_s = {first}
.control
save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] i(vcopy)
tran 20n 50u
rusage time
let master = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
let copy = i(vcopy)

* each step: final value from the last microsecond of its slot, then the last sample
* outside 0.1% of it, timed from the code edge
let settle_master = vector(5)
let settle_copy = vector(5)
let step = 0
while step < 5
  let start = first_s + step * slot_s
  let stop = start + slot_s
  let inside = (time ge start) * (time lt stop)
  let tail = (time ge stop - 1u) * (time lt stop)
  let final = mean(master * tail) / mean(tail)
  let outside = (abs(master - final) gt 1m * abs(final)) * inside
  let late = vecmax(outside * time) - start
  let settle_master[step] = (late gt 0) * late * 1e6
  let final = mean(copy * tail) / mean(tail)
  let outside = (abs(copy - final) gt 1m * abs(final)) * inside
  let late = vecmax(outside * time) - start
  let settle_copy[step] = (late gt 0) * late * 1e6
  let step = step + 1
end

let master_settle_us = vecmax(settle_master)
let copy_settle_us = vecmax(settle_copy)
let settle_us = (master_settle_us gt copy_settle_us) * master_settle_us + (master_settle_us le copy_settle_us) * copy_settle_us
let master_31_32_us = settle_master[0]
let master_32_31_us = settle_master[1]
let master_31_0_us = settle_master[2]
let master_0_63_us = settle_master[3]
let master_63_0_us = settle_master[4]
let copy_31_32_us = settle_copy[0]
let copy_32_31_us = settle_copy[1]
let copy_31_0_us = settle_copy[2]
let copy_0_63_us = settle_copy[3]
let copy_63_0_us = settle_copy[4]
echo "settle_us = $&settle_us"
echo "master_settle_us = $&master_settle_us"
echo "copy_settle_us = $&copy_settle_us"
echo "master_31_32_us = $&master_31_32_us"
echo "master_32_31_us = $&master_32_31_us"
echo "master_31_0_us = $&master_31_0_us"
echo "master_0_63_us = $&master_0_63_us"
echo "master_63_0_us = $&master_63_0_us"
echo "copy_31_32_us = $&copy_31_32_us"
echo "copy_32_31_us = $&copy_32_31_us"
echo "copy_31_0_us = $&copy_31_0_us"
echo "copy_0_63_us = $&copy_0_63_us"
echo "copy_63_0_us = $&copy_63_0_us"
.endc
.end
