# revtrim

revtrim is a production-trimmed bias hard macro for a multichannel SiPM readout chip on SKY130 (sky130A). It makes one master current of 1.00 uA, trimmed on the tester to within 1.5%, and hands it to a channel through three 6-bit sink DACs with a 100 nA LSB. The DACs bias the channel's current conveyor, its shaper OTA and the shaper's DC feedback loop.

A current-mode (Banba) bandgap core sums a PTAT current, the delta VBE of pnp_05v5 at 1:8 across res_high_po, and a CTAT current, VBE across res_high_po. A folded-cascode OTA with a PMOS input pair closes the core loop, and a kick start-up breaks the zero-current and resistor-only states. A binary-weighted PMOS trim mirror scales the core current by (115 + code)/140. Every unit of its diode, master and copy arrays keeps its gate on the trim line from power-up, and each bit is steered at the drain by NMOS switches, so a code step moves no gate. On the tester, a 6-step successive-approximation search compares a copy of the master current with a current forced on ITEST, through a continuous-time current comparator, and finds the code. The tester writes the code to TRIM and lowers SEARCH, which turns the copy array and the comparator off.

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

The figures below come from one whole `.ci/run` on a clean clone (23 December, SIGNOFF PASS for bgr_core; revtrim SIGNOFF OPEN, with only the parts not built yet on signoff/pending), read from the spec tables of `signoff run signoff/revtrim.toml` and `signoff run signoff/bgr_core.toml` and from the runs' logs, at every corner and mismatch sample of the locked limits. bgr_core is drawn, so every bench of both configurations simulates its extracted layout (Magic, capacitance only) with the other blocks as schematics; the Netlist column says which. A row that is missed or not built yet stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| function_typical, function_corners: trimmed master against 1.00 uA | within 1.5% | -0.05% (code 28) | +0.29% (code 43) | +0.24% (code 12) | extracted core | macro |
| function_ff_low_supply (own row): ff, 70 C, 1.62 V | within 1.5% | | | +0.14% (code 12) | extracted core | macro |
| trim_accuracy: trimmed at 27 C, 5 mismatch samples a corner | within 1.5% | -0.33 to +0.77% | -0.41 to +0.66% | +0.03 to +0.45% | extracted core | macro |
| trim_residual (stretch) | within 0.8% | met in every sample, worst +0.77% | | | extracted core | macro |
| untrimmed_window: master at code 25, 5 mismatch samples | 0.80 to 1.20 uA | 0.968 to 0.991 uA | 0.879 to 0.900 uA | 1.093 to 1.120 uA | extracted core | trim_sweep |
| trim_reach_down, trim_reach_up | 0.8333 or less, 1.25 or more | 0.8201 to 0.8216 and 1.2710 to 1.2729 over every corner and sample | | | extracted core | trim_sweep |
| trim_step: largest step, 5 mismatch samples | 1.0% | 0.89% | 0.90% | 0.89% | extracted core | trim_sweep |
| trim_settle (own row): code steps, master and copy within 0.1% | 3 us | 1.58 us | 0.75 us | 0.91 us | extracted core | trim_settle |
| held_drift: held code, 0 to 70 C, 1.62 to 1.98 V | 4% (stretch 2%) | 0.34% | 0.47% | 0.46% | extracted core | drift |
| dac_compliance, each DAC at code 63, pin 0.35 to 1.45 V | 2% | 0.44% | 0.44% | 0.48% | schematic | dac |
| dac_dnl, each DAC, 16 mismatch samples | 0.5 LSB | 0.29 LSB (worst of the three) | | | schematic | dac_linearity |
| startup_time: master at 95% after a 10 us ramp, TRIM 0 and 63 | 50 us | 25.2 us | 27.5 us | 21.5 us | extracted core | startup |
| no_zero_state: lowest settled master over every case | 0.95 or more | 0.990 | 0.996 | 0.992 | extracted core | startup |
| loop_phase_margin: core OTA loop on its real load | 50 deg or more | 79.6 to 80.1 deg over the corners | | | extracted core | loop |
| core_phase_margin (configuration bgr_core) | 50 deg or more | 79.6 to 80.1 deg over the corners | | | extracted core | core_loop |
| core_untrimmed (own row, configuration bgr_core) | 0.80 to 1.20 uA | | 0.889 uA | 1.105 uA | extracted core | core_loop |
| quiescent_power: SEARCH low, outputs excluded | 15 uW | 11.08 uW | | | extracted core | power |
| itest_late_trim (own row): ITEST on at SEARCH | within 1.5% | -0.05% | +0.29% | +0.24% | extracted core | itest_late |
| cmp_resolve_rise, cmp_resolve_fall (own rows) | 15 us | 0.55 us worst, at ss_cold | | | schematic | comparator |
| cmp_polarity (own row) | 0 errors | 0 at every corner | | | schematic | comparator |
| itest_pair_offset (own row): 3 sigma of 5 samples | within 0.4% | -0.26% | | | schematic | comparator |
| trim_regulator_phase_margin (own row) | 50 deg or more | 60.4 to 62.3 deg over the corners | | | extracted core | trim_loop |
| itest_regulator_phase_margin (own row) | 50 deg or more | 53.9 to 64.3 deg over the corners | | | schematic | itest_loop |

The untrimmed current's spread over mismatch, from `make mismatch` (schematic, seed 11, 30 samples a corner), is 1.13% a sigma at tt (0.956 to 1.001 uA), 1.19% at ss_cold (0.868 to 0.911 uA) and 1.04% at ff_hot (1.081 to 1.127 uA).

