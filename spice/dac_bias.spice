.subckt dac_bias VDD VSS imaster ibias vbn vcn

* reference diode
* ten unit mirrors, sized as in the cells
xr0 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr7 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr8 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr9 source imaster VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* whole master current, 7 um so its source tracks the 1 um cell cascodes
XMC imaster vcn source VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=4 ad=3.01 as=3.01 pd=14.86 ps=14.86

* cascode bias
* cell cascode density at 0.25 uA
xmb ibias ibias level VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 ad=1.075 as=1.075 pd=5.86 ps=5.86
* drops about 0.15 V, the mirror drain voltage
xmy level ibias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.43 as=0.43 pd=2.86 ps=2.86

* gate line joins
* no dc current, each pair is one net at dc
xrn imaster vbn VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrc ibias vcn VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends
