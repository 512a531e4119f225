Comparator and SR latch
=======================

Cells: ``cells/dawlatch_comparator.spice``, ``cells/dawlatch_srlatch.spice``. Decks:
``design/comparator_decision.sp``, ``design/comparator_offset.sp``,
``design/comparator_cin.sp``, each run with ``python3 design/sim.py DECK --corner C``
(``--mismatch --seed N`` for a mismatch draw); ``design/comparator_fixture.sp`` holds the
input context that the first two include. The noise estimate is ``benches/noise.sp``.

Design
------

The comparator is a double-tail dynamic comparator for floating gates. XP and XN are
the top plates of the sampler's 100 fF capacitors and float from the reset of XP, XN
to the end of the decision, and the bottom plates AP, AN float from the sampling
instant. Every charge that the comparator draws from its gates therefore moves them:
only about 44 fF (8 fF on XP plus 100 fF in series with the 56 fF of AP) holds XP
against the input pair. The pair is sized against that, not against its own offset
alone.

While SC is high the NMOS input pair discharges DP and DN through the tail switch; while
SC is low two PMOS switches hold DP and DN at VDD and the pair recharges TAIL until it
cuts itself off. DP and DN gate two NMOS switches that hold the latch nodes LP and LN
low in reset and release them as the first stage integrates. The latch is a
cross-coupled pair on a PMOS tail switched by SCB. Each latch node drives a two-inverter
buffer to OUTP and OUTN, so both outputs are low in reset, OUTP rises when
AP - AN is above the trip point, and the latch nodes see the same load whatever the SR
latch holds. Nothing conducts in reset or after a decision except leakage.

The SR latch is a NOR pair. OUTP on S pulls QB low, and Q rises through a two-high PMOS
stack; OUTN on R pulls Q low directly. PD clears Q through an NMOS that overpowers the
stack; QB then rises and cuts the stack, so nothing conducts while PD is held. Q is
THERM.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Port order
   * - dawlatch_comparator
     - VDD VSS XP XN SC SCB OUTP OUTN
   * - dawlatch_srlatch
     - VDD VSS S R PD Q QB

Benches
-------

The fixture puts on each gate the sampler's context: cap_cmim 100 fF from XP to AP, a
50 fF cap_cmim hold capacitor and 6 fF of switch junctions and wire on AP, the 8 um
reset PMOS (off) and 2 fF of wire on XP. Bench switches (``sw`` models, only in the
decks) reset XP and XN to VREFP, release them, then move AP and AN to the input and
release them when CLKG falls, the sampling instant. SC comes from a copy of the phase
buffer's NOR (3 um series PMOS, 1 um NMOS, TRK input held low) on its own supply, and
SCB from its 2/2 um inverter, with 5 fF of wire on each. THERM carries the inputs of
sg13g2_inv_1 and sg13g2_buf_2 and 10 fF of cparasitic; OUTP and OUTN 2 fF each.

``comparator_decision.sp`` runs seven 4 ns cycles with AP - AN at -200 mV, +2, +2,
+200, -2, -2 and +200 mV, SC high for 1.9 ns of each; PD then clears Q while the
comparator resets. Delays run from SC at VDD/2 to OUTP, OUTN or Q at VDD/2 in the two
2 mV decisions that flip the latch. Energy is the charge of the comparator supply over
the +2 mV cycle after it (latch holds), and of the latch supply over the flip. The common
mode of XP and XN is taken at the sampling instant, at the decision and at its lowest
while SC is high. The gain at sampling and 50 ps after SC is XP - XN over AP - AN. The
dc current in reset is an operating point with SC low and PD high, the sleep state.

``comparator_offset.sp`` bisects AP - AN from ±30 mV over 12 transients to 0.06 mV, once
after a -200 mV decision (Q low) and once after a +200 mV decision (Q high), and prints
both and their mean. ``comparator_cin.sp`` reads the XP admittance at 100 MHz with XN
held, in reset (tail at its transient value), integrating (DP = DN = 0.6 VDD) and
discharged (DP = DN = 0).

Results
-------

