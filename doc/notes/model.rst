Real-number model
=================

model/dawlatch_core_model.sv models the analog core as seven slices, each one threshold
and one decision delay. A slice compares VINP - VINN at the falling CLK edge with its
threshold and sets THERM after

    delay = t0 + tau ln(swing / abs(VINP - VINN - threshold))

unless that time reaches the next rising CLK edge, where the comparator resets and THERM
keeps its value. PD holds THERM low. LCLK is CLK while PD is low; SMPE falls with CLK,
where the transistor SMPE falls 130 to 318 ps later (run L), and SMP follows SMPE by 30 ps.
model/dawlatch_model.sv adds the logic (rtl/dawlatch_logic.sv, unchanged) for the macro's
ports. Both run in Icarus (iverilog -g2012) and build in Verilator.

Parameters
----------

The parameter file, named by the plusarg ``+dawlatch_params=PATH``:

.. code-block:: text

    swing <volts>
    slice <k> <threshold volts> <t0 seconds> <tau seconds>     (k = -3 .. 3)

The model bench (benches/model.py, sign-off bench ``model``) writes it at each corner from
block runs, each through the netlist that sign-off gives it, so the slice is the extracted
one:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Run
     - What it gives
     - Clocks
   * - ladder
     - the whole core with the input stepped through the seven nominal thresholds, one a
       clock, as in the search below; each slice's comparator input as CMP rises in its own
       clock gives the threshold that its capacitors keep, S = VIN - (XP - XN) / g (shifted
       by the input switches' charge, which the slice run's S holds alike); the pins at the
       SMPE edge less the source level
     - 9
   * - slice k (seven)
     - one slice on its schematic clock generator, ladder and header: its trip point,
       searched to 0.5 mV, each test after a sample at the level that comes before it in
       the core; the gain g at the comparator input as CMP rises and S as above; the
       decision time 2 mV and 24 mV past the trip point, which fix t0 and tau (swing = VDD)
     - 16 to 20 each
   * - model
     - threshold = S (ladder run) + trip - S (slice run); the model on a 50 uV ramp in
       Icarus; benches/thresholds.py extracts its seven thresholds
     - none
   * - core
     - the whole core's seven trip points, searched together in one transient, one test a
       slice a round, in a window of ±4 mV about the model's threshold, to 0.5 mV, never
       widened: a gap beyond the window fails the row
     - 30 to 40

The figure is the largest gap between the core's trip point and the model's threshold,
both as VINP - VINN at the pins at the SMPE edge, where codes are judged.

Three things had to be right before the gap closed, each seen at tt:

- The taps have not recovered from the tap bootstraps' charge when XP and XN are released
  (slices sampling notes): T7 - T1 is still rising by about 45 mV a ns there. The tap
  difference read at RSTB crossing VDD/2 was 2 to 4 mV from what the capacitors keep, so
  the kept threshold is read at the comparator input instead, as CMP rises: at ss_cold
  XP and XN are released only 0.4 ns before the falling CLK edge and have not settled to
  the input by then.
- That recovery depends on what the slices sampled the clock before, so the ladder run
  steps its input as the search does, and each slice's test, in the slice runs and in the
  core, follows a sample at the level of the slice before it in the cycle. Read with the
  input at VCM, the kept thresholds of the outer slices were 1.5 to 4 mV off.
- At the SMPE edge the seven slices' sampling still moves the pins, by about 1.3 % of the
  level at tt (4.2 mV at the top threshold, -5.4 mV at the bottom), against 0.1 % in a
  one-slice run. The core's window is centred with the ladder run's pin offset; with the
  slice run's, the top slice's trip point fell outside it.

Results
-------

The model bench in run L, the clean-clone CI of commit 74dc80c (run K, of 86d3cc6, gave
the same figures):

==========================================  ===============  ===============  ===============  ===============
Figure                                      tt               ss_cold          ss_hot           ff_hot
==========================================  ===============  ===============  ===============  ===============
largest gap, model to core (mV)             0.61             0.52             0.51             0.97
kept threshold less k/4 of the span (mV)    -21.3 to 21.1    -16.0 to 17.3    -10.3 to 10.5    -23.3 to 21.5
slice offset, trip less kept (mV)           -5.2 to 7.5      -5.4 to 6.8      -5.5 to 7.0      -5.4 to 8.5
gain at the comparator input                0.746            0.760 to 0.762   0.757 to 0.760   0.727
t0 (ps)                                     529 to 545       673 to 689       804 to 815       413 to 417
tau (ps)                                    30 to 33         95 to 98         71 to 73         16 to 17
core samples in the search                  30               30               27               30
==========================================  ===============  ===============  ===============  ===============

The kept thresholds are compressed toward the middle: the taps have not recovered from the
tap bootstraps' charge when XP and XN are released, and the ladder's segments are trimmed
for the mean tap differences (ladder_taps, 0.65 to 2.63 mV), not for those at release. The
slices' offsets, the input switches' charge among them, pull the thresholds back outward
by 5 to 8 mV. With t0 and tau of slice 0, the model's decision at 2 mV takes 1.29 ns at
ss_cold and 1.26 ns at ss_hot, against 1.315 and 1.27 ns on the decision bench, which times
a test after a far sample.

Stage yield
-----------

benches/yield.py draws the seven thresholds 10,000 times (seed 20261221), each normal
about the model's threshold with the slice's mismatch sigma, and counts the stages whose
every threshold lies within ±62.5 mV of k x 125 mV. The sign-off tool gives a command bench
mismatch models only for a row with samples, and the yield row has none, so the yield
bench is not in the configuration and the row stays on the pending list. ``make
model-corners`` runs it on the last sign-off run's parameters with the sigma of the
threshold row's 40 samples, typed in the Makefile from the run named there.

Corners
-------

``make model-corners`` runs benches/model_corners.py on the last sign-off run: each
corner's thresholds from a 10 uV ramp, their spread over the corners, and the stage yield
at the slow corners. On run L's parameters (mV, the model's threshold less k x 125 mV):

====  ======  =======  ======  ======  ======
k     tt      ss_cold  ss_hot  ff_hot  spread
====  ======  =======  ======  ======  ======
-3    7.29    4.70     -3.09   7.33    10.43
-2    15.38   12.83    5.93    14.31   9.44
-1    10.45   9.29     5.87    10.08   4.59
0     1.20    1.45     1.08    0.70    0.75
+1    -8.75   -6.45    -3.95   -9.37   5.43
+2    -13.06  -9.70    -4.03   -13.42  9.39
+3    -6.50   -2.82    4.55    -5.87   11.05
====  ======  =======  ======  ======  ======

Every systematic threshold lies within 15.4 mV of its ideal, against the ±62.5 mV that the
next stage tolerates. With the threshold row's sigma of the k = +3 slice (8.4 and 8.5 mV at
ss_cold and ss_hot, run L) taken for all seven slices, the model's stage yield is
100.00 % at both slow corners over 10,000 draws. This is an estimate outside sign-off: the
sigma of the other six slices is not simulated, and the stage_yield row stays on the
pending list.
