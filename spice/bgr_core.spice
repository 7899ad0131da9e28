.include ota.spice
.include startup.spice

.subckt bgr_core VDD VSS ota_out vgp icore ibias kick sense

* mirror, two units a branch
XMA1 sa vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, sigma 0.3 mV
XMA2 sa vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, sigma 0.3 mV
XMA3 va VSS sa VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, gate at vss leaves 0.4 V at ss
XMA4 va VSS sa VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, gate at vss leaves 0.4 V at ss
XMB1 sb vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, sigma 0.3 mV
XMB2 sb vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, sigma 0.3 mV
XMB3 vb VSS sb VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, gate at vss leaves 0.4 V at ss
XMB4 vb VSS sb VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, gate at vss leaves 0.4 V at ss
XMC1 sc vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, sigma 0.3 mV
XMC2 sc vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, sigma 0.3 mV
XMC3 icore VSS sc VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, gate at vss leaves 0.4 V at ss
XMC4 icore VSS sc VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, gate at vss leaves 0.4 V at ss
XMD1 sd vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit
XMD2 ibias VSS sd VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* pnp 1:8
XQ1 VSS VSS va sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* ptat resistor
XR11 vb r1n1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ unit segment, 0.1 Mohm
XR12 r1n1 ve2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5

* ctat resistors
XR2A1 va r2a1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ same unit as r1
XR2A2 r2a1 r2a2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A3 r2a2 r2a3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A4 r2a3 r2a4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A5 r2a4 r2a5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A6 r2a5 r2a6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A7 r2a6 r2a7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A8 r2a7 r2a8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A9 r2a8 r2a9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A10 r2a9 r2a10 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A11 r2a10 r2a11 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A12 r2a11 r2a12 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A13 r2a12 r2a13 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A14 r2a13 r2a14 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A15 r2a14 r2a15 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A16 r2a15 r2a16 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A17 r2a16 r2a17 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A18 r2a17 r2a18 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A19 r2a18 r2a19 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A20 r2a19 r2a20 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A21 r2a20 r2a21 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A22 r2a21 r2a22 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A23 r2a22 r2a23 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A24 r2a23 r2a24 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A25 r2a24 r2a25 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A26 r2a25 r2a26 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A27 r2a26 r2a27 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A28 r2a27 r2a28 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A29 r2a28 r2a29 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2A30 r2a29 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B1 vb r2b1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ same unit as r1
XR2B2 r2b1 r2b2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B3 r2b2 r2b3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B4 r2b3 r2b4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B5 r2b4 r2b5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B6 r2b5 r2b6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B7 r2b6 r2b7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B8 r2b7 r2b8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B9 r2b8 r2b9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B10 r2b9 r2b10 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B11 r2b10 r2b11 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B12 r2b11 r2b12 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B13 r2b12 r2b13 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B14 r2b13 r2b14 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B15 r2b14 r2b15 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B16 r2b15 r2b16 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B17 r2b16 r2b17 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B18 r2b17 r2b18 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B19 r2b18 r2b19 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B20 r2b19 r2b20 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B21 r2b20 r2b21 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B22 r2b21 r2b22 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B23 r2b22 r2b23 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B24 r2b23 r2b24 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B25 r2b24 r2b25 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B26 r2b25 r2b26 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B27 r2b26 r2b27 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B28 r2b27 r2b28 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B29 r2b28 r2b29 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XR2B30 r2b29 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=99.5

* loop amplifier and dominant pole
xota VDD VSS vb va ota_out vgp vbn vcn ota
XC1 vgp VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ sets the loop bandwidth

* start-up
xstart VDD VSS vgp vbn vcn kick sense startup
.ends bgr_core
