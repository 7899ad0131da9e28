revtrim whole macro start-up through a 10 us supply ramp at trim code 25, master current and supply written for the datasheet
.param search_on = 1 search_off = 2 itest_on = 1 tester = 1u
* unity code 25
.param trim5 = 0 trim4 = 1 trim3 = 1 trim2 = 0 trim1 = 0 trim0 = 1
.include harness.inc
.include trim_pins.inc

.control
set wr_singlescale
set wr_vecnames
save v(vdd) @m.xdut.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
tran 100n 60u
rusage time

* master in uA on a 100 ns grid
let master_ua = @m.xdut.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let supply_v = v(vdd)
linearize master_ua supply_v
wrdata startup.txt supply_v master_ua

* time from the end of the ramp to the master staying within 5% of its final value
let last = length(master_ua) - 1
let master_final_ua = master_ua[last]
let band = abs(master_ua - master_final_ua) - 0.05 * master_final_ua
let j = last
while j > 0 and band[j] < 0
  let j = j - 1
end
let startup_us = (time[j] - 10u) * 1e6
echo "startup_us = $&startup_us"
echo "master_final_ua = $&master_final_ua"
.endc
.end
