* trim unit, one per instance
.subckt trim_unit d g vdd
xs1 n1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, 0.42 by 60, gm/id 8, sigma about 1%
xs2 n2 g n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 d g n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* half unit, twice the length
.subckt trim_half d g vdd
xs1 n1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, 0.42 by 120
xs2 n2 g n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 n3 g n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 n4 g n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 n5 g n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 d g n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* binary tree of units
.subckt trim_unit_x2 d g vdd
xa d g vdd trim_unit
xb d g vdd trim_unit
.ends

.subckt trim_unit_x4 d g vdd
xa d g vdd trim_unit_x2
xb d g vdd trim_unit_x2
.ends

.subckt trim_unit_x8 d g vdd
xa d g vdd trim_unit_x4
xb d g vdd trim_unit_x4
.ends

.subckt trim_unit_x16 d g vdd
xa d g vdd trim_unit_x8
xb d g vdd trim_unit_x8
.ends

.subckt trim_unit_x32 d g vdd
xa d g vdd trim_unit_x16
xb d g vdd trim_unit_x16
.ends

.subckt trim_unit_x64 d g vdd
xa d g vdd trim_unit_x32
xb d g vdd trim_unit_x32
.ends

* turnaround unit, cascode gate tied to the input
.subckt turn_unit d g vss
xb m g vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, about 98 nA
xc d g m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, leaves about 0.17 V on xb
.ends

* gate switch, line when on and supply when off
.subckt trim_gate g line enable vdd vss
xn g enable line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the line, no dc current
xp g enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the gates at the supply
c1 g vss 5f $ wire
.ends

* drain steering of one copy bit
.subckt trim_steer d out bit vdd vss
xpi bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement
xni bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnout out bit d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the copy output
xndump vss bitb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to the dump
c1 d vss 5f $ wire
.ends

.subckt trim_mirror VDD VSS icore vtrim vreg imaster icopy sense search c5 c4 c3 c2 c1 c0

* turnaround, 5 in and 10 out
xti1 icore icore VSS turn_unit
xti2 icore icore VSS turn_unit
xti3 icore icore VSS turn_unit
xti4 icore icore VSS turn_unit
xti5 icore icore VSS turn_unit
xto1 ref icore VSS turn_unit
xto2 ref icore VSS turn_unit
xto3 ref icore VSS turn_unit
xto4 ref icore VSS turn_unit
xto5 ref icore VSS turn_unit
xto6 ref icore VSS turn_unit
xto7 ref icore VSS turn_unit
xto8 ref icore VSS turn_unit
xto9 ref icore VSS turn_unit
xto10 ref icore VSS turn_unit

* line regulator
xfol VDD ref vreg VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt follower, keeps the diode cascodes saturated
xtf1 vreg icore VSS turn_unit
xtf2 vreg icore VSS turn_unit
xrz ref rz VSS sky130_fd_pr__res_high_po w=0.35 l=550 $ 0.5 MOhm damping, sets the line crossover near 110 kHz
xcz rz VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF, zero near 32 kHz, 60 deg left and a 5 us tail

* damping precharge
* The line follows the supply during the ramp, so xpre charges rz to about a Vgs below it and the
* damping capacitor needs little charge from the diode once the kick ends. It is off by about 0.5 V
* once the line is regulated.
xpre VDD vtrim rz VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt for the highest precharge, charges 10 pF within the ramp

* cascode bias
xtb vcp icore VSS turn_unit
xbd vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit current density, so units keep 0.35 V
xcb vcp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ quiet cascode gates

* reference diode, 140 units
xd128 sd vtrim VDD trim_unit_x64
xd128b sd vtrim VDD trim_unit_x64
xd8 sd vtrim VDD trim_unit_x8
xd4 sd vtrim VDD trim_unit_x4
xkd ref vcp sd VDD sky130_fd_pr__pfet_01v8 w=58.8 l=1 ad=17.052 as=17.052 pd=118.18 ps=118.18 $ 0.42 um a unit, equal unit drain voltages

* master, 115 units and bits
xm64 sm vtrim VDD trim_unit_x64
xm32 sm vtrim VDD trim_unit_x32
xm16 sm vtrim VDD trim_unit_x16
xm2 sm vtrim VDD trim_unit_x2
xm1 sm vtrim VDD trim_unit
xkm imaster vcp sm VDD sky130_fd_pr__pfet_01v8 w=48.3 l=1 ad=14.007 as=14.007 pd=97.18 ps=97.18 $ scaled as the diode cascode
xmb0 sm0 gm0 VDD trim_unit
xmb1 sm1 gm1 VDD trim_unit_x2
xmb2 sm2 gm2 VDD trim_unit_x4
xmb3 sm3 gm3 VDD trim_unit_x8
xmb4 sm4 gm4 VDD trim_unit_x16
xmb5 sm5 gm5 VDD trim_unit_x32
xkm0 imaster vcp sm0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkm1 imaster vcp sm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkm2 imaster vcp sm2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkm3 imaster vcp sm3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xkm4 imaster vcp sm4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xkm5 imaster vcp sm5 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xgm0 gm0 vtrim c0 VDD VSS trim_gate
xgm1 gm1 vtrim c1 VDD VSS trim_gate
xgm2 gm2 vtrim c2 VDD VSS trim_gate
xgm3 gm3 vtrim c3 VDD VSS trim_gate
xgm4 gm4 vtrim c4 VDD VSS trim_gate
xgm5 gm5 vtrim c5 VDD VSS trim_gate

* copy, 114.5 units and bits, gates on the line only while searching
xgc gcopy vtrim search VDD VSS trim_gate
xc64 sc gcopy VDD trim_unit_x64
xc32 sc gcopy VDD trim_unit_x32
xc16 sc gcopy VDD trim_unit_x16
xc2 sc gcopy VDD trim_unit_x2
xch sc gcopy VDD trim_half
xkc icopy vcp sc VDD sky130_fd_pr__pfet_01v8 w=48.09 l=1 ad=13.9461 as=13.9461 pd=96.76 ps=96.76 $ scaled as the diode cascode
xcb0 sc0 gcopy VDD trim_unit
xcb1 sc1 gcopy VDD trim_unit_x2
xcb2 sc2 gcopy VDD trim_unit_x4
xcb3 sc3 gcopy VDD trim_unit_x8
xcb4 sc4 gcopy VDD trim_unit_x16
xcb5 sc5 gcopy VDD trim_unit_x32
xkc0 dc0 vcp sc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ own cascode ahead of the steering
xkc1 dc1 vcp sc1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkc2 dc2 vcp sc2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkc3 dc3 vcp sc3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xkc4 dc4 vcp sc4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xkc5 dc5 vcp sc5 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xsc0 dc0 icopy c0 VDD VSS trim_steer
xsc1 dc1 icopy c1 VDD VSS trim_steer
xsc2 dc2 icopy c2 VDD VSS trim_steer
xsc3 dc3 icopy c3 VDD VSS trim_steer
xsc4 dc4 icopy c4 VDD VSS trim_steer
xsc5 dc5 icopy c5 VDD VSS trim_steer

* start-up sense, 4 units
xs4 ss vtrim VDD trim_unit_x4
xks sense vcp ss VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wires
cw_ref ref VSS 30f
cw_vcp vcp VSS 50f
cw_sd sd VSS 20f
cw_sm sm VSS 20f
cw_sc sc VSS 20f
cw_vtrim vtrim VSS 300f
cw_gcopy gcopy VSS 100f
cw_imaster imaster VSS 80f
cw_icopy icopy VSS 80f
cw_icore icore VSS 20f
.ends
