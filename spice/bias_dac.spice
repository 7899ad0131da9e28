.subckt bias_dac VDD VSS vbn vcn d5 d4 d3 d2 d1 d0 iout

* bit switches
xs5 VDD VSS vcn d5 gate5 bias_dac_switch
xs4 VDD VSS vcn d4 gate4 bias_dac_switch
xs3 VDD VSS vcn d3 gate3 bias_dac_switch
xs2 VDD VSS vcn d2 gate2 bias_dac_switch
xs1 VDD VSS vcn d1 gate1 bias_dac_switch
xs0 VDD VSS vcn d0 gate0 bias_dac_switch

* bit 0
xu0_0 iout gate0 vbn VSS bias_dac_unit

* bit 1
xu1_0 iout gate1 vbn VSS bias_dac_unit
xu1_1 iout gate1 vbn VSS bias_dac_unit

* bit 2
xu2_0 iout gate2 vbn VSS bias_dac_unit
xu2_1 iout gate2 vbn VSS bias_dac_unit
xu2_2 iout gate2 vbn VSS bias_dac_unit
xu2_3 iout gate2 vbn VSS bias_dac_unit

* bit 3
xu3_0 iout gate3 vbn VSS bias_dac_unit
xu3_1 iout gate3 vbn VSS bias_dac_unit
xu3_2 iout gate3 vbn VSS bias_dac_unit
xu3_3 iout gate3 vbn VSS bias_dac_unit
xu3_4 iout gate3 vbn VSS bias_dac_unit
xu3_5 iout gate3 vbn VSS bias_dac_unit
xu3_6 iout gate3 vbn VSS bias_dac_unit
xu3_7 iout gate3 vbn VSS bias_dac_unit

* bit 4
xu4_0 iout gate4 vbn VSS bias_dac_unit
xu4_1 iout gate4 vbn VSS bias_dac_unit
xu4_2 iout gate4 vbn VSS bias_dac_unit
xu4_3 iout gate4 vbn VSS bias_dac_unit
xu4_4 iout gate4 vbn VSS bias_dac_unit
xu4_5 iout gate4 vbn VSS bias_dac_unit
xu4_6 iout gate4 vbn VSS bias_dac_unit
xu4_7 iout gate4 vbn VSS bias_dac_unit
xu4_8 iout gate4 vbn VSS bias_dac_unit
xu4_9 iout gate4 vbn VSS bias_dac_unit
xu4_10 iout gate4 vbn VSS bias_dac_unit
xu4_11 iout gate4 vbn VSS bias_dac_unit
xu4_12 iout gate4 vbn VSS bias_dac_unit
xu4_13 iout gate4 vbn VSS bias_dac_unit
xu4_14 iout gate4 vbn VSS bias_dac_unit
xu4_15 iout gate4 vbn VSS bias_dac_unit

* bit 5
xu5_0 iout gate5 vbn VSS bias_dac_unit
xu5_1 iout gate5 vbn VSS bias_dac_unit
xu5_2 iout gate5 vbn VSS bias_dac_unit
xu5_3 iout gate5 vbn VSS bias_dac_unit
xu5_4 iout gate5 vbn VSS bias_dac_unit
xu5_5 iout gate5 vbn VSS bias_dac_unit
xu5_6 iout gate5 vbn VSS bias_dac_unit
xu5_7 iout gate5 vbn VSS bias_dac_unit
xu5_8 iout gate5 vbn VSS bias_dac_unit
xu5_9 iout gate5 vbn VSS bias_dac_unit
xu5_10 iout gate5 vbn VSS bias_dac_unit
xu5_11 iout gate5 vbn VSS bias_dac_unit
xu5_12 iout gate5 vbn VSS bias_dac_unit
xu5_13 iout gate5 vbn VSS bias_dac_unit
xu5_14 iout gate5 vbn VSS bias_dac_unit
xu5_15 iout gate5 vbn VSS bias_dac_unit
xu5_16 iout gate5 vbn VSS bias_dac_unit
xu5_17 iout gate5 vbn VSS bias_dac_unit
xu5_18 iout gate5 vbn VSS bias_dac_unit
xu5_19 iout gate5 vbn VSS bias_dac_unit
xu5_20 iout gate5 vbn VSS bias_dac_unit
xu5_21 iout gate5 vbn VSS bias_dac_unit
xu5_22 iout gate5 vbn VSS bias_dac_unit
xu5_23 iout gate5 vbn VSS bias_dac_unit
xu5_24 iout gate5 vbn VSS bias_dac_unit
xu5_25 iout gate5 vbn VSS bias_dac_unit
xu5_26 iout gate5 vbn VSS bias_dac_unit
xu5_27 iout gate5 vbn VSS bias_dac_unit
xu5_28 iout gate5 vbn VSS bias_dac_unit
xu5_29 iout gate5 vbn VSS bias_dac_unit
xu5_30 iout gate5 vbn VSS bias_dac_unit
xu5_31 iout gate5 vbn VSS bias_dac_unit
.ends

.subckt bias_dac_unit drain gate vbn VSS
* 16 um2 in moderate inversion, sigma about 1.4%
xmn source vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt for swing at 0.35 V, long for output resistance
xmc drain gate source VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt bias_dac_switch VDD VSS vcn d gate
* complement, minimum size
xmip bar d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.5502 as=0.5502 pd=2.99 ps=2.99
xmin bar d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2751 as=0.2751 pd=2.15 ps=2.15
* pass gate, long to cut leakage
xmtn vcn d gate VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
xmtp vcn bar gate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
* holds the cascodes off
xmoff gate bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
.ends
