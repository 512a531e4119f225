Dawlatch datasheet
==================

Dawlatch is the 3-bit flash sub-ADC of the first stage of a 250 MS/s pipelined
image-sensor converter, a hard macro for IHP SG13G2. Seven comparator slices decide the
thresholds k (VREFP - VREFN) / 4, k = -3 to +3, of a stage with a residue gain of four,
so that the MDAC which follows tolerates ±62.5 mV of error on each threshold. The macro
draws no static current outside its reference ladder, sleeps during row blanking, and
flags its codes VALID within 16 clocks of waking.

Each slice stores its threshold on its two sampling capacitors while RST is high, then
tracks the input through them and samples when its bootstrapped input switches open. A
double-tail dynamic comparator decides one gate later on the floating capacitor plates,
and an SR latch holds the decision as THERM until the next decision. An rppd ladder with
cap_cmim decoupling feeds the taps, a power-down header cuts the ladder current and gates
the clocks, and a clock generator makes the slices' phases and the MDAC's sampling phases
SMPE and SMP. The logic registers THERM, corrects single bubbles, encodes the count of
thresholds exceeded as CODE and raises VALID once the ladder has recharged after a wake.

Block diagram
-------------

.. code-block:: text

                 VREFP       VREFN                     VINP  VINN
                   |           |                         |     |
          +--------v--+   +----v-----+  T1..T7  +--------v-----v-----------------+
   PD --->| header:   |-->| ladder   |--------->| 7 x slice: phase buffer,       |
          | ladder    |   | (rppd,   |          | sampler (two capacitors that   |--> THERM[6:0]
   CLK -->| switch,   |   | cap_cmim)|          | store the threshold, boot-     |
          | clock     |   +----------+          | strapped switches), double-    |
          | gates     |------- CLKGB ---------->| tail comparator, SR latch      |
          +--+-----+--+                         +---------------^----------------+
             |CLKG |LCLK    +-------------+                     | RST, TRKB
             +-----|------->| clock       |---------------------+
                   |        | generator   |--> SMPE, SMP (MDAC sampling)
                   |        +-------------+
                   v
          +---------------------------+
          | logic: register, bubble   |--> CODE[2:0], VALID
          | correction, wake count    |<-- RST_N, SLEEP (PD)
          +---------------------------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Dir
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREFP, VREFN
     - in
     - reference, 0.85 V and 0.35 V, from the chip reference; the ladder draws 0.22 to 0.27 mA
   * - VINP, VINN
     - in
     - differential input, full scale ±0.5 V about 0.6 V, shared with the MDAC
   * - CLK
     - in
     - 250 MHz, 50% duty; track while high, sample on the falling edge
   * - RST_N
     - in
     - asynchronous reset of the logic, active low; hold low, or SLEEP high, until VDD is
       up; the registers have no power-on reset
   * - SLEEP
     - in
     - asynchronous power-down, active high; PD of the core
   * - THERM[6:0]
     - out
     - thermometer code from the latches, THERM[0] the lowest threshold, for the MDAC's DAC switches
   * - SMPE, SMP
     - out
     - sampling phases for the MDAC's bottom-plate and top-plate switches; SMPE falls with the slices' sampling edge
   * - CODE[2:0]
     - out
     - count of thresholds exceeded after bubble correction, 1.5 clocks after sampling, never masked
   * - VALID
     - out
     - high while CODE shows a sample taken after the ladder has recharged

The transistor-level macro is the subcircuit ``dawlatch_core`` (``cells/dawlatch_core.spice``,
ports VDD VSS VREFP VREFN VINP VINN CLK PD THERM1 to THERM7 LCLK SMPE SMP) with the logic
``dawlatch_logic`` (``rtl/dawlatch_logic.sv``) on LCLK. THERMk is THERM[k - 1].

Operating conditions
--------------------

Every row is judged at the specification's four corners, or at those of them that the row
names. The reference and the common mode do not move with the supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD
     - Temperature
     - VREFP, VREFN, VCM
   * - tt
     - tt
     - typical
     - 1.20 V
     - 27 C
     - 0.85, 0.35, 0.6 V
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
     - 0.85, 0.35, 0.6 V
   * - ss_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
     - 0.85, 0.35, 0.6 V
   * - ff_hot
     - ff
     - bcs
     - 1.32 V
     - 85 C
     - 0.85, 0.35, 0.6 V

