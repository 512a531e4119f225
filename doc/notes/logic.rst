Logic
=====

The logic (rtl/dawlatch_logic.sv) registers the thermometer code from the
latches on the rising edge of LCLK, corrects single bubbles, and registers the
count of thresholds exceeded as CODE on the next rising edge. A wake sequence
raises VALID a fixed number of LCLK edges after SLEEP is released. It has 17
flip-flops and no clock-gate cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 8 80

   * - Port
     - Dir
     - Description
   * - LCLK
     - in
     - Logic clock from the header, CLK while awake, stopped while SLEEP is high
   * - RST_N
     - in
     - Asynchronous reset of every register, active low
   * - SLEEP
     - in
     - Asynchronous power-down, active high, which clears the wake counter and VALID and sets the synchroniser
   * - THERM[6:0]
     - in
     - Thermometer code from the latches, THERM[0] the lowest threshold
   * - CODE[2:0]
     - out
     - Count of thresholds exceeded, 0 to 7, after bubble correction, never masked
   * - VALID
     - out
     - High while CODE shows a sample taken after the ladder has recharged

Code path
---------

Each output bit of the bubble corrector is the majority of its own THERM bit
and its two neighbours, with a 1 assumed below THERM[0] and a 0 above
THERM[6]. A single bubble two or more places from the edge of the run of ones
is removed. A bubble beside the edge leaves a 1-0-1, which could come from
either neighbouring code and reads as the code between them, its count of
ones (THERM = 0001011 gives CODE = 3).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - Sample n taken
     - falling CLK edge
   * - THERM settled
     - at most 1.4 ns after that edge
   * - THERM registered
     - next rising LCLK edge, 2 ns after sampling
   * - CODE and VALID for sample n
     - second rising LCLK edge after sampling (1.5 clocks), held for one clock
   * - VALID after SLEEP or RST_N falls
     - 17th rising LCLK edge that sees it low; first flagged sample 15 or 16

Wake sequence
-------------

SLEEP clears the synchroniser, the 4-bit wake counter and VALID through an
asynchronous reset, because LCLK is stopped while SLEEP is high. The first
LCLK edge that sees SLEEP low clears the first synchroniser flop, the second
clears the second, the next 14 edges count, and the 17th edge sets VALID.
VALID flags the code sampled 1.5 clocks before that edge. Samples are numbered
by falling CLK edge from the release, so the first LCLK edge that sees SLEEP
low comes just before sample 1 for a release while CLK is low and just after it
for a release while CLK is high. The first flagged sample is therefore 15 or
16: the specification raises VALID 16 clocks after wake, and the ladder, which
needs 8 samples to recharge, is settled from sample 9. The worst release
phase is just after a rising edge.

An LCLK held low while asleep rises again at a release during the high half of
CLK, and that edge counts as the first, which gives sample 15. A release of
RST_N runs the same sequence. The Icarus testbench
tests/logic/dawlatch_logic_tb.sv (LCLK 50 ps behind CLK, run by
tests/test_logic_rtl.py) gives the first flagged sample below and fails on any
other, and also checks CODE for every single-bubble pattern.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Release after a rising CLK edge
     - LCLK while asleep
     - First flagged sample
   * - 50, 1000, 1950 ps
     - high
     - 16
   * - 2050, 3950 ps
     - high
     - 15
   * - 50, 2050 ps
     - low
     - 15

SLEEP asserted in the middle of a clock drops VALID at once.

Co-simulation build
-------------------

``make cosim`` compiles the wrapper rtl/dawlatch_logic_cosim.sv and the logic
with Icarus into build/cosim/dawlatch_logic_cosim.vvp, which d_cosim runs
through ngspice's ivlng. Icarus was chosen over Verilator because the build is
one iverilog call and the simulation is four-state like the reset test, while
ngspice's Verilator shim frees its simulation context when set-up returns.
The wrapper has a 1 ps timescale and one vector each way. ivlng gives the
first node of a d_cosim vector to the leftmost bit, so the ascending ranges
make node k bit k.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - d_cosim node
     - Signal
   * - inputs 0, 1, 2
     - LCLK, RST_N, SLEEP
   * - inputs 3 to 9
     - THERM[0] to THERM[6]
   * - outputs 0 to 2
     - CODE[0] to CODE[2]
   * - output 3
     - VALID

Crossing into ngspice
---------------------

benches/dawlatch_logic_cosim.spice holds the subcircuit ``dawlatch_logic_cosim
VBENCH VSS LCLK RST_N SLEEP THERM1 .. THERM7 CODE0 CODE1 CODE2 VALID``. Each
input crosses through an sg13g2_buf_2 on VBENCH and an adc_bridge with its
threshold at vdd/2, so the THERM buffer's input is the logic's part of the
THERM load. Each output leaves through a dac_bridge (0 to vdd) and an
sg13g2_buf_2 on VBENCH. Every bridge has 50 ps edges and d_cosim a 10 ps
output delay.

