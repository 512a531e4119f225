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
is TRKB inverted, its 1 um pull-down matched to the slices' drawn input-gate pull-downs, and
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

Switch sweep (R2)
-----------------

On-conductance per um of width at ss_cold, both terminals at the node, 1 mV step;
``boot`` is an nmos with an ideal gate at node + VDD, the limit a bootstrap reaches.
Gate charge is per toggle with source and drain at 0.6 V.

.. include:: switch_sweep.rst

.. image:: switch_sweep.png