The benches drive CLK through sg13g2_buf_4 with 50 ps edges, the input through 50 ohm on
each side loaded by the MDAC's eight 125 fF sampling capacitors, and the reference through
10 ohm. Ideal thresholds are taken from the voltages at the VREFP and VREFN pins, and a
code is judged against the input at the pins at the falling SMPE edge.

SMPE and SMP each drive one sg13g2_buf_4 input, and each THERM line one sg13g2_inv_1
input besides the logic. decision_time, mdac_sample_skew and sine_codes hold with these
loads. A heavier load on SMPE delays it against the slices' sampling, and with one
sg13g2_inv_2 on each of these ports the tt sine fails with a wrong code, so the MDAC's
switch drivers are buffered from these ports.

Timing
------

Sample n is taken at the nth falling CLK edge. The slices sample when their input
switches open, one gate and a bootstrap pull-down after the pin, and the comparator clock
(SC, the CMP phase) rises one gate later. SMPE falls with the sampling edge, so the MDAC
must sample on SMPE and not on CLK. THERM settles within 1.4 ns of the falling CLK edge
and holds until the next decision. The logic registers THERM on the next rising LCLK
edge and shows CODE and VALID for sample n from the second rising edge after sampling,
for one clock.

.. list-table:: Decision path, from the falling CLK edge at the pin, 2 mV past the trip point after a far sample (ps); run L, decision bench, extracted slices
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - CLK pin to sampling edge
     - 192
     - 315
     - 318
     - 130
   * - sampling edge to SC (CMP)
     - 72
     - 110
     - 103
     - 54
   * - comparator, SC to its output
     - 393
     - 737
     - 689
     - 273
   * - latch, output to THERM
     - 100
     - 153
     - 161
     - 78
   * - total (decision_time)
     - 757
     - 1315
     - 1270
     - 536
   * - SMPE to the sampling edge
     - 8.3
     - 17.2
     - 17.3
     - 7.4

.. list-table:: Logic timing
   :header-rows: 1

   * - Event
     - Time
   * - THERM registered
     - next rising LCLK edge, 2 ns after sampling
   * - CODE and VALID for sample n
     - second rising LCLK edge after sampling (1.5 clocks), held for one clock
   * - VALID after SLEEP or RST_N is released
     - 17th rising LCLK edge that sees it low; first flagged sample 15 or 16
   * - VALID after SLEEP rises
     - low at once

.. image:: timing.png

``doc/timing.png``: the real-number model in Icarus (``python3 doc/plots.py timing
tests/cases/logic_params.txt``, 2026-12-21, model/ of commit 74dc80c) with ideal thresholds, t0 0.6 ns and tau 50 ps for every slice and a swing of
1.2 V, which are test parameters and no corner's. The model has no CMP port, so CMP is
drawn 100 ps after the SMPE edge, about the sampling-edge-to-SC delay of the slow
corners, and falls at the rising CLK edge. The model's SMPE falls with CLK, without the
transistor path's 130 to 318 ps. The arrow marks the 2 mV decision of slice 0. VALID is
high throughout.

Results
-------

Figures of run L, the clean-clone CI of commit 74dc80c (``signoff run`` of both
configurations, 2026-12-21, 55.2 minutes and 354 CPU minutes on 8 cores). Both
configurations ended as they should in that run: SIGNOFF PASS for the slice and SIGNOFF
OPEN for the macro, with every failure on the pending list. Only SIGNOFF PASS signs off,
so the macro is not signed off.

Source "extracted" is the whole core on seven C-only extractions of the drawn slice, with
header, ladder and clock generator as schematics with wire loads; the one-slice row runs
one extracted slice on them. "schematic" is the comparator's schematic in ``.noise``, an
estimate, because ngspice's devices are silent in a transient. The model row compares the
model with the extracted core, and the logic rows run the RTL or its gate-level netlist.
The threshold row gives mean - 3 sigma to mean + 3 sigma of 40 mismatch samples. Rows
marked own are the project's, the others the specification's. ladder_taps averages each
tap difference over whole clocks. The slices store their thresholds at the end of RST,
before the taps have recovered from the tap switches' charge, so the inner slices'
thresholds sit further toward the middle than this row shows; the model's thresholds
include that. The stage yield row has no bench in sign-off (below, Not signed off). The
table is printed by ``python3 doc/plots.py table build/signoff/dawlatch/report.json
build/signoff/dawlatch_slice/report.json --run RUN``, which reads each report and the
``spec/values.csv`` beside it.

