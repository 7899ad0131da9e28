Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults they could show, each with its failing case. The first round found nine serious faults (R1 to R9). A second reading of the plan and the specification found three more cases (R10 to R12). A review of the first cut over corners and mismatch found seven (R13 to R19), and the review of the plan's change after the first cut found five (R20 to R24, rows 10 to 14 of the plan's review). R25 was found at the crossings of the specification's ranges, R26 by the trim logic's own testbench, and R27 and R28 in the runs for the datasheet. R29 to R33 come from a review of the macro before its blocks were drawn, R34 to R40 from the runs on the drawn blocks, and R41 from a KLayout DRC of the drawn blocks outside signoff. Every case below held and was fixed in the plan or the circuit, except where the fix column or the figure says otherwise (R27, R29 and R38).

Figures of R1 to R12 come from the schematic at tt, in one whole ``signoff run signoff/revtrim.toml`` of the first cut. Figures of R13 to R41 come from the run named beside each, on the extracted core where it says so, at the corners it names. The rows of the project's own configuration that guard a case are named in the fix column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 16 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure at tt
   * - R1
     - A cascoded NMOS diode holds ITEST at 1.0 to 1.3 V, so the tester's 100 MOhm takes 1.0 to 1.3% and the search centres about 1% low.
     - serious
     - Regulated input that holds ITEST near 0.18 V, with the loss kept as its own budget line.
     - macro bench with the 100 MOhm and 100 pF source, judged against the forced 1.00 uA
     - V(ITEST) 0.178 V, loss 0.18% (macro)
   * - R2
     - A source that starts at SEARCH charges the pin at 10 mV/us and the first two decisions are wrong. With the input off, 1 uA into 100 MOhm lifts the pin past the device rating.
     - serious
     - The regulated input holds ITEST low whether SEARCH is high or low, and the tester forces it at least 40 us before SEARCH rises. Row itest_late_trim holds only the nominal part's trim with ITEST stepped on at SEARCH (R40).
     - macro (ITEST on at 30 us) and itest_late (ITEST on at SEARCH, nominal part only), same code; peak V(ITEST) with SEARCH low
     - peak 1.1 mV with SEARCH low (macro); code 27 and -0.73% in both cases (macro, itest_late)
   * - R3
     - After an MSB-size trial the comparison node sits at a rail, and 2.8 nA needs 50 to 100 us to bring 0.2 to 0.7 pF back, against 15 us.
     - serious
     - Cascoded copy drains, a clamp of about 100 mV around the trip point, and a node of 100 fF or less. Rows cmp_resolve_rise and cmp_resolve_fall.
     - comparator bench, steps from -224 nA to +2.8 nA and from +224 nA to -2.8 nA
     - 0.21 us both ways (comparator)
   * - R4
     - Two inversions from the node give cmp = 0 when icopy is low, so the search keeps every bit and ends at code 63.
     - serious
     - An odd count of inversions (gain stage, starved inverter, output inverter). Row cmp_polarity.
     - comparator bench, icopy 10 nA above and below ITEST in both orders; macro ends on a code near the tester current
     - 0 sign errors of 6 (comparator); code 27 (macro)
   * - R5
     - Copy and master drains sit about 0.5 V apart, and uncascoded units shift the copy-to-master ratio by 1.2 to 2.5%.
     - serious
     - Diode, master and copy groups cascoded from one PMOS cascode bias.
     - trim_sweep, copy-to-master ratio at every code; drift over supply
     - ratio 0.9974 to 1.0019 over 5 mismatch samples, each sample's own spread over the codes 0.22% or less (trim_sweep)
   * - R6
     - After a 10 us ramp the trim gate line (about 100 pF) sits near VDD, and the turnaround alone needs about 66 us to pull it down.
     - serious
     - The kick pulls the line with about 6 uA and releases on a replica of the trim unit and on sense. The regulated diode sets the line's time constant, and its damping node is precharged during the ramp.
     - startup bench at every corner, timing the master current
     - 35.3 us, 41.3 us at ss_cold; the ff_hot run does not finish (startup, open)
   * - R7
     - With unit sigma 2% the steps at the major transitions hold at only 2.7 to 2.9 sigma.
     - serious
     - Units of three 0.42 by 20 um devices in series, in strong inversion (gm/Id about 8, sigma about 1%).
     - trim_sweep with mismatch samples, step at each major transition
     - 0.74 to 0.83, 0.63 to 0.80 and 0.50 to 0.61% at 7 to 8, 15 to 16 and 31 to 32 over 5 mismatch samples (trim_sweep)
   * - R8
     - The drift budget left out the trim error and the mirrors' supply dependence and added to 5.4%.
     - serious
     - Budget starts from the trim error, and copies, turnaround and arrays are cascoded.
     - drift over 0, 27 and 70 C by 1.62, 1.80 and 1.98 V, supply share printed
     - drift 1.04%, supply share 0.13%, temperature share 0.24% (drift)
   * - R9
     - A transient trim sweep of 64 codes takes 7 CPU-minutes a run, and CI nears its limit.
     - serious
     - Static codes are swept as operating points. The per-run times of a whole run are read from its logs.
     - ``make check`` prints every run's analysis time (measure/run_times.py)
     - whole run 34 minutes on 8 cores; macro 2.1 to 2.6 and trim_sweep 5.2 to 8.8 minutes of analysis a run
   * - R10
     - At 0 C with high resistors the start-up released the core at a third of its current, where the restoring signal (about 0.5 mV) is below an OTA offset of a few millivolts, so a cold core could stay there.
     - serious
     - The pull ends at a fixed share of the core current (53, 61 and 74% at tt, ss_cold and ff_hot), and the startup bench adds cases with the OTA offset at plus and minus 4 sigma on both ramps.
     - startup, no_zero_state over every case
     - settled ratio 1.000, at ss_cold too (startup)
   * - R11
     - The ITEST mirror pair must saturate at 0.15 to 0.2 V, where 300 um2 a device gives about 1.0% at 3 sigma, and the trim error would reach 1.9%.
     - serious
     - Each device of the pair is 3,600 um2 (three 60 by 20 um devices in series), with a regulated cascode that holds the mirror drain at the pin voltage.
     - comparator bench with 5 mismatch samples, trip offset held to 0.4% at 3 sigma (row itest_pair_offset)
     - -0.26% at 3 sigma about the mean (comparator)
   * - R12
     - Only the core loop had a stability check. The trim line regulator and the ITEST regulator each drive about 100 pF and can ring with little margin.
     - serious
     - Loop-break benches for both, held to 50 degrees at every corner. Rows trim_regulator_phase_margin and itest_regulator_phase_margin.
     - trim_loop (SEARCH low and high, codes 0 and 63), itest_loop (10, 100 and 200 pF)
     - 61.3 degrees (trim_loop), 54.0 degrees (itest_loop)
   * - R13
     - The trim line rings after each gate step. At ff_hot with high passives the copy gates lift the line by 167 mV at SEARCH and a trial by 36 mV more, the master is 12% high at the bit-5 decision, and the search ends on code 31 (-13.6%). Four of five ss_cold samples ended on code 31 as well.
     - serious
     - No unit gate moves on the line. Every unit of the diode, master and copy sits on the line from power-up, every bit is steered at the drain by NMOS switches, the copy's fixed units and bits go to a dump while SEARCH is low, and the line driver has a class-AB pull-down. The switches (1 by 0.5 um) and the dump diode (2 by 1 um) keep their gate drive at ss_cold, where the first ones let bit 5's units fall into triode at code 0. Row trim_settle.
     - trim_settle at every corner (code steps 31 to 32 and back, 31 to 0, 0 to 63 and back); macro at every corner and sample; startup at TRIM 0 and 63; macro at ff with high passives (``make crossings``)
     - trim_settle 1.58, 0.75 and 0.91 us at tt, ss_cold and ff_hot (whole ``.ci/run`` of 23 December, extracted core); every macro run of that run within -0.41 to +0.77%; code 54 at +0.003% at ff with high passives and 0.61 to 1.89 us of settling at the four crossings (crossing runs, doc/design_notes.md)
   * - R14
     - The untrimmed master spreads 6% a sigma over mismatch (0.79 to 1.10 uA at tt over 30 seeds), so 5 of 90 samples lie outside 0.80 to 1.20 uA and cannot be trimmed.
     - serious
     - Every contributor gets area: OTA pair 72 by 8 um on a tail of one core unit, folded sinks 130 um2, loads 60 um2, turnaround units four times larger, mirror units 20 by 20 um. The sinks stay in weak inversion to keep vbn and vcn where the start-up reads them.
     - ``make mismatch`` (30 seeds a corner on a draw CI does not use, with the core's sensitivity table); untrimmed_window with 5 samples
     - sigma 1.05% (0.957 to 0.999 uA), 1.11% at ss_cold, 0.98% at ff_hot (``make mismatch``, seed 11, schematic); untrimmed_window 0.879 to 1.120 uA over the CI samples and corners (trim_sweep, whole ``.ci/run`` of 23 December, extracted core)
   * - R15
     - The 1 ms supply ramp at ff_hot made no progress past about 0.2 us, so startup_time and no_zero_state had no value at that corner.
     - serious
     - The start-up was resized for the line of about 120 pF (strong pull of 14 uA or more, core pull of 5 to 8 uA ending at 57 to 70% of the core current, weak pull ending near 55% of full sense), and the line regulator's damping node is held near its operating level while the kick runs. The 1 ms ramp now finishes at every corner.
     - startup at every corner, every case, at TRIM 0 and 63, on the extracted core
     - startup_time 21.5 to 27.5 us, lowest settled ratio 0.990 at every corner; 150 to 162 s of analysis a corner (whole ``.ci/run`` of 23 December, extracted core), 215 to 245 s in a second whole run of the same circuit that ran about 1.5 times slower throughout; 18.4 to 25.9 us at the crossings
   * - R16
     - The nominal search ends beyond half a step (-0.73% at tt on code 27, -0.52% at ff_hot), and the stretch row trim_residual misses.
     - moderate
     - Most of the error came from the line disturbed by the copy array, which R13 removed. The rest is the comparator's trip below the tester's 1 uA: 0.193, 0.247 and 0.280% at tt, ss_cold and ff_hot, of which the tester's 100 MOhm takes 0.178, 0.102 and 0.275% (V(ITEST) 0.10 to 0.28 V) and the comparator's offset -0.015, -0.145 and -0.005%. The copy is seven eighths of a unit lighter than the master: half a unit rounds the search, and three eighths (0.21 to 0.33%) centre it on that trip. The macro reads the master once the line has recovered from the copy's steering.
     - macro at every corner with trim_residual printed at every corner and sample; comparator and trim_sweep for the parts
     - tt -0.05% on code 28, ss_cold +0.29% on code 43, ff_hot +0.24% on code 12, each within half a step; trim_residual met in every sample, worst +0.77% (whole ``.ci/run`` of 23 December, extracted core)
   * - R17
     - trim_sweep took 69 of the 139 CPU-minutes of a whole run (128 cold operating points at about 2.7 s each, 15 runs).
     - serious
     - One transient steps the codes through buffered edges, SEARCH high and then low, each unit keeping its three series devices.
     - per-run analysis times of a whole run, printed by ``make check`` (measure/run_times.py)
     - the whole run 87 CPU-minutes of analysis and 14 minutes on 8 cores (whole ``.ci/run`` of 23 December, extracted core); 130 CPU-minutes and 20 minutes in a second whole run of the same circuit
   * - R18
     - The core loop bench loaded bgr_core with a hand-made turnaround, reference device and follower, which the macro does not have.
     - moderate
     - The loop bench and the drawn core's core_loop bench load the core with trim_mirror and dac_bias (and, in the loop bench, the comparator) as the top level wires them.
     - loop at every corner; core_loop at every corner in the bgr_core configuration
     - loop 79.6 to 80.1 degrees; core_loop 79.6 to 80.1 degrees (whole ``.ci/run`` of 23 December, extracted core)
   * - R19
     - 40 pF of MIM on the ITEST pin (140 by 140 um) is most of the macro's capacitor area and only bounds the ITEST regulator's crossover at a small pin capacitance.
     - minor
     - Kept. Without it the regulator holds 50.2, 45.4 and 26.4 degrees at tt, ss_cold and ff_hot with a 10 pF pin. A stronger follower and a feedforward MIM of up to 20 pF did not bring ff_hot to 50 degrees. The area by block is in README.md.
     - itest_loop at 10, 100 and 200 pF on a copy of the comparator without the MIM
     - 54.0 degrees at tt with the MIM, 26.4 degrees at ff_hot without it (itest_loop)
   * - R20
     - With every unit's gate on the line, the line carries about 120 pF instead of 259 units plus the code, and a 10 us ramp at ss_cold with TRIM 0 would take 51 to 54 us.
     - serious
     - The kick's strong pull is 14 uA or more, the weak pull scales with it, and the core pull ends at 57 to 70% of the core current.
     - startup at every corner with TRIM 0 and TRIM 63, on the 10 us and 1 ms ramps and from zero current, with the OTA offset cases
     - startup_time 27.5 us worst, at ss_cold (whole ``.ci/run`` of 23 December, extracted core)
   * - R21
     - A gate-switched bit needs about 21 us to settle to 0.1%, and with the comparator's 15 us that exceeds the 20 us bit period.
     - serious
     - Every bit of both arrays is steered at the drain, so a code step moves no gate. Row trim_settle (3 us).
     - trim_settle at every corner; comparator from the far clamp to half an LSB
     - trim_settle 1.58 us worst, at tt (whole ``.ci/run`` of 23 December, extracted core); 1.89 us worst at the crossings
   * - R22
     - The 1.7% core mismatch budget left out the OTA pair and the turnaround, which alone spent it.
     - serious
     - A budget line for each contributor, as in R14, with the headroom of vgp at ss_cold as a constraint.
     - ``make mismatch``, with the core's sensitivity table
     - shares at tt from the sensitivity table: pair 0.68%, sinks 0.69%, loads 0.45%, mirror 0.62%, turnaround about 0.2% (``make mismatch``, schematic)
   * - R23
     - The CPU cap rested on an unshown speed-up, and fewer series devices would flatter the timing benches.
     - serious
     - Each unit keeps its three series devices in every bench, trim_sweep runs as one transient, and the cap is judged on measured times.
     - per-run analysis times of a whole run, printed by ``make check``
     - 87 CPU-minutes of analysis in all, the longest run 162 s (startup at ff_hot) (whole ``.ci/run`` of 23 December, extracted core)
   * - R24
     - A copy bit steered by its code bit alone would drive icopy from the TRIM code while SEARCH is low, into a comparator that is off.
     - serious
     - Each copy steering cell takes the NAND of its code bit and SEARCH, and while SEARCH is low the copy's bits go to the dump and its fixed units to the comparator's idle input.
     - power with SEARCH low at the unity code; comparator off-state supply current
     - quiescent power 11.08 uW at the unity code with SEARCH low (power, whole ``.ci/run`` of 23 December); comparator off 1.1 nA at tt (comparator)
   * - R25
     - At ff, 70 C and 1.62 V (a crossing) the ITEST pin, tied to VSS while SEARCH was low, was still charging from the tester's 1 uA at the bit-5 decision, and the search ended on code 31 at -1.78%.
     - serious
     - While SEARCH is low the copy's fixed units keep the ITEST regulator running, so the pin charges to its level once the tester forces it. Row function_ff_low_supply (macro at ff_hot with the supply at 1.62 V).
     - function_ff_low_supply in every whole run; ``make crossings``, macro at ff, 70 C, 1.62 V with nominal passives
     - +0.14% on code 12 (whole ``.ci/run`` of 23 December, extracted core); +0.19% on code 34 with nominal passives (crossing run)
   * - R26
     - DONE stayed high after SEARCH fell until the next TCLK edge, and a search raised again with no edge in between resumed at its old step.
     - moderate
     - DONE is gated by SEARCH, and the tester procedure asks for an RST_N pulse or one TCLK rising edge with SEARCH low between two searches.
     - logic bench, SEARCH dropped in the middle of a search and after DONE, DONE read before any edge
     - 0 failures in 2469 checks (logic, Icarus)
   * - R27
     - At ss the three stacked sink devices of the comparator run near triode at the low pin voltage, so the regulated cascode's offset moves the trip by 0.19%/mV, and five samples spread the trip from -1.14 to +0.75% at ss_cold.
     - moderate
     - The cascode amplifier's pair is 16 by 4 um and its loads 2 by 8 um. The sink stacks' low drain voltage at ss stays, so row itest_pair_offset_slow (ss, 27 C) is unmet and stands on signoff/pending.
     - itest_pair_offset_slow, comparator with five mismatch samples at ss with 27 C; trim_accuracy at every corner
     - 3 sigma -0.56 to +0.36% at ss and 27 C against 0.4%; -0.12 to +0.07% over the samples at tt (comparator, schematic)
   * - R28
     - The comparator's regulated cascode is a feedback loop that no bench broke, and it held 44.5 degrees at ss with low passives (a crossing).
     - serious
     - The loop is closed at the level above so that a bench can break it, and its pole capacitor is 0.65 pF. Row cascode_regulator_phase_margin.
     - cascode_loop at every corner in CI and at the crossings
     - 71.5 degrees at tt, 63.5 degrees worst at the ss crossing with low passives (cascode_loop, schematic)

   * - R29
     - The comparator's trip at ss, 1.62 V and 27 C spread -0.56 to +0.36% (3 sigma of five samples) against 0.4% after one attempt, with the sink stacks near triode at the pin's 0.13 V.
     - moderate
     - Second attempt kept: a 40 um follower lifts the pin to 0.158 V at ss and 27 C (-0.29 to +0.21% on the schematic). Third attempt, four-device stacks, not kept (ITEST loop 50.6 degrees). Twenty samples then showed a trip sigma of 0.13% at tt and at ss with 27 C, set by the stacks (0.40 to 0.74%/mV a device), so itest_pair_offset and itest_pair_offset_slow both stand on signoff/pending; a six-device stack helped at tt only.
     - comparator with 5 samples in CI and 20 samples at tt and ss (``signoff sim ... --samples 20 --seed 11``)
     - 3 sigma -0.57 to +0.61% at tt and -0.50 to +0.52% at ss with 27 C on CI's draw (whole ``.ci/run`` of 23 December, extracted blocks); sigma 0.124% over 20 samples at tt (extracted)
   * - R30
     - The master was disturbed after SEARCH fell, and the macro and the tester waited 55 us for it.
     - moderate
     - Since the steering rebuild the master no longer rings. Own row search_fall_settle (20 us) on a short bench that lowers SEARCH at the code nearest the tester current, and the macro bench prints the same time over its whole search. The tester procedure and the macro bench now wait 20 us.
     - search_fall at every corner; macro
     - 0.71 us at tt, 2.57 us at worst (ff_hot), largest deviation 3.4 to 4.5% for under a microsecond (search_fall, whole ``.ci/run`` of 23 December, extracted blocks); 0.65 us in the macro at tt
   * - R31
     - layout/bgr_core.py passed over plan entries that its schematic did not hold, so a misspelt name would drop a device from its matched row without a word.
     - minor
     - Every layout script takes its devices through one check that stops on a name the schematic does not hold, and stops on a device left unplaced. The stale names xstart.XMK6 and xstart.XMK7 are gone.
     - tests/test_layout_plan.py (a misspelt name stops bgr_core's plan); ``make layout``
     - the drawn core is the same GDS as before, shape for shape
   * - R32
     - The largest trim step had 9% margin (0.896% against 1.0%), set at the 31 to 32 transition, on the schematic.
     - moderate
     - The drawn trim mirror mirrors every group through one centre, so bit 5 and bits 0 to 4 share a centroid within 0.02 of a column pitch.
     - trim_sweep on the extracted mirror in CI and on seed 7
     - largest step 0.902% in CI and 0.918% on seed 7, at 31 to 32 0.50 to 0.69% on seed 7 (trim_sweep, extracted blocks)
   * - R33
     - The master overshoots at start-up, 1.10 uA at tt in the datasheet's start-up plot at TRIM 25, and the channels see it at every power-up.
     - minor
     - The start-up bench prints the largest peak above the settled current over its cases (overshoot_pct, overshoot_peak_ua), and the datasheet gives it; no row.
     - startup at every corner
     - 23% (1.44 uA) at tt, 19% at ss_cold and 58% (2.23 uA) at ff_hot with Gear integration (startup, whole ``.ci/run`` at f718f40, extracted blocks); the earlier 99% at ff_hot was the trapezoidal rule ringing on the peak
   * - R34
     - On the drawn comparator cmp oscillated with the copy 10 nA above the pin current, because the wiring coupled out1 and cmp onto the comparison node and the cascode amplifier's output.
     - serious
     - The comparison and cascode nodes run on guarded tracks with their spines kept clear. New own row cmp_chatter.
     - comparator at every corner, cmp_chatter and cmp_polarity
     - 2 to 3 chatter windows in every sample before, 0 after at every corner (comparator, extracted)
   * - R35
     - On the drawn comparator the ITEST regulator and the regulated cascode lost their margin at ss_cold (-10.3 and -277.7 degrees).
     - serious
     - The wiring put 8.3 fF from the gain stage output out1 onto the sink gate ng, a positive loop at the trip. ng and out1 run on guarded tracks, and the gain stage sits on a shelf of its own.
     - itest_loop and cascode_loop at every corner, rows itest_regulator_phase_margin and cascode_regulator_phase_margin
     - ITEST loop 57.7 to 65.8 degrees, cascode loop 74.5 to 76.1 degrees (whole ``.ci/run`` at f718f40, extracted blocks)
   * - R36
     - With every block drawn the master and copy settled in up to 5.6 us after a code step, against 3 us, because the drawn comparator's clamp loop rang after each kick of the comparison node (89 fF on out1).
     - serious
     - Gain stage, clamps, sink and inverters on one shelf with out1 in one channel (10.6 fF), and the gain stage's sink at three quarters of the reference.
     - trim_settle at every corner; mirror_settle in signoff/trim_mirror.toml
     - trim_settle 0.89 to 2.29 us (whole ``.ci/run`` at f718f40, extracted blocks)
   * - R37
     - The extraction numbers devices, so every bench that read a device current by its schematic name (the master at dac_bias's cascode, the copy cascodes, the DAC units) stopped on a drawn block.
     - serious
     - Benches with device probes run as command benches whose probes are mapped through the schematic onto the extracted devices with the same terminals, summing fingers, and the DAC units are read at their cascodes by their bit lines.
     - tests/test_probes.py; every bench of the whole run
     - every row of the whole run gave a figure (whole ``.ci/run`` of 23 December, extracted blocks)
   * - R38
     - With every block drawn the analysis of signoff/revtrim.toml took 177 CPU-minutes and CI 42 minutes, over its 150 CPU-minutes and 30 minutes.
     - moderate
     - The trim array's dummy rows lie on one diffusion a segment (720 extracted devices fewer), and the start-up bench integrates with Gear, which also reads the start-up peak right. The tester and the macro bench read the trimmed current 20 us after SEARCH falls, in place of 55 us.
     - measure/run_times.py at the end of every whole run
     - 147 CPU-minutes and 26 minutes on 8 cores (whole ``.ci/run`` at f718f40), 157 CPU-minutes and 27 minutes in a second run at 23552ae, 114 CPU-minutes and 23 minutes at f922db1, and 192 CPU-minutes and 38 minutes at 378bf9f, whose extracted netlists and benches are those of f922db1, so the budget is held on some machines and missed on others
   * - R39
     - SEARCH just before a TCLK edge: the settling ITEST pin kept bit 5 for copies 2% above the pin current.
     - serious
     - The copy's fixed units run the ITEST regulator while SEARCH is low. Row first_decision_errors.
     - first_decision
     - +0.26% (extracted)
   * - R40
     - ITEST stepped on with SEARCH: the first decision read a copy 3% below the pin current as above it.
     - serious
     - ITEST forced 40 us before SEARCH.
     - first_decision, schematic
     - 30 us holds, 20 us fails at ff
   * - R41
     - The trim array's outer tap columns at the middle rail reach 0.17 um past the rail's tap, and their nsdm started on the rail's centre line: two tap corners enclosed by 0 um against nsd.5a's 0.125 um, which signoff's drc did not report.
     - moderate
     - Each tap column's nsdm reaches 0.125 um past both its ends. layout/implants.py checks nsd.5a and psd.5a on diffusion and tap of every drawn block in ``make check``.
     - ``make implants``; tests/test_implants.py
     - no short edge on the five drawn blocks (``make implants``)

Proposals not taken: comparing the master itself during the search, since the specification asks for a copy, and moving the copy gates off the line during the search, since each connection would disturb the master. The copy bits are steered at the drain instead.
