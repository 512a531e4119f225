Design failures
===============

Each entry gives what failed, its cause and the fix. Entries without a fix are open and
stand in the pending list.

Core and benches
----------------

Clock gate switching while asleep
  What failed: the first header drew LCLK from an inverter of CLK into a NOR with PD. That
  inverter switches from VDD on every clock while asleep, about 3 uA at 1.32 V and 250 MHz,
  over the 2 uA sleep limit. It was found by reading the netlist before the first sleep run.
  Fix: LCLK is a NAND of CLK and PDB, whose PDB-gated NMOS sits at the rail, followed by an
  inverter, and the NOR for CLKG has its PD-gated PMOS at the rail, so no node that the
  running clock moves is charged from VDD while asleep. The slip is kept as a planted fault
  on the sleep_current row.

Planted fault out of date
  What failed: the patch of the planted clock-gate fault no longer applied to
  cells/dawlatch_header.spice after the header's lines changed (found by reading it against
  the cell at commit 32878b3, before run H), so sign-off could not have planted it. Fix:
  the patch rewritten against the current header; run H planted it and the sleep row
  failed, as it must. Any edit of the header can stale it again; the faults check of each
  CI run is what shows it.

Sleep current over the limit at ff_hot
  What failed: the CI run of commit cdd19ae measured 2.03 uA asleep at ff_hot against
  2 uA, once the synthesised logic was on VDD in the sleep bench. Cause: off-state leakage
  of minimum-length devices at 1.32 V and 85 C. With each block on a supply of its own
  (64 to 80 ns of the sleep bench at ff_hot) the logic drew 0.69 uA, the comparators
  0.54 uA, the phase buffers 0.26 uA and the clock generator 0.15 uA; the comparator's
  latch tail (8 um) and the phase buffer's S1EB pull-up (6 um) are the widest devices off
  while asleep. Fix: both at l = 0.15 um, which halves the off current (4.3 to
  2.2 nA/um), widened to keep their drive: 1.89 uA at ff_hot in run E (the CI of
  commit e9c0777).

CI over 60 minutes with the routed logic
  What failed: run J, the clean-clone CI of commit f55cfd9 with the model, logic and flow
  benches added, took 63.2 minutes and 390 CPU minutes on 8 cores, over the 60 minutes of
  the limit. Cause: the flow's routed netlist (1094 transistors, 882 for the Yosys one)
  made the logic's replay cost 708 CPU s in the sine bench, which then ended 49 minutes
  into sign-off, and the planted faults took 8.6 minutes after it; the slice's
  configuration took its 4 searches' share of the cores in the first minutes, when the
  core's 80 threshold samples keep every core busy. Fix: the replay in two pieces side by
  side (logic notes, Logic replayed after the core), and the slice's configuration at
  nice 10. Run K (86d3cc6) took 51.9 minutes and 337 CPU minutes. A sleep bench cut
  from 104 to 92 ns in the same commit was taken back: 45 ns after entry the taps were
  still discharging and added 0.46 uA at ss_cold.

Search read the latch before the slow corner decided
  What failed: the decision search at ss_cold stopped with "trip point lies above the
  window". Cause: each step read THERM 1.76 ns after the test sample's clock edge at the
  pin, but at ss_cold the comparator decides about 1.6 ns after that edge and the latch
  follows 0.15 ns later, so every step read the previous level. Fix: the step runs to
  2.56 ns after the edge, and a step in which neither comparator output rises after the
  comparator clock is an error, not a low decision.

Trip point moved by the previous sample
  What failed: the decision bench at ss_cold and ss_hot stopped with "slice +0 decided the
  wrong way": the trip point searched after a -0.5 V sample was +2.1 mV, so a test at
  +0.1 mV after a +0.5 V sample, meant to be 2 mV below the trip point, decided high.
  Cause: the previous sample moves the trip point by about 2 mV at k = 0 at the slow
  corners, the memory of the sampler and comparator, against 0.5 mV of track residue
  budgeted. Fix in the bench: each side is timed around its own trip point, searched after
  the same far-side sample, and the shift is printed (memory0_mv, memory3_mv). The memory
  itself is open.

Operating point of the whole core at ss_cold
  What failed: the wake bench stopped at ss_cold with "Transient op failed, timestep too
  small" and NaN on every node; gmin and source stepping both failed. Each block alone
  converged, and the whole core converged at tt and ss_hot. Cause: nodes that float at dc
  (bootstrap capacitor plates, floating bottom plates) leave the matrix nearly singular at
  -40 C, where the off devices leak almost nothing. Fix: rshunt = 1 Tohm on every node in
  the simulator options, which adds under 5 nA to any supply.

