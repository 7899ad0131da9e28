.subckt comparator VDD VSS itest itest_sense icopy idle search cmp vc vc_gate

* search complement
xis searchb search VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
xns searchb search VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8

* bias, about 0.3 uA while searching
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.86 as=0.86 pd=4.86 ps=4.86
xrb pb rb VSS sky130_fd_pr__res_high_po w=0.35 l=2100 $ 2 MOhm
xsb rb search VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
xob pb search VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8 $ holds the bias off
xpn nb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.43 as=0.43 pd=2.86 ps=2.86 $ half the reference
xnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.43 as=0.43 pd=2.86 ps=2.86

* regulated input, itest held near 0.2 V
xms1 m1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=25.8 as=25.8 pd=121.72 ps=121.72 $ 3600 um2 with the two below, pair sigma 0.1%
xms2 m2 ng m1 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=25.8 as=25.8 pd=121.72 ps=121.72
xms3 itest ng m2 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=25.8 as=25.8 pd=121.72 ps=121.72
xfol VSS itest_sense ng ng sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=17.2 as=17.2 pd=81.72 ps=81.72 $ level shift in its own well, wide so that the stacks keep their headroom at ss
xpf ng pb VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=4 ad=6.02 as=6.02 pd=29.72 ps=29.72 $ seven times the reference, puts the gate pole above the crossover
xcin itest VSS sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 40 pF, bounds the crossover with a small pin capacitance

* mirror to the comparison node
xmc1 k1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=25.8 as=25.8 pd=121.72 ps=121.72 $ matches the input stack
xmc2 k2 ng k1 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=25.8 as=25.8 pd=121.72 ps=121.72
xmc3 k3 ng k2 VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=25.8 as=25.8 pd=121.72 ps=121.72
* the cascode loop closes at the level above, vc to vc_gate, so that a bench can break it
xcas icopy vc_gate k3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=4.3 as=4.3 pd=21.72 ps=21.72 $ low vt, its gate stays inside the amplifier range

* regulated cascode, holds k3 at the itest voltage
xat at pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.43 as=0.43 pd=2.86 ps=2.86 $ half the reference
xa1 ad itest_sense at VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=6.88 as=6.88 pd=33.72 ps=33.72 $ 0.74 mV sigma, room for vc above the pair
xa2 vc k3 at VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=6.88 as=6.88 pd=33.72 ps=33.72
xa3 ad ad VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.86 as=0.86 pd=5.72 ps=5.72 $ 16 um2, since the loads' mismatch set most of the trip offset at ss
xa4 vc ad VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.86 as=0.86 pd=5.72 ps=5.72 $ low vt load leaves the pair 0.2 V
xcc vc VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, dominant pole of the cascode loop with the larger pair and loads
xvo vc searchb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8

* gain stage with clamps to the node
xgs gs searchb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.92 as=1.92 pd=8.96 ps=8.96 $ cuts the gain stage while off
xga out1 icopy gs VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.43 as=0.43 pd=2.86 ps=2.86 $ trip about 0.9 V below the supply
* The sink runs at three quarters of the reference. At a quarter the clamp loop rang for
* 2 us after a trim step with the copy 14 nA above the pin current, since out1 came back
* from the kick far slower than xga drove it up. The node now rests about 75 mV lower.
xgl out1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.645 as=0.645 pd=3.86 ps=3.86
xcn VDD out1 icopy VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.48 as=0.48 pd=2.96 ps=2.96 $ clamp, sources the node
xcp VSS out1 icopy icopy sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.43 as=0.43 pd=2.86 ps=2.86 $ clamp, low vt so it reaches at 1.62 V
xgo out1 searchb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8

* starved inverter, then output inverter
xip1 ip pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.215 as=0.215 pd=1.86 ps=1.86 $ limits the current at the threshold
xip2 mid out1 ip VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2751 as=0.2751 pd=2.15 ps=2.15
xin2 mid out1 in VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2751 as=0.2751 pd=2.15 ps=2.15
xin1 in nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.215 as=0.215 pd=1.86 ps=1.86
xmo mid search VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8 $ holds cmp low while off
xop cmp mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.4032 as=0.4032 pd=2.64 ps=2.64
xon cmp mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2751 as=0.2751 pd=2.15 ps=2.15

* off state
* The copy's fixed units arrive on idle while SEARCH is low and bias the follower in place of
* xpf, so the pin is already regulated when SEARCH rises. A pin still settling at the first
* decision pours its 140 pF into the input stack and shifts the mirrored current.
xidle ng searchb idle VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.48 as=0.48 pd=2.96 ps=2.96
.ends
