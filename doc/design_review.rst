Design review
=============

The plan was reviewed against the specification before design work, by working
concrete cases through it. Each finding below changed the plan. No limit of the
specification was eased. The last column names the bench or run that now
exercises the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ten gate stages from CLK to the comparator clock at slow-library delays put THERM at 1.5 to 2 ns after the falling CLK edge, over the 1.4 ns limit.
     - serious
     - First version: CMP from a matched delay after the sampling phase; per-slice phase buffers; custom-sized gates; path budget 250, 300, 550 and 150 ps with 150 ps margin. The first landing still missed (1.94 ns at ss_cold); the second version (V2 below) takes the sampling edge one gate from the CLK pin.
     - decision bench at both slow corners, which prints the split of the path
   * - R2
     - At ss_cold and 1.08 V a minimum-length gate at 0.6 V barely conducts, so incomplete tracking turns the previous sample into a threshold shift of tens of mV.
     - serious
     - Switches sized first from a conductance sweep at ss_cold; longer gates considered; bootstrapping held in reserve; budget lines for track residue and switch asymmetry.
     - switch sweep in the sampler notes; threshold and decision benches, which precede the test sample with a far-side sample
   * - R3
     - Switches sized to settle in weak inversion need 10 to 25 um, whose gate charge at 250 MHz costs 1.1 to 2.5 mW.
     - serious
     - Switches sized before the power line was set; clock line raised to 0.55 mW and derived from their gate charge.
     - power row (sine bench at tt)
   * - R4
     - The logic clocked through sleep takes about 19 uA, and the sleep figure left it out.
     - serious
     - The header stops LCLK while SLEEP is high; SLEEP resets the counter and VALID asynchronously; release is synchronised on the restarted clock; the gate and the synthesised logic are on transistors in the sleep bench.
     - sleep_current at every corner
   * - R5
     - The bench clock buffer on the measured supply adds about 9 uA at ff_hot.
     - serious for sleep
     - Bench instruments run from a separate bench supply.
     - sleep bench fixture
   * - R6
     - One-slice benches give the phase drivers and the ladder a fraction of their load, so decision time and tap shift read low.
     - serious
     - Decision and threshold benches run the whole core; decision at k = 0 and k = +3; THERM loaded by a flop input and a buffer input.
     - decision and threshold benches
   * - R7
     - A masked CODE makes the wake row measure the counter, not the core.
     - serious
     - CODE is never masked; first_good_sample counts by sampling instant; valid_codes counts wrong codes under VALID and missing VALID from the 16th sample; release 50 ps after a rising edge.
     - wake_codes and valid_codes
   * - R8
     - The switched reference capacitors load the ladder and shrink T7 - T1 (8 mV left at 2 kOhm and 275 fF).
     - moderate
     - Ladder near 1 kOhm; residue budgeted at 2 mV.
     - threshold bench on the whole core
   * - R9
     - A bench that starts asleep leaves the latches at their symmetric point with crowbar current.
     - moderate
     - PD clears the latches; the sleep bench enters sleep from conversion.
     - sleep bench
   * - R10
     - A clock gate enabled from the synchroniser swallows the sleep edge, so the gated domain never sees SLEEP.
     - moderate
     - No clock-gate cell; SLEEP acts asynchronously; the wake bench goes awake, asleep and back.
     - wake bench
   * - R11
     - PD from a register must change inside the CLK high phase to keep CLKG free of runts.
     - minor
     - PD is SLEEP; runts at its edges are harmless because the latches are cleared on entry and VALID is low on release.
     - wake bench, sleep entry
   * - R12
     - About 2.5 CPU seconds a core clock puts the mismatch row and the model at four corners at 20 to 28 minutes on 8 cores.
     - moderate
     - Each search at most 20 simulated clocks; CPU time of one clock and of CI recorded; faults aimed at short rows.
     - design notes, simulation speed and CI duration

Second review
-------------

