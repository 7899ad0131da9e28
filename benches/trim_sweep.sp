trim_sweep: master current and copy ratio at every trim code
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}

* code counts up one step a slot, from code 0 at the operating point
.param slot=1.5u edge=1n
vb5 b5_src 0 pulse(0 {vdd} {32*slot} {edge} {edge} {32*slot-edge} {64*slot})
vb4 b4_src 0 pulse(0 {vdd} {16*slot} {edge} {edge} {16*slot-edge} {32*slot})
vb3 b3_src 0 pulse(0 {vdd} {8*slot} {edge} {edge} {8*slot-edge} {16*slot})
vb2 b2_src 0 pulse(0 {vdd} {4*slot} {edge} {edge} {4*slot-edge} {8*slot})
vb1 b1_src 0 pulse(0 {vdd} {2*slot} {edge} {edge} {2*slot-edge} {4*slot})
vb0 b0_src 0 pulse(0 {vdd} {slot} {edge} {edge} {slot-edge} {2*slot})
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
xtrim vdd 0 icore vtrim vtrim imaster icopy idle sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias
xcmp vdd 0 itest itest icopy idle search cmp cmp_vc cmp_vc comparator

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

* Gear integration and a 100 ns step cap. With larger steps the settled currents were off by
* up to 1e-4, which shows in the steps at the major transitions.
.options klu noopiter method=gear
.csparam slot_s = {slot}
.csparam vsup = {vdd}
.control
let master = vector(64)
let copy = vector(64)
let master_searching = vector(64)
let drift = vector(128)
let swept = 0
let copied = 0
let stop = 64 * slot_s

* one transient a search level, each from its own operating point, because the comparator takes
* tens of microseconds to wake and the line a few to settle after search moves
let pass = 0
while pass lt 2
  let level = pass * vsup
  alter vsearch dc = $&level
  save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtrim.xkc.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xkc0.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xkc1.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xkc2.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xkc3.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xkc4.msky130_fd_pr__pfet_01v8[id] @m.xtrim.xkc5.msky130_fd_pr__pfet_01v8[id]
  tran 50n $&stop 0 100n
  rusage time
  let master_now = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]

  * The copy is taken at the cascodes of its groups and summed over those the code steers to
  * the comparator. Near the trip the comparison node slews for microseconds, and an ammeter at
  * the comparator input would read the node capacitance as copy current.
  let copy_fixed = abs(@m.xtrim.xkc.msky130_fd_pr__pfet_01v8[id])
  let copy_bit0 = abs(@m.xtrim.xkc0.msky130_fd_pr__pfet_01v8[id])
  let copy_bit1 = abs(@m.xtrim.xkc1.msky130_fd_pr__pfet_01v8[id])
  let copy_bit2 = abs(@m.xtrim.xkc2.msky130_fd_pr__pfet_01v8[id])
  let copy_bit3 = abs(@m.xtrim.xkc3.msky130_fd_pr__pfet_01v8[id])
  let copy_bit4 = abs(@m.xtrim.xkc4.msky130_fd_pr__pfet_01v8[id])
  let copy_bit5 = abs(@m.xtrim.xkc5.msky130_fd_pr__pfet_01v8[id])
  linearize master_now copy_fixed copy_bit0 copy_bit1 copy_bit2 copy_bit3 copy_bit4 copy_bit5

  * each slot read over its last fifth, against the fifth before it for the drift
  let code = 0
  while code lt 64
    let late = (time ge (code + 0.8) * slot_s) * (time le (code + 1) * slot_s - 1n)
    let early = (time ge (code + 0.6) * slot_s) * (time lt (code + 0.8) * slot_s)
    let im = mean(master_now * late) / mean(late)
    let index = pass * 64 + code
    let drift[index] = abs(im / (mean(master_now * early) / mean(early)) - 1)
    if pass eq 0
      let master[code] = im
      let swept = swept + 1
    else
      let copy_now = copy_fixed + (code % 2) * copy_bit0 + (floor(code / 2) % 2) * copy_bit1 + (floor(code / 4) % 2) * copy_bit2 + (floor(code / 8) % 2) * copy_bit3 + (floor(code / 16) % 2) * copy_bit4 + (floor(code / 32) % 2) * copy_bit5
      let ic = mean(copy_now * late) / mean(late)
      let master_searching[code] = im
      let copy[code] = ic
      let copied = copied + 1
      let worse = abs(ic / (mean(copy_now * early) / mean(early)) - 1)
      if worse gt drift[index]
        let drift[index] = worse
      end
    end
    let code = code + 1
  end
  destroy all
  reset
  let pass = pass + 1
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
* copy ratio taken over its nominal (114.125 + code) / (115 + code)
let nominal = (114.125 + codes) / (115 + codes)
let ratio = copy / master_searching / nominal
let copy_ratio_min = vecmin(ratio)
let copy_ratio_max = vecmax(ratio)
let copy_ratio_spread_pct = 100 * (copy_ratio_max - copy_ratio_min)
let slot_drift_ppm = vecmax(drift) * 1e6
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
echo "slot_drift_ppm = $&slot_drift_ppm"

* every code for the datasheet, master with SEARCH low and copy with SEARCH high, in uA
let code = 0
while code lt 64
  let master_ua = master[code] * 1e6
  let copy_ua = copy[code] * 1e6
  echo "sweep $&code $&master_ua $&copy_ua"
  let code = code + 1
end
.endc
.end