Simulation time of the whole core
  What failed: one clock of the whole core takes 10 to 20 CPU seconds in ngspice (about
  3000 Newton iterations for 1.6 clocks, 7 to 10 ms each, nine tenths of it in device
  evaluation), against the 2.5 s planned. The sine and wake runs therefore exceed the
  10 CPU minute limit of one simulation, and CI the 30 minutes aimed at. Cause: about
  1100 PSP transistors (61 in each bootstrapped sampler, 32 in each kit flop of the THERM
  load) and a timestep set by the many clock edges of a clock. XSPICE also lowers the
  truncation tolerance to 1 in a bench with d_cosim. Three attempts, each in the design
  notes with its figures: the search steps last 1.7 clocks and the searches take 4 and 6
  steps; the THERM load is a kit inverter in place of a kit flop, and the sine bench runs
  the synthesised logic as kit cells in place of d_cosim; each search holds one ngspice
  process. The limits stay open in the pending list.

Icarus time reversal with the analog truncation tolerance
  What failed: to save a third of the run time, the benches with the logic set XSPICE's
  truncation tolerance back to the analog default (set xtrtol=7). In the CI run the wake
  bench at ss_hot then stopped twice with "time reversal in Icarus Shim VPI": ngspice
  rejected a timepoint 2.4 ps behind the time that Icarus had already reached. Cause:
  Icarus cannot step back, and the looser tolerance lets ngspice reject steps after the
  logic has advanced. Fix: the setting was removed, so XSPICE keeps its tolerance of 1.

Sampler, phase buffers and clock generator
------------------------------------------
Transmission gates too weak at mid-rail, ss_cold
  What failed: plain lv transmission gates could not settle the memory of a far-side
  sample within the power line. Cause: at 1.08 V, -40 C both devices of a gate are off
  near 0.6 V (13 uS/um at L = 0.13 um, 43 uS/um at best with L = 0.5 um), and the bottom
  plates start each track g x 0.5 V (0.11 V) away from VREFP at k = 0, so the top switches
  must move that charge at mid-rail; 12 um of N and P per switch would be needed. Fix:
  bootstrapped NMOS gates for the input, tap and join switches (830 to 1020 uS/um over
  0.3 to 0.9 V), as R2 provided for; the taps are included because T4 is at 0.6 V.

Bootstrap did not start above 0.6 V
  What failed: with the bottom plate of the boot capacitor taken to the input only by an
  NMOS whose gate is the boosted node, the gate stayed low for inputs near 0.85 V and for
  the VREFP-referenced join booster. Cause: the boosted node starts at about 0.8 VDD, below
  input + threshold. Fix: a PMOS from the reference to the bottom plate, gated by the
  complement phase, lifts the bottom plate before the NMOS takes over.

Join booster referenced to the join node pulled XP and XN down
  What failed: XP, XN sat at 0.66 V instead of 0.85 V during the decision. Cause: the
  booster drew its gate charge from the join node, that is from the floating top plates,
  and the top-switch turn-off charge (the tops float after bottom-plate sampling, about
  10 fF each) added to it. Fix: one booster referenced to VREFP for all four join switches,
  join width 1 um so that its turn-on charge balances the top-switch turn-off; the join
  node is preset to VREFP in track. XP, XN now 0.86 V.

Keepers behind the phase-buffer transmission gates locked PH2 at 0.5 V
  What failed: the PH2 line stopped at mid-rail. Cause: cross-coupled keepers on S2 and S2B
  held S2 low through the transmission gate while S2B waited for the line to pass its
  threshold, eight slices in parallel. Fix: keepers removed; alignment by sizing alone.

Device out of the model range
  What failed: a 60 um single-finger reset PMOS gave nonsense settling. Cause: the kit
  models hold 0.15 to 10 um per finger. Fix: fingers of 4 um or less in every cell.

Budgets of the first sampler not met
  What failed: at ss the CLK pin to PH1E path is 297 to 300 ps against 250, PH1E to CMP
  668 to 673 ps against 300, the k = +3 residue 1.35 mV against 0.5, and the tt power of
  clkgen, phase buffers and switches 0.94 mW against 0.55. Cause: 95 ps per fan-out-four
  stage at ss_cold, the extra gate delays of bootstrapped switches, and switch sizes set
  by the mid-rail memory step in a 1.33 ns track window. Fix: the second version of the
  sampler (below), which stores the threshold before sampling; the charge-sharing sampler
  and its PH1E, PH1 and PH2 phases are gone.

Second version: sampler, bootstraps and clocks
----------------------------------------------

Shared input bootstraps too slow
  What failed: one bootstrap a side, driving the seven input switches over the row (about
  170 fF), reached its gate level 650 to 870 ps after tracking began at ss, against 330 ps
  for a bootstrap a slice, and left 450 ps of tracking at ss_hot. Cause: the top pmos and
  the bottom-plate pmos must move the whole line's charge; scaling them by seven did not
  keep pace with the row's 60 fF of wire. Fix: a bootstrap a slice beside its switch (the
  sampler's dawlatch_inboot); the shared version was dropped.

