model fit: comparator trip at 27 C and the core resistor unit over temperature
.include $ROOT/spice/comparator.spice

vdd vdd 0 {vdd}

* comparator searching, tester on ITEST
vsearch search_src 0 {vdd}
xbufs search_src 0 0 vdd vdd search sky130_fd_sc_hd__buf_2
iitest 0 itest 1u
ritest itest 0 100meg
citest itest 0 100p
iicopy 0 icopy 1u
ccopy icopy 0 60f
* idle input low, the copy sends nothing there while searching
xcmp vdd 0 itest itest icopy 0 search cmp cmp_vc cmp_vc comparator

* one res_high_po unit of the core, 50 mV across
vunit unit 0 0.05
xunit unit 0 0 sky130_fd_pr__res_high_po w=0.35 l=99.5

.csparam vsup = {vdd}
.control
option temp = 27

* copy current at the trip against the pin current
let half = vsup / 2
set threshold = $&half
dc iicopy 0.98u 1.02u 0.1n
meas dc trip when v(cmp)=$threshold cross=1
meas dc vpin_trip find v(itest) when v(cmp)=$threshold cross=1
meas dc vnode_trip find v(icopy) when v(cmp)=$threshold cross=1
echo "cmp_trip $&trip $&vpin_trip $&vnode_trip"

* resistor unit over temperature
foreach temperature 0 27 70
  option temp = $temperature
  op
  let r_unit = -0.05 / i(vunit)
  echo "unit $temperature $&r_unit"
end
rusage time
.endc
.end
