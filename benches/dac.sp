dac output compliance and code sweep

.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/bias_dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* master and cascode bias currents
imaster vdd imaster 1u
ibias vdd ibias 0.25u
xbias vdd 0 imaster ibias vbn vcn dac_bias

* code inputs, one source a bit for all three dacs
vb5 b5 0 {vdd}
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

* code drivers
xbuf_cc5 b5 0 0 vdd vdd cc5 sky130_fd_sc_hd__buf_2
xbuf_cc4 b4 0 0 vdd vdd cc4 sky130_fd_sc_hd__buf_2
xbuf_cc3 b3 0 0 vdd vdd cc3 sky130_fd_sc_hd__buf_2
xbuf_cc2 b2 0 0 vdd vdd cc2 sky130_fd_sc_hd__buf_2
xbuf_cc1 b1 0 0 vdd vdd cc1 sky130_fd_sc_hd__buf_2
xbuf_cc0 b0 0 0 vdd vdd cc0 sky130_fd_sc_hd__buf_2
xbuf_ota5 b5 0 0 vdd vdd ota5 sky130_fd_sc_hd__buf_2
xbuf_ota4 b4 0 0 vdd vdd ota4 sky130_fd_sc_hd__buf_2
xbuf_ota3 b3 0 0 vdd vdd ota3 sky130_fd_sc_hd__buf_2
xbuf_ota2 b2 0 0 vdd vdd ota2 sky130_fd_sc_hd__buf_2
xbuf_ota1 b1 0 0 vdd vdd ota1 sky130_fd_sc_hd__buf_2
xbuf_ota0 b0 0 0 vdd vdd ota0 sky130_fd_sc_hd__buf_2
xbuf_fb5 b5 0 0 vdd vdd fb5 sky130_fd_sc_hd__buf_2
xbuf_fb4 b4 0 0 vdd vdd fb4 sky130_fd_sc_hd__buf_2
xbuf_fb3 b3 0 0 vdd vdd fb3 sky130_fd_sc_hd__buf_2
xbuf_fb2 b2 0 0 vdd vdd fb2 sky130_fd_sc_hd__buf_2
xbuf_fb1 b1 0 0 vdd vdd fb1 sky130_fd_sc_hd__buf_2
xbuf_fb0 b0 0 0 vdd vdd fb0 sky130_fd_sc_hd__buf_2

* dacs
xdac_cc vdd 0 vbn vcn cc5 cc4 cc3 cc2 cc1 cc0 out_cc bias_dac
xdac_ota vdd 0 vbn vcn ota5 ota4 ota3 ota2 ota1 ota0 out_ota bias_dac
xdac_fb vdd 0 vbn vcn fb5 fb4 fb3 fb2 fb1 fb0 out_fb bias_dac

* pin ammeters
vmeter_cc pin_cc out_cc 0
vmeter_ota pin_ota out_ota 0
vmeter_fb pin_fb out_fb 0

* channel mirrors, low vt to sit mid-range
xload_cc pin_cc pin_cc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ota pin_ota pin_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fb pin_fb pin_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin_cc pin_cc 0 50f
cpin_ota pin_ota 0 50f
cpin_fb pin_fb 0 50f

* pin forcing
* The forcing resistors are 1 TOhm while the mirrors alone load the pins, and
* 1 mOhm during the sweep. The open state leaks under 1 pA.
vforce force 0 0.9
rforce_cc pin_cc force 1e12
rforce_ota pin_ota force 1e12
rforce_fb pin_fb force 1e12

.control
save i(vmeter_cc) i(vmeter_ota) i(vmeter_fb) v(pin_cc) v(pin_ota) v(pin_fb)

* operating point at code 63
op
let pin_cc_v = v(pin_cc)
let pin_ota_v = v(pin_ota)
let pin_fb_v = v(pin_fb)
print pin_cc_v pin_ota_v pin_fb_v
let full_cc = i(vmeter_cc)
let full_ota = i(vmeter_ota)
let full_fb = i(vmeter_fb)
set full_cc = "$&full_cc"
set full_ota = "$&full_ota"
set full_fb = "$&full_fb"

* compliance sweep
alter rforce_cc = 1e-3
alter rforce_ota = 1e-3
alter rforce_fb = 1e-3
dc vforce 0.35 1.45 0.01
let compliance_cc_pct = 100 * (vecmax(i(vmeter_cc)) - vecmin(i(vmeter_cc))) / $full_cc
let compliance_ota_pct = 100 * (vecmax(i(vmeter_ota)) - vecmin(i(vmeter_ota))) / $full_ota
let compliance_fb_pct = 100 * (vecmax(i(vmeter_fb)) - vecmin(i(vmeter_fb))) / $full_fb
print compliance_cc_pct compliance_ota_pct compliance_fb_pct
alter rforce_cc = 1e12
alter rforce_ota = 1e12
alter rforce_fb = 1e12

* every code into the channel mirrors
* The loop's vectors live in the constants plot, which every op plot can read.
setplot const
let code_cc = vector(64) * 0
let code_ota = vector(64) * 0
let code_fb = vector(64) * 0
let weights = vector(6)
let weights[0] = 32
let weights[1] = 16
let weights[2] = 8
let weights[3] = 4
let weights[4] = 2
let weights[5] = 1
let code = 0
while code < 64
  let rest = code
  let bit = 5
  while bit >= 0
    let weight = weights[5 - bit]
    let level = 0
    if rest >= weight
      let level = supply
      let rest = rest - weight
    end
    alter vb$&bit dc = $&level
    let bit = bit - 1
  end
  op
  let code_cc[code] = i(vmeter_cc)
  let code_ota[code] = i(vmeter_ota)
  let code_fb[code] = i(vmeter_fb)
  let code = code + 1
end

* full scale, gain error, linearity of the schematic
foreach dac cc ota fb
  let current = code_{$dac}
  let fullscale_{$dac}_ua = 1e6 * current[63]
  let gain_error_{$dac}_pct = 100 * (current[63] / 6.3e-6 - 1)
  let lsb = (current[63] - current[0]) / 63
  let steps = (current[1,63] - current[0,62]) / lsb - 1
  let ramp = (current - current[0]) / lsb - vector(64)
  let dnl_sch_{$dac}_lsb = vecmax(abs(steps))
  let inl_sch_{$dac}_lsb = vecmax(abs(ramp))
  let zero_{$dac}_na = 1e9 * current[0]
  print fullscale_{$dac}_ua gain_error_{$dac}_pct dnl_sch_{$dac}_lsb inl_sch_{$dac}_lsb zero_{$dac}_na
end

* every code for the datasheet, in uA
foreach dac cc ota fb
  let reading = code_{$dac}
  let index = 0
  while index < 64
    let reading_ua = 1e6 * reading[index]
    echo "dac $dac $&index $&reading_ua"
    let index = index + 1
  end
end
rusage time
.endc

.end