Bootstrap lost its boost at turn-on
  What failed: the input gate stayed near ground at ss with the input at 0.85 V, and at
  0.6 V it took 1 ns to rise. Cause: the bottom plate rose to VIN before the top pmos had
  turned on, while the top-plate recharge pmos (gate G, still low) clamped the top plate
  at VDD, so the capacitor discharged instead of lifting G; the top pmos's gate could not
  be pulled down to a bottom plate that was already at VIN. Fix: S turns the top pmos on
  while the bottom plate is still held at ground, and SN, one gate later, releases the
  plate and connects it to VIN.

Bootstrap pulled the input down at the sampling instant
  What failed: VINP dipped 20 to 25 mV while the slices sampled. Cause: the line's
  pull-down drains the top plate through the top pmos until that pmos is off; the
  bottom plate follows through the capacitor and, still connected to VIN, pulls the
  input. Fix: the bottom plate's pmos path to VIN opens with SB, the same edge that starts
  the pull-down, its nmos path is small, and the plate is grounded again only after SBD,
  two gates later. The dip is now under 3 mV (design/input_bootstrap.sp).

Reset phase collapsed at ss_cold
  What failed: the RST line reached 0.7 V for about 0.5 ns at ss_cold and the tap switches
  barely closed. Cause: RST came from CLKGB, a nor loaded by the row, then CLKG and a nor
  driving 150 fF, so it started late and ended on time. Fix: RST is a nand of the CLK pin
  and DB, the delay line's output, followed by a line driver; CLKG for the delay line
  comes from a small nor of its own.

Taps shorted to ground through the tap bootstraps
  What failed: every tap sat 8 to 20 mV low at tt, the ladder's top segment carrying
  12% more current than its bottom one. Cause: the tap bootstrap's bottom-plate ground
  switch was gated by TRK, which rises before RST has ended at the slice, while the
  plate's pmos path to the tap (gate RSTB) was still on. Fix: the ground switch takes
  TRKG, two gates after TRKS, which itself waits for RST to end.

Memory of the previous sample
  What failed: the trip point of the k = +3 slice after a sample at -0.5 V lay 18 mV
  below the one after +0.5 V at ss_cold (design/slice.py split, first sizing). Cause:
  the 100 fF capacitors did not settle to their taps and VREFP in the 0.55 ns that the
  tap switches are on at ss. Fix: 80 fF capacitors, 6 um tap switches and a 12 um reset
  pmos brought it to 4 mV; the delay line was lengthened by two inverters for the
  settling that the power cuts (below) took back.

Switched load on the ladder
  What failed: the k = +3 threshold of the whole core sat 3.8 mV inside its ideal value
  at tt. Cause: the tap bootstraps' bottom plates take their charge from the taps, about
  60 uA in all, so the ladder's upper segments carry more current than its lower ones.
  Fix: segment lengths trimmed at tt for that load (design/ladder_load.sp); T7 - T1 is
  within 0.6 mV of its ideal at the four corners.

Power over the limit
  What failed: 1.84 mW at tt in the sine bench against 1.6 mW (first cut of the second
  version). Cause: clock generator, phase buffers and bootstraps 0.92 mW against 0.45 mW
  budgeted, the logic as kit cells 0.26 mW against 0.15 mW (its seventeen flops clocked
  at 250 MHz take 0.1 mW with no data; the rest is the near-Nyquist sine toggling THERM
  every sample), and a 1 kohm ladder. Attempts, each measured with design/power_split.sp
  (8 clocks of the sine, every block on a supply of its own): (1) ladder to 1.5 kohm and
  8 um reset pmos, 1.73 mW; (2) the early bootstrap line TRKE dropped, its pmos moved to
  TRKB, 1.73 mW; (3) ladder to 2 kohm, latch tail 5 um, tap switches 5 um, reset pmos
  6 um and smaller line drivers, 1.62 mW. The figure of record is the sine bench's.

Wire loads moved the threshold
  What failed: the k = +3 threshold of the whole core at ss_cold moved from -3.5 mV to
  -11.5 mV when the slice's estimated wire loads (1 to 3 fF a node) were put back. Cause:
  capacitance on XP, XN and AP, AN changes the charge that the reset and input switches
  inject, and the split between them; each of those loads moved the one-slice trip point
  by 1 to 3 mV. Fix: none by sizing; the row is judged on the extracted slice.

Extracted wiring stopped the bootstraps
  What failed: simulated on the first extraction of the slice, the k = +3 slice decided
  a -0.5 V sample high at ss_cold. Cause: the layout's routing put 9 to 12 fF on each
  bootstrap's gate line, 6 to 7 fF on the top pmos's gate and 8 to 9 fF on the bottom
  plate, where the schematic assumed 1 fF, so the gates reached only 0.4 to 0.7 V above
  the input and took about 1 ns to do so. Fix: bootstrap capacitor 100 fF, stronger top
  and bottom-plate devices, and each bootstrap drawn beside its switch.

