model check: master current at the held code from 0 to 70 C, search low
.include model_blocks.inc

.control
foreach temperature 0 10 20 30 40 50 60 70
  option temp = $temperature
  op
  let master_ua = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  echo "held $temperature $&master_ua"
end
rusage time
.endc
.end
