# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic, from `signoff sim signoff/revtrim.toml BENCH --corner CORNER` runs of the bench that each entry names, at tt unless another corner is named, made while the fix was tried.

## bgr_core, ota and startup

**ngspice stops on long narrow devices at ss.** An nfet or pfet of W 0.42 um and L 20 um gives a BSIM parameter error (negative Pclm) at the ss corner. Every long device in the core is 0.5 um wide or more.

**No headroom for a PMOS input pair.** The pfet_01v8 threshold of 0.9 to 1.0 V leaves a PMOS pair no gate drive at a 0.72 V input and a 1.62 V supply. The OTA pair is pfet_01v8_lvt, and the core mirror cascodes have their gates at VSS.

**Late core start.** The only zero-state pull-up on the start-up detector was about 0.6 nA, so the core started 13 us after the ramp ended. A small MIM from the detector to VDD now lifts it with the supply.

**Core over-driven by the kick.** A 30 uA pull on vgp drove it to 0.1 V in the zero-current start, and every core copy ran ten times high. The pull is about 2.4 uA.

**Offset cases stuck at ff_hot.** Setting delvto with `alter` replaces the kit's own threshold shift, which carries the temperature term (+90 mV on the lvt pair at 70 C). The offset cases therefore alter both input devices, so the pair keeps only the intended difference.

**Line released too early.** Releasing the line pull on sense alone overshoots, because the trim units follow the line a few microseconds late through their stack nodes, and the pull re-engaged every 5 us. The strong pull now ends on a one-device replica of the trim unit, and a weak pull finishes the approach.

**Slow sense node.** An eight-high NMOS stack on sense added about 1 pF and 1 us of delay. Small devices and a diode-loaded sense node replaced it.

**Untrimmed spread of 6% a sigma.** With 16 um2 sinks and mirror units and 8 um2 loads, the OTA's sinks, loads and pair referred several millivolts to the core, and the untrimmed master spread 6.2% a sigma at tt over 30 seeds. The pair is now 72 by 8 um (lvt) on a tail of one full core unit, the folded sinks 6.5 by 20 um, the loads 5.5 by 11 um and the mirror units 20 by 20 um. `make mismatch` (seed 11, 30 samples a corner, schematic) gives 1.13% at tt, 1.19% at ss_cold and 1.04% at ff_hot, with every sample between 0.868 and 1.127 uA.

**Sinks kept in weak inversion.** Sinks at gm/Id of about 7 mirrored from the vbn diode would lift vbn and vcn by 0.15 to 0.2 V, and the start-up detector trips on vcn. The sinks stay in weak inversion at 130 um2, and the larger pair gm holds their share to about 0.7%.

**No model above L = 20 um.** A sink of L = 24 um gave "could not find a valid modelname", because the kit's bins stop at L = 20.2 um. The sinks and their diode are 20 um long and take their area from width.

**Crossover lost to gate area on vgp.** Full-size mirror units for the tail and bias stacks put about 3,300 um2 of gate on vgp and the core loop crossed at 27 kHz. Those stacks are now shorter, narrower devices at the same ratio. The loop on its real load (trim_mirror, dac_bias and the comparator as wired at the top level) gives 81.2, 80.9 and 81.5 degrees at tt, ss_cold and ff_hot, crossing near 29 kHz (loop bench, schematic).

**Sensitivity vector lost at each operating point.** The sensitivity deck read a device's threshold shift into a vector, which disappeared with the analysis that made it. The value is kept in a `set` variable.

## trim_mirror

**No model bin for a 70 um unit.** The kit's pfet_01v8 bins stop at L = 20 um, so a 0.42 by 70 um device does not netlist. Each unit is three 0.42 by 20 um devices in series (0.42 by 60 um, gm/Id about 8).

**Parse time.** Each kit device carries its own model cards, and 2,800 devices took 100 s to read. Per-unit cascodes were replaced by one cascode per group at equal current density, which took the unit from five devices to three.

**Line regulator nearly unstable.** The follower driving about 100 pF of unit gates formed a two-integrator loop with almost no phase margin. A series resistor and MIM from the diode drain to VSS fixed it: 1 MOhm with 10 pF gave 33 degrees at search low and code 0, and 0.5 MOhm with 20 pF gave 67 to 71 degrees. With the precharge below the capacitor is 10 pF, which gives 60 to 61 degrees.

**trim_sweep operating points were slow.** Every operating point after an `alter` starts cold and falls back to dynamic gmin stepping, about 335 Newton iterations and 2.7 s each over 128 points. A dc sweep is no continuation here: under ngbehavior=hsa, which signoff sets, ngspice redoes the full operating-point solve at every point. Without it, warm starts still fell back to gmin stepping at most codes. The bench therefore takes 7 to 8 CPU-minutes a run, and the cost follows from the 1,500 series devices of the trim units.

**Regulator windup at start-up.** While the supply ramps and the kick runs, the line is high, the diode carries no current and the damping capacitor of the line regulator stays at 0 V, against 1.26 V in operation. After the kick only the diode's excess current charged 20 pF through 0.5 MOhm, the follower stayed off, its bias pulled the line 50 to 70 mV low and the master overshot to 1.5 to 2.0 uA (60.7 us to settle at tt). An lvt device gated by the line now precharges the damping node during the ramp, and the capacitor is 10 pF (35.3 us at tt, 41.3 us at ss_cold).

**Line disturbed when the copy array joins.** At SEARCH the copy gates moved from VDD onto the line and lifted it by about 70 mV (167 mV at ff with high passives), and each trial of a master bit moved its gates too. The follower pulled the line down only with its 0.2 uA bias, so the master rang through the first decisions and bit 5 was lost (code 31 in four of five ss_cold samples). Every unit's gate now sits on the line from power-up and every bit of the master and the copy is steered at the drain by NMOS switches into the output or a dump, with the copy's steering gated by SEARCH. The line driver has a class-AB pull-down that wakes when the diode's drain collapses. The macro at ff with high passives now ends on code 54 at +0.003% (``make crossings``, extracted core). The settling after a code step was then 0.79 us at tt but 7.04 us at ss_cold, against 3 us (whole run, extracted core); the next entry has the cause.

