Header, ladder and core
=======================

Cells: ``cells/dawlatch_header.spice``, ``cells/dawlatch_ladder.spice``,
``cells/dawlatch_slice.spice``, ``cells/dawlatch_core.spice``.

Header
------

The header switch is a 1000 um / 0.13 um lv PMOS (100 fingers) from VREFP to the ladder
top, driven from PD through two inverters. Its gate sees 0.85 V of drive, so it is sized
for 5 ohm at ss_cold, 0.5% of the ladder. Asleep, its gate sits 0.23 to 0.47 V above its
source. CLKG is CLK or PD (a NOR and an inverter), which holds the sampler tracking and
the comparators in reset while asleep. LCLK, the logic's clock, is CLK and not PD (a NAND
and an inverter). In both gates the PD-controlled device sits at the rail, so the running
clock charges no node from VDD while asleep.

Ladder
------

Eight rppd segments of 4 um by 1.65 um (124 ohm at tt) give 0.5 mA from the reference and
0.24 mW net (VREFN is a sink). Each tap is decoupled by a 1 pF cap_cmim, which holds the
kickback of a 100 fF reference capacitor to about 20 mV and lets it settle within 0.3 ns.

Static taps through the header and 10 ohm reference sources, ``design/ladder_taps.sp``:

========  ===========  ====================  ==========  ==========
Corner    header drop  T7 - T1 error (span)  ladder      net power
========  ===========  ====================  ==========  ==========
tt        2.07 mV      -1.55 mV              0.490 mA    0.240 mW
ss_cold   2.30 mV      -1.73 mV              0.452 mA    0.222 mW
ss_hot    2.30 mV      -1.72 mV              0.451 mA    0.221 mW
ff_hot    1.83 mV      -1.38 mV              0.535 mA    0.262 mW
========  ===========  ====================  ==========  ==========

The T7 - T1 error is against 3/4 of the span measured at the VREFP and VREFN pins, so the
10 ohm sources count nothing.

Floorplan and wire loads
------------------------

The seven slices stand in a row of 40 um columns, 280 um long, with the ladder beside the
row and the header and clock generator at its clock end. The core file carries the wire
loads of that sketch as cparasitic, at 0.2 fF per um of Metal2 or Metal3: 60 fF on each
phase line and on VINP and VINN (the length of the row), 8 to 16 fF on the taps, 10 fF on
CLK, CLKG and each THERM, 20 fF on LCLK. The slice file adds 2 to 3 fF on its comparator
and latch nets.

MDAC sampling ports
-------------------

A ninth phase buffer, a copy of a slice's, drives SMPE and SMP from PH1E and PH1 for the
MDAC's sampling switches, so that the MDAC and the slices sample at one instant. The
decision bench prints the skew between SMPE and the sampling edge of the slice it times.

Decision path
-------------

The decision bench prints the split of the slowest timed decision, from the falling CLK
edge at the pin. Runs: ``signoff sim signoff/dawlatch.toml decision --corner C`` on
commit e3c8638.

==================================  ========  ========  =========
Step                                ss_cold   ss_hot    budget
==================================  ========  ========  =========
CLK pin to PH1E at the slice        395 ps    395 ps    250 ps
PH1E to CMP at the slice            709 ps    708 ps    300 ps
comparator, CMP to its output       659 ps    681 ps    550 ps
latch, output to THERM              166 ps    167 ps    150 ps
total (decision_time)               1.93 ns   1.95 ns   1.40 ns
trip-point shift by the previous    3.75 mV   5.25 mV
sample, k = 0
SMPE to the slice's PH1E            30 ps     31 ps     40 ps
==================================  ========  ========  =========

Simulation speed
----------------

One step of the search (the whole core with its bench, 1.5 clocks at tt) ran in 30 to
41 CPU seconds: about 3000 Newton iterations at 7 to 10 ms, nine tenths of it in device
evaluation of about 1100 PSP transistors, plus 6 s of parsing. The sine bench at tt
(80 clocks, with the logic through d_cosim at XSPICE's truncation tolerance) took
2699 CPU seconds, about 33 s a clock. With XSPICE's tolerance set to the analog default
the wake bench at ss_cold took 1605 CPU seconds for 354 ns, 18 CPU seconds for one clock
of the whole core with its logic and bench (``signoff sim signoff/dawlatch.toml wake
--corner ss_cold``); that setting was later removed (see the design failures), so a
clock with the logic costs about 25 CPU seconds.

The CI run of commit 6b71a22 on 8 cores took 71 minutes: 65 minutes of benches (the
threshold row's 80 searches first, since rows run in the order of the specification,
then sine, sleep and wake) and 5 minutes for the planted fault.
