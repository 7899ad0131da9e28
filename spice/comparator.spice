.subckt comparator VDD VSS itest itest_sense icopy search cmp vc vc_gate

* search complement
xis searchb search VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns searchb search VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, about 0.3 uA while searching
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb pb rb VSS sky130_fd_pr__res_high_po w=0.35 l=2100 $ 2 MOhm
xsb rb search VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob pb search VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the bias off
xpn nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the reference
xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulated input, itest held near 0.18 V
xms1 m1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 3600 um2 with the two below, pair sigma 0.1%
xms2 m2 ng m1 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xms3 itest ng m2 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xfol VSS itest_sense ng ng sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ level shift of about 0.4 V, own well
xpf ng pb VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ seven times the reference, puts the gate pole above the crossover
xcin itest VSS sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 40 pF, bounds the crossover with a small pin capacitance

* mirror to the comparison node
xmc1 k1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches the input stack
xmc2 k2 ng k1 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmc3 k3 ng k2 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
* the cascode loop closes at the level above, vc to vc_gate, so that a bench can break it
xcas icopy vc_gate k3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vt, its gate stays inside the amplifier range

* regulated cascode, holds k3 at the itest voltage
xat at pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the reference
xa1 ad itest_sense at VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.74 mV sigma, room for vc above the pair
xa2 vc k3 at VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa3 ad ad VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2, since the loads' mismatch set most of the trip offset at ss
xa4 vc ad VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt load leaves the pair 0.2 V
xcc vc VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, dominant pole of the cascode loop with the larger pair and loads
xvo vc searchb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage with clamps to the node
xgs gs searchb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the gain stage while off
xga out1 icopy gs VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip about 0.9 V below the supply
xgl out1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the reference
xcn VDD out1 icopy VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, sources the node
xcp VSS out1 icopy icopy sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, low vt so it reaches at 1.62 V
xgo out1 searchb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved inverter, then output inverter
xip1 ip pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ limits the current at the threshold
xip2 mid out1 ip VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin2 mid out1 in VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin1 in nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo mid search VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds cmp low while off
xop cmp mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon cmp mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state, every current stopped and the pin on the input stack as a diode
* The pin rests a little above its regulated level, and the regulator pulls it down
* within microseconds of SEARCH. Charging the pin from 0 V on the tester current took
* up to 45 us at ff and 1.62 V, past the first decision.
xti itest searchb ng VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input stack as a diode

* wires
cw_cn icopy VSS 5f
cw_ng ng VSS 50f
cw_out1 out1 VSS 3f
cw_k3 k3 VSS 5f
cw_vc vc VSS 3f
cw_mid mid VSS 3f
cw_pb pb VSS 20f
.ends
