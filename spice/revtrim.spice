.include bgr_core.spice
.include trim_mirror.spice
.include dac_bias.spice
.include bias_dac.spice
.include comparator.spice
.include trim_logic.spice

.subckt revtrim VDD VSS IOUT_CC IOUT_OTA IOUT_FB
+ DAC_CC5 DAC_CC4 DAC_CC3 DAC_CC2 DAC_CC1 DAC_CC0
+ DAC_OTA5 DAC_OTA4 DAC_OTA3 DAC_OTA2 DAC_OTA1 DAC_OTA0
+ DAC_FB5 DAC_FB4 DAC_FB3 DAC_FB2 DAC_FB1 DAC_FB0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH TCLK RST_N ITEST
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

xcore VDD VSS vgp vgp icore ibias vtrim sense bgr_core

xtrim VDD VSS icore vtrim vtrim imaster icopy idle sense search_buf c5 c4 c3 c2 c1 c0 trim_mirror

xdacb VDD VSS imaster ibias vbn vcn dac_bias

xdac_cc VDD VSS vbn vcn DAC_CC5 DAC_CC4 DAC_CC3 DAC_CC2 DAC_CC1 DAC_CC0 IOUT_CC bias_dac
xdac_ota VDD VSS vbn vcn DAC_OTA5 DAC_OTA4 DAC_OTA3 DAC_OTA2 DAC_OTA1 DAC_OTA0 IOUT_OTA bias_dac
xdac_fb VDD VSS vbn vcn DAC_FB5 DAC_FB4 DAC_FB3 DAC_FB2 DAC_FB1 DAC_FB0 IOUT_FB bias_dac

xcmp VDD VSS ITEST ITEST icopy idle search_buf cmp cmp_vc cmp_vc comparator

* spice names ignore case, so the buffered SEARCH runs on search_buf
xlogic VDD VSS TCLK RST_N SEARCH cmp TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE c5 c4 c3 c2 c1 c0 search_buf trim_logic

* estimated wiring between blocks
cw_vgp vgp VSS 10f
cw_icore icore VSS 15f
cw_ibias ibias VSS 15f
cw_vtrim vtrim VSS 60f
cw_sense sense VSS 10f
cw_imaster imaster VSS 15f
cw_icopy icopy VSS 10f
cw_idle idle VSS 10f
cw_vbn vbn VSS 40f
cw_vcn vcn VSS 40f
cw_cmp cmp VSS 5f
.ends
