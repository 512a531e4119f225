Sampler, phase buffers and clock generator
==========================================

Cells: ``cells/dawlatch_sampler.spice`` (with the bootstraps ``dawlatch_inboot`` and
``dawlatch_tapboot``), ``cells/dawlatch_phasebuf.spice``, ``cells/dawlatch_clkgen.spice``,
``cells/dawlatch_header.spice``. Design runs: ``design/slice.py`` (one slice on its header,
ladder and clock generator, or the whole core with ``--dut core``),
``design/input_bootstrap.sp``, ``design/ladder_load.sp``, ``design/power_split.sp`` and the
conductance sweep ``design/switch_sweep.sp``, each at a corner through ``design/sim.py``.

Conversion
----------

Each slice holds two 80 fF capacitors, CP from XP to AP and CN from XN to AN; XP and XN are
the comparator's gates. While RST is high, two pmos switches hold XP and XN at VREFP and
two bootstrapped nmos switches hold AP at T(4+k) and AN at T(4-k), so each capacitor
stores VREFP minus its tap. RST ends with the reset pmos opening first and the tap
switches one pull-down later. Tracking then connects AP to VINP and AN to VINN through two
more bootstrapped switches, and XP and XN follow through the capacitors:
XP - XN = g ((VINP - VINN) - (T(4+k) - T(4-k))). The slice samples when its input
switches open, and its comparator starts one gate later. AP and AN then float, each on a
25 fF hold capacitor to VSS, which carries the sample while the comparator's input pair
draws its channel charge from the floating gates.

The ladder sees no memory of the signal: slices k and -k take opposite signal charge from
the same two taps, so with a differential input each tap's load is static. The tap
bootstraps' bottom plates draw their charge from the taps too, about 60 uA in all, and
the ladder's segments are trimmed at tt for that load (``design/ladder_load.sp``).

Phases
------

=======  ==========================================================================
Line     Meaning and source
=======  ==========================================================================
CLKGB    CLK nor PD, from the header; the slices' comparator clock and its reset
RST      CLK nand DB, then a line driver: high from the rising CLK edge for the
         length of the delay line (four inverters of l = 0.3 um, one of 0.2 um)
TRKB     not ((CLK or PD) and D), one gate from the CLK pin: low while tracking; its
         rising edge is the sampling edge
D, DB    CLKG through the delay line, in the clock generator only
=======  ==========================================================================