**Dump without gate drive at ss_cold.** At ss, 0 C and 1.62 V the steps to code 0 and from 0 to 63 took 4.9 to 7.0 us to settle within 0.1% (trim_settle, ss_cold), while a step of one bit took 0.12 to 0.8 us. Node voltages of that run showed the cause: at code 0 the dump diode (0.5 by 4 um) carried all 63 bit units and sat at 0.82 V, and the dump switch (0.42 by 0.5 um, gate at 1.62 V) had too little gate drive to pass bit 5's 32 units. Bit 5's drain rose to 1.53 V, its cascode and units fell into triode (their source at 1.536 V against 1.44 V), and the gate charge they gave back disturbed the line for 7 us. The steering switches are now 1 by 0.5 um and the dump diode 2 by 1 um, which holds the dump at or below the outputs. The same change holds the class-AB pull-down off while the damping precharge runs (xpk), drives the precharge through a buffer from the comparison of the sense current (xhb1 to xhb4), and makes the precharge device 4 by 0.5 um. trim_settle then gave 1.49 us at tt, 0.69 us at ss_cold and 0.90 us at ff_hot, and startup 31.1 us at ss_cold (``signoff sim`` at each corner, extracted core).

**Search ending beyond half a step.** With the copy half a unit lighter than the master the nominal search ended at -0.05% on code 28 at tt, -0.36% on code 42 at ss_cold (half a step there is 0.32%) and -0.55% on code 11 at ff_hot (0.40%) (macro, extracted core). The comparator trips where the copy is 0.193%, 0.247% and 0.280% below the tester's 1 uA at tt, ss_cold and ff_hot (comparator): the current lost in the tester's 100 MOhm at the pin (0.178, 0.102 and 0.275%) and the comparator's own offset (-0.015, -0.145 and -0.005%). The copy is now seven eighths of a unit lighter, the further three eighths (0.21 to 0.33% of the master) centred on that loss. The search then ends at -0.05% on code 28, +0.29% on code 43 and +0.24% on code 12 (macro at tt, ss_cold and ff_hot, extracted core), each within half a step. A quarter unit, tried first, left ss_cold on code 42 at -0.36%.

**Long stack for the eighth unit.** The eighth was first a stack of 24 series devices of the unit's size. The search ended on the same codes, but the start-up bench then ran for more than 12 CPU-minutes a corner at the ss and ff crossings (cut there, against 155 to 179 s for the earlier circuit), since the stack's floating nodes cost the solver its iterations on every supply ramp; a 12-device quarter unit had already taken ss_cold from 192 to 360 s. The eighth is now one unit whose drain is split eight ways by equal 1 by 2 um cascodes, one into the copy and seven into the dump: 0.812 nA against 6.34 nA a unit at ss_cold, 0.128 of a unit (operating point of the trim_settle deck). Start-up takes 185 s a corner at ss_cold and at ss with low passives, and the search ends on the same codes (``signoff sim``, extracted core).

**trim_sweep as one transient.** With the arrays' operating point fixed by the drain steering, one transient steps the code through buffered edges every 2 us, SEARCH high for codes 0 to 63 and then low, and reads each code at the end of its slot. A run takes about 31 s of analysis at tt instead of 4.6 to 8.8 minutes. Gear integration is used, because the trapezoidal rule rang on the copy's ammeter between two capacitive nodes.

**Line kicked when SEARCH falls.** The copy's whole current moves from the comparison node to the dump at once, and the comparison node, left floating, is kicked 0.27 V below VSS. The line moves by 7 mV and the master rings for about 40 us at ss_cold (0.94 to 1.026 uA against 0.996 uA settled), so a read 20 to 30 us after SEARCH fell gave +1.0% where the settled master is -0.36%. The macro now reads the master 55 us after SEARCH falls, as a tester must wait before checking the current. The kick itself is not removed yet. Since the steering was rebuilt (the entry on the dump without gate drive), the master no longer rings. A short bench (search_fall) holds the code nearest the tester current, as a search ends, and lowers SEARCH: the master stays within 0.1% from 2 ns after the edge at every corner, with a spike of 0.24 to 0.44% that lasts about a nanosecond, while the comparison node is still kicked to -0.30 V at ss_cold and relaxes over a few hundred microseconds (``signoff sim signoff/revtrim.toml search_fall``, schematic trim mirror). The own row search_fall_settle holds the time to 20 us, and the macro bench prints the same time on the whole search. The tester procedure now waits 20 us, the row's limit, and the macro bench reads the master and IOUT_CC from 20 to 30 us after SEARCH falls.

**Slow settling at the ss crossings.** At ss, 0 C and 1.62 V with nominal or low passives the master and the copy needed 8.0 us to settle within 0.1% after a step to code 0, and trim_sweep's 2 us slots read a step of 2.6 to 2.7% at 31 to 32 (``make crossings``, extracted core). The cause was the one of the dump entry above, and with its fix every crossing settles within 1.9 us (table below).

## Crossings of the specification's ranges

Each block's shortest benches at the crossings, on the circuit before the blocks other than bgr_core were drawn, from ``signoff sim signoff/extra/crossings.toml`` with the benches named (the runs that ``make crossings`` makes), extracted core with the other blocks as schematics. Every row holds at every crossing.

