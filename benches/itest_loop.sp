itest_loop: ITEST regulator loop gain, broken between itest and its sense input
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}
vio vio 0 {vdd}
vsearch search_src 0 {vdd}
xbufs search_src 0 0 vio vio search sky130_fd_sc_hd__buf_2

* tester on ITEST, capacitance set per case
iitest 0 itest 1u
ritest itest 0 100meg
citest itest 0 100p

* copy array stand-in at the pin current, with its drain capacitance
iicopy 0 icopy 0.998u
ccopy icopy 0 60f

* injection, voltage in series and current into the sense input
vinj sense itest dc 0 ac 1
iinj 0 sense dc 0 ac 0

* idle input low, the copy sends nothing there while searching
xdut vdd 0 itest sense icopy 0 search cmp cmp_vc cmp_vc comparator

.control
let pins = vector(3)
let pins[0] = 10p
let pins[1] = 100p
let pins[2] = 200p
let margins = vector(3)
let crossings = vector(3)
let case = 0
while case < 3
  let cpin = pins[case]
  alter citest = $&cpin
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 10 100meg
  set first = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 10 100meg
  let va1 = {$first}.v(itest)
  let vb1 = {$first}.v(sense)
  let i1 = -{$first}.i(vinj)
  let v2 = v(sense)
  let i2 = -i(vinj)

  * Tian injection: driver itest = H v(sense) - Zo i, sense load Zl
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
let pm_10p_deg = margins[0]
let pm_100p_deg = margins[1]
let pm_200p_deg = margins[2]
let unity_10p_khz = crossings[0] / 1e3
let unity_200p_khz = crossings[2] / 1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_10p_deg = $&pm_10p_deg"
echo "pm_100p_deg = $&pm_100p_deg"
echo "pm_200p_deg = $&pm_200p_deg"
echo "unity_10p_khz = $&unity_10p_khz"
echo "unity_200p_khz = $&unity_200p_khz"
rusage time
.endc
.end