Schematic runs of 2026-12-21 on the working tree after commit 6565ff3, one deck and
corner a column.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Deck
   * - SC to OUTP, +2 mV (ps)
     - 284
     - 469
     - 465
     - 208
     - comparator_decision.sp
   * - SC to OUTN, -2 mV (ps)
     - 306
     - 498
     - 496
     - 225
     - comparator_decision.sp
   * - SC to Q set, +2 mV (ps)
     - 378
     - 610
     - 611
     - 276
     - comparator_decision.sp
   * - SC to Q clear, -2 mV (ps)
     - 383
     - 615
     - 617
     - 281
     - comparator_decision.sp
   * - CLKG falling to SC rising (ps)
     - 54
     - 86
     - 88
     - 37
     - comparator_decision.sp
   * - Comparator energy a decision (fJ)
     - 173
     - 119
     - 130
     - 255
     - comparator_decision.sp
   * - Latch and THERM load energy, Q flips / holds (fJ)
     - 64 / 0.4
     - 51 / 0.3
     - 51 / 0.3
     - 79 / 0.7
     - comparator_decision.sp
   * - SC and SCB driver energy, phase-buffer supply (fJ)
     - 71
     - 56
     - 56
     - 88
     - comparator_decision.sp
   * - DC current in reset, PD high (nA)
     - 1.4
     - 0.10
     - 1.4
     - 55
     - comparator_decision.sp
   * - DC current after a decision, SC high (nA)
     - 1.1
     - 0.07
     - 1.2
     - 55
     - comparator_decision.sp
   * - Current 2 ns into reset, TAIL recharging (nA)
     - 363
     - 334
     - 516
     - 419
     - comparator_decision.sp
   * - Q disturbance on held decisions (mV)
     - 15
     - 15
     - 13
     - 18
     - comparator_decision.sp
   * - Q after PD (mV)
     - 0.0
     - 0.6
     - 1.3
     - 0.0
     - comparator_decision.sp
   * - Common-mode fall of XP, XN at the decision (mV)
     - 226
     - 184
     - 201
     - 266
     - comparator_decision.sp
   * - Common-mode fall, lowest while SC is high (mV)
     - 230
     - 185
     - 202
     - 282
     - comparator_decision.sp
   * - Gain XP - XN over AP - AN, at sampling
     - 0.857
     - 0.866
     - 0.867
     - 0.846
     - comparator_decision.sp
   * - Gain 50 ps after SC rises
     - 0.698
     - 0.833
     - 0.828
     - 0.622
     - comparator_decision.sp
   * - Gain at the decision, 10 mV over the trip shift of a pair threshold step
     - 0.851
     - 0.860
     - 0.860
     - 0.840
     - comparator_offset.sp
   * - Offset without mismatch, Q low / Q high (mV)
     - -0.03 / -0.03
     - -0.03 / 0.03
     - -0.03 / -0.03
     - -0.03 / -0.03
     - comparator_offset.sp
   * - Offset, seeds 1 to 10, mean / sigma (mV)
     -
     - 0.76 / 3.83
     - 0.91 / 4.20
     -
     - comparator_offset.sp --mismatch
   * - Input capacitance at XP: reset / integrating / discharged (fF)
     - 10.2 / 16.4 / 30.5
     - 10.1 / 15.4 / 29.8
     - 10.0 / 15.2 / 29.0
     - 10.3 / 17.4 / 31.4
     - comparator_cin.sp
   * - Input noise at AP - AN, g = 0.85 (mV rms)
     - 0.40
     - 0.31
     - 0.45
     - 0.46
     - benches/noise.sp

Every decision was correct at the four corners and at the six crossings of
``design/sim.py`` (ss_cold_hv to ff_wcs_hot), where SC to Q stays within 252 to 612 ps.
The offset never depends on the state of the SR latch: Q low and Q high gave the same
trip point to the 0.06 mV step for every seed and corner. The 50 ps gain falls at tt and
ff_hot because the pair has already turned on by then; the gain that the decision sees
is the step figure, 0.84 to 0.86. The current 2 ns into reset is the pair recharging
TAIL, a charge that every cycle pays and the energy includes; it decays to the dc figure.
The old comparator with its latch leaked 59 nA at ff_hot in the same bench, the new one
55 nA.

Offset budget
-------------

Each contribution is the trip shift from one device stepped by 10 mV of threshold, or by
2 nm of length, in ``comparator_offset.sp`` (one ``alter`` line, one latch state),
scaled to the kit's sigma (3.9 mV um NMOS, 2.2 mV um PMOS, 2 nm) and multiplied by the
square root of two for the pair of devices.

.. list-table:: Offset contributions at AP - AN, 1 sigma (mV)
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ss_hot
   * - Pair threshold (8/0.3)
     - 4.18
     - 4.14
     - 4.14
   * - Pair length
     - 0.53
     - 0.09
     - 0.44
   * - Latch PMOS threshold (3/0.13)
     - 1.96
     - 2.09
     - 2.40
   * - Latch PMOS length
     - 3.09
     - 1.41
     - 2.21
   * - Switch threshold (6/0.15)
     - 1.89
     - 1.78
     - 2.07
   * - Switch length
     - 2.74
     - 2.21
     - 2.56
   * - Latch NMOS, buffer, reset PMOS
     - < 0.2
     - < 0.2
     - < 0.2
   * - Root sum of squares
     - 6.50
     - 5.62
     - 6.23

