.include unit.spice

.subckt cell a b VSS
xm1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1 a b VSS pair
xu2 a b VSS pair
xc1 a VSS sky130_fd_pr__cap_mim_m3_1
+ w=10 l=20
xr1 a b VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 35 um2
xq1 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
