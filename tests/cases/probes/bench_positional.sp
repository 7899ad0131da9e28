repeated legs
xr1 out g 0 rep
xr2 out2 g 0 rep
.control
let a = @m.xr1.xu0.xt.msky130_fd_pr__nfet_01v8[id]
let b = @m.xr1.xu1.xt.msky130_fd_pr__nfet_01v8[id]
let c = @m.xr2.xu0.xt.msky130_fd_pr__nfet_01v8[id]
let d = @m.xr1.xu0.xt.msky130_fd_pr__nfet_01v8[id]
.endc