The deck must define the d_cosim model, because design/sim.py replaces $ROOT
in the deck only and not in the files it includes:

.. code-block:: spice

   .include benches/dawlatch_logic_cosim.spice
   .model dawlatch_logic_vvp d_cosim simulation="ivlng"
   + sim_args=["$ROOT/build/cosim/dawlatch_logic_cosim.vvp"] delay=10p
   xlogic vbench 0 lclk rst_n sleep therm1 therm2 therm3 therm4 therm5 therm6 therm7
   + code0 code1 code2 valid dawlatch_logic_cosim

An Icarus simulation runs once in an ngspice process. A deck with the logic
must run exactly one analysis (no op before the tran, no reset and second
tran) and hold one instance of the logic.

design/logic_cosim.sp drives the subcircuit with a 250 MHz LCLK from a 50 ps
pulse through sg13g2_buf_4 and with RST_N, SLEEP and a repeating thermometer
ramp (codes 0 to 7 and back) through sg13g2_buf_2, all on the bench supply.
LCLK runs on through sleep. SLEEP is released at 9.14 ns, 46 ps after a
rising LCLK edge, raised again in the middle of a clock, and released again at
95.14 ns, 2046 ps after a rising edge and so about 46 ps after the falling one
(42 to 46 ps over the corners, at the ports). The deck prints CODE and VALID
once a clock and checks the 37 codes read against the RTL's sequence. Every
code matched at each corner run. The runs below are of commit 7639e43, whose
wake count was 11.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 16 16

   * - Corner
     - VALID rises, release 1
     - VALID rises, release 2
     - LCLK edge to VALID
     - First flagged sample
     - SLEEP to VALID low
   * - tt
     - 65.27 ns
     - 149.28 ns
     - 184 ps
     - 13, 12
     - 192 ps
   * - ss_cold
     - 65.37 ns
     - 149.37 ns
     - 241 ps
     - 13, 12
     - 248 ps
   * - ff_hot
     - 65.24 ns
     - 149.24 ns
     - 161 ps
     - 13, 12
     - 162 ps

The delays run between the subcircuit's ports, through two buffers and both
bridges. VALID rose on the 14th LCLK edge after each release in every run.
At the count of 14 it rises three clocks later, after the deck's 156 ns end for
release 2, and the deck's check still expects samples 13 and 12 (now 16 and
15): the deck needs a longer run and those two numbers before it runs again.

Kit cells in the benches
------------------------

``make syn`` runs the logic through the kit's stock OpenROAD flow (flow/flow.py, below)
and syn/netlist_spice.py writes the routed netlist, without its fillers, as the
subcircuit ``dawlatch_logic_gates VDD VSS LCLK RST_N SLEEP THERM1 .. THERM7 CODE0 CODE1
CODE2 VALID`` in build/syn: 110 cells, 17 of them flops, 1094 transistors (the Yosys
netlist before it had 72 cells and 882 transistors). The flow adds 17 buf_1 port and
repair buffers, a clock tree of five buf_2 and three inv_1 dummy clock loads. Wire
parasitics are not carried over. The sleep bench runs it on the measured VDD, so the
sleep figure holds the logic's current. The sine and wake benches run it alone after the
core (below), and the benches that run without it load THERM with a buf_1 and LCLK with
a buf_2, the routed netlist's first cells. No sign-off bench runs d_cosim now;
design/logic_cosim.sp still does.

Stock flow
----------

