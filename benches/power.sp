revtrim quiescent power, SEARCH low, comparator off
.param search_on = 1 search_off = 2 itest_on = 1 tester = 1u
* unity code 25
.param trim5 = 0 trim4 = 1 trim3 = 1 trim2 = 0 trim1 = 0 trim0 = 1
.include harness.inc
.include trim_pins.inc

.control
save v(vdd) i(vdd)
tran 100n 150u
meas tran supply_a avg i(vdd) from=100u to=150u
meas tran level find v(vdd) at=150u
let quiescent_uw = -supply_a * level * 1e6
let quiescent_ua = -supply_a * 1e6
print quiescent_uw quiescent_ua
rusage time
.endc
.end