| Bench, figure | ss, 0 C, 1.62 V | ss, 0 C, 1.62 V, low passives | ff, 70 C, 1.62 V | ff, 70 C, 1.98 V, high passives |
|---|---|---|---|---|
| macro, trim error (code) | -0.33% (23) | -0.17% (3) | +0.19% (34) | +0.003% (54) |
| trim_settle, worst settling to 0.1% | 0.61 us | 0.90 us | 1.89 us | 1.61 us |
| trim_sweep, untrimmed master | 1.011 uA | 1.185 uA | 0.942 uA | 0.828 uA |
| trim_sweep, reach down and up | 0.8204, 1.2722 | 0.8203, 1.2723 | 0.8211, 1.2717 | 0.8211, 1.2717 |
| trim_sweep, largest step | 0.89% | 0.89% | 0.88% | 0.88% |
| startup, 95% after the 10 us ramp (lowest settled ratio) | 19.8 us (0.993) | 19.0 us (0.993) | 18.4 us (1.000) | 25.9 us (0.997) |
| trim_loop, phase margin | 60.0 deg | 56.8 deg | 60.7 deg | 62.4 deg |
| loop, core phase margin | 79.7 deg | 79.9 deg | 79.9 deg | 79.9 deg |
| itest_loop, phase margin | 67.6 deg | 73.1 deg | 57.0 deg | 64.2 deg |
| comparator, delay rise and fall | 0.59, 0.27 us | 0.64, 0.27 us | 0.16, 0.18 us | 0.15, 0.21 us |
| comparator, sign errors | 0 | 0 | 0 | 0 |
| dac, compliance error | 0.44% | 0.44% | 0.48% | 0.48% |

The case of ff, 70 C and 1.62 V with the ff_hot passives (low) is kept as the row function_ff_low_supply of signoff/revtrim.toml (macro at ff_hot with vdd at 1.62 V): +0.14% on code 12 (``signoff sim``). The settling crossings at ss need no row of their own, since ss_cold (ss, 0 C, 1.62 V, high passives) runs trim_settle in every whole run and a row cannot choose the passives of a corner.

## comparator

**Clamp conducting at balance.** An lvt PMOS clamp on the comparison node carried 13 nA at 0.19 V, so cmp never decided. The gain stage is a PMOS common-source stage whose trip sits about 0.9 V below the supply, which keeps both clamps off inside the dead zone.

**Mirror drain away from the pin.** A self-cascoded mirror held its drain 40 to 124 mV from the pin, which gave 1% of error and wrong decisions at 10 nA. A regulated cascode now holds the drain at the pin voltage. An lvt pair left the amplifier no output range, so its pair is regular threshold.

**Supply current with search low.** The gain stage's gate sat on the floating node and drew 35 uA. A series PMOS switch at its source cuts it. Minimum-length leakage then gave 21 nA at ff_hot, so the output pull-up and the off-state switches are 0.5 um long (0.26 nA).

**ITEST loop margin at small pin capacitance.** The ITEST regulator had 45 degrees with a 10 pF pin. A 40 pF MIM on the pin and a stronger follower pull-up raised it to 54 degrees at tt.

**ITEST capacitor kept.** Without the 40 pF MIM on the pin the ITEST regulator holds 50.2, 45.4 and 26.4 degrees at tt, ss_cold and ff_hot with a 10 pF pin (itest_loop, schematic copy of the comparator without the MIM). A follower pull-up two and three times stronger raised the crossover along with the gate pole (42.8 and 35.6 degrees at tt), and a feedforward MIM of 5 to 20 pF from the pin to the sink gates left ff_hot at 27.4 to 32.6 degrees. The pole that limits ff_hot was not isolated, so the pin capacitor stays, and the regulator holds 54 degrees or more with it.

**Trip measure lost under a wrong polarity.** The static trip point was read on a falling cmp edge only, so a comparator of the wrong polarity ended the run with a failed measure instead of a figure. The trip is read on the first crossing in either direction, and sign_errors judges the polarity.

**ITEST charging past the first decision.** With the pin tied to VSS while SEARCH was low, the tester's 1 uA had to charge 140 pF (tester and pin MIM) to the regulated level after SEARCH rose. At ff, 70 C and 1.62 V the pin sits at 0.32 V and was still charging at the bit-5 decision, so the search ended on code 31 at -1.78% (``make crossings``). The pin was then made to rest on the input stack as a diode while SEARCH was low, about 0.6 V with 1 uA forced, and the same crossing ended on code 33 at -0.49%. That left the first decision short of time when SEARCH rises just before a TCLK edge, as the note on the first decision gives.

**Thin margin of the ITEST pair offset on a second draw.** On the CI draw the 3 sigma trip offset of five samples was -0.26%, and on seed 7 -0.393% against 0.4% (``signoff sim signoff/revtrim.toml comparator --seed 7``, schematic). With the larger cascode amplifier below it is -0.33% on seed 7.

**Trip offset spread at ss.** On the schematic with five mismatch samples a corner, the trip against the pin current spread from -1.14 to +0.75% at ss_cold (0 C, 1.62 V), -0.51 to +0.29% at ss with 27 C over ten samples of two draws, and only -0.13 to +0.09% at tt. At ss the pin sits near 0.10 to 0.13 V, so the three stacked sink devices run close to triode and the trip moves by 0.19%/mV of the regulated cascode's offset (0.02%/mV at tt), and by 1.6%/mV between the two sink stacks (perturbed runs at ss_cold, schematic). The cascode amplifier's loads (lvt, 1 by 4 um) gave most of that offset. Its pair is now 16 by 4 um and its loads 2 by 8 um, which gives -0.55 to +0.43% at ss_cold, -0.31 to +0.17% at ss with 27 C and -0.12 to +0.07% at tt (``signoff sim signoff/revtrim.toml comparator --schematic``, seeds of CI and 7). The rest at ss comes from the sink stacks' low drain voltage, which the pin level sets, and is not changed: at ss and 27 C the trip moves by 1.6%/mV between the two sink stacks and by 0.06 and 0.08%/mV of the amplifier's pair and loads, so the stacks' own mismatch gives about 0.13% a sigma. The own row itest_pair_offset_slow judges the trip at ss, 1.62 V and 27 C, where the tester trims a slow part. It gives 3 sigma of -0.56 to +0.36% on CI's five samples against 0.4% (-0.94 to +0.63% before the change), so it stands on signoff/pending. Larger sink stacks or a higher pin level at ss would be the next attempts; either loads the ITEST regulator, whose margin is 54 degrees at tt. trim_accuracy, which the trip offset feeds, holds at every corner and sample.

