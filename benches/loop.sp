bgr_core loop gain on its own load, broken between ota_out and vgp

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
save vgp ota_out xcore.va xcore.vb vinj#branch
op

* voltage injection
ac dec 20 1 100meg
let tv = -v(ota_out)/v(vgp)
let ota = v(ota_out)/(v(xcore.vb) - v(xcore.va))

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg
let ti = i(vinj)/(1 - i(vinj))

* both injections combined, so the loading at the break cancels
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_at_ugf find tph at=ugf_hz

let phase_margin_deg = 180 + phase_at_ugf
let dc_gain_db = db(tmag[0])
let ota_gain_db = db(mag(ac1.ota[0]))
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "ota_gain_db = $&ota_gain_db"
rusage time
.endc
.end
