bgr_core loop gain magnitude and phase on its own load, broken between ota_out and vgp, written for the datasheet

.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/core_wiring.inc

* loop break, voltage and current injection
vinj vgp ota_out dc 0 ac 1
iinj 0 vgp dc 0 ac 0

.options klu
.control
set wr_singlescale
set wr_vecnames
save vgp ota_out vinj#branch
op

* voltage injection
ac dec 20 1 100meg
let tv = -v(ota_out)/v(vgp)

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg
let ti = i(vinj)/(1 - i(vinj))

* both injections combined, so the loading at the break cancels
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = mag(t)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)
wrdata loop.txt gain_db phase_deg

meas ac ugf_hz when tmag=1 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
echo "phase_margin_deg = $&phase_margin_deg"
rusage time
.endc
.end
