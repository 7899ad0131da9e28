.subckt startup VDD VSS vgp vbn vcn kick sense

* weak always-on bias
XMW1 wp wp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode
XMW2 wp wp wm VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode
XMW3 wm wm VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode

* core current detector
* det falls once vcn, which is vbn plus the drop on the bias resistor, lets the
* stack sink the pull-ups. The drop scales with the core current, so the trip is a
* share of it at every resistor corner and the pnps already conduct there.
XMU det wp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a few nA from the chain
XCD det VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ lifts det with a supply ramp
XMSA s1 vgp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, a twentieth of a core unit
XMSB det vgp s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second of the pair
XMD1 d1 vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ trips at 57 to 70% of the core current
XMD2 d2 vcn d1 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ stack
XMD3 det vcn d2 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=2.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ stack
XMK1 vgp det VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 5 to 8 uA on the 20 pF of mirror gates

* line replica, ends the strong pull above the target
* The trim units answer the line a few us late through their stack nodes, so a pull
* that waits for sense overshoots. The replica has no stack and answers at once.
XRP rep kick VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ single device, no slow stack nodes, trips about 50 mV above the line target
XRN rep vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ an eighth of the diode, about 14 nA

* sense comparator, ends the weak pull
XNS sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense diode, matched to XN2
XN2 weak sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain 1, weak pull ends near 55% of full sense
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
XMK2 kick strongg VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 14 uA or more, 0.7 V of the 120 pF line in 6 us
XMK3 kick weakg k3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch
XMK4 k3 VDD k4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long stack, about 1.2 uA for a slow final approach
XMK5 k4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack
.ends startup
