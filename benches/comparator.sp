comparator: resolution, sign, ITEST voltage and supply current
.include $ROOT/spice/comparator.spice

.param ibase = 0.9982u
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* search through a standard cell, high from 5 us to 200 us
vsearch search_src 0 dc 0 pwl(0 0 5u 0 5.002u {vdd} 200u {vdd} 200.002u 0)
xbufs search_src 0 0 vio vio search sky130_fd_sc_hd__buf_2

* tester on ITEST, forced before search
iitest 0 itest 1u
ritest itest 0 100meg
citest itest 0 100p

* icopy stimulus around the pin current, with the copy array drain capacitance
iicopy 0 icopy pwl(0 0 5u 0 5.01u {ibase - 224n}
+ 60u {ibase - 224n} 60.01u {ibase + 2.8n}
+ 80u {ibase + 2.8n} 80.01u {ibase + 224n}
+ 100u {ibase + 224n} 100.01u {ibase - 2.8n}
+ 120u {ibase - 2.8n} 120.01u {ibase + 10n}
+ 140u {ibase + 10n} 140.01u {ibase - 10n}
+ 160u {ibase - 10n} 160.01u {ibase + 10n}
+ 180u {ibase + 10n} 180.01u {ibase - 10n}
+ 200u {ibase - 10n} 200.01u 0)
ccopy icopy 0 60f

* copy's fixed units on the idle input while search is low
iidle 0 idle pwl(0 {0.78 * ibase} 5u {0.78 * ibase} 5.01u 0 200u 0 200.01u {0.78 * ibase})

xdut vdd 0 itest itest icopy idle search cmp cmp_vc cmp_vc comparator

.csparam vsup = {vdd}
.control
save v(cmp) v(itest) i(vdd) v(icopy)

* pin current at search, so icopy steps around what reaches the pin
tran 50n 58u
meas tran vpin avg v(itest) from=50u to=58u
let ipin = 1u - vpin / 100meg
let pin_current_ua = ipin * 1e6
set pin_current = $&pin_current_ua
alterparam ibase = $&ipin
reset

tran 20n 260u
let half = vsup / 2
let tfall = 1
let trise = 1
meas tran tfall trig at=60.01u targ v(cmp) val=$&half td=60.01u fall=1
meas tran trise trig at=100.01u targ v(cmp) val=$&half td=100.01u rise=1
let delay_fall_us = tfall * 1e6
let delay_rise_us = trise * 1e6

* cmp is 1 exactly when icopy is below the pin current
meas tran c58 find v(cmp) at=58u
meas tran c98 find v(cmp) at=98u
meas tran c138 find v(cmp) at=138u
meas tran c158 find v(cmp) at=158u
meas tran c178 find v(cmp) at=178u
meas tran c198 find v(cmp) at=198u
let sign_errors = (c58 lt half) + (c98 gt half) + (c138 gt half) + (c158 lt half) + (c178 gt half) + (c198 lt half)
let sign_checks = 6

* cmp must hold still once a step of 10 nA or more has resolved, from 5 us after
* the step to the next one; the 2.8 nA steps lie inside the trip's mismatch spread
let cmp_chatter = 0
compose starts values 20e-6 85e-6 125e-6 145e-6 165e-6 185e-6
compose stops values 60e-6 100e-6 140e-6 160e-6 180e-6 200e-6
let window = 0
while window < 6
  let inside = (time ge starts[window]) * (time le stops[window])
  let span = vecmax(v(cmp) * inside) - vecmin(v(cmp) * inside + vsup * (1 - inside))
  let cmp_chatter = cmp_chatter + (span gt half)
  let window = window + 1
end

meas tran v_itest_v avg v(itest) from=150u to=158u
meas tran isearch avg i(vdd) from=150u to=158u
let supply_search_ua = -isearch * 1e6
meas tran peak_before max v(itest) from=1u to=5u
meas tran peak_after max v(itest) from=202u to=260u
let v_itest_off_peak_v = peak_before
if peak_after gt peak_before
  let v_itest_off_peak_v = peak_after
end
meas tran ioff avg i(vdd) from=250u to=260u
let supply_off_na = -ioff * 1e9

echo "delay_fall_us = $&delay_fall_us"
echo "delay_rise_us = $&delay_rise_us"
echo "sign_errors = $&sign_errors"
echo "sign_checks = $&sign_checks"
echo "cmp_chatter = $&cmp_chatter"
echo "v_itest_v = $&v_itest_v"
echo "v_itest_off_peak_v = $&v_itest_off_peak_v"
echo "supply_search_ua = $&supply_search_ua"
echo "supply_off_na = $&supply_off_na"
echo "pin_current_ua = $pin_current"
* static trip point against the pin current
set threshold = $&half
alter vsearch dc = $&vsup
let sweep_low = $pin_current * 1e-6 - 20n
let sweep_high = $pin_current * 1e-6 + 20n
dc iicopy $&sweep_low $&sweep_high 0.1n
meas dc trip when v(cmp)=$threshold cross=1
meas dc vpin_trip find v(itest) when v(cmp)=$threshold cross=1
let trip_offset_pct = 100 * (trip / (1u - vpin_trip / 100meg) - 1)

echo "trip_offset_pct = $&trip_offset_pct"
rusage time
.endc
.end
