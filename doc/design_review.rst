Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults they could show, each with its failing case. The first round found nine serious faults (R1 to R9). A second reading of the plan and the specification found three more cases (R10 to R12). Every case below held for the plan and was fixed there or in the circuit.

Each figure in the last column comes from the schematic at tt, from the bench named beside it, in one whole ``signoff run signoff/revtrim.toml`` of this configuration. The rows of the project's own configuration that guard a case are named in the fix column.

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
     - ITEST is tied to VSS through a switch while SEARCH is low, and the tester forces it before SEARCH rises. Row itest_late_trim.
     - macro (ITEST on at 30 us) and itest_late (ITEST on at SEARCH), same code; peak V(ITEST) with SEARCH low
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

Proposals not taken: comparing the master itself during the search, since the specification asks for a copy, and moving the copy gates off the line during the search, since each connection would disturb the master. The copy bits are steered at the drain instead.