Tap bootstraps starved on the second extraction
  What failed: on the redrawn slice the k = +3 slice at ss_hot left its tap switches off
  from the second clock on, and at ss_cold stored a threshold 68 mV off (design/slice.py
  split on the extraction). Cause: TRKG, a 0.6/0.3 um inverter on 22 fF of drawn line,
  rose to 0.56 V only, so the tap bootstraps' bottom plates stayed at 0.44 V and their
  gates never rose; where they did, an 80 fF capacitor against 17 fF of gate and wiring
  lifted the gate to 56 % of VDD above the tap, and AP settled about 150 ps late. Fix:
  TRKG 2/1 um, TRKSB 2/1 um and TRKBD 1.5/0.75 um; tap bootstrap capacitor 120 fF, its
  top pmos, start-up pmos and input nmos 3 um, the pull-down of its gate line 1 um.

Delay line lengthened past the track
  What failed: the delay line's four first inverters at l 0.5 um (for a longer RST) left
  the input switches about 200 ps of tracking at ss_hot, and the input bootstrap never
  reached its full gate. Cause: the delay line slows more than the gates it times at
  85 C. Fix: l 0.3 um, about 100 ps longer at ss_cold; tracking 503 ps at ss_cold and
  422 ps at ss_hot on the extraction, against a 57 ps time constant.

Latch nodes coupled across
  What failed: on the extraction the k = +3 slice left both outputs high 1.85 ns after
  a sample within microvolts of its trip point, at ss_hot, and a 2 mV decision took
  710 ps in the comparator against 459 ps on the schematic. Cause: LP and LN ran on
  neighbouring Metal4 rows across the comparator (3.95 fF between them), DP and DN too
  (1.71 fF), and SC beside SCB (4.37 fF); a balanced latch sits near 0.54 V, above the
  output inverters' threshold, and regenerates with a time constant near 130 ps at ss_hot.
  Fix: VSS rows between LP and LN and between DP and DN, a VDD row between SC and SCB
  (1.28, 0 and 2.47 fF left), latch tail 8 um and latch pmos 4 um, and an SC driver of 3 um;
  650 to 673 ps in the comparator at ss_cold. A 1.4/0.13 um latch nmos pair was tried and
  was 48 ps slower. The search repeats a test that is still undecided at the read 0.2 mV
  higher, at most twice, and reports how often it did.

Threshold pushed through the pair while DP rose
  What failed: XP stood 40 mV above VREFP at the end of RST on the extraction, 15 mV more
  after a far sample below than above, so the trip point after -0.5 V lay 31 mV below
  the one after +0.5 V at ss_cold. Cause: the 0.5 um reset pmos took 700 ps to lift DP and
  DN (9 fF drawn), and their rise came through the input pair's channel onto XP and XN
  through the whole reset; the tap switch and the 6 um reset pmos in series settled the
  stored charge with a time constant near 140 ps. Fix: DP, DN reset pmos 1.5 um, reset
  pmos 12 um with an RSTB driver of 5/2.5 um, delay line at l 0.3 um: -14, -11 and -10 mV
  at ss_cold, ss_hot and ff_hot.

Drawn slices overloaded the row drivers
  What failed: in the whole core on seven extracted slices at ss_cold the sampling edge
  came 497 ps after the CLK pin (303 ps for one slice on stand-in loads) and a 2 mV
  decision took 1.47 ns (design/slice.py split --dut core, reltol 1e-3). Cause: each drawn
  slice puts about 48 fF of bus and gates on TRKB, 51 fF on RST and 28 fF on CLKGB, where
  the drivers were sized for 150 fF a line, and the core's 60 fF row estimates counted the
  slices' own bus a second time. Fix: TRKB's pmos pair 32 um (nmos pair 12 um, below), RST's
  driver nmos 16 um and its nand 2/4 um, CLKGB's nor 16 um; the row estimates cut to the 50 um stubs (10 fF); the
  one-slice bench's stand-ins raised to six drawn slices' loads.

Tracking starved by the falling TRKB edge
  What failed: after the row drivers were strengthened for the sampling edge, the input
  switches of the k = +3 slice tracked for 29 to 161 ps at ss_hot and 139 to 227 ps at
  ss_cold on one extracted slice, and AP ended 127 mV from a far-side input. Cause: TRKB's
  falling edge, which starts tracking, came from a 4 um nmos pair on about 330 fF; the nand
  of RST had also been enlarged, which slowed DB and lengthened RST. Fix: TRKB's nmos pair
  12 um, RST's nmos 16 um; tracking 580 to 750 ps at the slow corners in the whole core.