The sum is larger than the seeds show. Seeds 11 to 40 (the same deck cut to one latch
state) gave sigma 4.53 mV at ss_cold and 5.37 mV at ss_hot, so over seeds 1 to 40 the
sigma is 4.33 mV at ss_cold and 5.07 mV at ss_hot, with the mean within 0.4 mV of zero.
Seeds 1 to 10 are on the low side at both corners.

Sizing
------

The input pair is 8/0.3 um, 2.4 um2 each. Its channel charge sets the common-mode fall
(162 mV at 2.0 um2, 184 mV at 2.4 um2, 201 mV at 3 um2 at ss_cold) and its area the
largest offset term; at 2.4 um2, 4.8/0.5 to 8/0.3 um moved the fall by 11 mV and the
pair term by 0.1 mV. The tail is 1.6 um: a weaker tail lengthens the time in which the
latch tail crowbars through the switches (0.8 um took 19 fJ more than 1.2 um at tt), a
stronger one made the decision later at ss_cold (2.4 um, 65 ps). The switches are 6/0.15
um: wider ones make the latch wait for more first-stage gain, which both speeds the
decision and lowers the second-stage offset (4 to 6 um: 7 ps faster, 0.3 mV less from
the threshold terms), and l 0.15 instead of 0.2 saves 18 fJ at tt for 0.3 mV of sigma at
ss_hot. The latch PMOS are 3/0.13 um with the 8 um tail: at ss_cold the latch nodes
stall near 0.45 V, where only the PMOS conduct well, and both a longer PMOS and wider
latch NMOS made the stall longer. The first buffer inverter's NMOS has l 0.2, whose
lower threshold starts OUTP about 15 ps earlier. The reset PMOS are 0.5 um. The SR latch
has 1.5 um S and R NMOS and a 6/0.15 um two-high stack for Q, 2 um for PD; the output
PMOS of the comparator and the stack have l 0.15, which with 1.5 um S and R NMOS brought
the leakage at ff_hot from 76 to 55 nA.

On the drawn slice
------------------

The extraction put about 12 fF of wiring on each latch node, 8 fF on DP and DN and 17 fF
on SC, where the sizing above saw 2 to 3 fF. Resized for it (Design failures: Latch nodes
coupled across; Threshold pushed through the pair while DP rose; Sleep current over the
limit after the resizing):

==========================  ============  ==============================================
Device                      Size          Reason
==========================  ============  ==============================================
latch tail XM6              8/0.2 um      regeneration against 12 fF a node; l 0.2 for
                                          its off current asleep
latch pmos XM7, XM8         4/0.13 um     the same
DP, DN reset pmos XM4, XM5  1.5/0.13 um   DP and DN up early in RST, since their rise
                                          reaches XP and XN through the pair
==========================  ============  ==============================================

The comparator's part of a 2 mV decision in the whole core is 759 ps at ss_cold
(decision bench, reltol 1e-4, run F: the CI of commit 858fad9, stopped early), against
the 550 ps of the budget. A latch balanced within about 0.4 mV of its trip point sits near
0.54 V, above the output inverters' threshold, so both outputs rise while it resolves,
with a time constant near 130 ps at ss_hot on one extracted slice.

Targets not met
---------------

- Common-mode fall: 184 mV at ss_cold against about 150 mV. A pair of about 1.8 um2
  would meet it by extrapolation, but its own offset term would reach about 4.8 mV. An
  NMOS on each gate with source and drain on SC, which gives its channel charge back
  when SC rises, brought the fall to 50 mV but delayed SC by 107 ps; driven from a local
  inverter of SCB it came too late and cost 30 fJ (doc/failures.rst).
- Energy: 173 fJ a decision at tt against about 150 fJ, 0.30 mW for seven comparators at
  250 MS/s against 0.26 mW, plus 64 fJ when Q flips. The latch tail takes 78 fJ, most of
  it conducting through the switches while DP and DN fall (650 uA for about 100 ps); the
  first stage 72 fJ, the swing of DP and DN on the switch gates and the recharge of TAIL
  through the pair; the buffers 23 fJ. A 2/0.13 um latch PMOS with 5 um switches and a 6
  um latch tail met 150 fJ, with sigma 4.2 and 4.6 mV over seeds 1 to 10 at ss_cold and
  ss_hot.
- Offset at ss_hot: seeds 1 to 10 meet 5 mV (4.20 mV), but seeds 1 to 40 give 5.07 mV.
- SC rises 86 to 88 ps after CLKG at the slow corners through the NOR's series PMOS,
  not 50 ps; the comparator loads SC with 1.6 um of tail, 1 um of reset PMOS and the
  SCB inverter, about as much as the old one.
