trim_sweep: master current and copy ratio at every trim code
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}

* code and search bits through standard cells
vb5 b5_src 0 0
vb4 b4_src 0 0
vb3 b3_src 0 0
vb2 b2_src 0 0
vb1 b1_src 0 0
vb0 b0_src 0 0
vsearch search_src 0 0
xbuf5 b5_src 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf4 b4_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf3 b3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf2 b2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf1 b1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf0 b0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbufs search_src 0 0 vdd vdd search sky130_fd_sc_hd__buf_2

* blocks wired as in revtrim
xcore vdd 0 vgp vgp icore ibias vtrim sense bgr_core
xtrim vdd 0 icore vtrim vtrim imaster icopy_out sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias
xcmp vdd 0 itest itest icopy search cmp comparator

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
cw_vbn vbn 0 40f
cw_vcn vcn 0 40f

.options klu noopiter
.csparam vsup = {vdd}
.control
let master = vector(64)
let copy = vector(64)
let master_searching = vector(64)
let swept = 0
let copied = 0

* search low, master at every code
alter vsearch dc = 0
let code = 0
while code < 64
  let level = vsup * (code % 2)
  alter vb0 dc = $&level
  let level = vsup * (floor(code / 2) % 2)
  alter vb1 dc = $&level
  let level = vsup * (floor(code / 4) % 2)
  alter vb2 dc = $&level
  let level = vsup * (floor(code / 8) % 2)
  alter vb3 dc = $&level
  let level = vsup * (floor(code / 16) % 2)
  alter vb4 dc = $&level
  let level = vsup * (floor(code / 32) % 2)
  alter vb5 dc = $&level
  op
  let master[code] = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
  let swept = swept + 1
  destroy
  let code = code + 1
end

* search high, copy against master
alter vsearch dc = $&vsup
let code = 0
while code < 64
  let level = vsup * (code % 2)
  alter vb0 dc = $&level
  let level = vsup * (floor(code / 2) % 2)
  alter vb1 dc = $&level
  let level = vsup * (floor(code / 4) % 2)
  alter vb2 dc = $&level
  let level = vsup * (floor(code / 8) % 2)
  alter vb3 dc = $&level
  let level = vsup * (floor(code / 16) % 2)
  alter vb4 dc = $&level
  let level = vsup * (floor(code / 32) % 2)
  alter vb5 dc = $&level
  op
  let master_searching[code] = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
  let copy[code] = i(vcopy)
  let copied = copied + 1
  destroy
  let code = code + 1
end

* figures
let untrimmed_ua = master[25] * 1e6
let range_low = master[0] / master[25]
let range_high = master[63] / master[25]
let codes = vector(64)
let steps = 100 * (master[1,63] / master[0,62] - 1)
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let step_7_8_pct = steps[7]
let step_15_16_pct = steps[15]
let step_31_32_pct = steps[31]
* copy ratio taken over its nominal (114.5 + code) / (115 + code)
let nominal = (114.5 + codes) / (115 + codes)
let ratio = copy / master_searching / nominal
let copy_ratio_min = vecmin(ratio)
let copy_ratio_max = vecmax(ratio)
let copy_ratio_spread_pct = 100 * (copy_ratio_max - copy_ratio_min)
echo "codes_swept = $&swept"
echo "codes_copied = $&copied"
echo "untrimmed_ua = $&untrimmed_ua"
echo "range_low = $&range_low"
echo "range_high = $&range_high"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_7_8_pct = $&step_7_8_pct"
echo "step_15_16_pct = $&step_15_16_pct"
echo "step_31_32_pct = $&step_31_32_pct"
echo "copy_ratio_min = $&copy_ratio_min"
echo "copy_ratio_max = $&copy_ratio_max"
echo "copy_ratio_spread_pct = $&copy_ratio_spread_pct"
rusage time
.endc
.end