Sleep current over the limit after the resizing
  What failed: 3.1 uA at ff_hot against 2 uA (sleep bench, extracted slices). Causes: the
  larger drivers' off current and gate leakage (about 0.3 uA; ``design/sleep_split.sp``
  gives each block's share), and 0.97 uA on VREFP that the running sine coupled into the
  reference through the drawn bus, averaged over four clocks that are not a whole period of
  the input. Fix: the sleep bench's input at fs/8 and its window eight clocks, one whole
  period; l 0.15 or 0.2 on the off-asleep devices of the latch tail, the RST, RSTB and SC
  drivers and the SMP chain; TRKG's nmos, TRKSB's and TRKBD's pmos and the tap bootstrap's
  gate pmos back to small sizes.

Sleep current over the limit at ff_hot, third attempt
  What failed: 2.03 uA at ff_hot against 2 uA in run G (sleep bench, clean-clone CI of
  296796c). Cause: two parts. The leakage is 1.61 uA at dc on the same netlist (CLK low and
  high averaged; ``design/sleep_devices.sp``, ``design/sleep_split.sp``): slices 0.79 uA
  (phase buffers 0.24, samplers 0.23, comparators 0.23, latches 0.11), logic 0.58 (its 17
  flops 0.35), clock generator 0.12, header 0.08, VREFN 0.03 (the tap bootstraps' 3 um
  bottom-plate nmos, off with the tap across them). The largest off devices of header and
  clock generator were the PD-gated pmos of TRKB and CLKGB, 32 and 16 um at l 0.13 (62 and
  31 nA); gate current of the large on drivers is small (RST's 16 um nmos 5.7 nA, TRKB's
  12 um nmos 4.2 nA, the header switch 4.0 nA) and the header switch's junctions draw
  8.6 nA. The rest, about 0.3 uA, is the bench's averaging: it takes the mean of the
  branch currents of a gear transient at 50 ps steps, in which the clock's displacement
  currents do not cancel. The same deck gives 1.75 uA with method=trap, 1.77 uA with steps
  of at most 10 ps and 1.75 uA through a charge integrator on each pin; at tt it reads
  0.28 uA against 0.04 uA at dc, and 0.45 uA once the integrators were in the deck.
  Fix: the PD-gated pmos of TRKB, CLKGB and CLKN, LCLK's pmos and D's pmos on TRKB at l 0.2,
  1.5 times as wide where they carry an edge (this kit's pmos: 4.2 against 1.0 nA/um off
  at ff_hot, 126 against 86 uA/um on at ss_cold): header 75 to 50 nA, clock generator 125
  to 85 nA at dc. SMP's nmos back to l 0.13: this kit's nmos leak more when longer (1.8,
  2.7 and 16 nA/um at l 0.13, 0.15 and 0.4, ff_hot). Sleep bench on the working tree of
  32878b3 (2026-12-21): 1.99 uA at ff_hot, 0.30 uA at tt; 1.67 uA through the integrators
  and 1.69 uA with 10 ps steps at ff_hot; with the 24 um RST driver of the fourth reset
  attempt (below) 2.03 uA on the bench and 1.70 uA through the integrators. The sampling
  edge comes 9 ps sooner at ss_cold (design/slice.py split, extracted slice), the SMPE skew
  is unchanged. The bench now meters each pin's charge (benches/sleep.sp), and RST's
  driver pmos went to l 0.2 (32 um): run H, the clean-clone CI of 14e9b3a, read 0.18,
  0.24, 0.35 and 1.67 uA at tt, ss_cold, ss_hot and ff_hot. Not taken: the tap bootstrap's
  gate pmos at 3/0.2 um (83 nA less at ff_hot on the schematic, XP's reset residue 1 mV
  more at ss_cold) and RSTB's nmos at l 0.13 (17 nA less, RSTB 12 ps later), both in the
  drawn slice.

Stored threshold unsettled at the end of RST in the whole core
  What failed: with seven extracted slices the k = +3 trip point lay 26 mV below its ideal
  at ss_hot and 31 mV at ss_cold (design/slice.py split --dut core, reltol 1e-3), XP 12 to
  35 mV above VREFP at the end of RST against 10 to 12 mV for XN. Cause: RST lasted 633 ps at
  ss_cold and 712 ps at ss_hot, while RST's end, TRKS and the input bootstrap left 430 to
  500 ps unused before tracking. Attempts: (1) 1.5 um DP and DN resets and a 12 um reset
  pmos (above); (2) RST's nmos 16 um and TRKB's 12 um, so that RST ends and tracking
  starts sooner; (3) the delay line's first four inverters at l 0.4 um, RST 669 ps at
  ss_cold and 829 ps at ss_hot: XP still ends RST 21.8 mV above VREFP against 11.1 mV for
  XN at ss_cold, and the trip point lies 17 mV below its ideal at ss_cold and 15 mV above
  it at ss_hot, where the input switches' charge differs by 11.5 mV between the sides as
  tracking shortened to 285 ps. Open: the threshold row stays pending.

