Sampler, phase buffers and clock generator
==========================================

Cells: ``cells/dawlatch_sampler.spice``, ``cells/dawlatch_phasebuf.spice``,
``cells/dawlatch_clkgen.spice``. Decks: ``design/switch_sweep.sp`` (with
``design/switch_sweep.py``), ``design/sampler_timing.sp``, ``design/sampler_residue.sp``,
``design/sampler_power.sp``, each run with ``python3 design/sim.py DECK --corner C``.
The timing, residue and power decks hold the clock generator, eight phase buffers
(seven slices and an MDAC-port copy loaded like one slice), seven samplers on their
ladder taps (250 ohm, 1 pF) and the input network (50 ohm, eight 125 fF cap_cmim to
VCM per side); CLKG comes from a bench sg13g2_inv_2 on vbench fed by a 50 ps pulse at
250 MHz. Comparator inputs are 8 fF and SC, SCB 10 fF (cparasitic stand-ins).

Switch sweep (R2)
-----------------

On-conductance per um of width at ss_cold, both terminals at the node, 1 mV step;
``boot`` is an NMOS with an ideal gate at node + VDD, the limit a bootstrap reaches.
Gate charge is per toggle with source and drain at 0.6 V.

.. include:: switch_sweep.rst

.. image:: switch_sweep.png

Switch decision
---------------

Bootstrapped NMOS gates for the input, tap and join switches; PMOS reset switches for
the bottom plates. At ss_cold a transmission gate falls to 13 uS/um at 0.6 V with
L = 0.13 um and at best 43 uS/um with L = 0.5 um, while a bootstrapped NMOS gives
830 to 1020 uS/um over the whole 0.3 to 0.9 V range. The step that sets the size is
the memory of the previous sample: after a far-side sample the bottom plates sit
g x 0.5 V = 0.11 V (k = 0) to 0.2 V (k = +3) from VREFP, and that charge has to pass
through the top switches at mid-rail during the next track. Settling it to 0.5 mV in
1.3 to 1.6 ns needs about 1.6 kohm per capacitor path; as transmission gates that is
about 12 um N and 12 um P at L = 0.5 um per switch, 50 fC of gate charge each, which
alone exceeds the 0.55 mW line. The tap switches get the same bootstrap because T4 is
at 0.6 V and sees the same memory step. The measured peak gate drive of every switch,
gate minus its lower terminal, stays below VDD at every corner (table below); the gate
to bulk of the switch reaches VIN + 0.85 VDD with the channel inverted.

Sizing
------

CI = CR = 100 fF (8.165 um square): kT/C 0.30 mV rms per side at 27 C against 0.26 mV
planned for 125 fF, for 20% less switch drive; g = 0.461 with the 8 fF comparator load.
Input and tap switches are 3.5 um / 0.2 um NMOS with a 130 fF boot capacitor (gate sits
0.84 to 0.87 VDD above the input); the bottom-plate reset PMOS is 12 um / 0.13 um. These
widths are the smallest that bring the k = 0 residue to about 0.5 mV at ss_cold; an
earlier run of the same bench with 2.5 um, 8 um and 100 fF gave 2.2 mV at 0.86 mW. The four join switches are 1 um / 0.2 um on one gate
booster referenced to VREFP (gate 0.96 to 1.0 V above the 0.6 V join), so their drive is
equal; the join width also balances the top-switch turn-off charge, which keeps XP and
XN at 0.86 V during the decision. The phase buffers are one stage (inverter for the
complement, transmission gate for the true output) so each line reaches the switches in
one gate delay; S1EB is the sampling edge and has a 6 um PMOS. The clock generator gates
PH1E and PH1 on the PH2 line and PH2 on the PH1 line, and takes CMP from the PH1E line
through four inverters. CLKG loads the header gate with about 40 fF.

Input capacitance per slice on VINP, track phase: 114 fF at tt, 124 fF at ss_cold
(cap wcs): CI plus 14 fF of switch junction and bootstrap that moves with VINP
(scratch run of one sampler, ramp on VINP).

Results
-------