Per slice, the phase buffer makes RSTB (the reset pmos gates and the tap bootstraps' off
side), TRKS (the input bootstraps' on phase, a nor of TRKB and RST, so the input switches
close only after RST has ended at that slice), TRKSB, TRKG (two gates after TRKS: it
grounds the tap bootstraps' bottom plates once their gates are down), TRKBD (TRKB two
gates later: it grounds the input bootstraps' bottom plates once their gates are down),
and SC = TRKB and CLKGB, with SCB its complement. While asleep, PD holds CLKG high, so
the delay line holds D high: RST stays low, TRKB stays low (tracking), and SC stays low
(comparators in reset).

The falling edge of CLK reaches the sampling edge through one gate (the TRKB nand-or on
the pin) and the slice's bootstrap pull-down; SC follows one gate later. The MDAC's SMPE
is TRKB inverted, its 1.5 um pull-down matched to the slices' drawn input-gate pull-downs, and
SMP is SMPE two inverters later.

Bootstraps
----------

Every switch that passes a voltage between 0.35 and 0.85 V is an nmos with a bootstrapped
gate: at ss_cold a transmission gate falls to 13 to 43 uS/um at 0.6 V, and a bootstrapped
nmos gives 830 to 1020 uS/um (switch sweep below). Each bootstrap charges its capacitor to
VDD while off and stacks it on its source while on, so the gate sits about 0.8 VDD above
the voltage it passes. Two orders matter, and both are held by the phases rather than by
delays:

- At turn-on the top pmos connects the capacitor to the gate first, while the bottom
  plate is still held at ground, and the bottom plate meets its source one gate later.
  The other order lets the top-plate recharge pmos clamp the top plate while the bottom
  plate rises, and the boost is lost.
- At turn-off the pull-down drains the top plate until the top pmos is off. The bottom
  plate's pmos path to the input opens with the same edge, its nmos path is small, and
  the plate is grounded again two gates later, so that the charge does not come from the
  input at the sampling instant.

The input bootstraps hold 100 fF against about 30 fF of gate and wiring; the tap
bootstraps 120 fF against about 25 fF, since on the drawn slice 80 fF lifted the tap gate
only 56 % of VDD above the tap (Design failures, Tap bootstraps starved on the second
extraction).

Sizing
------

===============================  ========  ==============================================
Device                           Size      Reason
===============================  ========  ==============================================
CP, CN                           80 fF     kT/C 0.23 mV; reset settles in the 0.55 ns
                                           that the tap switches get at ss
AP, AN hold capacitors           25 fF     keep the sample while the pair draws its
                                           channel charge
reset pmos, XP and XN to VREFP   12/0.13   in series with the tap switch, the stored
                                           charge settles with about 100 ps at ss
tap switches                     5/0.13    105 fF through up to 0.45 V within RST
input switches                   3/0.13    tracking time constant 57 ps at ss on the
                                           drawn slice
===============================  ========  ==============================================

One slice
---------

``python3 design/slice.py split --corner C --extracted NETLIST``: the k = +3 slice, extracted
(commit 018d9f4's layout, C only), on the header, ladder and clock generator as
schematics, with the other six slices as capacitors on the shared lines; reltol 1e-4. Trip
points after a far sample below (rise) and above (fall), in 1 mV bins; the split of a
decision 2 mV past the trip point, from the falling CLK edge at the pin; the worse edge
where they differ. Run on 2026-12-21. The clock generator changed after it (delay line,
TRKB's and RST's nmos, below), so its timing is not that of the final core.

==================================  ========  ========  ========
Figure                              ss_cold   ss_hot    ff_hot
==================================  ========  ========  ========
CLK pin to sampling edge            320 ps    293 ps    115 ps
sampling edge to SC                 120 ps    141 ps    53 ps
comparator, SC to its output        775 ps    723 ps    286 ps
latch, output to THERM              155 ps    162 ps    75 ps
total                               1.370 ns  1.304 ns  0.517 ns
trip after -0.5 V, after +0.5 V     328.5,    359.5,    371.5,
                                    388.5 mV  388.5 mV  384.5 mV
XP, XN common mode at sampling,     0.893,    0.885,    0.905,
lowest in the decision              0.685 V   0.665 V   0.612 V
gain at sampling, 50 ps after SC    0.611,    0.492,    0.730,
                                    0.568     0.466     0.565
input-switch charge, AP, AN (V5)    -24.3,    -22.7,    -16.6,
                                    -19.4 mV  -18.7 mV  -12.7 mV
reset end: XP - VREFP, XN - VREFP   27.5,     16.4,     17.6,
                                    9.7 mV    10.2 mV   15.7 mV
reset end: AP - T7, AN - T1         -5.2,     -0.8,     4.8,
                                    7.3 mV    4.0 mV    5.5 mV
track length, time constant         (a)       (a)       1170 ps,
                                                        24.0 ps
==================================  ========  ========  ========

(a) the track before a far sample was too short at both slow corners for the settling
tail (AP within 50 to 3 mV of the input) that the figure is fitted to: 198 ps of tracking
at ss_hot, AP 127 mV short of the input (Design failures, Tracking starved by the falling
TRKB edge). The one-slice bench puts the six other slices' loads on ideal capacitors and
only this slice on the ladder's outer taps, so its reset residues and trip points after a
far sample differ from the whole core's; its memory (-60 mV at ss_cold) is larger than the
core's below.

Whole core
----------

``python3 design/slice.py split --dut core --corner C --extracted NETLIST --options
"method=gear reltol=1e-3 rshunt=1e12"``: the same figures for the k = +3 slice inside the
whole core, all seven slices extracted (the layout of commit 296796c), with the clock
generator and header of the fourth reset attempt and the sleep-current fix (Design
failures); run on 2026-12-21 on the working tree before run H, with the transient's
default steps of at most 50 ps, which read trip points 2 to 6 mV higher than the 30 ps that
the threshold bench allows (core notes, simulation speed). reltol 1e-3 reads decision
times shorter than the decision bench's 1e-4, so the totals here are not the decision row's.
The column "before" is ss_cold at the cells of commit 858fad9.

==================================  ========  ========  ========  ========
Figure                              ss_cold   ss_hot    ff_hot    before
==================================  ========  ========  ========  ========
CLK pin to sampling edge            314 ps    314 ps    131 ps    322 ps
sampling edge to SC                 116 ps    112 ps    57 ps     118 ps
comparator, SC to its output        714 ps    664 ps    282 ps    731 ps
latch, output to THERM              128 ps    130 ps    59 ps     161 ps
total, worse edge                   1.283 ns  1.240 ns  0.529 ns  1.330 ns
trip after -0.5 V, after +0.5 V     370.5,    381.5,    365.5,    354.5,
                                    368.5 mV  380.5 mV  364.5 mV  368.5 mV
SMPE to sampling edge               17 ps     18 ps     7 ps      18 ps
XP, XN common mode at sampling,     0.913,    0.898,    0.920,    0.902,
lowest in the decision              0.703 V   0.676 V   0.622 V   0.695 V
gain at sampling, 50 ps after SC    0.749,    0.736,    0.736,    0.741,
                                    0.682     0.679     0.571     0.676
input-switch charge, AP, AN (V5)    -6.4,     -4.4,     +11.5,    -6.7,
                                    -5.4 mV   -0.7 mV   +13.6 mV  -4.4 mV
difference at the input (V5)        -1.0 mV   -3.7 mV   -2.0 mV   -2.2 mV
reset end: XP - VREFP, XN - VREFP   25.5,     16.2,     15.0,     21.8,
                                    21.2 mV   14.5 mV   13.2 mV   11.1 mV
reset end: AP - T7, AN - T1         2.0,      2.1,      4.4,      -0.5,
                                    4.4 mV    3.9 mV    5.2 mV    6.3 mV
RST, after the rising CLK (RSTB      492 to    503 to    251 to    711 to
at VDD/2)                           1302 ps   1440 ps   741 ps    1380 ps
tracking, after the rising CLK      1801 to   1892 to   911 to    1856 to
(input gate at VDD/2 over VINP)     2266 ps   2262 ps   2104 ps   2277 ps
track time constant                 (b)       89.3 ps   (b)       78.9 ps
AP from VINP at the end of a far    3.4 mV    6.2 mV    8.8 mV    4.7 mV
sample's track
==================================  ========  ========  ========  ========

(b) not fitted: too few points of the settling tail (AP within 50 to 3 mV of a far
input) before the sampling edge. The far sample's step is about 0.44 V; AP's distance at
the end includes the switch's own charge as its gate falls. The ideal trip point is 3/8 of
the reference span at the pins, about 371.5 mV; the trip points here are levels set behind
the bench's 50 ohm, and the threshold bench refers its trip point to the pins at the SMPE
edge, where the slices' own sampling kick is still settling at ss_hot (3 to 4 mV). The
common-mode fall of XP and XN during a decision is 210 to 222 mV at the slow corners,
against the 150 mV that the plan allowed; the effective gain at the comparator's gates is
0.68 to 0.75 (V3). The input-switch charge is the step of AP and AN from 60 ps before the
sampling edge to the comparator clock, at the trip voltages of the outer slice (V5); the
gates are still falling when SC rises, and about 5 mV more of the same difference lands
in XP - XN while SC rises (Design failures, Input switches' charge at the outer slices).

Traced through the whole core at ss_cold before the fourth reset attempt, the ladder taps
were the largest term: the tap bootstraps' bottom plates draw about 95 fC each from their
taps at the start of RST, T7 dipped 45 mV and was still 31 mV low when XP was released,
and taps held ideal (1 uF each) moved the trip point 24 mV up at ss_cold and 18 mV at
ss_hot. With RST starting 220 ps sooner the taps and XP settle within it, and the trip
point moves by 2 mV or less with the previous sample.

The 10-seed threshold runs of the one-slice bench were made on earlier sizings (Design
failures, Memory of the previous sample); on the final cells the mismatch figures are the
threshold row's 40 samples at ss_cold and ss_hot in the run that the README names.

Switch sweep (R2)
-----------------

On-conductance per um of width at ss_cold, both terminals at the node, 1 mV step;
``boot`` is an nmos with an ideal gate at node + VDD, the limit a bootstrap reaches.
Gate charge is per toggle with source and drain at 0.6 V.

.. include:: switch_sweep.rst

.. image:: switch_sweep.png
