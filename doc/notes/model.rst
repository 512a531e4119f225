Real-number model
=================

model/dawlatch_core_model.sv models the analog core as seven slices, each one threshold
and one decision delay. A slice compares VINP - VINN at the falling CLK edge with its
threshold and sets THERM after

    delay = t0 + tau ln(swing / |VINP - VINN - threshold|)

unless that time reaches the next rising CLK edge, where the comparator resets and THERM
keeps its value. PD holds THERM low. LCLK is CLK while PD is low; SMPE falls with CLK,
where the transistor SMPE falls 130 to 320 ps later (run I), and SMP follows SMPE by 30 ps.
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
at the slow corners.
