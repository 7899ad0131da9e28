# revtrim

revtrim is a production-trimmed bias hard macro for a multichannel SiPM readout chip on SKY130 (sky130A). It makes one master current of 1.00 uA, trimmed on the tester to within 1.5%, and hands it to a channel through three 6-bit sink DACs with a 100 nA LSB. The DACs bias the channel's current conveyor, its shaper OTA and the shaper's DC feedback loop.

A current-mode (Banba) bandgap core sums a PTAT current, the delta VBE of pnp_05v5 at 1:8 across res_high_po, and a CTAT current, VBE across res_high_po. A folded-cascode OTA with a PMOS input pair closes the core loop, and a kick start-up breaks the zero-current and resistor-only states. A binary-weighted PMOS trim mirror scales the core current by (115 + code)/140. On the tester, a 6-step successive-approximation search compares a copy of the master current with a current forced on ITEST, through a continuous-time current comparator, and finds the code. The tester writes the code to TRIM and lowers SEARCH, which turns the copy array and the comparator off.

```
          +-------------------------------+ icore   +-------------+ imaster  +----------+ vbn, vcn  +--------------+
 VDD ---->| bgr_core                      |-------->| trim_mirror |--------->| dac_bias |---------->| bias_dac x 3 |--> IOUT_CC
          |  startup, ota, PMOS mirror    | ibias   |  diode 140  |          +----------+           |              |--> IOUT_OTA
          |  Q1, 8 x Q2, R1, R2A, R2B     |---------------------------------->^                     |              |--> IOUT_FB
          |  kick ----------------------->| vtrim   |  master     |                                 +--------------+
          |  sense <----------------------|---------|  copy       |-- icopy --> comparator <-- ITEST       ^ DAC_CC, DAC_OTA, DAC_FB
          +-------------------------------+         +-------------+                  | cmp
                                                code ^                               v
                                 trim_logic: search and code select (d_cosim) <------+   TCLK RST_N SEARCH TRIM --> CODE DONE
```

## Results

Every figure below comes from the schematic (no block is drawn yet). They are the figures of one whole `signoff run signoff/revtrim.toml` of this configuration (the run that `make check` makes), read from its spec/table.md, at every corner and mismatch sample of the locked limits. A row that is missed or not built yet stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical, function_corners: trimmed master against 1.00 uA | within 1.5% | -0.73% (code 27) | -0.38% (code 42) | -0.52% (code 11) | macro |
| trim_accuracy: trimmed at 27 C, 5 mismatch samples a corner | within 1.5% | -0.39 to +0.17% | -9.45 to -0.35%, missed | -0.56 to +0.04% | macro |
| held_drift: held code, 0 to 70 C, 1.62 to 1.98 V | 4% | 1.04% | 7.43%, missed | 0.64% | drift |
| untrimmed_window: master at code 25, 5 mismatch samples | 0.80 to 1.20 uA | 0.879 to 1.055 uA | 0.797 to 0.961 uA, missed | 0.997 to 1.186 uA | trim_sweep |
| trim_reach_down: code 0 over code 25 | 0.8333 or less | 0.8215 or less at every corner and sample | | | trim_sweep |
| trim_reach_up: code 63 over code 25 | 1.25 or more | 1.2709 or more at every corner and sample | | | trim_sweep |
| trim_step: largest step | 1.0% | 0.897% or less at every corner and sample | | | trim_sweep |
| dac_compliance, each DAC at code 63, pin 0.35 to 1.45 V | 2% | 0.44% | 0.44% | 0.48% | dac |
| dac_dnl, each DAC, 16 mismatch samples | 0.5 LSB | 0.29 LSB (worst of the three) | | | dac_linearity |
| startup_time: master at 95% after a 10 us ramp | 50 us | 35.3 us | 41.3 us | not finished | startup |
| no_zero_state: lowest settled master over every case | 0.95 or more | 1.000 | 1.000 | not finished | startup |
| loop_phase_margin: core OTA loop | 50 deg or more | 84.1 deg | 84.2 deg | 84.0 deg | loop |
| quiescent_power: SEARCH low, outputs excluded | 15 uW | 7.97 uW | | | power |
| itest_late_trim (own row): ITEST on at SEARCH | within 1.5% | -0.73% (code 27) | -0.38% (code 42) | -0.52% (code 11) | itest_late |
| cmp_resolve_rise, cmp_resolve_fall (own rows) | 15 us | 0.21 us | 0.55 us | 0.15 us | comparator |
| cmp_polarity (own row) | 0 errors | 0 | 0 | 0 | comparator |
| itest_pair_offset (own row): trip offset, 3 sigma of 5 samples | within 0.4% | -0.26% | | | comparator |
| trim_regulator_phase_margin (own row) | 50 deg or more | 61.3 deg | 60.0 deg | 61.1 deg | trim_loop |
| itest_regulator_phase_margin (own row) | 50 deg or more | 54.0 deg | 64.1 deg | 64.3 deg | itest_loop |

The ss_cold misses share one cause. When SEARCH rises, the copy array's gates move from VDD onto the trim line and lift it, and the line regulator pulls it back only at its 0.2 uA bias, so at ss_cold the master still rings at the first decision and bit 5 is lost in four of five samples. The untrimmed spread comes from bgr_core's own mismatch. The ff_hot start-up run does not finish because its 1 ms ramp case stalls in the solver. The trim residual (stretch, 0.8%) is met at tt and ff_hot only.

In that run the macro bench took 2.1 to 2.6 minutes of ngspice analysis time a run, and the trim_sweep bench 5.2 to 8.8 minutes, the longest of the run. The whole run took 34 minutes on 8 cores. `make check` prints every run's analysis time.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT_CC, IOUT_OTA, IOUT_FB | output (sink) | DAC currents, 0 to 6.3 uA, pin at 0.35 to 1.45 V |
| DAC_CC[5:0], DAC_OTA[5:0], DAC_FB[5:0] | input | DAC codes, static |
| TRIM[5:0] | input | held trim code from the chip's trim register |
| SEARCH | input | 1 runs the search and turns the comparator and copy array on |
| TCLK | input | 50 kHz trim clock, used only while SEARCH is high |
| RST_N | input | asynchronous reset of the trim logic |
| ITEST | input (current) | 1.00 uA forced by the tester, held near 0.18 V while SEARCH is high and tied to VSS while it is low |
| CODE[5:0], DONE | output | search result and its valid flag |

The search starts on the first TCLK rising edge after SEARCH rises. Two periods let the copy array and the comparator settle, then each of six periods sets the next trial bit and keeps it if cmp is 1 on the following edge, MSB first. DONE rises on the eighth edge. The copy array is half a unit lighter than the master, so the search ends on the code nearest the tester current.

## Set-up

The machine needs ngspice with its d_cosim and Icarus bridge, Icarus Verilog, Python 3 and `signoff`, the project's sign-off tool. The PDK is sky130A under $PDK_ROOT. Two commands do all the set-up and the work:

```
make macro    # the whole macro at typical: search, trimmed master current and code
make check    # builds, runs the tests of measure/, runs signoff on each configuration, prints signoff/pending
```

`.ci/run` installs what is missing and calls `make check`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failure is on signoff/pending, which `make check` prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: bgr_core (with ota and startup), trim_mirror, dac_bias, bias_dac, comparator, trim_logic and the top level revtrim |
| rtl/ | the search logic in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench, and the tester harness they share |
| measure/ | Python measurements (DAC linearity, held-code drift, run times) |
| tests/ | tests of measure/, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
