# Dawlatch

Dawlatch is a hard macro for IHP SG13G2: the 3-bit flash sub-ADC of the first stage of a
250 MS/s pipelined image-sensor converter. Seven double-tail dynamic comparators decide the
thresholds k (VREFP - VREFN) / 4, k = -3 to +3, of a stage with a residue gain of four,
so each threshold may sit up to ±62.5 mV off. The macro draws no static current outside
its reference ladder, sleeps during row blanking, and flags its codes VALID within
16 clocks of waking.

```
             VREFP                                    VINP VINN
               |                                        |    |
        +------+------+    T1..T7    +------------------+----+------------------+
  PD -->| header      |----ladder--->| 7 x slice: phase buffer, sampler (two    |
 CLK -->| clock gate  |  (rppd,      |  capacitors that hold the threshold,     |--> THERM[6:0]
        +--+-------+--+   cap_cmim)  |  bootstrapped switches), double-tail     |
           |CLKG   |LCLK             |  comparator, SR latch                    |
           v       |                 +------------------^-----------------------+
        +-------------+                                 | RST TRKB CLKGB
        | clock gen   |---------------------------------+----> SMPE, SMP (MDAC sampling)
        +-------------+
                   |LCLK
                   v
        +--------------------------+
        | logic: register, bubble  |--> CODE[2:0], VALID
        | correction, wake count   |<-- RST_N, SLEEP
        +--------------------------+
```

The circuit is hand-written SPICE on the kit's devices (cells/), one block a file. The
comparator slice is drawn by a script (layout/) and every core bench simulates its
C-only extraction, seven times over; header, ladder and clock generator are schematics
with wire loads. The logic is SystemVerilog (rtl/), hardened by the kit's stock OpenROAD
flow (flow/), whose routed netlist on the kit's cell netlists runs in the transistor
benches. The sleep bench runs it on the core's VDD, so that the sleep current
holds it. The sine and wake benches run in two steps (benches/replay.py): the core without
the logic, its THERM and LCLK lines loaded by stand-ins for the logic's inputs, then the
logic alone on its own VDD, its inputs replayed from the core's waveforms; the codes come
from the second run, and the power figure adds the logic's VDD power to the core's. The
benches (benches/) are plain ngspice decks, two Python-driven searches and that two-step
run. A real-number SystemVerilog model (model/) takes its parameters from block runs at
each corner and is held to the whole core's seven thresholds on transistors (the model
bench); a self-checking bench around it and a reset test check the logic in Icarus. The
datasheet is doc/datasheet.rst.

## Results

Figures of run L, a clean-clone `.ci/run` of commit 74dc80c (`signoff run` of both
configurations, 2026-12-21, 55.2 minutes and 354 CPU minutes on 8 cores), on seven
C-only extractions of the drawn slice; the one-slice row is from its own configuration in
the same run. Both configurations ended as they should: SIGNOFF PASS for the slice,
SIGNOFF OPEN for the macro, with every failure on the pending list. Only SIGNOFF PASS signs
off; these rows are not all met, so the macro is not signed off. The datasheet
(doc/datasheet.rst) holds the same table with each row's source.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| decision_time | ≤ 1.4 ns | 0.757 | 1.315 | 1.270 | 0.536 | met |
| threshold_error, mean ± 3σ of 40 | ±30 mV | | -26.9 to 23.5 | -17.5 to 33.5 | | pending |
| power, logic included | ≤ 1.6 mW | 2.542 | | | | pending |
| sine_codes (wrong codes) | 0 | 0 | | | | met |
| sleep_current | ≤ 2 uA | 0.19 | 0.24 | 0.35 | 1.94 | met |
| wake_codes (first good sample after a 15 ns sleep) | ≤ 16 | 1 | 1 | 1 | 1 | met |
| valid_codes (bad codes) | 0 | 0 | 0 | 0 | 0 | met |
| model_agreement (model against the core) | ≤ 3 mV | 0.61 | 0.52 | 0.51 | 0.97 | met |
| input_noise (stretch) | ≤ 1.5 mV | 0.37 | 0.31 | 0.43 | 0.46 | met |
| stage_yield (stretch) | ≥ 99.9 % | | | | | not measured |
| logic_bench (failures) | 0 | 0 | | | | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | met |
| flow_violations | 0 | 0 | | | | met |
| flow_setup_slack, slow and fast | ≥ 0 ns | 0.503 | | | | met |
| flow_hold_slack, slow and fast | ≥ 0 ns | 0.073 | | | | met |
| mdac_sample_skew (own row) | ≤ 40 ps | 8.3 | 17.2 | 17.3 | 7.4 | met |
| ladder_taps, tap differences over whole clocks (own row) | ≤ 3 mV | 1.37 | 2.29 | 2.63 | 0.65 | met |
| slice_decision_time (one slice, own row) | ≤ 1.4 ns | 0.745 | 1.335 | 1.264 | 0.526 | met |

