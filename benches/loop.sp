bgr_core loop gain, broken between ota_out and vgp

.include $ROOT/spice/bgr_core.spice

* icore into a turnaround like the trim mirror's, 5 units in and 10 out
.subckt turnaround in out vss
xb1 m1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 in in m1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 m2 in vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 out in m2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

vdd vdd 0 {vdd}

xdut vdd 0 ota_out vgp icore ibias line sense bgr_core

* next stages
xturn icore ref 0 turnaround
xref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfol vdd ref line 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink line icore 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
cline line 0 100p
xsense sense line vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=20 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbias ibias ibias level 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlevel level ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop break, voltage and current injection
vinj vgp ota_out dc 0 ac 1
iinj 0 vgp dc 0 ac 0

.control
save vgp ota_out xdut.va xdut.vb vinj#branch
op

* voltage injection
ac dec 20 1 100meg
let tv = -v(ota_out)/v(vgp)
let ota = v(ota_out)/(v(xdut.vb) - v(xdut.va))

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