Reset started late in the clock
  What failed: the same trip point, traced through the whole core at ss_cold (reltol 1e-3,
  20 ps steps): RSTB fell 714 ps after the rising CLK at the pin, SC 913 ps. Cause: the RST
  driver's 8 um pmos lifted the 370 fF row line in about 500 ps, so RST spent the first
  third of the clock's high phase rising. With the stored threshold given 650 ps, the
  ladder taps were still 31 mV (T7) low from the tap bootstraps' bottom-plate charge,
  which every slice draws at the start of RST and which excites the ladder's slowest mode
  (1 pF a tap, 250 ohm a segment), and XP ended RST 9 mV further from VREFP than XN after
  a far sample below: a trip point 21 mV low after it and 18 mV higher after a far sample
  above. With the taps held ideal (1 uF) the trip point rose 24 mV at ss_cold and 18 mV at
  ss_hot. Fix (fourth attempt): a 24 um driver pmos (32 um at l 0.2 in the end, for its
  off current asleep) and 6 um nand pmos, so RSTB falls 461 ps after the rising CLK, and the
  delay line at l 0.35 um, which ends RST 100 to 150 ps
  sooner and gives the time to tracking. design/slice.py split --dut core, 20 ps steps:
  with a 24 um driver at l 0.15, trip points after a far sample below and above 365.5 and
  367.5 mV at ss_cold, 377.5 and 374.5 mV at ss_hot (ideal 371.5 mV), against 349.5 and
  367.5, 381.5 and 384.5 mV before; tracking 516 and 416 ps against 444 and 307 ps. With
  the delay line at l 0.4 instead the trip point sat 3 mV above its ideal at ss_cold but
  18 mV at ss_hot (tracking 319 ps), at l 0.3 13 mV below at ss_cold. The final cells'
  figures are in the sampler notes (whole core). Run H, the clean-clone CI of 14e9b3a, 40
  samples a corner: mean +- 3 sigma -26.7 to 23.3 mV at ss_cold (met) and -17.5 to 33.5
  mV at ss_hot, means -1.7 and +8.0 mV, sigma 8.3 and 8.5 mV (run G: -47.8 to 15.2 and
  -14.8 to 46.4 mV, sigma 10.5 and 10.2 mV); the previous sample moves the decision
  bench's trip points by 1.5 mV or less at every corner (run G: up to 19 mV). The row
  stays pending at ss_hot, 3.5 mV over. Tap capacitors of 3 pF instead,
  tried with the late reset, moved the trip point 10 mV up at ss_cold and 6 mV up at
  ss_hot; with the early reset they moved it 2 mV the wrong way, and were not kept. Left:
  the input switches' charge (below), and the mismatch of the 40 samples.

Input switches' charge at the outer slices (V5)
  What was seen: at the k = +3 trip point the comparator decides on XP - XN about 5 mV at
  the moment SC rises (ss_cold and ss_hot), and XP - XN falls by that much while SC
  rises. Cause: the input switches' gates are still falling through their last 0.4 to
  0.8 V when the comparator starts, and a bootstrapped gate always falls to 0 V, so the
  switch at VINP (0.79 V) couples about 0.3 V more gate swing into AP than the one at VINN
  (0.41 V) into AN: a gain error of the sampler that moves the outer thresholds outward, 7
  to 8 mV at the k = +3 slice, on top of the 1 to 3 mV that lands before SC. Not mended:
  the cure is at the switch (a gate that falls to its source, or a compensating dummy) or
  a larger hold capacitor, each a change of the drawn slice.

Logic
-----
Icarus co-simulation runs once a process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~

design/sim.py replaces $ROOT in the deck's own text and not in the files that
the deck includes, so a d_cosim model written in
benches/dawlatch_logic_cosim.spice would keep a literal $ROOT in its path.
This was found by reading design/sim.py, not in a run. Each deck that uses the
subcircuit defines the model dawlatch_logic_vvp itself.

Measures lost after linearize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of design/logic_cosim.sp measured times on the tran plot and
then called linearize. linearize makes a new current plot, so the measured
vectors were not found and the summary lines printed empty times. The deck
now linearizes first and measures on the linearized plot.

Model
-----

Model thresholds off the core's at the outer slices
  What failed: the model bench's first complete run at tt (working tree, 2026-12-21) put
  the core's trip points of the k = -3, -2 and -1 slices above, and those of +2 and +3
  below, the ±4 mV window about the model's thresholds. Causes, each found in turn: the
  threshold was taken as the tap difference when RSTB crossed VDD/2, while the taps were
  still recovering from RST at about 45 mV a ns, 2 to 4 mV from what the capacitors keep;
  the ladder was read with the input at VCM, while the recovery depends on the previous
  sample; and the core's window was centred with the one-slice run's pin offset (0.1 % of
  the level) where the core's pins at SMPE move by 1.3 %. Fix: the kept threshold read at
  the comparator input late in the track, the ladder run's input stepped as the search's,
  every test after a sample at the level of the slice before it, and the ladder run's pin
  offset for the window. The largest gap at tt fell to 1.03 mV.

