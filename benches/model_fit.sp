model fit: core and trim mirror at code 0 over temperature, and each trim bit at 27 C
.include model_blocks.inc

.control

* core over temperature, search low, code 0
foreach temperature 0 27 70
  option temp = $temperature
  op
  let vbe = v(xcore.va)
  let vr1 = v(xcore.vb) - v(xcore.ve2)
  let icore_ua = i(vicore) * 1e6
  let master_ua = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  echo "core $temperature $&vbe $&vr1 $&icore_ua $&master_ua"
end

* master and copy at code 0 and at each bit alone, search high
option temp = 27
alter vsearch dc = $&vsup
op
let icore_ua = i(vicore) * 1e6
let master_ua = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let copy_ua = i(vcopy) * 1e6
echo "bits none $&icore_ua $&master_ua $&copy_ua"
foreach bit 0 1 2 3 4 5
  alter vtr$bit dc = $&vsup
  op
  let icore_ua = i(vicore) * 1e6
  let master_ua = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let copy_ua = i(vcopy) * 1e6
  echo "bits $bit $&icore_ua $&master_ua $&copy_ua"
  alter vtr$bit dc = 0
end
rusage time
.endc
.end
