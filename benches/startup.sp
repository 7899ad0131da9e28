bgr_core start-up with trim_mirror, dac_bias and the three dacs, master current timed at trim codes 0 and 63

.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/bias_dac.spice

.param ramp=10u
.param up=0
.param settle=60u
.param trim=0

* supply, ramped or already up
* A ramp starts at 50 mV, where no device conducts yet. Below it at ff_hot the floating nodes inside
* the series stacks (trim units, start-up detector) cost the solver thousands of iterations, and
* some offset cases never left the first microsecond.
.param vstart=50m
vdd vdd 0 pwl(0 {max(up*vdd, vstart)} {ramp} {vdd} {ramp+settle} {vdd})

* search low, every trim bit at the trim parameter, held by buffers
etrim trim_level 0 vdd 0 {trim}
xbs 0 0 0 vdd vdd search sky130_fd_sc_hd__buf_2
xb5 trim_level 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 trim_level 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 trim_level 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 trim_level 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 trim_level 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 trim_level 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2

* blocks wired as at the top level
xcore vdd 0 vgp vgp icore ibias vtrim sense bgr_core
xtrim vdd 0 icore vtrim vtrim imaster icopy idle sense search c5 c4 c3 c2 c1 c0 trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias

* dacs at full scale, their unit gates load vbn
xbd vdd 0 0 vdd vdd dcode sky130_fd_sc_hd__buf_2
xdac_cc vdd 0 vbn vcn dcode dcode dcode dcode dcode dcode iout_cc bias_dac
xdac_ota vdd 0 vbn vcn dcode dcode dcode dcode dcode dcode iout_ota bias_dac
xdac_fb vdd 0 vbn vcn dcode dcode dcode dcode dcode dcode iout_fb bias_dac

* channel mirrors on the dac pins
xload_cc iout_cc iout_cc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ota iout_ota iout_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fb iout_fb iout_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin_cc iout_cc 0 50f
cpin_ota iout_ota 0 50f
cpin_fb iout_fb 0 50f

* copy output into a comparator-like input, and its idle output into the comparator's
* level-shift follower with ITEST open
xcmp icopy icopy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidle 0 0 idle idle sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=17.2 as=17.2 pd=81.72 ps=81.72

* wires between blocks
cw_vgp vgp 0 10f
cw_icore icore 0 15f
cw_ibias ibias 0 15f
cw_vtrim vtrim 0 60f
cw_sense sense 0 10f
cw_imaster imaster 0 15f
cw_vbn vbn 0 40f
cw_vcn vcn 0 40f

* with up=1 the operating point holds the mirror gates at the supply, the zero-current state
.ic v(vgp)={up*vdd} v(vtrim)={up*vdd}

* Gear integration. The trapezoidal rule rang on the master's start-up peak and read it up to
* 2.4 times too high at a 1 us print step (101% against 41% with a 2 ns step cap, 10 us ramp at
* code 63 and ff_hot), and it crawled through the 1 ms ramp at ff_hot with an OTA offset in
* sub-nanosecond steps (486 s against 31 s).
.options method=gear

.control
set lowest = 1e3
set fast = 0
set slow = 0
set zero = 0
set fast_code0 = 0
set fast_code63 = 0
set overshoot = 0
set peak = 0

* input offset of 5.1 mV on one device: 4 sigma of a 12 by 12 um pair at 10.9 mV um, and about
* 8 sigma of the present 576 um2 pair
let offset = 4*sqrt(2)*10.9m/12
let negative = -offset
set plus = $&offset
set minus = $&negative

* every case is judged against the operating point at its own code and offset
* alter loses the temperature shift of a threshold, so both input devices are altered
* and the pair keeps only the intended difference
* rusage follows every analysis because reset clears the analysis time
foreach code 0 63
  let level = $code / 63
  set trim = $&level
  foreach offset 0 $plus $minus
    alterparam trim = $trim
    alterparam up=1
    alterparam ramp=10u
    reset
    save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
    if $offset <> 0
      alter @m.xcore.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $offset
      alter @m.xcore.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
    end
    op
    rusage time
    let iop = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
    set iop = $&iop
    echo "operating point, code $code, offset $offset V: master $&iop A"

    * 10 us ramp
    alterparam up=0
    alterparam ramp=10u
    reset
    save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
    if $offset <> 0
      alter @m.xcore.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $offset
      alter @m.xcore.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
    end
    tran 1u 70u
    rusage time
    let im = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
    let last = length(im) - 1
    let final = im[last]
    let band = abs(im - final) - 0.05*final
    let j = last
    while j > 0 and band[j] < 0
      let j = j - 1
    end
    let late = (time[j] - 10u)*1e6
    let ratio = final/$iop
    if ratio < $lowest
      set lowest = $&ratio
    end
    let over = 100*(vecmax(im)/final - 1)
    if over > $overshoot
      set overshoot = $&over
      let top = vecmax(im)*1e6
      set peak = $&top
    end
    if late > $fast
      set fast = $&late
    end
    if $code = 0 and late > $fast_code0
      set fast_code0 = $&late
    end
    if $code = 63 and late > $fast_code63
      set fast_code63 = $&late
    end
    echo "10 us ramp, code $code, offset $offset V: master $&final A, ratio $&ratio, within 5% from $&late us"

    * 1 ms ramp
    alterparam up=0
    alterparam ramp=1m
    reset
    save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
    if $offset <> 0
      alter @m.xcore.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $offset
      alter @m.xcore.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
    end
    tran 20u 1.08m
    rusage time
    let im = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
    let last = length(im) - 1
    let final = im[last]
    let band = abs(im - final) - 0.05*final
    let j = last
    while j > 0 and band[j] < 0
      let j = j - 1
    end
    let late = (time[j] - 1m)*1e6
    let ratio = final/$iop
    if ratio < $lowest
      set lowest = $&ratio
    end
    let over = 100*(vecmax(im)/final - 1)
    if over > $overshoot
      set overshoot = $&over
      let top = vecmax(im)*1e6
      set peak = $&top
    end
    if late > $slow
      set slow = $&late
    end
    echo "1 ms ramp, code $code, offset $offset V: master $&final A, ratio $&ratio, within 5% from $&late us"

    * zero-current start at no offset, supply up and the mirror gates at the rail
    if $offset = 0
      alterparam up=1
      alterparam ramp=1n
      reset
      save @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
      tran 1u 60u
      rusage time
      let im = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
      let last = length(im) - 1
      let final = im[last]
      let band = abs(im - final) - 0.05*final
      let j = last
      while j > 0 and band[j] < 0
        let j = j - 1
      end
      let late = (time[j] - 0)*1e6
      let ratio = final/$iop
      if ratio < $lowest
        set lowest = $&ratio
      end
      let over = 100*(vecmax(im)/final - 1)
      if over > $overshoot
        set overshoot = $&over
        let top = vecmax(im)*1e6
        set peak = $&top
      end
      if late > $zero
        set zero = $&late
      end
      echo "zero-current start, code $code, offset $offset V: master $&final A, ratio $&ratio, within 5% from $&late us"
    end
  end
end

echo "startup_us = $fast"
echo "startup_code0_us = $fast_code0"
echo "startup_code63_us = $fast_code63"
echo "startup_slow_us = $slow"
echo "startup_zero_us = $zero"
echo "settled_ratio = $lowest"
echo "overshoot_pct = $overshoot"
echo "overshoot_peak_ua = $peak"
.endc
.end