**Trip offset at ss, second and third attempts.** A wider level-shift follower (xfol, 40 by 1 um against 25 by 1 um) has a smaller source-gate voltage, so the pin sits higher and the sink stacks leave the triode edge: 0.158 V against 0.132 V at ss and 27 C, 0.126 V at ss_cold and 0.306 V at ff_hot, inside the 0.10 to 0.32 V range. That cuts both the stacks' own mismatch and the gain from the amplifier's offset. itest_pair_offset_slow gives -0.289 to +0.211% (3 sigma about the mean, sigma 0.083%) against -0.563 to +0.361% before, itest_pair_offset at tt -0.220 to +0.210%, the delays 0.47 us or less and the loops 74.3 degrees (cascode) and 61.1 degrees (ITEST) at their worst corners (``signoff sim signoff/revtrim.toml comparator --corner ss_cold --at temp=27 --samples 5``, cascode_loop and itest_loop, schematic). 50 um put the ff_hot pin at 0.320 V, so the follower stops at 40 um. This second attempt is kept. The third added a fourth device to each sink stack, all eight at 70 by 20 um: -0.122 to +0.157%, but the ITEST loop kept 50.6 degrees at tt before any extracted wiring on ng, the ff_hot pin sat at 0.315 V and the 4,000 um2 of added gate no longer fit under the pin MIM, so it was not kept. A comparator amplifier four times larger, as a test only, lowered sigma from 0.083 to 0.075%, so after the second attempt the stacks give about 0.07% a sigma and the amplifier about 0.04%. The higher pin loses more current in the tester's 100 MOhm, and the trip now lies 0.221, 0.201 and 0.311% below the tester's 1 uA at tt, ss_cold and ff_hot (0.193, 0.267 and 0.280% before), still centred on the copy's three eighths of a unit.

**First decision with SEARCH just before a TCLK edge.** With the pin resting on the input stack as a diode while SEARCH was low, the tester's 1 uA had charged 140 pF only to about 0.26 V after the procedure's 40 us lead, below the diode's level, so the sink gate ng started low. After SEARCH the pin first rose, then fell back to its regulated level with a time constant near 5 us (140 pF against the stack's transconductance), and the current it gave up flowed into the input stack and so into the mirrored reference: about 60 nA 30 us after SEARCH and 8 nA after 39 us at tt. SEARCH may rise just before a TCLK edge, and bit 5 is then decided 40 us after it. In first_decision (SEARCH 20 ns before the edge, the copy at its code 0 value from SEARCH and stepped to the trial on the second edge) a trial copy up to 1.99, 2.98 and 1.10% above the pin current was read as below it at tt, ss_cold and ff_hot with 27 C (extracted comparator). The whole macro with the tester forcing 1.010 uA, which puts the nominal tt part's copy at code 32 1.5% above the pin current, ended on code 32 at +1.68% (macro_async in signoff/extra/first_decision.toml, extracted blocks). The macro bench raises SEARCH 19 us before an edge, and the nominal tt part's copy at code 32 lies 2.3% above the pin current, so neither it nor CI's samples showed the fault. The copy's fixed units, which the trim mirror sent to its dump while SEARCH was low, now reach the comparator on the input idle and bias the level-shift follower in place of xpf. The pin is then regulated while SEARCH is low as well, and SEARCH moves it only by the change of the follower's source-gate voltage from the fixed units' 0.8 uA to xpf's current, which follows the supply: the pin falls by 6 to 52 mV at SEARCH over the three corners at 1.62 and 1.98 V with 27 C (first_decision with a 120 us lead, schematic). The decision now turns at +0.26, -0.07 and +0.35% (first_decision, extracted comparator) and within -0.12 to +0.35% at 1.62 and 1.98 V with 27 C (schematic), and the same macro run ends on code 30 at +0.35%. The supply current is unchanged, since the fixed units' current reached VSS through the dump before. A follower split so that its density with the fixed units matched xpf's at tt gave -0.21 to +0.16% at the three corners, because xpf follows the supply and the fixed units do not, so it was not kept. The pin now charges from 0 V once ITEST is forced, and the first decision held with a lead of 30 us or more at the three corners with 27 C, failed at ff with 20 us, and with ITEST forced at SEARCH read a copy 3% below the pin current as above it (first_decision with the lead swept, schematic), so the procedure keeps its 40 us lead. At the crossings at 70 C the pin is still charging at SEARCH after 40 us, and the decision turns at -0.63% (ff, 1.62 V) and -0.68% (ff, 1.98 V, high passives) (``signoff sim signoff/extra/crossings.toml first_decision``, extracted comparator). On five mismatch samples of seed 7 at tt the decision turns at +0.21 to +0.35% (``signoff sim signoff/revtrim.toml first_decision --samples 5 --seed 7``, extracted comparator). Two rows moved with the change and still hold (``signoff sim`` at each corner, extracted blocks): start-up at ss_cold takes 37.98 us against 34.75 us, since the start-up bench now loads the copy's fixed units with the comparator's follower in place of the trim mirror's dump, and search_fall_settle at ff_hot is 2.74 us against 0.71 us, because the master's undershoot 2 us after SEARCH falls reaches 0.13% against 0.10% before, on the same recovery of the cascode bias vcp.

**Drawn comparator slower.** The extracted comparator resolves half an LSB from the low clamp in 1.39, 2.39 and 1.08 us at tt, ss_cold and ff_hot, five to eight times the schematic's (cmp_resolve in ``signoff run signoff/comparator.toml``). The wiring on the gain stage's output out1 is 81 fF against the 3 fF first estimated, and the comparison node carries 76 fF of wiring beside the copy array's output. The limit of 15 us still holds with a factor of six to spare.

