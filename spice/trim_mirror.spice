* trim unit, one per instance
.subckt trim_unit d g vdd
xs1 n1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, 0.42 by 60, gm/id 8, sigma about 1%
xs2 n2 g n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 d g n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xb1 m1 g vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, 4 by 32, four times the area at the same density
xb2 m g m1 vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc d g m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, leaves about 0.17 V on the pair
.ends

* bias unit, about 98 nA
* No cascode: near zero supply at ff_hot a cascode's source node floats a millivolt below VSS and
* the transient solver stalls on it, and a bias sink needs no output resistance.
.subckt turn_bias d g vss
xb d g vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* drain steering, to the output while the enable is high and to the dump otherwise
.subckt trim_steer d out dump enable vdd vss
xpi enableb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local complement
xni enableb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnout out enable d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage at 70 C
xndump dump enableb d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* copy bit steering, to the output only while searching
.subckt trim_steer_copy d out dump bit search vdd vss
xpa enableb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand of the bit and search
xpb enableb search vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna enableb bit x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb x search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi enable enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni enable enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnout out enable d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndump dump enableb d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt trim_mirror VDD VSS icore vtrim vreg imaster icopy idle sense search c5 c4 c3 c2 c1 c0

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

* line driver
* The follower pulls the line up. xpe wakes as ref falls when the line sits high, so the
* pull-down grows with the error instead of slewing at the 0.2 uA bias of xtf.
xfol VDD ref vreg VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt follower, keeps the diode cascodes saturated
xtf1 vreg icore VSS turn_bias
xtf2 vreg icore VSS turn_bias
xpe pdg ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tens of nA at rest, about 2 uA with ref collapsed
xpm pdg pdg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd vreg pdg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpk pdg hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle until the precharge ends, or it adds to the kick

* line damping
xrz ref rz VSS sky130_fd_pr__res_high_po w=0.35 l=770 $ 0.7 MOhm, crossover 60 to 115 kHz
xcz rz VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF

* damping precharge
* While the kick pulls the line, the diode is off and ref collapses. xpre then holds rz near a
* Vgs below the supply, close to its level in operation, until the sense current passes half of
* its final value. Without it the collapse drained the damping capacitor and the master overshot
* by half after every start.
xpre VDD hold rz VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the 2 uA that the collapsed ref draws
xhp1 hp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 28 nA
xhp2 hn vcp hp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn hn sense VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the sense diode
xhc hn VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ lifts hn with a supply ramp
xhb1 hb hn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer, so the slow comparison node drives no large gate
xhb2 hb hn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb3 hold hb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb4 hold hb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias
xtb vcp icore VSS turn_bias
xbd vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit current density, which leaves the units 0.18 to 0.23 V
xcb vcp VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ quiet cascode gates

* dump for steered current
xdump dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at or below the outputs, so the switches keep their drive at ss_cold

* reference diode, 140 units
xd128 sd vtrim VDD trim_unit_x64
xd128b sd vtrim VDD trim_unit_x64
xd8 sd vtrim VDD trim_unit_x8
xd4 sd vtrim VDD trim_unit_x4
xkd ref vcp sd VDD sky130_fd_pr__pfet_01v8 w=58.8 l=1 ad=17.052 as=17.052 pd=118.18 ps=118.18 $ 0.42 um a unit, equal unit drain voltages

* master, 115 units
xm64 sm vtrim VDD trim_unit_x64
xm32 sm vtrim VDD trim_unit_x32
xm16 sm vtrim VDD trim_unit_x16
xm2 sm vtrim VDD trim_unit_x2
xm1 sm vtrim VDD trim_unit
xkm imaster vcp sm VDD sky130_fd_pr__pfet_01v8 w=48.3 l=1 ad=14.007 as=14.007 pd=97.18 ps=97.18 $ scaled as the diode cascode

* master bits
xmb0 sm0 vtrim VDD trim_unit
xmb1 sm1 vtrim VDD trim_unit_x2
xmb2 sm2 vtrim VDD trim_unit_x4
xmb3 sm3 vtrim VDD trim_unit_x8
xmb4 sm4 vtrim VDD trim_unit_x16
xmb5 sm5 vtrim VDD trim_unit_x32
xkm0 dm0 vcp sm0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkm1 dm1 vcp sm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkm2 dm2 vcp sm2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkm3 dm3 vcp sm3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xkm4 dm4 vcp sm4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xkm5 dm5 vcp sm5 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xsm0 dm0 imaster dump c0 VDD VSS trim_steer
xsm1 dm1 imaster dump c1 VDD VSS trim_steer
xsm2 dm2 imaster dump c2 VDD VSS trim_steer
xsm3 dm3 imaster dump c3 VDD VSS trim_steer
xsm4 dm4 imaster dump c4 VDD VSS trim_steer
xsm5 dm5 imaster dump c5 VDD VSS trim_steer

* copy, 114.125 units, to icopy while searching and to the comparator's idle input otherwise
* Seven eighths of a unit lighter than the master. Half a unit makes the search round to the
* nearest code. The further three eighths (0.21 to 0.33% of the master, 0.26% at code 30) offset
* the comparator's trip below the tester's 1 uA, -0.19 to -0.28% over the corners: the current
* lost in the tester's 100 MOhm at the pin (0.10 to 0.28%) and the comparator's offset (-0.15 to 0%).
xc64 sc vtrim VDD trim_unit_x64
xc32 sc vtrim VDD trim_unit_x32
xc16 sc vtrim VDD trim_unit_x16
xc2 sc vtrim VDD trim_unit_x2
* the eighth: one unit split eight ways at its drain by equal cascodes, one into the copy, seven
* into the dump. A stack of 24 series devices did the same, but its floating nodes slowed every
* supply ramp several times.
xce se vtrim VDD trim_unit
xse1 dc vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 by 2, the eighth within about 10%
xse2 dump vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse3 dump vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse4 dump vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse5 dump vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse6 dump vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse7 dump vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xse8 dump vcp se VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkc dc vcp sc VDD sky130_fd_pr__pfet_01v8 w=48.09 l=1 ad=13.9461 as=13.9461 pd=96.76 ps=96.76 $ scaled as the diode cascode for 114.5 units; the 114 on sc now run 0.4% below its density
xsc dc icopy idle search VDD VSS trim_steer

* copy bits
xcb0 sc0 vtrim VDD trim_unit
xcb1 sc1 vtrim VDD trim_unit_x2
xcb2 sc2 vtrim VDD trim_unit_x4
xcb3 sc3 vtrim VDD trim_unit_x8
xcb4 sc4 vtrim VDD trim_unit_x16
xcb5 sc5 vtrim VDD trim_unit_x32
xkc0 dc0 vcp sc0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkc1 dc1 vcp sc1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkc2 dc2 vcp sc2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkc3 dc3 vcp sc3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xkc4 dc4 vcp sc4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xkc5 dc5 vcp sc5 VDD sky130_fd_pr__pfet_01v8 w=13.44 l=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xsc0 dc0 icopy dump c0 search VDD VSS trim_steer_copy
xsc1 dc1 icopy dump c1 search VDD VSS trim_steer_copy
xsc2 dc2 icopy dump c2 search VDD VSS trim_steer_copy
xsc3 dc3 icopy dump c3 search VDD VSS trim_steer_copy
xsc4 dc4 icopy dump c4 search VDD VSS trim_steer_copy
xsc5 dc5 icopy dump c5 search VDD VSS trim_steer_copy

* start-up sense, 4 units
xs4 ss vtrim VDD trim_unit_x4
xks sense vcp ss VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
