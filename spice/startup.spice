.subckt startup VDD VSS vgp vbn vcn kick sense

* weak always-on bias
XMW1 wp wp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode
XMW2 wp wp wm VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode
XMW3 wm wm VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode

* core current detector
* det falls once vcn, which is vbn plus the drop on the bias resistor, lets the long
* stack sink the pull-ups. The drop scales with the core current, so the trip is a
* share of it at every resistor corner and the pnps already conduct there.
XMU det wp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a few nA from the chain
XCD det VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ lifts det with a supply ramp
XMSA s1 vgp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, about 12 nA of core current
XMSB det vgp s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second of the pair
XMD1 d1 vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long stack, trips at 55 to 75% of the core current
XMD2 d2 vcn d1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
XMD3 det vcn d2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
XMK1 vgp det VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, about 2.4 uA on vgp

* line replica, ends the strong pull above the target
* The trim units answer the line a few us late through their stack nodes, so a pull
* that waits for sense overshoots. The replica has no stack and answers at once.
XRP rep kick VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single device, no slow stack nodes, trips about 50 mV above the line target
XRN rep vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of the diode, about 14 nA

* sense comparator, ends the weak pull
XNS sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense diode, small gate area for speed
XN2 weak sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ gain 0.6, weak pull ends near 80% of full sense
XP2A p2 vgp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, about 12 nA of core current
XP2B weak vgp p2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second of the pair
XMH2 weak det VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the weak pull off until the core runs

* strong pull only while the core runs and the replica is off
XNA na rep VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
XNB strongg det na VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor gate
XNC strongg rep VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor gate
XND strongg det VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor gate

* weak pull buffer
XBW1 weakb weak VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the comparator node light
XBW2 weakb weak VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XBW3 weakg weakb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch
XBW4 weakg weakb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch

* pull devices
XMK2 kick strongg VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 6 uA at full gate drive
XMK3 kick weakg k3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMK4 k3 VDD k4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long stack, about 0.6 uA for a slow final approach
XMK5 k4 VDD k5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
XMK6 k5 VDD k6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
XMK7 k6 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack

* wire estimates
cw_det det VSS 5f
cw_rep rep VSS 3f
cw_sense sense VSS 10f
cw_weak weak VSS 3f
cw_strongg strongg VSS 3f
cw_weakg weakg VSS 3f
cw_kick kick VSS 20f
cw_wp wp VSS 3f
cw_wm wm VSS 3f
.ends startup