Slice k = 0. Edges at VDD/2; switch gates at 1.05 V (0.45 V above the 0.6 V tap).
Times in ps; skew is complement minus true at the falling phase.

=========================================  =======  =======  =======  =======  ====================
Figure                                     tt       ss_cold  ss_hot   ff_hot   deck
=========================================  =======  =======  =======  =======  ====================
CLKG to PH1E at switches (S1EB)            157      247      250      112      sampler_timing
PH1E to CMP (S1EB to SC)                   404      673      668      270      sampler_timing
PH1E to tap switch off                     159      234      235      120      sampler_timing
falling gap S1 to S2                       149      242      244      102      sampler_timing
falling gap, switch gates (tap off, join)  174      337      311      105      sampler_timing
rising gap S2 to S1EB                      325      500      509      233      sampler_timing
rising gap S2 to S1                        254      392      401      182      sampler_timing
rising gap, switch gates (join off, tap)   293      507      499      197      sampler_timing
CMP low before PH1E rises                  173      240      252      131      sampler_timing
track window (tap on to S1EB)              1600     1330     1330     1730     sampler_timing
skew S1EB / S1E                            19       21       26       17       sampler_timing
skew S1B / S1                              41       55       62       33       sampler_timing
skew S2B / S2                              71       118      114      49       sampler_timing
skew SCB / SC                              -9       -32      -28      1        sampler_timing
peak gate drive, input switch (V)          1.07     0.94     0.94     1.16     sampler_timing
peak gate drive, tap switch (V)            1.06     0.96     0.95     1.15     sampler_timing
peak gate drive, join switch (V)           1.04     1.00     1.00     1.05     sampler_timing
=========================================  =======  =======  =======  =======  ====================

==============================================================  ========  =======  ================
Figure                                                          value     corner   deck
==============================================================  ========  =======  ================
residue, k = 0, input 0 after -FS (input referred)              -0.55 mV  ss_cold  sampler_residue
residue, k = 0, +FS after -FS                                   -0.62 mV  ss_cold  sampler_residue
residue, k = +3, at its trip point after -FS                    +1.35 mV  ss_cold  sampler_residue
common part of the four capacitor errors (cancels in XP - XN)   7.5 mV    ss_cold  sampler_residue
charge-sharing gain g                                           0.461     ss_cold  sampler_residue
XP, XN mean after the join                                      0.863 V   ss_cold  sampler_residue
power, VDD: clkgen, 8 phasebufs, 7 samplers                     0.938 mW  tt       sampler_power
of which clkgen                                                 0.347 mW  tt       sampler_power
of which eight phasebufs                                        0.259 mW  tt       sampler_power
of which seven samplers (bootstraps)                            0.332 mW  tt       sampler_power
power, VREFP (bottom-plate and join reset charge)               0.059 mW  tt       sampler_power
==============================================================  ========  =======  ================

Against the budgets
-------------------

====================================  ============  ===============================
Line                                  budget        result
====================================  ============  ===============================
CLK pin to PH1E, ss (50 ps header)    250 ps        297 to 300 ps
PH1E to CMP, ss                       300 ps        668 to 673 ps
non-overlap, ff_hot and ss_cold       > 0           105 ps and more at the gates
track residue, ss_cold                0.5 mV        0.55, 0.62, 1.35 mV
clkgen, phasebufs, switch gates, tt   0.55 mW       0.94 mW
====================================  ============  ===============================

The misses have one root: at ss_cold an inverter at fan-out four takes 95 ps in this
kit, and every bootstrapped switch adds one gate delay to turn off and two to turn on.
PH1 off, the non-overlap and the join turn-on therefore take about 570 ps after the
sampling edge at ss, so CMP cannot follow PH1E by 300 ps without firing before the join starts;
it was set to follow the join turn-on. The same chain at the rising edge leaves
1.33 ns of tracking at ss, which is what makes the memory step expensive. Options for
the second version of the sampler, none taken in this one: let PH1E rise while PH2 is still high (the join then resets
every capacitor to the same charge, the memory step disappears and the input, tap and
reset switches could shrink to about half, an estimate of 0.2 mW less, not simulated); or give PH1E to CMP
about 650 ps at ss in the decision budget.