.. list-table:: Results, run L (clean-clone CI of 74dc80c, 2026-12-21)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
     - Bench
     - Status
   * - decision_time
     - ≤ 1.4 ns
     - 0.7568
     - 1.315
     - 1.27
     - 0.5358
     - extracted
     - decision
     - met
   * - threshold_error
     - ±30 mV
     -
     - -26.9 to 23.5
     - -17.5 to 33.5
     -
     - extracted
     - threshold
     - missed, pending
   * - power
     - ≤ 1.6 mW
     - 2.542
     -
     -
     -
     - extracted
     - sine
     - missed, pending
   * - sine_codes
     - ≤ 0
     - 0
     -
     -
     -
     - extracted
     - sine
     - met
   * - sleep_current
     - ≤ 2 uA
     - 0.1876
     - 0.2379
     - 0.3508
     - 1.94
     - extracted
     - sleep
     - met
   * - wake_codes
     - ≤ 16 clocks
     - 1
     - 1
     - 1
     - 1
     - extracted
     - wake
     - met
   * - valid_codes
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - wake
     - met
   * - model_agreement
     - ≤ 3 mV
     - 0.605
     - 0.518
     - 0.509
     - 0.968
     - model, extracted core
     - model
     - met
   * - input_noise (stretch)
     - ≤ 1.5 mV
     - 0.3744
     - 0.3115
     - 0.4253
     - 0.4592
     - schematic
     - noise
     - met (stretch)
   * - stage_yield (stretch)
     - ≥ 99.9 %
     -
     - not run
     - not run
     -
     - model
     - yield
     - not measured (stretch)
   * - logic_bench
     - ≤ 0
     - 0
     -
     -
     -
     - model, RTL
     - logic
     - met
   * - logic_reset
     - ≤ 0
     - 0
     -
     -
     -
     - RTL
     - reset
     - met
   * - flow_violations
     - ≤ 0
     - 0
     -
     -
     -
     - gate level
     - flow
     - met
   * - flow_setup_slack
     - ≥ 0 ns
     - 0.5025
     -
     -
     -
     - gate level
     - flow
     - met
   * - flow_hold_slack
     - ≥ 0 ns
     - 0.0734
     -
     -
     -
     - gate level
     - flow
     - met
   * - mdac_sample_skew (own)
     - ≤ 40 ps
     - 8.3
     - 17.2
     - 17.3
     - 7.4
     - extracted
     - decision
     - met
   * - ladder_taps (own)
     - ≤ 3 mV
     - 1.372
     - 2.293
     - 2.627
     - 0.653
     - extracted
     - ladder
     - met
   * - slice_decision_time (own)
     - ≤ 1.4 ns
     - 0.7447
     - 1.335
     - 1.264
     - 0.5263
     - extracted
     - decision
     - met

Threshold error
---------------

.. image:: threshold.png

``doc/threshold.png``: ``python3 doc/plots.py threshold build/signoff/dawlatch``
on run L, each sample's ``error_mv`` from ``spec/threshold/CORNER_sample_N/command.log``.
The error is the trip point of the k = +3 slice, referred to the pins at the SMPE edge,
less 3/4 of the reference span at the pins. Solid lines are the specification's ±30 mV,
dashed lines mean ± 3 sigma. The means are -1.7 mV at ss_cold and +8.0 mV at ss_hot, the
sigmas 8.4 and 8.5 mV.

Power
-----

The power row is the mean power delivered by VDD, VREFP and VREFN over 64 whole clocks of
a full-scale sine (31 cycles in 64 samples, 121.1 MHz) at tt, with the logic as kit cells:
2.542 mW in run L, of which the logic's VDD takes 0.322 mW, against the specification's
1.6 mW. The split by block comes from ``design/power_split.sp`` (each block on a supply of
its own, 8 clocks of a full-scale sine at tt, schematic slices with wire loads, the routed
logic as kit cells; commit 74dc80c, 2026-12-21), which reads 2.07 mW in all. The drawn
slices' wiring adds the difference to the row.