Comparator and SR latch
-----------------------

Offset set by the state of the SR latch
  What failed: with the NOR inputs on the comparator's regenerating nodes, the offset deck
  found -0.66 mV at tt with Q low and none without the latch. At ss_cold a -0.9 mV decision
  after a -0.9 mV decision came out wrong. Cause: the gate capacitance of each NOR input
  NMOS depends on whether its drain (Q or QB) is high or low, so the previous decision
  loads one regenerating node more than the other. Fix: the comparator drives OUTP and
  OUTN through two-inverter buffers whose state is the same on both sides in reset, and
  the QB-side NOR got a tied-off third input to mirror PD. The offset without mismatch is
  now below 10 uV at all four corners.

Slow regeneration at ss_cold
  What failed: the first sizing took 887 ps from SC to Q at 0.9 mV at ss_cold. Cause: at
  1.08 V and -40 C, Vtn + abs(Vtp) is about 1.05 V, so the latch stalls near mid-rail with a
  time constant of 70 to 120 ps. DP and DN fell in 75 ps, which gave a first-stage gain
  of only about 4 before the latch took over. Fix: a weak tail and a W/L 100 input pair
  for first-stage gain, wide short-L latch PMOS for regeneration while the nodes are low,
  L = 0.25 latch NMOS for a lower threshold, and output buffers that isolate the latch
  nodes. The delay is now 624 ps.

Second-stage mismatch referred almost 1:1
  What failed: the first mismatch run (4.5 um2 pair, 1 um switches) gave offsets from -10
  to +12 mV at tt, and two of ten seeds had no trip point inside +-20 mV. Cause: the latch
  PMOS overpowered the 1 um switches as soon as SCB fell, so the latch decided while the
  first-stage gain was about 1. A 10 mV step on one latch PMOS moved the offset by 10.6 mV.
  Fix: 5/0.2 um switches hold the latch until the first-stage gain is about 5 (2.3 mV per
  10 mV), and the pair grew to 9 um2. The cost is about 2x energy and 4x input capacitance.

Absolute length spread at L = 0.13
  What failed: after the fix above, seeds at tt gave a wider spread than the threshold
  terms predicted. Cause: the kit's mismatch library draws a 2 nm length spread per device
  that does not scale with area. At L = 0.13 one latch PMOS moved the offset by 1.2 mV per
  2 nm at tt. Fix: latch PMOS L = 0.16 and switch L = 0.2, so the length term of the latch
  PMOS fell from 1.66 to 0.92 mV sigma at tt.

Bench traps met
  - In a .control ``let``, a comparison with ``<`` or ``>`` is parsed as an output
    redirect. The check vanished and a file named ``0)`` was written. Fix: comparisons
    only inside ``if`` blocks.
  - Search state created with ``let`` after a ``tran`` lands in the tran plot, and
    ``destroy all`` removes it. Fix: ``setplot const`` before updating the search window.
  - A ``sw`` switch with hysteresis kept its transient state in the next operating
    point, so the bias holders of the input-capacitance deck never closed. Fix: resistors
    switched by ``alter`` between 1 ohm and 1 Tohm.
  - The ``save`` list of a preceding transient leaves ``.noise`` with nothing to save
    ("no data saved for Noise analysis"). Fix: ``delete all`` before ``noise``.

Old input pair on floating gates
  What failed: with the second sampler, which stores the threshold first and leaves XP,
  XN and AP, AN floating through the decision, the 30/0.3 um pair in
  design/comparator_decision.sp at ss_cold pulled the common mode of XP and XN down
  300 mV by the decision, the gain from AP - AN was 0.73, SC to Q took 708 ps and a
  decision 232 fJ. Cause: the channel charge of 9 um2 of gate is drawn from about 44 fF
  (8 fF on XP and 100 fF in series with the 56 fF of AP). Fix: an 8/0.3 um pair, 2.4 um2:
  184 mV, gain 0.83 50 ps after SC, 610 ps, 170 fJ at ss_cold.

Long latch devices stalled the latch at ss_cold
  What failed: latch PMOS and NMOS at l 0.3, chosen for their threshold about 0.1 V lower
  than at l 0.13, took SC to OUTP from 581 to 821 ps at ss_cold; latch PMOS at l 0.16, as
  in the first comparator, took 60 ps more than at l 0.13, and 1.4 um latch NMOS 25 ps
  more than 0.7 um. Cause: once DP and DN have fallen, both latch nodes sit near 0.45 V,
  where the NMOS barely conduct and the regeneration rests on the PMOS; longer PMOS add
  gate capacitance and wider NMOS hold both nodes down. Fix: 3/0.13 um latch PMOS on an
  8 um tail and 0.7/0.25 um latch NMOS. The length spread of the PMOS is now 1.4 to 3.1 mV
  of sigma at AP - AN, which the first-stage gain of the 6 um switches keeps in budget.

