core_sensitivity: untrimmed master current for +1 mV of threshold on one device at a time

.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/trim_mirror.spice
.include $ROOT/spice/dac_bias.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/core_wiring.inc

* loop closed
vloop vgp ota_out 0

.options klu
.control
op
let nominal = @m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
set nominal = $&nominal
let untrimmed_ua = nominal * 1e6
echo "untrimmed_ua = $&untrimmed_ua"

* alter replaces the kit's own delvto, so 1 mV is added to the value read back

* pair plus
let shift = @m.xcore.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shift
op
let sens_pair_plus_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_pair_plus_pct = $&sens_pair_plus_pct"
alter @m.xcore.xota.xmi1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $restore

* pair minus
let shift = @m.xcore.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shift
op
let sens_pair_minus_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_pair_minus_pct = $&sens_pair_minus_pct"
alter @m.xcore.xota.xmi2.msky130_fd_pr__pfet_01v8_lvt[delvto] = $restore

* sink plus
let shift = @m.xcore.xota.xmn1.msky130_fd_pr__nfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xota.xmn1.msky130_fd_pr__nfet_01v8[delvto] = $&shift
op
let sens_sink_plus_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_sink_plus_pct = $&sens_sink_plus_pct"
alter @m.xcore.xota.xmn1.msky130_fd_pr__nfet_01v8[delvto] = $restore

* sink minus
let shift = @m.xcore.xota.xmn2.msky130_fd_pr__nfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xota.xmn2.msky130_fd_pr__nfet_01v8[delvto] = $&shift
op
let sens_sink_minus_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_sink_minus_pct = $&sens_sink_minus_pct"
alter @m.xcore.xota.xmn2.msky130_fd_pr__nfet_01v8[delvto] = $restore

* load diode
let shift = @m.xcore.xota.xmp5.msky130_fd_pr__pfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xota.xmp5.msky130_fd_pr__pfet_01v8[delvto] = $&shift
op
let sens_load_diode_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_load_diode_pct = $&sens_load_diode_pct"
alter @m.xcore.xota.xmp5.msky130_fd_pr__pfet_01v8[delvto] = $restore

* load out
let shift = @m.xcore.xota.xmp6.msky130_fd_pr__pfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xota.xmp6.msky130_fd_pr__pfet_01v8[delvto] = $&shift
op
let sens_load_out_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_load_out_pct = $&sens_load_out_pct"
alter @m.xcore.xota.xmp6.msky130_fd_pr__pfet_01v8[delvto] = $restore

* mirror a
let shift = @m.xcore.xma1.msky130_fd_pr__pfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xma1.msky130_fd_pr__pfet_01v8[delvto] = $&shift
op
let sens_mirror_a_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_mirror_a_pct = $&sens_mirror_a_pct"
alter @m.xcore.xma1.msky130_fd_pr__pfet_01v8[delvto] = $restore

* mirror b
let shift = @m.xcore.xmb1.msky130_fd_pr__pfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xmb1.msky130_fd_pr__pfet_01v8[delvto] = $&shift
op
let sens_mirror_b_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_mirror_b_pct = $&sens_mirror_b_pct"
alter @m.xcore.xmb1.msky130_fd_pr__pfet_01v8[delvto] = $restore

* mirror icore
let shift = @m.xcore.xmc1.msky130_fd_pr__pfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xcore.xmc1.msky130_fd_pr__pfet_01v8[delvto] = $&shift
op
let sens_mirror_icore_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_mirror_icore_pct = $&sens_mirror_icore_pct"
alter @m.xcore.xmc1.msky130_fd_pr__pfet_01v8[delvto] = $restore

* turnaround in
let shift = @m.xtrim.xti1.xb1.msky130_fd_pr__nfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xtrim.xti1.xb1.msky130_fd_pr__nfet_01v8[delvto] = $&shift
op
let sens_turnaround_in_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_turnaround_in_pct = $&sens_turnaround_in_pct"
alter @m.xtrim.xti1.xb1.msky130_fd_pr__nfet_01v8[delvto] = $restore

* turnaround out
let shift = @m.xtrim.xto1.xb1.msky130_fd_pr__nfet_01v8[delvto]
set restore = $&shift
let shift = shift + 1m
alter @m.xtrim.xto1.xb1.msky130_fd_pr__nfet_01v8[delvto] = $&shift
op
let sens_turnaround_out_pct = 100 * (@m.xdacb.xmc.msky130_fd_pr__nfet_01v8_lvt[id] / $nominal - 1)
echo "sens_turnaround_out_pct = $&sens_turnaround_out_pct"
alter @m.xtrim.xto1.xb1.msky130_fd_pr__nfet_01v8[delvto] = $restore
.endc
.end
