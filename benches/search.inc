* whole-macro search as the tester procedure runs it: SEARCH from search_on to search_off, CODE
* written back to TRIM, and the master read from 20 us after SEARCH falls

* tester procedure step 7, CODE written to TRIM
xbt5 CODE5 0 0 vio vio TRIM5 sky130_fd_sc_hd__buf_2
xbt4 CODE4 0 0 vio vio TRIM4 sky130_fd_sc_hd__buf_2
xbt3 CODE3 0 0 vio vio TRIM3 sky130_fd_sc_hd__buf_2
xbt2 CODE2 0 0 vio vio TRIM2 sky130_fd_sc_hd__buf_2
xbt1 CODE1 0 0 vio vio TRIM1 sky130_fd_sc_hd__buf_2
xbt0 CODE0 0 0 vio vio TRIM0 sky130_fd_sc_hd__buf_2

.csparam search_on_s = {search_on}
.csparam search_off_s = {search_off}
.csparam tester_a = {tester}
.csparam settled_s = {search_on + 29u}
.csparam done_s = {search_off - 5u}
.csparam before_s = {search_on - 1u}
.csparam read_s = {search_off + 20u}
.csparam stop_s = {search_off + 30u}
.control
save v(vdd) v(ITEST) v(DONE) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ @m.xdut.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmcc.msky130_fd_pr__pfet_01v8_lvt[id]
tran 500n $&stop_s
let imaster = @m.xdut.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
let iout_cc = abs(@m.xmcc.msky130_fd_pr__pfet_01v8_lvt[id])
let half = v(vdd)[length(v(vdd)) - 1] / 2

meas tran imaster_a avg imaster from=$&read_s to=$&stop_s

* tester procedure step 9, IOUT_CC at code 10 read through the channel mirror
meas tran iout_cc_a avg iout_cc from=$&read_s to=$&stop_s
meas tran done_at when v(DONE)=$&half rise=1
meas tran v_itest_search_v avg v(ITEST) from=$&settled_s to=$&done_s
meas tran v_itest_low_peak_v max v(ITEST) from=20u to=$&before_s
meas tran bit5 find v(CODE5) at=$&stop_s
meas tran bit4 find v(CODE4) at=$&stop_s
meas tran bit3 find v(CODE3) at=$&stop_s
meas tran bit2 find v(CODE2) at=$&stop_s
meas tran bit1 find v(CODE1) at=$&stop_s
meas tran bit0 find v(CODE0) at=$&stop_s

let trim_error_pct = (imaster_a / tester_a - 1) * 100
let imaster_ua = imaster_a * 1e6
let code = 32 * (bit5 gt half) + 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let done_after_search_us = (done_at - search_on_s) * 1e6
let itest_loss_pct = v_itest_search_v / 100meg / tester_a * 100
let iout_cc_ua = iout_cc_a * 1e6
let dac_check_error_pct = (iout_cc_ua - 1) * 100
print trim_error_pct imaster_ua code done_after_search_us v_itest_search_v itest_loss_pct v_itest_low_peak_v
print iout_cc_ua dac_check_error_pct

* master after SEARCH falls, last time outside 0.1% of its read value
let outside = (abs(imaster - imaster_a) gt 1m * imaster_a) * (time ge search_off_s)
let late = vecmax(outside * time) - search_off_s
let search_fall_settle_us = (late gt 0) * late * 1e6
print search_fall_settle_us
rusage time
.endc