`make crossings` runs each block's shortest benches at the crossings of the specification's ranges: ss at 0 C and 1.62 V with nominal and with low passives, ff at 70 C and 1.62 V, and ff at 70 C and 1.98 V with high passives. Every row holds there; the figures are in doc/design_notes.md. The case of ff, 70 C and 1.62 V, where the ITEST pin once still charged at the first decision, is the own row function_ff_low_supply.

The whole run took 87 CPU-minutes of ngspice analysis and 14 minutes on 8 cores; the longest run is startup at ff_hot (162 s). A second whole `.ci/run` of the same circuit on the same machine, later that day, gave the same verdicts but took 130 CPU-minutes and 20 minutes, every run about 1.5 times slower (startup 215 to 245 s a corner), so the analysis times move by that much from run to run.

![bgr_core layout](doc/bgr_core_layout.png)

## Area

bgr_core is drawn in 154.1 by 228.7 um (35,253 um2, from `make layout`), with its resistor array (8,600 um2), mirror (4,585 um2), OTA with its input pair (5,282 um2), start-up (2,466 um2), pnp array with its ring of dummies (1,499 um2) and MIM (1,391 um2). The other blocks are not drawn yet. Their device areas, summed from the schematics by `measure/area.py`, are:

| Block | Devices | Gate area (um2) | MIM area (um2) | Resistor area (um2) |
|---|---|---|---|---|
| bgr_core | 143 and 9 pnp | 5,230 | 936 | 2,507 |
| trim_mirror | 1,667 | 14,954 | 5,457 | 270 |
| dac_bias | 15 | 204 | 0 | 7 |
| bias_dac, three | 468 | 3,795 | 0 | 0 |
| comparator | 39 | 7,397 | 19,700 | 735 |

The comparator's MIM is almost all the 40 pF on ITEST, which holds the ITEST regulator's phase margin with a small pin capacitance. It can sit over the comparator's ITEST pair.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT_CC, IOUT_OTA, IOUT_FB | output (sink) | DAC currents, 0 to 6.3 uA, pin at 0.35 to 1.45 V |
| DAC_CC[5:0], DAC_OTA[5:0], DAC_FB[5:0] | input | DAC codes, static |
| TRIM[5:0] | input | held trim code from the chip's trim register |
| SEARCH | input | 1 runs the search and turns the comparator and copy array on |
| TCLK | input | 50 kHz trim clock. It clocks the search while SEARCH is high, and one rising edge with SEARCH low clears the search sequence |
| RST_N | input | asynchronous reset of the trim logic |
| ITEST | input (current) | 1.00 uA forced by the tester, held at 0.10 to 0.32 V while SEARCH is high; while SEARCH is low the pin rests on the input stack as a diode (about 0.6 V with 1 uA forced, VSS with none) |
| CODE[5:0], DONE | output | search result, held until the next search or reset, and its valid flag, which falls with SEARCH |

The search starts on the first TCLK rising edge after SEARCH rises. Two periods let the copy array and the comparator settle, then each of six periods sets the next trial bit and keeps it if cmp is 1 on the following edge, MSB first. DONE rises on the eighth edge. The copy array is seven eighths of a unit lighter than the master: half a unit makes the search end on the code nearest the tester current, and three eighths offset the comparator's trip below the tester current (the current lost in the tester's 100 MOhm at the pin and the comparator's offset, 0.19 to 0.28% over the corners in the comparator bench of the whole `.ci/run` of 23 December, schematic comparator).

## Set-up

The machine needs ngspice with its d_cosim and Icarus bridge, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under $FLOW_HOME, Python 3 and `signoff`, the project's sign-off tool. The PDK is sky130A under $PDK_ROOT. The Python packages, klayout among them, are installed into build/venv from requirements.txt. Two commands do all the set-up and the work:

```
make macro    # the whole macro at typical: search, trimmed master current and code
make check    # builds, draws bgr_core, runs the tests of measure/, runs signoff on each configuration, prints signoff/pending
```

Outside CI, `make mismatch` runs the untrimmed current over 30 mismatch seeds a corner with the core's sensitivity table, `make crossings` runs the crossings, and `make layout-png` draws doc/bgr_core_layout.png from the GDS. `make logic` runs the trim logic's testbench and reset test in Icarus, `make flow` runs the trim logic through the stock OpenROAD flow into build/flow (its own `make lvs` fails as installed and is left out), and `make plots` draws the datasheet's plots from a whole run and `make mismatch`.

`.ci/run` installs what is missing and calls `make check`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failure is on signoff/pending, which `make check` prints.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: bgr_core (with ota and startup), trim_mirror, dac_bias, bias_dac, comparator, trim_logic and the top level revtrim |
| layout/ | the klayout.db script that draws bgr_core and the script that pictures it |
| rtl/ | the search logic in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the macro |
| flow/ | the OpenROAD flow script of the trim logic, its configuration and constraints |
| benches/ | ngspice decks, one a bench, the tester harness they share, and the SystemVerilog testbenches of the logic and the model |
| measure/ | Python measurements and command benches (DAC linearity, held-code drift, start-up, the model's fit, the logic benches, the flow, mismatch spread, block area, run times) |
| tests/ | tests of measure/, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (revtrim of kind models, bgr_core of kind analog), the locked limits and the pending list; signoff/extra/ holds the configurations of the runs outside CI |
| doc/ | datasheet, tester procedure, design review table and design notes, and the scripts that draw the datasheet's plots and table |