**Regulated cascode loop.** No bench measured the loop of the regulated cascode, so the comparator now brings the amplifier output and the cascode gate out as two pins, joined at the level above, and cascode_loop breaks the loop there. With the first 0.2 pF pole capacitor it held 62.4, 50.9 and 65.4 degrees at tt, ss_cold and ff_hot and 44.5 and 47.1 degrees at the ss crossings (low and nominal passives). With the larger pair and loads the capacitor is 0.65 pF, and the loop holds 63.5 degrees or more at every corner and crossing (cascode_loop, schematic). The own row cascode_regulator_phase_margin holds it to 50 degrees. After the change the crossings were run again for the comparator, the ITEST loop, the macro and the model (``signoff sim signoff/extra/crossings.toml comparator itest_loop macro model``, extracted core): the search ends at -0.33% (code 23), +0.19% (34), -0.17% (3) and +0.003% (54), cmp resolves within 1.27 us, the ITEST loop holds 57.0 degrees or more and the model 0.034% or less.

## dac_bias and bias_dac

**Mirror drains near 5 mV.** The first bottom device of the vcn diode (lvt, 8 by 1 um) was strongly on and pushed the reference into triode (vbn 0.74 V, full scale 4.7 uA). A regular-threshold device of 1 by 6 um now drops about 0.15 V.

**Gain error of -0.6%.** The reference cascode XMC at ten unit widths sat its source 16 mV above the unit cascodes because of the narrow-width effect. At 7 um wide the sources agree within 1.5 mV.

**Slow DAC gate line.** With 2 by 16 um units the master current needed 19 us to charge the three DACs' gates. Units of 1 by 16 um keep sigma near 1.4% and take about 11 us.

**Channel load out of compliance.** A pfet_01v8 channel mirror of W 4 um and L 2 um put the pin at 0.26 V at ss_cold and 6.3 uA. The bench's channel mirror is pfet_01v8_lvt, which holds the pin between 0.70 and 1.28 V.

## bgr_core layout

**Contact spacing.** A contact pitch of 0.34 um left 0.17 um between contacts (ct.2, mcon.2). Contacts are placed on a 0.36 um pitch.

**Lone via pad on metal 3.** The via pad under the MIM top plate's connection was below the minimum area (m3.6). It is a 0.5 um square.

**Latch-up distance.** Magic's 15 um rule (LU.2, LU.3) flagged 20 um long devices whose drains lay far from the only tap. Every row has a tap at each end, as tall as the row.

**Off-grid contacts.** With other device sizes, contacts and gate pads landed off the 5 nm grid. Contact centres, the first contact column and the gate centre are snapped to the grid.

**Crossing tracks between rows.** Rows of different heights side by side each had their own routing channel, so metal 2 tracks crossed (m2.2 and a short from VDD to vgp). Each shelf of rows has one channel at its top.

**Estimated wire loads refused.** LVS of the drawn core stopped on the schematic's estimated wire capacitors, which cannot be drawn. bgr_core, ota and startup carry no estimates now, since the extraction gives the core's wiring.

**Resistor length is compared.** A layout slip planned for the planted fault, R1 drawn at half its length, is caught by LVS, which joins series resistors and compares their length within 1%. The planted layout fault draws the icore leg of the core mirror as ten 2 um fingers instead of one 20 um finger, which LVS merges back to the schematic's width but which carries 80% more current in the kit's models.

## Drawn blocks

**Crosstalk into the trim mirror's slow nodes.** The first drawn trim mirror passed DRC and LVS but settled in 4.2 to 5.8 us after a code step, against 3 us (trim_settle in ``signoff run signoff/trim_mirror.toml``). Removing the extracted coupling capacitors from copies of the run deck gave 1.1 us at tt, and removing only those to the code lines and steering enables gave 1.9 us, so the code edges coupled into icore, vcp, imaster, icopy, dump and ref. The steering rows are now placed last in shelves of their own, the code-line spines sit at the right at least 6 um from any other spine, and the slow nets keep an empty track on each side and other spines at least three pitches away (guarded tracks in layout/draw.py). The row mirror_settle then gives 1.94, 0.73 and 2.43 us at tt, ss_cold and ff_hot, with the other blocks as schematics. The trim line carries 1.6 pF of extracted wiring against the 0.4 pF estimated, about 1% of its 120 pF.

**Latch-up distance in the trim array.** Magic's rule that every p diffusion lies within 15 um of an n tap asked for taps inside the array rows. Each row of 125 columns is cut into five segments of 25, with a 2 um zone between segments for the line's poly contacts and a tap column. The units beside a zone see other surroundings than the rest, but the plan is mirrored through the array centre, so every group has the same share of them.

**Tap columns past the middle rail's end.** The trim array's tap columns run into a rail's tap strip up to its centre line, and their nsdm started on that line. The rows on the two sides of the middle rail lie half a pitch apart, so the upper row's outer columns reach 0.17 um past the rail's tap, where the rail's nsdm, 0.125 um past its tap, did not cover them: two tap corners, at (1.052, 195.755) and (99.232, 195.755), were enclosed by 0 um against nsd.5a's 0.125 um. signoff's drc passed the block, since the kit's KLayout deck that it runs holds no implant enclosure rule. Each column's nsdm now reaches 0.125 um past both ends of its tap, and layout/implants.py, run on every drawn block by `make check`, finds no short implant edge.

