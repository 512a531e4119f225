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
so that the MDAC and the slices sample at one instant. The decision bench prints the skew
between SMPE and the sampling edge of the slices it times.

Decision path
-------------

The decision bench prints the split of the slowest timed decision, from the falling CLK
edge at the pin. Run E, the clean-clone CI of commit e9c0777.

==================================  ========  ========  =========
Step                                ss_cold   ss_hot    budget
==================================  ========  ========  =========
CLK pin to PH1E at the slice        402 ps    401 ps    250 ps
PH1E to CMP at the slice            709 ps    708 ps    300 ps
comparator, CMP to its output       662 ps    679 ps    550 ps
latch, output to THERM              172 ps    172 ps    150 ps
total (decision_time)               1.94 ns   1.96 ns   1.40 ns
trip-point shift by the previous    3.75 mV   5.25 mV
sample, k = 0
SMPE to the slice's PH1E            31 ps     32 ps     40 ps
==================================  ========  ========  =========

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

Run of 2026-12-21 on commit 6565ff3 with the working tree's cells of that day, not the
commit's: uncommitted changes to the ladder (trimmed lengths), phase buffer, sampler (TRKG
ground phase of the tap bootstraps) and slice cells; the sources did not change during the
run. The comparator decks comparator_cin, comparator_decision and comparator_offset were
included as they stood that day, while being rewritten. Worst of the three inputs for the
bootstrap, worse edge for the split; times in ps.

============  =====  ====  =====  =====  ======  ======  =====  =====  =====  ========
Crossing      drive  dip   split  track  track   header  T7-T1  SC to  SC to  verdict
              V      mV    total  tau    length  mV      mV     Q pos  Q neg
============  =====  ====  =====  =====  ======  ======  =====  =====  =====  ========
ss_cold_hv    1.05   2.7   624    36.1   1306    2.67    0.98   410    357    tau fails
ff_hot_lv     0.80   1.8   631    42.8   1252    1.64    1.73   434    384    tau fails
ss_bcs_cold   0.81   1.5   1101   72.5   836     2.72    0.84   669    582    tau fails
ss_bcs_hot    0.81   1.5   1028   59.0   827     2.73    0.90   680    595    tau fails
ff_wcs_cold   1.04   3.3   439    28.6   1514    1.52    1.85   294    258    tau fails
ff_wcs_hot    1.04   3.2   479    33.8   1461    1.54    1.89   324    286    tau fails
============  =====  ====  =====  =====  ======  ======  =====  =====  =====  ========

Drive and dip are from ``design/input_bootstrap.sp``, split and track from ``python3
design/slice.py split``, header drop and T7 - T1 error from ``design/ladder_taps.sp``, SC to
Q from ``design/comparator_decision.sp``. Every bench ran and printed every figure at every
crossing; the comparator decisions were right, the comparator offset without mismatch
stayed within the 0.06 mV bisection step, and the input capacitance was 8.2 to 8.6 fF in
reset and 14.6 to 16.8 fF during integration.

Only the track time constant fails, at all six crossings, and not because of the
crossings: the same bench on the same cells gives 38.9 ps at tt, 69.4 at ss_cold, 57.5 at
ss_hot and 29.5 at ff_hot (same day; only the slice bench's file layout changed during that
run), and on the cells of 6565ff3 itself 40.2 ps at tt and 60.1 at ss_cold. It follows the
supply: 29 to 36 ps at 1.32 V, 43 to 73 ps at 1.08 V. The figure is the 10 to 90% time of
AP over ln 9 from the input gate's turn-on, so it holds the bootstrap's turn-on ramp. In
that run's waveform at ss_bcs_cold the gate stands 0.54 V above the input at the turn-on and reaches 0.81 V only
200 ps later, while AP is within 0.8 mV of its final value 300 ps after the turn-on, with
535 ps of tracking left. The line of 25 ps is not met at the locked corners by these cells
either.

The ladder deck is static, without the slices' switched load for which the working tree's
ladder lengths were trimmed, so its T7 - T1 error reads +0.8 to +1.9 mV here. The lowest
bootstrap drive, 0.80 V at 0.85 V input, is at ff_hot_lv. The comparator's hold current
reaches 51 nA at ff_hot_lv and 61 nA at ff_wcs_hot.
