bgr_core loop gain and untrimmed master current, the loop broken between ota_out and vgp, into the trim mirror and dac_bias

.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice

vdd vdd 0 {vdd}

xdut vdd 0 ota_out vgp icore ibias vtrim sense bgr_core

* next stages as the top level wires them, search low at the unity code 25
xtrim vdd 0 icore vtrim vtrim imaster 0 0 sense 0 0 vdd vdd 0 0 vdd trim_mirror
xdacb vdd 0 imaster ibias vbn vcn dac_bias

* loop break, voltage and current injection
vinj vgp ota_out dc 0 ac 1
iinj 0 vgp dc 0 ac 0

.control
save vgp ota_out vinj#branch @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
op

* untrimmed master current, the loop closed through vinj at dc
let untrimmed_ua = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo "untrimmed_ua = $&untrimmed_ua"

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
let tph = 180/pi*cph(t)
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_at_ugf find tph at=ugf_hz

let phase_margin_deg = 180 + phase_at_ugf
let dc_gain_db = db(tmag[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
rusage time
.endc
.end
