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

Eight rppd segments, 4 um wide and 3.06 to 4.0 um long (about 250 ohm each, 2 kohm in all),
give 0.245 mA from the reference and 0.12 mW net at tt (VREFN is a sink). Each tap is
decoupled by a 1 pF cap_cmim. The segment lengths are trimmed at tt for the slices'
switched load: the tap bootstraps' bottom plates and the sampling capacitors draw their
charge from the taps every RST, which compresses the ladder toward its middle.

Static taps through the header and 10 ohm reference sources, no switched load
(``design/ladder_taps.sp``, 2026-12-21, commit 018d9f4); the T7 - T1 error is against 3/4 of
the span at the VREFP and VREFN pins, and reads high here because the trim is for the load:

========  ===========  ====================  ==========  ==========
Corner    header drop  T7 - T1 error (span)  ladder      net power
========  ===========  ====================  ==========  ==========
tt        1.02 mV      +2.21 mV              0.245 mA    0.121 mW
ss_cold   1.13 mV      +2.13 mV              0.225 mA    0.112 mW
ss_hot    1.12 mV      +2.17 mV              0.223 mA    0.110 mW
ff_hot    0.91 mV      +2.28 mV              0.268 mA    0.133 mW
========  ===========  ====================  ==========  ==========

With the switched load (``design/ladder_load.sp``: the whole core on its schematic slices,
the input at VCM, mean tap voltages over running clocks; same day and commit), T7 - T1 lies
within 0.5 mV of 3/4 of the span: +0.13 mV at tt and -0.46 mV at ss_cold.

Floorplan and wire loads
------------------------

The seven slices abut in a row of 40 um columns, 280 um long, with the ladder beside the
row and the header and clock generator at its clock end. The row's lines (VINP, VINN,
VREFP, PD, CLKGB, RST, TRKB) are the slices' own bus, drawn across each column, so each
slice's extraction holds its share of them. The core file loads, as cparasitic at 0.2 fF
per um: 10 fF on each of those lines for the 50 um from the pins, header and clock
generator to the row's end, 8 to 16 fF on the taps, 10 fF on CLK, CLKG, SMPE, SMP and each
THERM, 20 fF on LCLK. On the drawn slices the lines carry, per slice, about 48 fF on TRKB,
51 fF on RST and 28 fF on CLKGB (bus and gates); their drivers are sized for that
(Design failures, Drawn slices overloaded the row drivers).

MDAC sampling ports
-------------------

SMPE is TRKB inverted in the clock generator, its 1.5 um pull-down matched to the drawn
slices' input-gate pull-downs at the end of the row, and SMP follows two inverters later,
so that the MDAC's and the slices' switches open together; the slices' sample leads by
their track time constant. The decision bench prints the skew between SMPE and the
sampling edge of the slices it times.

Decision path
-------------

The decision bench prints the split of the slowest timed decision of slices 0 and +3,
from the falling CLK edge at the pin, each 2 mV past its own trip point after a far
sample; the two slices run side by side, reltol 1e-4, on seven extracted slices. Run H,
the clean-clone CI of commit 14e9b3a; run G (commit 296796c) in brackets.

==================================  ==================  ==================  =========
Step                                ss_cold             ss_hot              budget
==================================  ==================  ==================  =========
CLK pin to sampling edge            312.1 (322.6) ps    318.1 (321.2) ps       250 ps
sampling edge to SC                 112.5 (108.7) ps    103.2 (96.4) ps        300 ps
comparator, SC to its output        780.5 (758.9) ps    689.5 (686.7) ps       550 ps
latch, output to THERM              123.1 (154.0) ps    161.2 (160.7) ps       150 ps
total (decision_time)               1.328 (1.344) ns    1.272 (1.265) ns      1.40 ns
trip-point shift by the previous    +0.5 (-19.0) mV     +0.5 (-3.0) mV
sample, k = 0
the same, k = +3                    +0.5 (-16.0) mV     +1.5 (-2.3) mV
SMPE to the sampling edge           17.1 (17.7) ps      16.8 (17.6) ps        40 ps
==================================  ==================  ==================  =========