The sleep current at ff_hot rose from 1.67 uA (run I) to 1.94 uA with the flow's routed
netlist, whose port buffers, clock tree and dummy clock loads add about a third to the
logic's leakage by the kit's Liberty; 60 nA of margin is left. The threshold row's means are
-1.7 mV at ss_cold and +8.0 mV at ss_hot, its sigmas 8.4 and 8.5 mV; the trip point is referred to the pins at the SMPE edge, as codes are judged.
The logic and flow rows have no process corner and are printed under tt. The stage yield
has no bench in sign-off, which gives a command bench mismatch only for a row with
samples; on the model, with the threshold row's sigma for every slice, it is 100.00 % at
both slow corners (`make model-corners`, outside sign-off; design notes, real-number
model). The three planted faults (a logic clock gate that switches asleep, a ladder
segment of the wrong width, a bubble corrector that drops a 0 inside the run of ones)
failed the sleep, ladder_taps and logic_bench rows, as they must.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VREFN | in | reference, 0.85 V and 0.35 V |
| VINP, VINN | in | differential input, full scale ±0.5 V, shared with the MDAC |
| CLK | in | 250 MHz, 50% duty; track while high, sample on the falling edge |
| RST_N | in | asynchronous reset of the logic, active low |
| SLEEP | in | asynchronous power-down, active high |
| THERM[6:0] | out | thermometer code from the latches, due within 1.4 ns of the falling CLK edge |
| SMPE, SMP | out | sampling phases for the MDAC's bottom-plate and top-plate switches |
| CODE[2:0] | out | count of thresholds exceeded, 1.5 clocks after sampling, never masked |
| VALID | out | high while CODE is correct |

Each slice stores its threshold on its two sampling capacitors while RST is high, after
the rising CLK edge, then tracks the input through them. It samples when its input
switches open, one gate and a pull-down after the falling CLK edge at the pin (about
310 ps at ss_cold), and the comparator starts one gate later. SMPE falls with the slices'
input switches and SMP two inverters later, so the MDAC must sample on SMPE, not on CLK.

## Use

The project needs these tools of the machine: ngspice 45 with ivlng, Icarus Verilog,
Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under FLOW_HOME,
KLayout's Python module (the layout script), the IHP SG13G2 kit under PDK_ROOT, and
`signoff`, the sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

Both commands below set a fresh clone up themselves: they install the Python packages
of requirements.txt and build the logic (`make build`) before they run.

The main job, the full-scale sine at 250 MS/s (31 cycles in 64 samples, 121.1 MHz) at
the typical corner, which prints the wrong codes and the power:

    make sine

The tests (pytest, then the whole sign-off run):

    make test

`make test` runs the two configurations at once, each into its own log
(build/signoff_slice.log, build/signoff_core.log), and prints both when both have ended;
it took 55.2 minutes on 8 cores in run L. `signoff sim signoff/dawlatch.toml BENCH --corner tt`
runs one bench at one corner. Outside CI, `make aperture` runs the sine bench at
ss_hot and ff_hot and writes its figures to build/aperture/, and `make model-corners`
runs the model at every corner of the last sign-off run (fine transfer curves, the
thresholds' spread, the stage yield at the slow corners).

## Files

| Path | Contents |
|---|---|
| cells/ | the blocks, one subcircuit a file; dawlatch_core holds the whole macro |
| layout/ | the slice's layout script (make layout) and its plot |
| rtl/ | the logic and its d_cosim wrapper |
| model/ | the real-number model of the core and of the macro |
| flow/ | the logic's stock OpenROAD flow (make flow; make syn runs it) |
| benches/ | sign-off benches, their fixture, and the measurement scripts |
| design/ | design decks and design/sim.py, which runs a deck at a locked corner |
| syn/ | the flow's routed netlist as a SPICE subcircuit on the kit's cell netlists (make syn) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs (cases), planted faults |
| doc/ | datasheet and its plots (doc/plots.py), design review, design failures, design notes |

