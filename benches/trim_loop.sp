trim_loop: trim line regulator loop gain, broken between vreg and vtrim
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

* blocks wired as in revtrim, with the break between vreg and vtrim
xcore vdd 0 vgp vgp icore ibias vtrim sense bgr_core
xtrim vdd 0 icore vtrim vreg imaster icopy idle sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias
xcmp vdd 0 itest itest icopy idle search cmp cmp_vc cmp_vc comparator

* injection, voltage in series and current into the line
vinj vtrim vreg dc 0 ac 1
iinj 0 vtrim dc 0 ac 0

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

.options klu noopiter
.csparam vsup = {vdd}
.control
let margins = vector(4)
let crossings = vector(4)
let case = 0
while case < 4
  * cases: search low and high, codes 0 and 63
  let search_level = vsup * (case % 2)
  let code_level = vsup * floor(case / 2)
  alter vsearch dc = $&search_level
  alter vb0 dc = $&code_level
  alter vb1 dc = $&code_level
  alter vb2 dc = $&code_level
  alter vb3 dc = $&code_level
  alter vb4 dc = $&code_level
  alter vb5 dc = $&code_level
  op
  destroy

  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 100 100meg
  set first = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 100 100meg
  let va1 = {$first}.v(vreg)
  let vb1 = {$first}.v(vtrim)
  let i1 = -{$first}.i(vinj)
  let v2 = v(vtrim)
  let i2 = -i(vinj)

  * Tian injection: driver vreg = H v(vtrim) - Zo i, line load Zl
  let zl = vb1 / i1
  let shift = v2 * i1 / i2
  let h = (va1 - shift) / (vb1 - shift)
  let zo = (h - 1) * v2 / i2
  let loop = -h * zl / (zl + zo)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac phase_at_unity find loop_phase when loop_mag=1 fall=1
  meas ac unity_hz when loop_mag=1 fall=1
  let margins[case] = 180 + phase_at_unity
  let crossings[case] = unity_hz
  destroy {$first}
  destroy
  let case = case + 1
end

let phase_margin_deg = vecmin(margins)
let pm_search_low_code0_deg = margins[0]
let pm_search_high_code0_deg = margins[1]
let pm_search_low_code63_deg = margins[2]
let pm_search_high_code63_deg = margins[3]
let unity_low_code0_khz = crossings[0] / 1e3
let unity_high_code63_khz = crossings[3] / 1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_search_low_code0_deg = $&pm_search_low_code0_deg"
echo "pm_search_high_code0_deg = $&pm_search_high_code0_deg"
echo "pm_search_low_code63_deg = $&pm_search_low_code63_deg"
echo "pm_search_high_code63_deg = $&pm_search_high_code63_deg"
echo "unity_low_code0_khz = $&unity_low_code0_khz"
echo "unity_high_code63_khz = $&unity_high_code63_khz"
rusage time
.endc
.end