At tt and ff_hot the decision takes 0.750 and 0.537 ns, and SMPE meets the sampling edge
within 8.4 and 7.4 ps. The slowest decision at ss_cold is now slice +3's after a far
sample above; the split is that decision's. At ss_hot two tests of each slice were
repeated 0.2 mV higher after a balanced latch (benches/search.py). The sampling edge is
one gate (TRKB) and the bootstrap pull-down from the pin; SC follows about 110 ps later.
The comparator takes the budget's margin: its latch nodes carry 12 fF of drawn wiring each
(comparator notes, On the drawn slice). The previous sample no longer moves the trip point
by more than 1.5 mV since RST starts sooner (Design failures, Reset started late in the
clock).

Simulation speed
----------------

Cost of 6.5 clocks of the whole core with its bench at tt (``python3 design/sim.py
design/core_cost.sp``, which prints ngspice's rusage; the other rows are that deck with
the THERM load or the logic changed, four such runs sharing the machine):

==============================================  ======  ==========  =======  =======
Variant                                         CPU s   Newton      ms an    CPU s a
                                                        iterations  iter.    clock
==============================================  ======  ==========  =======  =======
THERM loads as kit flops, no logic              110     9813        11.2     17
THERM loads as kit inverters, no logic          68      9948        6.9      10.5
inverters, logic as kit cells                   152     9819        15.5     23
kit flops, logic through d_cosim                164     17044       9.6      25
==============================================  ======  ==========  =======  =======

Nine tenths of the time is device evaluation. The seven kit flops of the old THERM
load (224 transistors) took two fifths of each iteration; the logic as kit cells
(about 750 transistors) doubles it; d_cosim itself costs little, but XSPICE's truncation
tolerance of 1 takes 1.7 times the iterations.

One clock of the whole core at ss_cold, without the logic, costs about 16 CPU seconds:
the decision search at ss_cold ran 28 steps of 6.9 ns in 779 s in run E (four searches
sharing the machine).

Three attempts on the run-time limits (CI within 30 minutes on 8 cores, no simulation
over 10 CPU minutes):

1. The search steps last 1.7 clocks (far-side sample at 0.2 ns, test sample at 4.2 ns,
   read at 6.9 ns); the threshold search takes 4 steps over ±64 mV (8 mV bins, 2.3 mV
   rms of quantisation, which adds 0.4 mV to a 6 mV sigma) and the decision search 6 over
   ±24 mV. CI of commit 6b71a22: 71 minutes; CI of cdd19ae: 81 minutes
   (4839 s), after the threshold search went from 5 to 4 steps and the wake bench lost
   the looser truncation tolerance.
2. The THERM load is a kit inverter in place of a kit flop (above), and the sine bench
   runs the logic as kit cells in place of d_cosim, which also puts the logic in the
   power figure.
3. Each search holds one ngspice process in pipe mode, which reads the core and its
   mismatch draw once and reruns the transient with altered inputs; this saves about
   5 s of parsing in three of every four steps.

Result, run E (clean-clone CI of commit e9c0777): 63 minutes on 8 cores, 369 CPU
minutes. Decision and threshold took 24 minutes together; the sine bench took 34 CPU
minutes at tt, and the wake bench 29 at ss_cold and 27 at ss_hot, in parallel; the
planted fault 5 minutes. Both limits stay open in the pending list.

With the seven slices extracted (run G, the clean-clone CI of commit 296796c): each
decision search holds two ngspice sessions side by side, one a slice, at reltol 1e-4, and
took 18 to 23 minutes a corner while twelve sessions shared the 8 cores; a threshold
sample (reltol 1e-3) took 2 to 6 minutes, 6 to 12 test pairs after the warm-up pair.
At reltol 1e-3 one clock of the whole core on extracted slices costs about 8.5 CPU
seconds at ss_cold, at 1e-4 about 42; reltol 1e-3 reads a one-slice decision 30 to 90 ps
shorter, so the decision bench keeps 1e-4. Run G's sine and wake runs were still going
after 25 minutes each when these notes were written.

Run G took over 70 minutes. Measured afterwards, one process at a time on threshold
sample 2 of run G at ss_cold (5 tests after the warm-up pair, 12 clocks), and on its
decision search at ss_cold:

