model fit: dac bit weights at 27 C, each dac on one bit
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/bias_dac.spice

vdd vdd 0 {vdd}

* dac bias from a 1 uA master
imaster vdd imaster 1u
ibias vdd ibias 0.25u
xbias vdd 0 imaster ibias vbn vcn dac_bias
vbit_cc bit_cc 0 0
vbit_ota bit_ota 0 0
vbit_fb bit_fb 0 0
xbuf_cc bit_cc 0 0 vdd vdd on_cc sky130_fd_sc_hd__buf_2
xbuf_ota bit_ota 0 0 vdd vdd on_ota sky130_fd_sc_hd__buf_2
xbuf_fb bit_fb 0 0 vdd vdd on_fb sky130_fd_sc_hd__buf_2
xdac_cc vdd 0 vbn vcn 0 0 0 0 0 on_cc out_cc bias_dac
xdac_ota vdd 0 vbn vcn 0 0 0 0 on_ota 0 out_ota bias_dac
xdac_fb vdd 0 vbn vcn 0 0 0 on_fb 0 0 out_fb bias_dac
xdac_cc8 vdd 0 vbn vcn 0 0 on_cc 0 0 0 out_cc8 bias_dac
xdac_ota16 vdd 0 vbn vcn 0 on_ota 0 0 0 0 out_ota16 bias_dac
xdac_fb32 vdd 0 vbn vcn on_fb 0 0 0 0 0 out_fb32 bias_dac
vmeter_cc pin_cc out_cc 0
vmeter_ota pin_ota out_ota 0
vmeter_fb pin_fb out_fb 0
vmeter_cc8 pin_cc8 out_cc8 0
vmeter_ota16 pin_ota16 out_ota16 0
vmeter_fb32 pin_fb32 out_fb32 0
xload_cc pin_cc pin_cc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ota pin_ota pin_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fb pin_fb pin_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cc8 pin_cc8 pin_cc8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ota16 pin_ota16 pin_ota16 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fb32 pin_fb32 pin_fb32 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam vsup = {vdd}
.control
option temp = 27

* dac bits, off and on
op
let off_cc = i(vmeter_cc)
let off_ota = i(vmeter_ota)
let off_fb = i(vmeter_fb)
let off_cc8 = i(vmeter_cc8)
let off_ota16 = i(vmeter_ota16)
let off_fb32 = i(vmeter_fb32)
set off = "$&off_cc $&off_ota $&off_fb $&off_cc8 $&off_ota16 $&off_fb32"
alter vbit_cc dc = $&vsup
alter vbit_ota dc = $&vsup
alter vbit_fb dc = $&vsup
op
let on_cc = i(vmeter_cc)
let on_ota = i(vmeter_ota)
let on_fb = i(vmeter_fb)
let on_cc8 = i(vmeter_cc8)
let on_ota16 = i(vmeter_ota16)
let on_fb32 = i(vmeter_fb32)
echo "dac_off $off"
echo "dac_on $&on_cc $&on_ota $&on_fb $&on_cc8 $&on_ota16 $&on_fb32"
rusage time
.endc
.end
