* revtrim with the tester pins, the channel loads and the tester current source

.include $ROOT/spice/revtrim.spice

* tester procedure step 1, supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vio vio 0 pwl(0 0 10u {vdd})
vch vch 0 {vdd}

* tester pins through standard cells, TCLK running from the ramp, RST_N released
* (tester procedure step 2) and SEARCH raised (step 5)
vtclk tclk_src 0 pulse(0 {vdd} 10u 2n 2n 10u 20u)
vrst rst_src 0 pwl(0 0 20u 0 20.01u {vdd})
vsearch search_src 0 pwl(0 0 {search_on} 0 {search_on + 10n} {vdd} {search_off} {vdd} {search_off + 10n} 0)
xbtclk tclk_src 0 0 vio vio TCLK sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vio vio RST_N sky130_fd_sc_hd__buf_2
xbsearch search_src 0 0 vio vio SEARCH sky130_fd_sc_hd__buf_2

* dac codes 10, 20 and 5, DAC_CC at 10 for the check of step 9
vhi code_hi 0 pwl(0 0 10u {vdd})
xcc5 0 0 0 vio vio DAC_CC5 sky130_fd_sc_hd__buf_2
xcc4 0 0 0 vio vio DAC_CC4 sky130_fd_sc_hd__buf_2
xcc3 code_hi 0 0 vio vio DAC_CC3 sky130_fd_sc_hd__buf_2
xcc2 0 0 0 vio vio DAC_CC2 sky130_fd_sc_hd__buf_2
xcc1 code_hi 0 0 vio vio DAC_CC1 sky130_fd_sc_hd__buf_2
xcc0 0 0 0 vio vio DAC_CC0 sky130_fd_sc_hd__buf_2
xota5 0 0 0 vio vio DAC_OTA5 sky130_fd_sc_hd__buf_2
xota4 code_hi 0 0 vio vio DAC_OTA4 sky130_fd_sc_hd__buf_2
xota3 0 0 0 vio vio DAC_OTA3 sky130_fd_sc_hd__buf_2
xota2 code_hi 0 0 vio vio DAC_OTA2 sky130_fd_sc_hd__buf_2
xota1 0 0 0 vio vio DAC_OTA1 sky130_fd_sc_hd__buf_2
xota0 0 0 0 vio vio DAC_OTA0 sky130_fd_sc_hd__buf_2
xfb5 0 0 0 vio vio DAC_FB5 sky130_fd_sc_hd__buf_2
xfb4 0 0 0 vio vio DAC_FB4 sky130_fd_sc_hd__buf_2
xfb3 0 0 0 vio vio DAC_FB3 sky130_fd_sc_hd__buf_2
xfb2 code_hi 0 0 vio vio DAC_FB2 sky130_fd_sc_hd__buf_2
xfb1 0 0 0 vio vio DAC_FB1 sky130_fd_sc_hd__buf_2
xfb0 code_hi 0 0 vio vio DAC_FB0 sky130_fd_sc_hd__buf_2

* channel mirrors on the dac pins
xmcc IOUT_CC IOUT_CC vch vch sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmota IOUT_OTA IOUT_OTA vch vch sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb IOUT_FB IOUT_FB vch vch sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tester current source, 100 MOhm and 100 pF, forced in step 4
iitest 0 ITEST pwl(0 0 {itest_on} 0 {itest_on + 10n} {tester})
ritest ITEST 0 100meg
citest ITEST 0 100p

xdut vdd 0 IOUT_CC IOUT_OTA IOUT_FB
+ DAC_CC5 DAC_CC4 DAC_CC3 DAC_CC2 DAC_CC1 DAC_CC0
+ DAC_OTA5 DAC_OTA4 DAC_OTA3 DAC_OTA2 DAC_OTA1 DAC_OTA0
+ DAC_FB5 DAC_FB4 DAC_FB3 DAC_FB2 DAC_FB1 DAC_FB0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH TCLK RST_N ITEST
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE revtrim