=======================================================  ===========  ======  ============
Threshold search                                         trip (mV)    CPU s   CPU s a clock
=======================================================  ===========  ======  ============
reltol 1e-3, default steps (at most 50 ps)               352          119     9.9
reltol 1e-3, at most 250 ps                              360          123     10.2
reltol 1e-3, at most 35 ps                               350          123     10.2
reltol 1e-3, at most 30 ps                               348          131     10.9
reltol 1e-3, at most 20 ps                               348          162     13.5
reltol 1e-3, chgtol 1e-16                                346          335     28
reltol 1e-3, chgtol 1e-17                                346          416     35
reltol 1e-4                                              348          269     22
reltol 1e-5                                              346          553     46
=======================================================  ===========  ======  ============

The trip point depends on the step limit at reltol 1e-3 (the floating gates and plates keep
what each step leaves of their charge), so the threshold bench limits steps to 30 ps.
vntol 1e-5 or 1e-4 with abstol 1e-10 or 1e-9 saved 5 to 7 %. The decision search at
reltol 1e-3 and 20 ps steps read slice 0's decision 60 ps short of reltol 1e-4 (1.284
against 1.344 ns), so it keeps 1e-4; its second trip search now starts from the first
side's trip point in a ±4 mV window, which cut the ss_cold search from 1469 to 1083 CPU s
for the two slices. In the wake bench the logic's adc_bridge alone doubled the
timepoints (1946 accepted and 593 rejected against 1151 and 169 in 10 clocks at tt),
whatever its delay; the sine and wake benches now run the logic after the core (logic
notes).

Result, run H (clean-clone CI of commit 14e9b3a, both configurations at once): 49.6
minutes on 8 cores, 318 CPU minutes. The slice's configuration ended within 6 minutes; the
decision searches (9 to 10 minutes a corner) and the 80 threshold samples (2 to 3 minutes
each, 30 ps steps) took the first 31 minutes; the sine ran 10.1 CPU minutes for the core
and 6.7 for the logic, the wake 8.4 to 10.0 for the core and 4.1 to 5.2 for the logic, the
planted fault 3.5 minutes. Both within the 60 minutes and 400 CPU minutes of the limit;
the 30 minutes aimed at, and one step of 10.1 CPU minutes against 10, stay open in the
pending list.

Clocks and minutes of each bench in run H: the minutes are each job's wall time, from its
first file to its last, with eight jobs sharing the 8 cores (the decision job holds two
ngspice processes, so it used about twice its minutes of CPU); CPU seconds of the sine and
wake steps as replay.py printed them.

=========  ==============================  =======  =======  =======  =======
Bench      Clocks                          tt       ss_cold  ss_hot   ff_hot
=========  ==============================  =======  =======  =======  =======
decision   about 24 a slice, two slices    12.4     11.6     13.0     11.6
           at reltol 1e-4
threshold  12 a sample (warm-up pair and            1.7 to   1.5 to
           five tests), 40 samples                  3.8      2.5
sine       83, core then logic (CPU s)     16.8
                                           (604,
                                           402)
wake       88, core then logic (CPU s)     14.7     13.0     12.5     15.2
                                           (595,    (528,    (502,    (599,
                                           283)     248)     248)     311)
sleep      26                              3.8      3.5      3.4      4.0
noise      0.4 (1.6 ns)                    < 1      < 1      < 1      < 1
=========  ==============================  =======  =======  =======  =======

Run in two steps, the core without the logic and then the logic alone on the core's saved
waveforms (logic notes, Logic replayed after the core), at tt (``signoff sim``, a clean
export of commit 32878b3 with those benches, 2026-12-21): the sine took 641 CPU s for the
core's 83 clocks (7.7 a clock) and 483 for the logic, 18.8 minutes in all; the wake 634 for
88 clocks and 337, 16.3 minutes.

With the model, ladder, logic, reset and flow benches (runs J to L, the clean-clone CI of
commits f55cfd9, 86d3cc6 and 74dc80c): run J took 63.2 minutes and 390 CPU minutes, the
routed logic's replay in the sine and wake benches costing 500 to 708 CPU s after the core
(design failures, CI over 60 minutes with the routed logic). Run L took 55.2 minutes
and 354 CPU minutes, with the logic's replay in two pieces side by side and the slice's
configuration at nice 10. The new benches, from run L (minutes are each job's wall time
with eight jobs sharing the cores):

