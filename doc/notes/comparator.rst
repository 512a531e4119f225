Comparator and SR latch
=======================

Cells: ``cells/dawlatch_comparator.spice``, ``cells/dawlatch_srlatch.spice``. Decks:
``design/comparator_decision.sp``, ``design/comparator_offset.sp``,
``design/comparator_cin.sp``, each run with ``python3 design/sim.py DECK --corner C``;
the noise estimate is ``benches/noise.sp``.

Design
------

The comparator is a double-tail dynamic comparator. While SC is high the NMOS input pair
discharges DP and DN through a small tail switch; while SC is low two PMOS switches hold
DP and DN at VDD. DP and DN gate two NMOS switches that hold the latch nodes LP and LN
low in reset and release them as the first stage integrates. The latch is a
cross-coupled pair on a PMOS tail switched by SCB. Each latch node drives a two-inverter
buffer to OUTP and OUTN, so both outputs are low in reset and OUTP rises when XP > XN.
Nothing conducts in reset or after a decision except leakage.

The SR latch is a NOR pair. OUTP on S pulls QB low and sets Q; OUTN on R clears Q;
PD is the third input of the Q-side NOR and clears Q. The QB-side NOR has a tied-off
third input so that S and R drive the same gates. Q is THERM.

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

The decision deck drives XP and XN from 250 fF plates that a bench switch sets during
reset and leaves floating while SC is high, so kickback stays on the plates. SC and SCB
come from sg13g2_inv_4 on vbench (21 ps 10-90% at tt, 27 ps at ss_cold). THERM carries
the D input of sg13g2_dfrbpq_1, the A input of sg13g2_buf_2 and 5 fF of cparasitic.
The sequence is -200 mV, +0.9 mV, +0.9 mV, +200 mV, -0.9 mV, -0.9 mV at a 0.85 V common
mode, 4 ns apart; the delay is measured on the two 0.9 mV decisions that flip the latch,
and Q is checked through the repeated and far-side decisions. Energy is the charge of
the comparator and latch supplies over the whole +0.9 mV cycle. The offset deck bisects
the differential input over 14 single-decision transients (10 uV resolution). The input
capacitance deck holds the tail and integrating nodes at their transient values and
reads the XP admittance at 100 MHz with XN held.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Deck
   * - SC to Q, +0.9 mV (ps)
     - 415
     - 624
     - 651
     - 318
     - comparator_decision.sp
   * - SC to Q, -0.9 mV (ps)
     - 367
     - 547
     - 576
     - 287
     - comparator_decision.sp
   * - SC to OUTP, comparator share (ps)
     - 324
     - 482
     - 509
     - 255
     - comparator_decision.sp
   * - OUTP to Q set, latch share (ps)
     - 90
     - 142
     - 143
     - 63
     - comparator_decision.sp
   * - Q disturbance on held decisions (mV)
     - 34
     - 31
     - 30
     - 40
     - comparator_decision.sp
   * - Comparator energy per decision (fJ)
     - 341
     - 249
     - 269
     - 475
     - comparator_decision.sp
   * - Latch and THERM load energy (fJ)
     - 38
     - 31
     - 31
     - 47
     - comparator_decision.sp
   * - Comparator dc current in reset (nA)
     - 1.5
     - 0.09
     - 1.0
     - 58
     - comparator_decision.sp
   * - Common-mode kick on 250 fF plates (mV)
     - 164
     - 138
     -
     -
     - comparator_decision.sp
   * - Offset without mismatch (mV)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - comparator_offset.sp
   * - Offset, seeds 1 to 10, mean / sigma (mV)
     - -1.27 / 3.17
     - -1.07 / 2.59
     -
     -
     - comparator_offset.sp --mismatch
   * - Input capacitance at XP, reset (fF)
     - 33.7
     - 33.3
     -
     -
     - comparator_cin.sp
   * - Input capacitance at XP, integrating (fF)
     - 48.1
     - 45.6
     -
     -
     - comparator_cin.sp
   * - Input noise at VINP - VINN, g = 0.45 (mV rms)
     - 0.43
     - 0.32
     -
     -
     - benches/noise.sp