**cmp toggling on the drawn comparator.** On the extracted comparator cmp oscillated between the rails with the copy 10 nA above the pin current, so the sign check at 138 us read 1 (sign_errors 1 at tt, comparator bench). The wiring put 6.9 fF from the gain stage output out1 and 10.6 fF from cmp onto the comparison node and the cascode amplifier's output, and a kick of about 50 mV on a node that 10 nA slews at 73 mV/us flipped the decision again. The comparison node, the cascode amplifier's output and gate, and k3 now run on guarded tracks with their spines kept clear, which leaves 4.5 fF from out1 (mostly inside the gain stage and clamps) and no coupling from cmp. The new own row cmp_chatter counts the windows after a step of 10 nA or more in which cmp toggles: 2 to 3 in every sample with the first layout, 0 with the guarded one at every corner. The windows after the 2.8 nA steps are left out, since those steps lie inside the trip's mismatch spread.

**Trip mismatch larger than five samples showed.** Twenty samples at tt give a trip sigma of 0.129% on the schematic and 0.124% on the extracted comparator (``signoff sim signoff/revtrim.toml comparator --corner tt --samples 20 --seed 11``), a 3 sigma of 0.39% against the 0.4% of itest_pair_offset, and 0.134% at ss with 27 C and 0.169% at ss_cold. CI's five samples had given 0.22 to 0.25% on the schematic, and give 0.61% on the drawn block, whose extraction numbers its devices and so draws other samples. A 1 mV shift of one sink stack device moves the trip by 0.40, 0.48 and 0.74% from the bottom device to the top one at tt, and the cascode amplifier's pair and loads by 0.01%/mV, so the stacks set the trip's sigma. Six devices of 48 by 20 um in each stack, with a stronger ng pull-up (xpf 21 um) and a follower of 20 um, gave 0.085% at tt but 0.221% at ss with 27 C and 0.49% at ss_cold, where the longer stack loses its headroom at a pin of 0.13 V, and it slowed the tt fall delay to 6.9 us, so it was not kept. Both offset rows stand on signoff/pending. A pin level that rises at ss without passing 0.32 V at ff_hot would be the next attempt.

**ITEST and cascode loops on the drawn comparator.** With the comparator extracted the ITEST regulator kept 47.4, -10.3 and 67.1 degrees at tt, ss_cold and ff_hot (61.1, 66.6 and 65.0 on the schematic), and the regulated cascode -277.7 degrees at ss_cold with the copy at the pin current (``signoff sim signoff/revtrim.toml itest_loop cascode_loop``, extracted blocks). The track of the gain stage output out1 ran beside the sink gate ng and put 8.3 fF onto it. With the comparison node at its trip this closes a positive loop from ng through the mirror stack, the cascode and the gain stage, and at ss_cold 1.3 fF of it takes the ITEST loop below 50 degrees. Hand runs of the extracted deck showed it: without the out1 to ng capacitor the margins were 59.6, 59.2 and 65.5 degrees, while removing the coupling between the two pins of either break (16.6 fF from itest to itest_sense, 0.5 fF from vc to vc_gate) changed nothing, so the benches represent the nets joined at the level above. In transient the loop never oscillated, because the gain stage leaves its linear region within about 2 us, and steps of the tester current and of the copy settled with at most one overshoot. The layout keeps ng among the quiet nets, which leaves 0.3 fF from out1, and the loops hold 59.5, 57.1 and 65.6 degrees (ITEST) and 75.9, 74.9 and 73.8 degrees (cascode) at tt, ss_cold and ff_hot, with the decisions 0.04 to 0.11 us slower (same runs after the change). Splitting xpf and the cascode amplifier's loads into fingers costs about 8 degrees at ss_cold through the kit's binned models, which is why the margin there stays below the schematic's. With the gain stage redrawn as the next note gives, the whole run at f718f40 holds 57.7 to 65.8 degrees (ITEST) and 74.5 to 76.1 degrees (cascode) over the three corners.