Two further cases were found by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The slices sample on their own phase, about 250 ps after the falling CLK edge at the slow corners, and the macro gave the MDAC no sampling phase. An MDAC sampling on the CLK edge sees a 1 V peak-to-peak sine at 125 MHz 98 mV away from what the slices saw, beyond the ±62.5 mV window.
     - serious
     - The core drives SMPE and SMP, the slices' sampling line TRKB inverted, its pull-down matched to the drawn slices' input-gate pull-downs so that SMPE falls with them, for the MDAC's sampling switches. Codes are judged at the SMPE falling edge. The skew between SMPE and a slice's sampling edge is a row of the project's own, at most 40 ps (16 mV at a full-scale 125 MHz sine).
     - mdac_sample_skew, from the decision bench; sine and wake benches judge at SMPE
   * - S2
     - The power row leaves out the logic, about 0.1 mW on the same VDD, so a core at 1.55 mW passes while the macro draws 1.65 mW.
     - serious
     - The logic is synthesised to kit cells and written as a SPICE subcircuit (make syn). It runs on VDD in the sine bench, whose power figure holds it (2.03 mW at tt in run E, against 1.87 mW without the logic in the CI of cdd19ae, whose circuit differed slightly), and in the sleep bench. The wake bench keeps it in d_cosim.
     - power and sleep_current, sine and sleep benches

Second version
--------------

After the first landing missed the decision time, the power and the threshold error at
the slow corners, the sampler was changed to store each slice's threshold on its two
sampling capacitors before it samples, and that plan was reviewed against the
specification alone. Each finding below changed the plan; no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At 16 to 25 CPU s a clock of the whole core, the benches as first planned (wake
       at every corner, the sine with the logic as kit cells, a seven-threshold search,
       40 mismatch samples a slow corner) come to 6 to 9 CPU hours against 300 CPU
       minutes.
     - serious
     - Every bench counted in clocks before it is written; CI at most 60 minutes and
       400 CPU minutes on 8 cores, 30 minutes aimed at; each search one transient,
       paused after every decision; the threshold row in 2 mV bins; faults on short rows.
     - the table of clocks and CPU seconds per bench and corner in the core notes, and
       the CI run that the README names
   * - V2
     - The new path keeps the header gate, the clock generator and the phase buffer and
       adds a bootstrap discharge, so 300 ps from the CLK pin to the sampling edge and
       650 ps for the comparator are short of what the first landing measured.
     - serious
     - Budget rebuilt from measured figures; the sampling edge is one gate from the pin
       (TRKB) and the bootstrap pull-down; CMP is taken from the same line; a saving
       counts only once a slice run at ss_cold has shown it.
     - the decision bench's split at both slow corners; ``design/slice.py split`` on one
       slice before layout
   * - V3
     - With the outer plates floating during the decision, the pair's gate capacitance
       rises when CMP turns it on, so 2 mV at the input is about 1.1 mV at the gates;
       the higher g does not halve the offset.
     - serious
     - The comparator line uses the effective gain; the pair was cut to 2.4 um2; hold
       capacitors keep AP and AN from following the pair's channel charge; the
       common-mode fall of XP and XN is measured.
     - ``design/comparator_decision.sp`` with floating inputs on the sampler's node
       capacitance; ``design/slice.py split`` (gain at sampling and after CMP,
       common-mode fall); the threshold row
   * - V4
     - With RST at 1.3 ns, tracking lasts about 0.45 ns at ss_hot and the input switches
       lag the pin by 66 to 110 ps, so a full-scale 121 MHz sine is sampled 25 to 42 mV
       off the MDAC's sample.
     - serious
     - RST only as long as the capacitors need to settle; input switches sized for the
       track time constant at ss_hot; an aperture line in the budget.
     - ``design/slice.py split`` at ss_hot (track length and time constant); the sine
       bench run once at ss_hot and ff_hot (``make aperture``)
   * - V5
     - At the k = +-3 trip points the two input switches sit 0.38 V apart with their
       bodies at VSS, so their turn-off charges differ and land on floating plates: a
       fixed shift of about 1 mV per um of switch width at the outer slices.
     - moderate
     - Booked in the systematic line and measured per slice at the trip voltages at both
       ss temperatures; the switch sized against it and V4 together.
     - ``design/slice.py split`` at ss_cold and ss_hot (input-switch charge at AP and AN);
       the threshold row