Every decision was correct at all four corners. Q stays within 40 mV of its rail through
the repeated decisions, so the latch does not glitch at ff_hot. The 700 ps limit is met at
both slow corners, but the 600 ps aim is not (624 and 651 ps). The comparator takes 482
to 509 ps of the 550 ps budget line and the latch 142 to 143 ps of 150 ps. After a decision,
the reset phase still carries 0.6 to 0.9 uA at its end while the tail node charges through
the pair. This is charge drawn every cycle and is included in the energy figure. The dc
figure is an operating point taken in reset. Flicker noise is negligible, and the noise
figure moves by less than 1% when the lower limit goes from 1 kHz to 10 MHz.

Offset budget
-------------

The offset is set by the pair and by two second-stage pairs, which the first stage
divides by a gain of only about 5: the latch PMOS and the DP/DN switches. The
latch regenerates once DP and DN have fallen about 0.3 to 0.4 V. The table lists each
contribution as a 1-sigma figure. It is the offset from one device stepped by 10 mV of
threshold, or by 2 nm of length, in ``comparator_offset.sp`` (one ``alter`` line), scaled
to the kit's mismatch sigma. The kit draws an absolute 2 nm length spread per device
that does not shrink with area, so short devices are costly.

.. list-table:: Offset contributions, 1 sigma (mV)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
   * - Pair threshold (9 um2 each)
     - 1.84
     - 1.84
   * - Latch PMOS threshold (3.7/0.16)
     - 0.85
     - 1.05
   * - Switch threshold (5/0.2)
     - 1.15
     - 1.33
   * - Latch PMOS length
     - 0.92
     - 0.77
   * - Switch length
     - 0.67
     - 0.63
   * - Pair length
     - 0.15
     - 0.23
   * - Root sum of squares
     - 2.59
     - 2.70

Sizing
------

The input pair is 30/0.3 um (9 um2 each, twice the planned area) because the second
stage leaves room for only about 1.8 mV of pair sigma in 2.6 mV. W/L of 100 and a 1.2 um
tail keep the pair near weak inversion (gm/Id about 13 at tt), which sets the first-stage
gain. The switches are 5/0.2 um, wide enough to hold the latch nodes down until DP has
fallen about 0.35 V. With 1 um switches the latch decided almost at once, and a latch
PMOS threshold step came through 1:1. The latch PMOS are 3.7/0.16 um with short L,
because they carry the early regeneration while the nodes are low. L = 0.16 rather than
0.13 halves their length-spread term. The latch NMOS are 0.7/0.25 um, since at ss_cold
L = 0.25 lowers the threshold from 0.53 V to 0.44 V. The 8 um tail keeps TOP near VDD.
The output buffers are skewed (1/0.3 then 0.4/2.5) for the rising output edge. The SR
latch has 1.5 um S and R NMOS and a 4.8 um Q-side stack, the smallest that kept the set
path near 140 ps into the THERM load.

Targets not met
---------------

- Energy is 341 fJ a decision at tt against about 150 fJ. DP and DN swing the drain-side
  channel charge of a 9 um2 pair, and the latch tail conducts through the switches until
  DP and DN fall. Seven comparators at 250 MS/s take 0.60 mW against the 0.30 mW line,
  about 1.55 mW in all against the 1.6 mW limit if every other line holds.
- The input capacitance is 34 fF in reset and 48 fF while integrating, against under about
  10 fF. It follows the gate area that the offset needs. With CI = CR = 100 fF it lowers g
  from 0.46 to about 0.42 in reset and 0.40 during the decision, so 2.59 mV at the
  comparator is about 6.2 to 6.5 mV at the input against 5.8 mV in the budget.
- The offset sigma from seeds 1 to 10 is 2.59 mV at ss_cold, just at the target, and
  3.17 mV at tt. The estimate from the contributions above is 2.59 mV at tt and 2.70 mV at
  ss_hot. The ss_hot corner was not run with seeds.
- The common-mode kick of the pair's channel charge is 140 to 164 mV on 250 fF plates,
  against the 0.86 V that the sampler notes assume during the decision.
