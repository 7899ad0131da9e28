probe mapping bench
xamp vdd 0 in out amp
xbias vdd 0 b bias
.control
save @m.xamp.xin.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
alter @m.xamp.xin.msky130_fd_pr__nfet_01v8[delvto] = 1m
let unit = @m.xamp.xu1.xn.msky130_fd_pr__nfet_01v8[id]
let load = @m.xamp.xld.msky130_fd_pr__pfet_01v8[gm]
let both = @m.xamp.xin.msky130_fd_pr__nfet_01v8[id] / 2
.endc
