revtrim held-code drift, trimmed at 27 C and held over temperature and supply
.param search_on = 71u search_off = 250u itest_on = 30u
.param trim5 = 0 trim4 = 0 trim3 = 0 trim2 = 0 trim1 = 0 trim0 = 0
.include harness.inc
.include trim_pins.inc

.control
let held = vector(9)
let point = 0
save v(vdd) v(DONE) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)
+ @m.xdut.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]

* search at 27 C and the corner's supply
option temp = 27
tran 50n 250u
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran bit5 find v(CODE5) at=250u
meas tran bit4 find v(CODE4) at=250u
meas tran bit3 find v(CODE3) at=250u
meas tran bit2 find v(CODE2) at=250u
meas tran bit1 find v(CODE1) at=250u
meas tran bit0 find v(CODE0) at=250u
let code = 32 * (bit5 gt half) + 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
print code

* the tester writes the code and lowers SEARCH
let level = 2 * half
let on5 = level * (bit5 gt half)
let on4 = level * (bit4 gt half)
let on3 = level * (bit3 gt half)
let on2 = level * (bit2 gt half)
let on1 = level * (bit1 gt half)
let on0 = level * (bit0 gt half)
alter vtr5 dc = $&on5
alter vtr4 dc = $&on4
alter vtr3 dc = $&on3
alter vtr2 dc = $&on2
alter vtr1 dc = $&on1
alter vtr0 dc = $&on0
alter @vsearch[pwl] = [ 0 0 1 0 ]
alter @iitest[pwl] = [ 0 0 1 0 ]

* held code, fresh power-up at each temperature and supply
foreach temperature 0 27 70
  option temp = $temperature
  foreach supply 1.62 1.80 1.98
    alter @vdd[pwl] = [ 0 0 10u $supply ]
    alter @vio[pwl] = [ 0 0 10u $supply ]
    alter vch dc = $supply
    tran 100n 90u
    let imaster = @m.xdut.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
    meas tran held_a avg imaster from=80u to=90u
    let held[point] = held_a
    let point = point + 1
  end
end

let deviation = abs(held / 1u - 1) * 100
let drift_pct = vecmax(deviation)
let held_ua = held * 1e6
print held_ua
let supply_share_pct = 0
let temp_share_pct = 0
let index = 0
while index lt 3
  let at_temp = held[3 * index] + 0 * vector(3)
  let at_temp[1] = held[3 * index + 1]
  let at_temp[2] = held[3 * index + 2]
  let share = (vecmax(at_temp) - vecmin(at_temp)) / 1u * 100
  if share gt supply_share_pct
    let supply_share_pct = share
  end
  let at_supply = held[index] + 0 * vector(3)
  let at_supply[1] = held[index + 3]
  let at_supply[2] = held[index + 6]
  let share = (vecmax(at_supply) - vecmin(at_supply)) / 1u * 100
  if share gt temp_share_pct
    let temp_share_pct = share
  end
  let index = index + 1
end
print drift_pct supply_share_pct temp_share_pct
rusage time
.endc
.end