**Clamp loop ringing after trim steps.** With every block drawn, trim_settle gave 5.63, 3.67 and 3.87 us at tt, ss_cold and ff_hot, and 1.93, 0.73 and 2.45 us with only the comparator as a schematic, while dac_bias and bgr_core made no difference (``signoff sim`` with the comparator taken out of the bench's cells). The gain stage output out1 ran across the comparator's pmos and nmos rows on a spine and carried 89 fF of wiring against about 20 fF of gates. A code step brings copy drains from the dump level onto the comparison node and kicks it off its clamp (0.85 to 0.74 V on the step from 32 to 31 at tt). The gain stage drove out1 to 1.5 V and only the 75 nA of xgl brought it back, so the clamp loop (icopy, xga, out1, xcn or xcp) rang near 0.55 MHz with the copy 14 nA from the pin current, and the 0.3 pF of the copy output turned the ringing into copy current. On the steps between 0 and 63 at ss_cold the node rose to 0.79 V, where the mirror's steering switch ran out of gate drive, and the copy cascode's drain moved the trim line, so the master needed 3.39 us. The gain stage, both clamps, xgl and both inverters now share a shelf of their own, so out1 and mid stay in one channel with no spine, and out1 runs on a guarded track. It carries 10.6 fF, with nothing measurable to ng. xgl runs at three quarters of the reference (1.5 by 4 um), so out1 returns about as fast as xga drives it up. On the step from 32 to 31 at tt the node is kicked by 90 mV and is back within 1 mV after 0.77 us, against 2.10 us before (hand run of the trim_settle deck, extracted). trim_settle then gives 1.29, 0.89 and 2.29 us, and the ff_hot figure is the master's own step from 63 to 0 (``signoff sim signoff/revtrim.toml trim_settle``, every block extracted). The decisions take 0.46 to 1.67 us, and the comparator's area falls from 38,036 to 32,867 um2. The comparison node now rests about 75 mV lower, which moves the nominal trip at ff_hot from -0.007 to -0.014% (0.005 nA sweep step).

**DAC units found by their bit lines.** The extraction names the inner net of each repeated DAC unit by its position, so the DNL bench's reads of xu<bit>_<index>.xmn found no device once bias_dac was drawn. The bench now reads each unit at its cascode, whose gate is its bit line, and a probe whose inner net the extraction renamed takes the next unused device with the same named terminals. The DNL only needs each bit's sum, so which unit of a bit is which does not matter.

**Planted circuit faults in drawn blocks.** A fault patched into a drawn block's schematic alone no longer reaches the extracted netlist that the rows simulate. The two circuit faults now rebuild the layout from the patched schematic (build = "make layout"), and the DAC's layout script draws each unit from its own sizes, so the wider bit-5 units are drawn too and LVS matches them.

**Analysis time with every block drawn.** The first whole run on the drawn blocks spent 177 CPU-minutes of ngspice analysis in signoff/revtrim.toml, over the 150 that CI may spend. A run of the same configuration with four cores (11,427 s in all) showed where it went: trim_sweep 3,850 s over 15 runs, macro 3,230 s over 19, start-up 1,737 s over 3, of which 1,260 s at ff_hot. Two changes bring it back. The trim mirror's two dummy rows were 762 of the extraction's 2,482 devices, each a unit stack tied to VDD, and the macro at tt took 179 s with them and 140 s without, with every printed figure the same (hand runs of the deck with and without those devices). A dummy row now keeps the units' poly strips over one diffusion a segment, which extracts as three devices a segment. The tap rail between the dummy row and the first unit row screens the units from the dummy row's diffusion, and the units' own rows and the poly pattern are unchanged. The mirror extracts as 1,762 devices, 66 of them dummies. The start-up's 1 ms ramps at code 63 with an OTA offset took 467 and 566 s at ff_hot, crawling with sub-nanosecond steps and 26 Newton iterations a step near a supply of 0.98 V, while the same case with Gear integration took 31 s and ended on the same node voltages within 2 uV. The trapezoidal rule also misread the start-up peak at the bench's 1 us print step: in the 10 us ramp at code 63 and ff_hot the master's peak read 101% above the settled current, a run with a 2 ns step cap gives 41% with either method, and Gear at the print step gives 42%. The start-up bench now integrates with Gear, and its three corners take 900 s together in the whole run at f718f40, which spent 147 CPU-minutes in all. The largest start-up peak is then 58% at ff_hot, in the zero-current start at code 63, which was not run with a step cap. A sweep of trim_sweep's codes as a DC sweep, each code solved from the last, was tried in place of its transient slots and was slower (over 540 s a run against about 260 s), so the transient stays. Device bypass (``.options bypass=1``) took the macro deck at tt from 131 to 99 s but moved IOUT_CC by 180 ppm and left the master outside 0.1% of its read value until the end of the run, and a 200 ns step cap in trim_sweep saved 7% and moved its steps by up to 0.002 points, so neither was kept. A second whole run on a clean clone at 23552ae took 157 CPU-minutes against the first run's 147, with the same circuits, so the analysis sits at the limit.

## Top level and benches

**SEARCH pin shorted to its own buffer.** SPICE names ignore case, so the internal buffered search net `search` was the pin `SEARCH`, and the buffer drove its own input (the pin sat at 0.21 V and no search ran). The buffered net is `search_buf`.

**Comparisons in .control.** In an ngspice control block `>` redirects output, so `a > b` gave "ambiguous output redirect". Decks use `gt` and `lt`.

**Logic outputs in an operating point.** The d_cosim outputs hold 0 until the first transient step, so an operating point never sees the logic's code select. Static code sweeps drive the trim mirror's code inputs through standard cells directly, and the held-code points of the drift bench are short transients.

**Co-simulation serves one analysis a run.** A second transient in the same ngspice run reported "mismatched XSPICE/co-simulator input counts: 10/0" and the logic held its outputs at 0, so the held points of the drift bench saw code 0. The drift bench is a command that runs the search as its own ngspice run and the held points on the blocks alone, with the code on the trim mirror's inputs.

**Macro transient too slow.** With a 50 ns print step ngspice capped its internal step at 50 ns, and the macro took 6 to 9 CPU-minutes. With KLU and a 0.5 us print step the same search took 2.5 CPU-minutes at tt with the same code and the same current within 20 ppm.

**Start-up with a 1 ms ramp stalls at ff_hot.** The transient makes no progress past about 0.2 us, with or without the DAC loads, KLU, the regulator precharge or a supply floor of 5 or 20%. The 10 us ramp and the zero-current start finished at that corner. With the start-up rebuilt for the larger line (stronger kick, core pull ending at 57 to 70% of the core current, the regulator's damping node held during the kick) the 1 ms case finishes at every corner; the node where the old circuit stalled was not isolated.

**Loop vectors lost between analyses.** Vectors made after an analysis belong to its plot and are not seen from later plots. Decks create the vectors they fill in a loop before the first analysis, in the constants plot.

**Device probes lost in extracted cells.** An extracted cell keeps the schematic's net names but numbers its devices (the reference cascode XMC of dac_bias became X0), so every bench that read the master as the drain current of XMC stopped with "no such vector" once dac_bias was drawn, and trim_sweep's reads of the copy cascodes would stop the same way with the trim mirror drawn. Benches with device probes now run as command benches (measure/probed.py), and every command bench's deck maps each probe through the cell's schematic onto the extracted devices with the same terminals, model and length, whose widths must add up to the schematic's (measure/probes.py). A device drawn as fingers is read as the sum of its fingers, and an alter is repeated for each.

**Start-up slower without the wire estimates.** With the estimated wire capacitors taken out of the trim mirror, DAC and reference schematics, the start-up at ss_cold with the schematic blocks took 39.8 us against 27.5 us with them (``signoff sim signoff/revtrim.toml startup --corner ss_cold``, extracted core). The slow case is TRIM 63 with the OTA offset, where the master rings through its 5% band once more before it settles. The extracted blocks bring their own wiring back, and the row is judged on them.

**Start-up offset cases on the extracted core.** The start-up bench altered the threshold of the OTA pair by device name, and an extracted core has the pair as numbered fingers with numbered nets, so every start-up run on the drawn core stopped with "no such device". The start-up bench is a command (measure/startup.py) that finds the pair in the netlist it is given, as the core's lvt PMOS devices split by gate net, and shifts every finger of a side.

**A fault's report read as a cut run.** measure/run_times.py read every run.log under a signoff folder as an ngspice log, and a planted fault's folder holds signoff's own report of the faulty run under that name, so the whole run listed faults/comparator_output_polarity as unfinished. Logs that start as a signoff report are now passed over, and the fault's ngspice runs are read in its run/ folder. The listing keys each run by its folder, so one folder cannot be listed twice. The only other line that named a run was the last one, longest_s, which repeated the name of the longest run below the list whose first line already named it, and so reads as a second listing of that run. longest_s now gives the time alone.

**Second mismatch draw.** Every row with mismatch samples was run once more on seed 7, outside CI (``signoff sim signoff/revtrim.toml BENCH --seed 7``, extracted core where the row says so), and all hold: trim_accuracy -0.66 to +0.68% over 15 samples (macro), untrimmed_window 0.876 to 1.111 uA, trim_reach_down 0.8198 to 0.8213, trim_reach_up 1.2710 to 1.2728 and trim_step 0.90% at most (trim_sweep, run while the copy's eighth unit was still a 24-device stack; the master array, which these rows read, is the same), dac_dnl 0.223 LSB at most (dac_linearity) and itest_pair_offset -0.393% (comparator). held_drift and startup have no samples, so a second draw does not apply to them. After the comparator's change the macro and the comparator were drawn again on seed 7 (``signoff sim signoff/revtrim.toml macro comparator --seed 7``, extracted core): trim_accuracy -0.66 to +0.49% over 15 samples, itest_pair_offset -0.33 to +0.23% at tt, and itest_pair_offset_slow -0.67 to +0.55% at ss and 27 C, missed as on CI's draw. model_agreement and cascode_regulator_phase_margin have no samples, so a second draw does not apply to them; both were run at the crossings, as the notes on the regulated cascode loop and on the model against the transistors give. With the blocks drawn, trim_sweep on seed 7 (``signoff sim signoff/revtrim.toml trim_sweep --seed 7``, every block extracted) gives untrimmed currents of 0.880 to 1.120 uA, reach 0.8206 to 0.8215 and 1.2708 to 1.2719, and a largest step of 0.918% (ss_cold), with 0.50 to 0.69% at 31 to 32, 0.60 to 0.76% at 15 to 16 and 0.76 to 0.90% at 7 to 8. The comparator on seed 7 gave itest_pair_offset -0.25 to +0.22% and itest_pair_offset_slow -0.32 to +0.22%, on the first drawn comparator, before its nodes were guarded. After the comparator's gain stage was redrawn, the macro and the comparator were drawn again on seed 7 (``signoff sim signoff/revtrim.toml comparator macro --seed 7``, every block extracted): trim_accuracy -0.41 to +0.50% over 15 samples, itest_pair_offset -0.22 to +0.25% and itest_pair_offset_slow -0.28 to +0.24%, both met on this draw, and the decisions within 1.67 us with no chatter and no sign error. The same blocks were run at the four crossings (``signoff sim signoff/extra/crossings.toml trim_settle comparator itest_loop cascode_loop``, every block extracted): trim_settle 0.72 to 2.56 us (ff with high passives the slowest), the ITEST loop 58.6 degrees or more, the cascode loop 68.3 degrees or more, and the decisions within 1.60 us. itest_regulator_phase_margin, cascode_regulator_phase_margin and trim_settle, closed by the comparator's change, have no mismatch samples, so a second draw does not apply to them. The other benches have not been run at the crossings on the drawn blocks.


## Trim logic, model and flow

**DONE held after SEARCH fell.** The logic cleared its sequence and DONE only on a TCLK rising edge that saw SEARCH low, so DONE stayed high after SEARCH fell until the next edge, and a search raised again with no edge in between resumed at its old step (it ended after 5 edges on code 31 in the logic bench's probe). DONE is now the sequence's end gated by SEARCH, so it falls with SEARCH, and the tester procedure asks for an RST_N pulse or one TCLK rising edge with SEARCH low between two searches. The logic bench checks that DONE is low once SEARCH has fallen, before any edge.

**Bound of the fitted model's sweep.** The logic bench first held the code found on the fitted model to half the master's local step around the shifted trip. At an untrimmed current of 1.082 uA it missed by 0.05% of a step, because the copy's step (COPY_BIT0) is not the master's. The check now asks what the search guarantees: the found code's copy lies below the comparator's trip and the next code's copy at or above it. The strict nearest-code sweep runs on a model with exact weights.

**Comparator fit deck with the DACs.** The model bench first swept the comparator's copy current in a deck that also held the six DAC instances of the bit-weight fit, and the 401-point sweep took 295 s at tt. The DAC bits have their own deck, and the comparator deck takes 8 s.

**Flow timing on the clock tree's dummy load.** The routed trim logic has a clock-tree load cell (clkload0) whose output has no net, and the timing session's check of unannotated drivers asked OpenSTA for that net, which warned and stopped the bench. A driver pin with no net now counts as a driver with no loads.

**Model against the transistors.** The model bench's fit at each corner puts its trimmed current within 0.020% (tt), 0.025% (ss_cold) and 0.011% (ff_hot) of the transistors' at the held code from 0 to 70 C, and within 0.005 to 0.034% at the four crossings (``signoff sim signoff/revtrim.toml model`` and ``signoff sim signoff/extra/crossings.toml model``, extracted core). The largest difference lies at 0 C, a fitted temperature, because the bit weights are fitted at 27 C only. The model's search at 27 C ends on code 28 at tt and 12 at ff_hot, the codes of the transistor macro bench, and on 42 at ss_cold, where the macro bench searches at 0 C and ends on 43.