=========  ===========================================  =======  =======  =======  =======
Bench      Clocks                                       tt       ss_cold  ss_hot   ff_hot
=========  ===========================================  =======  =======  =======  =======
model      ladder run 9 of the core; seven one-slice    6.6      6.5      5.8      8.6
           runs of 16 to 20; the core's search 29 to
           32 (two warm-up); two processes for the
           block runs
ladder     9 of the core                                2.3      2.1      1.7      1.8
logic      Icarus, 1457 model samples, no corner         < 1
reset      Icarus, RTL and routed netlist, no corner    < 1
flow       stock OpenROAD flow, two threads, no corner  3.7
=========  ===========================================  =======  =======  =======  =======

Crossed corners
---------------

The locked corners pair slow MOS with the low supply and fast MOS with the high one.
``design/sim.py`` also holds six design corners (``CROSSINGS``), each a locked corner with
its supply, temperature or resistor and capacitor models moved to the other end of the
specification's range; the reference stays 0.85, 0.35 and 0.6 V. They are no sign-off
corners and run outside CI.

============  ===  =======  ====  =======
Crossing      MOS  res/cap  VDD   temp
============  ===  =======  ====  =======
ss_cold_hv    ss   wcs      1.32  -40 C
ff_hot_lv     ff   bcs      1.08  85 C
ss_bcs_cold   ss   bcs      1.08  -40 C
ss_bcs_hot    ss   bcs      1.08  85 C
ff_wcs_cold   ff   wcs      1.32  -40 C
ff_wcs_hot    ff   wcs      1.32  85 C
============  ===  =======  ====  =======

``python3 design/crossed.py`` runs each block's shortest design bench at every crossing, two
ngspice processes at a time, about 9 minutes, and prints every figure with works or fails
(build/crossed/table.txt). A bench fails on an ngspice or script error, a missing figure, or
a miss of its line: decision split total 1.4 ns, track time constant 25 ps, input dip 5 mV,
bootstrap drive 0.7 V.

Run of 2026-12-21 on the working tree after commit 32878b3 with the clock generator and
header of run H (the fourth reset attempt and the sleep-current fix), the slice's split on
the extraction of the layout of commit 296796c (``python3 design/crossed.py --extracted
NETLIST``); the script recorded the files changed since that commit in
build/crossed/sources.diff. The slice split at ss_bcs_hot stopped on a rounding of the
pause time in benches/spice.py, since mended, and was run again alone after it. Worse edge
for the split; times in ps; build/crossed/table.txt holds every figure.

============  =====  ====  =====  =====  ======  =====  =====  =======================
Crossing      drive  dip   split  track  track   trip   T7-T1  verdict
              V      mV    total  tau    length  rise   mV
============  =====  ====  =====  =====  ======  =====  =====  =======================
ss_cold_hv    1.04   6.5   726    n.f.   1058    367.5  1.99   dip fails, tau not fitted
ff_hot_lv     0.79   4.4   732    n.f.   909     376.5  2.35   tau not fitted
ss_bcs_cold   0.80   2.9   1281   60.8   444     370.5  1.91   tau fails
ss_bcs_hot    0.79   3.2   1223   56.4   350     376.5  1.95   tau fails
ff_wcs_cold   1.03   8.4   486    20.6   1324    366.5  2.42   dip fails
ff_wcs_hot    1.02   8.4   536    n.f.   1208    371.5  2.44   dip fails, tau not fitted
============  =====  ====  =====  =====  ======  =====  =====  =======================

n.f.: the track time constant was not fitted (too few points of the settling tail). Drive
and dip are the worst of the three inputs of ``design/input_bootstrap.sp``; trip rise is
the one-slice bench's trip point after a far sample below (ideal 375 mV there); T7 - T1 is
the static ladder deck's. Every bench ran and printed its figures at every crossing, every
comparator decision was right (the comparator decks all work), and the decision split
stays within 1.4 ns. What fails are two lines of the design notes, not rows of the
specification: the input bootstrap's dip at the sampling edge exceeds 5 mV at 1.32 V (6.5
to 8.4 mV), and the track time constant exceeds 25 ps at 1.08 V with bcs passives (56 to
61 ps) or is not fitted, as at the locked slow corners.
