cascode_loop: comparator's regulated cascode loop gain, broken between the amplifier and the cascode gate
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}
vio vio 0 {vdd}
vsearch search_src 0 {vdd}
xbufs search_src 0 0 vio vio search sky130_fd_sc_hd__buf_2

* tester on ITEST
iitest 0 itest 1u
ritest itest 0 100meg
citest itest 0 100p

* copy array stand-in, set per case, with its drain capacitance
iicopy 0 icopy 0.998u
ccopy icopy 0 60f

* injection, voltage in series and current into the cascode gate
vinj gate amp dc 0 ac 1
iinj 0 gate dc 0 ac 0

* idle input low, the copy sends nothing there while searching
xdut vdd 0 itest itest icopy 0 search cmp amp gate comparator

.control
* copy at the pin current, and 224 nA below and above it, which clamp the comparison node
let copies = vector(3)
let copies[0] = 0.998u
let copies[1] = 0.774u
let copies[2] = 1.222u
let margins = vector(3)
let crossings = vector(3)
let case = 0
while case < 3
  let copy = copies[case]
  alter iicopy dc = $&copy
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 10 1g
  set first = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 10 1g
  let va1 = {$first}.v(amp)
  let vb1 = {$first}.v(gate)
  let i1 = -{$first}.i(vinj)
  let v2 = v(gate)
  let i2 = -i(vinj)

  * Tian injection: driver amp = H v(gate) - Zo i, gate load Zl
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
  let dc_gain_db = db(loop_mag[0])
  echo "loop case $&case, dc gain $&dc_gain_db dB"
  destroy {$first}
  destroy
  let case = case + 1
end

let phase_margin_deg = vecmin(margins)
let pm_trip_deg = margins[0]
let pm_low_deg = margins[1]
let pm_high_deg = margins[2]
let unity_trip_khz = crossings[0] / 1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_trip_deg = $&pm_trip_deg"
echo "pm_low_deg = $&pm_low_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "unity_trip_khz = $&unity_trip_khz"
rusage time
.endc
.end
