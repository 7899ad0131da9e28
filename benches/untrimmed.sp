untrimmed: master current at trim code 25 with SEARCH low

.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/core_wiring.inc

* loop closed
vloop vgp ota_out 0

.options klu
.control
save vgp ota_out vtrim xcore.va xcore.vb xcore.vbn xcore.vcn xcore.xota.f1 xcore.xota.f2 xcore.xota.tail
+ @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
op
let untrimmed_ua = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let vgp_v = v(vgp)
let vbn_v = v(xcore.vbn)
let vcn_v = v(xcore.vcn)
let fold_v = v(xcore.xota.f1)
let tail_v = v(xcore.xota.tail)
let va_v = v(xcore.va)
echo "untrimmed_ua = $&untrimmed_ua"
echo "vgp_v = $&vgp_v"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "fold_v = $&fold_v"
echo "tail_v = $&tail_v"
echo "va_v = $&va_v"
.endc
.end
