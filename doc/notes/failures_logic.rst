Logic failures
==============

Icarus co-simulation runs once a process
----------------------------------------

A copy of design/logic_cosim.sp with an op before its tran, and another with
a reset and a second tran, printed "This VVP simulation has already run and
can not be reused". The logic's outputs then stayed at 0, so 34 of the 37
codes were wrong and VALID never rose. A copy with two instances of the logic
stopped during the operating point and gave no results. The cause is that
libvvp, which ivlng loads, runs one simulation in a process. A deck with the
logic must therefore run exactly one analysis and hold one instance. A
Verilator build through vlnggen survived both the op and the reset in a trial
run, but it was not adopted, because ngspice's Verilator shim frees its
simulation context when set-up returns.

$ROOT in an included file
-------------------------

design/sim.py replaces $ROOT in the deck's own text and not in the files that
the deck includes, so a d_cosim model written in
benches/dawlatch_logic_cosim.spice would keep a literal $ROOT in its path.
This was found by reading design/sim.py, not in a run. Each deck that uses the
subcircuit defines the model dawlatch_logic_vvp itself.

Measures lost after linearize
-----------------------------

The first version of design/logic_cosim.sp measured times on the tran plot and
then called linearize. linearize makes a new current plot, so the measured
vectors were not found and the summary lines printed empty times. The deck
now linearizes first and measures on the linearized plot.
