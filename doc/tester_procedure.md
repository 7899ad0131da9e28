# revtrim tester procedure

revtrim is trimmed once, on the tester, at 27 C. The tester forces 1.00 uA into ITEST and raises SEARCH. The macro's own search logic then compares a copy of its master current with the forced current, one trim bit a TCLK period, and leaves the chosen code on CODE with DONE high. The tester writes that code into the chip's trim register, which drives TRIM, lowers SEARCH, and checks the trimmed current through a DAC pin. The macro bench (benches/macro.sp with benches/harness.inc and benches/search.inc) runs exactly this sequence on the whole macro, and its comments name the step that each part of the harness plays.

## Conditions

| Item | Value |
|---|---|
| VDD | 1.62 to 1.98 V (the macro bench runs the corner's supply) |
| Temperature | 27 C |
| TCLK | 50 kHz, 50% duty, rail-to-rail edges. The comparator needs 15 us and the trim mirror 3 us of every 20 us period, so TCLK must not run faster. Lower frequencies have not been simulated |
| ITEST source | 1.00 uA, with a source resistance of 100 MOhm or more and 100 pF or less at the pin, forced at least 40 us before SEARCH rises |
| ITEST compliance | the pin sits at 0.10 to 0.32 V while SEARCH is high and at 0.13 to 0.37 V while SEARCH is low with the current forced, so the source must comply from 0 to 0.4 V |
| DAC pin for the check | IOUT_CC held at 0.35 to 1.45 V by the tester's ammeter, DAC_CC at code 10 |
| Logic inputs | rail-to-rail, RST_N, SEARCH and TRIM asynchronous to TCLK |

## Sequence

1. Ramp VDD with RST_N and SEARCH low. TRIM may take any value. TCLK may run from the start.
2. Release RST_N at least 10 us after VDD is up.
3. Wait for the bias to start. The master current is within 95% of its value 50 us after the end of a 10 us ramp at every corner, so SEARCH must not rise earlier than 60 us after the ramp ends.
4. Force 1.00 uA into ITEST at least 40 us before SEARCH rises. The forced current charges the pin and the tester's capacitance from 0 V, and the first decision, which can come 40 us after SEARCH, is right only once the pin has reached its level. A lead of 30 us or more held at every corner at 27 C, and 20 us failed at ff (bench first_decision with the lead swept, schematic comparator). ITEST must not be stepped on together with SEARCH: the first decision then reads a copy 3% below the pin current as above it, so a part whose code lies at 32 or a few codes above ends on code 31.
5. Raise SEARCH, with TCLK running. The search starts on the first TCLK rising edge after SEARCH. The first two periods let the copy array and the comparator settle, and each of the next six decides one bit, MSB first.
6. DONE rises on the eighth TCLK rising edge after SEARCH rose, that is 140 to 160 us after SEARCH. CODE is valid from DONE rising and holds until the next search or reset.
7. Read CODE and write it into the trim register, so that TRIM equals CODE before SEARCH falls. While SEARCH is high the trim mirror follows the search and ignores TRIM.
8. Lower SEARCH. DONE falls with it, the trim mirror takes TRIM at once, and the copy array and comparator turn off. The forced ITEST current can then be removed.
9. Wait at least 20 us after SEARCH falls, then read IOUT_CC. At code 10 the DAC sinks the master current, so IOUT_CC must read 1.00 uA within 2% (1.5% for the trim and 0.5% for the DAC, whose full-scale current moves by 0.44 to 0.48% over the pin range in the dac bench of the whole run of 23 December, schematic DACs). The master stays within 0.1% from at most 2.8 us after SEARCH falls at every corner (row search_fall_settle, whole run of 24 December at f922db1, extracted blocks), and the row holds that time to 20 us. An earlier steering rang the master by up to 6% for about 40 us at ss_cold and the wait was 55 us then (recorded in the design notes under the line kicked when SEARCH falls).

To run a second search, pulse RST_N low, or leave SEARCH low for at least one TCLK rising edge before raising it again. The search sequence is cleared by the first TCLK rising edge that sees SEARCH low, so a search raised again with no edge in between resumes where the last one stopped.

## Timing

Times are from the start of the supply ramp. The macro bench column is what benches/harness.inc and benches/search.inc drive.

| Event | Requirement | Macro bench |
|---|---|---|
| VDD ramp | 10 us to the supply (1 ms ramps start the macro too) | 0 to 10 us |
| TCLK running | before SEARCH rises, 50 kHz | from 10 us, rising edges at 10 + 20n us |
| RST_N released | 10 us or more after the ramp ends | 20 us |
| ITEST forced | 40 us or more before SEARCH | 30 us |
| SEARCH rises | 60 us or more after the ramp ends | 71 us |
| first search edge | first TCLK rising edge after SEARCH | 90 us |
| DONE rises, CODE valid | eighth TCLK rising edge after SEARCH | 230 us |
| TRIM written | before SEARCH falls | follows CODE through buffers |
| SEARCH falls | after DONE | 235 us |
| IOUT_CC read | 20 us or more after SEARCH falls | 255 to 265 us |

The macro bench prints the code (code), the time from SEARCH to DONE (done_after_search_us), the pin voltage during the search (v_itest_search_v), the trimmed master current against 1.00 uA (trim_error_pct) and the step 9 reading of IOUT_CC through its channel mirror (iout_cc_ua and dac_check_error_pct).