.. list-table:: Power at tt, 250 MS/s, schematic slices (design/power_split.sp)
   :header-rows: 1
   :widths: 50 14

   * - Block
     - mW
   * - header (clock gates, ladder switch)
     - 0.076
   * - clock generator
     - 0.299
   * - seven phase buffers
     - 0.426
   * - seven samplers and their bootstraps
     - 0.376
   * - seven comparators
     - 0.279
   * - seven SR latches
     - 0.072
   * - logic, routed netlist
     - 0.381
   * - reference (ladder and reset charge)
     - 0.165
   * - total
     - 2.073

Sleep and wake
--------------

SLEEP high opens the header, so the ladder current stops and the taps fall to VREFN. It
holds CLKG high, so RST ends, the sampler tracks and the comparators stay in reset, and it
clears the SR latches, so THERM is low. The header stops LCLK, and SLEEP clears the logic's
synchroniser, wake counter and VALID asynchronously. Nothing in the macro switches while
asleep, with CLK and the input running.

After SLEEP falls, two flops synchronise the release on the restarted LCLK, fourteen
edges are counted, and the 17th rising LCLK edge raises VALID. The first flagged sample is
the 15th or 16th after the release, and the ladder has recharged after 8. CODE is never
masked, so a host that ignores VALID sees codes from the first sample on.

.. list-table:: Sleep and wake after a 15 ns sleep, run L (extracted slices)
   :header-rows: 1

   * - Corner
     - Sleep current (uA)
     - Release after the rising CLK edge (ps)
     - First good sample
     - Bad codes
   * - tt
     - 0.188
     - 567
     - 1
     - 0
   * - ss_cold
     - 0.238
     - 777
     - 1
     - 0
   * - ss_hot
     - 0.351
     - 851
     - 1
     - 0
   * - ff_hot
     - 1.940
     - 472
     - 1
     - 0

The sleep current at ff_hot rose from 1.675 uA in run I to 1.940 uA with the flow's routed
netlist, whose added buffers and clock loads leak, so 60 nA of margin is left.

The sleep current is the sum of the magnitudes of the mean VDD, VREFP and VREFN currents,
asleep with CLK and a sine running, the latches entered from conversion and the logic as
kit cells on VDD. The wake bench runs awake, asleep from 9 to 24 ns and awake again, with
a ramp across all seven thresholds. The first good sample starts 64 consecutive correct
codes. Bad codes count wrong codes under VALID and samples from the 16th on that are not
flagged. A code within 30 mV of a threshold may take either side. After a longer sleep,
such as a row blanking, the first sample's code can be wrong and its THERM late, so only
codes flagged VALID are good.

.. image:: wake.png

``doc/wake.png``: ``python3 doc/plots.py wake build/signoff/dawlatch/spec/wake/ss_cold``
on run L at ss_cold. The top three panels are the core's run (``wake.dat``), the THERM
line counting the latches that are high. CODE and VALID come from the logic's replay on
the saved THERM, LCLK and SLEEP lines (``logic.dat``). CODE passes briefly through other
values where its bits change a few picoseconds apart.

Real-number model
-----------------

``model/dawlatch_model.sv`` is the macro's model for logic and system benches:
``dawlatch_core_model`` (``model/dawlatch_core_model.sv``) and the logic
(``rtl/dawlatch_logic.sv``). Each slice is one threshold and one decision delay. At the
falling CLK edge slice k takes VINP - VINN and sets THERM[k + 3] to its side of the
threshold after t0 + tau ln(swing / overdrive), the overdrive being the magnitude of
VINP - VINN less the threshold.

A decision that would land at or after the next rising CLK edge is dropped, and THERM
keeps its value. SLEEP clears the latches and stops LCLK. SMPE rises 0.8 ns after the
rising CLK edge and falls with the falling one, and SMP follows SMPE by 30 ps.

.. list-table:: Model ports (``dawlatch_model``)
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VINP, VINN
     - real in
     - input, volts
   * - CLK, RST_N, SLEEP
     - logic in
     - as the macro's pins
   * - THERM[6:0], SMPE, SMP, CODE[2:0], VALID
     - logic out
     - as the macro's pins

The parameter file is named by the plusarg ``+dawlatch_params=PATH``. Each line holds one
item, and ``#`` starts a comment. The model stops with the file name and line on any
other line, on a slice given twice or missing, and on a missing swing.

