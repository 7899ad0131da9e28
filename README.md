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

Every figure below comes from the schematic (no block is drawn yet), from the run named beside it, a `signoff sim signoff/revtrim.toml BENCH --corner CORNER` of the configuration committed with this file. Rows that are missed or not built yet are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| function_typical: trimmed master against 1.00 uA | within 1.5% | -0.73% (code 27) | | | macro |
| held_drift: held code, 0 to 70 C, 1.62 to 1.98 V | 4% | 1.04% | | | drift |
| untrimmed_window: master at code 25 | 0.80 to 1.20 uA | 0.979 uA | 0.888 uA | 1.105 uA | trim_sweep |
| trim_reach_down: code 0 over code 25 | 0.8333 or less | 0.8210 | 0.8207 | 0.8211 | trim_sweep |
| trim_reach_up: code 63 over code 25 | 1.25 or more | 1.2718 | 1.2719 | 1.2716 | trim_sweep |
| trim_step: largest step | 1.0% | 0.88% | 0.88% | 0.88% | trim_sweep |
| dac_compliance (each DAC, code 63, pin 0.35 to 1.45 V) | 2% | 0.44% | 0.44% | 0.48% | dac |
| dac_dnl (each DAC, 16 mismatch samples) | 0.5 LSB | 0.30 LSB | 0.31 LSB | 0.28 LSB | dac_linearity |
| startup_time: master at 95% after a 10 us ramp | 50 us | see below | | | startup |
| no_zero_state: lowest settled master over every case | 0.95 or more | 1.000 | 1.000 | 1.000 | startup |
| loop_phase_margin: core OTA loop | 50 deg or more | 84.1 deg | 84.2 deg | 84.0 deg | loop |
| quiescent_power: SEARCH low, outputs excluded | 15 uW | 7.98 uW (4.43 uA) | | | power |
| trim_regulator_phase_margin (own row) | 50 deg or more | 68.9 deg | 67.0 deg | 71.2 deg | trim_loop |
| itest_regulator_phase_margin (own row) | 50 deg or more | 54.0 deg | 64.1 deg | 64.3 deg | itest_loop |
| cmp_resolve_rise and _fall (own rows) | 15 us | 0.21 us | 0.55 us | 0.15 us | comparator |
| cmp_polarity (own row) | 0 errors | 0 | 0 | 0 | comparator |

An empty cell was not run outside CI. `make check` runs every row at every corner and mismatch sample of the locked limits, and its report in build/signoff/revtrim/ holds the figures of that run.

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