flow/flow.py runs the stock OpenROAD flow of the ihp-sg13g2 platform on
rtl/dawlatch_logic.sv, two threads, in build/flow (or the sign-off run's folder) with
HOME inside it, and prints the flow rows' figures from the route and final reports.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - corners
     - CORNERS = slow fast (the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty)
   * - clock
     - LCLK, 4 ns, uncertainty 0.10 ns setup and 0.05 ns hold, derate 0.95 early and 1.05 late
   * - THERM
     - input delay 1.4 ns max and 0.3 ns min after LCLK's falling edge
   * - CODE, VALID
     - output delay 1.0 ns max and 0 min, 10 fF
   * - RST_N, SLEEP
     - max delay 2.0 ns, no hold check: after a release every register takes its reset
       value, is a first synchroniser stage or holds a code that VALID does not flag
   * - floorplan
     - 67 by 67 um, 40 % utilisation, Metal1 rails and TopMetal1 stripes
   * - from the tool notes
     - tracks 0.48 and 0.42 um on Metal1 to Metal5, layer adjustment 0.3, clock tree
       cluster 8 and buffer distance 100, fillers without decaps

violations counts routing DRC and antenna nets from the route metrics, and slew,
capacitance, fanout and timing violators from the final metrics. The worst setup path is
THERM to its register, the worst hold path the synchroniser's flop to flop. The flow took
126 to 164 s on two threads in its first runs (2026-12-21), with the same results each time.

Logic replayed after the core
-----------------------------

On the core's transient the logic as kit cells doubles the cost of a clock, and d_cosim's
adc_bridge takes many more time points (core notes, Simulation speed). benches/replay.py
runs the sine and wake benches as sign-off command benches in two ngspice runs, one after
the other:

.. list-table::
   :header-rows: 1
   :widths: 8 22 42 28

   * - Step
     - Deck
     - Circuit
     - Saved
   * - 1
     - benches/sine.sp, benches/wake.sp
     - the core and its fixture without the logic; THERM1 to THERM7 carry the MDAC
       driver inverters (core.spice) and one sg13g2_buf_1 each (therm_load.spice), the
       routed netlist's input buffers; LCLK carries its clock tree's root sg13g2_buf_2
       behind 10 fF of wire, also in therm_load.spice, which the searches include too
     - CLK, SMPE, PD, VINP, VINN, VREFP, VREFN, LCLK, RST_N, THERM1 to THERM7; the sine
       also VDD and the VDD, VREFP and VREFN currents
   * - 2
     - benches/logic.sp, twice side by side
     - dawlatch_logic_gates alone on its own VDD source at the corner's vdd, CODE and
       VALID loaded by sg13g2_buf_2; each input a PWL source that replays its step-1
       waveform (replay.spice, written into each piece's folder)
     - CODE0 to CODE2, VALID, VDD and its current

codes.py reads the input, SMPE, CLK and references from step 1, and CODE and VALID from
step 2 on its own time points. power_mw is the core's power at the VDD, VREFP and VREFN
pins (step 1) plus the logic's VDD power (step 2), both over the same 64 whole clocks;
logic_power_mw is the logic's part. The charge of the logic's input pins comes from the
core's VDD through the stand-ins in step 1, and from the replay sources in step 2, which
no figure counts.

Step 2 runs in two pieces side by side, each an ngspice of its own. The first replays the
run up to the join, 0.3 ns before the rising LCLK edge nearest the middle of the two
pieces' spans. The second replays from 19 clocks before the join to the end, starting
from its own reset (RST_N low for 1 ns), and SLEEP and RST_N must hold still in it. After
17 LCLK edges its registers, wake count and VALID are those of the first piece, so
logic.dat is the first piece before the join and the second from it on. CODE and VALID of
the two pieces are compared 1, 2 and 3 ns before the join, and a difference fails the run;
on run L's sine and four wake runs they agreed. With the routed
netlist the whole step took 708 CPU s and 13 minutes in the sine bench of run J, the
clean-clone CI of commit f55cfd9, and the sine ended 49 minutes into sign-off. On that
run's step-1 file the two pieces took 6.0 minutes side by side and gave the same codes,
a logic power of 0.3223 mW against 0.3227 and 2.5420 mW against 2.5424 in all.

Every PWL corner is a breakpoint, where ngspice cuts its integration order and its next
step to a tenth of the gap to the following one. With every saved point of step 1 a
corner, step 2 of the sine took 1582 CPU s against 728 for step 1. The replay therefore
keeps a saved point only where the line between its kept neighbours would pass more than
50 mV from a saved point (Ramer-Douglas-Peucker): about a sixth of them, mostly on the
edges; coupling bumps under 50 mV on the held levels are not replayed. The step-1
file of one run of ``signoff sim signoff/dawlatch.toml sine --corner tt`` (2026-12-21,
commit 32878b3 with these benches), replayed both ways:

=====================  ========  ======  ==============  ========  ===========
Replay                 corners   CPU s   logic_power_mw  power_mw  wrong_codes
=====================  ========  ======  ==============  ========  ===========
every saved point      10134     1582    0.2114          2.3843    1
within 50 mV           1678      549     0.2101          2.3830    1
=====================  ========  ======  ==============  ========  ===========

The corners are those of all ten sources together; CODE and VALID edges of the two runs
lie within 4.2 ps of each other. The CPU times are from a shared machine.

Both benches at tt against run G's single transients (``signoff sim
signoff/dawlatch.toml sine --corner tt`` and ``wake --corner tt``, a clean export of commit
32878b3 with these benches, 2026-12-21; run G is the clean-clone CI of commit 296796c):

===========================  ==========  ==========
Figure                       two steps   run G
===========================  ==========  ==========
sine wrong_codes             1           1
sine power_mw                2.3830      2.3918
sine logic_power_mw          0.2101
sine vin_peak_mv             503.9
wake first_good_sample       1           1
wake bad_codes               0           0
wake release_after_edge_ps   497.6
===========================  ==========  ==========

=====  ==============  ==============  ==========
Bench  step 1 (core)   step 2 (logic)  wall time
=====  ==============  ==============  ==========
sine   641 CPU s       483 CPU s       18.8 min
wake   634 CPU s       337 CPU s       16.3 min
=====  ==============  ==============  ==========

In run G each took about 29 minutes in one transient. The power figure reads 8.8 uW (0.4%)
lower: 1.3 uW is the replay within 50 mV (table above), and the rest comes with the
stand-ins for the flops' pins on THERM and LCLK, not split further.