.. list-table:: Parameter file
   :header-rows: 1

   * - Line
     - Meaning
   * - ``swing V``
     - the voltage in the delay's logarithm, above 0; the corner's VDD
   * - ``slice k threshold t0 tau``
     - once for each k from -3 to 3; threshold in volts of VINP - VINN, t0 and tau in seconds, tau at least 0

Compile the testbench first, so that its timescale covers the logic, then run with the
file:

.. code-block:: sh

   iverilog -g2012 -s tb -o tb.vvp tb.sv model/dawlatch_core_model.sv \
       model/dawlatch_model.sv rtl/dawlatch_logic.sv
   vvp -n tb.vvp +dawlatch_params=params.txt

``benches/modelsim.py`` does the same from Python (``simulate``), and its command line
runs a ramp of VINP - VINN, one sample a clock, into a data file that
``benches/thresholds.py`` reads for the seven thresholds:

.. code-block:: sh

   python3 benches/modelsim.py params.txt ramp.dat --start -0.5 --stop 0.5 --step 5e-5
   python3 benches/thresholds.py ramp.dat

The model bench (``benches/model.py model``, run by sign-off at each corner) writes each
corner's parameters to ``build/signoff/dawlatch/spec/model/CORNER/params.txt`` from block
runs on the extracted slice. A run of the whole core with the input stepped through the
seven nominal thresholds gives the threshold that each slice's capacitors keep, read at
its comparator input as CMP rises. Each slice then runs alone on its header, ladder and
clock generator: its trip point less its own kept threshold is its offset, and two
decisions, 2 mV and 24 mV past the trip point, give t0 and tau with the swing at the
corner's VDD. The threshold is the core's kept threshold plus the offset. The bench runs
the model on a 50 uV ramp and searches the whole core's seven trip points together within
±4 mV of the model's thresholds, and its figure is the largest gap (design notes,
real-number model).

.. image:: decision.png

``doc/decision.png``: ``python3 doc/plots.py decision RUN/spec/model/ss_cold
RUN/spec/model/ss_hot`` on run L, each slice's t0 + tau ln(swing / overdrive) from the
model bench's params.txt, with the specification's 1.4 ns and 2 mV marked.

.. image:: transfer.png

``doc/transfer.png``: ``python3 doc/plots.py transfer RUN/spec/model/ss_cold`` on run L,
the model's CODE on a ramp against the whole core's seven trip points, and their gaps.

Slice layout
------------

.. image:: slice_layout.png

``doc/slice_layout.png``: ``klayout -zz -r layout/plot.py`` on the GDS of commit 858fad9
(2026-12-21). Activ green, poly red, Metal1 to Metal4 blue, teal, violet and amber, MIM
hatched. The slice is 40.00 x 144.60 um and abuts in a row of seven, with its bus on
Metal4. Its sign-off configuration (``signoff/dawlatch_slice.toml``) passed DRC and LVS in
run L, with 5795.4 um2 of GDS box and 477 fF of extracted wiring.

Not signed off
--------------

The last run ended SIGNOFF OPEN for the macro. These items stand in ``signoff/pending``:

- Threshold error at ss_hot: mean + 3 sigma is 33.5 mV against the specification's 30 mV.
  ss_cold is met. The input switches' charge at the outer slices and the short track
  hold the mean up, and the comparator's mismatch sets the sigma. Four attempts are
  recorded in the design failures.
- Power: 2.542 mW at tt against 1.6 mW, the routed logic's 0.322 mW included. It was
  1.625 mW on schematic slices, before the row drivers grew for the drawn slices' loads.
  Three attempts are recorded.
- Stage yield, a stretch row: sign-off gives a command bench mismatch models only for a
  row with samples, and this row has none, so it is not measured in sign-off. On the
  model, with the threshold row's sigma for every slice, it is 100.00 % at both slow
  corners (``make model-corners``, an estimate).
- CI time: run L took 55.2 minutes and 354 CPU minutes on 8 cores, within the limit of
  60 minutes and 400 CPU minutes but over the 30 minutes aimed at.
- No single simulation over 10 CPU minutes: in run L the wake's core step at ff_hot took
  669 CPU s and the sine's 610 CPU s.