Channel-charge compensation delayed SC
  What failed: an NMOS on each gate (2/0.8 um) with source and drain on SC, which holds
  an inverted channel in reset and gives its charge back to the gate as SC rises, held
  the common-mode fall at 50 mV at ss_cold but loaded SC so that it rose 196 ps after
  CLKG instead of 89 ps. Driven from a local inverter of SCB, it left SC alone but gave
  its charge back after the decision: a 10 mV threshold step on it moved the trip point
  by 0.1 mV, the gain during the decision fell to 0.75 and a decision cost about 30 fJ
  more. Cause: SC is the only early rising node, and its NOR driver has 3 um series
  PMOS. Fix: none; the compensation was left out and the common-mode fall (184 mV
  against about 150 mV) is open.

Latch tail crowbar
  What failed: the comparator takes 173 fJ a decision at tt against about 150 fJ. Cause:
  the latch tail turns on with SCB about 40 ps after SC, while DP and DN still hold the
  6 um switches on, so about 0.6 mA flows from the tail through the latch PMOS into the
  switches for about 100 ps (78 fJ on the latch tail in all). Three attempts, none kept:
  a latch tail of two PMOS gated by DP and DN gave wrong +2 mV decisions at ss_cold; a
  PMOS gated by DP in series with each latch PMOS, so that each node rises only as its
  own integrating node falls, took 774 ps at ss_cold and saved 3 fJ; a latch tail gated
  by SCB delayed through two local inverters decided a +2 mV input low at ss_cold and
  saved nothing at tt. Smaller latch PMOS and switches (2/0.13 and 5/0.15 um) meet
  150 fJ but raise the sigma at ss_hot from 4.2 to 4.6 mV over seeds 1 to 10. Fix: none;
  open.

SR latch cleared Q late
  What failed: a ratioed latch of cross-coupled inverters, with S and R pulling either
  node down and Q from an inverter, set Q 121 ps after OUTP but cleared it 203 ps after
  OUTN at ss_cold. Cause: R had to pull its node against the keeper and flip the far node
  before the output inverter could fall. Fix: the NOR pair again, with R pulling Q down
  directly and a two-high stack for the set; PD left the stack for a 2 um NMOS that
  overpowers it, after which QB rises within 260 ps and cuts the stack. Set 141 ps, clear
  117 ps after OUTP, OUTN at ss_cold, and SC to Q 610 and 615 ps.

Leakage asleep above the old comparator
  What failed: the first complete sizing drew 76 nA at ff_hot in reset with PD high
  (45 nA comparator, 28 nA latch), against 59 nA for the old comparator and latch in the
  same deck, where the sleep row had 0.11 uA of margin for seven slices. Cause: the 6 um
  Q stack and the 1.5 um output PMOS at l 0.13, off while asleep, and 2 um S and R NMOS.
  Fix: l 0.15 for the output PMOS and the Q stack, 1.5 um S and R NMOS: 55 nA, for 5 ps
  on OUTP and 23 to 36 ps on Q at ss_cold.

Offset sigma at ss_hot over 40 seeds
  What failed: seeds 1 to 10 give 3.83 and 4.20 mV at ss_cold and ss_hot, but seeds 1
  to 40 give 4.33 and 5.07 mV, and the device contributions sum to 5.6 and 6.2 mV.
  Cause: the pair is held to 2.4 um2 by the common-mode fall (4.1 mV), and the latch PMOS
  and switches at l 0.13 and 0.15 carry 2.2 to 2.6 mV each of length spread at ss_hot.
  Fix: none; 4/0.15 um latch PMOS and 0.2 um switch length, each run apart, bring the sum
  to about 5.6 mV at ss_hot, together for 32 ps at ss_cold and 28 fJ at tt.

Bench traps met in the floating-gate decks
  - ``tran 2p`` also sets a 2 ps maximum step; a search step took 6.5 s. Fix: a 5 ps or
    10 ps print step, which the truncation error still controls, 1.9 s a step.
  - A dc test voltage on AP was present while XP was being reset, so XP - XN never moved
    and the search found no trip point. Fix: the test step is a pwl that rises after XP
    is released, altered as a whole each step.
  - The first offset deck read OUTP - OUTN at the end of a transient that ran past the
    fall of SC. Fix: the transient ends before SC falls.
  - ``$&res[0]`` in an ``echo`` printed nothing. Fix: copy the element to a scalar first.
