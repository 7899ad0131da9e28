first_decision: bit 5 decided with SEARCH just before a TCLK edge and ITEST forced at the procedure's lead
.include $ROOT/spice/comparator.spice

* tester procedure step 4 lead, SEARCH 20 ns before the first TCLK rising edge
.param lead = 40u ahead = 20n period = 20u force_at = 1u
.param search_at = {force_at + lead}
.param edge2 = {search_at + ahead + period}
.param edge3 = {edge2 + period}

* bit 5 trial against the pin current, and the copy at code 0 (114.125 of 146.125 units)
.param ipin = 0.998u overdrive = 0.015
.param trial = {ipin * (1 + overdrive)}
.param code0 = {trial * 114.125 / 146.125}

vdd vdd 0 {vdd}
vio vio 0 {vdd}
vsearch search_src 0 pwl(0 0 {search_at} 0 {search_at + 2n} {vdd})
xbufs search_src 0 0 vio vio search sky130_fd_sc_hd__buf_2

* tester on ITEST
iitest 0 itest pwl(0 0 {force_at} 0 {force_at + 10n} 1u)
ritest itest 0 100meg
citest itest 0 100p

* copy at code 0 from SEARCH, stepped to the trial on the second edge
iicopy 0 icopy pwl(0 0 {search_at} 0 {search_at + 10n} {code0} {edge2} {code0} {edge2 + 10n} {trial})
ccopy icopy 0 60f

* the same fixed units on the idle input until SEARCH
iidle 0 idle pwl(0 {code0} {search_at} {code0} {search_at + 10n} 0)

xdut vdd 0 itest itest icopy idle search cmp cmp_vc cmp_vc comparator

.csparam decide_s = {edge3}
.csparam stop_s = {edge3 + 0.1u}
.csparam search_s = {search_at}
.csparam vsup = {vdd}
.control
save v(cmp) v(itest)

* pin current at the decision
tran 50n $&stop_s
meas tran vpin find v(itest) at=$&decide_s
meas tran vpin_search find v(itest) at=$&search_s
let pin_current = 1u - vpin / 100meg
let pin_current_ua = pin_current * 1e6
echo "pin_current_ua = $&pin_current_ua"
echo "v_itest_search_v = $&vpin_search"
echo "v_itest_decide_v = $&vpin"
alterparam ipin = $&pin_current

* cmp must be 0 with the copy above the pin current and 1 below it
set errors = 0
foreach drive 0.015 -0.015
  alterparam overdrive = $drive
  reset
  tran 50n $&stop_s
  meas tran level find v(cmp) at=$&decide_s
  let wrong = $errors + (($drive gt 0) * (level gt vsup / 2) + ($drive lt 0) * (level lt vsup / 2))
  set errors = $&wrong
end
echo "decision_errors = $errors"

* overdrive at which the decision turns, 0.05% steps
set low = -0.03
set high = 0.03
foreach step 1 2 3 4 5 6 7
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam overdrive = $middle
  reset
  tran 50n $&stop_s
  meas tran level find v(cmp) at=$&decide_s
  if level gt vsup / 2
    set low = $middle
  else
    set high = $middle
  end
end
let first_trip_pct = 50 * ($low + $high)
echo "first_trip_pct = $&first_trip_pct"
rusage time
.endc
.end
