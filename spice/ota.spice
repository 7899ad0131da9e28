.subckt ota VDD VSS inp inn out vgp vbn vcn

* bias branch
XMG1 g1 vgp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series act as 10 by 20, half a core unit
XMG5 vcn vgp g1 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second of the pair
XRS1 vcn rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5 $ drop sets cascode headroom and start-up trip
XRS2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS8 rs7 rs8 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS9 rs8 rs9 VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XRS10 rs9 vbn VSS sky130_fd_pr__res_high_po w=0.35 l=99.5
XMG2 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak inversion at the first cut's density, keeps vbn for the start-up trip
XMG3 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow diode, leaves 0.2 V on the load
XMG4 vcp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the diode current

* input pair and tail
XMT1 t1 vgp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two in series act as one core unit
XMT2 tail vgp t1 VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second of the pair
XMI1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=8 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ low vt for headroom at ss, 576 um2 in weak inversion, sigma 0.45 mV
XMI2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=8 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ low vt for headroom at ss, 576 um2 in weak inversion, sigma 0.45 mV

* folded cascode
XMN1 f1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 1.3 times the diode, 130 um2, sigma 0.3 mV
XMN2 f2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 1.3 times the diode, 130 um2, sigma 0.3 mV
XMN3 x vcn f1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMN4 out vcn f2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMP5 p5 x VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=11 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load mirror, 60 um2, sigma 0.76 mV
XMP6 p6 x VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=11 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ load mirror, 60 um2, sigma 0.76 mV
XMP7 x vcp p5 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide cascode, low vsg
XMP8 out vcp p6 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide cascode, low vsg
.ends ota
